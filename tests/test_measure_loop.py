# =============================================================================
# test_measure_loop.py  Return ratio of Q2 in the bias loop
# =============================================================================

import numpy as np
import pytest

from measure import loop
from measure.wrdata import MeasureError

GRID = np.logspace(4, 10, 241)


# -----------------------------------------------------------------------------
# Synthetic loops
# -----------------------------------------------------------------------------
# Node B and Q2's base joined by a conductance, Q2 as a transconductance from
# its base into node B, and a conductance and capacitance at each node.

def admittances(frequency, gm=0.02, feedback=1e-5, base=(2e-5, 0.0), node=(1e-4, 20e-12)):
    s = 2j * np.pi * frequency
    at_base = base[0] + s * base[1]
    at_node = node[0] + s * node[1]
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0] = feedback + at_node
    matrix[:, 0, 1] = gm - feedback
    matrix[:, 1, 0] = -feedback
    matrix[:, 1, 1] = feedback + at_base
    return matrix


def write_loop(write_wrdata, matrix, frequency=GRID):
    impedance = np.linalg.inv(matrix)
    node = write_wrdata("node.txt", {"frequency": frequency, "v(iref)": impedance[:, 0, 0],
                                     "v(nb2)": impedance[:, 1, 0]})
    base = write_wrdata("base.txt", {"frequency": frequency, "v(iref)": impedance[:, 0, 1],
                                     "v(nb2)": impedance[:, 1, 1]})
    return node, base


def single_pole(gm=0.02, feedback=1e-5, base=2e-5, node=(1e-4, 20e-12)):
    """DC return ratio and pole of the loop with a capacitance at node B only."""
    total = node[0] * (feedback + base) + feedback * base
    return gm * feedback / total, total / (node[1] * (feedback + base)) / (2 * np.pi)


# -----------------------------------------------------------------------------
# Return ratio
# -----------------------------------------------------------------------------

def test_return_ratio_matches_the_nodal_equations(write_wrdata):
    matrix = admittances(GRID, base=(2e-5, 50e-15))
    frequency, ratio = loop.return_ratio(*write_loop(write_wrdata, matrix))
    s = 2j * np.pi * frequency
    at_base = 2e-5 + s * 50e-15
    at_node = 1e-4 + s * 20e-12
    expected = 0.02 * 1e-5 / (at_node * (1e-5 + at_base) + 1e-5 * at_base)
    assert ratio == pytest.approx(expected, rel=1e-6)


def test_single_pole_margin(write_wrdata):
    low_frequency, pole = single_pole()
    figures = loop.margins(*write_loop(write_wrdata, admittances(GRID)))
    unity = pole * np.sqrt(low_frequency ** 2 - 1)
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(low_frequency), abs=1e-3)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(
        180 - np.degrees(np.arctan(unity / pole)), abs=0.05)


def test_second_pole_takes_margin(write_wrdata):
    one = loop.margins(*write_loop(write_wrdata, admittances(GRID)))
    two = loop.margins(*write_loop(write_wrdata, admittances(GRID, base=(2e-5, 100e-15))))
    assert one["phase_margin_deg"] > 90
    assert 45 < two["phase_margin_deg"] < one["phase_margin_deg"] - 10


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_return_ratio_below_one_fails(write_wrdata):
    paths = write_loop(write_wrdata, admittances(GRID, gm=1e-5))
    with pytest.raises(MeasureError, match="not above 1"):
        loop.margins(*paths)


def test_no_unity_crossing_fails(write_wrdata):
    frequency = np.logspace(4, 5, 41)
    paths = write_loop(write_wrdata, admittances(frequency), frequency)
    with pytest.raises(MeasureError, match="does not fall to 1"):
        loop.margins(*paths)


def test_grids_must_agree(write_wrdata):
    node, _ = write_loop(write_wrdata, admittances(GRID))
    impedance = np.linalg.inv(admittances(GRID[:-1]))
    base = write_wrdata("base.txt", {"frequency": GRID[:-1], "v(iref)": impedance[:, 0, 1],
                                     "v(nb2)": impedance[:, 1, 1]})
    with pytest.raises(MeasureError, match="one frequency grid"):
        loop.margins(node, base)


def test_command_line(write_wrdata, run_module, tmp_path):
    node, base = write_loop(write_wrdata, admittances(GRID))
    result = run_module("loop", "--node", node, "--base", base)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["loop_gain_db", "phase_margin_deg", "unity_mhz"]
    run_module("loop", "--node", node, "--base", tmp_path / "absent.txt").assert_failed()
    run_module("loop", "--node", node).assert_failed()
