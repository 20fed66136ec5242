# =============================================================================
# test_layout_routes.py  Route resistance counted from the drawing
# =============================================================================

import contextlib
import importlib.util
import io
import tomllib

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("lna_core", ROOT / "layout" / "lna_core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


@pytest.fixture(scope="module")
def routes():
    with contextlib.redirect_stdout(io.StringIO()):
        core.build()
    return dict(core.ROUTES)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_strap_is_sheet_times_squares():
    strap = core.sheet("Metal1", 10.0, 1.0)
    assert strap.ohm == pytest.approx(1.10)
    assert strap.tc1 == pytest.approx(3.4e-3)
    assert core.sheet("TopMetal1", 82.0, 4.0).ohm == pytest.approx(0.369)


def test_stacked_layers_are_in_parallel():
    stacked = core.sheet(["Metal1", "Metal2"], 10.0, 1.0)
    assert stacked.ohm == pytest.approx(1 / (1 / 1.10 + 1 / 0.88))


def test_via_array_divides_by_its_cuts():
    assert core.cut("Via1", 9).ohm == pytest.approx(1.0)
    assert core.cut("TopVia1", 22).ohm == pytest.approx(0.1)
    assert core.cut_arrays({"Via1": 9, "Via2": 18}).ohm == pytest.approx(1.5)
    with pytest.raises(ValueError):
        core.cut("Via2", 0)


def test_series_weights_the_temperature_coefficients():
    both = core.sheet("Metal1", 10.0, 1.0) + core.sheet("TopMetal1", 1.1 / 0.018, 1.0)
    assert both.ohm == pytest.approx(2.2)
    assert both.tc1 == pytest.approx((3.4e-3 + 3.7e-3) / 2)


def test_bar_fed_at_one_end_counts_a_third():
    assert core.fed_bar("Metal3", 1.0, 30.0).ohm == pytest.approx(0.088 * 30 / 3)


def test_bar_fed_at_its_middle_counts_a_twelfth_either_order():
    assert core.fed_bar("Metal3", 1.0, 15.0, 15.0).ohm == pytest.approx(0.088 * 30 / 12)
    assert core.fed_bar("Metal3", 1.0, 10.0, 20.0).ohm == pytest.approx(core.fed_bar("Metal3", 1.0, 20.0, 10.0).ohm)
    assert core.fed_bar("Metal3", 1.0, 10.0, 20.0).ohm > core.fed_bar("Metal3", 1.0, 15.0, 15.0).ohm


def test_bar_inductance_near_one_nanohenry_a_millimetre():
    assert core.bar_inductance(82.0, 4.0, 2.0) == pytest.approx(0.07, abs=0.02)
    assert core.bar_inductance(1000.0, 4.0, 2.0) == pytest.approx(1.3, abs=0.3)
    assert core.bar_inductance(5.0, 20.0, 0.5) == 0.0


# -----------------------------------------------------------------------------
# The drawn core
# -----------------------------------------------------------------------------

def test_every_route_of_the_split_is_counted(routes):
    spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
    extract = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(extract)
    assert set(routes) == set(extract.RESISTORS)
    assert all(path.ohm > 0 and 3.3e-3 < path.tc1 < 3.9e-3 for path in routes.values())


def test_routes_file_reads_back(routes, tmp_path):
    written = tomllib.loads(core.routes_toml(routes))
    for name, path in routes.items():
        assert written[name]["ohm"] == pytest.approx(path.ohm, abs=1e-6)
        assert written[name]["tc1"] == pytest.approx(path.tc1, abs=1e-7)


def test_budget_figures_sum_their_pieces(routes):
    figures = dict(line.split(" = ") for line in core.route_figures(routes))
    expected = routes["lna_out"].ohm + routes["rfout"].ohm
    assert float(figures["mso_path_ohm"]) == pytest.approx(expected, abs=1e-4)
    assert set(core.BUDGETS) <= set(figures)


def test_route_figures_need_a_netlist_with_the_drawn_routes(routes, tmp_path):
    lines = [f"Rroute_{name} a{name} b{name} {path.ohm:.6f} tc1={path.tc1:.7f}" for name, path in routes.items()]
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join([".subckt lna_core a b", *lines, ".ends lna_core"]) + "\n")
    assert core.routes_missing(netlist, routes) == []
    netlist.write_text("\n".join([".subckt lna_core a b", *lines[1:], ".ends lna_core"]) + "\n")
    assert core.routes_missing(netlist, routes) == [next(iter(routes))]
    changed = [line.replace(f" {routes['emit'].ohm:.6f} ", " 9.999999 ") for line in lines]
    netlist.write_text("\n".join(changed) + "\n")
    assert core.routes_missing(netlist, routes) == ["emit"]
