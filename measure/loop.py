# =============================================================================
# loop.py  Return ratio of Q2 in the bias loop
# =============================================================================

import numpy as np

from measure import cli, wrdata
from measure.wrdata import MeasureError

MIN_POINTS = 10


def load(path):
    """Node B and base voltages for a unit AC current injected at one of them."""
    frequency, (node, base) = wrdata.read(
        path, ["complex"] * 2, min_points=MIN_POINTS, strictly_increasing=True)
    return frequency, node, base


def return_ratio(node_path, base_path):
    """Return ratio of Q2's transconductance, from the admittances at node B and Q2's base.

    Only R2 and Q2 join the two nodes, and R2 is reciprocal, so the
    non-reciprocal part of the two-node admittance matrix is Q2's
    transconductance. The loop is cut there and the rest is left intact.
    """
    frequency, node_b, base_b = load(node_path)
    frequency_base, node_q, base_q = load(base_path)
    if len(frequency) != len(frequency_base) or not np.allclose(frequency, frequency_base, rtol=1e-9):
        raise MeasureError("the two injections are not on one frequency grid")

    impedance = np.empty((len(frequency), 2, 2), dtype=complex)
    impedance[:, 0, 0] = node_b
    impedance[:, 1, 0] = base_b
    impedance[:, 0, 1] = node_q
    impedance[:, 1, 1] = base_q
    if (abs(np.linalg.det(impedance)) == 0).any():
        raise MeasureError("the impedance matrix is singular")
    admittance = np.linalg.inv(impedance)

    transconductance = admittance[:, 0, 1] - admittance[:, 1, 0]
    passive = admittance.copy()
    passive[:, 0, 1] = admittance[:, 1, 0]
    if (abs(np.linalg.det(passive)) == 0).any():
        raise MeasureError("the admittance matrix without Q2's transconductance is singular")
    return frequency, transconductance * np.linalg.inv(passive)[:, 1, 0]


def margins(node_path, base_path):
    frequency, ratio = return_ratio(node_path, base_path)
    magnitude = abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError(f"return ratio {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # every fall through unity, interpolated in log frequency
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("the return ratio does not fall to 1 within the sweep")
    crossings = []
    for index in falls:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        log_frequency = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((180 + crossing_phase, np.exp(log_frequency)))
    margin, unity = min(crossings)
    return {
        "loop_gain_db":     20 * np.log10(magnitude[0]),
        "phase_margin_deg": margin,
        "unity_mhz":        unity / 1e6,
    }


def main(argv=None):
    parser = cli.Parser(
        prog="measure.loop",
        description="Low-frequency return ratio, phase margin and unity-gain frequency of "
                    "the Q2 and R2 loop, from two wrdata files with columns frequency, "
                    "v(node B), v(Q2 base) (complex), one for a unit AC current into node B "
                    "and one for a unit AC current into Q2's base.")
    parser.add_argument("--node", required=True, help="file of the injection into node B")
    parser.add_argument("--base", required=True, help="file of the injection into Q2's base")
    args = parser.parse_args(argv)
    return cli.run(parser.prog, margins, args.node, args.base)


if __name__ == "__main__":
    raise SystemExit(main())
