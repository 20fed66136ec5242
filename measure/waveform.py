# =============================================================================
# waveform.py  Window means and peaks of a transient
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

    args = parser.parse_args(argv)
    if args.command == "hold":
        return cli.run(parser.prog, hold, args.file, args.quiet, args.tone)
    return cli.run(parser.prog, power, args.file, args.window, args.vdd)


if __name__ == "__main__":
    raise SystemExit(main())
