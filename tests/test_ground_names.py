# =============================================================================
# test_ground_names.py  No netlist of the IP names a node gnd
# =============================================================================
# ngspice takes a node named gnd as node 0 inside every subcircuit, so a
# ground port of that name ignores whatever a bench connects to it. A node 0
# inside a subcircuit is tied to the bench ground in the same way.

import io

import pytest

from conftest import ROOT
from test_write_spice import CELLS, NETLIST, write_spice

NETLISTS = sorted([*(ROOT / "circuit").glob("*.sp"), *(ROOT / "benches").glob("*.sp"),
                   *(ROOT / "benches").glob("*.inc")])


def hard_grounds(text):
    """(line number, node) for every node gnd, and every node 0 inside a subcircuit."""
    found, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        nodes = [word for word in words[1:] if "=" not in word and "(" not in word]
        found += [(number, word) for word in nodes if word.lower() == "gnd"]
        if inside and keyword[0] not in ".+":
            found += [(number, word) for word in nodes if word == "0"]
    return found


# -----------------------------------------------------------------------------
# Finder
# -----------------------------------------------------------------------------

def test_finds_gnd_in_a_subcircuit_port_and_an_instance():
    text = ".subckt cell a gnd\nr1 a gnd 1k\n.ends cell\n"
    assert hard_grounds(text) == [(1, "gnd"), (2, "gnd")]


def test_finds_node_zero_inside_a_subcircuit_only():
    text = "v1 a 0 dc 1\n.subckt cell a vss\nr1 a 0 1k\nr2 a vss 1k\n.ends cell\nr3 a 0 1k\n"
    assert hard_grounds(text) == [(3, "0")]


def test_ignores_comments_and_parameters():
    text = "* gnd\nr1 a vss 1k ; to gnd\nxr a b vss rppd b=0 w=1u\n"
    assert hard_grounds(text) == []


# -----------------------------------------------------------------------------
# The IP's netlists
# -----------------------------------------------------------------------------

def test_netlists_are_found():
    names = {path.name for path in NETLISTS}
    assert {"lna.sp", "lna_core.sp", "lna_ctrl.sp", "sparam.sp", "supply.inc"} <= names


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_committed_netlist_has_no_hard_ground(path):
    assert hard_grounds(path.read_text()) == []


def test_generated_decoder_has_no_hard_ground(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    verilog = tmp_path / "6_final.v"
    verilog.write_text(NETLIST)
    out = io.StringIO()
    write_spice.write(verilog, cells, out)
    assert "vss" in out.getvalue()
    assert hard_grounds(out.getvalue()) == []
