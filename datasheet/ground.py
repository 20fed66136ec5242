#!/usr/bin/env python3
# =============================================================================
# ground.py  Integration rule from the vss bond sweep
# =============================================================================

import argparse
import dataclasses
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from curves import SIZE, finish  # noqa: E402
from runs import CORNERS, ROOT, MeasureError, core_netlist  # noqa: E402
from measure import ground  # noqa: E402

BENCH  = "ground_sweep"
TABLE  = "ground.txt"
LIMITS = (1.0, ground.MARGIN)
STEPS  = range(ground.STEPS)

# shared inductances are matched to this, in nH
SAME_NH = 1e-6


@dataclasses.dataclass
class Point:
    """One corner at one shared inductance: its steps, or why there are none."""

    corner:  str
    shared:  float
    steps:   dict = dataclasses.field(default_factory=dict)
    lreturn: float = None
    missing: str = ""


@dataclasses.dataclass
class Least:
    mu:        float
    corner:    str
    frequency: float


def nh(value):
    return "0" if value == 0 else f"{value:.2f}"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def read_point(folder, corner):
    steps, shared, lreturn = ground.read_table(folder / TABLE)
    netlist = core_netlist(folder)
    if netlist != "extracted core":
        raise MeasureError(f"{shown(folder)}: the run simulated the {netlist}")
    point = Point(corner, shared, lreturn=lreturn)
    point.steps = {(step.step, step.mode): step for step in steps}
    return point


def collect(runs, corners, shared_values):
    """Points of every corner and shared value, a missing one with its reason."""
    points, failed_runs = {}, {}
    for corner in corners:
        for folder in sorted((Path(runs) / corner / "spec" / BENCH).glob(f"{corner}_lshared_*")):
            if not (folder / TABLE).is_file():
                failed_runs[(corner, folder.name.rpartition("_")[2])] = folder
                continue
            point = read_point(folder, corner)
            expected = [value for value in shared_values if abs(value - point.shared) < SAME_NH]
            if not expected:
                raise MeasureError(f"{shown(folder)}: shared inductance {point.shared} nH was not asked for")
            key = (corner, expected[0])
            if key in points:
                raise MeasureError(f"{shown(folder)}: a second run of {corner} at {nh(point.shared)} nH")
            points[key] = point

    for corner in corners:
        for shared in shared_values:
            if (corner, shared) in points:
                continue
            folder = next((folder for (name, value), folder in failed_runs.items()
                           if name == corner and value == str(shared)), None)
            if folder is None:
                reason = f"no run under {shown(Path(runs) / corner)}"
            else:
                reason = f"no {TABLE}, see {shown(folder)}/command.log"
            points[(corner, shared)] = Point(corner, shared, missing=reason)
    return {(corner, shared): points[(corner, shared)] for corner in corners for shared in shared_values}


def gaps(points):
    """Lines naming every missing point and every failed step."""
    lines = []
    for (corner, shared), point in points.items():
        where = f"{corner}, shared {nh(shared)} nH"
        if point.missing:
            lines.append(f"{where}: missing ({point.missing})")
            continue
        for step in STEPS:
            for mode in ground.MODES:
                found = point.steps.get((step, mode))
                bond = nh(step * ground.STEP_NH)
                if found is None:
                    lines.append(f"{where}, {mode} at {bond} nH: no row in {TABLE}")
                elif found.failed:
                    lines.append(f"{where}, {mode} at {bond} nH: failed ({found.reason})")
    return lines


# -----------------------------------------------------------------------------
# Least mu and the rule
# -----------------------------------------------------------------------------

def least(points, corners, shared, step, mode):
    """Least mu over the corners at one step, and the corners without a value."""
    found, absent = [], []
    for corner in corners:
        result = points[(corner, shared)].steps.get((step, mode))
        if result is None or result.failed:
            absent.append(corner)
        else:
            found.append(Least(result.mu, corner, result.mu_frequency))
    return min(found, key=lambda item: item.mu, default=None), absent


def holds(points, corners, shared, limit):
    """Steps at which high-gain mu is at least limit at every corner."""
    passing = []
    for step in STEPS:
        worst, absent = least(points, corners, shared, step, "hg")
        if worst is not None and not absent and worst.mu >= limit:
            passing.append(step)
    return passing


def intervals(steps):
    """Runs of consecutive grid steps, as (first, last) pairs."""
    runs = []
    for step in sorted(steps):
        if runs and step == runs[-1][1] + 1:
            runs[-1][1] = step
        else:
            runs.append([step, step])
    return [tuple(run) for run in runs]


def ranges_text(steps):
    if not steps:
        return "none"
    parts = []
    for first, last in intervals(steps):
        low, high = first * ground.STEP_NH, last * ground.STEP_NH
        parts.append(f"{nh(low)} nH" if first == last else f"{nh(low)} to {nh(high)} nH")
    if len(parts) == 1:
        return parts[0]
    return ", ".join(parts[:-1]) + " and " + parts[-1]


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

RULE = "# " + "-" * 77


def title(text):
    return [RULE, f"# {text}", RULE]


