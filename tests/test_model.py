# =============================================================================
# test_model.py  Known answers of the LNA model
# =============================================================================

import copy
import os
import subprocess
import sys

import numpy as np
import pytest

from model import amplifier, distortion, fit, harmonic, hold, hybrid_pi, noise, params, routes, txsweep, vbic
from model.network import BOLTZMANN, CHARGE, T0, Z0, Circuit, y_to_s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt_junction.toml")
ROUTES = os.path.join(ROOT, "tests", "cases", "lna_core_routes.toml")


# -----------------------------------------------------------------------------
# Card terms of the junctions
# -----------------------------------------------------------------------------

SATURATION = os.path.join(ROOT, "tests", "cases", "q1_saturation.txt")
VT = BOLTZMANN * 300.0 / CHARGE


def test_saturation_ratio_is_one_at_tnom():
    assert vbic.saturation_ratio(300.15, 300.15, 3.3, 1.12, 1.103) == pytest.approx(1.0, abs=1e-15)


def test_saturation_ratio_by_hand():
    # ibci from 27 to 85 C: ((358.15/300.15)^3.3·exp(-1.12·(1 - 358.15/300.15)/VT(358.15)))^(1/1.103)
    ratio = 358.15 / 300.15
    vt = BOLTZMANN * 358.15 / CHARGE
    hand = (ratio ** 3.3 * np.exp(1.12 * (ratio - 1) / vt)) ** (1 / 1.103)
    assert vbic.saturation_ratio(358.15, 300.15, 3.3, 1.12, 1.103) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(979, rel=0.01)


def test_collector_current_follows_temperature_at_fixed_voltage():
    # d ln If/dT at fixed Vbe is (xis·VT + ea - vbe)/(nf·VT·T) less vbe·tnf/(nf·VT)
    # for nf's own slope, and the knee passes (1 + w)/(1 + 2w) of it to Ic,
    # w = Ic/(ikf·q1); about 3 %/K
    values = params.load(CASE)
    quiet = vbic.quiet_voltages(values)[:, None]
    collector = [vbic.junctions(values, heat).terminal_currents(quiet)[1][0] for heat in (-0.05, 0.05)]
    kelvin = 27.0 + values["intrinsic"]["rise_k"] + 273.15
    vt, nf, vbe = BOLTZMANN * kelvin / CHARGE, values["junction"]["nf"], values["intrinsic"]["vbei"]
    forward = (2.3 * vt + 1.056 - vbe) / (nf * vt * kelvin) - vbe * 1.5e-4 / (nf * vt)
    q1 = 1 + vbic.depletion_charge(vbe, 0.92, 0.12, 0.8) / 5.3
    w = values["q1"]["ic"] / (values["junction"]["ikf"] * q1)
    hand = forward * (1 + w) / (1 + 2 * w)
    assert np.log(collector[1] / collector[0]) / 0.1 == pytest.approx(hand, rel=0.03)
    assert hand == pytest.approx(0.032, rel=0.05)


def test_limited_exponential_is_continuous_and_straight_above_its_limit():
    assert vbic.limited_exp(3.0) == pytest.approx(np.exp(3.0), rel=1e-15)
    edge = vbic.limited_exp(np.array([vbic.LIMIT - 1e-9, vbic.LIMIT + 1e-9]))
    assert edge[1] == pytest.approx(edge[0], rel=1e-8)
    above = vbic.limited_exp(np.array([vbic.LIMIT + 1.0, vbic.LIMIT + 2.0]))
    assert above[1] - above[0] == pytest.approx(np.exp(vbic.LIMIT), rel=1e-12)


def test_depletion_charge_by_hand_and_smooth_at_its_edge():
    p, m, fc = 0.92, 0.12, 0.8
    assert vbic.depletion_charge(0.3, p, m, fc) == pytest.approx(p * (1 - (1 - 0.3 / p) ** (1 - m)) / (1 - m))
    edge = fc * p
    below, above = (vbic.depletion_charge(edge + step, p, m, fc) for step in (-1e-7, 1e-7))
    assert above - below == pytest.approx(2e-7 * (1 - fc) ** -m, rel=1e-5)


