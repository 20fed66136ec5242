#!/usr/bin/env python3
# =============================================================================
# extract.py  Core netlist with its ESD cells and route resistance
# =============================================================================
# Magic does not extract the kit's ESD cells, but it does trace their metal.
# The core is therefore extracted against its schematic with the ESD lines
# taken out (layout/magic.toml), and the ESD cells traced in the GDS are
# added to Magic's netlist. Extraction is capacitance only, so each RF
# route's resistance, written by layout/lna_core.py, is then put across a
# split of its net, between the pin side and the devices that it feeds.

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import esd_trace  # noqa: E402

ESD = re.compile(r"^x\S+\s+.*\bdiodev(dd|ss)_[24]kv\b", re.I)

# -----------------------------------------------------------------------------
# Splits
# -----------------------------------------------------------------------------
# Each move takes the terminals on one net of every device of a model that
# also touches the nets named, onto the device side of a route.

Move = tuple[str, frozenset, str, str]

MOVES: list[Move] = [
    ("sg13_lv_nmos", frozenset({"xatt_gate_si"}), "rfin",    "rfin_msi"),
    ("sg13_lv_nmos", frozenset({"xatt_gate_si"}), "lna_in",  "lna_in_msi"),
    ("cap_cmim",     frozenset({"lna_in"}),       "lb_in",   "lb_in_cin"),
    ("npn13g2",      frozenset(),                 "base",    "base_q1"),
    ("cap_cmim",     frozenset({"emit"}),         "base",    "base_cbe"),
    ("npn13g2",      frozenset(),                 "emit",    "emit_q1"),
    ("cap_cmim",     frozenset({"base"}),         "emit",    "emit_cbe"),
    ("npn13g2",      frozenset(),                 "coll",    "coll_q1"),
    ("cap_cmim",     frozenset({"lna_out"}),      "coll",    "coll_cout"),
    ("sg13_lv_nmos", frozenset({"xatt_gate_so"}), "lna_out", "lna_out_mso"),
    ("sg13_lv_nmos", frozenset({"xatt_gate_so"}), "rfout",   "rfout_mso"),
    ("cap_cmim",     frozenset({"cfeed_byp"}),    "vss",     "vss_bypass"),
]

# route: pin side, device side; the three-way splits meet at a hub
RESISTORS = {
    "rfin":       ("rfin",        "rfin_msi"),
    "lna_in":     ("lna_in_msi",  "lna_in"),
    "lb_in":      ("lb_in",       "lb_in_cin"),
    "base":       ("base",        "base_hub"),
    "base_q1":    ("base_hub",    "base_q1"),
    "base_cbe":   ("base_hub",    "base_cbe"),
    "emit":       ("emit",        "emit_hub"),
    "emit_q1":    ("emit_hub",    "emit_q1"),
    "emit_cbe":   ("emit_hub",    "emit_cbe"),
    "coll":       ("coll",        "coll_hub"),
    "coll_q1":    ("coll_hub",    "coll_q1"),
    "coll_cout":  ("coll_hub",    "coll_cout"),
    "lna_out":    ("lna_out",     "lna_out_mso"),
    "rfout":      ("rfout_mso",   "rfout"),
    "vss_return": ("vss_bypass",  "vss"),
}


def device_nodes(line):
    """Nodes and model of a subcircuit device line, or None for any other line."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"cannot read device line: {line}")
    return names[:-1], names[-1].lower()


def split_routes(text, routes):
    """Magic's netlist with its route nets split and the route resistors added."""
    rows = text.splitlines()
    moved = {move: 0 for move in MOVES}
    for index, row in enumerate(rows):
        if row.startswith("+"):
            raise ValueError("continuation lines are not read")
        found = device_nodes(row)
        if found is None:
            continue
        nodes, model = found
        words = row.split()
        for move in MOVES:
            kind, touching, net, side = move
            if model != kind or net not in nodes or not touching <= set(nodes):
                continue
            words = [side if position and position <= len(nodes) and nodes[position - 1] == net else word
                     for position, word in enumerate(words)]
            moved[move] += 1
        rows[index] = " ".join(words)
    missing = [f"{kind} on {net}" for (kind, touching, net, side), count in moved.items() if count == 0]
    if missing:
        raise ValueError("no device to split: " + ", ".join(missing))

    lines = []
    for name, (pin_side, device_side) in RESISTORS.items():
        if name not in routes:
            raise ValueError(f"route {name} missing")
        ohm, tc1 = routes[name]["ohm"], routes[name]["tc1"]
        if not ohm > 0:
            raise ValueError(f"route {name} is not a positive resistance")
        lines.append(f"Rroute_{name} {pin_side} {device_side} {ohm:.6f} tc1={tc1:.7f}")
    return rows, lines


def read_routes(path):
    try:
        routes = tomllib.loads(Path(path).read_text())
        return {name: {"ohm": float(table["ohm"]), "tc1": float(table["tc1"])} for name, table in routes.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"cannot read routes from {path}: {error}") from error


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def finish(magic_text, esd, routes, cell):
    rows = magic_text.splitlines()
    ends = [index for index, row in enumerate(rows) if row.lower().startswith(f".ends {cell}")]
    if not rows or not rows[0].startswith(f"* {cell}, extracted by Magic") or len(ends) != 1:
        raise ValueError(f"not one Magic netlist of {cell}")
    body, resistors = split_routes("\n".join(rows[1:ends[0]]), routes)
    return "\n".join([f"* {cell}, extracted by Magic, with the ESD cells traced in the GDS and the route"
                      " resistance from the drawing added by layout/extract.py",
                      *body, "* ESD cells", *esd, "* routes", *resistors, *rows[ends[0]:]]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the core's netlist with its ESD cells and routes")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/lna_core.gds"))
    parser.add_argument("--routes", type=Path, default=Path("build/gds/lna_core_routes.toml"))
    parser.add_argument("--work", type=Path, default=Path("build/extract"))
    parser.add_argument("--out", type=Path, default=Path("build/extract/lna_core.spice"))
    args = parser.parse_args()

    # schematic without the ESD lines, beside copies of the blocks it includes
    plain = args.work / "circuit"
    plain.mkdir(parents=True, exist_ok=True)
    for block in Path("circuit").glob("*.sp"):
        shutil.copy(block, plain / block.name)
    schematic = Path("circuit") / f"{args.cell}.sp"
    kept = [line for line in schematic.read_text().splitlines() if not ESD.match(line)]
    (plain / schematic.name).write_text("\n".join(kept) + "\n")

    magic = args.work / "magic"
    shutil.rmtree(magic, ignore_errors=True)
    run = subprocess.run(["signoff", "extract", "layout/magic.toml", args.cell, "--to", str(magic)],
                         capture_output=True, text=True)
    print(run.stdout, end="")
    if run.returncode != 0:
        sys.exit(f"extract: signoff extract failed\n{run.stderr}")
    try:
        esd = esd_trace.esd_lines(args.gds, args.cell)
        text = finish((magic / f"{args.cell}.spice").read_text(), esd, read_routes(args.routes), args.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"extract: {error}")
    args.out.write_text(text)


if __name__ == "__main__":
    main()
