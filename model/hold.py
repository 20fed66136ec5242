# =============================================================================
# hold.py  Collector current and gain under a TX leakage tone
# =============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0e

from model import amplifier, distortion
from model import params as parameters
from model import routes
from model.network import BOLTZMANN, CHARGE, Z0, Circuit

TONE      = 1.95e9
SPOT      = 2.14e9
VCE_LIMIT = 1.6
PHASES    = 256


def log_i0(x):
    """ln I0(x), without overflow for large x."""
    return np.log(i0e(x)) + abs(x)


def hold_shift(x, k, extra=0.0):
    """δ that solves ln(1 + δ) + k·δ = ln I0(x) + extra."""
    target = log_i0(x) + extra

    def balance(delta):
        return np.log1p(delta) + k * delta - target

    high = max(np.expm1(target), 0.0) + 1.0
    return brentq(balance, -1 + 1e-12, high, xtol=1e-14)


# -----------------------------------------------------------------------------
# VBIC weak avalanche
# -----------------------------------------------------------------------------

def junction_potential(p, temp_c, tnom_c, gap):
    """VBIC temperature mapping of a built-in potential p (pc, with eaic)."""
    t, tnom = temp_c + 273.15, tnom_c + 273.15
    ratio = t / tnom
    vt = BOLTZMANN * t / CHARGE
    vt_nom = BOLTZMANN * tnom / CHARGE
    psi_io = 2 * vt_nom * np.log(np.exp(0.5 * p / vt_nom) - np.exp(-0.5 * p / vt_nom))
    psi_in = psi_io * ratio - 3 * vt * np.log(ratio) - gap * (ratio - 1)
    return psi_in + 2 * vt * np.log(0.5 * (1 + np.sqrt(1 + 4 * np.exp(-psi_in / vt))))


def avalanche_factor(vbc, card, temp_c):
    """Iavl/Igc of the card: avc1·vl·exp(-avc2·vl^(mc - 1)), vl the smoothed pc - vbc."""
    pc = junction_potential(card["pc"], temp_c, card["tnom"], card["eaic"])
    avc2 = card["avc2"] * (1 + card["tavc"] * (temp_c - card["tnom"]))
    vl = 0.5 * (np.sqrt((pc - vbc) ** 2 + 0.01) + (pc - vbc))
    return card["avc1"] * vl * np.exp(-avc2 * vl ** (card["mc"] - 1))


# -----------------------------------------------------------------------------
# Card terms of the junction
# -----------------------------------------------------------------------------

def knee(forward, ikf):
    """Collector transport current If/qb of VBIC, qb = (1 + sqrt(1 + 4·If/ikf))/2."""
    return 2 * forward / (1 + np.sqrt(1 + 4 * forward / ikf))


def card_amplitude(x, w):
    """Junction amplitude of the card for the fitted amplitude x, at w = Ic/ikf.

    The fit holds gm at Ic/vt. Below the knee the card's Ic = If/qb with
    If = Ic·(1 + Ic/ikf), so its dIc/dvbe is Ic/vt·(1 + w)/(1 + 2w), and the
    same collector swing needs an amplitude larger by (1 + 2w)/(1 + w).
    """
    return x * (1 + 2 * w) / (1 + w)


def temperature_slope(vbe, vt, gap, exponent, ideality, kelvin):
    """d ln I/dT at fixed vbe of a VBIC saturation current (is with xis and ea, ibei with xii and eaie)."""
    return (exponent * vt + gap - vbe) / (ideality * vt * kelvin)


def absorbed_power(device, omega, voltages):
    """Mean power that Q1 takes from the network at one frequency, from its peak node voltages."""
    alone = Circuit(["base", "emit", "coll", "bi", "ei"])
    device.stamp(alone, omega, "base", "emit", "coll", "bi", "ei")
    currents = alone.port_admittance(["base", "emit", "coll"]) @ voltages
    return 0.5 * float(np.real(np.sum(voltages * np.conj(currents))))


# -----------------------------------------------------------------------------
# Operating point under the tone
# -----------------------------------------------------------------------------

