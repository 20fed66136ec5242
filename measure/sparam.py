# =============================================================================
# sparam.py  S-parameter figures, Rollett K and Edwards-Sinsky mu
# =============================================================================

import numpy as np
import skrf

from measure import cli, sweep, wrdata

Z0             = 50.0
SPOT           = 2.14e9
BAND           = (2.11e9, 2.17e9)
STABILITY_SPAN = (0.1e9, 10e9)
# Above the rows' span, printed as indicative: the lumped coils have no
# self-resonance and a Q that rises with frequency.
UPPER_SPAN     = (10e9, 20e9)


def load(path):
    """Two-port from columns frequency, S11, S21, S12, S22 (complex)."""
    frequency, (s11, s21, s12, s22) = wrdata.read(
        path, ["complex"] * 4, min_points=3, strictly_increasing=True)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


# -----------------------------------------------------------------------------
# Stability
# -----------------------------------------------------------------------------

def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_sinsky_mu(s):
    """Source-side mu, above 1 exactly when the two-port is unconditionally stable."""
    # scikit-rf 2.3 has K (Network.stability) but no mu, so mu is taken
    # from its definition.
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def least(network, measure, span=STABILITY_SPAN):
    """Least value of measure(s) over a span and its frequency."""
    inside = sweep.band(network.f, *span)
    values = measure(network.s)[inside]
    worst = np.argmin(values)
    return values[worst], network.f[inside][worst]


def least_k(network):
    return least(network, rollett_k)


def least_mu(network):
    return least(network, edwards_sinsky_mu)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------


def s21_db(network):
    return sweep.spot(network.f, network.s_db[:, 1, 0], SPOT)


def worst_in_band_db(network, port):
    inside = sweep.band(network.f, *BAND)
    return network.s_db[inside, port, port].max()


def stability(network, mode, span=STABILITY_SPAN, suffix=""):
    """Least K and mu over a span, named with the mode and a suffix for the span."""
    k, k_frequency = least(network, rollett_k, span)
    mu, mu_frequency = least(network, edwards_sinsky_mu, span)
    return {
        f"k_{mode}_min{suffix}":      k,
        f"k_{mode}_min{suffix}_ghz":  k_frequency / 1e9,
        f"mu_{mode}_min{suffix}":     mu,
        f"mu_{mode}_min{suffix}_ghz": mu_frequency / 1e9,
    }


def figures(hg_path, lg_path=None, upper=False):
    hg = load(hg_path)
    result = {
        "s21_hg_db":     s21_db(hg),
        "s11_hg_max_db": worst_in_band_db(hg, 0),
        "s22_hg_max_db": worst_in_band_db(hg, 1),
        **stability(hg, "hg"),
    }
    if upper:
        result.update(stability(hg, "hg", UPPER_SPAN, "_10_20"))
    if lg_path is not None:
        lg = load(lg_path)
        result["s21_lg_db"] = s21_db(lg)
        result["s11_lg_max_db"] = worst_in_band_db(lg, 0)
        result["s22_lg_max_db"] = worst_in_band_db(lg, 1)
        result.update(stability(lg, "lg"))
        if upper:
            result.update(stability(lg, "lg", UPPER_SPAN, "_10_20"))
        result["gain_step_db"] = result["s21_hg_db"] - result["s21_lg_db"]
    return result


def both_on_figures(paths):
    """Least K and mu over the forced states with both paths on."""
    states = [stability(load(path), "both") for path in paths]
    k = min(states, key=lambda state: state["k_both_min"])
    mu = min(states, key=lambda state: state["mu_both_min"])
    return {
        "k_both_min":      k["k_both_min"],
        "k_both_min_ghz":  k["k_both_min_ghz"],
        "mu_both_min":     mu["mu_both_min"],
        "mu_both_min_ghz": mu["mu_both_min_ghz"],
    }


def main(argv=None):
    parser = cli.Parser(
        prog="measure.sparam",
        description="S21 at 2.14 GHz, worst S11 and S22 over 2.11 to 2.17 GHz and least "
                    "Rollett K and Edwards-Sinsky mu over 0.1 to 10 GHz, from wrdata files "
                    "with columns frequency, S11, S21, S12, S22 (complex, 50 ohm ports).")
    files = parser.add_mutually_exclusive_group(required=True)
    files.add_argument("--hg", help="high-gain S-parameter file")
    files.add_argument("--both", nargs="+", metavar="FILE",
                       help="S-parameter files of the states with both paths on")
    parser.add_argument("--lg", help="low-gain S-parameter file, with --hg")
    parser.add_argument("--upper", action="store_true",
                        help="also the least K and mu over 10 to 20 GHz, with --hg")
    args = parser.parse_args(argv)
    if args.both:
        if args.lg or args.upper:
            parser.error("--lg and --upper go with --hg")
        return cli.run(parser.prog, both_on_figures, args.both)
    return cli.run(parser.prog, figures, args.hg, args.lg, args.upper)


if __name__ == "__main__":
    raise SystemExit(main())
