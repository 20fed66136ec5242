# =============================================================================
# test_measure_ground.py  Least K and mu over the vss bond sweep
# =============================================================================

import numpy as np
import pytest

from measure import ground, sparam
from test_measure_sparam import GRID, K_RHO_0P1, K_RHO_0P5, MU_RHO_0P1, index, two_port, write


def mu_of(rho):
    s = np.array([[[rho, 0.2], [2.0, rho]]], dtype=complex)
    return sparam.edwards_sinsky_mu(s)[0]


# mu between 1 and 1.02, for the steps_below_1p02 count
RHO_MARGINAL = 0.36


# -----------------------------------------------------------------------------
# Synthetic sweeps
# -----------------------------------------------------------------------------

def write_sweep(write_wrdata, dips=None):
    """hg_N.txt and lg_N.txt for every step; dips maps (mode, step) to (GHz, rho)."""
    dips = dips or {}
    for step in range(ground.STEPS):
        for mode in ground.MODES:
            ports = two_port()
            if (mode, step) in dips:
                ghz, rho = dips[(mode, step)]
                for name in ("s11", "s22"):
                    ports[name][index(GRID, ghz)] = rho
            path = write(write_wrdata, ground.file_name(mode, step), ports)
    return path.parent


DIPS = {
    ("hg", 7):  (4.0, 0.5),
    ("hg", 20): (2.5, RHO_MARGINAL),
    ("lg", 12): (6.0, 0.4),
}


def by_key(steps):
    return {(step.step, step.mode): step for step in steps}


def test_marginal_dip_is_between_1_and_1p02():
    assert 1 < mu_of(RHO_MARGINAL) < ground.MARGIN


# -----------------------------------------------------------------------------
# Least values
# -----------------------------------------------------------------------------

def test_least_values_and_frequencies(write_wrdata):
    folder = write_sweep(write_wrdata, DIPS)
    steps = by_key(ground.read_steps(folder))
    assert len(steps) == 2 * ground.STEPS
    assert not any(step.failed for step in steps.values())

    dip = steps[(7, "hg")]
    assert dip.k == pytest.approx(K_RHO_0P5, rel=1e-6)
    assert dip.k_frequency == pytest.approx(4e9)
    assert dip.mu == pytest.approx(mu_of(0.5), rel=1e-6)
    assert dip.mu_frequency == pytest.approx(4e9)
    assert dip.vss_nh == pytest.approx(0.35)

    plain = steps[(3, "hg")]
    assert plain.k == pytest.approx(K_RHO_0P1, rel=1e-6)
    assert plain.mu == pytest.approx(MU_RHO_0P1, rel=1e-6)
    assert plain.mu_frequency == pytest.approx(0.1e9)

    lg = steps[(12, "lg")]
    assert lg.mu == pytest.approx(mu_of(0.4), rel=1e-6)
    assert lg.mu_frequency == pytest.approx(6e9)


def test_figures_of_a_sweep(write_wrdata):
    folder = write_sweep(write_wrdata, DIPS)
    figures = ground.figures(ground.read_steps(folder))
    assert figures == pytest.approx({
        "mu_hg_min":        mu_of(0.5),
        "mu_hg_min_vss_nh": 0.35,
        "mu_lg_min":        mu_of(0.4),
        "failed_steps":     0,
        "steps_below_1":    1,
        "steps_below_1p02": 2,
    })


def test_table_reads_back(write_wrdata, tmp_path):
    folder = write_sweep(write_wrdata, DIPS)
    out = tmp_path / "ground.txt"
    ground.sweep_figures(folder, 0.05, 0.0102, out)
    lines = out.read_text().splitlines()
    assert len(lines) == 1 + 2 * ground.STEPS
    assert lines[0].split() == list(ground.HEADER)
    assert lines[15].split() == ["0.35", "0.050", "0.0102", "hg", f"{K_RHO_0P5:.4f}", "4.00",
                                 f"{mu_of(0.5):.4f}", "4.00"]

    steps, lshared, lreturn = ground.read_table(out)
    assert (lshared, lreturn) == (0.05, 0.0102)
    read = by_key(steps)
    for key, step in by_key(ground.read_steps(folder)).items():
        assert read[key].mu == pytest.approx(step.mu, abs=1e-4)
        assert read[key].mu_frequency == pytest.approx(step.mu_frequency)


