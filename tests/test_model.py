# =============================================================================
# test_model.py  Known answers of the LNA model
# =============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import i0

from model import distortion, fit, hold, hybrid_pi, params
from model.network import BOLTZMANN, CHARGE, Z0, y_to_s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt_junction.toml")


# -----------------------------------------------------------------------------
# Hold equation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("x", [0.05, 0.5, 1.0, 3.0])
def test_hold_without_feedback_is_the_bare_rectification(x):
    assert hold.hold_shift(x, 0.0) == pytest.approx(i0(x) - 1, rel=1e-9)


def test_hold_factor_shrinks_the_shift():
    bare = hold.hold_shift(1.0, 0.0)
    held = hold.hold_shift(1.0, 3.0)
    # ln(1 + δ) + 3δ = ln I0(1), small-δ estimate δ ≈ ln I0(1) / 4
    assert held == pytest.approx(np.log(i0(1.0)) / 4, rel=0.05)
    assert held < bare / 3


def test_avalanche_current_raises_the_shift():
    assert hold.hold_shift(0.5, 2.0, extra=0.01) > hold.hold_shift(0.5, 2.0)


# -----------------------------------------------------------------------------
# Card terms of the junction
# -----------------------------------------------------------------------------

def test_knee_at_twice_ikf():
    # If = 2·ikf: qb = (1 + sqrt(9))/2 = 2, so Ic = ikf
    assert hold.knee(0.036, 0.018) == pytest.approx(0.018, rel=1e-12)


def test_knee_inverts_the_forward_current():
    ic, ikf = 6.3e-3, 0.072
    assert hold.knee(ic * (1 + ic / ikf), ikf) == pytest.approx(ic, rel=1e-12)


def test_card_amplitude_by_hand():
    # x = 0.5 at w = 0.1: 0.5·1.2/1.1
    assert hold.card_amplitude(0.5, 0.1) == pytest.approx(0.545454545, rel=1e-8)
    assert hold.card_amplitude(0.5, 0.0) == 0.5


def test_temperature_slope_by_hand():
    # (2.3·0.025 + 1.056 - 0.8)/(1.018·0.025·300) = 0.3135/7.635
    slope = hold.temperature_slope(0.8, 0.025, 1.056, 2.3, 1.018, 300.0)
    assert slope == pytest.approx(0.041061, rel=1e-4)


def test_temperature_slope_against_the_card_mapping():
    # is(T) = is·((T/Tnom)^xis·exp(-ea·(1 - T/Tnom)/VT))^(1/nf) times exp(V/(nf·VT))
    def current(kelvin):
        vt = BOLTZMANN * kelvin / CHARGE
        return np.exp((2.3 * np.log(kelvin / 300) - 1.056 * (1 - kelvin / 300) / vt + 0.8 / vt) / 1.018)
    numeric = (np.log(current(300.01)) - np.log(current(299.99))) / 0.02
    vt = BOLTZMANN * 300 / CHARGE
    assert hold.temperature_slope(0.8, vt, 1.056, 2.3, 1.018, 300.0) == pytest.approx(numeric, rel=1e-4)


def test_absorbed_power_of_a_resistor():
    # r_pi alone between base and emitter, 10 mV peak: 0.5·0.01²/1000 = 50 nW
    device = hybrid_pi.HybridPi(gm=0.0, r_pi=1000.0, c_pi=0.0, c_mu=0.0, r_b=1e-3, r_b_noise=1e-3,
                                r_e=1e-3, r_o=1e15, c_cs=1e-30, r_sub=1.0, tau_f=0.0, ic=1e-3,
                                ib=1e-6)
    voltages = np.array([0.01, 0.0, 0.0])
    assert hold.absorbed_power(device, 2 * np.pi * 1.95e9, voltages) == pytest.approx(5e-8, rel=1e-5)


def test_card_expression_by_hand():
    names = {"Nx": 8, "selft": 1}
    assert fit.card_expression("'0.009*(Nx*0.25)'", names) == pytest.approx(0.018)
    # 3260·0.5^0.9 = 1746.99
    assert fit.card_expression("'1*selft*3.26E+03*(4/Nx)**0.9'", names) == pytest.approx(1746.99, rel=1e-5)
    with pytest.raises(ValueError):
        fit.card_expression("'__import__(\"os\")'", names)


def ideal_case():
    """The tt case with the card's terms switched off: no knee, nei = nf, no heating."""
    values = params.load(CASE)
    values["junction"].update(ikf=1e12, nei=values["junction"]["nf"], rth=0.0)
    values["avalanche"]["avc1"] = 1e-30
    return values


