# =============================================================================
# test_measure_sparam.py  S-parameter figures, Rollett K and mu
# =============================================================================

import numpy as np
import pytest

from measure import cli, sparam
from measure.wrdata import MeasureError

Z0   = 50.0
GRID = np.linspace(0.1e9, 10e9, 991)


# -----------------------------------------------------------------------------
# Synthetic two-ports
# -----------------------------------------------------------------------------

def constant(frequency, value):
    return np.full(len(frequency), value, dtype=complex)


def two_port(frequency=GRID, s11=0.1, s21=2.0, s12=0.2, s22=0.1):
    return {
        "s11": constant(frequency, s11),
        "s21": constant(frequency, s21),
        "s12": constant(frequency, s12),
        "s22": constant(frequency, s22),
    }


def write(write_wrdata, name, ports, frequency=GRID):
    return write_wrdata(name, {
        "frequency": frequency,
        "s_1_1": ports["s11"],
        "s_2_1": ports["s21"],
        "s_1_2": ports["s12"],
        "s_2_2": ports["s22"],
    })


def pi_attenuator(loss_db):
    """S of a matched resistive pi pad, from its ABCD matrix."""
    k = 10 ** (loss_db / 20)
    shunt = Z0 * (k + 1) / (k - 1)
    series = Z0 * (k ** 2 - 1) / (2 * k)
    shunt_abcd = np.array([[1, 0], [1 / shunt, 1]])
    series_abcd = np.array([[1, series], [0, 1]])
    (a, b), (c, d) = shunt_abcd @ series_abcd @ shunt_abcd
    denominator = a + b / Z0 + c * Z0 + d
    return {
        "s11": (a + b / Z0 - c * Z0 - d) / denominator,
        "s21": 2 / denominator,
        "s12": 2 * (a * d - b * c) / denominator,
        "s22": (-a + b / Z0 - c * Z0 + d) / denominator,
    }


def db(magnitude):
    return 20 * np.log10(magnitude)


def hand_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


# K worked by hand for S21 = 2, S12 = 0.2 and S11 = S22 = rho
K_RHO_0P1 = 1.415125
K_RHO_0P4 = 0.922
K_RHO_0P5 = 0.653125

# mu worked by hand for the same two-port, 0.99 / (0.139 + 0.4)
MU_RHO_0P1 = 0.99 / 0.539


def index(frequency, ghz):
    return int(np.argmin(abs(frequency - ghz * 1e9)))


# -----------------------------------------------------------------------------
# Attenuator
# -----------------------------------------------------------------------------

def test_pi_attenuator(write_wrdata):
    pad = pi_attenuator(12.0)
    ports = two_port(**pad)
    network = sparam.load(write(write_wrdata, "pad.txt", ports))
    s21 = abs(pad["s21"]) ** 2
    assert sparam.s21_db(network) == pytest.approx(-12.0, abs=1e-4)
    k, _ = sparam.least_k(network)
    assert k == pytest.approx((1 + s21 ** 2) / (2 * s21), rel=1e-6)
    assert k > 1


def test_hand_k_values():
    for rho, k in ((0.1, K_RHO_0P1), (0.4, K_RHO_0P4), (0.5, K_RHO_0P5)):
        assert hand_k(rho, 2.0, 0.2, rho) == pytest.approx(k)


# -----------------------------------------------------------------------------
# Rollett K
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ghz", [0.1, 3.0, 10.0])
def test_least_k_at_a_known_frequency(write_wrdata, ghz):
    ports = two_port()
    for name in ("s11", "s22"):
        ports[name][index(GRID, ghz)] = 0.5
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports))
    assert figures["k_hg_min"] == pytest.approx(K_RHO_0P5, rel=1e-6)
    assert figures["k_hg_min_ghz"] == pytest.approx(ghz)


@pytest.mark.parametrize("worse_first", [True, False])
def test_least_k_picks_the_worse_of_two_dips(write_wrdata, worse_first):
    ports = two_port()
    worse, milder = (2.0, 5.0) if worse_first else (5.0, 2.0)
    for name in ("s11", "s22"):
        ports[name][index(GRID, worse)] = 0.5
        ports[name][index(GRID, milder)] = 0.4
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports))
    assert figures["k_hg_min"] == pytest.approx(K_RHO_0P5, rel=1e-6)
    assert figures["k_hg_min_ghz"] == pytest.approx(worse)


def test_k_outside_its_span_is_ignored(write_wrdata):
    frequency = np.concatenate(([0.05e9], GRID, [12e9]))
    ports = two_port(frequency)
    for name in ("s11", "s22"):
        ports[name][[0, -1]] = 0.9
        ports[name][index(frequency, 4.0)] = 0.4
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports, frequency))
    assert figures["k_hg_min"] == pytest.approx(K_RHO_0P4, rel=1e-6)
    assert figures["k_hg_min_ghz"] == pytest.approx(4.0)


WIDE = np.linspace(0.1e9, 20e9, 1991)


