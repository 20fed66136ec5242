# =============================================================================
# noise.py  Noise figure of the LNA model
# =============================================================================

import numpy as np

from model import amplifier
from model import params as parameters
from model.network import BOLTZMANN, CHARGE, T0, Z0, thermal_current_psd


def kelvin(values):
    return values["corner"]["temp_c"] + 273.15


def sources(values, branches, device):
    """Noise current sources as (name, from node, to node, A²/Hz)."""
    temperature = kelvin(values)
    listed = [(branch.name, branch.a, branch.b, thermal_current_psd(branch.y, temperature))
              for branch in branches]
    listed += [
        ("Q1 rb",              "base", "bi",   4 * BOLTZMANN * temperature / device.r_b),
        ("Q1 re",              "ei",   "emit", 4 * BOLTZMANN * temperature / device.r_e),
        ("Q1 base shot",       "bi",   "ei",   2 * CHARGE * device.ib),
        ("Q1 collector shot",  "coll", "ei",   2 * CHARGE * device.ic),
    ]
    return listed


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
