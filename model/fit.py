# =============================================================================
# fit.py  Model parameters from the model bench's block simulations
# =============================================================================

import argparse
import ast
import operator
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import noise as measured_noise
from measure import sweep
from measure.wrdata import MeasureError, read
from model import hybrid_pi, noise, params, routes, vbic
from model.network import BOLTZMANN, CHARGE, s_to_y
from model.spice import read_printed

SPOT = 2.14e9
CARD = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
AVALANCHE = ("avc1", "avc2", "pc", "mc", "tavc", "tnom", "eaic", "nf")
JUNCTION  = ("nei", "xis", "xii", "ea", "eaie")
SCALED    = ("ikf", "rth")

# further card values of the large-signal junctions: currents add over Q1's
# devices, rci divides, the rest hold for each device
CURRENTS  = ("ikr", "iben", "ibci", "ibcn", "ibeip", "ibenp", "isp")
DIVIDED   = ("rci",)
PLAIN     = ("nr", "nen", "nci", "ncn", "nfp", "vo", "gamm", "hrcf", "tr", "pe", "me", "fc", "ver",
             "tnf", "xin", "xvo", "eane", "eanc", "eap")

# The card leaves eap, the gap of the substrate transport current, at
# ngspice's VBIC default.
CARD_DEFAULTS = {"eap": "1.12"}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def two_port_y(path, columns=4, pair=0):
    """Y of one two-port from a wrdata file of S vectors (50 Ohm ports)."""
    frequency, vectors = read(path, ["complex"] * columns, min_points=1)
    s11, s21, s12, s22 = vectors[4 * pair:4 * pair + 4]
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    return frequency, np.array([s_to_y(matrix) for matrix in s])


def port_impedances(path, count):
    """Impedance of each one-port driven by a 1 V AC source, Z = -1/i(source)."""
    frequency, currents = read(path, ["complex"] * count, min_points=1)
    return frequency[0], [-1 / current[0] for current in currents]


def card_expression(text, names):
    """Value of a card expression such as '0.009*(Nx*0.25)' with the instance's parameters."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ValueError(text)
    return float(value(ast.parse(text.strip("'\""), mode="eval").body))


def card_parameters(pdk_root):
    """Avalanche and junction values of npn13G2's VBIC card, as the kit gives them.

    ikf and rth scale with Nx, so they are kept as expressions.
    """
    path = Path(pdk_root) / CARD
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    start = text.find(".subckt npn13G2 ")
    model = text.find(".model npn13G2_NX_vbic", start)
    if start < 0 or model < 0:
        raise MeasureError(f"{path}: no VBIC card of npn13G2")
    values = dict(CARD_DEFAULTS)
    for line in text[model:].splitlines()[1:]:
        if not line.startswith("+"):
            break
        match = re.match(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in SCALED + CURRENTS + DIVIDED + PLAIN:
            values[match[1].lower()] = match[2]
        elif match and match[1].lower() in AVALANCHE + JUNCTION:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]} is not a plain number")
    missing = [name for name in AVALANCHE + JUNCTION + SCALED + CURRENTS + DIVIDED + PLAIN
               if name not in values]
    if missing:
        raise MeasureError(f"{path}: the npn13G2 card gives no {', '.join(missing)}")
    return values


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

def slope_voltage(temp_c, nf):
    return nf * BOLTZMANN * (temp_c + 273.15) / CHARGE


def fit_q1(run, temp_c, nf):
    vt = slope_voltage(temp_c, nf)
    fits = []
    for name in ("q1", "q1_step"):
        op = read_printed(run / f"{name}_op.txt")
        frequency, y = two_port_y(run / f"{name}.txt")
        device, rms = hybrid_pi.fit(frequency, y, op["ic"], op["ib"], vt)
        fits.append((device, rms))
    (device, rms), (stepped, _) = fits
    device = hybrid_pi.with_tau_f(device, stepped)
    return base_noise(run, device, temp_c), rms


def base_noise(run, device, temp_c):
    """r_b_noise that gives Q1's own simulated noise factor at 2.14 GHz.

    F is linear in r_b_noise, so two evaluations of the model give it.
    """
    frequency, (inoise,) = read(run / "q1_noise.txt", ["real"], min_points=3)
    simulated = 10 ** (measured_noise.noise_figure_db(sweep.spot(frequency, inoise, SPOT), 50.0) / 10)
    kelvin = temp_c + 273.15
    without = noise.device_noise_factor(replace(device, r_b_noise=0.0), SPOT, kelvin)
    per_ohm = noise.device_noise_factor(replace(device, r_b_noise=1.0), SPOT, kelvin) - without
    r_b_noise = (simulated - without) / per_ohm
    if r_b_noise <= 0:
        raise MeasureError(f"Q1's simulated noise factor {simulated:.3f} is below its shot and "
                           f"re noise alone ({without:.3f})")
    return replace(device, r_b_noise=r_b_noise)


def fit_bias(run):
    """R1 with its own capacitance, in series with node B's resistance and decoupling, seen from chk."""
    frequency, (current,) = read(run / "bias.txt", ["complex"], min_points=5)
    inside = frequency <= 5e9
    frequency, impedance = frequency[inside], -1 / current[inside]
    omega = 2 * np.pi * frequency

    def model(logs):
        r_series, c_series, r_node, c_node = np.exp(logs)
        return (r_series / (1 + 1j * omega * r_series * c_series)
                + r_node / (1 + 1j * omega * r_node * c_node))

    def residual(logs):
        error = (model(logs) - impedance) / abs(impedance)
        return np.concatenate([error.real, error.imag])

    # R1 from the lowest frequency and the bypass across it near 1 pF, so
    # that the fit does not trade R1's pole for node B's
    start = np.log([impedance[0].real, 1e-12, 200.0, 20e-12])
    r_series, c_series, r_node, c_node = np.exp(least_squares(residual, start, method="lm").x)
    return {"r_series": r_series, "c_series": c_series, "r_node": r_node, "c_node": c_node}