def test_kull_is_ohmic_without_the_epi_terms():
    # no conductivity modulation and no velocity limit: rci alone
    current = vbic.kull(0.02, 0.7, 0.68, VT, 1.6125, 1e9, 0.0, 1000.0)
    assert current == pytest.approx(0.02 / 1.6125, rel=1e-9)


def test_kull_velocity_limit_by_hand():
    # gamm = 0: I = (V/rci)/sqrt(1 + (V/vo/(1 + 0.5·sqrt(V² + 0.01)/(vo·hrcf)))²)
    v, vo, hrcf = 0.4, 0.8, 1000.0
    limited = v / vo / (1 + 0.5 * np.sqrt(v * v + 0.01) / (vo * hrcf))
    hand = v / 1.6125 / np.sqrt(1 + limited ** 2)
    assert vbic.kull(v, 0.0, -0.4, VT, 1.6125, vo, 0.0, hrcf) == pytest.approx(hand, rel=1e-12)
    assert hand < 0.9 * v / 1.6125


def test_rci_voltage_inverts_kull():
    values = params.load(CASE)
    card, junction = values["card"], values["junction"]
    vrci = vbic.rci_voltage(card, junction, 29.0, 27.0, 6.3e-3, 0.75)
    terms = vbic.epitaxy(card, junction, 29.0, 27.0)
    assert vbic.kull(vrci, 0.75, 0.75 - vrci, *terms) == pytest.approx(6.3e-3, rel=1e-10)
    # forward biased, the epi conducts better than rci alone
    assert vrci < 6.3e-3 * card["rci"]


def test_junctions_carry_the_quiet_currents():
    values = params.load(CASE)
    base, collector = vbic.junctions(values).terminal_currents(vbic.quiet_voltages(values)[:, None])
    assert collector[0] == pytest.approx(values["q1"]["ic"], rel=1e-9)
    assert base[0] == pytest.approx(values["q1"]["ib"], rel=1e-9)


def test_junctions_meet_ngspice_in_saturation():
    """Q1's ngspice operating points at Vbe 0.83 V from Vce 0.8 V down to 0.03 V.

    The branches at ngspice's inner voltages and temperature rise give its
    terminal currents. The base current more than doubles below Vce 0.1 V,
    mostly through the extrinsic base-collector junction.
    """
    values = params.load(CASE)
    rows = np.loadtxt(SATURATION)
    for vce, ib, ic, vbei, vbci, vci, rise in rows:
        device = vbic.junctions(values, rise - values["intrinsic"]["rise_k"])
        bi = vci + vbci
        nodes = np.array([bi, bi - vbei, vci, vce - ic * values["intrinsic"]["r_cx"]])[:, None]
        base, collector = device.terminal_currents(nodes)
        assert base[0] == pytest.approx(ib, rel=2e-3), vce
        assert collector[0] == pytest.approx(ic, rel=5e-3), vce
    assert rows[-1, 1] > 2 * rows[0, 1] * 0.9


def test_card_expression_by_hand():
    names = {"Nx": 8, "selft": 1}
    assert fit.card_expression("'0.009*(Nx*0.25)'", names) == pytest.approx(0.018)
    # 3260·0.5^0.9 = 1746.99
    assert fit.card_expression("'1*selft*3.26E+03*(4/Nx)**0.9'", names) == pytest.approx(1746.99, rel=1e-5)
    with pytest.raises(ValueError):
        fit.card_expression("'__import__(\"os\")'", names)


# -----------------------------------------------------------------------------
# Harmonic balance
# -----------------------------------------------------------------------------

def test_spectrum_round_trip():
    grid = harmonic.Grid(1e9, 4, 32)
    spectrum = np.zeros((1, 9), dtype=complex)
    spectrum[0, grid.centre] = 0.5
    spectrum[0, grid.centre + 3] = 0.1 - 0.2j
    spectrum[0, grid.centre - 3] = 0.1 + 0.2j
    waveform = grid.to_time(spectrum)
    assert np.max(abs(waveform.imag)) < 1e-15
    assert grid.to_spectrum(waveform) == pytest.approx(spectrum, abs=1e-15)


def test_balance_without_a_tone_stays_quiet():
    values = params.load(CASE)
    model = hold.Hold(values)
    point = model.point(1.95e9, -120.0, inband_dbm=None)
    assert point.ic_shift_pct == pytest.approx(0.0, abs=1e-6)
    assert point.vce_peak_v == pytest.approx(values["operating"]["vce"] + model.pin_offset(), abs=1e-4)


