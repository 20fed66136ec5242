# =============================================================================
# hold.py  Collector current, gain and IIP3 under a TX tone
# =============================================================================

from dataclasses import dataclass

import numpy as np

from model import harmonic, routes, vbic
from model.network import Z0

TONE          = 1.95e9
INBAND        = (2.135e9, 2.145e9)
INBAND_DBM    = -30.0
VCE_LIMIT     = 1.6
TX_HARMONICS  = 5
MAX_RATIO     = 24
CARRIER_SLIP  = 10e6
ENVELOPE      = 8
DC_STEPS      = 40
DC_STEP_V     = 0.02
DC_TOLERANCE  = 1e-8
HEAT_TOLERANCE = 1e-4


def emf(power_dbm):
    """Peak EMF of a 50 Ohm source with this available power."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


def dbm(peak_emf):
    return 10 * np.log10(peak_emf ** 2 / (8 * Z0) / 1e-3)


def commensurate(tone, carrier, slip=CARRIER_SLIP, largest=MAX_RATIO):
    """Smallest p, with q, such that q·tone/p lies within slip of carrier."""
    for p in range(1, largest + 1):
        q = round(carrier * p / tone)
        if abs(q * tone / p - carrier) <= slip:
            return p, q
    raise ValueError(f"no harmonic of {tone / p / 1e6:.4g} MHz within {slip / 1e6:g} MHz of "
                     f"{carrier / 1e9:.4g} GHz for p up to {largest}")


def grid_for(p):
    harmonics = TX_HARMONICS * p
    samples = 2 ** int(np.ceil(np.log2(4 * harmonics + 1)))
    return harmonics, max(samples, 64)


# -----------------------------------------------------------------------------
# Envelope of the two in-band tones
# -----------------------------------------------------------------------------
# The tones A·cos((ws - d)t) + A·cos((ws + d)t) are a carrier at ws whose
# complex amplitude A·cos(phi) runs through phi = d·t. The carrier is solved
# at ENVELOPE midpoints of phi in [0, pi/2]; the others follow by symmetry,
# since the response depends on |A·cos(phi)| alone.

def envelope_phases(count=ENVELOPE):
    return (np.arange(count) + 0.5) * (np.pi / 2) / count


def envelope_output(gains, slopes, moves, phases):
    """The carrier's output over a whole envelope period from its quarter.

    gains are the outputs per unit of A·cos(phi) at the phases of the
    quarter, slopes their derivatives by the DC node voltages, and moves the
    DC node voltages' parts {m: V_m}, which swing by 2·Re{V_m·exp(j·m·phi)}.
    """
    full = np.concatenate([phases, np.pi - phases[::-1], np.pi + phases, 2 * np.pi - phases[::-1]])
    gain = np.concatenate([gains, gains[::-1], gains, gains[::-1]])
    output = gain
    if moves:
        slope = np.concatenate([slopes, slopes[::-1], slopes, slopes[::-1]])
        swing = sum(2 * np.real(np.outer(np.exp(1j * order * full), move)) for order, move in moves.items())
        output = gain + np.sum(slope * swing, axis=1)
    return full, output * np.cos(full)


def tone_components(full, output, orders=(1, -1, 3, -3)):
    """Parts of the output at exp(j·order·phi): the tones at ±1, the IM3 at ±3."""
    return {order: np.mean(output * np.exp(-1j * order * full)) for order in orders}


# -----------------------------------------------------------------------------
# Operating point under the tones
# -----------------------------------------------------------------------------

@dataclass
class TonePoint:
    tx_ghz:        float
    power_dbm:     float
    inband_dbm:    float    # power of each in-band tone, or nan with the TX tone alone
    ic_ma:         float    # mean collector current
    ic_shift_pct:  float
    vce_peak_v:    float
    vce_trough_v:  float
    heating_k:     float    # change of Q1's temperature
    saturation_na: float    # mean forward base-collector current, substrate current included
    avalanche_na:  float
    s21_db:        float    # in-band tone gain, nan with the TX tone alone
    iip3_dbm:      float
    im3_low_dbc:   float
    im3_high_dbc:  float


class Hold:
    """Model of Q1 and its network for the tone points of one parameter file."""

    def __init__(self, values):
        self.values = values
        self.quiet = vbic.quiet_voltages(values)
        self.q1 = values["q1"]
        self.operating = values["operating"]
        self.rth = values["junction"]["rth"]
        device = vbic.junctions(values)
        self.linear = harmonic.linear_parts(values, device)
        self.network = harmonic.Network(values, self.linear)
        self.started = {}

    def device(self, heating):
        return vbic.junctions(self.values, heating)

    # terminal quantities of one state

    def terminals(self, state):
        """Waveforms of Q1's Vbe, Vce (at Q1 and at the pins), Ib and Ic over the period."""
        grid = state.grid
        outputs = state.outputs(0.0, state.voltages, state.drive)
        change = state.voltages[:, grid.centre] - self.quiet
        outputs[:, grid.centre] = state.network.at(0.0).transfer @ change
        voltages = state.voltages.copy()
        voltages[:, grid.centre] = change
        out = np.real(grid.to_time(outputs))
        inner = np.real(grid.to_time(voltages))
        vbe = self.operating["vbe"] + out[harmonic.Q1_BASE] - out[harmonic.Q1_EMIT]
        vce = self.operating["vce"] + out[harmonic.Q1_COLL] - out[harmonic.Q1_EMIT]
        ib = self.q1["ib"] + (out[harmonic.Q1_BASE] - inner[vbic.BI]) / self.linear.r_b
        ic = self.q1["ic"] + (out[harmonic.Q1_COLL] - inner[vbic.CX]) / self.linear.r_cx
        pins = vce + out[harmonic.COLL] - out[harmonic.Q1_COLL] - out[harmonic.EMIT] + out[harmonic.Q1_EMIT]
        pins += self.pin_offset()
        return vbe, vce, pins, ib, ic

    def pin_offset(self):
        """Quiet Vce at the pins less Q1's own, from the DC drops across the routes."""
        ohms = routes.resistances(self.values)
        return (self.q1["ic"] * routes.side(ohms, routes.COLLECTOR_SIDE)
                + self.operating["ie"] * routes.side(ohms, routes.EMITTER_SIDE))

    def schur(self, state, frequency):
        """Response of the device's DC-centred currents to its DC node voltages, through the other sidebands."""
        matrix = state.conversion(frequency)
        centre = np.arange(4) + 4 * state.grid.centre
        rest = np.setdiff1d(np.arange(matrix.shape[0]), centre)
        coupling = np.linalg.solve(matrix[np.ix_(rest, rest)], matrix[np.ix_(rest, centre)])
        return matrix[np.ix_(centre, centre)] - matrix[np.ix_(centre, rest)] @ coupling, coupling, rest

    # one TX level

    def point(self, tx_hz, power_dbm, inband_dbm=INBAND_DBM):
        """Mean collector current, peaks, gain and IM3 under the TX tone and the in-band pair.

        The DC node voltages are held over the envelope of the in-band pair,
        because the bias network at the base filters its 10 MHz beat, and
        set so that the currents averaged over the envelope meet the DC
        network. The heating follows the mean power.
        """
        with_tones = inband_dbm is not None and np.isfinite(inband_dbm)
        carrier = 0.5 * (INBAND[0] + INBAND[1])
        if with_tones:
            p, q = commensurate(tx_hz, carrier) if tx_hz else (None, 1)
            phases = envelope_phases()
            amplitude = emf(inband_dbm)
            carriers = 2 * amplitude * np.cos(phases)
        else:
            p, q, phases, carriers = 1, None, np.array([0.0]), np.array([0.0])
        harmonics, samples = grid_for(p or 1)
        grid = harmonic.Grid(tx_hz / p if tx_hz else carrier, harmonics, samples)
        key = (tx_hz, with_tones)

        def tones(index):
            result = {p: emf(power_dbm)} if tx_hz else {}
            if with_tones:
                result[q] = carriers[index]
            return result

        dc, heating, starts = self.started.get(key, (self.quiet.copy(), 0.0, [None] * len(carriers)))
        device = self.device(heating)
        quiet_currents = self.device(0.0).nodes(self.quiet[:, None])[0][:, 0]
        dc_network = self.network.at(0.0)
        for _ in range(DC_STEPS):
            states = []
            for index in range(len(carriers)):
                state = harmonic.balance(self.network, device, grid, tones(index), starts[index], dc)
                states.append(state)
            starts = [state.voltages for state in states]
            currents = np.mean([grid.to_spectrum(device.nodes(state.waveform)[0])[:, grid.centre]
                                for state in states], axis=0).real
            error = dc_network.y.real @ (dc - self.quiet) + currents - quiet_currents
            slope = np.mean([self.schur(state, 0.0)[0] for state in states], axis=0).real
            change = np.linalg.solve(slope, -error)
            largest = np.max(abs(change))
            if largest > DC_STEP_V:
                change *= DC_STEP_V / largest
            dc = dc + change

            power = np.mean([np.mean(vbe * ib + vce * ic) for vbe, vce, _, ib, ic in map(self.terminals, states)])
            quiet_power = self.operating["vbe"] * self.q1["ib"] + self.operating["vce"] * self.q1["ic"]
            updated = self.rth * (power - quiet_power)
            settled = largest < DC_TOLERANCE and abs(updated - heating) < HEAT_TOLERANCE
            if abs(updated - heating) >= HEAT_TOLERANCE:
                heating = updated
                device = self.device(heating)
            if settled:
                break
        else:
            raise ArithmeticError(f"the DC point did not settle with the TX tone at {tx_hz} Hz, {power_dbm} dBm")
        self.started[key] = (dc, heating, starts)

        # mean and peak figures
        waves = [self.terminals(state) for state in states]
        ic = np.mean([np.mean(wave[4]) for wave in waves])
        pins = np.array([wave[2] for wave in waves])
        branches = [device.branches(state.waveform) for state in states]
        saturation = np.mean([np.mean(b["ibcj"] + b["ibep"] + b["iccp"]) for b in branches])
        avalanche = np.mean([np.mean(b["igc"]) for b in branches])

        s21, iip3, low, high = (np.nan,) * 4
        if with_tones:
            s21, iip3, low, high = self.intermodulation(states, grid, q, carriers, phases, amplitude,
                                                        device)
        return TonePoint(
            tx_ghz=tx_hz / 1e9 if tx_hz else np.nan, power_dbm=power_dbm if tx_hz else np.nan,
            inband_dbm=inband_dbm if with_tones else np.nan,
            ic_ma=1e3 * ic, ic_shift_pct=100 * (ic - self.q1["ic"]) / self.q1["ic"],
            vce_peak_v=float(pins.max()), vce_trough_v=float(pins.min()), heating_k=heating,
            saturation_na=1e9 * saturation, avalanche_na=1e9 * avalanche,
            s21_db=s21, iip3_dbm=iip3, im3_low_dbc=low, im3_high_dbc=high)

    def intermodulation(self, states, grid, q, carriers, phases, amplitude, device):
        """Tone gain and IM3 of the in-band pair from the carrier's response over the envelope.

        At each envelope phase the carrier's output follows at once, and the
        DC node voltages move with the 10 and 20 MHz parts of the rectified
        currents through the network and the device at those frequencies.
        The output's parts at phi and 3·phi are the tones and the IM3.
        """
        beat = INBAND[1] - INBAND[0]
        index = grid.centre + q
        outputs, sensitivities, rectified, slopes = [], [], [], {2: [], 4: []}
        for state, carrier in zip(states, carriers):
            network = state.network.at(q * grid.fundamental)
            out = network.transfer[harmonic.RFOUT] @ state.voltages[:, index] \
                + network.through[harmonic.RFOUT] * carrier / 2
            outputs.append(out / (carrier / 2) * amplitude)
            _, coupling, rest = self.schur(state, 0.0)
            moved = np.zeros((4 * (2 * grid.harmonics + 1), 4), dtype=complex)
            moved[rest] = -coupling
            moved = moved.reshape(2 * grid.harmonics + 1, 4, 4)
            sensitivities.append(network.transfer[harmonic.RFOUT] @ moved[index] / (carrier / 2) * amplitude)
            rectified.append(grid.to_spectrum(device.nodes(state.waveform)[0])[:, grid.centre].real)
            for order in slopes:
                slopes[order].append(self.schur(state, order / 2 * beat)[0])
        outputs = np.array(outputs)
        sensitivities = np.array(sensitivities)
        rectified = np.array(rectified)

        # envelope of the DC node voltages: 2·Re{V_m exp(j·m·phi)}
        moves = {}
        for order in slopes:
            current = (2 / np.pi) * np.mean(rectified * np.cos(order * phases)[:, None], axis=0) * (np.pi / 2)
            moves[order] = -np.linalg.solve(np.mean(slopes[order], axis=0), current)

        full, output = envelope_output(outputs, sensitivities, moves, phases)
        component = {order: value for order, value in tone_components(full, output).items()}
        upper, lower = component[1], component[-1]
        s21 = 20 * np.log10(4 * 0.5 * (abs(upper) + abs(lower)) / amplitude)
        im3_high = 20 * np.log10(abs(component[3]) / abs(upper))
        im3_low = 20 * np.log10(abs(component[-3]) / abs(lower))
        pin = dbm(amplitude)
        iip3 = min(pin - im3_low / 2, pin - im3_high / 2)
        return s21, iip3, im3_low, im3_high


def tone_point(values, power_dbm, tone=TONE):
    """The TX tone alone, for the model bench."""
    return Hold(values).point(tone, power_dbm, inband_dbm=None)