def injection(run):
    """Source resistance at the base and Ic1 against a DC current into the base."""
    injected, (collector, choke, base) = read(run / "inject.txt", ["real"] * 3, min_points=3)
    r_source = -np.polyfit(choke, base, 1)[0]
    per_injected = np.polyfit(injected, collector, 1)[0]
    return {"r_source": r_source, "ic_per_injected": per_injected}


def passives(run):
    frequency, (lb, le, lc, lchk, cin, cout, cbe, feed) = port_impedances(run / "passives.txt", 8)
    low, (*_, feed_low) = port_impedances(run / "passives_low.txt", 8)
    omega, omega_low = 2 * np.pi * frequency, 2 * np.pi * low

    coils = {}
    for name, z in (("lb", lb), ("le", le), ("lc", lc), ("lchk", lchk)):
        coils[name], coils[f"r_{name}"] = z.imag / omega, z.real
    capacitors = {}
    for name, z in (("cin", cin), ("cout", cout), ("cbe", cbe)):
        capacitors[name], capacitors[f"r_{name}"] = -1 / (omega * z.imag), z.real

    # Rc in parallel with the bypass: Rc and C from 1 MHz, the ESR at 2.14 GHz
    r_feed = 1 / (1 / feed_low).real
    bypass = 1 / (1 / feed - 1 / r_feed)
    return coils, capacitors, {"r_feed": r_feed, "c_bypass": (1 / feed_low).imag / omega_low,
                               "r_bypass": bypass.real}


def switches(run):
    """Pi of each series switch at 2.14 GHz, with the pin's shunts."""
    result = {}
    for pair, (series, outer, inner) in enumerate((("si", "rfin", "lna_in"), ("so", "rfout", "lna_out"))):
        frequency, y = two_port_y(run / "attenuator.txt", columns=8, pair=pair)
        y = y[0]
        omega = 2 * np.pi * frequency[0]
        # the Mso pair is ordered lna_out, rfout
        y_outer, y_inner = (y[0, 0], y[1, 1]) if series == "si" else (y[1, 1], y[0, 0])
        z_series = -1 / y[0, 1]
        result[f"r_{series}"] = z_series.real
        result[f"l_{series}"] = z_series.imag / omega
        for node, shunt in ((outer, y_outer + y[0, 1]), (inner, y_inner + y[0, 1])):
            result[f"g_{node}"] = shunt.real
            result[f"c_{node}"] = shunt.imag / omega
    return result


def q1_instances(run):
    """Emitter count Nx and number of Q1's npn13G2 lines in the bench's q1.sp."""
    text = (run / "q1.sp").read_text()
    sizes = re.findall(r"^x\S*\s.*npn13G2\s+Nx=(\d+)", text, flags=re.M | re.I)
    if not sizes or len(set(sizes)) != 1:
        raise MeasureError(f"{run / 'q1.sp'}: Q1 is not a set of npn13G2 lines of one Nx")
    return int(sizes[0]), len(sizes)