def test_pumped_network_keeps_the_linear_gain():
    # the device nodes' linear network with the junctions at the quiet point
    # gives the model's own S21 to within the collector resistance it adds
    values = params.load(CASE)
    model = hold.Hold(values)
    state = harmonic.State(model.network, vbic.junctions(values), harmonic.Grid(1.95e9, 2, 16),
                           np.tile(model.quiet[:, None], 5).astype(complex) * np.array([0, 0, 1, 0, 0]))
    source = np.zeros((4, 5), dtype=complex)
    source[:, 2] = model.network.at(2.14e9).source
    voltages = np.linalg.solve(state.conversion(2.14e9), source.T.reshape(-1)).reshape(5, 4).T
    embedding = model.network.at(2.14e9)
    out = embedding.transfer[harmonic.RFOUT] @ voltages[:, 2] + embedding.through[harmonic.RFOUT]
    linear = amplifier.s_params(values, 2.14e9)[0, 1, 0]
    assert amplifier.db(2 * out) == pytest.approx(amplifier.db(linear), abs=0.15)


def test_small_tone_rectifies_as_the_square_of_its_level():
    values = params.load(CASE)
    model = hold.Hold(values)
    low, high = (model.point(1.95e9, level, inband_dbm=None).ic_shift_pct for level in (-45.0, -40.0))
    assert high / low == pytest.approx(10 ** 0.5, rel=0.05)


def test_commensurate_tones():
    assert hold.commensurate(1.92e9, 2.14e9) == (9, 10)
    assert hold.commensurate(1.95e9, 2.14e9) == (10, 11)
    assert hold.commensurate(1.98e9, 2.14e9) == (12, 13)
    with pytest.raises(ValueError):
        hold.commensurate(1.9e9, 2.14e9, slip=1.0, largest=3)


# -----------------------------------------------------------------------------
# Envelope of the in-band pair
# -----------------------------------------------------------------------------

def test_constant_gain_gives_two_tones_and_no_im3():
    phases = hold.envelope_phases()
    parts = hold.tone_components(*hold.envelope_output(np.full(len(phases), 3.0 + 1.0j), None, {}, phases))
    assert parts[1] == pytest.approx((3.0 + 1.0j) / 2, abs=1e-12)
    assert parts[-1] == pytest.approx((3.0 + 1.0j) / 2, abs=1e-12)
    assert abs(parts[3]) < 1e-12 and abs(parts[-3]) < 1e-12


def test_cubic_gain_by_hand():
    # output g·(c + a·c³) for c = cos(phi): cos³ = (3·cos + cos 3phi)/4,
    # so the tones carry g·(1/2 + 3a/8) and the IM3 g·a/8
    phases = hold.envelope_phases()
    g, a = 2.0, 0.3
    parts = hold.tone_components(*hold.envelope_output(g * (1 + a * np.cos(phases) ** 2), None, {}, phases))
    assert parts[1].real == pytest.approx(g * (0.5 + 3 * a / 8), rel=1e-12)
    assert parts[3].real == pytest.approx(g * a / 8, rel=1e-12)


def test_moving_bias_makes_unequal_im3_sides():
    # DC nodes swinging as 2·Re{V·exp(2j·phi)} give the IM3 sides slope·V/2
    # and slope·conj(V)/2; with two nodes in quadrature one side cancels
    phases = hold.envelope_phases()
    slope = np.array([1.0, 1.0j, 0.0, 0.0])
    move = np.array([0.01, 0.01j, 0.0, 0.0])
    parts = hold.tone_components(*hold.envelope_output(np.ones(len(phases), dtype=complex),
                                                       np.tile(slope, (len(phases), 1)), {2: move}, phases))
    assert parts[3] == pytest.approx(slope @ move / 2, abs=1e-12)
    assert parts[-3] == pytest.approx(slope @ np.conj(move) / 2, rel=1e-9)
    assert abs(parts[3]) < 1e-12 and abs(parts[-3]) == pytest.approx(0.01, rel=1e-9)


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

