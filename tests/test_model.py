# =============================================================================
# test_model.py  Known answers of the LNA model
# =============================================================================

import copy
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import i0

from model import amplifier, distortion, fit, hold, hybrid_pi, noise, params, routes
from model.network import BOLTZMANN, CHARGE, T0, Z0, Circuit, y_to_s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt_junction.toml")
ROUTES = os.path.join(ROOT, "tests", "cases", "lna_core_routes.toml")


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
    # base routes base and base_q1, emitter routes emit and emit_q1, all at 27 C
    r_base = values["bias"]["r_source"] + 0.38 + 0.05
    r_emitter = device.r_e + values["coils"]["r_le"] + 1.5 + 0.05
    k = (device.ib * r_base + values["operating"]["ie"] * r_emitter) / device.vt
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


# -----------------------------------------------------------------------------
# Routes of the drawn core
# -----------------------------------------------------------------------------

SPOT = 2.14e9


def s21_db(values):
    return amplifier.db(amplifier.s_params(values, SPOT)[0, 1, 0])


def path_impedance(values, ends, inner):
    """Series impedance of the passive branches that meet at the inner nodes, between two ends."""
    branches = [branch for branch in amplifier.passive_branches(values, 2 * np.pi * SPOT)
                if branch.a in inner or branch.b in inner]
    ports = [end for end in ends if end != "0"]
    circuit = Circuit([*ports, *inner])
    for branch in branches:
        circuit.admittance(branch.a, branch.b, branch.y)
    y = circuit.port_admittance(ports)
    return 1 / y[0, 0] if len(ports) == 1 else -1 / y[0, 1]


def test_one_ohm_in_the_cout_branch_costs_about_0_09_db():
    # A series R in a path matched to Z0 at both ends takes
    # 20·log10(1 + R/(2·Z0)) = 0.086 dB for 1 Ohm. The resistor also detunes
    # the output match, so 0.025 dB is allowed either side of 0.09 dB.
    values = params.load(CASE)
    loaded = copy.deepcopy(values)
    loaded["routes"]["coll_cout"]["ohm"] += 1.0
    assert 20 * np.log10(1 + 1.0 / (2 * Z0)) == pytest.approx(0.0864, abs=1e-4)
    assert s21_db(values) - s21_db(loaded) == pytest.approx(0.09, abs=0.025)


# route, its path's ends and inner nodes, and the path's own series resistance
PATHS = [
    ("rfin",       ("rfin", "lna_in"),      ("msi_drain", "msi_source"), ("switches", "r_si"), ("rfin", "lna_in")),
    ("lna_in",     ("rfin", "lna_in"),      ("msi_drain", "msi_source"), ("switches", "r_si"), ("rfin", "lna_in")),
    ("coll_cout",  ("coll_hub", "lna_out"), ("cout_bottom",),            ("capacitors", "r_cout"), ("coll_cout",)),
    ("vss_return", ("cfeed", "0"),          ("bypass",),                 ("feed", "r_bypass"), ("vss_return",)),
]


@pytest.mark.parametrize("route, ends, inner, own, counted", PATHS, ids=[path[0] for path in PATHS])
def test_route_adds_to_its_own_branch(route, ends, inner, own, counted):
    values = params.load(CASE)
    series = values[own[0]][own[1]] + sum(values["routes"][name]["ohm"] for name in counted)
    assert path_impedance(values, ends, inner).real == pytest.approx(series, rel=1e-9)

    doubled = copy.deepcopy(values)
    doubled["routes"][route]["ohm"] *= 2
    added = path_impedance(doubled, ends, inner).real - path_impedance(values, ends, inner).real
    assert added == pytest.approx(values["routes"][route]["ohm"], rel=1e-9)


def test_routes_follow_the_metal_at_85_c():
    values = params.load(CASE)
    values["corner"]["temp_c"] = 85.0
    factor = 1 + 0.0035 * 58
    assert factor == pytest.approx(1.203)
    for name, ohm in routes.resistances(values).items():
        assert ohm == pytest.approx(values["routes"][name]["ohm"] * factor, rel=1e-12), name
    msi = path_impedance(values, ("rfin", "lna_in"), ("msi_drain", "msi_source")).real
    assert msi - values["switches"]["r_si"] == pytest.approx((1.0 + 1.09) * factor, rel=1e-9)


def test_routes_file_reads_at_temperature():
    drawn = routes.load(ROUTES)
    assert list(drawn) == list(params.ROUTES)
    assert routes.at_temperature(drawn, 27.0)["coll_cout"] == pytest.approx(3.0, rel=1e-12)
    assert routes.at_temperature(drawn, -20.0)["emit"] == pytest.approx(1.5 * (1 - 0.0035 * 47), rel=1e-12)


