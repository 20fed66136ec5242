# =============================================================================
# test_extract.py  ESD cells added to Magic's netlist of the core
# =============================================================================

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)

MAGIC = """\
* lna_core, extracted by Magic
.subckt lna_core rfin vcc vss
Cw0 rfin vss 1e-15
.ends lna_core
"""


def test_esd_lines_are_taken_from_the_schematic(tmp_path):
    schematic = tmp_path / "lna_core.sp"
    schematic.write_text("* xdinp vcc rfin vss diodevdd_2kv\nxrin rfin vss vss rppd w=1u l=2u\n"
                         "xdinp  vcc rfin  vss diodevdd_2kv\nxdinn vcc rfin vss diodevss_2kv\n")
    assert extract.esd_lines(schematic) == ["xdinp  vcc rfin  vss diodevdd_2kv",
                                            "xdinn vcc rfin vss diodevss_2kv"]


def test_esd_lines_go_inside_the_subcircuit():
    text = extract.add_esd(MAGIC, ["xd vcc rfin vss diodevdd_2kv"], "lna_core")
    rows = text.splitlines()
    assert rows[0].startswith("* lna_core, extracted by Magic, with the ESD cells")
    assert rows[-2:] == ["xd vcc rfin vss diodevdd_2kv", ".ends lna_core"]
    assert "Cw0 rfin vss 1e-15" in rows


@pytest.mark.parametrize("text", ["", "* lna_core, extracted by Magic\n.subckt lna_core a\n",
                                  MAGIC.replace("Magic", "hand"), MAGIC + MAGIC])
def test_a_netlist_that_is_not_magics_fails(text):
    with pytest.raises(ValueError):
        extract.add_esd(text, ["xd vcc rfin vss diodevdd_2kv"], "lna_core")
