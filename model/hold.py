# =============================================================================
# hold.py  Collector current and gain under a TX leakage tone
# =============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0e

from model import amplifier, distortion
from model import params as parameters
from model.network import BOLTZMANN, CHARGE, Z0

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
# Operating point under the tone
# -----------------------------------------------------------------------------

@dataclass
class TonePoint:
    power_dbm:     float
    junction_mv:   float   # junction amplitude
    delta:         float   # rise of the forward transport current
    ic_ma:         float   # mean collector current
    ic_shift_pct:  float
    avalanche_na:  float   # mean avalanche current into the base
    vce_peak_v:    float
    vce_trough_v:  float
    s21_db:        float   # small-signal gain at 2.14 GHz at the shifted current


def tone_point(values, power_dbm, tone=TONE):
    """Collector current and gain under a tone of available power power_dbm.

    Under a pure voltage drive the junction current averages I0(x) times its
    quiet value, x the junction amplitude over VT. The rise lowers the DC Vbe
    by the extra base current through the source resistance R_s at the base
    and the extra emitter current through re and Le, so with δ the rise of
    the forward transport current

        1 + δ = I0(x) · exp(-(δ·Ib·R_s + δ·Ie·(re + R_Le)) / VT)
        ln(1 + δ) + k·δ = ln I0(x),  k = [Ib·R_s + Ie·(re + R_Le)] / VT.

    Weak avalanche at the collector-base junction adds a current Iavl into
    the base from inside the device, which the bias network no longer has to
    supply, so the Vbe drop falls by <Iavl>·R_s:

        ln(1 + δ) + k·δ = ln I0(x) + <Iavl>·R_s / VT,

    with Iavl(t) = Ic(t)·avc1·vl·exp(-avc2·vl^(mc - 1)) of the kit's card
    and <> the mean over one cycle of the tone. The collector swings against
    the junction with the phase of the linear network, and where Vce nears
    zero the reverse transport current If·exp(-Vce/VT) of Ebers and Moll
    takes its share of the forward current, so the collector's mean is

        Ic = <If(t)·(1 - exp(-Vce(t)/VT))> + <Iavl>,
        If(t) = Ic0·(1 + δ)·exp(x·cos ωt) / I0(x).

    The swing is that of the linear network at the quiet bias, so the model
    does not clip the collector once Q1 saturates.
    """
    device = parameters.device(values)
    card = values["avalanche"]
    temp_c = values["corner"]["temp_c"]
    vt = device.vt
    ic0, ib0 = device.ic, device.ib
    ie0 = values["operating"]["ie"]
    vce0 = values["operating"]["vce"]
    vbe0 = values["operating"]["vbe"]
    r_source = values["bias"]["r_source"]
    k = (ib0 * r_source + ie0 * (device.r_e + values["coils"]["r_le"])) / vt

    # swings per volt of EMF at the tone
    circuit, _ = amplifier.build(values, tone, device, terminated=True)
    solution = circuit.solve(circuit.injection("rfin", "0", 1 / Z0))
    junction = circuit.voltage(solution, "bi", "ei")
    collector = circuit.voltage(solution, "coll", "emit")
    base = circuit.voltage(solution, "base", "emit")

    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))
    x = abs(junction) * emf / vt
    phase = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    rotation = np.exp(1j * (phase - np.angle(junction)))
    vce = vce0 + emf * np.real(collector * rotation)
    vbc = vbe0 + emf * np.real(base * rotation) - vce
    shape = np.exp(x * np.cos(phase) - x) / i0e(x)      # exp(x cos) / I0(x)
    avalanche = avalanche_factor(vbc, card, temp_c)

    def mean_avalanche(delta):
        return np.mean(ic0 * (1 + delta) * shape * avalanche)

    delta = 0.0
    for _ in range(50):
        updated = hold_shift(x, k, mean_avalanche(delta) * r_source / vt)
        if abs(updated - delta) < 1e-9:
            break
        delta = updated
    delta = updated

    forward = ic0 * (1 + delta) * shape
    ic = np.mean(forward * (1 - np.exp(-np.maximum(vce, 0) / vt))) + mean_avalanche(delta)
    s = amplifier.s_params(values, SPOT, device.at_current(ic))
    return TonePoint(
        power_dbm=power_dbm,
        junction_mv=1e3 * abs(junction) * emf,
        delta=delta,
        ic_ma=1e3 * ic,
        ic_shift_pct=100 * (ic - ic0) / ic0,
        avalanche_na=1e9 * mean_avalanche(delta),
        vce_peak_v=float(vce.max()),
        vce_trough_v=float(vce.min()),
        s21_db=float(amplifier.db(s[0, 1, 0])),
    )


def sweep(values, powers_dbm):
    return [tone_point(values, power) for power in powers_dbm]
