#!/usr/bin/env python3
# =============================================================================
# blocker.py  Blocker sweep of the design beside a plain mirror
# =============================================================================

import argparse
import dataclasses
import itertools
import queue
import re
import shlex
import shutil
import subprocess
import sys
import threading
from concurrent.futures import Future
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from curves import COLOURS, finish  # noqa: E402
from runs import CORNERS, ROOT, MeasureError  # noqa: E402

CONFIG        = "signoff/lna.toml"
PATCH         = "benches/plain_mirror.patch"
SUPPLY        = "benches/supply.inc"
CIRCUITS      = ("design", "plain_mirror")
TX_GHZ        = (1.92, 1.95, 1.98)
TX_DBM        = (-35.0, -30.0, -25.0, -20.0, -15.0)
RUNS_AT_ONCE  = 4
SEARCH_RUNS   = 10
SEARCH_REL    = 1e-3
SEARCH_CORNER = "tt"
SEARCH_RECORD = "search.txt"
LOG           = "command.log"
NONE          = "none"

NEEDED = {
    "blocker": ("iip3_dbm", "gain_db", "ic_quiet_ma", "ic_tone_ma", "vce_peak_v"),
    "ip3":     ("iip3_dbm", "gain_db"),
}

HEADER = ("circuit", "corner", "tx_ghz", "tx_dbm", "ic_quiet_ma", "ic_shift_pct",
          "gain_db", "iip3_dbm", "vce_peak_v", "failure")

IREF_LINE = re.compile(r"^\.param iref_bias = ([0-9.eE+-]+)(m|u)?[ \t]*$", re.MULTILINE)
PRINTED   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SCALE     = {None: 1.0, "m": 1e-3, "u": 1e-6}


class SearchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    """One run: a circuit at a corner, with a TX tone or, for the ip3 bench, none."""

    circuit: str
    corner:  str
    tx_ghz:  float = None
    tx_dbm:  float = None

    @property
    def bench(self):
        return "ip3" if self.tx_dbm is None else "blocker"

    @property
    def name(self):
        if self.tx_dbm is None:
            return "no_tx"
        return f"tx_{self.tx_ghz:.2f}ghz_{self.tx_dbm:.0f}dbm"

    def folder(self, runs):
        return Path(runs) / "runs" / self.circuit / self.corner / self.name


@dataclasses.dataclass
class Result:
    point:   Point
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""

    @property
    def ic_shift_pct(self):
        quiet, tone = self.figures.get("ic_quiet_ma"), self.figures.get("ic_tone_ma")
        if quiet is None or tone is None:
            return None
        return 100 * (tone - quiet) / quiet


@dataclasses.dataclass
class Search:
    """Iref of the plain mirror that gives the design's quiescent current at tt."""

    target_ma: float
    steps:     list

    @property
    def iref(self):
        return self.steps[-1][0]

    @property
    def current_ma(self):
        return self.steps[-1][1]


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def sweep(circuits, corners, tx_ghz, tx_dbm):
    """Every point, loudest TX first and the ip3 bench last, so that failures show early."""
    points = []
    for dbm in sorted(tx_dbm, reverse=True):
        for ghz in tx_ghz:
            for corner in corners:
                points += [Point(circuit, corner, ghz, dbm) for circuit in circuits]
    for corner in corners:
        points += [Point(circuit, corner) for circuit in circuits]
    return points


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Scheduler:
    """At most `slots` runs at once; of those waiting, the lowest rank starts first."""

    def __init__(self, slots):
        self.waiting = queue.PriorityQueue()
        self.order = itertools.count()
        self.workers = [threading.Thread(target=self.work, daemon=True) for _ in range(slots)]
        for worker in self.workers:
            worker.start()

    def submit(self, rank, function, *args):
        future = Future()
        self.waiting.put((rank, next(self.order), future, function, args))
        return future

    def work(self):
        while True:
            _, _, future, function, args = self.waiting.get()
            if function is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*args))
            except BaseException as error:
                future.set_exception(error)

    def close(self):
        for _ in self.workers:
            self.waiting.put((float("inf"), next(self.order), None, None, ()))
        for worker in self.workers:
            worker.join()


