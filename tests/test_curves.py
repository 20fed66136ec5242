# =============================================================================
# test_curves.py  Run folders and Touchstone files of the datasheet
# =============================================================================

import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT

sys.path.insert(0, str(ROOT / "datasheet"))

import curves  # noqa: E402
import runs  # noqa: E402
import touchstone  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

GRID = np.linspace(0.1e9, 10e9, 991)


# -----------------------------------------------------------------------------
# Fake runs
# -----------------------------------------------------------------------------

EXTRACTED = """\
.subckt lna_core rfin rfout lb_in base emit coll cfeed chk iref hg_on lg_on bias_off vcc vss
X0 rfin xatt_gate_si lna_in vss sg13_lv_nmos w=5u l=0.13u
.ends lna_core
"""

SCHEMATIC = """\
.subckt lna_core rfin rfout lb_in base emit coll cfeed chk iref hg_on lg_on bias_off vcc vss
xgain base emit coll vss gain_stage
.ends lna_core
"""


def make_run(tmp_path, write_wrdata, bench="sparam", cells=EXTRACTED, s21=4.0, printed=None):
    folder = tmp_path / bench
    point = folder / "spec" / bench / "tt"
    point.mkdir(parents=True)
    (folder / runs.RECORD).write_text(f"config = signoff/lna.toml\nbench  = {bench}\n")
    (point / "cells.spice").write_text(cells)
    for mode in ("hg", "lg"):
        gain = s21 if mode == "hg" else 0.25
        path = write_wrdata(f"{mode}.txt", {
            "frequency": GRID,
            "s_1_1": np.full(len(GRID), 0.1 + 0.05j),
            "s_2_1": np.full(len(GRID), gain + 0j),
            "s_1_2": np.full(len(GRID), 0.01 + 0j),
            "s_2_2": np.full(len(GRID), 0.2 - 0.1j),
        })
        path.rename(point / f"{mode}.txt")
    hg_db = 20 * np.log10(s21) if printed is None else printed
    lg_db = 20 * np.log10(0.25)
    (point / "post.log").write_text(f"s21_hg_db = {hg_db:.4f}\ns21_lg_db = {lg_db:.4f}\n")
    return runs.Run(folder)


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def test_record_names_config_and_bench(tmp_path, write_wrdata):
    run = make_run(tmp_path, write_wrdata)
    assert (run.config, run.bench) == ("signoff/lna.toml", "sparam")


def test_missing_record_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        runs.Run(tmp_path)


@pytest.mark.parametrize("cells, netlist", [(EXTRACTED, "extracted core"),
                                            (SCHEMATIC, "schematic core")])
def test_core_netlist(tmp_path, write_wrdata, cells, netlist):
    run = make_run(tmp_path, write_wrdata, cells=cells)
    assert run.netlist("tt") == netlist


def test_schematic_top_level_wins(tmp_path, write_wrdata):
    run = make_run(tmp_path, write_wrdata)
    (run.point("tt") / "lna_schematic.sp").write_text("* top level\n")
    assert run.netlist("tt") == "schematic core"


# -----------------------------------------------------------------------------
# Touchstone
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("mode, gain", [("hg", 4.0), ("lg", 0.25)])
def test_touchstone_reads_back(tmp_path, write_wrdata, mode, gain):
    run = make_run(tmp_path, write_wrdata)
    path = touchstone.write_sparameters(run, "tt", mode, tmp_path)
    network = skrf.Network(str(path))
    assert network.frequency.npoints == len(GRID)
    assert np.allclose(network.s[:, 1, 0], gain)
    assert np.allclose(network.s[:, 0, 0], 0.1 + 0.05j)
    assert np.allclose(network.z0, 50)
    written, printed = touchstone.check_readback(path, run, "tt", mode)
    assert written == pytest.approx(printed, abs=touchstone.TOLERANCE_DB)


def test_readback_against_another_figure_fails(tmp_path, write_wrdata):
    run = make_run(tmp_path, write_wrdata, printed=11.0)
    path = touchstone.write_sparameters(run, "tt", "hg", tmp_path)
    with pytest.raises(MeasureError, match="the bench printed"):
        touchstone.check_readback(path, run, "tt", "hg")


# -----------------------------------------------------------------------------
# TX sweep table
# -----------------------------------------------------------------------------


TX_TABLE = """\
# Made by make txsweep
corner tx_ghz tx_dbm bench_shift_pct model_shift_pct bench_gain_db model_gain_db flag
tt     none   none   -               -               15.11         15.04         -
tt     1.92   -25    +0.36           +0.60           15.27         15.20         -
tt     1.92   -20    +1.25           +1.94           15.12         15.10         shift_off
tt     1.98   -20    +1.20           +1.90           15.14         15.10         -
tt     1.92   -35    -               +0.06           -             15.04         -
"""


def test_tx_table_columns_sorted_by_power(tmp_path):
    path = tmp_path / "tx_sweep.txt"
    path.write_text(TX_TABLE)
    rows = curves.read_tx_table(path)
    assert curves.column(rows, "tt", "bench_shift_pct") == ([-25.0, -20.0], [0.36, 1.25])
    assert curves.column(rows, "tt", "model_shift_pct")[0] == [-35.0, -25.0, -20.0]
    assert curves.column(rows, "tt", "bench_shift_pct", "1.98") == ([-20.0], [1.20])


def test_tx_table_missing_column_fails(tmp_path):
    path = tmp_path / "tx_sweep.txt"
    path.write_text(TX_TABLE.replace("model_gain_db", "gain"))
    with pytest.raises(MeasureError, match="model_gain_db"):
        curves.read_tx_table(path)


def test_tx_table_short_line_fails(tmp_path):
    path = tmp_path / "tx_sweep.txt"
    path.write_text(TX_TABLE + "tt 1.92 -15 2.87\n")
    with pytest.raises(MeasureError, match="unreadable"):
        curves.read_tx_table(path)


def test_tx_table_garbled_value_fails(tmp_path):
    path = tmp_path / "tx_sweep.txt"
    path.write_text(TX_TABLE.replace("+1.94", "1,94"))
    rows = curves.read_tx_table(path)
    with pytest.raises(MeasureError, match="1,94"):
        curves.column(rows, "tt", "model_shift_pct")
