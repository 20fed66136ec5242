# =============================================================================
# spectrum.py  Tone gain and IIP3 by FFT on a coherent window
# =============================================================================

import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure import cli, wrdata
from measure.wrdata import MeasureError

RS           = 50.0
RL           = 50.0
COHERENCE    = 1e-6
FLOOR_DB     = 30.0

# Resampling rule.  The uniform grid takes at least MIN_POINTS samples and
# is doubled until it holds OVERSAMPLING samples per period of the highest
# frequency of interest, so that the second and third harmonics stay below
# Nyquist.  The transient itself must hold as many samples in the window,
# because a cubic spline cannot restore a waveform that was never resolved.
MIN_POINTS   = 2 ** 14
OVERSAMPLING = 8


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def available_dbm(source_amplitude):
    """Available power of a source EMF of this peak amplitude behind RS."""
    return dbm(abs(source_amplitude) ** 2 / (8 * RS))


def load_dbm(output_amplitude):
    """Power of this peak amplitude across RL."""
    return dbm(abs(output_amplitude) ** 2 / (2 * RL))


# -----------------------------------------------------------------------------
# Window and FFT
# -----------------------------------------------------------------------------

def sample_count(window, highest, minimum=MIN_POINTS):
    needed = OVERSAMPLING * highest * window
    if needed <= minimum:
        return minimum
    return 2 ** math.ceil(math.log2(needed))


def tone_bin(frequency, window):
    cycles = frequency * window
    if abs(cycles - round(cycles)) > COHERENCE:
        raise MeasureError(f"{frequency / 1e9:.6g} GHz makes {cycles:.7f} cycles in the "
                           f"{window * 1e9:.6g} ns window, not a whole number")
    if round(cycles) < 1:
        raise MeasureError(f"{frequency / 1e9:.6g} GHz is below the window's first bin")
    return round(cycles)


def spectra(path, window, highest, points=MIN_POINTS):
    """Peak phasors of v(src) and v(out) over the last window seconds.

    Bin n is n / window Hz.
    """
    if window <= 0:
        raise MeasureError(f"window {window} s is not positive")
    time, (source, output) = wrdata.read(path, ["real", "real"])
    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        raise MeasureError(f"{path}: the {window * 1e9:.6g} ns window is longer than the "
                           f"record of {(time[-1] - time[0]) * 1e9:.6g} ns")
    count = sample_count(window, highest, points)
    recorded = np.count_nonzero(time >= start)
    if recorded < OVERSAMPLING * highest * window:
        raise MeasureError(f"{path}: {recorded} time points in the window, at least "
                           f"{math.ceil(OVERSAMPLING * highest * window)} needed")

    # Rectangular window, which is exact because every tone is coherent.
    # Times that print alike in wrdata are merged before the spline.
    time, unique = np.unique(time, return_index=True)
    grid = start + window * np.arange(count) / count
    phasors = []
    for values in (source, output):
        uniform = CubicSpline(time, values[unique])(grid)
        phasors.append(2 * np.fft.rfft(uniform) / count)
    return phasors


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def gain(path, tone, window, points, name):
    tone_index = tone_bin(tone, window)
    source, output = spectra(path, window, tone, points)
    return {name: load_dbm(output[tone_index]) - available_dbm(source[tone_index])}


def ip3(path, f1, f2, window, points):
    if not 0 < f1 < f2:
        raise MeasureError("tones must satisfy 0 < f1 < f2")
    bin1 = tone_bin(f1, window)
    bin2 = tone_bin(f2, window)
    low_bin = 2 * bin1 - bin2
    high_bin = 2 * bin2 - bin1
    if low_bin < 1:
        raise MeasureError(f"lower IM3 at {(2 * f1 - f2) / 1e9:.6g} GHz is not above DC")
    source, output = spectra(path, window, 2 * f2 - f1, points)

    # products must stand clear of the floor
    floor = np.median(abs(output[1:]) ** 2)
    for side, index in (("lower", low_bin), ("upper", high_bin)):
        if abs(output[index]) ** 2 <= floor * 10 ** (FLOOR_DB / 10):
            raise MeasureError(f"{side} IM3 at {index / window / 1e9:.6g} GHz is less than "
                               f"{FLOOR_DB:g} dB above the FFT floor")

    pin1, pin2 = available_dbm(source[bin1]), available_dbm(source[bin2])
    pout1, pout2 = load_dbm(output[bin1]), load_dbm(output[bin2])
    im3_low = load_dbm(output[low_bin]) - pout1
    im3_high = load_dbm(output[high_bin]) - pout2
    iip3_low = pin1 - im3_low / 2
    iip3_high = pin2 - im3_high / 2
    return {
        "iip3_dbm":     min(iip3_low, iip3_high),
        "pin_dbm":      (pin1 + pin2) / 2,
        "gain_db":      (pout1 - pin1 + pout2 - pin2) / 2,
        "im3_low_dbc":  im3_low,
        "im3_high_dbc": im3_high,
    }


def main(argv=None):
    parser = cli.Parser(
        prog="measure.spectrum",
        description="Tone figures from a wrdata file with columns time, v(src), v(out). "
                    "v(src) is the EMF of a 50 ohm source and v(out) is across a 50 ohm "
                    "load. The last WINDOW seconds must hold whole cycles of every tone.")
    commands = parser.add_subparsers(dest="command", required=True)

    gain_parser = commands.add_parser("gain", help="transducer gain at one tone")
    gain_parser.add_argument("--tone", type=cli.finite_float, required=True, metavar="HZ")
    gain_parser.add_argument("--name", default="hg_gain_db", help="name of the printed figure")

    ip3_parser = commands.add_parser("ip3", help="two-tone IIP3, the worse IM3 side")
    ip3_parser.add_argument("--f1", type=cli.finite_float, required=True, metavar="HZ")
    ip3_parser.add_argument("--f2", type=cli.finite_float, required=True, metavar="HZ")

    for command in (gain_parser, ip3_parser):
        command.add_argument("--window", type=cli.finite_float, required=True, metavar="SECONDS")
        command.add_argument("--points", type=int, default=MIN_POINTS,
                             help="least FFT length (default %(default)d)")
        command.add_argument("file")

    args = parser.parse_args(argv)
    if args.points < 2:
        parser.error("--points must be at least 2")
    if args.command == "gain":
        return cli.run(parser.prog, gain, args.file, args.tone, args.window, args.points, args.name)
    return cli.run(parser.prog, ip3, args.file, args.f1, args.f2, args.window, args.points)


if __name__ == "__main__":
    raise SystemExit(main())
