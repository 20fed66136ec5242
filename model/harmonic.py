# =============================================================================
# harmonic.py  Q1 under large tones, by harmonic balance
# =============================================================================

from dataclasses import dataclass

import numpy as np

from model import amplifier, routes, vbic
from model.network import Circuit, Z0

OUTPUTS   = ("rfout", "q1_base", "q1_emit", "q1_coll", "coll", "emit")
RFOUT, Q1_BASE, Q1_EMIT, Q1_COLL, COLL, EMIT = range(len(OUTPUTS))
DC_NODES  = ("base", "q1_base", "emit", "q1_emit", "coll", "q1_coll")
NEWTON    = 80
STEP_V    = 0.05
TOLERANCE = 1e-9


# -----------------------------------------------------------------------------
# Linear network around the device nodes
# -----------------------------------------------------------------------------

@dataclass
class Linear:
    """Q1's linear elements around the device nodes."""
    r_b:   float
    c_be:  float   # Cpi less its diffusion part
    c_mu:  float
    r_o:   float
    r_e:   float
    r_cx:  float
    c_cs:  float
    r_sub: float


def linear_parts(values, device):
    """The fitted hybrid-pi less the parts that the junctions carry themselves.

    gm and re cannot be told apart in Y, so re is set so that 1/gm + re is
    the fitted value with the junctions' own transconductance at the quiet
    point.
    """
    q1 = values["q1"]
    probe = vbic.quiet_voltages(values).astype(complex)
    probe[vbic.BI] += 1e-20j
    gm = float(np.imag(device.branches(probe)["itz"]) / 1e-20)
    vt_fit = q1["ic"] / q1["gm"]
    return Linear(r_b=q1["r_b"], c_be=max(q1["c_pi"] - max(q1["tau_f"], 0.0) * q1["gm"], 0.0),
                  c_mu=q1["c_mu"], r_o=q1["r_o"], r_e=q1["r_e"] + vt_fit / q1["ic"] - 1 / gm,
                  r_cx=values["intrinsic"]["r_cx"], c_cs=q1["c_cs"], r_sub=q1["r_sub"])


@dataclass
class Embedding:
    """The network at one frequency seen from the device nodes.

    Device currents i leave the device nodes into Q1's branches, so
    y·v + i = source·emf. The outputs follow from v and the EMF.
    """
    y:        np.ndarray
    source:   np.ndarray
    transfer: np.ndarray
    through:  np.ndarray

    def conjugate(self):
        return Embedding(np.conj(self.y), np.conj(self.source), np.conj(self.transfer),
                         np.conj(self.through))


def reduce(circuit, currents):
    keep = [circuit.index[node] for node in vbic.NODES]
    rest = [i for i in range(len(circuit.nodes)) if i not in keep]
    y = circuit.y
    solved = np.linalg.solve(y[np.ix_(rest, rest)], np.column_stack([y[np.ix_(rest, keep)], currents[rest]]))
    reduced = y[np.ix_(keep, keep)] - y[np.ix_(keep, rest)] @ solved[:, :-1]
    source = currents[keep] - y[np.ix_(keep, rest)] @ solved[:, -1]
    where = [rest.index(circuit.index[node]) for node in OUTPUTS]
    return Embedding(reduced, source, -solved[where, :-1], solved[where, -1])


def rf_embedding(values, frequency, linear):
    """Embedding at a frequency above DC, with the 50 Ohm source and load."""
    omega = 2 * np.pi * frequency
    circuit = Circuit(list(amplifier.NODES) + ["ci", "cx"])
    for branch in amplifier.passive_branches(values, omega):
        circuit.admittance(branch.a, branch.b, branch.y)
    circuit.admittance("rfin", "0", 1 / Z0)
    circuit.admittance("rfout", "0", 1 / Z0)

    # Q1's linear parts
    circuit.admittance(amplifier.Q1_BASE, "bi", 1 / linear.r_b)
    circuit.admittance("bi", "ei", 1j * omega * linear.c_be)
    circuit.admittance("bi", "ci", 1j * omega * linear.c_mu)
    circuit.admittance("ci", "ei", 1 / linear.r_o)
    circuit.admittance("ei", amplifier.Q1_EMIT, 1 / linear.r_e)
    circuit.admittance(amplifier.Q1_COLL, "cx", 1 / linear.r_cx)
    circuit.admittance(amplifier.Q1_COLL, "0", 1 / (linear.r_sub + 1 / (1j * omega * linear.c_cs)))
    return reduce(circuit, circuit.injection("rfin", "0", 1 / Z0))