def test_input_route_noise_by_hand():
    # 1 Ohm at the rfin pin of a matched input adds (R/Z0)·(T/T0) to F - 1;
    # 10 % covers the residual mismatch (S11 near -13 dB) and the rfin return.
    values = params.load(CASE)
    shares = noise.contributions(values, SPOT)
    assert {f"route {name}" for name in params.ROUTES} <= set(shares)
    assert shares["route rfin"] == pytest.approx(1.0 / Z0 * 300.15 / T0, rel=0.10)


def test_q1_bias_by_hand():
    ohms = routes.at_temperature(routes.load(ROUTES), 27.0)
    vbe, vce = routes.q1_bias(0.81, 0.80, 8e-6, 6e-3, 6.008e-3, ohms)
    # Vbe less 8 uA through 0.43 Ohm and 6.008 mA through 1.55 Ohm
    assert vbe == pytest.approx(0.81 - 8e-6 * 0.43 - 6.008e-3 * 1.55, abs=1e-12)
    # Vce less 6 mA through 1.25 Ohm and the same emitter drop
    assert vce == pytest.approx(0.80 - 6e-3 * 1.25 - 6.008e-3 * 1.55, abs=1e-12)


def test_emitter_routes_raise_the_hold():
    values = params.load(CASE)
    heavier = copy.deepcopy(values)
    heavier["routes"]["emit"]["ohm"] += 1.0
    assert hold.tone_point(heavier, -20.0).ic_shift_pct < hold.tone_point(values, -20.0).ic_shift_pct


def test_parameter_file_keeps_its_routes(tmp_path):
    values = params.load(CASE)
    path = tmp_path / "params.toml"
    params.dump(values, path)
    assert params.load(path)["routes"] == values["routes"]


def routes_text(edit=None):
    text = open(ROUTES).read()
    return edit(text) if edit else text


BROKEN_ROUTES = {
    "missing file":   (None, "cannot read"),
    "garbled":        ("[rfin\nohm = 1.0\n", "not a valid routes file"),
    "missing route":  ("\n".join(routes_text().split("\n\n")[:-1]) + "\n", "no route vss_return"),
    "unknown route":  (routes_text(lambda text: text.replace("[coll_cout]", "[coll_cout_old]")),
                       "coll_cout_old is not a route"),
    "non-number":     (routes_text(lambda text: text.replace("ohm = 3.000", 'ohm = "3.0"', 1)),
                       "coll_cout.ohm is not a number"),
    "no tc1":         (routes_text(lambda text: text.replace("[emit]\nohm = 1.500\ntc1 = 0.00350",
                                                             "[emit]\nohm = 1.500")),
                       "no emit.tc1"),
    "zero":           (routes_text(lambda text: text.replace("ohm = 0.380", "ohm = 0.0")),
                       "base.ohm = 0.0 must be positive"),
}


@pytest.mark.parametrize("content, message", BROKEN_ROUTES.values(), ids=BROKEN_ROUTES.keys())
def test_broken_routes_file_is_refused(tmp_path, content, message):
    path = tmp_path / "lna_core_routes.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(params.ModelError, match=message):
        routes.load(path)

    process = subprocess.run([sys.executable, "-m", "model.routes", str(path), "--temp", "27"], cwd=ROOT,
                             env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True, text=True,
                             timeout=60)
    assert process.returncode == 1
    assert process.stdout == ""
    assert len(process.stderr.strip().splitlines()) == 1, process.stderr


def test_route_file_takes_extra_keys(tmp_path):
    path = tmp_path / "lna_core_routes.toml"
    path.write_text(routes_text(lambda text: text.replace("tc1 = 0.00350", "tc1 = 0.00350\nnh  = 0.020")))
    assert routes.load(path) == routes.load(ROUTES)


def test_parameter_file_without_routes_is_refused(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text(open(CASE).read().split("[routes]")[0])
    with pytest.raises(params.ModelError, match=r"no \[routes\] section"):
        params.load(path)


def test_model_bench_stops_without_its_routes_file(tmp_path):
    # The bench checks the routes file before it simulates anything
    environment = dict(os.environ, PYTHONPATH=ROOT, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    process = subprocess.run(["bash", os.path.join(ROOT, "benches", "model.sh")], cwd=tmp_path,
                             env=environment, capture_output=True, text=True, timeout=60)
    assert process.returncode == 1
    assert len(process.stderr.strip().splitlines()) == 1, process.stderr
    assert "lna_core_routes.toml: cannot read" in process.stderr
    assert not any(tmp_path.glob("*.cir"))
