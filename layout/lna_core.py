#!/usr/bin/env python3
# =============================================================================
# lna_core.py  Drawing of the LNA core with the kit's PCells
# =============================================================================

import argparse
import contextlib
import io
import math
import os
import sys
import tempfile

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path.append(PDK_PYTHON)
sys.path.append(os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python"))

GDS_PATH = "build/gds/lna_core.gds"

# -----------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

TEXT_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# -----------------------------------------------------------------------------
# Cut rules (V1 to V4, TV1) in um
# -----------------------------------------------------------------------------

# Arrays of more than 3 by 3 cuts need 0.29 um in one direction (V1.b1), so
# every array here uses 0.29 across x and 0.22 along y.
CUT_SIZE     = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.90,
                "Cont": 0.16}
CUT_SPACE_X  = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06,
                "Cont": 0.20}
CUT_SPACE_Y  = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06,
                "Cont": 0.20}
CUT_ENCLOSE  = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.10, "TopVia2": 0.50}
TV1_TOP_ENCLOSE = 0.42

# Wide metal is drawn in strips, since a line over 30 um wide needs slits
# (Slt.c); the gap keeps the 0.6 um space of wide lines (M3.f and up).
SLIT_WIDTH   = 24.0
SLIT_GAP     = 1.0

# -----------------------------------------------------------------------------
# Sheet and cut resistances (sg13g2_typ.itf)
# -----------------------------------------------------------------------------

SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM   = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# The ITF gives no figure for Vmim, the MIM's top-plate cut; it takes
# TopVia1's, the cut of the same size.
CUT_OHM["Vmim"] = CUT_OHM["TopVia1"]

# Temperature coefficients of the sheet resistances (process specification,
# section 2.13), referred to 27 C. It gives none for the cuts, which take
# the thin metals' figure.
SHEET_TC1 = {"Metal1": 3.4e-3, "Metal2": 3.5e-3, "Metal3": 3.5e-3, "Metal4": 3.5e-3,
             "Metal5": 3.5e-3, "TopMetal1": 3.7e-3, "TopMetal2": 3.8e-3}
CUT_TC1   = 3.5e-3
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49,
             "Metal5": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0}


# -----------------------------------------------------------------------------
# Route resistance
# -----------------------------------------------------------------------------
# Extraction is capacitance only, so every RF route is counted here from the
# boxes and cut arrays drawn, and layout/extract.py puts it into the netlist.

class Path:
    """Resistance at 27 C with its temperature coefficient and an inductance."""

    def __init__(self, ohm=0.0, tc1=0.0, nh=0.0):
        self.ohm, self.tc1, self.nh = ohm, tc1, nh

    def __add__(self, other):
        ohm = self.ohm + other.ohm
        tc1 = (self.ohm * self.tc1 + other.ohm * other.tc1) / ohm if ohm else 0.0
        return Path(ohm, tc1, self.nh + other.nh)

    def __or__(self, other):
        ohm = self.ohm * other.ohm / (self.ohm + other.ohm)
        tc1 = (other.ohm * self.tc1 + self.ohm * other.tc1) / (self.ohm + other.ohm)
        nh = self.nh * other.nh / (self.nh + other.nh) if self.nh and other.nh else 0.0
        return Path(ohm, tc1, nh)

    def __mul__(self, factor):
        return Path(self.ohm * factor, self.tc1, self.nh * factor)


def bar_inductance(length, width, thickness):
    """Straight-bar self inductance in nH (Grover), zero for a bar wider than long."""
    if length <= 0 or 2 * length <= width + thickness:
        return 0.0
    ratio = (width + thickness) / length
    return 0.2e-3 * length * (math.log(2 / ratio) + 0.5 + 0.2235 * ratio)


def sheet(layers, length, width):
    """Layers stacked over one footprint, in parallel; length along the current."""
    if isinstance(layers, str):
        layers = [layers]
    conductance = sum(width / (SHEET_OHM[layer] * length) for layer in layers)
    ohm = 1.0 / conductance
    tc1 = sum(SHEET_TC1[layer] * width / (SHEET_OHM[layer] * length) for layer in layers) * ohm
    thickness = max(THICKNESS[layer] for layer in layers)
    return Path(ohm, tc1, bar_inductance(length, width, thickness))


def cut(via, count):
    if count < 1:
        raise ValueError(f"no {via} cut on a route")
    return Path(CUT_OHM[via] / count, CUT_TC1)


def cut_arrays(counts):
    """Series cut arrays of a stack, {via: count}."""
    total = Path()
    for via, count in counts.items():
        total = total + cut(via, count)
    return total


def fed_bar(layers, width, *arms):
    """Bar with its load spread evenly along it, fed at one point.

    Each arm is the length from the feed to one end. The load current falls
    linearly along an arm, so the bar counts as r·ΣL³ / (3·(ΣL)²).
    """
    whole = sum(arms)
    per_um = sheet(layers, 1.0, width)
    return Path(per_um.ohm * sum(arm ** 3 for arm in arms) / (3 * whole ** 2), per_um.tc1)


def parallel(paths):
    total = paths[0]
    for path in paths[1:]:
        total = total | path
    return total


ROUTES = {}

# -----------------------------------------------------------------------------
# Floorplan of the centre region (core um)
# -----------------------------------------------------------------------------

REGION = db.DBox(110.0, 60.0, 330.0, 340.0)

Q1_X0         = 150.0            # first Q1 device origin
Q1_PITCH      = 22.0
Q1_Y          = 82.0             # row centre line (emitter straps)
Q2_X          = (240.0, 249.0)
CBE_SIDE      = 36.0

BASE_ISLAND   = (1.70, 4.30)     # base stack above the row, row-relative y
EMIT_M5_TOP   = 1.10             # emitter Metal5 over the straps, row-relative y
M5_WIDE_SPACE = 0.60             # M5.f
BAND_HEIGHT   = 6.0              # Metal5 emitter band between the islands and Cbe
COLL_BOTTOM   = -5.0             # collector Metal1 to Metal3, row-relative y
COLL_TOP      = -1.10
COLL_BUS_BOTTOM = -16.0          # collector bus under the emitter sheet, row-relative y
COLL_PIN_WIDTH = 12.0
COLL_PATCH    = 4.0              # Metal4 joining the two buses at each device
BASE_PIN      = (112.0, 141.0)   # TopMetal1 base strip, west of the emitter sheet
EMIT_EDGE     = 4.0              # Metal5 joining the sheet's strips along the south edge
EMIT_STUB_GAP = 21.0             # emitter sheet to the stub of the emit pin's diodes

TIE_ROW       = (69.0, 71.0)     # Metal1 vss row over the substrate tie
VSS_SPINE_W   = 2.5

MIM_SIDE      = 66.4
MIM_COLUMNS   = (112.0, 186.8, 261.6)
MIM_ROWS      = (191.2, 261.0)   # node B units, then cfeed units
PLATE_MARGIN  = 0.6              # MIM.c

CHANNEL_IREF  = (254.6, 256.6)   # Metal4
CHANNEL_CHK   = (257.2, 258.2)   # Metal2
CHANNEL_OFF   = (259.2, 260.2)   # Metal3

RES_X         = 265.0            # R1, then R2a to R2d at RES_PITCH
RES_PITCH     = 2.0
RES_Y         = 120.0
R2_SEGMENT_L  = 49.34
R1_BYPASS     = (150.0, 140.0, 100.0, 45.0)   # MIM x, y, w, l, west of the channel

CLAMP_X       = 300.0
CLAMP_Y       = 92.0
OFF_Y         = 185.0            # bias_off run west to the channel, above R2

RC_X          = 215.0
RC_Y          = 333.0
DAMP_X        = 236.0            # cfeed bypass damping resistor, rsil 10 by 3 um
DAMP_Y        = 330.6