def test_ideal_card_gives_the_plain_hold_equation():
    values = ideal_case()
    device = params.device(values)
    point = hold.tone_point(values, -25.0)
    x = point.junction_mv * 1e-3 / device.vt
    k = (device.ib * values["bias"]["r_source"]
         + values["operating"]["ie"] * (device.r_e + values["coils"]["r_le"])) / device.vt
    # the Ie0 of the file differs from Ic0 + Ib0 by under 1e-6
    assert point.ib_shift_pct == pytest.approx(100 * hold.hold_shift(x, k), rel=1e-3)


def test_card_terms_lower_the_shift():
    plain = hold.tone_point(ideal_case(), -20.0)
    card = hold.tone_point(params.load(CASE), -20.0)
    assert 0 < card.ic_shift_pct < plain.ic_shift_pct
    assert card.ib_shift_pct > card.ic_shift_pct
    assert card.heating_k < 0


# -----------------------------------------------------------------------------
# Hybrid-pi
# -----------------------------------------------------------------------------

def bare_transconductor(gm, r_pi):
    """gm with r_pi at its input, every other element negligible."""
    return hybrid_pi.HybridPi(gm=gm, r_pi=r_pi, c_pi=0.0, c_mu=0.0, r_b=1e-9, r_b_noise=1e-9, r_e=1e-9,
                              r_o=1e15, c_cs=1e-30, r_sub=1.0, tau_f=0.0, ic=gm * 0.026,
                              ib=gm * 0.026 / (gm * r_pi))


def test_transconductor_between_50_ohm_ports():
    gm, r_pi = 0.1, 1000.0
    device = bare_transconductor(gm, r_pi)
    s = y_to_s(hybrid_pi.common_emitter_y(device, np.array([2.14e9]))[0])

    # By hand: the 50 Ohm source divides the EMF onto r_pi, and gm·v_pi
    # flows into the 50 Ohm load, inverted. S21 = 2 Vout / EMF.
    v_pi = r_pi / (r_pi + Z0)
    hand = 2 * (-gm * v_pi * Z0)
    assert hand == pytest.approx(-9.5238, abs=1e-4)
    assert 20 * np.log10(abs(s[1, 0])) == pytest.approx(20 * np.log10(abs(hand)), abs=0.01)
    assert s[1, 0].real < 0
    assert abs(s[0, 1]) < 1e-9


def test_emitter_resistance_degenerates_gm():
    gm, r_pi, r_e = 0.1, 1000.0, 10.0
    device = hybrid_pi.HybridPi(**{**hybrid_pi.as_dict(bare_transconductor(gm, r_pi)), "r_e": r_e})
    y = hybrid_pi.common_emitter_y(device, np.array([1e6]))[0]
    # Y21 of a degenerated stage: gm / (1 + (gm + 1/r_pi)·re)
    assert y[1, 0].real == pytest.approx(gm / (1 + (gm + 1 / r_pi) * r_e), rel=1e-6)


def test_fit_recovers_a_known_device():
    known = hybrid_pi.HybridPi(gm=0.24, r_pi=3400.0, c_pi=1.7e-13, c_mu=6e-14, r_b=2.5, r_b_noise=2.5, r_e=1.2,
                               r_o=5e4, c_cs=1e-14, r_sub=2000.0, tau_f=0.0, ic=0.24 * 0.0262,
                               ib=0.24 * 0.0262 / (0.24 * 3400.0))
    frequency = np.logspace(np.log10(2e8), 10, 17)
    y = hybrid_pi.common_emitter_y(known, frequency)
    fitted, rms = hybrid_pi.fit(frequency, y, known.ic, known.ib, 0.0262)
    assert rms < 1e-6
    for name in ("r_pi", "c_pi", "c_mu", "r_b", "r_e"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-3), name


# -----------------------------------------------------------------------------
# IM3 of a bare exponential junction
# -----------------------------------------------------------------------------

VT = BOLTZMANN * 300.0 / CHARGE


def test_undegenerated_junction_meets_its_closed_form():
    """Voltage drive straight onto ic = Is exp(v/VT): A_IP3² = (4/3) g1/g3 = 8 VT²."""
    gm = 0.2
    g2, g3 = gm / (2 * VT), gm / (6 * VT ** 2)
    load = 50.0
    # H1 = 1, and a voltage-driven junction sees no second-order voltage
    current = distortion.third_order(1.0, 1.0, 0.0, 0.0, g2, g3)
    iip3 = distortion.intercept_dbm(gm * load, current * load)
    closed = 10 * np.log10(8 * VT ** 2 / (8 * Z0) / 1e-3)
    assert iip3 == pytest.approx(closed, abs=1e-9)
    # A_IP3 = 2·sqrt(2)·VT, 73 mV of EMF, -18.7 dBm available from 50 Ohm
    assert closed == pytest.approx(-18.74, abs=0.01)


