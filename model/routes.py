# =============================================================================
# routes.py  Resistance of the drawn core's routes
# =============================================================================

import argparse
import sys

from measure.wrdata import MeasureError
from model.params import ROUTES, ModelError, check_routes, read_toml
from model.spice import read_printed

REFERENCE_C = 27.0

# stands in for every route of the schematic core, which has none
NO_ROUTE_OHM = 1e-4

# routes that carry Q1's DC currents between the core's pins and Q1
BASE_SIDE      = ("base", "base_q1")
EMITTER_SIDE   = ("emit", "emit_q1")
COLLECTOR_SIDE = ("coll", "coll_q1")


def load(path):
    """Routes file of layout/lna_core.py, one table per route with ohm at 27 C and tc1."""
    return check_routes(read_toml(path, "routes file"), str(path))


def at_temperature(routes, temp_c):
    """Each route's resistance at temp_c, R = ohm·(1 + tc1·(T - 27))."""
    result = {}
    for name, entry in routes.items():
        ohm = entry["ohm"] * (1 + entry["tc1"] * (temp_c - REFERENCE_C))
        if ohm <= 0:
            raise ModelError(f"route {name} comes to {ohm:.4g} Ohm at {temp_c} C")
        result[name] = ohm
    return result


def resistances(values):
    """Routes of a parameter file at its corner's temperature."""
    return at_temperature(values["routes"], values["corner"]["temp_c"])


def side(ohms, names):
    return sum(ohms[name] for name in names)


def no_routes_text():
    """A routes file with every route at NO_ROUTE_OHM and no temperature coefficient."""
    lines = ["# Routes of the schematic core, which has none"]
    for name in ROUTES:
        lines += ["", f"[{name}]", f"ohm = {NO_ROUTE_OHM!r}", "tc1 = 0.0"]
    return "\n".join(lines) + "\n"


def q1_bias(vbe, vce, ib, ic, ie, ohms):
    """Q1's own Vbe and Vce from those between the core's base, emit and coll pins."""
    emitter = ie * side(ohms, EMITTER_SIDE)
    return (vbe - ib * side(ohms, BASE_SIDE) - emitter,
            vce - ic * side(ohms, COLLECTOR_SIDE) - emitter)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model.routes",
        description="Check a routes file and print each route at a temperature, or with --op "
                    "Q1's own Vbe and Vce from the whole circuit's operating point. --none "
                    "prints a routes file for the schematic core.")
    parser.add_argument("routes", nargs="?")
    parser.add_argument("--temp", type=float, help="corner temperature in C")
    parser.add_argument("--op", help="operating point printed by the model bench (vbe vce ib1 ic1 ie1)")
    parser.add_argument("--none", action="store_true", help="print a routes file of the schematic core")
    args = parser.parse_args(argv)
    if args.none:
        print(no_routes_text(), end="")
        return 0
    if args.routes is None or args.temp is None:
        parser.error("a routes file and --temp are needed")

    try:
        ohms = at_temperature(load(args.routes), args.temp)
        if args.op:
            op = read_printed(args.op)
            missing = [name for name in ("vbe", "vce", "ib1", "ic1", "ie1") if name not in op]
            if missing:
                raise ModelError(f"{args.op}: no value for {', '.join(missing)}")
            print(*map(repr, q1_bias(op["vbe"], op["vce"], op["ib1"], op["ic1"], op["ie1"], ohms)))
        else:
            width = max(map(len, ohms))
            for name, ohm in ohms.items():
                print(f"{name:<{width}} = {ohm:.6g}")
    except (ModelError, MeasureError) as error:
        print(f"model.routes: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
