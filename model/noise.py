# =============================================================================
# noise.py  Noise figure of the LNA model
# =============================================================================

import numpy as np

from model import amplifier
from model import params as parameters
from model.network import BOLTZMANN, CHARGE, T0, Z0, Circuit, thermal_current_psd


def kelvin(values):
    return values["corner"]["temp_c"] + 273.15


def device_sources(device, temperature, base=amplifier.Q1_BASE, collector=amplifier.Q1_COLL,
                   emitter=amplifier.Q1_EMIT):
    """Q1's own sources. rb's is the voltage 4kT·r_b_noise in series with r_b, as a current across it."""
    return [
        ("Q1 rb",              base,      "bi",    4 * BOLTZMANN * temperature * device.r_b_noise / device.r_b ** 2),
        ("Q1 re",              "ei",      emitter, 4 * BOLTZMANN * temperature / device.r_e),
        ("Q1 base shot",       "bi",      "ei",    2 * CHARGE * device.ib),
        ("Q1 collector shot",  collector, "ei",    2 * CHARGE * device.ic),
    ]


def sources(values, branches, device):
    """Noise current sources as (name, from node, to node, A²/Hz)."""
    temperature = kelvin(values)
    listed = [(branch.name, branch.a, branch.b, thermal_current_psd(branch.y, temperature))
              for branch in branches]
    return listed + device_sources(device, temperature)


def contributions(values, frequency, device=None):
    """Shares of F - 1 at one frequency, by source, against a 50 Ohm source at 290 K."""
    device = parameters.device(values) if device is None else device
    circuit, branches = amplifier.build(values, frequency, device, terminated=True)
    transfer = np.linalg.inv(circuit.y)[circuit.index["rfout"]]

    def output(a, b, psd):
        return psd * abs(transfer @ circuit.injection(a, b)) ** 2

    source = output("rfin", "0", 4 * BOLTZMANN * T0 / Z0)
    return {name: output(a, b, psd) / source for name, a, b, psd in sources(values, branches, device)}


def noise_figure_db(values, frequency, device=None):
    frequency = np.atleast_1d(frequency)
    factor = [1 + sum(contributions(values, f, device).values()) for f in frequency]
    return 10 * np.log10(factor)


def device_noise_factor(device, frequency, temperature):
    """F of Q1 alone, emitter grounded, between 50 Ohm terminations."""
    circuit = Circuit(["b", "c", "bi", "ei"])
    device.stamp(circuit, 2 * np.pi * frequency, "b", "0", "c", "bi", "ei")
    circuit.admittance("b", "0", 1 / Z0)
    circuit.admittance("c", "0", 1 / Z0)
    transfer = np.linalg.inv(circuit.y)[circuit.index["c"]]

    def output(a, b, psd):
        return psd * abs(transfer @ circuit.injection(a, b)) ** 2

    source = output("b", "0", 4 * BOLTZMANN * T0 / Z0)
    listed = device_sources(device, temperature, base="b", collector="c", emitter="0")
    return 1 + sum(output(a, b, psd) for _, a, b, psd in listed) / source
