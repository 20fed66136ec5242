# =============================================================================
# txsweep.py  TX hold of the model beside the blocker sweep
# =============================================================================

import argparse
import glob
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.wrdata import MeasureError
from model import hold, params
from model.spice import read_printed

CORNERS        = ("tt", "slow_cold", "slow_hot", "fast_cold")
TX_GHZ         = (1.92, 1.95, 1.98)
TX_DBM         = (-35.0, -30.0, -25.0, -20.0, -15.0)
SWEEP_HEADER   = ("circuit", "corner", "tx_ghz", "tx_dbm", "ic_quiet_ma", "ic_shift_pct",
                  "gain_db", "iip3_dbm", "vce_peak_v", "failure")
SHIFT_REL      = 0.20
SHIFT_POINTS   = 0.5
COMMAND        = "make txsweep"
RUNS_AT_ONCE   = 2
MOST_RUNS      = 12


# -----------------------------------------------------------------------------
# Transistor points
# -----------------------------------------------------------------------------

def read_sweep(path):
    """Rows of the design in the blocker sweep's table, keyed (corner, tx_ghz, tx_dbm), None for none."""
    points = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(maxsplit=len(SWEEP_HEADER) - 1)
        if tuple(words) == SWEEP_HEADER:
            continue
        if len(words) != len(SWEEP_HEADER):
            raise MeasureError(f"{path}: cannot parse '{line}'")
        fields = dict(zip(SWEEP_HEADER, words))
        if fields["circuit"] != "design":
            continue
        figures = {}
        for name in SWEEP_HEADER[2:-1]:
            text = fields[name]
            if text not in ("-", "none"):
                try:
                    figures[name] = float(text)
                except ValueError:
                    raise MeasureError(f"{path}: {name} '{text}' is not a number")
        if fields["failure"] != "-":
            figures["failure"] = fields["failure"]
        points[(fields["corner"], figures.pop("tx_ghz", None), figures.pop("tx_dbm", None))] = figures
    return points


def signoff(config, bench, corner, out, *extra):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out), *extra]
    process = subprocess.run(command, capture_output=True, text=True)
    Path(out).with_suffix(".log").write_text(process.stdout + process.stderr)
    return process.returncode


def bench_run(runs, config, corner, ghz, dbm, reuse=False):
    """The blocker bench at one point, read back from its log."""
    out = runs / corner / f"blocker_{ghz:.2f}ghz_{dbm:.0f}dbm"
    if not reuse:
        signoff(config, "blocker", corner, out, "--at", f"tx_dbm={dbm:g}", "--at", f"tx_ghz={ghz:g}")
    logs = glob.glob(str(out / "spec" / "blocker" / f"{corner}*" / "command.log"))
    try:
        if not logs:
            raise MeasureError(f"no blocker run in {out}")
        figures = read_printed(logs[0])
        quiet, tone = figures["ic_quiet_ma"], figures["ic_tone_ma"]
        return {"ic_shift_pct": 100 * (tone - quiet) / quiet,
                **{name: figures[name] for name in ("gain_db", "iip3_dbm", "vce_peak_v")}}
    except (MeasureError, KeyError, ValueError) as error:
        return {"failure": f"no bench figures ({error})"}


def bench_points(runs, config, wanted, reuse=False):
    """Blocker bench runs of the project's own, at most MOST_RUNS, RUNS_AT_ONCE at a time."""
    if len(wanted) > MOST_RUNS:
        raise ValueError(f"{len(wanted)} blocker runs asked for, at most {MOST_RUNS}")
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {point: pool.submit(bench_run, runs, config, *point, reuse) for point in wanted}
    return {point: future.result() for point, future in futures.items()}


# -----------------------------------------------------------------------------
# Model points
# -----------------------------------------------------------------------------

def model_values(runs, config, corner, reuse=False):
    """Parameters of the model bench on the schematic core, with its wire loads and no routes."""
    out = runs / corner / "model"
    if not reuse:
        signoff(config, "model", corner, out, "--schematic", "--at", "schematic=1")
    found = glob.glob(str(out / "spec" / "model" / f"{corner}*" / "params.toml"))
    if not found:
        raise params.ModelError(f"no parameter file under {out}, see {out.with_suffix('.log')}")
    return params.load(found[0])


def model_points(values, frequencies, powers):
    """The model at every TX frequency and power, each frequency from the lowest power up, and without TX."""
    model = hold.Hold(values)
    points = {(None, None): model.point(None, None)}
    for ghz in frequencies:
        for dbm in sorted(powers):
            points[(ghz, dbm)] = model.point(ghz * 1e9, dbm)
    return points


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

HEADER = ("corner", "tx_ghz", "tx_dbm", "bench_shift_pct", "model_shift_pct", "bench_vce_peak_v",
          "model_vce_peak_v", "bench_gain_db", "model_gain_db", "bench_iip3_dbm", "model_iip3_dbm", "flag")


def agrees(bench, model):
    """The 20 % or 0.5 percentage point rule on the signed current shift."""
    error = abs(model - bench)
    return error <= SHIFT_POINTS or error <= SHIFT_REL * abs(bench)