# -----------------------------------------------------------------------------
# Failed steps
# -----------------------------------------------------------------------------

def test_missing_step_is_failed_and_counted(write_wrdata, tmp_path):
    folder = write_sweep(write_wrdata, DIPS)
    (folder / "hg_7.txt").unlink()
    out = tmp_path / "ground.txt"
    figures = ground.sweep_figures(folder, 0.0, 0.01, out)
    assert figures["failed_steps"] == 1
    assert figures["mu_hg_min"] == pytest.approx(mu_of(RHO_MARGINAL), rel=1e-6)
    assert figures["mu_hg_min_vss_nh"] == pytest.approx(1.0)
    assert figures["steps_below_1"] == 0
    assert figures["steps_below_1p02"] == 1

    row = out.read_text().splitlines()[15]
    assert row.split()[:5] == ["0.35", "0.000", "0.0100", "hg", "failed:"]
    assert row.endswith("no file hg_7.txt")
    failed = by_key(ground.read_table(out)[0])[(7, "hg")]
    assert failed.failed and failed.reason == "no file hg_7.txt"


def test_garbled_step_is_failed_and_counted(write_wrdata, tmp_path):
    folder = write_sweep(write_wrdata)
    path = folder / "lg_9.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:30] + "#?" + lines[300][32:]
    path.write_text("\n".join(lines) + "\n")
    steps = by_key(ground.read_steps(folder))
    assert steps[(9, "lg")].failed
    assert "cannot parse" in steps[(9, "lg")].reason
    assert str(folder) not in steps[(9, "lg")].reason
    assert ground.figures(steps.values())["failed_steps"] == 1


def test_short_step_is_failed(write_wrdata):
    folder = write_sweep(write_wrdata)
    path = folder / "hg_30.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")
    step = by_key(ground.read_steps(folder))[(30, "hg")]
    assert step.failed and "does not cover" in step.reason


def test_high_gain_all_failed_leaves_out_its_figures(write_wrdata):
    folder = write_sweep(write_wrdata)
    for step in range(ground.STEPS):
        (folder / ground.file_name("hg", step)).unlink()
    figures = ground.figures(ground.read_steps(folder))
    assert "mu_hg_min" not in figures
    assert figures["failed_steps"] == ground.STEPS
    assert figures["mu_lg_min"] == pytest.approx(MU_RHO_0P1, rel=1e-6)


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "ground.txt"
    path.write_text("vss_nh mode\n")
    with pytest.raises(ground.MeasureError, match="no header"):
        ground.read_table(path)
    path.write_text("  ".join(ground.HEADER) + "\n0.35 0 0.01 hg 1.0 2.0\n")
    with pytest.raises(ground.MeasureError, match="cannot parse"):
        ground.read_table(path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(write_wrdata, run_module, tmp_path):
    folder = write_sweep(write_wrdata, DIPS)
    out = tmp_path / "table.txt"
    result = run_module("ground", "--lshared", "0.1", "--lreturn", "0.0102", "--out", out, folder)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["mu_hg_min", "mu_hg_min_vss_nh", "mu_lg_min",
                                    "failed_steps", "steps_below_1", "steps_below_1p02"]
    assert result.figures["mu_hg_min_vss_nh"] == pytest.approx(0.35)
    assert ground.read_table(out)[1:] == (0.1, 0.0102)


def test_all_steps_missing_fails(run_module, tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    out = tmp_path / "table.txt"
    result = run_module("ground", "--lshared", "0", "--lreturn", "0.01", "--out", out, folder)
    result.assert_failed()
    steps, _, _ = ground.read_table(out)
    assert len(steps) == 2 * ground.STEPS and all(step.failed for step in steps)


def test_command_line_usage(run_module, tmp_path):
    for args in ([], ["--lshared", "0", "--out", tmp_path / "t.txt", tmp_path],
                 ["--lshared", "-0.1", "--lreturn", "0", "--out", tmp_path / "t.txt", tmp_path]):
        result = run_module("ground", *args)
        result.assert_failed()
        assert result.returncode == 2