def dc_embedding(values, linear):
    """DC network for changes from the quiet point: the bias source resistance, feed and Le."""
    ohms = routes.resistances(values)
    circuit = Circuit(list(DC_NODES) + list(vbic.NODES) + ["rfout"])
    circuit.admittance("base", "0", 1 / values["bias"]["r_source"])
    circuit.admittance("emit", "0", 1 / values["coils"]["r_le"])
    circuit.admittance("coll", "0", 1 / values["feed"]["r_dc"])
    for pin, inner, names in (("base", amplifier.Q1_BASE, routes.BASE_SIDE),
                              ("emit", amplifier.Q1_EMIT, routes.EMITTER_SIDE),
                              ("coll", amplifier.Q1_COLL, routes.COLLECTOR_SIDE)):
        circuit.admittance(pin, inner, 1 / routes.side(ohms, names))
    circuit.admittance(amplifier.Q1_BASE, "bi", 1 / linear.r_b)
    circuit.admittance("ci", "ei", 1 / linear.r_o)
    circuit.admittance("ei", amplifier.Q1_EMIT, 1 / linear.r_e)
    circuit.admittance(amplifier.Q1_COLL, "cx", 1 / linear.r_cx)
    circuit.admittance("rfout", "0", 1 / Z0)
    return reduce(circuit, np.zeros(len(circuit.nodes), dtype=complex))


class Network:
    """Embeddings of one parameter file, kept by frequency."""

    def __init__(self, values, linear):
        self.values, self.linear = values, linear
        self.kept = {}

    def at(self, frequency):
        key = round(float(frequency), 1)
        if key not in self.kept:
            if key < 0:
                self.kept[key] = self.at(-frequency).conjugate()
            elif key == 0:
                self.kept[key] = dc_embedding(self.values, self.linear)
            else:
                self.kept[key] = rf_embedding(self.values, frequency, self.linear)
        return self.kept[key]


# -----------------------------------------------------------------------------
# Spectra over one period of the fundamental
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    fundamental: float
    harmonics:   int
    samples:     int

    @property
    def orders(self):
        return np.arange(-self.harmonics, self.harmonics + 1)

    @property
    def centre(self):
        return self.harmonics

    def to_time(self, spectrum):
        """Waveforms from sidebands -K..K on the last axis."""
        full = np.zeros(spectrum.shape[:-1] + (self.samples,), dtype=complex)
        full[..., self.orders % self.samples] = spectrum
        return np.fft.ifft(full, axis=-1) * self.samples

    def to_spectrum(self, waveform):
        return (np.fft.fft(waveform, axis=-1) / self.samples)[..., self.orders % self.samples]


def derivatives(device, v):
    """d(current)/dv and d(charge)/dv of every node pair at each sample, by complex step."""
    count, samples = v.shape
    g = np.empty((count, count, samples))
    c = np.empty((count, count, samples))
    for j in range(count):
        probe = v.astype(complex)
        probe[j] += 1e-20j
        currents, charges = device.nodes(probe)
        g[:, j] = np.imag(currents) * 1e20
        c[:, j] = np.imag(charges) * 1e20
    return g, c