def simulate(point, source, out):
    """One signoff sim of a point in the project at source, into its own folder out."""
    out = Path(out).resolve()
    command = ["signoff", "sim", CONFIG, point.bench, "--corner", point.corner,
               "--samples", "0", "--out", str(out)]
    if point.tx_dbm is not None:
        command += ["--at", f"tx_dbm={point.tx_dbm:g}", "--at", f"tx_ghz={point.tx_ghz:g}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        process = subprocess.run(command, cwd=source, capture_output=True, text=True)
    except OSError as error:
        return Result(point, failure=f"signoff did not start ({error.strerror})")
    summary(out).write_text(shlex.join(command) + "\n" + process.stdout + process.stderr)
    return read_run(out, point)


def summary(out):
    """What signoff sim printed for a run folder, kept beside it."""
    return Path(out).parent / f"{Path(out).name}.log"


def read_log(path):
    """Figures printed as "name = number", and every other line."""
    figures, others = {}, []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        try:
            figures[match[1]] = float(match[2])
        except (TypeError, ValueError):
            if line.strip():
                others.append(line.strip())
    return figures, others


def read_run(out, point):
    """Figures of one run folder, or the reason that it has none."""
    out = Path(out)
    result = Result(point)
    name = point.corner if point.tx_dbm is None else f"{point.corner}_tx_dbm_"
    folders = [folder for folder in sorted((out / "spec" / point.bench).glob(f"{point.corner}*"))
               if folder.name == name or point.tx_dbm is not None and folder.name.startswith(name)]
    if len(folders) != 1:
        result.failure = (f"no {point.bench} run under {shown(out)}" if not folders
                          else f"{len(folders)} {point.bench} runs under {shown(out)}")
        # signoff names the run's fault after "BENCH CORNER ...:"
        if summary(out).is_file():
            lines = [line.partition(": ")[2] for line in read_log(summary(out))[1]
                     if line.startswith(f"{point.bench} {point.corner}")]
            if any(lines):
                result.failure += f" ({lines[-1]})"
        return result

    log = folders[0] / LOG
    if not log.is_file():
        result.failure = f"no {LOG} in {shown(folders[0])}"
        return result
    result.figures, others = read_log(log)
    missing = [name for name in NEEDED[point.bench] if name not in result.figures]
    if missing:
        reason = others[-1] if others else f"no {missing[0]} in {shown(log)}"
        result.failure = str(reason).replace(f"{ROOT}/", "")
    return result


# -----------------------------------------------------------------------------
# Plain-mirror copy and Iref search
# -----------------------------------------------------------------------------

def read_iref(source):
    """iref_bias of a project's supply.inc, in A."""
    text = (Path(source) / SUPPLY).read_text()
    found = IREF_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{Path(source) / SUPPLY}: {len(found)} iref_bias lines, one expected")
    number, suffix = found[0]
    return float(number) * SCALE[suffix or None]


def set_iref(source, iref):
    path = Path(source) / SUPPLY
    text, count = IREF_LINE.subn(f".param iref_bias = {iref * 1e3:.6g}m", path.read_text())
    if count != 1:
        raise MeasureError(f"{path}: {count} iref_bias lines, one expected")
    path.write_text(text)


def copy_sources(root, copy, iref):
    """The project's files, tracked or new, with the plain-mirror patch and this Iref."""
    copy = Path(copy)
    if copy.exists():
        shutil.rmtree(copy)
    names = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                           cwd=root, capture_output=True, text=True, check=True).stdout.split("\0")
    for name in filter(None, names):
        if (Path(root) / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(Path(root) / name, copy / name)
    process = subprocess.run(["patch", "-p1", "--forward", "--batch", "--input", str(Path(root) / PATCH)],
                             cwd=copy, capture_output=True, text=True)
    if process.returncode != 0:
        raise MeasureError(f"{PATCH} does not apply: {process.stdout.strip()} {process.stderr.strip()}")
    set_iref(copy, iref)
    return copy


def secant(target, measure, start, runs=SEARCH_RUNS, rel=SEARCH_REL):
    """Iref for which measure(iref) is within rel of target, as the (iref, current) of every step.

    The first step scales Iref by the current's ratio, since a mirror's
    output is near proportional to its input; the others are secant steps.
    """
    steps, iref = [], start
    for _ in range(runs):
        current = measure(iref)
        if current is None or current <= 0:
            raise SearchError(f"no quiescent current at Iref {iref * 1e3:.6g} mA")
        steps.append((iref, current))
        if abs(current / target - 1) <= rel:
            return steps
        if len(steps) == 1 or steps[-1][1] == steps[-2][1]:
            iref = iref * target / current
        else:
            (iref_0, current_0), (iref_1, current_1) = steps[-2:]
            iref = iref_1 + (target - current_1) * (iref_1 - iref_0) / (current_1 - current_0)
        if iref <= 0:
            raise SearchError(f"the search stepped to Iref {iref * 1e3:.6g} mA")
    raise SearchError(f"{runs} runs left the current {steps[-1][1]:.4f} mA, "
                      f"{100 * (steps[-1][1] / target - 1):+.2f} % from {target:.4f} mA")


def write_search(path, search):
    lines = [f"target_ma = {search.target_ma:.6g}"]
    lines += [f"step {number} iref_ma = {iref * 1e3:.6g} ic_quiet_ma = {current:.6g}"
              for number, (iref, current) in enumerate(search.steps, 1)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_search(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise MeasureError(f"{shown(path)}: no record of the Iref search")
    try:
        target = float(lines[0].split(" = ")[1])
        steps = []
        for line in lines[1:]:
            words = line.split()
            steps.append((float(words[4]) * 1e-3, float(words[7])))
    except (IndexError, ValueError):
        raise MeasureError(f"{shown(path)}: cannot read the Iref search")
    if not steps:
        raise MeasureError(f"{shown(path)}: the Iref search holds no step")
    return Search(target, steps)


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def run_sweep(points, runs, at_once):
    """Runs of the design and the plain mirror, with the Iref search between them."""
    runs = Path(runs)
    scheduler = Scheduler(at_once)
    futures, rank = {}, {point: number for number, point in enumerate(points, 1)}

    def submit(point, source, priority=None):
        if point not in futures:
            futures[point] = scheduler.submit(rank[point] if priority is None else priority,
                                              simulate, point, source, point.folder(runs))
        return futures[point]

    # The quiet window ends before the TX tone starts, so the search runs at
    # the quietest TX point, whose transient is the shortest. The design's
    # point at tt runs first, whether tt is swept or not.
    tx_points = [point for point in points if point.tx_dbm is not None]
    quietest = tx_points[-1] if tx_points else Point("design", SEARCH_CORNER, TX_GHZ[0], min(TX_DBM))
    reference = Point("design", SEARCH_CORNER, quietest.tx_ghz, quietest.tx_dbm)
    (runs / SEARCH_RECORD).unlink(missing_ok=True)
    steps = {}

    def search_step(iref):
        if iref not in steps:
            number = len(steps) + 1
            copy = copy_sources(ROOT, runs / "search" / f"copy_{number}", iref)
            point = dataclasses.replace(reference, circuit="plain_mirror")
            steps[iref] = scheduler.submit(0, simulate, point, copy, runs / "search" / f"run_{number}")
        return steps[iref]

    def quiet(iref):
        result = search_step(iref).result()
        if result.failure:
            raise SearchError(f"run at Iref {iref * 1e3:.6g} mA failed ({result.failure})")
        return result.figures["ic_quiet_ma"]

    search, search_failure = None, "not run"
    try:
        submit(reference, ROOT, priority=0)
        mirror = [point for point in points if point.circuit == "plain_mirror"]
        if mirror:
            start = read_iref(ROOT)
            search_step(start)
        for point in points:
            if point.circuit == "design":
                submit(point, ROOT)
        if mirror:
            try:
                design = futures[reference].result()
                if design.failure:
                    raise SearchError(f"design run at {SEARCH_CORNER} failed ({design.failure})")
                search = Search(design.figures["ic_quiet_ma"], [])
                search.steps = secant(search.target_ma, quiet, start)
                write_search(runs / SEARCH_RECORD, search)
                copy = copy_sources(ROOT, runs / "plain_mirror", search.iref)
                for point in mirror:
                    submit(point, copy)
            except (SearchError, MeasureError) as error:
                search, search_failure = None, f"no Iref ({error})"
        results = {point: futures[point].result() if point in futures
                   else Result(point, failure=search_failure) for point in points}
    finally:
        scheduler.close()
    return results, search, search_failure


def collect(points, runs):
    """Results read back from the run folders, with no simulation."""
    return {point: read_run(point.folder(runs), point) for point in points}


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

RULE = "# " + "=" * 77


def number(value, digits, sign=""):
    return "-" if value is None else f"{value:{sign}.{digits}f}"


def order(point):
    """Table order: circuit, corner, the ip3 bench, then TX frequency and power."""
    corner = CORNERS.index(point.corner) if point.corner in CORNERS else len(CORNERS)
    tx = (0, 0.0, 0.0) if point.tx_dbm is None else (1, point.tx_ghz, point.tx_dbm)
    return (CIRCUITS.index(point.circuit), corner, point.corner, *tx)


def row(result):
    point, figures = result.point, result.figures
    return (point.circuit, point.corner,
            NONE if point.tx_ghz is None else f"{point.tx_ghz:.2f}",
            NONE if point.tx_dbm is None else f"{point.tx_dbm:.0f}",
            number(figures.get("ic_quiet_ma"), 4),
            number(result.ic_shift_pct, 3, "+"),
            number(figures.get("gain_db"), 2),
            number(figures.get("iip3_dbm"), 2),
            number(figures.get("vce_peak_v"), 3),
            " ".join(result.failure.split()) or "-")


def table(results, search, search_failure, command):
    if search:
        mirror = (f"# iref_bias of the plain mirror: {search.iref * 1e3:.4f} mA, searched at {SEARCH_CORNER} "
                  f"in {len(search.steps)} runs",
                  f"# for the design's ic_quiet_ma of {search.target_ma:.4f} mA "
                  f"(plain mirror {search.current_ma:.4f} mA).")
    else:
        mirror = (f"# iref_bias of the plain mirror: none, {search_failure or 'not searched'}.",)
    lines = [
        RULE,
        "# blocker_sweep.txt  Blocker sweep of the design and a plain mirror",
        RULE,
        "# Generated by datasheet/blocker.py (make blocker), command:",
        f"# {command}",
        "# Figures from the schematic core with its estimated wire loads: bench",
        "# blocker of signoff/lna.toml (the ip3 bench's two -30 dBm tones beside the",
        "# TX tone, power available from 50 Ohm) and, where tx_dbm is none, bench ip3.",
        "# plain_mirror is the design with R1 and R2 shorted (benches/plain_mirror.patch).",
        *mirror,
        "# ic_shift_pct is signed, 100 (ic_tone - ic_quiet) / ic_quiet of the mean",
        "# supply current. The quiet window precedes the in-band tones as well as the",
        "# TX tone, so the shift holds the in-band tones' share too.",
        "# The failure column runs to the end of the line.",
    ]
    rows = [row(result) for result in sorted(results.values(), key=lambda result: order(result.point))]
    widths = [max(len(item) for item in column) for column in zip(HEADER, *rows)]
    lines.append("  ".join(f"{name:<{width}}" for name, width in zip(HEADER, widths)))
    lines += ["  ".join(f"{item:<{width}}" for item, width in zip(line, widths)) for line in rows]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def read_table(path):
    """Rows of a written table as dictionaries, numbers as floats and "-" or none as None."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(maxsplit=len(HEADER) - 1)
        if tuple(words) == HEADER:
            continue
        if len(words) != len(HEADER):
            raise MeasureError(f"{path}: cannot parse '{line}'")
        fields = dict(zip(HEADER, words))
        for name in HEADER[2:-1]:
            fields[name] = None if fields[name] in ("-", NONE) else float(fields[name])
        rows.append(fields)
    return rows


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

PANELS  = (("iip3_dbm", "IIP3 (dBm)"), ("gain_db", "Gain at 2.14 GHz (dB)"),
           ("ic_shift_pct", "Supply current shift (%)"))
STYLES  = {"design": "-", "plain_mirror": "--"}
MARKERS = {"design": {"marker": "o"}, "plain_mirror": {"marker": "s", "markerfacecolor": "none"}}
LABELS  = {"design": "design", "plain_mirror": "plain mirror"}
SPREAD  = "tt"


def plot(rows, path, caption):
    tx_rows = [row for row in rows if row["tx_dbm"] is not None]
    frequencies = sorted({row["tx_ghz"] for row in tx_rows})
    powers = sorted({row["tx_dbm"] for row in tx_rows})
    if not powers:
        raise MeasureError("no TX point in the table to plot")
    shown_ghz, left = frequencies[0], powers[0] - 5
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]

    figure, axes_list = plt.subplots(1, 3, figsize=(10, 4.2))
    for axes, (name, label) in zip(axes_list, PANELS):
        for corner in corners:
            colour = COLOURS.get(corner, "gray")
            for circuit in CIRCUITS:
                mine = [row for row in rows if row["corner"] == corner and row["circuit"] == circuit]
                line = sorted((row["tx_dbm"], row[name]) for row in mine
                              if row["tx_ghz"] == shown_ghz and row[name] is not None)
                if line:
                    axes.plot(*zip(*line), STYLES[circuit], color=colour, marker=".", linewidth=1.2)

                # band-edge spread at one corner, so that it reads
                if corner == SPREAD and len(frequencies) > 1:
                    spread = {}
                    for row in mine:
                        if row["tx_dbm"] is not None and row[name] is not None:
                            spread.setdefault(row["tx_dbm"], []).append(row[name])
                    edges = sorted((power, min(values), max(values)) for power, values in spread.items())
                    if edges:
                        power, low, high = zip(*edges)
                        axes.fill_between(power, low, high, color=colour, alpha=0.12, linewidth=0)

                quiet = 0.0 if name == "ic_shift_pct" else next(
                    (row[name] for row in mine if row["tx_dbm"] is None), None)
                if quiet is not None and (name != "ic_shift_pct" or line):
                    axes.plot([left], [quiet], color=colour, linestyle="none", **MARKERS[circuit])
        axes.set_title(label)
        axes.set_xlabel("TX power at 50 Ohm (dBm)")
        axes.set_xticks([left, *powers])
        axes.set_xticklabels(["no TX", *(f"{power:.0f}" for power in powers)])

    handles = [plt.Line2D([], [], color=COLOURS.get(corner, "gray"), label=corner) for corner in corners]
    handles += [plt.Line2D([], [], color="gray", linestyle=STYLES[circuit], label=LABELS[circuit],
                           **MARKERS[circuit]) for circuit in CIRCUITS]
    axes_list[0].legend(handles=handles, loc="best")
    spread = (f", {SPREAD} shaded over {frequencies[0]:.2f} to {frequencies[-1]:.2f} GHz"
              if len(frequencies) > 1 else "")
    figure.suptitle(f"Two-tone IIP3, gain and current shift against a TX tone at {shown_ghz:.2f} GHz",
                    fontsize=10)
    finish(figure, f"{caption}, no TX from the ip3 bench{spread}", path)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def numbers(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers")
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"'{text}' repeats a value")
    return values


def names(text):
    values = text.split(",")
    if unknown := [value for value in values if value not in CORNERS]:
        raise argparse.ArgumentTypeError(f"unknown corner {', '.join(unknown)}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Blocker and ip3 benches of the design and of a "
                                                 "plain mirror at the design's quiescent current")
    parser.add_argument("--runs", default="build/blocker", help="folder of the copies and run folders")
    parser.add_argument("--corners", type=names, default=list(CORNERS), help="corners, with commas")
    parser.add_argument("--tx-ghz", type=numbers, default=list(TX_GHZ), help="TX frequencies, GHz")
    parser.add_argument("--tx-dbm", type=numbers, default=list(TX_DBM), help="TX powers, dBm")
    parser.add_argument("--at-once", type=int, default=RUNS_AT_ONCE, help="simulations at once")
    parser.add_argument("--out", default="datasheet/blocker_sweep.txt", help="table to write")
    parser.add_argument("--plot", default="doc/blocker_sweep.png", help="PNG to write")
    parser.add_argument("--reuse", action="store_true", help="read the run folders, simulate nothing")
    parser.add_argument("--partial", action="store_true", help="exit 0 when some runs failed")
    args = parser.parse_args(argv)
    if args.at_once < 1:
        parser.error("--at-once must be 1 or more")

    points = sweep(CIRCUITS, args.corners, args.tx_ghz, args.tx_dbm)
    search_failure = ""
    try:
        if args.reuse:
            results = collect(points, args.runs)
            try:
                search = read_search(Path(args.runs) / SEARCH_RECORD)
            except MeasureError as error:
                search, search_failure = None, str(error)
        else:
            results, search, search_failure = run_sweep(points, args.runs, args.at_once)
        command = "python3 datasheet/blocker.py " + shlex.join(argv)
        Path(args.out).write_text(table(results, search, search_failure, command.strip()))
        plot(read_table(args.out), args.plot, "datasheet/blocker_sweep.txt (make blocker), schematic core")
    except MeasureError as error:
        print(f"blocker: {error}", file=sys.stderr)
        return 1

    failed = [result for result in results.values() if result.failure]
    for result in failed:
        print(f"blocker: {result.point.circuit} {result.point.corner} {result.point.name}: "
              f"{result.failure}", file=sys.stderr)
    print(f"{args.out}: {len(results)} points, {len(failed)} failed")
    return 1 if failed and not args.partial else 0


if __name__ == "__main__":
    sys.exit(main())
