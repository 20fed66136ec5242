# =============================================================================
# hybrid_pi.py  Hybrid-pi of Q1 and its fit to Y-parameters
# =============================================================================

from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import least_squares

from model.network import Circuit


@dataclass(frozen=True)
class HybridPi:
    gm:    float   # S, intrinsic transconductance
    r_pi:  float   # Ohm
    c_pi:  float   # F
    c_mu:  float   # F, internal base to collector
    r_b:   float   # Ohm
    r_b_noise: float   # Ohm, base resistance as its thermal noise shows
    r_e:   float   # Ohm
    r_o:   float   # Ohm
    c_cs:  float   # F, collector to substrate
    r_sub: float   # Ohm, substrate in series with c_cs
    tau_f: float   # s, d(Cpi)/d(gm)
    ic:    float   # A
    ib:    float   # A

    @property
    def beta(self):
        return self.gm * self.r_pi

    @property
    def vt(self):
        """Slope voltage of the junction, Ic/gm."""
        return self.ic / self.gm

    def at_current(self, ic):
        """The same device with gm, 1/r_pi and the diffusion part of Cpi scaled to ic."""
        scale = ic / self.ic
        gm = self.gm * scale
        return replace(self, gm=gm, r_pi=self.r_pi / scale, ib=self.ib * scale, ic=ic,
                       c_pi=self.c_pi + self.tau_f * (gm - self.gm))

    def stamp(self, circuit, omega, base, emitter, collector, inner_base, inner_emitter,
              substrate="0"):
        circuit.admittance(base, inner_base, 1 / self.r_b)
        circuit.admittance(inner_base, inner_emitter, 1 / self.r_pi + 1j * omega * self.c_pi)
        circuit.admittance(inner_base, collector, 1j * omega * self.c_mu)
        circuit.transconductance(collector, inner_emitter, inner_base, inner_emitter, self.gm)
        circuit.admittance(collector, inner_emitter, 1 / self.r_o)
        circuit.admittance(inner_emitter, emitter, 1 / self.r_e)
        circuit.admittance(collector, substrate, 1 / (self.r_sub + 1 / (1j * omega * self.c_cs)))


def common_emitter_y(device, frequency):
    """Y of the device alone, port 1 base, port 2 collector, emitter grounded."""
    result = np.empty((len(frequency), 2, 2), dtype=complex)
    for n, f in enumerate(frequency):
        circuit = Circuit(["b", "c", "bi", "ei"])
        device.stamp(circuit, 2 * np.pi * f, "b", "0", "c", "bi", "ei")
        result[n] = circuit.port_admittance(["b", "c"])
    return result


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

# gm and re are interchangeable in Y at these frequencies, so gm is held at
# Ic/(nf VT) of the junction and re takes up the rest.
FITTED = ("r_pi", "c_pi", "c_mu", "r_b", "r_e", "r_o", "c_cs", "r_sub")


def first_guess(frequency, y, ic, ib, vt):
    omega = 2 * np.pi * frequency[0]
    c_mu = -y[0, 0, 1].imag / omega
    gm = ic / vt
    return HybridPi(gm=gm, r_pi=ic / ib / gm, c_pi=max(y[0, 0, 0].imag / omega - c_mu, 1e-13),
                    c_mu=c_mu, r_b=5.0, r_b_noise=5.0, r_e=1.0, r_o=30e3, c_cs=5e-14, r_sub=300.0, tau_f=0.0, ic=ic, ib=ib)


def fit(frequency, y, ic, ib, vt):
    """Least squares on the four complex Y-parameters, each scaled by its rms.

    vt is the junction's slope voltage nf·kT/q.
    """
    guess = first_guess(frequency, y, ic, ib, vt)
    scale = np.sqrt(np.mean(abs(y) ** 2, axis=0))

    def build(logs):
        return replace(guess, **{name: float(np.exp(value)) for name, value in zip(FITTED, logs)})

    def residual(logs):
        error = (common_emitter_y(build(logs), frequency) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    start = np.log([getattr(guess, name) for name in FITTED])
    result = least_squares(residual, start, method="lm", max_nfev=4000)
    device = build(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return device, rms


def with_tau_f(device, stepped):
    """tau_f from two fits at neighbouring currents."""
    return replace(device, tau_f=(stepped.c_pi - device.c_pi) / (stepped.gm - device.gm))


def as_dict(device):
    return {field.name: getattr(device, field.name) for field in fields(device)}
