#!/usr/bin/env python3
# =============================================================================
# rules.py  Latch-up, wide-metal spacing and cut counts on a GDS
# =============================================================================

import argparse
import contextlib
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

PROG = "layout/rules.py"

# -----------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "IND":         (27, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

# -----------------------------------------------------------------------------
# Rule values
# -----------------------------------------------------------------------------

LU_B_REACH = 20.0
CIRCLE_POINTS = 512

# Each cut and the metals below and above it
CUTS = {
    "Via1":    ("Metal1", "Metal2"),
    "Via2":    ("Metal2", "Metal3"),
    "Via3":    ("Metal3", "Metal4"),
    "Via4":    ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

Tier = namedtuple("Tier", "space wider run")

# Limits in um. Each figure counts its own layers, all tiers together.
WIDE_SPACE_GROUPS = {
    "metal1_wide_space_violations": (("Metal1",), (
        Tier(space=0.22, wider=0.30, run=1.0),     # M1.e
        Tier(space=0.60, wider=10.0, run=10.0),    # M1.f
    )),
    "metaln_wide_space_violations": (("Metal2", "Metal3", "Metal4", "Metal5"), (
        Tier(space=0.24, wider=0.39, run=1.0),     # Mn.e
        Tier(space=0.60, wider=10.0, run=10.0),    # Mn.f
    )),
    "topmetal2_wide_space_violations": (("TopMetal2",), (
        Tier(space=5.00, wider=5.00, run=50.0),    # TM2.bR
    )),
}


class RuleError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

@contextlib.contextmanager
def stdout_silenced():
    # The GDS reader prints its warnings on stdout at any verbosity, where
    # they would be read as figures, so the descriptor itself is redirected.
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 1)
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        with stdout_silenced():
            layout.read(path)
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "read failed"
        raise RuleError(f"{path}: unreadable layout ({reason})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))

    checked = ("Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
    if all(regions[name].is_empty() for name in checked):
        listed = ", ".join(f"{name} {layer}/{datatype}" for name, (layer, datatype)
                           in LAYERS.items() if name in checked)
        raise RuleError(f"{cell.name}: no shapes on any checked layer ({listed})")
    return regions


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

# Layer derivations follow the kit's DRC deck (ihp-sg13g2.drc):
#   PWell  = not NWell, not PWell.block (nBuLay and TRANS are not excluded)
#   N+     = Activ not (pSD or nSD.block), inside PWell
#   ptap   = Activ and pSD, inside PWell
# The npn13G2 collector Activ is N+ in PWell by this definition, as in the kit,
# while its emitter is drawn on Activ.mask and is not seen. A tie is stricter
# than the kit's ptap: only a ptap area holding a Cont under Metal1 counts,
# because an uncontacted ring such as the npn13G2's own ties nothing.
#
# The reach is the Minkowski sum of every tie with a 512-point circle, so
# "every part within 20 um" is Euclidean to within 1 nm. Each N+ area with
# any part outside the reach is one violation.
def lu_b_violations(regions, dbu):
    not_pwell = regions["NWell"] + regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - not_pwell).merged()
    ptap = ((regions["Activ"] & regions["pSD"]) - not_pwell).merged()
    landed = regions["Cont"] & regions["Metal1"] & ptap
    ties = ptap.interacting(landed)

    radius = round(LU_B_REACH / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()

    beyond = nplus - reach
    return nplus.interacting(beyond).count()


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

# The wide part of a layer is its opening by half the width limit, so only
# parts strictly wider than the limit are left. The wide part is checked
# against itself and against the rest of the layer with projection metrics,
# and an edge pair is kept when its parallel run is strictly longer than the
# run limit. Markers are merged per layer, so one gap between two wide lines
# is one violation and a gap that breaks both tiers is still one.
#
# The wide part is never checked against the whole layer: the layer's copy of
# the wide shape shields every gap (KLayout 0.30), and nothing is found.
def wide_space_markers(metal, tier, dbu):
    half = round(tier.wider / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()

    space = round(tier.space / dbu)
    run = round(tier.run / dbu) + 1
    pairs = wide.space_check(space, metrics=db.Region.Projection, min_projection=run)
    pairs += wide.separation_check(metal - wide, space, metrics=db.Region.Projection,
                                   min_projection=run)
    return pairs.polygons()


def wide_space_violations(regions, layers, tiers, dbu):
    count = 0
    for name in layers:
        metal = regions[name]
        if name == "TopMetal2":
            # IND areas are left out, as in the kit's TM2.bR.
            metal = metal - regions["IND"]
        metal = metal.merged()
        markers = db.Region()
        for tier in tiers:
            markers += wide_space_markers(metal, tier, dbu)
        count += markers.merged().count()
    return count


# -----------------------------------------------------------------------------
# Cuts outside their metal
# -----------------------------------------------------------------------------

# The kit's TV1.c and TV2.c measure from a cut's edge inside the metal to
# the metal's edge, so a cut with a part outside the metal gives no such
# pair and is not seen. Each cut of Via1 to TopVia2 with any part outside
# the merged metal below or above it is one violation here.
def cut_outside_metal_violations(regions):
    count = 0
    for cut, (lower, upper) in CUTS.items():
        cuts = regions[cut].merged()
        outside = cuts - (regions[lower].merged() & regions[upper].merged())
        count += cuts.interacting(outside).count()
    return count


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    regions = read_layers(layout, cell)
    dbu = layout.dbu
    if not (dbu > 0 and math.isfinite(dbu)):
        raise RuleError(f"{path}: bad database unit {dbu}")

    figures = {"lu_b_violations": lu_b_violations(regions, dbu)}
    for figure, (layers, tiers) in WIDE_SPACE_GROUPS.items():
        figures[figure] = wide_space_violations(regions, layers, tiers, dbu)
    figures["cut_outside_metal_violations"] = cut_outside_metal_violations(regions)
    return figures


def netlist_cell(path):
    """Name of the first subcircuit of a SPICE netlist: the cell it describes."""
    try:
        with open(path) as netlist:
            for line in netlist:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    return words[1]
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    raise RuleError(f"{path}: no subcircuit")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = Parser(prog=PROG, description="Count LU.b, wide-metal spacing and cut-outside-metal violations.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    parser.add_argument("--netlist", help="check the cell that this SPICE netlist describes")
    arguments = parser.parse_args(argv)

    try:
        cell = netlist_cell(arguments.netlist) if arguments.netlist else arguments.cell
        figures = measure(arguments.gds, cell)
    except RuleError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
