# =============================================================================
# vbic.py  Large-signal currents and charges of Q1 from its VBIC card
# =============================================================================

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from model.network import BOLTZMANN, CHARGE

# device nodes: inner base, inner emitter, inner collector, collector behind rcx
NODES = ("bi", "ei", "ci", "cx")
BI, EI, CI, CX = range(4)

# exponent arguments above this continue as a straight line, so that a
# Newton step far from the solution cannot overflow
LIMIT = 60.0


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def limited_exp(argument):
    """exp with a linear continuation above LIMIT, analytic for complex arguments below it."""
    argument = np.asarray(argument)
    over = argument.real > LIMIT
    if not np.any(over):
        return np.exp(argument)
    inside = np.where(over, LIMIT, argument)
    return np.where(over, np.exp(LIMIT) * (1 + argument - LIMIT), np.exp(inside))


# -----------------------------------------------------------------------------
# Temperature mapping of the card
# -----------------------------------------------------------------------------

def saturation_ratio(kelvin, tnom_kelvin, exponent, gap, ideality):
    """I(T)/I(Tnom) of a VBIC saturation current: ((T/Tnom)^x·exp(-gap·(1 - T/Tnom)/VT))^(1/n)."""
    ratio = kelvin / tnom_kelvin
    return (ratio ** exponent * np.exp(-gap * (1 - ratio) / thermal_voltage(kelvin))) ** (1 / ideality)


def junction_potential(p, temp_c, tnom_c, gap):
    """VBIC temperature mapping of a built-in potential (pe with eaie, pc with eaic)."""
    t, tnom = temp_c + 273.15, tnom_c + 273.15
    ratio = t / tnom
    vt = thermal_voltage(t)
    vt_nom = thermal_voltage(tnom)
    psi_io = 2 * vt_nom * np.log(np.exp(0.5 * p / vt_nom) - np.exp(-0.5 * p / vt_nom))
    psi_in = psi_io * ratio - 3 * vt * np.log(ratio) - gap * (ratio - 1)
    return psi_in + 2 * vt * np.log(0.5 * (1 + np.sqrt(1 + 4 * np.exp(-psi_in / vt))))


def depletion_charge(v, p, m, fc):
    """Normalized depletion charge, continued linearly in capacitance above fc·p."""
    v = np.asarray(v)
    edge = fc * p
    below = p * (1 - (1 - np.where(v.real < edge, v, edge) / p) ** (1 - m)) / (1 - m)
    over = v - edge
    above = over * (1 - fc + 0.5 * m * over / p) * (1 - fc) ** (-1 - m)
    return np.where(v.real < edge, below, below + above)


def avalanche_factor(vbc, avc1, avc2, pc, mc):
    """Igc/(Itzf - Itzr - Ibcj) of the card: avc1·vl·exp(-avc2·vl^(mc - 1)), vl the smoothed pc - vbc."""
    vl = 0.5 * (np.sqrt((pc - vbc) ** 2 + 0.01) + (pc - vbc))
    return avc1 * vl * np.exp(-avc2 * vl ** (mc - 1))


def kull(vrci, vbci, vbcx, vt, rci, vo, gamm, hrcf):
    """Current in rci with the card's quasi-saturation (Kull) terms."""
    k_ci = np.sqrt(1 + gamm * limited_exp(vbci / vt))
    k_cx = np.sqrt(1 + gamm * limited_exp(vbcx / vt))
    ohmic = (vrci + vt * (k_ci - k_cx - np.log((k_ci + 1) / (k_cx + 1)))) / rci
    saturated = ohmic * rci / vo / (1 + 0.5 * np.sqrt(vrci * vrci + 0.01) / (vo * hrcf))
    return ohmic / np.sqrt(1 + saturated * saturated)


def epitaxy(card, junction, temp_c, tnom_c):
    """Terms of kull at a device temperature: vt, rci, vo, gamm and hrcf."""
    kelvin, tnom = temp_c + 273.15, tnom_c + 273.15
    vt = thermal_voltage(kelvin)
    gamm = card["gamm"] * (kelvin / tnom) ** junction["xis"] * np.exp(-junction["ea"] * (1 - kelvin / tnom) / vt)
    return vt, card["rci"], card["vo"] * (kelvin / tnom) ** card["xvo"], gamm, card["hrcf"]


