# =============================================================================
# test_extract.py  Route splits in Magic's netlist of the core
# =============================================================================

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)

# one device of every kind that a route splits, terminals as Magic writes them
MAGIC = """\
* lna_core, extracted by Magic
.subckt lna_core rfin rfout lb_in base emit coll cfeed iref vcc vss vss_rf
X1 rfin xatt_gate_si lna_in vss sg13_lv_nmos w=5u l=0.13u
X2 lna_in xatt_gate_si rfin vss sg13_lv_nmos w=5u l=0.13u
X3 rfout xatt_gate_so lna_out vss sg13_lv_nmos w=5u l=0.13u
X4 lb_in lna_in cap_cmim l=57.7u w=57.7u
X5 base emit cap_cmim l=36u w=36u
X6 coll base emit vss npn13g2 nx=8
X7 lna_out coll cap_cmim l=28.3u w=28.3u
X8 cfeed_byp vss cap_cmim l=66.4u w=66.4u
X9 iref vss_rf cap_cmim l=66.4u w=66.4u
X10 iref nb2 vss vss npn13g2 nx=1
X11 rfin vss vss rppd l=19.6u w=0.5u
C0 rfin vss 1e-15
.ends lna_core
"""

ROUTES = {name: {"ohm": 0.1 * (index + 1), "tc1": 0.0035} for index, name in enumerate(extract.RESISTORS)}


def body(text=MAGIC, routes=ROUTES):
    rows = text.splitlines()
    return extract.split_routes("\n".join(rows[1:-1]), routes)


def test_split_renames_the_device_terminals_of_each_route():
    rows, _ = body()
    assert "X1 rfin_msi xatt_gate_si lna_in_msi vss sg13_lv_nmos w=5u l=0.13u" in rows
    assert "X2 lna_in_msi xatt_gate_si rfin_msi vss sg13_lv_nmos w=5u l=0.13u" in rows
    assert "X3 rfout_mso xatt_gate_so lna_out_mso vss sg13_lv_nmos w=5u l=0.13u" in rows
    assert "X4 lb_in_cin lna_in cap_cmim l=57.7u w=57.7u" in rows
    assert "X5 base_cbe emit_cbe cap_cmim l=36u w=36u" in rows
    assert "X6 coll_q1 base_q1 emit_q1 vss npn13g2 nx=8" in rows
    assert "X7 lna_out coll_cout cap_cmim l=28.3u w=28.3u" in rows
    assert "X8 cfeed_byp vss_bypass cap_cmim l=66.4u w=66.4u" in rows


def test_split_leaves_other_devices_and_the_pin_side_alone():
    rows, _ = body()
    assert "X9 iref vss_rf cap_cmim l=66.4u w=66.4u" in rows
    assert "X10 iref nb2 vss vss npn13g2 nx=1" in rows
    assert "X11 rfin vss vss rppd l=19.6u w=0.5u" in rows
    assert "C0 rfin vss 1e-15" in rows
    assert ".subckt lna_core rfin rfout lb_in base emit coll cfeed iref vcc vss vss_rf" in rows


def test_each_route_becomes_one_resistor_across_its_split():
    _, lines = body()
    assert len(lines) == len(extract.RESISTORS)
    assert "Rroute_rfin rfin rfin_msi 0.100000 tc1=0.0035000" in lines
    assert "Rroute_coll_cout coll_hub coll_cout 1.200000 tc1=0.0035000" in lines
    assert "Rroute_vss_return vss_bypass vss 1.500000 tc1=0.0035000" in lines


@pytest.mark.parametrize("line", ["X5 base emit cap_cmim", "X6 coll base emit vss npn13g2",
                                  "X3 rfout xatt_gate_so", "X8 cfeed_byp vss cap_cmim"])
def test_a_netlist_without_a_device_to_split_fails(line):
    text = "\n".join(row for row in MAGIC.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError, match="no device to split"):
        body(text)


def test_a_missing_or_zero_route_fails():
    routes = dict(ROUTES)
    del routes["emit_q1"]
    with pytest.raises(ValueError, match="emit_q1"):
        body(routes=routes)
    with pytest.raises(ValueError, match="lb_in"):
        body(routes={**ROUTES, "lb_in": {"ohm": 0.0, "tc1": 0.0035}})


def test_finish_puts_esd_cells_and_routes_inside_the_subcircuit():
    text = extract.finish(MAGIC, ["xesd0 vcc rfin vss diodevdd_2kv"], ROUTES, "lna_core")
    rows = text.splitlines()
    assert rows[0].startswith("* lna_core, extracted by Magic, with the ESD cells traced")
    assert rows[-1] == ".ends lna_core"
    assert rows.index("xesd0 vcc rfin vss diodevdd_2kv") < rows.index("Rroute_rfin rfin rfin_msi 0.100000 tc1=0.0035000")


@pytest.mark.parametrize("text", ["", "* lna_core, extracted by Magic\n.subckt lna_core a\n",
                                  MAGIC.replace("Magic", "hand"), MAGIC + MAGIC])
def test_a_netlist_that_is_not_magics_fails(text):
    with pytest.raises(ValueError):
        extract.finish(text, [], ROUTES, "lna_core")


def test_routes_file_is_read_strictly(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text("[rfin]\nohm = 0.25\ntc1 = 0.0035\nnh = 0.01\n")
    assert extract.read_routes(good) == {"rfin": {"ohm": 0.25, "tc1": 0.0035}}
    for text in ("[rfin]\nohm = 0.25\n", "[rfin]\nohm = 'x'\ntc1 = 0.0035\n", "rfin = ["):
        bad = tmp_path / "bad.toml"
        bad.write_text(text)
        with pytest.raises(ValueError):
            extract.read_routes(bad)
    with pytest.raises(ValueError):
        extract.read_routes(tmp_path / "missing.toml")