def number(value, digits, sign=""):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:{sign}.{digits}f}"


def row(corner, ghz, dbm, bench, model):
    bench = bench or {}
    flags = []
    shift = None if model is None or ghz is None else model.ic_shift_pct
    if model is None:
        flags.append("model_failed")
    if "failure" in bench:
        flags.append("bench_failed")
    elif not bench:
        flags.append("no_bench")
    elif shift is not None and "ic_shift_pct" in bench and not agrees(bench["ic_shift_pct"], shift):
        flags.append("shift_off")
    peaks = [bench.get("vce_peak_v"), None if model is None or ghz is None else model.vce_peak_v]
    if any(peak is not None and peak > hold.VCE_LIMIT for peak in peaks):
        flags.append("vce_above_1.6V")
    return (corner, "none" if ghz is None else f"{ghz:.2f}", "none" if dbm is None else f"{dbm:.0f}",
            number(bench.get("ic_shift_pct"), 3, "+"), number(shift, 3, "+"),
            number(bench.get("vce_peak_v"), 3), number(peaks[1], 3),
            number(bench.get("gain_db"), 2), number(model and model.s21_db, 2),
            number(bench.get("iip3_dbm"), 2), number(model and model.iip3_dbm, 2),
            ",".join(flags) or "-")


def write(path, rows, notes, source, command=COMMAND):
    widths = [max(len(str(item)) for item in column) for column in zip(HEADER, *rows)]
    lines = [f"# Made by `{command}` (python3 -m model.txsweep).",
             f"# Bench: {source}. Model: the model bench on the schematic core",
             "# with its wire loads and no routes (signoff sim --schematic --at schematic=1).",
             "# TX tone beside the two -30 dBm in-band tones at 2.135 and 2.145 GHz, power",
             "# available from 50 Ohm. Shifts are signed, of the mean collector current",
             "# against the quiet one. Gain and IIP3 are those of the in-band tones, and",
             "# tx none is the in-band tones alone.",
             f"# shift_off marks a shift outside {SHIFT_REL:.0%} or {SHIFT_POINTS} percentage points of the bench's.",
             *[f"# {note}" for note in notes],
             "  ".join(f"{name:<{width}}" for name, width in zip(HEADER, widths))]
    lines += ["  ".join(f"{item:<{width}}" for item, width in zip(line, widths)) for line in rows]
    Path(path).write_text("\n".join(line.rstrip() for line in lines) + "\n")


def parse_point(text):
    """CORNER:GHZ:DBM of a blocker run to make here."""
    try:
        corner, ghz, dbm = text.split(":")
        return corner, float(ghz), float(dbm)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER:GHZ:DBM")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.txsweep",
                                     description="The model's collector current shift, Vce peak, gain and IIP3 "
                                                 "under the TX tone beside the blocker sweep of the design.")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--runs", default="build/txsweep")
    parser.add_argument("--table", default="datasheet/blocker_sweep.txt",
                        help="the blocker sweep's table; its design rows are the bench")
    parser.add_argument("--bench", action="append", type=parse_point, default=[], metavar="CORNER:GHZ:DBM",
                        help=f"run the blocker bench here instead, at most {MOST_RUNS} points")
    parser.add_argument("--out", default="model/tx_sweep.txt")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--reuse", action="store_true",
                        help="read the model bench and blocker runs already in RUNS")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    corners = args.corner or CORNERS

    notes, failed = [], False
    if args.bench:
        bench = {(corner, ghz, dbm): figures for (corner, ghz, dbm), figures
                 in bench_points(runs, args.config, args.bench, args.reuse).items()}
        source = "the blocker bench run here"
    elif Path(args.table).exists():
        bench = read_sweep(args.table)
        source = f"the design in {args.table}"
    else:
        bench, source = {}, "missing"
        notes.append(f"{args.table} does not exist and no blocker run was asked for")
    frequencies = sorted(set(TX_GHZ) | {ghz for (_, ghz, _) in bench if ghz is not None})
    powers = sorted(set(TX_DBM) | {dbm for (_, _, dbm) in bench if dbm is not None})

    rows = []
    for corner in corners:
        try:
            values = model_values(runs, args.config, corner, args.reuse)
            curve = model_points(values, frequencies, powers)
        except (params.ModelError, MeasureError, ValueError, ArithmeticError) as error:
            notes.append(f"{corner}: model failed ({error})")
            curve, failed = {}, True
        keys = [(None, None)] + [(ghz, dbm) for ghz in frequencies for dbm in powers]
        for ghz, dbm in keys:
            point = bench.get((corner, ghz, dbm))
            if point and "failure" in point:
                notes.append(f"{corner} {ghz} GHz {dbm} dBm: bench failed ({point['failure']})")
            rows.append(row(corner, ghz, dbm, point, curve.get((ghz, dbm))))

    missed = sum("shift_off" in line[-1] for line in rows)
    compared = sum(line[3] != "-" and line[4] != "-" for line in rows)
    notes.append(f"{compared} points compared, {missed} outside the rule")
    write(args.out, rows, notes, source, f"{COMMAND} REUSE=1" if args.reuse else COMMAND)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