def test_junction_potential_is_the_card_value_at_tnom():
    assert vbic.junction_potential(0.558, 27.0, 27.0, 1.12) == pytest.approx(0.558, abs=1e-9)


def test_junction_potential_rises_when_cold():
    assert vbic.junction_potential(0.558, -20.0, 27.0, 1.12) > 0.558


def test_avalanche_factor_by_hand():
    # vcb = 1 V: vl = pc + 1 (the smoothing adds under 1e-3 V)
    vl = 0.5 * (np.sqrt(1.558 ** 2 + 0.01) + 1.558)
    hand = 2.4 * vl * np.exp(-10.81 * vl ** (0.12 - 1))
    assert vbic.avalanche_factor(-1.0, 2.4, 10.81, 0.558, 0.12) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(2.5e-3, rel=0.01)


def test_avalanche_grows_with_the_collector_voltage():
    low, high = vbic.avalanche_factor(np.array([-0.5, -1.0]), 2.4, 10.81, 0.558, 0.12)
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


# -----------------------------------------------------------------------------
# Schematic core and the blocker sweep
# -----------------------------------------------------------------------------

def test_wire_loads_by_node(tmp_path):
    path = tmp_path / "wire_loads.inc"
    path.write_text("* loads\ncw_coll  xdut.coll  0  30f\ncw_lnain xdut.xcore.lna_in 0 20f\n"
                    "cw_pins  rfin  rfout  2f\ncw_more  xdut.coll  0  1.5p\n")
    loads = fit.wire_loads(path)
    assert loads == pytest.approx({"coll": 1.53e-12, "lna_in": 2e-14, "rfin:rfout": 2e-15})


def test_wire_load_on_an_unknown_node_is_refused(tmp_path):
    path = tmp_path / "wire_loads.inc"
    path.write_text("cw_x  xdut.nowhere  0  30f\n")
    with pytest.raises(params.ModelError, match="nowhere is not a node"):
        fit.wire_loads(path)


def test_collector_load_lowers_the_output_resonance():
    values = params.load(CASE)
    loaded = copy.deepcopy(values)
    loaded["loads"] = {"coll": 30e-15}
    assert s21_db(loaded) != pytest.approx(s21_db(values), abs=1e-3)
    loaded["loads"] = {"iref": 1e-12}
    assert s21_db(loaded) == pytest.approx(s21_db(values), abs=1e-3)


def test_no_routes_file_loads_at_every_temperature(tmp_path):
    path = tmp_path / "no_routes.toml"
    path.write_text(routes.no_routes_text())
    ohms = routes.at_temperature(routes.load(path), -20.0)
    assert set(ohms) == set(params.ROUTES)
    assert all(ohm == routes.NO_ROUTE_OHM for ohm in ohms.values())


@pytest.mark.parametrize("bench, model, met", [(1.0, 1.45, True), (5.0, 5.95, True), (5.0, 6.1, False),
                                               (-1.2, -0.6, False), (-1.2, -0.75, True), (0.19, 2.27, False)])
def test_shift_rule(bench, model, met):
    assert txsweep.agrees(bench, model) is met


def test_blocker_table_is_read_for_the_design(tmp_path):
    path = tmp_path / "blocker_sweep.txt"
    path.write_text("# comment\n"
                    "circuit       corner  tx_ghz  tx_dbm  ic_quiet_ma  ic_shift_pct  gain_db  iip3_dbm  vce_peak_v  failure\n"
                    "design        tt      none    none    -            -             15.11    0.38      -           -\n"
                    "design        tt      1.92    -15     6.2874       +0.194        13.81    -10.83    1.529       -\n"
                    "plain_mirror  tt      1.92    -15     6.2871       +11.174       13.59    -4.82     1.522       -\n"
                    "design        tt      1.98    -15     -            -             -        -         -           no run log\n")
    points = txsweep.read_sweep(path)
    assert set(points) == {("tt", None, None), ("tt", 1.92, -15.0), ("tt", 1.98, -15.0)}
    assert points[("tt", 1.92, -15.0)]["ic_shift_pct"] == pytest.approx(0.194)
    assert points[("tt", None, None)] == {"gain_db": 15.11, "iip3_dbm": 0.38}
    assert points[("tt", 1.98, -15.0)]["failure"] == "no run log"
