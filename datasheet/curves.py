#!/usr/bin/env python3
# =============================================================================
# curves.py  Typical curves of the datasheet
# =============================================================================

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from runs import CORNERS, MeasureError, Run  # noqa: E402
from measure import noise, sparam, spectrum, wrdata  # noqa: E402

BAND     = (2.11e9, 2.17e9)
SPOT     = 2.14e9
TONES    = (2.135e9, 2.145e9)
WINDOW   = 200e-9
SIZE     = (7.5, 5.2)
DPI      = 100

COLOURS  = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
WIDTHS   = {"tt": 2.2}
THIN     = 0.9

plt.rcParams.update({
    "font.size":        9,
    "axes.titlesize":   10,
    "axes.grid":        True,
    "grid.alpha":       0.35,
    "legend.fontsize":  8,
    "legend.frameon":   False,
})


# -----------------------------------------------------------------------------
# Common parts
# -----------------------------------------------------------------------------

def corner_style(corner):
    return {"color": COLOURS[corner], "linewidth": WIDTHS.get(corner, THIN)}


def mark_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="gold", alpha=0.3, linewidth=0)


def netlist_of(run, points):
    kinds = {run.netlist(point) for point in points}
    if len(kinds) != 1:
        raise MeasureError(f"{run.folder}: the runs mix {', '.join(sorted(kinds))}")
    return kinds.pop()


def corner_caption(run):
    netlist = netlist_of(run, CORNERS)
    return run.caption("tt bold, slow_cold, slow_hot and fast_cold thin", netlist)