def rci_voltage(card, junction, temp_c, tnom_c, current, vbci):
    """Voltage across rci that carries current, at the inner base-collector voltage vbci."""
    terms = epitaxy(card, junction, temp_c, tnom_c)
    return brentq(lambda vrci: kull(vrci, vbci, vbci - vrci, *terms) - current, 0.0, 2.0, xtol=1e-15)


# -----------------------------------------------------------------------------
# Q1 at one temperature
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Junctions:
    """Q1's four devices as one, at one device temperature."""
    vt:     float   # kT/q
    nf:     float
    nr:     float
    is_:    float
    ikf:    float
    ikr:    float
    ver:    float
    pe:     float
    me:     float
    fc:     float
    ibei:   float
    nei:    float
    iben:   float
    nen:    float
    ibci:   float
    nci:    float
    ibcn:   float
    ncn:    float
    ibeip:  float
    ibenp:  float
    isp:    float
    nfp:    float
    avc1:   float
    avc2:   float
    pc:     float
    mc:     float
    rci:    float
    vo:     float
    gamm:   float
    hrcf:   float
    tau_f:  float
    tr:     float

    def forward(self, vbei):
        return self.is_ * (limited_exp(vbei / (self.nf * self.vt)) - 1)

    def normalized_base_charge(self, vbei, vbci):
        """qb of the card with Early's q1 from the emitter depletion charge (vef is left out)."""
        q1 = 1 + depletion_charge(vbei, self.pe, self.me, self.fc) / self.ver
        q2 = self.forward(vbei) / self.ikf + self.is_ * (limited_exp(vbci / (self.nr * self.vt)) - 1) / self.ikr
        return 0.5 * (q1 + np.sqrt(q1 * q1 + 4 * q2))

    def kull(self, vrci, vbci, vbcx):
        return kull(vrci, vbci, vbcx, self.vt, self.rci, self.vo, self.gamm, self.hrcf)

    def branches(self, v):
        """Branch currents and charges at node voltages v (bi, ei, ci, cx first)."""
        vbei, vbci = v[BI] - v[EI], v[BI] - v[CI]
        vbcx, vrci = v[BI] - v[CX], v[CX] - v[CI]
        vt = self.vt
        qb = self.normalized_base_charge(vbei, vbci)
        itzf = self.forward(vbei) / qb
        itzr = self.is_ * (limited_exp(vbci / (self.nr * vt)) - 1) / qb
        ibe = (self.ibei * (limited_exp(vbei / (self.nei * vt)) - 1)
               + self.iben * (limited_exp(vbei / (self.nen * vt)) - 1))
        ibcj = (self.ibci * (limited_exp(vbci / (self.nci * vt)) - 1)
                + self.ibcn * (limited_exp(vbci / (self.ncn * vt)) - 1))
        igc = (itzf - itzr - ibcj) * avalanche_factor(vbci, self.avc1, self.avc2, self.pc, self.mc)
        ibep = (self.ibeip * (limited_exp(vbcx / (self.nci * vt)) - 1)
                + self.ibenp * (limited_exp(vbcx / (self.ncn * vt)) - 1))
        iccp = self.isp * (limited_exp(vbcx / (self.nfp * vt)) - 1)
        return {"itz": itzf - itzr, "itzf": itzf, "itzr": itzr, "ibe": ibe, "ibcj": ibcj, "igc": igc,
                "ibep": ibep, "iccp": iccp, "irci": self.kull(vrci, vbci, vbcx),
                "qbe": self.tau_f * itzf, "qbc": self.tr * itzr}

    def nodes(self, v):
        """Currents and charges leaving each device node into Q1's branches."""
        b = self.branches(v)
        ibc = b["ibcj"] - b["igc"]
        currents = np.stack([b["ibe"] + ibc + b["ibep"] + b["iccp"],
                             -b["ibe"] - b["itz"],
                             b["itz"] - ibc - b["irci"],
                             b["irci"] - b["ibep"]])
        zero = np.zeros_like(b["qbe"])
        charges = np.stack([b["qbe"] + b["qbc"], -b["qbe"], -b["qbc"], zero])
        return currents, charges

    def terminal_currents(self, v):
        """Base and collector currents of the junction branches, the linear parts aside."""
        b = self.branches(v)
        base = b["ibe"] + b["ibcj"] - b["igc"] + b["ibep"] + b["iccp"]
        return base, b["itz"] - b["ibcj"] + b["igc"] - b["ibep"]


# -----------------------------------------------------------------------------
# Card and quiet point
# -----------------------------------------------------------------------------