def test_closed_form_against_the_spectrum_of_the_exponential():
    """IM3 below the fundamental by (A/VT)²/8·... checked on an FFT of exp(v/VT)."""
    amplitude = 0.5e-3
    samples = 4096
    t = np.arange(samples) / samples
    v = amplitude * (np.cos(2 * np.pi * 100 * t) + np.cos(2 * np.pi * 110 * t))
    spectrum = abs(np.fft.rfft(np.exp(v / VT))) / samples
    ratio = spectrum[90] / spectrum[100]
    # IM3 over fundamental at small drive is (3/4) g3 A² / g1 = A² / (8 VT²)
    assert ratio == pytest.approx(amplitude ** 2 / (8 * VT ** 2), rel=0.02)


def test_second_order_interaction_changes_im3():
    gm = 0.2
    g2, g3 = gm / (2 * VT), gm / (6 * VT ** 2)
    bare = distortion.third_order(1.0, 1.0, 0.0, 0.0, g2, g3)
    # a base impedance at the difference frequency feeds a second-order
    # voltage back, -g2·T with T = -R for a resistive source
    loaded = distortion.third_order(1.0, 1.0, 0.0, -100.0, g2, g3)
    assert abs(loaded) != pytest.approx(abs(bare), rel=0.01)


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def test_case_file_loads_and_gives_plausible_figures():
    values = params.load(CASE)
    from model.__main__ import figures
    result = figures(values)
    assert 10 < result["s21_hg_db"] < 20
    assert result["s11_hg_max_db"] < -8
    assert 0.5 < result["nf_db"] < 3.5
    assert -10 < result["iip3_dbm"] < 10


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(params.ModelError, match="cannot read"):
        params.load(tmp_path / "none.toml")


def test_garbled_file_fails_clearly(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[q1\ngm = 0.2\n")
    with pytest.raises(params.ModelError, match="not a valid parameter file"):
        params.load(path)


def test_missing_key_is_named(tmp_path):
    path = tmp_path / "short.toml"
    text = open(CASE).read().replace("r_b ", "r_bb ", 1)
    path.write_text(text)
    with pytest.raises(params.ModelError, match="no q1.r_b"):
        params.load(path)


def test_non_number_is_named(tmp_path):
    path = tmp_path / "text.toml"
    lines = [line if not line.startswith("gm ") else 'gm = "fast"' for line in open(CASE).read().splitlines()]
    path.write_text("\n".join(lines))
    with pytest.raises(params.ModelError, match="q1.gm is not a number"):
        params.load(path)


def test_negative_resistance_is_refused(tmp_path):
    path = tmp_path / "negative.toml"
    lines = [line if not line.startswith("r_lb ") else "r_lb = -4.0" for line in open(CASE).read().splitlines()]
    path.write_text("\n".join(lines))
    with pytest.raises(params.ModelError, match="coils.r_lb"):
        params.load(path)


@pytest.mark.parametrize("content", [None, "", "[corner]\ntemp_c = 27\n", "\x00\x01\x02"])
def test_command_fails_on_one_line(tmp_path, content):
    path = tmp_path / "params.toml"
    if content is not None:
        path.write_text(content)
    process = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT,
                             env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True, text=True,
                             timeout=60)
    assert process.returncode == 1
    assert process.stdout == ""
    assert len(process.stderr.strip().splitlines()) == 1, process.stderr


def test_command_prints_its_figures():
    process = subprocess.run([sys.executable, "-m", "model", CASE], cwd=ROOT,
                             env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True, text=True,
                             timeout=60)
    assert process.returncode == 0, process.stderr
    names = [line.split(" = ")[0] for line in process.stdout.splitlines()]
    assert names == ["s21_hg_db", "s11_hg_max_db", "nf_db", "iip3_dbm",
                     "tx_ic_shift_pct", "tx_vce_peak_v"]


# -----------------------------------------------------------------------------
# Weak avalanche of the card
# -----------------------------------------------------------------------------

CARD = {"avc1": 2.4, "avc2": 10.81, "pc": 0.558, "mc": 0.12, "tavc": -0.00188, "tnom": 27.0,
        "eaic": 1.12}


def test_junction_potential_is_the_card_value_at_tnom():
    assert hold.junction_potential(0.558, 27.0, 27.0, 1.12) == pytest.approx(0.558, abs=1e-9)


def test_junction_potential_rises_when_cold():
    assert hold.junction_potential(0.558, -20.0, 27.0, 1.12) > 0.558


def test_avalanche_factor_by_hand_at_tnom():
    # vcb = 1 V: vl = pc + 1 (the smoothing adds under 1e-3 V), avc2 at tnom
    vl = 0.5 * (np.sqrt(1.558 ** 2 + 0.01) + 1.558)
    hand = 2.4 * vl * np.exp(-10.81 * vl ** (0.12 - 1))
    assert hold.avalanche_factor(-1.0, CARD, 27.0) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(2.5e-3, rel=0.01)


def test_avalanche_grows_with_the_collector_voltage():
    low, high = hold.avalanche_factor(np.array([-0.5, -1.0]), CARD, 27.0)
    assert high > 10 * low
