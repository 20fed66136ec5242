# =============================================================================
# distortion.py  Two-tone IM3 of the degenerated exponential junction
# =============================================================================
# Volterra series by the method of nonlinear currents. The junction's
# transport current is ic = Is exp(v/VT) at the inner base-emitter voltage v,
# expanded as g1 v + g2 v² + g3 v³ with g1 = gm, g2 = gm/(2 VT) and
# g3 = gm/(6 VT²). The base draws ic/β + tau_f dic/dt, so every nonlinear
# current enters the network at the collector source and at the inner base
# together. The base sees the whole linear network at each mixing frequency,
# the bias network through Lchk included: at the difference frequency
# (10 MHz for the two tones) and at twice a tone.

import numpy as np

from model import amplifier
from model import params as parameters
from model.network import Z0


def responses(values, frequency, device):
    """Junction and output voltages per volt of source EMF and per ampere of nonlinear current.

    Frequency may be negative; the network is real, so its response there is
    the conjugate of the response at the positive frequency.
    """
    circuit, _ = amplifier.build(values, abs(frequency), device, terminated=True)
    impedance = np.linalg.inv(circuit.y)
    omega = 2 * np.pi * abs(frequency)

    source = circuit.injection("rfin", "0", 1 / Z0)
    nonlinear = (circuit.injection("ei", amplifier.Q1_COLL)
                 + circuit.injection("ei", "bi", 1 / device.beta + 1j * omega * device.tau_f))

    def pick(solution):
        return (circuit.voltage(solution, "bi", "ei"), circuit.voltage(solution, "rfout"))

    linear = pick(impedance @ source)
    injected = pick(impedance @ nonlinear)
    if frequency < 0:
        linear = tuple(np.conj(value) for value in linear)
        injected = tuple(np.conj(value) for value in injected)
    return linear, injected


def junction_coefficients(device):
    vt = device.vt
    return device.gm / (2 * vt), device.gm / (6 * vt ** 2)


def third_order(h1_a, h1_b, t_sum, t_diff, g2, g3):
    """Nonlinear current at 2 fa - fb per volt³ of EMF.

    h1_a, h1_b are the junction voltages per volt of EMF at fa and -fb, and
    t_sum, t_diff the junction voltages per ampere of nonlinear current at
    2 fa and fa - fb. The second-order voltages are H2 = T·g2·H1·H1, and the
    third-order current is g3 v³ + 2 g2 v1 v2, symmetrised over the three
    tones (fa, fa, -fb).
    """
    h2_sum = t_sum * g2 * h1_a * h1_a
    h2_diff = t_diff * g2 * h1_a * h1_b
    return g3 * h1_a * h1_a * h1_b + (2 * g2 / 3) * (2 * h1_a * h2_diff + h1_b * h2_sum)


def im3_kernel(values, f1, f2, device=None):
    """Output per volt³ of EMF at 2 f1 - f2, and the fundamental per volt at f1."""
    device = parameters.device(values) if device is None else device
    g2, g3 = junction_coefficients(device)

    (h1_a, out_a), _ = responses(values, f1, device)
    (h1_b, _), _ = responses(values, -f2, device)
    _, (t_sum, _) = responses(values, 2 * f1, device)
    _, (t_diff, _) = responses(values, f1 - f2, device)
    _, (_, out_im3) = responses(values, 2 * f1 - f2, device)
    return out_im3 * third_order(h1_a, h1_b, t_sum, t_diff, g2, g3), out_a


def intercept_dbm(h1, h3):
    """IM3 at the output is (3/4)|H3| A³ and the fundamental |H1| A for two
    tones of EMF A each; they meet at A² = (4/3)|H1|/|H3|, and the available
    power of one tone is A²/(8 Z0)."""
    emf_squared = 4 / 3 * abs(h1) / abs(h3)
    return 10 * np.log10(emf_squared / (8 * Z0) / 1e-3)


def iip3_dbm(values, f1=2.135e9, f2=2.145e9, device=None):
    """Input intercept, the worse of the two IM3 sides."""
    lower = intercept_dbm(*reversed(im3_kernel(values, f1, f2, device)))
    upper = intercept_dbm(*reversed(im3_kernel(values, f2, f1, device)))
    return min(lower, upper)