class State:
    """Device node voltages over the fundamental's period, with their conversion matrices."""

    def __init__(self, network, device, grid, voltages, drive=None):
        self.network, self.device, self.grid = network, device, grid
        self.voltages = voltages                      # (4, 2K+1)
        self.drive = np.zeros(voltages.shape[-1], dtype=complex) if drive is None else drive
        self.waveform = np.real(grid.to_time(voltages))
        g, c = derivatives(device, self.waveform)
        self.g = np.fft.fft(g, axis=-1) / grid.samples
        self.c = np.fft.fft(c, axis=-1) / grid.samples

    def sideband_frequencies(self, frequency):
        return frequency + self.grid.orders * self.grid.fundamental

    def conversion(self, frequency):
        """Conversion matrix of the sidebands frequency + k·f0, k = -K..K, rows (k, node)."""
        grid = self.grid
        n = 2 * grid.harmonics + 1
        difference = (grid.orders[:, None] - grid.orders[None, :]) % grid.samples
        omega = 2 * np.pi * self.sideband_frequencies(frequency)
        g = self.g[:, :, difference]                  # (4, 4, n, n)
        c = self.c[:, :, difference]
        blocks = g + 1j * omega[None, None, :, None] * c
        matrix = np.transpose(blocks, (2, 0, 3, 1)).copy()
        for row, f in enumerate(self.sideband_frequencies(frequency)):
            matrix[row, :, row, :] += self.network.at(f).y
        return matrix.reshape(4 * n, 4 * n)

    def outputs(self, frequency, sidebands, emf=None):
        """Outputs (OUTPUTS order) at every sideband, for device node sidebands (4, 2K+1)."""
        columns = []
        for index, f in enumerate(self.sideband_frequencies(frequency)):
            embedding = self.network.at(f)
            value = embedding.transfer @ sidebands[:, index]
            if emf is not None:
                value = value + embedding.through * emf[index]
            columns.append(value)
        return np.stack(columns, axis=-1)


# -----------------------------------------------------------------------------
# Harmonic balance
# -----------------------------------------------------------------------------

def residual(state, drive, quiet, quiet_currents):
    """KCL at the device nodes for every harmonic, the DC row in changes from the quiet point."""
    grid = state.grid
    currents, charges = state.device.nodes(state.waveform)
    current = grid.to_spectrum(currents)
    charge = grid.to_spectrum(charges)
    omega = 2 * np.pi * grid.orders * grid.fundamental
    result = current + 1j * omega * charge
    for index, f in enumerate(state.sideband_frequencies(0.0)):
        embedding = state.network.at(f)
        if index == grid.centre:
            result[:, index] += embedding.y @ (state.voltages[:, index] - quiet) - quiet_currents
        else:
            result[:, index] += embedding.y @ state.voltages[:, index] - embedding.source * drive[index]
    return result


def drive_vector(grid, tones):
    """Source EMF sidebands for tones {harmonic: peak EMF}, each in phase at t = 0."""
    drive = np.zeros(2 * grid.harmonics + 1, dtype=complex)
    for harmonic, emf in tones.items():
        drive[grid.centre + harmonic] += emf / 2
        drive[grid.centre - harmonic] += np.conj(emf) / 2
    return drive


def balance(network, device, grid, tones, start=None, dc=None):
    """Device node voltage sidebands under tones {harmonic: peak EMF}.

    With dc given, the DC node voltages are held there and only the other
    harmonics are solved.
    """
    quiet = vbic.quiet_voltages(network.values)
    quiet_currents = device.nodes(quiet[:, None])[0][:, 0]
    drive = drive_vector(grid, tones)
    n = 2 * grid.harmonics + 1
    voltages = np.zeros((4, n), dtype=complex)
    voltages[:, grid.centre] = quiet
    if start is not None:
        voltages = start.copy()
    if dc is not None:
        voltages[:, grid.centre] = dc
    free = np.ones((n, 4), dtype=bool)
    if dc is not None:
        free[grid.centre] = False
    free = free.reshape(-1)

    for _ in range(NEWTON):
        state = State(network, device, grid, voltages, drive)
        error = residual(state, drive, quiet, quiet_currents).T.reshape(-1)
        matrix = state.conversion(0.0)
        change = np.zeros(4 * n, dtype=complex)
        change[free] = np.linalg.solve(matrix[np.ix_(free, free)], -error[free])
        change = change.reshape(n, 4).T
        change = 0.5 * (change + np.conj(change[:, ::-1]))
        swing = np.max(abs(np.real(grid.to_time(change))))
        if swing > STEP_V:
            change *= STEP_V / swing
        voltages = voltages + change
        if swing < TOLERANCE:
            return State(network, device, grid, voltages, drive)
    raise ArithmeticError(f"harmonic balance did not settle on {grid.fundamental / 1e6:.4g} MHz "
                          f"with tones {tones}")
