# =============================================================================
# waveform.py  Window means, peaks, settling and overlaps of a transient
# =============================================================================

import numpy as np

from measure import cli, wrdata
from measure.wrdata import MeasureError

MIN_WINDOW_POINTS = 3


# -----------------------------------------------------------------------------
# Windows
# -----------------------------------------------------------------------------

def window(time, values, start, stop):
    """Samples from start to stop, with the edges interpolated."""
    if start >= stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < MIN_WINDOW_POINTS:
        raise MeasureError(f"{inside.sum()} time points in the window {start:g} to {stop:g} s, "
                           f"at least {MIN_WINDOW_POINTS} needed")
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def mean(time, values, start, stop):
    """Time average by the trapezoid rule on the simulator's own grid."""
    time, values = window(time, values, start, stop)
    return np.trapezoid(values, time) / (stop - start)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
# ngspice gives a source's current from + to - through it, so the sign of
# i(vcc) and i(iref) depends on how the deck places the source.  The
# magnitude of the mean is taken.

def hold(path, quiet, tone):
    time, (supply, collector, emitter) = wrdata.read(path, ["real"] * 3)
    ic_quiet = abs(mean(time, supply, *quiet))
    ic_tone = abs(mean(time, supply, *tone))
    if ic_quiet == 0:
        raise MeasureError("quiet supply current is zero")
    _, vce = window(time, collector - emitter, *tone)
    return {
        "ic_quiet_ma":  ic_quiet * 1e3,
        "ic_tone_ma":   ic_tone * 1e3,
        "ic_shift_pct": 100 * abs(ic_tone - ic_quiet) / ic_quiet,
        "vce_peak_v":   vce.max(),
    }


def power(path, span, vdd):
    time, (supply, reference) = wrdata.read(path, ["real"] * 2)
    ivcc = abs(mean(time, supply, *span))
    iref = abs(mean(time, reference, *span))
    return {
        "power_mw": vdd * (ivcc + iref) * 1e3,
        "ivcc_ma":  ivcc * 1e3,
        "iref_ma":  iref * 1e3,
    }


def settle(path, final, band_pct):
    """Time from 0 until the first vector stays within band_pct of its final mean."""
    time, (current,) = wrdata.read(path, ["real"])
    final_value = mean(time, current, *final)
    if final_value == 0:
        raise MeasureError("final current is zero")
    outside = np.nonzero(abs(current - final_value) > band_pct / 100 * abs(final_value))[0]
    if len(outside) == 0:
        settled = time[0]
    else:
        last = outside[-1]
        if last == len(time) - 1 or time[last] >= final[0]:
            raise MeasureError(f"current is outside {band_pct:g} % of its final value "
                               f"at {time[last]:g} s, in the final window")
        # edge of the band between the last point outside and the next one
        edge = final_value + np.sign(current[last] - final_value) * band_pct / 100 * abs(final_value)
        share = (current[last] - edge) / (current[last] - current[last + 1])
        settled = time[last] + share * (time[last + 1] - time[last])
    return {
        "settle_us":    settled * 1e6,
        "ic_final_ma":  abs(final_value) * 1e3,
    }


# -----------------------------------------------------------------------------
# Overlap of two switched paths
# -----------------------------------------------------------------------------

def intervals_above(time, values, threshold):
    """Intervals in which values exceed threshold, edges interpolated."""
    above = values > threshold
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    starts = ([time[0]] if above[0] else []) + edges[int(above[0])::2]
    stops = edges[1 - int(above[0])::2] + ([time[-1]] if above[-1] else [])
    return list(zip(starts, stops))


def union(groups):
    merged = []
    for start, stop in sorted(interval for group in groups for interval in group):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return merged


def intersection(first, second):
    common = []
    for start, stop in first:
        for other_start, other_stop in second:
            low, high = max(start, other_start), min(stop, other_stop)
            if high > low:
                common.append((low, high))
    return common


def overlap(path, threshold, first_count):
    """Time in which a gate of each path is above threshold at once.

    The first first_count vectors are the gates of one path, the rest those
    of the other.
    """
    time, gates = wrdata.read(path, ["real"] * 6)
    if not 0 < first_count < len(gates):
        raise MeasureError(f"{first_count} of {len(gates)} gates in the first path")
    first = union([intervals_above(time, gate, threshold) for gate in gates[:first_count]])
    second = union([intervals_above(time, gate, threshold) for gate in gates[first_count:]])
    both = intersection(first, second)
    return {
        "both_on_ns": sum(stop - start for start, stop in both) * 1e9,
    }


def main(argv=None):
    parser = cli.Parser(
        prog="measure.waveform",
        description="Supply current, collector swing and power from a transient wrdata "
                    "file. i(vcc) and i(iref) may have either sign, because the magnitude "
                    "of each mean is taken.")
    commands = parser.add_subparsers(dest="command", required=True)

    hold_parser = commands.add_parser(
        "hold", help="bias hold, columns time, i(vcc), v(coll), v(emit)")
    hold_parser.add_argument("--quiet", type=cli.finite_float, nargs=2, required=True,
                             metavar=("T0", "T1"), help="window without the tone")
    hold_parser.add_argument("--tone", type=cli.finite_float, nargs=2, required=True,
                             metavar=("T2", "T3"), help="window with the settled tone")
    hold_parser.add_argument("file")

    power_parser = commands.add_parser("power", help="supply power, columns time, i(vcc), i(iref)")
    power_parser.add_argument("--window", type=cli.finite_float, nargs=2, required=True,
                              metavar=("T0", "T1"))
    power_parser.add_argument("--vdd", type=cli.finite_float, required=True, metavar="VOLTS")
    power_parser.add_argument("file")

    settle_parser = commands.add_parser(
        "settle", help="settling from the start of the record, columns time, current")
    settle_parser.add_argument("--final", type=cli.finite_float, nargs=2, required=True,
                               metavar=("T0", "T1"), help="window of the final value")
    settle_parser.add_argument("--band", type=cli.finite_float, default=2.0, metavar="PERCENT")
    settle_parser.add_argument("file")

    overlap_parser = commands.add_parser(
        "overlap", help="both paths on, columns time, Msi, Mso, Mpi, Mpo, Msa, Msb gates")
    overlap_parser.add_argument("--threshold", type=cli.finite_float, required=True,
                                metavar="VOLTS")
    overlap_parser.add_argument("file")

    args = parser.parse_args(argv)
    if args.command == "hold":
        return cli.run(parser.prog, hold, args.file, args.quiet, args.tone)
    if args.command == "settle":
        if args.band <= 0:
            parser.error("--band must be positive")
        return cli.run(parser.prog, settle, args.file, args.final, args.band)
    if args.command == "overlap":
        return cli.run(parser.prog, overlap, args.file, args.threshold, 2)
    return cli.run(parser.prog, power, args.file, args.window, args.vdd)


if __name__ == "__main__":
    raise SystemExit(main())