def finish(figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=7.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # A 64-colour palette keeps a plot to a few tens of kB in git
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


# -----------------------------------------------------------------------------
# S-parameters
# -----------------------------------------------------------------------------

SPAN = (0.5e9, 4.5e9)
MODE_NAMES = {"hg": "High gain", "lg": "Low gain"}


def plot_sparameters(runs, mode, path):
    run = Run(runs / "sparam")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    summary = []
    for corner in CORNERS:
        network = sparam.load(run.point(corner) / f"{mode}.txt")
        inside = (network.f >= SPAN[0]) & (network.f <= SPAN[1])
        ghz = network.f[inside] / 1e9
        style = corner_style(corner)
        top.plot(ghz, network.s_db[inside, 1, 0], label=corner, **style)
        bottom.plot(ghz, network.s_db[inside, 0, 0], **style)
        bottom.plot(ghz, network.s_db[inside, 1, 1], linestyle="--", **style)
        summary.append(f"{corner} {sparam.s21_db(network):.2f} dB")

    for axes in (top, bottom):
        mark_band(axes)
    top.set_title(f"{MODE_NAMES[mode]} S21, S11 and S22, 2.11 to 2.17 GHz shaded")
    top.set_ylabel("S21 (dB)")
    top.legend(loc="best", ncol=4)
    bottom.set_ylabel("S11 solid, S22 dashed (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    finish(figure, corner_caption(run), path)
    return f"S21 at 2.14 GHz: {', '.join(summary)}"


def plot_sparameters_hg(runs, path):
    return plot_sparameters(runs, "hg", path)


def plot_sparameters_lg(runs, path):
    return plot_sparameters(runs, "lg", path)


# -----------------------------------------------------------------------------
# Noise figure
# -----------------------------------------------------------------------------

def plot_noise_figure(runs, path):
    run = Run(runs / "noise_wide")
    figure, axes = plt.subplots(figsize=(SIZE[0], 4.0))
    summary = []
    for corner in CORNERS:
        frequency, (inoise,) = wrdata.read(run.point(corner) / "noise.txt", ["real"],
                                           min_points=3, strictly_increasing=True)
        nf = noise.noise_figure_db(inoise, noise.RS)
        axes.plot(frequency / 1e9, nf, label=corner, **corner_style(corner))
        summary.append(f"{corner} {np.interp(SPOT, frequency, nf):.2f} dB")

    mark_band(axes)
    axes.set_title("High-gain noise figure, 50 Ω source at 290 K, 2.11 to 2.17 GHz shaded")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.legend(loc="upper center", ncol=4)
    finish(figure, corner_caption(run), path)
    return f"NF at 2.14 GHz: {', '.join(summary)}"


# -----------------------------------------------------------------------------
# Two-tone sweep
# -----------------------------------------------------------------------------

# the slope 1 and 3 lines are fitted to the lowest input powers
FIT_POINTS = 2


def two_tone_points(run, corner):
    points = []
    for folder in run.points(f"{corner}_pin_"):
        figures = spectrum.ip3(folder / "ip3.txt", *TONES, WINDOW, spectrum.MIN_POINTS)
        fundamental = figures["pin_dbm"] + figures["gain_db"]
        worse = max(figures["im3_low_dbc"], figures["im3_high_dbc"])
        points.append((figures["pin_dbm"], fundamental, fundamental + worse, folder))
    if len(points) < 2:
        raise MeasureError(f"{run.folder}: fewer than two input powers at {corner}")
    return sorted(points)


def intercept(pin, pout, slope):
    return np.mean(np.asarray(pout) - slope * np.asarray(pin))


def plot_two_tone(runs, path, corner="tt"):
    run = Run(runs / "ip3_sweep")
    points = two_tone_points(run, corner)
    pin, fundamental, im3, folders = map(list, zip(*points))
    netlist = netlist_of(run, [folder.name for folder in folders])

    low = range(min(FIT_POINTS, len(pin)))
    fundamental_at_zero = intercept([pin[i] for i in low], [fundamental[i] for i in low], 1)
    im3_at_zero = intercept([pin[i] for i in low], [im3[i] for i in low], 3)
    iip3 = (fundamental_at_zero - im3_at_zero) / 2
    oip3 = iip3 + fundamental_at_zero

    figure, axes = plt.subplots(figsize=SIZE)
    line = np.linspace(min(pin) - 5, iip3 + 5, 50)
    fit = f"slope {{}}, through the lowest {len(low)} points"
    axes.plot(line, line + fundamental_at_zero, color="tab:blue", linewidth=0.8,
              linestyle=":", label=fit.format(1))
    axes.plot(line, 3 * line + im3_at_zero, color="tab:red", linewidth=0.8,
              linestyle=":", label=fit.format(3))
    axes.plot(pin, fundamental, "o-", color="tab:blue", label="fundamental, each tone")
    axes.plot(pin, im3, "s-", color="tab:red", label="IM3, worse side")
    axes.plot([iip3], [oip3], "k*", markersize=10)
    axes.annotate(f"IIP3 {iip3:.1f} dBm\nOIP3 {oip3:.1f} dBm", (iip3, oip3),
                  xytext=(-12, -48), textcoords="offset points")

    axes.set_title(f"Two tones at 2.135 and 2.145 GHz, high gain, {corner}")
    axes.set_xlabel("Input power, each tone (dBm)")
    axes.set_ylabel("Output power (dBm)")
    axes.set_ylim(min(im3) - 10, oip3 + 15)
    axes.legend(loc="upper left")
    finish(figure, run.caption(corner, netlist), path)

    spots = ", ".join(f"{power:.1f} dBm: IIP3 {power + (out - third) / 2:.2f} dBm"
                      for power, out, third in zip(pin, fundamental, im3))
    return f"extrapolated IIP3 {iip3:.2f} dBm, OIP3 {oip3:.2f} dBm; by point {spots}"


# -----------------------------------------------------------------------------
# TX leakage
# -----------------------------------------------------------------------------

TX_TABLE = Path("model/tx_sweep.txt")
TX_GHZ   = "1.92"
TX_COLUMNS = ("corner", "tx_ghz", "tx_dbm", "bench_shift_pct", "model_shift_pct",
              "bench_gain_db", "model_gain_db", "flag")


def read_tx_table(path):
    """Rows of the committed TX sweep table, keyed by its header names."""
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no table")
    header = lines[0].split()
    missing = [name for name in TX_COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: unreadable line {line!r}")
        rows.append(dict(zip(header, fields)))
    return rows


def column(rows, corner, name, ghz=TX_GHZ):
    """TX power and value of one column at one corner and TX frequency,
    points without a value and the point without TX left out."""
    points = []
    for row in rows:
        if row["corner"] != corner or row["tx_ghz"] != ghz or row[name] == "-":
            continue
        try:
            points.append((float(row["tx_dbm"]), float(row[name])))
        except ValueError:
            raise MeasureError(f"{TX_TABLE}: {name} of {corner} at "
                               f"{row['tx_dbm']} dBm is {row[name]!r}") from None
    if not points:
        raise MeasureError(f"{TX_TABLE}: no {name} at {corner} and {ghz} GHz")
    return tuple(map(list, zip(*sorted(points))))


def plot_tx_leakage(runs, path, table=TX_TABLE):
    rows = read_tx_table(table)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    summary = []
    for corner in CORNERS:
        style = corner_style(corner)
        flagged = {float(row["tx_dbm"]) for row in rows
                   if row["corner"] == corner and row["tx_ghz"] == TX_GHZ and row["flag"] != "-"}
        for axes, name in ((top, "gain_db"), (bottom, "shift_pct")):
            power, model = column(rows, corner, f"model_{name}")
            axes.plot(power, model, label=corner if axes is top else None, **style)
            for x, y in zip(*column(rows, corner, f"bench_{name}")):
                axes.plot([x], [y], marker="o", linestyle="none", color=style["color"],
                          fillstyle="none" if x in flagged else "full")
        worst = max(zip(*column(rows, corner, "bench_shift_pct")), key=lambda point: point[0])
        summary.append(f"{corner} {worst[1]:+.2f} % at {worst[0]:g} dBm")

    top.set_title(f"High gain under a TX tone at {TX_GHZ} GHz")
    top.set_ylabel("In-band gain (dB)")
    top.legend(loc="best", ncol=4)
    bottom.axhline(5, color="gray", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("Collector current shift (%)")
    bottom.set_xlabel("TX tone, available power (dBm)")
    caption = (f"{TX_TABLE} (make txsweep): lines model, dots blocker bench on the schematic core, "
               "open dots outside 20 % or 0.5 points; dashed 5 %")
    finish(figure, caption, path)
    return f"bench shift at the loudest point: {', '.join(summary)}"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

PLOTS = {
    "sparam_hg.png": plot_sparameters_hg,
    "sparam_lg.png": plot_sparameters_lg,
    "nf_hg.png":     plot_noise_figure,
    "ip3_sweep.png": plot_two_tone,
    "tx_leakage.png": plot_tx_leakage,
}


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet's typical curves "
                                                 "from the runs of make curves")
    parser.add_argument("--runs", default="build/curves", help="folder of the run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to write, of {', '.join(PLOTS)} (default every plot)")
    args = parser.parse_args()
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in args.plots or PLOTS:
        try:
            summary = PLOTS[name](runs, out / name)
            print(f"{out / name}: {summary}")
        except MeasureError as error:
            print(f"curves: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
