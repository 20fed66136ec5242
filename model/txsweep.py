# =============================================================================
# txsweep.py  TX leakage sweep, transistors beside the model
# =============================================================================

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError
from model import hold, params
from model.network import Z0
from model.spice import read_printed

CORNERS        = ("tt", "slow_cold", "slow_hot", "fast_cold")
BENCH_POWERS   = (-25.0, -20.0, -15.0)
MODEL_POWERS   = (-35.0, -30.0, -25.0, -20.0, -15.0)
COMMAND        = "make txsweep"
RUNS_AT_ONCE   = 3


def emf(power_dbm):
    """Peak EMF of a 50 Ohm source with this available power."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


def signoff(config, bench, corner, out, *extra):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out), *extra]
    process = subprocess.run(command, capture_output=True, text=True)
    Path(out).with_suffix(".log").write_text(process.stdout + process.stderr)
    return process.returncode


def model_values(runs, config, corner):
    out = runs / corner / "model"
    signoff(config, "model", corner, out)
    path = out / "spec" / "model" / corner / "params.toml"
    return params.load(path)


def bench_run(runs, config, corner, power, reuse=False):
    out = runs / corner / f"bias_hold_{power:.0f}dbm"
    if not reuse:
        signoff(config, "bias_hold", corner, out, "--at", f"tone_emf={emf(power):.6g}")
    folder = out / "spec" / "bias_hold" / f"{corner}_tone_emf_{emf(power):.6g}"
    try:
        figures = read_printed(folder / "post.log")
        quiet, tone = figures["ic_quiet_ma"], figures["ic_tone_ma"]
        return {"ic_shift_pct": 100 * (tone - quiet) / quiet, "vce_peak_v": figures["vce_peak_v"]}
    except (MeasureError, KeyError) as error:
        return {"failure": f"no bench figures ({error})"}


def bench_points(runs, config, corners, reuse=False):
    """bias_hold at each corner and bench power, at most RUNS_AT_ONCE at a time, loudest first."""
    jobs = [(corner, power) for power in sorted(BENCH_POWERS, reverse=True) for corner in corners]
    if reuse:
        return {job: bench_run(runs, config, *job, reuse=True) for job in jobs}
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {job: pool.submit(bench_run, runs, config, *job) for job in jobs}
    return {job: future.result() for job, future in futures.items()}


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

HEADER = ("corner", "power_dbm", "bench_ic_shift_pct", "bench_vce_peak_v",
          "model_ic_shift_pct", "model_vce_peak_v", "model_vce_trough_v",
          "model_avalanche_na", "model_s21_db", "flag")


def row(corner, power, bench, model):
    def number(value, digits):
        return "-" if value is None else f"{value:.{digits}f}"

    bench = bench or {}
    flags = []
    peaks = [bench.get("vce_peak_v"), model.vce_peak_v if model else None]
    if any(peak is not None and peak > hold.VCE_LIMIT for peak in peaks):
        flags.append("vce_above_1.6V")
    if "failure" in bench:
        flags.append("bench_failed")
    if model is None:
        flags.append("model_failed")
    return (corner, f"{power:.0f}", number(bench.get("ic_shift_pct"), 2),
            number(bench.get("vce_peak_v"), 3),
            number(model and model.ic_shift_pct, 2), number(model and model.vce_peak_v, 3),
            number(model and model.vce_trough_v, 3), number(model and model.avalanche_na, 1),
            number(model and model.s21_db, 2), ",".join(flags) or "-")


def write(path, rows, notes, command=COMMAND):
    widths = [max(len(str(item)) for item in column) for column in zip(HEADER, *rows)]
    lines = [f"# Made by `{command}` (python3 -m model.txsweep), bias_hold on the extracted core",
             "# and the model from the same corner's model bench. Tone at 1.95 GHz, power available",
             "# from 50 Ohm; shifts are signed, the bench's of the mean supply current and the",
             "# model's of Q1's mean collector current.",
             *[f"# {note}" for note in notes],
             "  ".join(f"{name:<{width}}" for name, width in zip(HEADER, widths))]
    lines += ["  ".join(f"{item:<{width}}" for item, width in zip(line, widths)) for line in rows]
    Path(path).write_text("\n".join(line.rstrip() for line in lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.txsweep",
                                     description="bias_hold at -25, -20 and -15 dBm and the model's "
                                                 "curve from -35 to -15 dBm at every corner.")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--runs", default="build/txsweep")
    parser.add_argument("--out", default="model/tx_sweep.txt")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--reuse", action="store_true",
                        help="read the bias_hold points already in RUNS and rerun only the model bench")
    args = parser.parse_args(argv)
    runs = Path(args.runs)

    corners = args.corner or CORNERS
    curves, notes, failed = {}, [], False
    for corner in corners:
        try:
            values = model_values(runs, args.config, corner)
            curves[corner] = {point.power_dbm: point for point in hold.sweep(values, MODEL_POWERS)}
        except (params.ModelError, ValueError) as error:
            notes.append(f"{corner}: model failed ({error})")
            curves[corner], failed = {}, True
    bench = bench_points(runs, args.config, corners, args.reuse)

    rows = []
    for corner in corners:
        for power in MODEL_POWERS:
            point = bench.get((corner, power))
            if point and "failure" in point:
                notes.append(f"{corner} {power:.0f} dBm: {point['failure']}")
                failed = True
            rows.append(row(corner, power, point, curves[corner].get(power)))

    write(args.out, rows, notes, f"{COMMAND} REUSE=1" if args.reuse else COMMAND)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