def quiet_voltages(values):
    """Node voltages of bi, ei, ci, cx at the quiet point, the inner emitter at 0."""
    intrinsic = values["intrinsic"]
    ci = intrinsic["vbei"] - intrinsic["vbci"]
    return np.array([intrinsic["vbei"], 0.0, ci, ci + intrinsic["vrci"]])


def junctions(values, heating=0.0):
    """Q1 at the quiet device temperature plus heating kelvin.

    The card's temperature mapping sets every saturation current at the
    device temperature. is and ibei carry the process corner, so they are set
    at the quiet point so that the branches give Q1's simulated Ic and Ib at
    the simulated inner voltages, and follow the card's mapping from there.
    """
    card, junction, avalanche = values["card"], values["junction"], values["avalanche"]
    intrinsic, q1 = values["intrinsic"], values["q1"]
    tnom_c = avalanche["tnom"]
    tnom = tnom_c + 273.15
    quiet_c = values["corner"]["temp_c"] + intrinsic["rise_k"]
    temp_c = quiet_c + heating
    kelvin = temp_c + 273.15
    ratio = lambda exponent, gap, ideality: saturation_ratio(kelvin, tnom, exponent, gap, ideality)
    change = kelvin - tnom
    nf, nei, nci, ncn, nfp = junction["nf"], junction["nei"], card["nci"], card["ncn"], card["nfp"]
    _, rci, vo, gamm, hrcf = epitaxy(card, junction, temp_c, tnom_c)
    device = Junctions(
        vt=thermal_voltage(kelvin),
        nf=nf * (1 + change * card["tnf"]),
        nr=card["nr"] * (1 + change * card["tnf"]),
        is_=1.0, ikf=junction["ikf"], ikr=card["ikr"], ver=card["ver"],
        pe=junction_potential(card["pe"], temp_c, tnom_c, junction["eaie"]), me=card["me"], fc=card["fc"],
        ibei=1.0, nei=nei,
        iben=card["iben"] * ratio(card["xin"], card["eane"], card["nen"]), nen=card["nen"],
        ibci=card["ibci"] * ratio(junction["xii"], avalanche["eaic"], nci), nci=nci,
        ibcn=card["ibcn"] * ratio(card["xin"], card["eanc"], ncn), ncn=ncn,
        ibeip=card["ibeip"] * ratio(junction["xii"], avalanche["eaic"], nci),
        ibenp=card["ibenp"] * ratio(card["xin"], card["eanc"], ncn),
        isp=card["isp"] * ratio(junction["xis"], card["eap"], nfp), nfp=nfp,
        avc1=avalanche["avc1"], avc2=avalanche["avc2"] * (1 + avalanche["tavc"] * change),
        pc=junction_potential(avalanche["pc"], temp_c, tnom_c, avalanche["eaic"]), mc=avalanche["mc"],
        rci=rci, vo=vo, gamm=gamm, hrcf=hrcf, tau_f=max(q1["tau_f"], 0.0), tr=card["tr"])

    # is and ibei from the quiet point, at the quiet temperature
    if heating == 0.0:
        return junctions_at_quiet(device, quiet_voltages(values), q1["ic"], q1["ib"])
    at_quiet = junctions(values)
    quiet_kelvin = quiet_c + 273.15
    shift = lambda exponent, gap, ideality: (saturation_ratio(kelvin, tnom, exponent, gap, ideality)
                                            / saturation_ratio(quiet_kelvin, tnom, exponent, gap, ideality))
    return replace(device, is_=at_quiet.is_ * shift(junction["xis"], junction["ea"], nf),
                   ibei=at_quiet.ibei * shift(junction["xii"], junction["eaie"], nei))


def junctions_at_quiet(device, quiet, ic, ib):
    """is and ibei such that the branches carry Ic and Ib at the quiet inner voltages."""
    estimate = ic / np.exp((quiet[BI] - quiet[EI]) / (device.nf * device.vt))

    def collector(log_ratio):
        _, terminal = replace(device, is_=estimate * np.exp(log_ratio)).terminal_currents(quiet)
        return terminal - ic

    is_ = estimate * np.exp(brentq(collector, -3.0, 3.0, xtol=1e-13))
    device = replace(device, is_=is_, ibei=0.0)
    base, _ = device.terminal_currents(quiet)
    ibei = (ib - base) / (limited_exp((quiet[BI] - quiet[EI]) / (device.nei * device.vt)) - 1)
    return replace(device, ibei=float(ibei))