def record(points, corners, shared_values):
    lreturn = sorted({point.lreturn for point in points.values() if not point.missing})
    if len(lreturn) > 1:
        raise MeasureError(f"the runs hold {len(lreturn)} vss return inductances "
                           f"({', '.join(map(str, lreturn))} nH), one layout expected")
    returned = f"{lreturn[0]} nH" if lreturn else "unknown, no run was read"

    lines = [
        "# " + "=" * 77,
        "# ground_sweep.txt  Least mu against the vss bond at every corner",
        "# " + "=" * 77,
        "# Generated by datasheet/ground.py from make ground. Netlist: the extracted",
        "# core with its routes (build/extract/lna_core.spice) in the package of",
        "# benches/package.inc, bench ground_sweep of benches/curves.toml. The drawn",
        f"# vss return ({returned}) is added to every vss bond.",
        f"# Corners: {', '.join(corners)}.",
        f"# Shared inductance: {', '.join(nh(value) for value in shared_values)} nH.",
        "# mu is the least Edwards-Sinsky mu from 0.1 to 10 GHz, least over the",
        "# corners, with the corner and frequency of that least value. A step",
        "# that failed or is missing at any corner is left out of every range.",
        "",
    ]
    failed = gaps(points)
    lines += title("Failed or missing points")
    lines += [f"# {line}" for line in failed] or ["# none"]
    lines.append("")

    lines += title("Least mu over the corners")
    header = ("shared_nh", "vss_nh", "mu_hg_min", "hg_corner", "hg_ghz",
              "mu_lg_min", "lg_corner", "lg_ghz", "missing")
    widths = (9, 6, 9, 9, 6, 9, 9, 6, 0)
    lines.append("  ".join(f"{name:<{width}}" for name, width in zip(header, widths)).rstrip())
    for shared in shared_values:
        for step in STEPS:
            fields = [f"{shared:.2f}", f"{step * ground.STEP_NH:.2f}"]
            absent = []
            for mode in ground.MODES:
                worst, gone = least(points, corners, shared, step, mode)
                absent += [f"{corner}:{mode}" for corner in gone]
                if worst is None:
                    fields += ["failed", "-", "-"]
                else:
                    fields += [f"{worst.mu:.4f}", worst.corner, f"{worst.frequency / 1e9:.2f}"]
            fields.append(",".join(absent) or "-")
            lines.append("  ".join(f"{field:<{width}}" for field, width in zip(fields, widths)).rstrip())
    lines.append("")

    lines += title("Integration rule")
    lines.append("# Ranges of the vss bond in which high-gain mu holds at every corner")
    for shared in shared_values:
        for limit in LIMITS:
            label = f"mu >= {limit:g}"
            lines.append(f"shared {nh(shared):<4} nH  {label:<11} "
                         f"{ranges_text(holds(points, corners, shared, limit))}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(points, corners, shared_values, path):
    figure, axes = plt.subplots(figsize=(SIZE[0], 4.2))
    bond = np.array(STEPS) * ground.STEP_NH
    for shared in shared_values:
        values = []
        for step in STEPS:
            worst, absent = least(points, corners, shared, step, "hg")
            values.append(np.nan if worst is None or absent else worst.mu)
        axes.plot(bond, values, marker=".", linewidth=1.2, label=f"shared {nh(shared)} nH")
    for limit, style in zip(LIMITS, ("-", "--")):
        axes.axhline(limit, color="gray", linewidth=0.8, linestyle=style)

    axes.set_title("High-gain least mu over the corners, 0.1 to 10 GHz")
    axes.set_xlabel("vss bond (nH), drawn return added")
    axes.set_ylabel("Least mu")
    axes.set_xlim(bond[0], bond[-1])
    axes.legend(loc="best")
    caption = (f"datasheet/ground_sweep.txt (make ground), extracted core in the package, "
               f"least over {len(corners)} corners, gaps where one failed")
    finish(figure, caption, path)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def shared_list(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers")
    if len(set(values)) != len(values) or any(value < 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' repeats a value or holds a negative one")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least mu over the corners and the vss bond "
                                                 "ranges of the integration rule, from make ground")
    parser.add_argument("--runs", default="build/ground", help="folder of one run folder a corner")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners that must be there")
    parser.add_argument("--shared", type=shared_list, default=[0.0, 0.05, 0.1, 0.2],
                        help="shared inductances that must be there, nH, with commas")
    parser.add_argument("--out", default="datasheet/ground_sweep.txt", help="record to write")
    parser.add_argument("--plot", default="doc/ground_sweep.png", help="PNG to write")
    parser.add_argument("--partial", action="store_true",
                        help="record a missing corner or shared value instead of failing")
    args = parser.parse_args(argv)

    try:
        points = collect(args.runs, args.corners, args.shared)
        missing = [f"{corner} at {nh(shared)} nH" for (corner, shared), point in points.items()
                   if point.missing]
        if missing and not args.partial:
            raise MeasureError(f"no run of {', '.join(missing)} (--partial records the gap)")
        if len(missing) == len(points):
            raise MeasureError(f"no run at all under {args.runs}")
        text = record(points, args.corners, args.shared)
        Path(args.out).write_text(text)
        plot(points, args.corners, args.shared, args.plot)
    except MeasureError as error:
        print(f"ground: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(gaps(points))} failed or missing points")
    for line in text.splitlines():
        if line.startswith("shared "):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