@dataclass
class TonePoint:
    power_dbm:     float
    junction_mv:   float   # junction amplitude of the fitted hybrid-pi
    delta:         float   # rise of the forward transport current
    ic_ma:         float   # mean collector current
    ic_shift_pct:  float
    ib_shift_pct:  float
    avalanche_na:  float   # mean avalanche current into the base
    heating_k:     float   # change of Q1's temperature
    vce_peak_v:    float
    vce_trough_v:  float
    s21_db:        float   # small-signal gain at 2.14 GHz at the shifted current


def tone_point(values, power_dbm, tone=TONE):
    """Collector current and gain under a tone of available power power_dbm.

    Under a pure voltage drive the junction current averages I0(x) times its
    quiet value, x the junction amplitude over the slope voltage. The rise
    lowers the DC junction voltage by s·vt through the source resistance R_s
    at the base pin and the base routes R_rb, and through re, the emitter
    routes R_re and Le:

        s·vt = -(Ib - Ib0)·(R_s + R_rb) - (Ie - Ie0)·(re + R_re + R_Le).

    With Ib and Ic rising alike by δ this is the hold equation
    ln(1 + δ) + k·δ = ln I0(x), k = [Ib0·(R_s + R_rb) + Ie0·(re + R_re + R_Le)]/vt.
    The card parts the two currents in three ways.

    Knee. Ic = If/qb with If = Is·exp(vbe/vt), so the fitted amplitude x is
    raised to the card's x_j (card_amplitude) and the collector's mean is
    taken over the cycle through the knee, If0 = Ic0·(1 + Ic0/ikf):

        Ic = <If/qb(If)>,  If(t) = If0·exp(s + θf·ΔT + x_j·cos ωt).

    The fit puts the knee's loss of gm into re, so re here is the fitted
    value less vt/Ic0·w/(1 + w).

    Base ideality. The base current follows exp(vbe/(nei·VT)) while vt is
    nf·VT, so it rectifies with x_j·nf/nei and moves with s·nf/nei:

        Ib = Ib0·I0(x_j·nf/nei)·exp(s·nf/nei + θb·ΔT).

    Near the knee Ib rises more than Ic, so R_s holds the collector harder
    than the plain hold equation says.

    Self-heating. Q1's temperature moves by ΔT = Rth·ΔP, with ΔP the change
    of its DC power plus the power P_rf that it takes from the network at the
    tone (negative, since it delivers power to the load). θf and θb are the
    card's d ln I/dT at fixed voltage (temperature_slope). The DC of Vce
    falls by ΔIc·(R_dc + R_rc + R_re + R_Le), R_dc the whole circuit's DC
    resistance from the supply to the coll pin and R_rc the collector routes,
    which enters ΔP and the swing.
    Because Ib warms with Ic, R_s cancels most of the cooling.

    Weak avalanche at the collector-base junction adds a current Iavl into
    the base from inside the device, which the bias network no longer has to
    supply, Iavl(t) = Ic(t)·avc1·vl·exp(-avc2·vl^(mc - 1)) of the kit's card:
    the base terminal carries Ib - <Iavl> and the collector Ic + <Iavl>.
    Where Vce nears zero the reverse transport current takes the share
    exp(-Vce/VT) of the forward current, as in Ebers and Moll. The swing is
    that of the linear network at the quiet bias, so the model does not clip
    the collector once Q1 saturates.
    """
    device = parameters.device(values)
    card = values["avalanche"]
    junction = values["junction"]
    temp_c = values["corner"]["temp_c"]
    kelvin = temp_c + 273.15
    vt = device.vt
    thermal_vt = vt / junction["nf"]
    ic0, ib0 = device.ic, device.ib
    ie0 = values["operating"]["ie"]
    vce0 = values["operating"]["vce"]
    vbe0 = values["operating"]["vbe"]
    ohms = routes.resistances(values)
    r_base = values["bias"]["r_source"] + routes.side(ohms, routes.BASE_SIDE)
    r_emitter = values["coils"]["r_le"] + routes.side(ohms, routes.EMITTER_SIDE)
    r_collector = values["feed"]["r_dc"] + routes.side(ohms, routes.COLLECTOR_SIDE) + r_emitter

    # card's junction below the knee
    ikf = junction["ikf"]
    w = ic0 / ikf
    r_e = device.r_e - vt / ic0 * w / (1 + w)
    base_ratio = junction["nf"] / junction["nei"]
    vbe_inner = vbe0 - ie0 * r_e - ib0 * device.r_b
    slope_forward = temperature_slope(vbe_inner, thermal_vt, junction["ea"], junction["xis"],
                                      junction["nf"], kelvin)
    slope_base = temperature_slope(vbe_inner, thermal_vt, junction["eaie"], junction["xii"],
                                   junction["nei"], kelvin)

    # swings per volt of EMF at the tone
    circuit, _ = amplifier.build(values, tone, device, terminated=True)
    solution = circuit.solve(circuit.injection("rfin", "0", 1 / Z0))
    junction_swing = circuit.voltage(solution, "bi", "ei")
    collector = circuit.voltage(solution, amplifier.Q1_COLL, amplifier.Q1_EMIT)
    base = circuit.voltage(solution, amplifier.Q1_BASE, amplifier.Q1_EMIT)

    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))
    x = abs(junction_swing) * emf / vt
    x_j = card_amplitude(x, w)
    terminals = (amplifier.Q1_BASE, amplifier.Q1_EMIT, amplifier.Q1_COLL)
    nodes = np.array([circuit.voltage(solution, node) for node in terminals])
    p_rf = absorbed_power(device, 2 * np.pi * tone, emf * nodes)

    phase = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    rotation = np.exp(1j * (phase - np.angle(junction_swing)))
    swing = emf * np.real(collector * rotation)
    vbc = vbe0 + emf * np.real(base * rotation) - vce0 - swing
    forward0 = ic0 * (1 + w)
    shape = np.exp(x_j * np.cos(phase))

    def currents(s, heating, drop):
        vce = vce0 - drop + swing
        transport = knee(forward0 * np.exp(s + slope_forward * heating) * shape, ikf)
        avalanche = np.mean(transport * avalanche_factor(vbc + drop, card, temp_c))
        ic = np.mean(transport * (1 - np.exp(-np.maximum(vce, 0) / thermal_vt))) + avalanche
        ib = ib0 * np.exp(log_i0(x_j * base_ratio) + s * base_ratio + slope_base * heating) - avalanche
        return ic, ib, avalanche

    def balance(s, heating, drop):
        ic, ib, _ = currents(s, heating, drop)
        return s * vt + (ib - ib0) * r_base + (ic + ib - ic0 - ib0) * (r_e + r_emitter)

    s, heating, drop = 0.0, 0.0, 0.0
    for _ in range(50):
        s = brentq(balance, -x_j - 20, 5.0, args=(heating, drop), xtol=1e-14)
        ic, ib, avalanche = currents(s, heating, drop)
        updated_drop = (ic - ic0) * r_collector
        power = (vce0 - updated_drop) * ic - vce0 * ic0 + p_rf
        updated = junction["rth"] * power
        settled = abs(updated - heating) < 1e-7 and abs(updated_drop - drop) < 1e-9
        heating, drop = updated, updated_drop
        if settled:
            break

    ic, ib, avalanche = currents(s, heating, drop)
    vce = vce0 - drop + swing
    gain = amplifier.s_params(values, SPOT, device.at_current(ic))
    return TonePoint(
        power_dbm=power_dbm,
        junction_mv=1e3 * abs(junction_swing) * emf,
        delta=float(np.exp(log_i0(x_j) + s + slope_forward * heating) - 1),
        ic_ma=1e3 * ic,
        ic_shift_pct=100 * (ic - ic0) / ic0,
        ib_shift_pct=100 * (ib - ib0) / ib0,
        avalanche_na=1e9 * avalanche,
        heating_k=heating,
        vce_peak_v=float(vce.max()),
        vce_trough_v=float(vce.min()),
        s21_db=float(amplifier.db(gain[0, 1, 0])),
    )


def sweep(values, powers_dbm):
    return [tone_point(values, power) for power in powers_dbm]
