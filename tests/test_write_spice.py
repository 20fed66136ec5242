# =============================================================================
# test_write_spice.py  Decoder netlist written from the flow's Verilog
# =============================================================================

import importlib.util
import io

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("write_spice", ROOT / "flow" / "write_spice.py")
write_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_spice)

CELLS = """\
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
.ends
.subckt sg13g2_nand3_1 Y A B C VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
"""

NETLIST = """\
module lna_ctrl (bias_off, en, hg, hg_on, lg_on);
 sg13g2_nand3_1 _1_ (.C(hg_late),
    .B(hg),
    .A(en),
    .Y(bias_dec));
 sg13g2_dlygate4sd3_1 u_delay (.A(hg),
    .X(hg_late));
 sg13g2_buf_4 u_drive_hg (.X(hg_on),
    .A(hg_dec));
 sg13g2_fill_2 FILLER_0_1 ();
endmodule
"""


@pytest.fixture
def files(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    verilog = tmp_path / "6_final.v"
    verilog.write_text(NETLIST)
    return verilog, cells


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_pins_follow_the_subcircuit_order(files):
    out = io.StringIO()
    write_spice.write(*files, out)
    instances = lines_of(out.getvalue())
    assert instances["x_1_"] == ["bias_dec", "en", "hg", "hg_late", "vcc", "vss", "sg13g2_nand3_1"]
    assert instances["xu_delay"] == ["hg_late", "hg", "vcc", "vss", "sg13g2_dlygate4sd3_1"]


def test_fill_cells_are_left_out(files):
    out = io.StringIO()
    write_spice.write(*files, out)
    assert "sg13g2_fill_2" not in out.getvalue().split(".subckt lna_ctrl")[1]


def test_subcircuit_and_cell_include(files):
    out = io.StringIO()
    write_spice.write(*files, out)
    text = out.getvalue()
    assert ".subckt lna_ctrl en hg hg_on lg_on bias_off vcc vss" in text
    assert f".include {write_spice.CELL_SPICE}" in text
    assert text.rstrip().endswith(".ends lna_ctrl")


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_missing_delay_cell_is_refused(files):
    verilog, cells = files
    verilog.write_text(NETLIST.replace("sg13g2_dlygate4sd3_1 u_delay", "sg13g2_buf_4 u_delay"))
    with pytest.raises(ValueError, match="delay cell"):
        write_spice.write(verilog, cells, io.StringIO())


def test_unknown_cell_is_refused(files):
    verilog, cells = files
    verilog.write_text(NETLIST.replace("sg13g2_nand3_1", "sg13g2_nand4_1"))
    with pytest.raises(ValueError, match="no subcircuit"):
        write_spice.write(verilog, cells, io.StringIO())


def test_open_pin_is_refused(files):
    verilog, cells = files
    verilog.write_text(NETLIST.replace(".A(en),\n", ""))
    with pytest.raises(ValueError, match="pin A of _1_"):
        write_spice.write(verilog, cells, io.StringIO())