# Le's ground: the node B plates reach the vss_rf pin east of the emit
# diodes on a TopMetal2 strap, beside the vcc bypass and its resistor
VSS_RF_PIN    = (285.5, 293.5)   # TopMetal1
VSS_RF_STRAP  = (287.5, 292.5)   # TopMetal2, 5 um so that no wide-line space applies
VCC_BYPASS    = (295.5, 9.0, 33.0, 55.0)   # MIM x, y, w, l
DEC_R_Y       = 22.5             # rsil 8 by 5.2 um


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = db.Library.library_by_name("SG13_dev")

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, name, text, box):
        self.cell.shapes(self.layer(name, TEXT_PURPOSE)).insert(db.DText(text, box.center().x, box.center().y))

    def cuts(self, via, x1, y1, x2, y2):
        """Fill a box (already shrunk by the enclosures) with cuts; return the count."""
        size, space_x, space_y = CUT_SIZE[via], CUT_SPACE_X[via], CUT_SPACE_Y[via]
        columns = int(math.floor((x2 - x1 - size) / (size + space_x) + 1e-6)) + 1
        rows = int(math.floor((y2 - y1 - size) / (size + space_y) + 1e-6)) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        span_x = columns * size + (columns - 1) * space_x
        span_y = rows * size + (rows - 1) * space_y
        left = snap(x1 + (x2 - x1 - span_x) / 2)
        bottom = snap(y1 + (y2 - y1 - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space_x)
                y = bottom + row * (size + space_y)
                self.box(via, x, y, x + size, y + size)
        return columns * rows

    def stack(self, lower, upper, x1, y1, x2, y2, metals=True):
        """Metal boxes from lower to upper with full cut arrays; return {via: cuts}."""
        first, last = METALS.index(lower), METALS.index(upper)
        counts = {}
        for index in range(first, last + 1):
            if metals:
                self.box(METALS[index], x1, y1, x2, y2)
            if index < last:
                via = VIAS[index]
                inset = CUT_ENCLOSE[via] if via != "TopVia1" else TV1_TOP_ENCLOSE
                counts[via] = self.cuts(via, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        return counts

    def strips(self, lower, upper, x1, y1, x2, y2, widest=SLIT_WIDTH):
        """A stack split across x into strips no wider than widest (Slt.c);
        return the summed cut counts."""
        counts = {}
        for left, right in strip_spans(x1, x2, widest):
            for via, cuts in self.stack(lower, upper, left, y1, right, y2).items():
                counts[via] = counts.get(via, 0) + cuts
        return counts

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def tie(self, x1, y1, x2, y2):
        """Substrate tie strip: p+ Activ under Metal1 with a contact array."""
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box("Metal1", x1, y1, x2, y2)
        self.cuts("Cont", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def pcell(self, name, params, x, y, mirror=False, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DTrans(rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def shapes_of(self, variant, trans, layer, datatype=0):
        """Boxes of one GDS layer in a placed PCell, in core coordinates."""
        boxes = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) != (layer, datatype):
                continue
            found = variant.begin_shapes_rec(index)
            while not found.at_end():
                shape = found.shape()
                if shape.is_box() or shape.is_polygon():
                    boxes.append(trans * (found.dtrans() * shape.dbbox()))
                found.next()
        return sorted(boxes, key=lambda b: (b.bottom, b.left))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def strip_spans(x1, x2, widest=SLIT_WIDTH):
    """Left and right edges of the strips that Canvas.strips draws from x1 to x2."""
    count = max(1, math.ceil((x2 - x1 + SLIT_GAP) / (widest + SLIT_GAP)))
    width = snap((x2 - x1 - (count - 1) * SLIT_GAP) / count)
    spans = []
    for index in range(count):
        left = x1 + index * (width + SLIT_GAP)
        spans.append((left, x2 if index == count - 1 else left + width))
    return spans


# -----------------------------------------------------------------------------
# Gain stage: Q1, Q2's row position, Cbe and the loop of Cbe and Q1
# -----------------------------------------------------------------------------

def draw_gain_stage(draw):
    row = Q1_Y
    devices = []

    # Q1 row, mirrored so that the base faces Cbe and the collector the pins
    for index in range(4):
        x = Q1_X0 + index * Q1_PITCH
        variant, trans = draw.pcell("npn13G2", {"Nx": 8}, x, row, mirror=True)
        base, collector = pin_straps(draw, variant, trans)
        emitter = draw.shapes_of(variant, trans, 10, 0)[0]
        emitter_cuts = len(draw.shapes_of(variant, trans, 19, 0))
        devices.append({"base": base, "collector": collector, "emitter": emitter,
                        "emitter_via1": emitter_cuts})

    # Base stacks up to TopMetal1
    island_bottom, island_top = row + BASE_ISLAND[0], row + BASE_ISLAND[1]
    for device in devices:
        base = device["base"]
        draw.box("Metal1", base.left, base.bottom, base.right, island_top)
        cuts = draw.stack("Metal2", "Metal5", base.left, island_bottom, base.right, island_top)
        cuts["Via1"] = draw.cuts("Via1", base.left + 0.05, island_bottom + 0.05, base.right - 0.05, island_top - 0.05)
        inset = CUT_ENCLOSE["TopVia1"]
        cuts["TopVia1"] = draw.cuts("TopVia1", base.left + inset, island_bottom + inset,
                                    base.right - inset, island_top - inset)
        device["base_cuts"] = cuts

    # Emitter stacks from the PCell's Metal2 strap to Metal5
    for device in devices:
        emitter = device["emitter"]
        device["emitter_cuts"] = draw.stack("Metal2", "Metal5", emitter.left, emitter.bottom,
                                            emitter.right, emitter.top)

    # Collector stacks down the south side to a Metal3 bus
    for device in devices:
        collector = device["collector"]
        draw.box("Metal1", collector.left, row + COLL_BOTTOM, collector.right, collector.top)
        device["collector_cuts"] = draw.stack("Metal1", "Metal3", collector.left, row + COLL_BOTTOM,
                                              collector.right, row + COLL_TOP)

    # Cbe centred over the row, above the emitter band
    first, last = devices[0]["base"], devices[-1]["base"]
    band_bottom = island_top + M5_WIDE_SPACE
    band_top = band_bottom + BAND_HEIGHT
    cbe_x = snap((first.left + last.right - CBE_SIDE) / 2)
    cbe_y = band_top
    cbe, cbe_trans = draw.pcell("cmim", {"w": f"{CBE_SIDE}u", "l": f"{CBE_SIDE}u"}, cbe_x, cbe_y)
    cbe_top_cuts = len(draw.shapes_of(cbe, cbe_trans, *LAYERS["Vmim"]))
    cbe_plate = db.DBox(cbe_x, cbe_y, cbe_x + CBE_SIDE, cbe_y + CBE_SIDE)

    # Emitter Metal5: straps, fingers between the islands, band into Cbe
    emit_west = snap(first.left - M5_WIDE_SPACE - 6.0)
    emit_east = snap(last.right + M5_WIDE_SPACE + 6.0)
    draw.box("Metal5", emit_west, row - 0.90, emit_east, row + EMIT_M5_TOP)
    fingers = [(emit_west, first.left - M5_WIDE_SPACE)]
    for left, right in zip(devices, devices[1:]):
        fingers.append((left["base"].right + M5_WIDE_SPACE, right["base"].left - M5_WIDE_SPACE))
    fingers.append((last.right + M5_WIDE_SPACE, emit_east))
    for x1, x2 in fingers:
        draw.box("Metal5", x1, row - 0.90, x2, band_top)
    draw.box("Metal5", emit_west, band_bottom, emit_east, band_top)

    # Base TopMetal1: band over the islands into Cbe's top plate
    tm1_bottom = island_bottom - 0.40
    tm1_top = cbe_y + 1.0
    tm1_band = draw.box("TopMetal1", first.left - 0.5, tm1_bottom, last.right + 0.5, band_top - 0.6)
    draw.box("TopMetal1", cbe_x + 0.36, band_top - 0.6 - 0.1, cbe_x + CBE_SIDE - 0.36, tm1_top)

    # Pins on the south edge. The emitter straps run down into one Metal5
    # sheet as wide as the row, whose south edge is the emit pin; the base
    # pin is a wide TopMetal1 strip west of it; the collector bus runs under
    # the sheet, on Metal3 to Metal5 east of it, to Cout.
    emit_sheet = db.DBox(emit_west, CORE.bottom, emit_east, row - 0.90)
    draw.strips("Metal5", "Metal5", emit_sheet.left, emit_sheet.bottom, emit_sheet.right, emit_sheet.top)
    draw.box("Metal5", emit_sheet.left, CORE.bottom, emit_sheet.right, CORE.bottom + EMIT_EDGE)
    base_pin = draw.box("TopMetal1", BASE_PIN[0], CORE.bottom, BASE_PIN[1], band_top - 0.6)
    draw.box("TopMetal1", BASE_PIN[0], tm1_bottom, first.left - 0.5 + 0.1, band_top - 0.6)

    # The collector stacks keep their narrow bus, which sits too close to
    # the emitter stacks for a wide line (M3.f). A wide bus runs below it,
    # joined at each device by a Metal4 patch, and east of the sheet the
    # two merge on Metal3 to Metal5.
    bus_east = REGION.right
    stacked = emit_east + M5_WIDE_SPACE + 0.4
    narrow = draw.box("Metal3", first.left, row + COLL_BOTTOM, stacked, row + COLL_TOP)
    bus = draw.box("Metal3", first.left, row + COLL_BUS_BOTTOM, bus_east, row + COLL_BOTTOM - M5_WIDE_SPACE - 0.1)
    bus_cuts = draw.stack("Metal3", "Metal5", stacked, bus.bottom, bus_east, narrow.top)
    patch_cuts = []
    for device in devices:
        centre = device["collector"].center().x
        x1, x2 = centre - COLL_PATCH / 2, centre + COLL_PATCH / 2
        draw.box("Metal4", x1, bus.bottom, x2, narrow.top - M5_WIDE_SPACE - 0.1)
        upper = draw.cuts("Via3", x1 + 0.05, narrow.bottom + 0.05, x2 - 0.05, narrow.top - M5_WIDE_SPACE - 0.15)
        lower = draw.cuts("Via3", x1 + 0.05, bus.bottom + 0.05, x2 - 0.05, bus.top - 0.05)
        patch_cuts.append(cut("Via3", upper) + cut("Via3", lower))
    coll_x = snap((first.left + last.right - COLL_PIN_WIDTH) / 2)
    coll_pin = draw.box("Metal3", coll_x, CORE.bottom, coll_x + COLL_PIN_WIDTH, bus.bottom + 0.1)
    coll_east = db.DBox(bus_east - 1.0, bus.bottom, bus_east, narrow.top)

    # stub from the sheet to the emit pin's diodes, east of the row
    stub_x = snap(emit_east + EMIT_STUB_GAP)
    emit_stub = db.DBox(stub_x, CORE.bottom, stub_x + 6.0, EMIT_ESD_Y + 37.0)

    # Base and emitter: each pin strip and its spread along the row to the
    # four devices is the pin's route. The loop's own metal, from each
    # device's stacks to Cbe, is split into the four pieces of the loop,
    # each the four devices in parallel.
    hub_x = tm1_band.left
    join_y = tm1_band.center().y
    centres = [device["base"].center().x for device in devices]
    ROUTES["base"] = (sheet("TopMetal1", join_y, base_pin.width())
                      + sheet("TopMetal1", hub_x - base_pin.center().x, tm1_band.height())
                      + fed_bar("TopMetal1", tm1_band.height(), centres[-1] - hub_x))
    ROUTES["emit"] = sheet("Metal5", emit_sheet.top, emit_sheet.width())

    pieces = loop_pieces(devices, island_bottom, island_top, band_bottom, band_top, tm1_band, fingers, cbe_plate)
    base_q1, base_cbe, emit_q1, emit_cbe = (parallel(list(piece)) for piece in zip(*pieces))
    ROUTES["base_q1"] = base_q1
    ROUTES["base_cbe"] = base_cbe + cut("Vmim", cbe_top_cuts)
    ROUTES["emit_q1"] = emit_q1
    ROUTES["emit_cbe"] = emit_cbe

    # Loop of Cbe and Q1: each device one path, the four in parallel, in
    # series with Cbe's top-plate cuts
    loop = (parallel([sum(device, Path()) for device in pieces]) + cut("Vmim", cbe_top_cuts)).ohm

    # Collector: pin strip to the bus, the bus to the four stacks, and the
    # bus east toward Cout (finished in the core)
    hub_x = coll_pin.center().x
    ROUTES["coll"] = sheet("Metal3", bus.center().y, coll_pin.width())
    centres = [device["collector"].center().x for device in devices]
    stacks = [sheet("Metal1", device["collector"].center().y - narrow.center().y, device["collector"].width())
              + cut_arrays(device["collector_cuts"]) + patch for device, patch in zip(devices, patch_cuts)]
    ROUTES["coll_q1"] = fed_bar("Metal3", bus.height(), hub_x - centres[0], centres[-1] - hub_x) + parallel(stacks)
    ROUTES["coll_cout"] = (sheet("Metal3", stacked - hub_x, bus.height())
                           + sheet(["Metal3", "Metal4", "Metal5"], bus_east - stacked, narrow.top - bus.bottom)
                           + cut_arrays(bus_cuts) * 0.5)

    points = {
        "base": ("TopMetal1", db.DBox(base_pin.left, CORE.bottom, base_pin.right, CORE.bottom + 2.0)),
        "emit": ("Metal5", db.DBox(emit_sheet.left, CORE.bottom, emit_sheet.right, CORE.bottom + 2.0)),
        "coll": ("Metal3", db.DBox(coll_pin.left, CORE.bottom, coll_pin.right, CORE.bottom + 2.0)),
        "coll_east": ("Metal3", coll_east),
        "emit_stub": ("Metal5", emit_stub),
    }
    return points, loop


def pin_straps(draw, variant, trans):
    """Base and collector Metal1 straps of an npn13G2, from its pin shapes."""
    pins = draw.shapes_of(variant, trans, 8, 2)
    local = sorted(pins, key=lambda box: (trans.inverted() * box).center().y)
    return local[0], local[1]


def loop_pieces(devices, island_bottom, island_top, band_bottom, band_top, tm1_band, fingers, cbe_plate):
    """Metal and cuts from each Q1 device through Cbe and back, in four pieces.

    For each device: its base stack, the TopMetal1 rise and run to Cbe's
    nearest edge, its emitter stack, and the Metal5 rise and run to Cbe.
    """
    finger_width = min(x2 - x1 for x1, x2 in fingers)
    island = (island_bottom + island_top) / 2
    pieces = []
    for device in devices:
        base, emitter = device["base"], device["emitter"]
        centre = base.center().x
        lateral = max(cbe_plate.left - centre, centre - cbe_plate.right, 0.0)
        pieces.append((
            sheet("Metal1", island - base.center().y, base.width()) + cut_arrays(device["base_cuts"]),
            sheet("TopMetal1", cbe_plate.bottom - island, cbe_plate.width())
            + (sheet("TopMetal1", lateral, tm1_band.height()) if lateral else Path()),
            cut("Via1", device["emitter_via1"]) + cut_arrays(device["emitter_cuts"]),
            sheet("Metal5", (band_bottom + band_top) / 2 - emitter.center().y, finger_width)
            + (sheet("Metal5", lateral, band_top - band_bottom) if lateral else Path())))
    return pieces


# -----------------------------------------------------------------------------
# Bias: Q2, R1, R2, node B units and the clamp
# -----------------------------------------------------------------------------

def draw_bias(draw):
    row = Q1_Y

    # Q2 at the row's east end, in Q1's orientation
    q2 = []
    for x in Q2_X:
        variant, trans = draw.pcell("npn13G2", {"Nx": 1}, x, row, mirror=True)
        base, collector = pin_straps(draw, variant, trans)
        emitter = draw.shapes_of(variant, trans, 10, 0)[0]
        q2.append((base, collector, emitter))
    west, east = q2[0], q2[-1]

    # Q2 emitters to vss on Metal2, down to the tie row
    draw.box("Metal2", west[2].left - 4.0, west[2].bottom, east[2].right, west[2].top)
    drop = draw.box("Metal2", west[2].left - 4.0, TIE_ROW[0], west[2].left - 2.0, west[2].top)
    draw.cuts("Via1", drop.left + 0.05, TIE_ROW[0] + 0.05, drop.right - 0.05, TIE_ROW[1] - 0.05)

    # Q2 collectors to node B (iref)
    iref_x = (east[1].right + 1.2, east[1].right + 2.7)
    draw.box("Metal1", west[1].left, west[1].bottom, iref_x[1], west[1].top)
    draw.box("Metal1", iref_x[0], west[1].bottom, iref_x[1], row + 10.0)
    hub_y = RES_Y - 3.0
    draw.stack("Metal1", "Metal2", iref_x[0], row + 8.5, iref_x[1], row + 10.0)
    draw.box("Metal2", iref_x[0], row + 8.5, iref_x[1], hub_y + 1.5)

    # Q2 bases (nb2)
    base_top = west[0].bottom + 2.0
    draw.box("Metal1", west[0].left, west[0].bottom, east[0].right, base_top)
    nb2_x = (west[0].right + 0.8, east[0].left - 0.8)
    draw.stack("Metal1", "Metal2", nb2_x[0], west[0].bottom + 0.3, nb2_x[1], base_top)
    nb2_y = hub_y - 8.0
    draw.box("Metal2", nb2_x[0], base_top - 0.5, nb2_x[1], nb2_y + 1.5)
    draw.stack("Metal2", "Metal3", nb2_x[0], nb2_y, nb2_x[1], nb2_y + 1.5)

    # R1 and R2 side by side, all segments in one width and orientation
    columns = [RES_X + index * RES_PITCH for index in range(5)]
    r1_ends = resistor(draw, "rppd", 0.5, 15.5, columns[0], RES_Y)
    r2_ends = [resistor(draw, "rppd", 0.5, R2_SEGMENT_L, x, RES_Y) for x in columns[1:]]

    def join(a, b):
        draw.box("Metal1", a.left, a.bottom, b.right, a.top)

    join(r1_ends["a"], r2_ends[0]["a"])                  # iref at the bottom
    join(r2_ends[0]["b"], r2_ends[1]["b"])
    join(r2_ends[1]["a"], r2_ends[2]["a"])
    join(r2_ends[2]["b"], r2_ends[3]["b"])

    # iref hub under R1 and R2a
    iref_end = r1_ends["a"]
    draw.box("Metal1", iref_end.left, hub_y, r2_ends[0]["a"].right, iref_end.top)
    draw.stack("Metal1", "Metal2", iref_end.left, hub_y, r2_ends[0]["a"].right, hub_y + 1.5)
    draw.box("Metal2", iref_x[0], hub_y, r2_ends[0]["a"].right, hub_y + 1.5)

    # nb2 to the bottom of R2d
    nb2_end = r2_ends[3]["a"]
    draw.box("Metal1", nb2_end.left, nb2_y, nb2_end.right, nb2_end.top)
    draw.stack("Metal1", "Metal3", nb2_end.left - 0.3, nb2_y, nb2_end.right + 0.3, nb2_y + 1.5)
    draw.box("Metal3", nb2_x[0], nb2_y, nb2_end.right + 0.3, nb2_y + 1.5)

    # chk from the top of R1
    chk_end = r1_ends["b"]
    chk_y = chk_end.top + 1.0
    draw.box("Metal1", chk_end.left, chk_end.bottom, chk_end.right, chk_y + 1.0)
    draw.stack("Metal1", "Metal2", chk_end.left - 0.2, chk_y, chk_end.right + 0.2, chk_y + 1.0)
    draw.box("Metal2", CHANNEL_CHK[0], chk_y, chk_end.right + 0.2, chk_y + 1.0)
    draw.box("Metal2", CHANNEL_CHK[0], chk_y, CHANNEL_CHK[1], REGION.top)

    # R1's bypass: top plate to the node B plates on TopMetal1, bottom plate
    # on Metal5 across the iref channel to chk
    x, y, width, length = R1_BYPASS
    draw.pcell("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    draw.box("TopMetal1", x + width - 50.0, y + length - 2.0, x + width - 10.0, MIM_ROWS[0] + 2.0)
    tab_y = y + length / 2
    draw.box("Metal5", x + width, tab_y - 2.0, CHANNEL_CHK[1], tab_y + 2.0)
    draw.stack("Metal2", "Metal5", CHANNEL_CHK[0], tab_y - 2.0, CHANNEL_CHK[1], tab_y + 2.0)

    # iref up the channel on Metal4
    draw.stack("Metal2", "Metal4", CHANNEL_IREF[0], hub_y, CHANNEL_IREF[1], hub_y + 1.5)
    draw.box("Metal4", CHANNEL_IREF[0], hub_y, CHANNEL_IREF[1], REGION.top)

    # clamp NMOS with its own tie
    off_points = draw_clamp(draw, iref_x, hub_y)

    points = {
        "iref": ("Metal4", db.DBox(CHANNEL_IREF[0], REGION.top - 2.0, CHANNEL_IREF[1], REGION.top)),
        "chk": ("Metal2", db.DBox(CHANNEL_CHK[0], REGION.top - 2.0, CHANNEL_CHK[1], REGION.top)),
        "bias_off": off_points,
    }
    return points


def draw_clamp(draw, iref_x, hub_y):
    variant, trans = draw.pcell("nmos", {"w": "10u", "l": "0.13u", "ng": 2}, CLAMP_X, CLAMP_Y)
    strips = sorted(draw.shapes_of(variant, trans, 8, 0), key=lambda box: box.left)
    gates = sorted(draw.shapes_of(variant, trans, 5, 0), key=lambda box: box.left)
    source_a, drain, source_b = strips[0], strips[1], strips[2]

    # gates joined below the channel, contact on the bar
    bar_top = gates[0].bottom
    bar_bottom = bar_top - 0.42
    draw.box("GatPoly", gates[0].left, bar_bottom, gates[-1].right, bar_top)
    centre = (gates[0].left + gates[-1].right) / 2
    draw.box("Cont", centre - 0.08, bar_bottom + 0.13, centre + 0.08, bar_bottom + 0.29)
    draw.box("Metal1", centre - 0.15, bar_bottom - 1.6, centre + 0.15, bar_bottom + 0.34)
    draw.box("Metal1", centre - 0.6, bar_bottom - 1.6, centre + 0.6, bar_bottom - 0.6)
    draw.stack("Metal1", "Metal3", centre - 0.6, bar_bottom - 1.6, centre + 0.6, bar_bottom - 0.6)

    # sources joined above the channel, to the tie beside the device
    top = source_a.top
    draw.box("Metal1", source_a.left, source_a.bottom, source_a.right, top + 0.6)
    draw.box("Metal1", source_b.left, source_b.bottom, source_b.right, top + 0.6)
    draw.box("Metal1", source_a.left - 3.0, top + 0.3, source_b.right, top + 0.6)
    draw.pcell("ptap1", {"w": "1u", "l": "5u"}, source_a.left - 3.0, source_a.bottom)
    draw.box("Metal1", source_a.left - 3.0, source_a.bottom, source_a.left - 2.0, top + 0.6)
    draw.box("Metal1", source_a.left - 3.0, TIE_ROW[0], source_a.left - 2.0, source_a.bottom)

    # drain on Metal2 to the iref hub. The drain strip is widened to 0.21 um
    # so that a column of Via1 fits inside it (V1.c).
    strap = draw.box("Metal1", drain.left - 0.025, drain.bottom, drain.right + 0.025, drain.top)
    draw.cuts("Via1", strap.left + 0.01, strap.bottom + 0.3, strap.right - 0.01, strap.top - 0.3)
    draw.box("Metal2", strap.left - 0.05, strap.bottom + 0.25, strap.right + 0.05, top + 3.0)
    draw.box("Metal2", iref_x[0], top + 2.0, strap.right + 0.05, top + 3.0)
    draw.box("Metal2", iref_x[0], top + 2.0, iref_x[1], hub_y + 1.5)

    # bias_off up to the channel on Metal3
    draw.box("Metal3", centre - 0.6, bar_bottom - 1.6, centre + 0.6, OFF_Y + 1.0)
    draw.box("Metal3", CHANNEL_OFF[0], OFF_Y, centre + 0.6, OFF_Y + 1.0)
    draw.box("Metal3", CHANNEL_OFF[0], OFF_Y, CHANNEL_OFF[1], REGION.top)
    return ("Metal3", db.DBox(CHANNEL_OFF[0], REGION.top - 2.0, CHANNEL_OFF[1], REGION.top))


# -----------------------------------------------------------------------------
# MIM block: node B units, cfeed units and their vss plates
# -----------------------------------------------------------------------------

def draw_mim_block(draw):
    for y in MIM_ROWS:
        for x in MIM_COLUMNS:
            draw.pcell("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"}, x, y)

    # vss strip between the rows on the cfeed plates, stacked down to Metal1.
    # The node B plates below sit on vss_rf, a wide-line space away.
    gap_bottom = MIM_ROWS[0] + MIM_SIDE
    gap_top = MIM_ROWS[1]
    strip = (gap_bottom + PLATE_MARGIN + M5_WIDE_SPACE + 0.02, gap_top - PLATE_MARGIN)
    for x in MIM_COLUMNS:
        draw.box("Metal5", x - PLATE_MARGIN, strip[0], x + MIM_SIDE + PLATE_MARGIN, gap_top)
        draw.stack("Metal1", "Metal5", x, strip[0], x + MIM_SIDE, strip[1])
    draw.box("Metal1", REGION.left, strip[0], REGION.right, strip[1])

    # node B plates joined across the channels, clear of the iref island
    bottom = MIM_ROWS[0]
    for left, right in zip(MIM_COLUMNS, MIM_COLUMNS[1:]):
        draw.box("Metal5", left + MIM_SIDE, bottom + 2.0, right, bottom + 12.0)

    # vss_rf tap below the east plate, up to the strap
    draw.box("Metal5", VSS_RF_STRAP[0], bottom - 10.2, VSS_RF_STRAP[1], bottom)
    draw.stack("Metal5", "TopMetal2", VSS_RF_STRAP[0], bottom - 10.2, VSS_RF_STRAP[1], bottom - 2.2)

    # top plates joined across the channels
    for y in MIM_ROWS:
        middle = y + MIM_SIDE / 2
        for left, right in zip(MIM_COLUMNS, MIM_COLUMNS[1:]):
            draw.box("TopMetal1", left + MIM_SIDE - 1.0, middle - 5.0, right + 1.0, middle + 5.0)

    # iref reaches the node B plates through a Metal5 island in the channel
    middle = MIM_ROWS[0] + MIM_SIDE / 2
    draw.box("Metal5", CHANNEL_IREF[0], middle - 4.0, CHANNEL_OFF[1], middle + 4.0)
    draw.cuts("Via4", CHANNEL_IREF[0] + 0.05, middle - 3.95, CHANNEL_IREF[1] - 0.05, middle + 3.95)
    draw.cuts("TopVia1", CHANNEL_IREF[0] + 0.42, middle - 3.5, CHANNEL_OFF[1] - 0.42, middle + 3.5)

    # vss pin on the north edge, on the cfeed units' bottom plates; Rc's
    # island splits the Metal5 in two
    top = MIM_ROWS[1] + MIM_SIDE
    west = draw.box("Metal5", MIM_COLUMNS[0] - PLATE_MARGIN, top, RC_X - 1.0, REGION.top)
    draw.box("Metal5", DAMP_X + 11.0, top, MIM_COLUMNS[-1] + MIM_SIDE + PLATE_MARGIN, REGION.top)
    pin = db.DBox(west.left, REGION.top - 2.0, west.right, REGION.top)

    # Each cfeed unit returns from its plate to the plate's north edge, then
    # along the strip to the pin. Three equal capacitors with returns R_i
    # act as one with the mean R_i over three.
    returns = []
    for x in MIM_COLUMNS:
        lateral = max(abs(x + MIM_SIDE / 2 - pin.center().x) - MIM_SIDE / 2, 0.0)
        path = sheet("Metal5", MIM_SIDE, MIM_SIDE) * (1.0 / 3.0)
        if lateral:
            path = path + sheet("Metal5", lateral, REGION.top - top)
        returns.append(path)
    ROUTES["vss_return"] = Path(sum(path.ohm for path in returns) / len(returns) ** 2,
                                sum(path.ohm * path.tc1 for path in returns) / sum(path.ohm for path in returns),
                                sum(path.nh for path in returns) / len(returns) ** 2)
    return strip, ("Metal5", pin)


# -----------------------------------------------------------------------------
# Collector feed: Rc and the cfeed units
# -----------------------------------------------------------------------------

def draw_collector_feed(draw):
    ends = resistor(draw, "rppd", 10, 2.0, RC_X, RC_Y)
    cfeed_end, vcc_end = ends["a"], ends["b"]

    # vcc end up to the north edge on Metal2
    draw.box("Metal1", vcc_end.left, vcc_end.bottom, vcc_end.right, vcc_end.bottom + 1.8)
    draw.stack("Metal1", "Metal2", vcc_end.left, vcc_end.top + 0.3, vcc_end.right, vcc_end.bottom + 1.8)
    vcc = draw.box("Metal2", vcc_end.left, vcc_end.top + 0.3, vcc_end.right, REGION.top)

    # cfeed end to the pin tab on a TopMetal1 island above the plates
    plate_top = MIM_ROWS[1] + MIM_SIDE + PLATE_MARGIN
    island = (plate_top + 0.8, cfeed_end.top)
    draw.box("Metal1", cfeed_end.left, island[0], cfeed_end.right, cfeed_end.top)
    draw.stack("Metal1", "TopMetal1", cfeed_end.left, island[0], cfeed_end.right, island[1])
    tab_x = cfeed_end.right + 4.0
    draw.box("TopMetal1", cfeed_end.left - 0.5, island[0], tab_x + 4.0, island[1] + 0.42)
    cfeed = draw.box("TopMetal1", tab_x, island[0], tab_x + 4.0, REGION.top)

    # damping resistor from the tab down to the top plates
    ends = resistor(draw, "rsil", 10, 3.0, DAMP_X, DAMP_Y)
    lower, upper = ends["a"], ends["b"]
    draw.box("Metal1", lower.left, plate_top + 0.7, lower.right, lower.top)
    draw.stack("Metal1", "TopMetal1", lower.left, plate_top + 0.7, lower.right, lower.bottom)
    draw.box("TopMetal1", lower.left, MIM_ROWS[1] + MIM_SIDE - 1.0, lower.right, lower.bottom)
    draw.box("Metal1", upper.left, upper.bottom, upper.right, REGION.top - 0.8)
    draw.stack("Metal1", "TopMetal1", upper.left, upper.top + 0.4, upper.right, REGION.top - 0.8)
    draw.box("TopMetal1", tab_x + 2.0, upper.top + 0.4, upper.right, REGION.top - 0.8)

    return {
        "vcc": ("Metal2", db.DBox(vcc.left, REGION.top - 2.0, vcc.right, REGION.top)),
        "cfeed": ("TopMetal1", db.DBox(cfeed.left, REGION.top - 2.0, cfeed.right, REGION.top)),
    }


# -----------------------------------------------------------------------------
# Substrate ties and vss
# -----------------------------------------------------------------------------

def draw_ties(draw, mim_strip):
    width = REGION.width() - 2 * VSS_SPINE_W - 2.0
    draw.pcell("ptap1", {"w": f"{width}u", "l": "1u"}, REGION.left + VSS_SPINE_W + 1.0, TIE_ROW[0] + 0.5)
    draw.box("Metal1", REGION.left, TIE_ROW[0], REGION.right, TIE_ROW[1])

    # spines joining the tie row and the MIM strip
    points = {}
    for side, x1 in (("west", REGION.left), ("east", REGION.right - VSS_SPINE_W)):
        x2 = x1 + VSS_SPINE_W
        draw.box("Metal2", x1, TIE_ROW[0], x2, mim_strip[1])
        draw.stack("Metal1", "Metal2", x1, TIE_ROW[0], x2, mim_strip[0] - 1.0)
        points[f"vss_{side}_m1"] = ("Metal1", db.DBox(x1, TIE_ROW[0], x2, TIE_ROW[1]))
        points[f"vss_{side}_m2"] = ("Metal2", db.DBox(x1, mim_strip[0], x2, mim_strip[1]))
    return points


# -----------------------------------------------------------------------------
# Attenuator side: series switch, shunt arm and series arm end
# -----------------------------------------------------------------------------
# Drawn once for the rfin side in core coordinates and mirrored about the
# core's centre line for the rfout side.

CORE          = db.DBox(0.0, 0.0, 440.0, 340.0)
RING          = 4.0              # vss ring, Metal1 and Metal2 over a tie
TRUNK         = (6.0, 14.0)      # pin trunk, Metal3
RF_PIN        = (196.0, 202.0)   # rfin and rfout on the trunk, level with the drain bus
DRAIN_BUS     = 6.0              # Metal2 to Metal5 over the series switch's drain bar
LB_IN_PIN     = (69.0, 98.0)     # TopMetal1 from Cin's top plate to the south edge
LNA_OUT_SHEET = 150.0            # bottom of the Metal3 to Metal5 sheet under Mso's sources
LNA_OUT_COLUMN = 24.0            # TopMetal1 column from Cout's top plate to that sheet
HG_RISER      = (99.5, 102.0)    # Metal3
LG_RISER      = (104.0, 106.5)   # Metal3
HG_BUS        = (14.0, 16.5)     # Metal4
LG_BUS        = (9.0, 11.5)      # Metal4
MID           = (47.0, 49.0)     # series arm middle, Metal2
VSS_STRAP     = (250.0, 253.0)   # Metal2 from the ring to the centre spines
FINGER_PITCH  = 0.51


def draw_switch(layout, name, width, fingers, source_to_tie=False):
    """NMOS with its source comb below, drain comb above and gate bar on top.

    Returns the cell and its Metal1 source, drain, gate and tie boxes.
    """
    draw = Canvas(layout, layout.create_cell(name))
    draw.pcell("nmos", {"w": f"{width}u", "l": "0.13u", "ng": fingers}, 0, 0)
    height = width / fingers
    right = 0.07 + fingers * FINGER_PITCH + 0.16
    for index in range(fingers + 1):
        x = 0.07 + index * FINGER_PITCH
        if index % 2 == 0:
            draw.box("Metal1", x, -0.8, x + 0.16, 0)
        else:
            draw.box("Metal1", x, height, x + 0.16, height + 0.8)
    # Source and drain bars 2 um deep, so that each takes four rows of Via1
    # along the switch
    boxes = {
        "s": draw.box("Metal1", 0.07, -2.95, right, -0.8),
        "d": draw.box("Metal1", 0.07, height + 0.8, right, height + 2.8),
    }

    # gate fingers up past the drain comb to a contacted poly bar
    last_gate = 0.34 + (fingers - 1) * FINGER_PITCH
    for index in range(fingers):
        x = 0.34 + index * FINGER_PITCH
        draw.box("GatPoly", x, height + 0.18, x + 0.13, height + 3.4)
        draw.box("Cont", x - 0.015, height + 3.47, x + 0.145, height + 3.63)
    draw.box("GatPoly", 0.14, height + 3.3, last_gate + 0.33, height + 3.8)
    boxes["g"] = draw.box("Metal1", 0.2, height + 3.4, last_gate + 0.27, height + 3.7)

    draw.tie(0.07, -4.2, right, -3.2)
    boxes["tie"] = db.DBox(0.07, -4.2, right, -3.2)
    if source_to_tie:
        draw.box("Metal1", 0.07, -3.2, right, -2.95)
    return draw.cell, boxes


def comb(count):
    """Metal1 comb fingers of a switch from the diffusion to its bar, in parallel."""
    return sheet("Metal1", 0.8, 0.16) * (1.0 / count)


# Metal1 terminal strips of the straight resistor PCells: outer and inner
# edge, measured from the end of the body
TERMINAL = {"rppd": (0.43, 0.13), "rsil": (0.33, 0.07)}


def resistor(draw, model, width, length, x, y):
    """Straight rppd or rsil; returns its bottom (a) and top (b) Metal1 terminals."""
    draw.pcell(model, {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    outer, inner = TERMINAL[model]
    return {"a": db.DBox(x + 0.02, y - outer, x + width - 0.02, y - inner),
            "b": db.DBox(x + 0.02, y + length + inner, x + width - 0.02, y + length + outer)}


def cmim(draw, side, x, y):
    """MIM unit; returns its top plate (TopMetal1), bottom plate (Metal5) and top cuts."""
    variant, trans = draw.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return {"top": db.DBox(x + 0.36, y + 0.36, x + side - 0.36, y + side - 0.36),
            "bottom": db.DBox(x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6),
            "vmim": len(draw.shapes_of(variant, trans, *LAYERS["Vmim"]))}


def moved(boxes, trans):
    return {key: trans * box for key, box in boxes.items()}


def gate_resistor(draw, gate, riser):
    """10 kOhm gate resistor above a gate bar, fed from a control riser on Metal4."""
    ends = resistor(draw, "rppd", 0.5, 19, gate.right + 3, gate.top + 0.6)
    draw.box("Metal1", gate.right - 1, gate.bottom, ends["a"].right, ends["a"].top)
    pad = draw.box("Metal1", ends["b"].left, ends["b"].bottom, ends["b"].right, ends["b"].bottom + 0.9)
    draw.stack("Metal1", "Metal4", pad.left, pad.bottom, pad.right, pad.top)
    draw.box("Metal4", min(pad.left, riser[0]), pad.bottom, max(pad.right, riser[1]), pad.top)
    draw.stack("Metal3", "Metal4", riser[0], pad.bottom, riser[1], pad.top)


# -----------------------------------------------------------------------------
# ESD diodes and the vcc ring
# -----------------------------------------------------------------------------
# The kit's 2 kV cells: diodevdd_2kv has its pad and vcc pins on Metal2 and
# its outer Metal1 ring on vss; diodevss_2kv has its pad and vss pins on
# Metal2 and its outer Metal1 ring, over an NWell, on vcc.

ESD_X         = 6.8              # pad diodes under the pin trunk
ESD_Y         = {"diodevdd_2kv": 60.5, "diodevss_2kv": 124.0}
EMIT_ESD_Y    = 8.0
ESD_RING      = 1.35             # outer Metal1 ring of the kit's cells
VCC_RING      = 4.0              # TopMetal2 over the vss ring
VCC_TAP       = 4.0              # square stack to a TopMetal2 tab
SIDE_TAP_X    = 18.5


def esd(draw, model, x, y, mirror=False):
    """Kit ESD cell, mirrored in x on request; returns its pad and rail pins and outline."""
    variant, trans = draw.pcell("esd", {"model": model}, x, y, mirror=mirror, rotation=2 if mirror else 0)
    pins = sorted(draw.shapes_of(variant, trans, 10, 2), key=lambda box: (trans.inverted() * box).center().x)
    outline = max(draw.shapes_of(variant, trans, 8, 0), key=lambda box: box.area())
    return {"pad": pins[0], "rail": pins[1], "outline": outline}


def vcc_tap(draw, lower, x, middle, tab_from):
    """Stack from a diode's vcc side up to a TopMetal2 tab of the vcc ring."""
    draw.stack(lower, "TopMetal2", x, middle - VCC_TAP / 2, x + VCC_TAP, middle + VCC_TAP / 2)
    if tab_from == "west":
        draw.box("TopMetal2", CORE.left, middle - VCC_TAP / 2, x + VCC_TAP, middle + VCC_TAP / 2)
    else:
        draw.box("TopMetal2", x, CORE.bottom, x + VCC_TAP, middle + VCC_TAP / 2)


def pad_diodes(draw):
    """Both diodes of an RF pin under its trunk, in side coordinates."""
    to_vcc = esd(draw, "diodevdd_2kv", ESD_X, ESD_Y["diodevdd_2kv"])
    to_vss = esd(draw, "diodevss_2kv", ESD_X, ESD_Y["diodevss_2kv"])
    for cell in (to_vcc, to_vss):
        pad = cell["pad"]
        draw.cuts("Via2", TRUNK[0] + 0.05, pad.bottom + 0.05, pad.right - 0.05, pad.top - 0.05)

    # diode to vcc: outer ring to the vss ring, rail pin to the vcc ring
    ring, rail = to_vcc["outline"], to_vcc["rail"]
    draw.box("Metal1", RING, ring.bottom + 4.0, ring.left + ESD_RING, ring.top - 4.0)
    middle = rail.center().y
    draw.box("Metal2", rail.left, middle - VCC_TAP / 2, SIDE_TAP_X + VCC_TAP, middle + VCC_TAP / 2)
    vcc_tap(draw, "Metal2", SIDE_TAP_X, middle, "west")

    # diode to vss: rail pin over the cell's top to the vss ring, outer ring
    # to the vcc ring
    ring, rail = to_vss["outline"], to_vss["rail"]
    draw.box("Metal2", rail.left, rail.top - 1.0, rail.right, ring.top + 5.0)
    draw.box("Metal2", CORE.left, ring.top + 1.0, rail.right, ring.top + 5.0)
    middle = ring.center().y
    draw.box("Metal1", ring.right - ESD_RING, middle - VCC_TAP / 2, SIDE_TAP_X + VCC_TAP, middle + VCC_TAP / 2)
    vcc_tap(draw, "Metal1", SIDE_TAP_X, middle, "west")


def emit_diodes(draw, emit):
    """Diodes of the emit pin on either side of its Metal5 stub, above the vss ring.

    Their vcc taps sit near the cells' top, clear of the stub's Metal5 link
    from the emitter sheet. Returns the link's y span.
    """
    to_vcc = esd(draw, "diodevdd_2kv", emit.right + 4.07, EMIT_ESD_Y)
    to_vss = esd(draw, "diodevss_2kv", emit.left - 3.43, EMIT_ESD_Y, mirror=True)

    # emit down to Metal2 and across both pads, within their solid pin parts
    link = (to_vcc["pad"].bottom + 4.0, to_vcc["pad"].top - 4.0)
    draw.stack("Metal2", "Metal5", emit.left, link[0], emit.right, link[1])
    draw.box("Metal2", to_vss["pad"].left, link[0], to_vcc["pad"].right, link[1])

    # diode to vcc east of the stub
    ring, rail = to_vcc["outline"], to_vcc["rail"]
    draw.box("Metal1", ring.left, RING - 2.0, ring.right, ring.bottom + ESD_RING)
    middle = ring.top - ESD_RING - VCC_TAP / 2 - 1.0
    tap_x = rail.right + 1.0
    draw.box("Metal2", rail.left, middle - VCC_TAP / 2, tap_x + VCC_TAP, middle + VCC_TAP / 2)
    vcc_tap(draw, "Metal2", tap_x, middle, "south")

    # diode to vss west of the stub
    ring, rail = to_vss["outline"], to_vss["rail"]
    draw.box("Metal2", rail.left, CORE.bottom, rail.right, rail.bottom + 1.0)
    middle = ring.top - ESD_RING - VCC_TAP / 2 - 1.0
    tap_x = rail.left - 1.0 - VCC_TAP
    draw.box("Metal1", tap_x, middle - VCC_TAP / 2, ring.left + 1.0, middle + VCC_TAP / 2)
    vcc_tap(draw, "Metal1", tap_x, middle, "south")
    return link


def draw_vcc_ring(draw, vcc):
    """TopMetal2 ring over the vss ring, fed from the vcc pin at the north edge."""
    width, height = CORE.width(), CORE.top
    for x1, y1, x2, y2 in ((0, 0, width, VCC_RING), (0, 0, VCC_RING, height),
                           (width - VCC_RING, 0, width, height), (0, height - VCC_RING, width, height)):
        draw.box("TopMetal2", x1, y1, x2, y2)
    draw.stack("Metal2", "TopMetal2", vcc.left + 1.0, height - VCC_RING, vcc.right - 1.0, height - 0.4)


def draw_side(layout):
    draw = Canvas(layout, layout.create_cell("attenuator_side"))
    ties = []

    # pin trunk, control risers and their half of the south buses
    draw.box("Metal3", TRUNK[0], 40, TRUNK[1], 240)
    pad_diodes(draw)
    for riser, bus in ((HG_RISER, HG_BUS), (LG_RISER, LG_BUS)):
        draw.box("Metal3", riser[0], bus[0], riser[1], CORE.top)
        draw.stack("Metal3", "Metal4", riser[0], bus[0], riser[1], bus[1])
        draw.box("Metal4", riser[0], bus[0], CORE.center().x, bus[1])

    # series switch, drain to the trunk, source to the amplifier path
    switch, local = draw_switch(layout, "series_switch", 400, 80)
    pins = moved(local, draw.place(switch, db.DTrans(20.0, 190.0)))
    drain, source = pins["d"], pins["s"]
    drain_cuts = draw.stack("Metal1", "Metal2", drain.left, drain.bottom, drain.right, drain.top)
    bus = (drain.bottom, drain.bottom + DRAIN_BUS)
    drain_cuts.update(draw.stack("Metal2", "Metal5", drain.left, bus[0], drain.right, bus[1]))
    draw.stack("Metal3", "Metal5", TRUNK[0], bus[0], drain.left, bus[1])
    source_cuts = draw.stack("Metal1", "Metal3", source.left, source.bottom, source.right, source.top)
    gate_resistor(draw, pins["g"], HG_RISER)
    ties.append(pins["tie"])

    # pin to the drain fingers, the same on both sides
    trunk_x = (TRUNK[0] + TRUNK[1]) / 2
    ROUTES["rfin"] = ROUTES["rfout"] = (
        sheet(["Metal3", "Metal4", "Metal5"], drain.left - trunk_x, DRAIN_BUS)
        + fed_bar(["Metal2", "Metal3", "Metal4", "Metal5"], DRAIN_BUS, drain.width())
        + cut_arrays(drain_cuts) + comb(80 // 2))
    source_end = {"bar": source, "cuts": source_cuts, "comb": comb(80 // 2 + 1)}

    # shunt arm, two units and a switch to vss
    first = resistor(draw, "rppd", 8, 0.86, 18, 226)
    second = resistor(draw, "rppd", 8, 0.86, 18, 228)
    entry = first["a"]
    draw.box("Metal1", entry.left, entry.bottom - 1.2, entry.right, entry.top)
    draw.stack("Metal1", "Metal3", entry.left, entry.bottom - 1.2, entry.right, entry.bottom - 0.1)
    draw.box("Metal3", TRUNK[0], entry.bottom - 1.2, entry.left + 1, entry.bottom - 0.1)
    draw.box("Metal1", first["b"].left, first["b"].bottom, first["b"].right, second["a"].top)
    switch, local = draw_switch(layout, "shunt_switch", 60, 12, source_to_tie=True)
    pins = moved(local, draw.place(switch, db.DTrans(32.0, 232.0)))
    exit_ = second["b"]
    draw.box("Metal1", exit_.left, exit_.bottom, exit_.right, exit_.top + 0.6)
    draw.box("Metal1", exit_.right - 1, exit_.bottom, exit_.right, pins["d"].top)
    draw.box("Metal1", exit_.right - 1, pins["d"].bottom, pins["d"].left + 1, pins["d"].top)
    gate_resistor(draw, pins["g"], LG_RISER)
    ties.append(pins["tie"])

    # series arm end: switch from the trunk, one unit toward the middle
    switch, local = draw_switch(layout, "arm_switch", 60, 12)
    pins = moved(local, draw.place(switch, db.DTrans(20.0, 62.0)))
    drain, source = pins["d"], pins["s"]
    draw.stack("Metal1", "Metal3", drain.left, drain.bottom, drain.right, drain.top)
    draw.box("Metal3", TRUNK[0], drain.bottom, drain.left + 1, drain.top)
    gate_resistor(draw, pins["g"], LG_RISER)
    ties.append(pins["tie"])
    unit = resistor(draw, "rppd", 8, 0.86, 34, 52)
    draw.box("Metal1", source.right - 1, source.bottom, unit["b"].left + 1, source.top)
    draw.box("Metal1", unit["b"].left, unit["b"].bottom, unit["b"].left + 1, source.top)
    end = unit["a"]
    draw.box("Metal1", end.left, MID[0], end.right, end.top)
    draw.stack("Metal1", "Metal2", end.left, MID[0], end.right, MID[1])
    draw.box("Metal2", end.left, MID[0], CORE.center().x, MID[1])

    # ties to the ring on Metal2
    for tie in ties:
        draw.stack("Metal1", "Metal2", tie.left, tie.bottom, tie.right, tie.top)
        draw.box("Metal2", CORE.left, tie.bottom, tie.left + 1, tie.top)
    return draw.cell, source_end


# -----------------------------------------------------------------------------
# Core: ring, centre region, attenuator sides, Cin, Cout, returns and pins
# -----------------------------------------------------------------------------

def draw_ring(draw):
    width, height = CORE.width(), CORE.top
    # The north side stops short of the centre region, whose vcc and chk
    # leave the core there on Metal2.
    sides = [(0, 0, width, RING), (0, 0, RING, height), (width - RING, 0, width, height),
             (0, height - RING, 108, height), (332, height - RING, width, height)]
    for x1, y1, x2, y2 in sides:
        draw.box("Metal1", x1, y1, x2, y2)
        draw.box("Metal2", x1, y1, x2, y2)
    ties = [(0.5, 0.5, width - 0.5, 1.5), (0.5, 1.5, 1.5, height - 0.5),
            (width - 1.5, 1.5, width - 0.5, height - 0.5),
            (1.5, height - 1.5, 108, height - 0.5), (332, height - 1.5, width - 1.5, height - 0.5)]
    for tie in ties:
        draw.tie(*tie)

    # Metal1 and Metal2 joined every 20 um
    for step in range(1, int(width // 20)):
        draw.cuts("Via1", step * 20 + 0.05, 1.85, step * 20 + 1.95, 3.75)
    for step in range(1, int(height // 20)):
        for x in (1.8, width - 3.8):
            draw.cuts("Via1", x + 0.05, step * 20 + 5.05, x + 1.95, step * 20 + 6.95)


def draw_core(layout, points):
    draw = Canvas(layout, layout.create_cell("lna_core"))
    draw_ring(draw)
    middle = CORE.center().x
    side, source_end = draw_side(layout)
    draw.place(side, db.DTrans())
    mirror = db.DTrans(2, True, CORE.width(), 0)
    draw.place(side, mirror)

    def source_side(bar, feed_x):
        """Switch source fingers and bar, fed at feed_x."""
        return (source_end["comb"] + cut_arrays(source_end["cuts"])
                + fed_bar(["Metal1", "Metal2", "Metal3"], bar.height(), feed_x - bar.left, bar.right - feed_x))

    # Cin: bottom plate on lna_in, top plate to the lb_in pin. Msi's source
    # bar drops straight onto the bottom plate through a sheet of Metal3 to
    # Metal5 as wide as the switch.
    cin = cmim(draw, 57.7, 40, 100)
    bar = source_end["bar"]
    sheet_box = db.DBox(bar.left, cin["bottom"].top - 1.0, bar.right, bar.top)
    sheet_cuts = draw.strips("Metal3", "Metal5", sheet_box.left, sheet_box.bottom, sheet_box.right, bar.bottom)
    lb_in = draw.box("TopMetal1", LB_IN_PIN[0], 0, LB_IN_PIN[1], cin["top"].bottom + 2)
    ROUTES["lna_in"] = (source_end["comb"] + cut_arrays(source_end["cuts"])
                        + cut_arrays(sheet_cuts) * 0.5
                        + sheet(["Metal3", "Metal4", "Metal5"], bar.bottom - cin["bottom"].top, bar.width()))
    ROUTES["lb_in"] = sheet("TopMetal1", cin["top"].bottom, lb_in.width()) + cut("Vmim", cin["vmim"])

    # Cout: bottom plate on coll, top plate on lna_out. The top plate rises
    # on a TopMetal1 column to a sheet under Mso's source bar.
    cout = cmim(draw, 28.3, 345, 66)
    bar = mirror * source_end["bar"]
    sheet_box = db.DBox(bar.left, LNA_OUT_SHEET, bar.right - 4.0, bar.bottom)
    sheet_cuts = draw.strips("Metal3", "Metal5", sheet_box.left, sheet_box.bottom, sheet_box.right, sheet_box.top)
    column = draw.box("TopMetal1", sheet_box.left, cout["top"].bottom, sheet_box.left + LNA_OUT_COLUMN,
                      sheet_box.top)
    draw.box("TopMetal1", cout["top"].right - 4.0, cout["top"].bottom, column.left + 1.0, cout["top"].top)
    # TopVia1 from the column onto each strip of the sheet under it, none
    # over a slit, which has no Metal5 (TV1.c)
    inset = TV1_TOP_ENCLOSE
    column_cuts = 0
    for left, right in strip_spans(sheet_box.left, sheet_box.right):
        x1, x2 = max(left, column.left) + inset, min(right, column.right) - inset
        if x2 - x1 >= CUT_SIZE["TopVia1"]:
            column_cuts += draw.cuts("TopVia1", x1, sheet_box.bottom + inset, x2, sheet_box.top - inset)
    ROUTES["lna_out"] = (cut("Vmim", cout["vmim"])
                         + sheet("TopMetal1", sheet_box.center().y - cout["top"].center().y, LNA_OUT_COLUMN)
                         + cut("TopVia1", column_cuts) + cut_arrays(sheet_cuts) * 0.5
                         + sheet(["Metal3", "Metal4", "Metal5"], bar.bottom - sheet_box.center().y, bar.width())
                         + source_end["comb"] + cut_arrays(source_end["cuts"]))

    # collector bus on to Cout's bottom plate
    coll = points["coll_east"][1]
    draw.box("Metal5", coll.left, coll.bottom, cout["bottom"].left + 1, coll.top)
    ROUTES["coll_cout"] = ROUTES["coll_cout"] + sheet("Metal5", cout["bottom"].left - coll.right, coll.height())

    # rfin return and rfout shunt
    ends = resistor(draw, "rppd", 0.5, 19.6, 18, 100)
    draw.stack("Metal1", "Metal3", 8, ends["b"].bottom, 13, ends["b"].bottom + 1)
    draw.box("Metal1", 8, ends["b"].bottom, ends["b"].right, ends["b"].bottom + 1)
    draw.box("Metal1", 0, ends["a"].bottom - 0.4, ends["a"].right, ends["a"].top)
    ends = resistor(draw, "rppd", 1, 7.6, 421, 100)
    draw.stack("Metal1", "Metal3", 427, ends["b"].bottom, 432, ends["b"].bottom + 1)
    draw.box("Metal1", ends["b"].left, ends["b"].bottom, 432, ends["b"].bottom + 1)
    draw.box("Metal1", ends["a"].left, ends["a"].bottom - 0.4, CORE.right, ends["a"].top)

    # T switch at the middle of the series arm, gate from the hg_on bus
    switch, local = draw_switch(layout, "tee_switch", 40, 8, source_to_tie=True)
    tee = moved(local, draw.place(switch, db.DTrans(210.0, 30.0)))
    drain = tee["d"]
    draw.stack("Metal1", "Metal2", drain.left, drain.bottom, drain.right, drain.top)
    draw.box("Metal2", drain.left, drain.bottom, drain.left + 2, MID[1])
    draw.box("Metal1", tee["tie"].left, 0, tee["tie"].left + 1, tee["tie"].top)
    gate = tee["g"]
    ends = resistor(draw, "rppd", 0.5, 19, gate.right + 3, gate.top + 0.6)
    draw.box("Metal1", gate.right - 1, gate.bottom, ends["a"].right, ends["a"].top)
    pad = ends["b"]
    draw.box("Metal1", pad.left, pad.bottom, pad.right, pad.bottom + 0.9)
    draw.stack("Metal1", "Metal4", pad.left - 0.3, pad.bottom, pad.right + 0.3, pad.bottom + 0.9)
    draw.box("Metal4", pad.left - 0.3, HG_BUS[0], pad.right + 0.3, pad.bottom + 0.9)

    # control bypasses, top plate on the riser, bottom plate on the ring
    lg_riser = (CORE.width() - LG_RISER[1], CORE.width() - LG_RISER[0])
    for x, riser, ring_x in ((56, HG_RISER, 0), (CORE.width() - 92, lg_riser, CORE.width() - RING)):
        plates = cmim(draw, 36, x, 290)
        draw.box("TopMetal1", min(plates["top"].right - 4, riser[0]), 300,
                 max(plates["top"].left + 4, riser[1]), 304)
        draw.stack("Metal3", "TopMetal1", riser[0], 300, riser[1], 304)
        draw.box("Metal5", min(ring_x, plates["bottom"].right - 1), 292,
                 max(ring_x + RING, plates["bottom"].left + 1), 296)
        draw.stack("Metal2", "Metal5", ring_x, 292, ring_x + RING, 296)

    # centre region vss to the ring
    for name in ("vss_west_m2", "vss_east_m2"):
        spine = points[name][1]
        x1, x2 = (0, spine.right) if spine.left < middle else (spine.left, CORE.right)
        draw.box("Metal2", x1, VSS_STRAP[0], x2, VSS_STRAP[1])
        draw.box("Metal2", spine.left, VSS_STRAP[0], spine.right, spine.top)
    for name in ("vss_west_m1", "vss_east_m1"):
        tie_row = points[name][1]
        draw.box("Metal1", tie_row.left + 0.5, 0, tie_row.left + 2.0, tie_row.top)


    # pins
    pins = {
        "rfin": ("Metal3", draw.box("Metal3", 0, RF_PIN[0], TRUNK[1], RF_PIN[1])),
        "rfout": ("Metal3", draw.box("Metal3", CORE.right - TRUNK[1], RF_PIN[0], CORE.right, RF_PIN[1])),
        "lb_in": ("TopMetal1", lb_in),
        "hg_on": ("Metal3", db.DBox(HG_RISER[0], CORE.top - 4, HG_RISER[1], CORE.top)),
        "lg_on": ("Metal3", db.DBox(lg_riser[0], CORE.top - 4, lg_riser[1], CORE.top)),
    }
    for name in ("base", "emit", "coll", "iref", "chk", "bias_off", "vcc", "cfeed", "vss", "vss_rf"):
        pins[name] = points[name]
    stub = points["emit_stub"][1]
    link = emit_diodes(draw, stub)
    draw.box("Metal5", pins["emit"][1].right - 1.0, link[0], stub.right, link[1])
    draw_vcc_ring(draw, pins["vcc"][1])

    for name, (layer, box) in pins.items():
        edge = box
        if box.bottom <= CORE.bottom + 1e-6:
            edge = db.DBox(box.left, 0, box.right, min(box.top, 2.0))
        draw.label(layer, name, edge)
    return draw.cell


def draw_vss_rf(draw):
    """vss_rf pin, the vcc bypass with its resistor, and the strap north."""
    x, y, width, length = VCC_BYPASS
    draw.pcell("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)

    # top plate on the vcc ring above it
    top = draw.box("TopMetal1", x + 4.5, 0.3, x + width - 4.5, y + 1.0)
    inset = CUT_ENCLOSE["TopVia2"]
    draw.cuts("TopVia2", top.left + inset, top.bottom + inset, top.right - inset, VCC_RING - inset)

    # resistor: a end to the pin, b end to the bottom plate
    ends = resistor(draw, "rsil", 8, 5.2, VSS_RF_PIN[0], DEC_R_Y)
    lower, upper = ends["a"], ends["b"]
    draw.box("Metal1", lower.left, 17.5, lower.right, lower.top)
    draw.stack("Metal1", "TopMetal1", lower.left, 17.5, lower.right, 20.5)
    draw.box("Metal1", upper.left, upper.bottom, upper.right, 32.5)
    draw.stack("Metal1", "Metal5", upper.left, 29.0, upper.right, 32.5)
    draw.box("Metal5", upper.left, 29.0, x, 32.5)

    # pin and the strap to the node B plates
    pin = draw.box("TopMetal1", VSS_RF_PIN[0], 0, VSS_RF_PIN[1], 20.5)
    draw.box("TopMetal2", VSS_RF_STRAP[0], 6.0, VSS_RF_STRAP[1], MIM_ROWS[0] - 2.2)
    draw.cuts("TopVia2", VSS_RF_STRAP[0] + inset, 6.0 + inset, VSS_RF_STRAP[1] - inset, 20.5 - inset)
    return {"vss_rf": ("TopMetal1", db.DBox(pin.left, 0, pin.right, 2.0))}


def draw_centre(layout):
    draw = Canvas(layout, layout.create_cell("gain_bias"))
    points, loop = draw_gain_stage(draw)
    points.update(draw_bias(draw))
    mim_strip, points["vss"] = draw_mim_block(draw)
    points.update(draw_collector_feed(draw))
    points.update(draw_ties(draw, mim_strip))
    points.update(draw_vss_rf(draw))
    return draw.cell, points, loop


def build():
    # The kit's PCell library writes preprocessed modules under one fixed name
    # in the temporary folder and deletes them, so parallel runs must not
    # share that folder.
    with tempfile.TemporaryDirectory(prefix="pycell_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = None

    ROUTES.clear()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    centre, points, loop = draw_centre(layout)
    top = draw_core(layout, points)
    top.insert(db.DCellInstArray(centre.cell_index(), db.DTrans()))
    return layout, top, points, loop


def cbe_in_netlist(path):
    """True when a netlist holds Cbe with its top plate on base, bottom on emit,
    or on their Cbe sides where the route resistance is split off.

    The loop figure assumes that plate order (TopMetal1 on the base side,
    Metal5 on the emitter side), so it is printed only for a circuit that
    has it.
    """
    with open(path) as netlist:
        for line in netlist:
            words = line.lower().split()
            if len(words) < 4 or words[3] != "cap_cmim" or words[1:3] not in (["base", "emit"],
                                                                                 ["base_cbe", "emit_cbe"]):
                continue
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if all(abs(float(sizes.get(key, "0").rstrip("u")) - CBE_SIDE) < 0.01 for key in ("w", "l")):
                return True
    return False


# -----------------------------------------------------------------------------
# Route figures and the routes file
# -----------------------------------------------------------------------------
# Each budget row sums the pieces that carry one signal current, from pin
# to device or device to device.

BUDGETS = {
    "input_routes_ohm": ("rfin", "lna_in", "lb_in", "base", "base_q1", "emit", "emit_q1"),
    "coll_pin_ohm":     ("coll", "coll_q1"),
    "coll_cout_ohm":    ("coll_q1", "coll_cout"),
    "mso_path_ohm":     ("lna_out", "rfout"),
    "vss_return_ohm":   ("vss_return",),
}


def route_figures(routes):
    lines = [f"route_{name}_ohm = {path.ohm:.4f}" for name, path in sorted(routes.items())]
    for figure, names in BUDGETS.items():
        lines.append(f"{figure} = {sum(routes[name].ohm for name in names):.4f}")
    return lines


def routes_missing(path, routes):
    """Routes whose resistor is absent from a netlist or differs from the drawing."""
    found = {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if words and words[0].lower().startswith("rroute_"):
                found[words[0][len("rroute_"):].lower()] = float(words[3])
    return [name for name, path in sorted(routes.items())
            if name not in found or abs(found[name] - path.ohm) > 1e-5]


def routes_toml(routes):
    lines = ["# lna_core_routes.toml  Drawn route resistance, written by layout/lna_core.py",
             "# ohm at 27 C with typical sheet and cut resistances; tc1 in 1/K from 27 C;",
             "# nh a straight-bar estimate", ""]
    for name, path in sorted(routes.items()):
        lines += [f"[{name}]", f"ohm = {path.ohm:.6f}", f"tc1 = {path.tc1:.7f}", f"nh  = {path.nh:.4f}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Draw the LNA core")
    parser.add_argument("--loop-resistance", action="store_true", help="print the Cbe loop resistance only")
    parser.add_argument("--route-figures", action="store_true", help="print the route resistances only")
    parser.add_argument("--netlist", help="a netlist that must hold Cbe (--loop-resistance) or the routes (--route-figures)")
    parser.add_argument("--points", action="store_true", help="print the connection points")
    parser.add_argument("--routes", help="write the route resistances to this file")
    parser.add_argument("--out", default=GDS_PATH)
    args = parser.parse_args()

    with contextlib.redirect_stdout(io.StringIO()):
        layout, top, points, loop = build()

    if args.route_figures:
        if args.netlist:
            try:
                missing = routes_missing(args.netlist, ROUTES)
            except (OSError, ValueError) as error:
                sys.exit(f"lna_core: cannot read {args.netlist}: {error}")
            if missing:
                sys.exit(f"lna_core: {args.netlist} does not carry the drawn routes: {', '.join(missing)}")
        print("\n".join(route_figures(ROUTES)))
        return
    if args.routes:
        os.makedirs(os.path.dirname(args.routes) or ".", exist_ok=True)
        with open(args.routes, "w") as out:
            out.write(routes_toml(ROUTES))

    if args.loop_resistance:
        try:
            found = args.netlist is None or cbe_in_netlist(args.netlist)
        except (OSError, ValueError) as error:
            sys.exit(f"lna_core: cannot read {args.netlist}: {error}")
        if not found:
            sys.exit(f"lna_core: {args.netlist} holds no Cbe from base to emit")
        print(f"cbe_loop_ohm = {loop:.3f}")
        return
    if args.points:
        for name, (layer, box) in points.items():
            print(f"{name:12s} {layer:10s} {box.left:8.2f} {box.bottom:8.2f} {box.right:8.2f} {box.top:8.2f}")

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
