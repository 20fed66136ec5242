# =============================================================================
# noise.py  Noise figure from the input-referred noise
# =============================================================================

import numpy as np

from measure import cli, sweep, wrdata

BOLTZMANN = 1.380649e-23
T0        = 290.0
RS        = 50.0
SPOT      = 2.14e9
BAND      = (2.11e9, 2.17e9)


def noise_figure_db(inoise, rs):
    """NF from the noise density referred to the source EMF (V/sqrt(Hz))."""
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * rs))


def figures(path, rs=RS, band=BAND):
    if rs <= 0:
        raise wrdata.MeasureError(f"source resistance {rs} ohm is not positive")
    frequency, (inoise,) = wrdata.read(path, ["real"], min_points=3, strictly_increasing=True)
    nf = noise_figure_db(inoise, rs)
    return {
        "nf_max_db":  nf[sweep.band(frequency, *band)].max(),
        "nf_2g14_db": sweep.spot(frequency, nf, SPOT),
    }


def main(argv=None):
    parser = cli.Parser(
        prog="measure.noise",
        description="Noise figure, worst over a band and at 2.14 GHz, from a wrdata file "
                    "with columns frequency, inoise_spectrum. The source resistor must be "
                    "noiseless in the deck, because its 4kT0Rs is added here.")
    parser.add_argument("--rs", type=cli.finite_float, default=RS, metavar="OHM",
                        help="source resistance (default %(default)g)")
    parser.add_argument("--band", type=cli.finite_float, nargs=2, default=list(BAND),
                        metavar=("LOW", "HIGH"), help="band in Hz (default 2.11e9 2.17e9)")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    return cli.run(parser.prog, figures, args.file, args.rs, tuple(args.band))


if __name__ == "__main__":
    raise SystemExit(main())