def test_upper_span_is_judged_apart_from_the_rows_span(write_wrdata):
    ports = two_port(WIDE)
    for name in ("s11", "s22"):
        ports[name][index(WIDE, 4.0)] = 0.4
        ports[name][index(WIDE, 12.5)] = 0.5
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports, WIDE), upper=True)
    assert figures["k_hg_min"] == pytest.approx(K_RHO_0P4, rel=1e-6)
    assert figures["k_hg_min_ghz"] == pytest.approx(4.0)
    assert figures["k_hg_min_10_20"] == pytest.approx(K_RHO_0P5, rel=1e-6)
    assert figures["k_hg_min_10_20_ghz"] == pytest.approx(12.5)
    assert figures["mu_hg_min_10_20_ghz"] == pytest.approx(12.5)


def test_upper_span_needs_a_sweep_to_20_ghz(write_wrdata):
    path = write(write_wrdata, "hg.txt", two_port())
    with pytest.raises(MeasureError, match="does not cover"):
        sparam.figures(path, upper=True)


def test_k_matches_scikit_rf(write_wrdata):
    rng = np.random.default_rng(7)
    frequency = GRID[::10]
    ports = {name: 0.5 * (rng.normal(size=len(frequency)) + 1j * rng.normal(size=len(frequency)))
             for name in ("s11", "s21", "s12", "s22")}
    network = sparam.load(write(write_wrdata, "hg.txt", ports, frequency))
    assert sparam.rollett_k(network.s) == pytest.approx(network.stability, rel=1e-9)


# -----------------------------------------------------------------------------
# Edwards-Sinsky mu
# -----------------------------------------------------------------------------

def test_mu_of_a_matched_attenuator(write_wrdata):
    pad = pi_attenuator(12.0)
    network = sparam.load(write(write_wrdata, "pad.txt", two_port(**pad)))
    mu, _ = sparam.least_mu(network)
    assert mu == pytest.approx(10 ** 1.2, rel=1e-6)


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    s = np.array([[[0.3 + 0.2j, 0.0], [4.0, 0.5j]]])
    assert sparam.edwards_sinsky_mu(s) == pytest.approx([2.0], rel=1e-12)


def test_mu_worked_by_hand(write_wrdata):
    figures = sparam.figures(write(write_wrdata, "hg.txt", two_port()))
    assert figures["mu_hg_min"] == pytest.approx(MU_RHO_0P1, rel=1e-9)


def test_mu_above_one_exactly_where_k_above_one_and_delta_below_one():
    rng = np.random.default_rng(11)
    s = 0.6 * (rng.normal(size=(2000, 2, 2)) + 1j * rng.normal(size=(2000, 2, 2)))
    delta = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    mu = sparam.edwards_sinsky_mu(s)
    k = sparam.rollett_k(s)
    clear = (abs(mu - 1) > 1e-6) & (abs(k - 1) > 1e-6) & (abs(delta - 1) > 1e-6)
    assert ((mu > 1) == ((k > 1) & (delta < 1)))[clear].all()
    assert 100 < (mu[clear] > 1).sum() < clear.sum()


def test_least_mu_at_a_known_frequency(write_wrdata):
    ports = two_port()
    ports["s11"][index(GRID, 0.1)] = 0.5
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports))
    assert figures["mu_hg_min_ghz"] == pytest.approx(0.1)
    assert figures["mu_hg_min"] < MU_RHO_0P1


def test_garbled_file_gives_no_mu(write_wrdata, run_module):
    good = write(write_wrdata, "good.txt", two_port())
    lines = good.read_text().splitlines()
    lines[400] = lines[400][:30] + "#?" + lines[400][32:]
    garbled = write_wrdata("hg.txt", None, text="\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot parse"):
        sparam.figures(garbled)
    run_module("sparam", "--both", good, garbled).assert_failed()


# -----------------------------------------------------------------------------
# Both paths on
# -----------------------------------------------------------------------------

def test_both_on_takes_the_worst_state_of_each_figure(write_wrdata):
    mild = write(write_wrdata, "both_1.txt", two_port())
    ports = two_port()
    for name in ("s11", "s22"):
        ports[name][index(GRID, 5.0)] = 0.5
    worse = write(write_wrdata, "both_2.txt", ports)
    figures = sparam.both_on_figures([mild, worse])
    assert figures["k_both_min"] == pytest.approx(K_RHO_0P5, rel=1e-6)
    assert figures["k_both_min_ghz"] == pytest.approx(5.0)
    mu, _ = sparam.least_mu(sparam.load(worse))
    assert figures["mu_both_min"] == pytest.approx(mu, rel=1e-9)
    assert figures["mu_both_min_ghz"] == pytest.approx(5.0)


# -----------------------------------------------------------------------------
# Band and spot figures
# -----------------------------------------------------------------------------

