#!/usr/bin/env python3
# =============================================================================
# esd_trace.py  ESD cells of the drawn core traced to its nets
# =============================================================================

import argparse
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers (sg13g2.lyp)
# -----------------------------------------------------------------------------

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# cut between each metal and the next one up
VIAS = {
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Via3":      (49, 0),
    "Via4":      (66, 0),
    "TopVia1":   (125, 0),
    "TopVia2":   (133, 0),
}

PIN_PURPOSE   = 2
LABEL_PURPOSE = 25
TEXT          = (63, 0)
RECOG_ESD     = (99, 30)

# -----------------------------------------------------------------------------
# Kit ESD cells
# -----------------------------------------------------------------------------

LIBRARY    = "SG13_dev"
PCELL      = "esd"
MODELS     = ("diodevdd_2kv", "diodevss_2kv")
SUPPLY     = "vcc"
GROUND     = "vss"
PIN_METALS = ("Metal1", "Metal2")

# PCell TEXT labels in the models' pin order
TERMINALS  = ("VDD", "PAD", "VSS")
RAILS      = {"VDD": SUPPLY, "VSS": GROUND}


# -----------------------------------------------------------------------------
# Recognition
# -----------------------------------------------------------------------------

def esd_model(cell):
    """Model of a kit esd PCell variant, or None for any other cell."""
    # KLayout writes the library, PCell name and parameters of every variant
    # into the GDS context. They are read back whether or not the kit's
    # library is loaded (a cold proxy when it is not), so the model is taken
    # from there and never from cell names, which KLayout numbers freely.
    if not cell.is_proxy() or cell.library_name() != LIBRARY or cell.pcell_name() != PCELL:
        return None
    return str(cell.pcell_parameters_by_name().get("model", ""))


def terminals(layout, cell):
    """{label: (metal, point)} for the VDD, PAD and VSS pins of one ESD cell."""
    texts = layout.find_layer(*TEXT)
    pins = []
    for metal in PIN_METALS:
        index = layout.find_layer(METALS[metal][0], PIN_PURPOSE)
        if index is not None:
            pins += [(metal, shape.dbbox()) for shape in cell.shapes(index).each()
                     if shape.is_box() or shape.is_polygon()]

    found = {}
    if texts is not None:
        for shape in cell.shapes(texts).each(db.Shapes.STexts):
            label = shape.text_string
            if label not in TERMINALS:
                continue
            point = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
            metals = [metal for metal, box in pins if box.contains(point)]
            if len(metals) != 1:
                raise ValueError(f"{cell.name}: label {label} is not on exactly one pin shape")
            found[label] = (metals[0], point)

    missing = [label for label in TERMINALS if label not in found]
    if missing:
        raise ValueError(f"{cell.name}: no pin labelled {', '.join(missing)}")
    return found


def placed_cells(layout, top):
    """(model, transformation into top, terminals) for every placed ESD cell."""
    known = {}
    placed = []
    instances = top.begin_instances_rec()
    while not instances.at_end():
        child = instances.inst_cell()
        model = esd_model(child)
        if model is not None:
            if model not in MODELS:
                raise ValueError(f"{child.name}: esd cell of model {model}, not one of {', '.join(MODELS)}")
            if child.cell_index() not in known:
                known[child.cell_index()] = terminals(layout, child)
            trans = instances.dtrans() * instances.inst_dtrans()
            placed.append((model, trans, known[child.cell_index()]))
        instances.next()

    # An ESD cell that lost its PCell context (flattened, or streamed through
    # another tool) still carries Recog.esd, so refuse it rather than miss it.
    recog = layout.find_layer(*RECOG_ESD)
    if recog is not None:
        shapes = top.begin_shapes_rec(recog)
        while not shapes.at_end():
            if shapes.cell_index() not in known:
                owner = layout.cell(shapes.cell_index()).name
                raise ValueError(f"{owner}: Recog.esd drawn outside the kit's esd PCell")
            shapes.next()
    return placed


# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------

def flat_region(layout, top, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def top_labels(layout, top, number):
    index = layout.find_layer(number, LABEL_PURPOSE)
    if index is None:
        return db.Texts()
    shapes = top.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def trace(layout, top):
    """Flat metal nets of top, named by its own labels; returns (l2n, metals)."""
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    l2n.threads = 1
    metals = {}
    for name, spec in METALS.items():
        metals[name] = flat_region(layout, top, spec)
        labels = top_labels(layout, top, spec[0])
        l2n.register(metals[name], name)
        l2n.register(labels, f"{name}.label")
        l2n.connect(metals[name])
        l2n.connect(metals[name], labels)

    names = list(METALS)
    for (via, spec), lower, upper in zip(VIAS.items(), names, names[1:]):
        cut = flat_region(layout, top, spec)
        l2n.register(cut, via)
        l2n.connect(cut)
        l2n.connect(metals[lower], cut)
        l2n.connect(cut, metals[upper])

    l2n.extract_netlist()
    return l2n, metals


# -----------------------------------------------------------------------------
# SPICE lines
# -----------------------------------------------------------------------------

def esd_lines(gds_path, cell="lna_core"):
    layout = db.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell):
        raise ValueError(f"{gds_path} holds no cell {cell}")
    top = layout.cell(cell)
    placed = placed_cells(layout, top)
    if not placed:
        raise ValueError(f"{cell} holds no ESD cell of the kit")
    l2n, metals = trace(layout, top)

    rows = []
    for model, trans, pins in placed:
        origin = trans.disp
        where = f"{model} at {origin.x:.3f}, {origin.y:.3f}"
        nets = {}
        for label, (metal, point) in pins.items():
            net = l2n.probe_net(metals[metal], trans * point)
            if net is None or not net.name:
                raise ValueError(f"{where}: {label} pin ({metal}) is on no labelled net")
            nets[label] = net.name

        pad = nets["PAD"]
        if "," in pad or pad in RAILS.values():
            raise ValueError(f"{where}: pad is on {pad}")
        for label, rail in RAILS.items():
            if nets[label] != rail:
                part = "ring" if pins[label][0] == "Metal1" else "rail"
                raise ValueError(f"{where}: {label} {part} ({pins[label][0]}) is on {nets[label]}, not {rail}")
        rows.append((pad, model, round(origin.x, 3), round(origin.y, 3), [nets[label] for label in TERMINALS]))

    rows.sort(key=lambda row: row[:4])
    return [f"xesd{index} {' '.join(nets)} {model}" for index, (_, model, _, _, nets) in enumerate(rows)]


def main():
    parser = argparse.ArgumentParser(description="Print the ESD cells of a drawn cell as SPICE lines")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args()
    try:
        lines = esd_lines(args.gds, args.cell)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"esd_trace: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