def junction(card, run):
    """Card values of Q1's junction; ikf of all its devices, rth of one device over their number."""
    nx, count = q1_instances(run)
    names = {"Nx": nx, "selft": 1}
    try:
        ikf, rth = (card_expression(card[name], names) for name in SCALED)
    except (SyntaxError, ValueError, ZeroDivisionError) as error:
        raise MeasureError(f"the npn13G2 card's ikf or rth is not a plain expression ({error})")
    return {"nf": card["nf"], **{name: card[name] for name in JUNCTION},
            "ikf": ikf * count, "rth": rth / count}


def large_signal(card, run):
    """Card values of the large-signal junctions for Q1's devices together."""
    nx, count = q1_instances(run)
    names = {"Nx": nx, "selft": 1}
    result = {}
    for group, scale in ((CURRENTS, count), (DIVIDED, 1 / count), (PLAIN, 1)):
        for name in group:
            try:
                result[name] = card_expression(card[name], names) * scale
            except (SyntaxError, ValueError, ZeroDivisionError) as error:
                raise MeasureError(f"the npn13G2 card's {name} is not a plain expression ({error})")
    return result


def intrinsic(run, card, junction_values, temp_c, tnom_c):
    """Q1's inner junction voltages, temperature rise and rcx from Q1's own operating point.

    The first device's inner node ci and its rise stand for all four. The
    drop from the collector to ci is rcx·Ic plus the drop across rci.
    """
    op = read_printed(run / "q1_op.txt")
    missing = [name for name in ("ic", "vce", "vbei", "vbci", "vci", "rise") if name not in op]
    if missing:
        raise MeasureError(f"{run / 'q1_op.txt'}: no value for {', '.join(missing)}")
    vrci = vbic.rci_voltage(card, junction_values, temp_c + op["rise"], tnom_c, op["ic"], op["vbci"])
    return {"vbei": op["vbei"], "vbci": op["vbci"], "vrci": vrci, "rise_k": op["rise"],
            "r_cx": (op["vce"] - op["vci"] - vrci) / op["ic"]}


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def wire_loads(path):
    """Capacitors of a schematic bench's wire-load file, keyed by the model's nodes (a or a:b)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    loads = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("c") or len(words) != 4:
            raise MeasureError(f"{path}: '{line.strip()}' is not a capacitor between two nodes")
        a, b = (re.sub(r"^xdut\.(xcore\.)?", "", word) for word in words[1:3])
        key = a if b == "0" else f"{a}:{b}"
        loads[key] = loads.get(key, 0.0) + spice_number(words[3])
    return params.check_loads(loads, str(path))


def parameters(run, temp_c, pdk_root, routes_path, loads_path=None):
    run = Path(run)
    card = card_parameters(pdk_root)
    drawn = routes.load(routes_path)
    op = read_printed(run / "op.txt")
    vbe, vce = routes.q1_bias(op["vbe"], op["vce"], op["ib1"], op["ic1"], op["ie1"],
                              routes.at_temperature(drawn, temp_c))
    device, rms = fit_q1(run, temp_c, card["nf"])
    coils, capacitors, feed = passives(run)
    values = {
        "corner":     {"temp_c": temp_c},
        "q1":         hybrid_pi.as_dict(device),
        "operating":  {"vbe": vbe, "vce": vce, "ie": op["ie1"]},
        "bias":       {**fit_bias(run), **injection(run)},
        "coils":      coils,
        "capacitors": capacitors,
        "feed":       {**feed, "r_dc": op["vfeed"] / op["ic1"]},
        "switches":   switches(run),
        "avalanche":  {name: card[name] for name in params.SCHEMA["avalanche"]},
        "junction":   junction(card, run),
        "card":       large_signal(card, run),
        "routes":     drawn,
    }
    values["intrinsic"] = intrinsic(run, values["card"], values["junction"], temp_c, card["tnom"])
    if loads_path:
        values["loads"] = wire_loads(loads_path)
    return values, rms


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.fit",
                                     description="Write the model's parameter file from the block simulations in RUN.")
    parser.add_argument("run")
    parser.add_argument("--temp", type=float, required=True, help="corner temperature in C")
    parser.add_argument("--routes", required=True, help="routes file of the drawn core")
    parser.add_argument("--loads", help="wire loads of the schematic benches, for a run on the schematic core")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise MeasureError("PDK_ROOT is not set")
        values, rms = parameters(args.run, args.temp, pdk_root, args.routes, args.loads)
        if rms > 0.05:
            raise MeasureError(f"hybrid-pi fit of Q1 leaves {rms:.3f} rms of the Y-parameters")
        params.dump(values, args.out)
    except (MeasureError, params.ModelError) as error:
        print(f"model.fit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
