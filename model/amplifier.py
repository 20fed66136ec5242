# =============================================================================
# amplifier.py  High-gain LNA as a nodal network of its two-ports
# =============================================================================

from collections import namedtuple

import numpy as np

from model import params as parameters
from model import routes
from model.network import Circuit, Z0, series_rc, series_rl, shunt_gc, y_to_s

NODES = ["rfin", "msi_drain", "msi_source", "lna_in", "cin_top", "lb_in",
         "base", "base_hub", "q1_base", "cbe_top", "chk", "bi", "ei",
         "emit", "emit_hub", "q1_emit", "cbe_bottom",
         "coll", "coll_hub", "q1_coll", "cout_bottom", "cfeed", "bypass",
         "lna_out", "mso_source", "mso_drain", "rfout"]

Q1_BASE, Q1_EMIT, Q1_COLL = "q1_base", "q1_emit", "q1_coll"

# Each drawn route between its two nodes. The Pi shunts of Msi and Mso stay
# at the outer nodes, so the switch routes sit in series with the switch.
ROUTE_NODES = {
    "rfin":       ("rfin",        "msi_drain"),
    "lna_in":     ("msi_source",  "lna_in"),
    "lb_in":      ("cin_top",     "lb_in"),
    "base":       ("base",        "base_hub"),
    "base_q1":    ("base_hub",    Q1_BASE),
    "base_cbe":   ("base_hub",    "cbe_top"),
    "emit":       ("emit",        "emit_hub"),
    "emit_q1":    ("emit_hub",    Q1_EMIT),
    "emit_cbe":   ("emit_hub",    "cbe_bottom"),
    "coll":       ("coll",        "coll_hub"),
    "coll_q1":    ("coll_hub",    Q1_COLL),
    "coll_cout":  ("coll_hub",    "cout_bottom"),
    "lna_out":    ("lna_out",     "mso_source"),
    "rfout":      ("mso_drain",   "rfout"),
    "vss_return": ("bypass",      "0"),
}

Branch = namedtuple("Branch", "name a b y")


def bias_impedance(bias, omega, node_load=0.0):
    """R1 with its own capacitance, in series with node B's decoupled resistance."""
    r1 = bias["r_series"] / (1 + 1j * omega * bias["r_series"] * bias["c_series"])
    node = bias["r_node"] / (1 + 1j * omega * bias["r_node"] * (bias["c_node"] + node_load))
    return r1 + node


def passive_branches(values, omega):
    """Every branch outside Q1, each with its own thermal noise."""
    coils, caps, switches, feed = values["coils"], values["capacitors"], values["switches"], values["feed"]
    return [
        # input: Msi's pi with the rfin return, Cin, Lb
        Branch("rfin shunt",     "rfin",        "0",           shunt_gc(omega, switches["g_rfin"], switches["c_rfin"])),
        Branch("Msi",            "msi_drain",   "msi_source",  1 / series_rl(omega, switches["r_si"], switches["l_si"])),
        Branch("lna_in shunt",   "lna_in",      "0",           shunt_gc(omega, switches["g_lna_in"], switches["c_lna_in"])),
        Branch("Cin",            "lna_in",      "cin_top",     1 / series_rc(omega, caps["r_cin"], caps["cin"])),
        Branch("Lb",             "lb_in",       "base",        1 / series_rl(omega, coils["r_lb"], coils["lb"])),

        # base and emitter
        Branch("Lchk",           "base",        "chk",         1 / series_rl(omega, coils["r_lchk"], coils["lchk"])),
        Branch("bias",           "chk",         "0",           1 / bias_impedance(values["bias"], omega,
                                                                                     values.get("loads", {}).get("iref", 0.0))),
        Branch("Cbe",            "cbe_top",     "cbe_bottom",  1 / series_rc(omega, caps["r_cbe"], caps["cbe"])),
        Branch("Le",             "emit",        "0",           1 / series_rl(omega, coils["r_le"], coils["le"])),

        # output: Lc to the bypassed feed, Cout, Mso's pi with the 2 kOhm shunt
        Branch("Lc",             "cfeed",       "coll",        1 / series_rl(omega, coils["r_lc"], coils["lc"])),
        Branch("Rc",             "cfeed",       "0",           1 / feed["r_feed"]),
        Branch("cfeed bypass",   "cfeed",       "bypass",      1 / series_rc(omega, feed["r_bypass"], feed["c_bypass"])),
        Branch("Cout",           "cout_bottom", "lna_out",     1 / series_rc(omega, caps["r_cout"], caps["cout"])),
        Branch("lna_out shunt",  "lna_out",     "0",           shunt_gc(omega, switches["g_lna_out"], switches["c_lna_out"])),
        Branch("Mso",            "mso_source",  "mso_drain",   1 / series_rl(omega, switches["r_so"], switches["l_so"])),
        Branch("rfout shunt",    "rfout",       "0",           shunt_gc(omega, switches["g_rfout"], switches["c_rfout"])),
    ] + route_branches(values) + load_branches(values, omega)


def load_branches(values, omega):
    """Wire loads of the schematic benches; node B's goes with the bias cell's decoupling."""
    branches = []
    for key, farad in values.get("loads", {}).items():
        a, _, b = key.partition(":")
        if a != "iref":
            branches.append(Branch(f"load {key}", a, b or "0", 1j * omega * farad))
    return branches


def route_branches(values):
    ohms = routes.resistances(values)
    return [Branch(f"route {name}", a, b, 1 / ohms[name]) for name, (a, b) in ROUTE_NODES.items()]


def build(values, frequency, device=None, terminated=False):
    """Nodal network at one frequency; terminated adds the 50 Ohm source and load."""
    device = parameters.device(values) if device is None else device
    omega = 2 * np.pi * frequency
    circuit = Circuit(NODES)
    branches = passive_branches(values, omega)
    for branch in branches:
        circuit.admittance(branch.a, branch.b, branch.y)
    device.stamp(circuit, omega, Q1_BASE, Q1_EMIT, Q1_COLL, "bi", "ei")
    if terminated:
        circuit.admittance("rfin", "0", 1 / Z0)
        circuit.admittance("rfout", "0", 1 / Z0)
    return circuit, branches


def s_params(values, frequency, device=None):
    frequency = np.atleast_1d(frequency)
    result = np.empty((len(frequency), 2, 2), dtype=complex)
    for n, f in enumerate(frequency):
        circuit, _ = build(values, f, device)
        result[n] = y_to_s(circuit.port_admittance(["rfin", "rfout"]))
    return result


def db(value):
    return 20 * np.log10(abs(value))
