# =============================================================================
# sparam.py  S-parameter figures and Rollett K
# =============================================================================

import numpy as np
import skrf

from measure import cli, sweep, wrdata

Z0             = 50.0
SPOT           = 2.14e9
BAND           = (2.11e9, 2.17e9)
STABILITY_SPAN = (0.1e9, 10e9)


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


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def least_k(network):
    """Least K over the stability span and its frequency."""
    inside = sweep.band(network.f, *STABILITY_SPAN)
    k = rollett_k(network.s)[inside]
    worst = np.argmin(k)
    return k[worst], network.f[inside][worst]


def s21_db(network):
    return sweep.spot(network.f, network.s_db[:, 1, 0], SPOT)


def worst_in_band_db(network, port):
    inside = sweep.band(network.f, *BAND)
    return network.s_db[inside, port, port].max()


def figures(hg_path, lg_path=None):
    hg = load(hg_path)
    k_hg, k_hg_frequency = least_k(hg)
    result = {
        "s21_hg_db":     s21_db(hg),
        "s11_hg_max_db": worst_in_band_db(hg, 0),
        "s22_hg_max_db": worst_in_band_db(hg, 1),
        "k_hg_min":      k_hg,
        "k_hg_min_ghz":  k_hg_frequency / 1e9,
    }
    if lg_path is not None:
        lg = load(lg_path)
        k_lg, k_lg_frequency = least_k(lg)
        result["s21_lg_db"] = s21_db(lg)
        result["k_lg_min"] = k_lg
        result["k_lg_min_ghz"] = k_lg_frequency / 1e9
        result["gain_step_db"] = result["s21_hg_db"] - result["s21_lg_db"]
    return result


def main(argv=None):
    parser = cli.Parser(
        prog="measure.sparam",
        description="S21 at 2.14 GHz, worst S11 and S22 over 2.11 to 2.17 GHz and least "
                    "Rollett K over 0.1 to 10 GHz, from wrdata files with columns "
                    "frequency, S11, S21, S12, S22 (complex, 50 ohm ports).")
    parser.add_argument("--hg", required=True, help="high-gain S-parameter file")
    parser.add_argument("--lg", help="low-gain S-parameter file")
    args = parser.parse_args(argv)
    return cli.run(parser.prog, figures, args.hg, args.lg)


if __name__ == "__main__":
    raise SystemExit(main())
