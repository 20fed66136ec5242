# =============================================================================
# network.py  Nodal analysis and two-port conversions
# =============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
T0        = 290.0
Z0        = 50.0


class Circuit:
    """Nodal admittance matrix at one frequency; node "0" is ground."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.y = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)

    def _pairs(self, a, b):
        return [(self.index[node], sign) for node, sign in ((a, 1), (b, -1)) if node != "0"]

    def admittance(self, a, b, y):
        """Two-terminal branch of admittance y between nodes a and b."""
        for i, si in self._pairs(a, b):
            for j, sj in self._pairs(a, b):
                self.y[i, j] += si * sj * y

    def impedance(self, a, b, z):
        self.admittance(a, b, 1 / z)

    def transconductance(self, out_from, out_to, control_plus, control_minus, g):
        """Current g·v(control) flowing from out_from through the source to out_to."""
        for i, si in self._pairs(out_from, out_to):
            for j, sj in self._pairs(control_plus, control_minus):
                self.y[i, j] += si * sj * g

    def injection(self, a, b, current=1.0):
        """Current vector of a source driving current into a, out of b."""
        vector = np.zeros(len(self.nodes), dtype=complex)
        for i, sign in self._pairs(a, b):
            vector[i] += sign * current
        return vector

    def solve(self, currents):
        return np.linalg.solve(self.y, currents)

    def voltage(self, solution, a, b="0"):
        value = 0j
        for node, sign in ((a, 1), (b, -1)):
            if node != "0":
                value += sign * solution[self.index[node]]
        return value

    def port_admittance(self, ports):
        """Y of the ports (node to ground) with every other node eliminated."""
        keep = [self.index[port] for port in ports]
        rest = [i for i in range(len(self.nodes)) if i not in keep]
        yaa = self.y[np.ix_(keep, keep)]
        if not rest:
            return yaa
        yab = self.y[np.ix_(keep, rest)]
        yba = self.y[np.ix_(rest, keep)]
        ybb = self.y[np.ix_(rest, rest)]
        return yaa - yab @ np.linalg.solve(ybb, yba)


# -----------------------------------------------------------------------------
# Conversions, equal real reference impedances
# -----------------------------------------------------------------------------

def y_to_s(y, z0=Z0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def s_to_y(s, z0=Z0):
    identity = np.eye(s.shape[-1])
    return (identity - s) @ np.linalg.inv(identity + s) / z0


# -----------------------------------------------------------------------------
# Branches
# -----------------------------------------------------------------------------

def series_rl(omega, r, l):
    return r + 1j * omega * l


def series_rc(omega, r, c):
    return r + 1 / (1j * omega * c)


def shunt_gc(omega, g, c):
    return g + 1j * omega * c


def thermal_current_psd(y, temperature):
    """Nyquist: a passive branch of admittance y carries 4kT Re(y) A²/Hz."""
    return 4 * BOLTZMANN * temperature * np.real(y)