def test_columns_are_taken_in_order(write_wrdata):
    figures = sparam.figures(write(write_wrdata, "hg.txt", two_port(s11=0.3, s22=0.05)))
    assert figures["s21_hg_db"] == pytest.approx(db(2.0), abs=1e-6)
    assert figures["s11_hg_max_db"] == pytest.approx(db(0.3), abs=1e-6)
    assert figures["s22_hg_max_db"] == pytest.approx(db(0.05), abs=1e-6)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_reflection_over_the_band(write_wrdata, worse_first):
    ports = two_port(s11=0.1, s22=0.1)
    low, high = (0.3, 0.2) if worse_first else (0.2, 0.3)
    ports["s11"][index(GRID, 2.11)] = low
    ports["s11"][index(GRID, 2.17)] = high
    ports["s22"][index(GRID, 2.11)] = high / 2
    ports["s22"][index(GRID, 2.17)] = low / 2
    # just outside the band
    for name in ("s11", "s22"):
        ports[name][index(GRID, 2.10)] = 0.9
        ports[name][index(GRID, 2.18)] = 0.9
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports))
    assert figures["s11_hg_max_db"] == pytest.approx(db(0.3), abs=1e-6)
    assert figures["s22_hg_max_db"] == pytest.approx(db(0.15), abs=1e-6)


def test_s21_on_a_grid_point_is_not_interpolated(write_wrdata):
    ports = two_port()
    ports["s21"][index(GRID, 2.14)] = 4.0
    figures = sparam.figures(write(write_wrdata, "hg.txt", ports))
    assert figures["s21_hg_db"] == pytest.approx(db(4.0), abs=1e-6)


def test_s21_between_grid_points_is_interpolated_in_db(write_wrdata):
    frequency = np.linspace(0.1e9, 10e9, 100)
    ports = two_port(frequency)
    ports["s21"] = 10 ** ((10 + frequency / 1e9) / 20) + 0j
    network = sparam.load(write(write_wrdata, "hg.txt", ports, frequency))
    assert sparam.s21_db(network) == pytest.approx(12.14, abs=1e-6)


def test_low_gain_figures_and_gain_step(write_wrdata):
    hg = write(write_wrdata, "hg.txt", two_port(s21=2.0))
    lg_ports = two_port(s21=0.2, s12=0.2)
    for name in ("s11", "s22"):
        lg_ports[name][index(GRID, 6.0)] = 0.5
    lg = write(write_wrdata, "lg.txt", lg_ports)
    figures = sparam.figures(hg, lg)
    assert figures["s21_lg_db"] == pytest.approx(db(0.2), abs=1e-6)
    assert figures["gain_step_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["k_hg_min"] == pytest.approx(K_RHO_0P1, rel=1e-6)
    assert figures["k_lg_min"] == pytest.approx(hand_k(0.5, 0.2, 0.2, 0.5), rel=1e-6)
    assert figures["k_lg_min_ghz"] == pytest.approx(6.0)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [
    np.linspace(0.2e9, 10e9, 981),
    np.linspace(0.1e9, 9e9, 891),
], ids=["low edge", "high edge"])
def test_sweep_short_of_the_k_span_fails(write_wrdata, frequency):
    path = write(write_wrdata, "hg.txt", two_port(frequency), frequency)
    with pytest.raises(MeasureError, match="does not cover"):
        sparam.figures(path)


def test_too_few_points_in_band_fail(write_wrdata):
    frequency = np.linspace(0.1e9, 10e9, 199)
    path = write(write_wrdata, "hg.txt", two_port(frequency), frequency)
    with pytest.raises(MeasureError, match="at least 3"):
        sparam.figures(path)


def test_magnitude_only_file_fails(write_wrdata):
    path = write_wrdata("hg.txt", {name: GRID for name in
                                   ("frequency", "s11", "s21", "s12", "s22")})
    with pytest.raises(MeasureError, match="columns"):
        sparam.figures(path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(write_wrdata, run_module):
    hg = write(write_wrdata, "hg.txt", two_port(s21=2.0))
    lg = write(write_wrdata, "lg.txt", two_port(s21=0.2))
    result = run_module("sparam", "--hg", hg, "--lg", lg)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == [
        "s21_hg_db", "s11_hg_max_db", "s22_hg_max_db", "k_hg_min", "k_hg_min_ghz",
        "mu_hg_min", "mu_hg_min_ghz", "s21_lg_db", "s11_lg_max_db", "s22_lg_max_db",
        "k_lg_min", "k_lg_min_ghz", "mu_lg_min", "mu_lg_min_ghz", "gain_step_db"]
    assert result.figures["gain_step_db"] == pytest.approx(20.0, abs=1e-4)

    result = run_module("sparam", "--both", hg, lg)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["k_both_min", "k_both_min_ghz", "mu_both_min", "mu_both_min_ghz"]


def test_command_line_failure(write_wrdata, run_module, tmp_path):
    hg = write(write_wrdata, "hg.txt", two_port())
    run_module("sparam", "--hg", hg, "--lg", tmp_path / "absent.txt").assert_failed()
    run_module("sparam").assert_failed()
    run_module("sparam", "--hg", hg, "--both", hg).assert_failed()
    run_module("sparam", "--both", hg, "--lg", hg).assert_failed()
    run_module("sparam", "--both", hg, "--upper").assert_failed()


def test_unilateral_two_port_fails(write_wrdata, capsys):
    path = write(write_wrdata, "hg.txt", two_port(s12=0.0))
    assert cli.run("measure.sparam", sparam.figures, path) == 1
    assert "k_hg_min is not finite" in capsys.readouterr().err
