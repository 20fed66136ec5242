# =============================================================================
# params.py  Parameter file of the model, one per corner
# =============================================================================

import math
import tomllib
from pathlib import Path

from model.hybrid_pi import HybridPi


class ModelError(Exception):
    """The model cannot be evaluated from its inputs."""


# Every section and key the model reads, with the sign it must have.
# "any" allows zero and negative values (lumped reactances fitted at 2.14 GHz).
SCHEMA = {
    "corner":     {"temp_c": "any"},
    "q1":         {name: "positive" for name in HybridPi.__dataclass_fields__},
    "operating":  {"vbe": "positive", "vce": "positive", "ie": "positive"},
    "bias":       {"r_source": "positive", "r_series": "positive", "c_series": "positive",
                   "r_node": "positive",
                   "c_node": "positive", "ic_per_injected": "positive"},
    "coils":      {"lb": "positive", "r_lb": "positive", "le": "positive", "r_le": "positive",
                   "lc": "positive", "r_lc": "positive", "lchk": "positive", "r_lchk": "positive"},
    "capacitors": {"cin": "positive", "r_cin": "positive", "cout": "positive",
                   "r_cout": "positive", "cbe": "positive", "r_cbe": "positive"},
    "feed":       {"r_feed": "positive", "c_bypass": "positive", "r_bypass": "positive",
                   "r_dc": "positive"},
    "switches":   {"r_si": "positive", "l_si": "any", "g_rfin": "any", "c_rfin": "any",
                   "g_lna_in": "any", "c_lna_in": "any",
                   "r_so": "positive", "l_so": "any", "g_rfout": "any", "c_rfout": "any",
                   "g_lna_out": "any", "c_lna_out": "any"},
    "avalanche":  {"avc1": "positive", "avc2": "positive", "pc": "positive", "mc": "positive",
                   "tavc": "any", "tnom": "any", "eaic": "positive"},
    "junction":   {"nf": "positive", "nei": "positive", "ikf": "positive", "rth": "any",
                   "xis": "any", "xii": "any", "ea": "positive", "eaie": "positive"},
    "card":       {**{name: "positive" for name in (
                       "nr", "ikr", "iben", "nen", "ibci", "nci", "ibcn", "ncn", "ibeip", "ibenp",
                       "isp", "nfp", "rci", "vo", "gamm", "hrcf", "tr", "pe", "me", "fc", "ver",
                       "eane", "eanc", "eap")},
                   "tnf": "any", "xin": "any", "xvo": "any"},
    "intrinsic":  {"vbei": "positive", "vbci": "any", "vrci": "any", "rise_k": "any",
                   "r_cx": "positive"},
}

# tau_f may come out zero or slightly negative where Cpi barely moves with Ic
SIGNED_Q1 = {"tau_f"}

# Nodes of the model that may carry a wire load, and node B of the bias cell,
# whose load adds to its decoupling
LOAD_NODES = ("rfin", "lna_in", "lb_in", "base", "chk", "emit", "coll", "cfeed", "lna_out", "rfout", "iref")

# Every route of the drawn core, as layout/lna_core.py names it
ROUTES = ("rfin", "lna_in", "lb_in",
          "base", "base_q1", "base_cbe",
          "emit", "emit_q1", "emit_cbe",
          "coll", "coll_q1", "coll_cout",
          "lna_out", "rfout", "vss_return")
ROUTE_KEYS = ("ohm", "tc1")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite")
    return float(value)


def check_routes(table, source="routes"):
    """{route: {"ohm", "tc1"}} with every route of ROUTES and no other."""
    if not isinstance(table, dict):
        raise ModelError(f"{source}: no route tables")
    unknown = [name for name in table if name not in ROUTES]
    if unknown:
        raise ModelError(f"{source}: {unknown[0]} is not a route of the model")
    routes = {}
    for name in ROUTES:
        entry = table.get(name)
        if entry is None:
            raise ModelError(f"{source}: no route {name}")
        if not isinstance(entry, dict):
            raise ModelError(f"{source}: {name} is not a route table")
        for key in ROUTE_KEYS:
            if key not in entry:
                raise ModelError(f"{source}: no {name}.{key}")
        routes[name] = {key: number(entry[key], f"{source}: {name}.{key}") for key in ROUTE_KEYS}
        if routes[name]["ohm"] <= 0:
            raise ModelError(f"{source}: {name}.ohm = {routes[name]['ohm']} must be positive")
    return routes


def check(values, source="parameters"):
    for section, keys in SCHEMA.items():
        if section not in values or not isinstance(values[section], dict):
            raise ModelError(f"{source}: no [{section}] section")
        for key, sign in keys.items():
            if key not in values[section]:
                raise ModelError(f"{source}: no {section}.{key}")
            value = values[section][key]
            number(value, f"{source}: {section}.{key}")
            if sign == "positive" and value <= 0 and not (section == "q1" and key in SIGNED_Q1):
                raise ModelError(f"{source}: {section}.{key} = {value} must be positive")
    if "routes" not in values:
        raise ModelError(f"{source}: no [routes] section")
    values["routes"] = check_routes(values["routes"], f"{source}: routes")
    values["loads"] = check_loads(values.get("loads", {}), f"{source}: loads")
    return values


def check_loads(table, source="loads"):
    """{"node" or "node:node": farad} of wire loads, to ground or between two nodes."""
    if not isinstance(table, dict):
        raise ModelError(f"{source}: not a table")
    loads = {}
    for key, value in table.items():
        for node in key.split(":"):
            if node not in LOAD_NODES:
                raise ModelError(f"{source}: {node} is not a node of the model")
        loads[key] = number(value, f"{source}: {key}")
        if loads[key] < 0:
            raise ModelError(f"{source}: {key} = {value} must not be negative")
    return loads


def read_toml(path, kind):
    """A TOML file's tables; any fault reading it is one ModelError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not a valid {kind} ({error})")


def load(path):
    return check(read_toml(path, "parameter file"), str(path))


def dump(values, path):
    check(values)
    lines = []
    for section, keys in SCHEMA.items():
        lines.append(f"[{section}]")
        width = max(len(key) for key in keys)
        for key in keys:
            lines.append(f"{key:<{width}} = {float(values[section][key])!r}")
        lines.append("")
    lines.append("[routes]")
    width = max(len(name) for name in ROUTES)
    for name in ROUTES:
        entry = ", ".join(f"{key} = {values['routes'][name][key]!r}" for key in ROUTE_KEYS)
        lines.append(f"{name:<{width}} = {{ {entry} }}")
    lines.append("")
    if values.get("loads"):
        lines.append("[loads]")
        width = max(len(key) + 2 for key in values["loads"])
        for key, farad in values["loads"].items():
            lines.append(f"{chr(34) + key + chr(34):<{width}} = {farad!r}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def device(values):
    return HybridPi(**{key: float(values["q1"][key]) for key in HybridPi.__dataclass_fields__})
