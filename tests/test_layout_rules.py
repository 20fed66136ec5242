# =============================================================================
# test_layout_rules.py  LU.b, wide-metal spacing and cut counts
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Layer numbers from the kit's sg13g2.lyp, kept apart from rules.py on purpose.
KIT_LAYERS = {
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
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
    "GatPoly":     (5, 0),
}

FIGURES = (
    "lu_b_violations",
    "metal1_wide_space_violations",
    "metaln_wide_space_violations",
    "topmetal2_wide_space_violations",
    "cut_outside_metal_violations",
)


def draw(path, shapes, top="top"):
    """Write shapes, given as (layer name, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, *box in shapes:
        index = layout.layer(*KIT_LAYERS[name])
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    """A contacted ptap with its Cont and Metal1 at the centre."""
    x = (left + right) / 2
    y = (bottom + top) / 2
    return [
        ("Activ", left, bottom, right, top),
        ("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1),
        ("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08),
        ("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2),
    ]


def lines(layer, width, space, run, length=None, other_width=None):
    """Two horizontal lines with a given gap and parallel run, offset in x."""
    length = length or max(run + 2.0, 4.0)
    other_width = width if other_width is None else other_width
    shift = length - run
    return [
        (layer, 0.0, 0.0, length, width),
        (layer, shift, width + space, shift + length, width + space + other_width),
    ]


def count(tmp_path, shapes, figure):
    return rules.measure(str(draw(tmp_path / "case.gds", shapes)))[figure]


def run_rules(*args):
    process = subprocess.run(
        [sys.executable, "layout/rules.py", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in process.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsable output line: {line!r}"
        figures[name] = float(value)
    return process, figures


def assert_failed(process):
    assert process.returncode != 0
    assert process.stdout == ""
    assert len(process.stderr.strip().splitlines()) == 1, process.stderr


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach_to_far_edge(tmp_path, far_edge, expected):
    shapes = tie(0, 0, 2, 2) + [("Activ", 2 + far_edge - 1.0, 0, 2 + far_edge, 2)]
    assert count(tmp_path, shapes, "lu_b_violations") == expected


def test_lu_b_counts_every_part_of_an_area(tmp_path):
    shapes = tie(0, 0, 2, 2) + [("Activ", 7, 0, 27, 2)]
    assert count(tmp_path, shapes, "lu_b_violations") == 1


@pytest.mark.parametrize("corner, expected", [(14.0, 0), (14.3, 1)])
def test_lu_b_reach_is_euclidean(tmp_path, corner, expected):
    # Far corner at 19.80 um and 20.22 um from the tie's corner on the diagonal.
    shapes = tie(-2, -2, 0, 0) + [("Activ", corner - 0.5, corner - 0.5, corner, corner)]
    assert count(tmp_path, shapes, "lu_b_violations") == expected


def test_lu_b_needs_a_contacted_tie(tmp_path):
    shapes = [("Activ", 0, 0, 2, 2), ("pSD", -0.1, -0.1, 2.1, 2.1), ("Activ", 5, 0, 6, 2)]
    assert count(tmp_path, shapes, "lu_b_violations") == 1


@pytest.mark.parametrize("cover", ["NWell", "pSD", "nSD.block"])
def test_lu_b_ignores_activ_that_is_not_nplus_in_pwell(tmp_path, cover):
    shapes = tie(0, 0, 2, 2) + [("Activ", 40, 0, 41, 2), (cover, 39, -1, 42, 3)]
    assert count(tmp_path, shapes, "lu_b_violations") == 0


def test_lu_b_ring_tie_reaches_inwards(tmp_path):
    ring = (tie(0, 0, 60, 2) + tie(0, 58, 60, 60)
            + tie(0, 0, 2, 60) + tie(58, 0, 60, 60))
    near = ring + [("Activ", 21.0, 29.0, 21.9, 31.0)]
    far = ring + [("Activ", 21.0, 29.0, 22.1, 31.0)]
    assert count(tmp_path, near, "lu_b_violations") == 0
    assert count(tmp_path, far, "lu_b_violations") == 1


def test_lu_b_sees_npn13g2_collector(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    library = Path(pdk_root or "/nonexistent") / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    if not library.is_file():
        pytest.skip("sg13g2_pr.gds is not installed")

    def place(with_tie):
        layout = db.Layout()
        layout.read(str(library))
        top = layout.create_cell("top")
        npn = layout.cell("npn13G2")
        top.insert(db.CellInstArray(npn.cell_index(), db.Trans()))
        if with_tie:
            # Contacted patch on the device's own uncontacted substrate ring.
            for name, *box in tie(-3.15, -3.13, -2.65, 3.58):
                top.shapes(layout.layer(*KIT_LAYERS[name])).insert(db.DBox(*box))
        path = tmp_path / f"npn_{with_tie}.gds"
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(str(path), options)
        return rules.measure(str(path))["lu_b_violations"]

    assert place(with_tie=False) == 1
    assert place(with_tie=True) == 0


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width, run, expected", [
    (0.39, 1.2, 0),
    (0.40, 1.2, 1),
    (0.40, 0.9, 0),
])
@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metaln_wide_space(tmp_path, layer, width, run, expected):
    shapes = lines(layer, width, 0.23, run)
    assert count(tmp_path, shapes, "metaln_wide_space_violations") == expected


def test_metaln_space_at_limit_passes(tmp_path):
    shapes = lines("Metal2", 0.40, 0.24, 1.2)
    assert count(tmp_path, shapes, "metaln_wide_space_violations") == 0


def test_metaln_one_wide_line_is_enough(tmp_path):
    shapes = lines("Metal2", 0.40, 0.23, 1.2, other_width=0.20)
    assert count(tmp_path, shapes, "metaln_wide_space_violations") == 1


@pytest.mark.parametrize("width, run, expected", [
    (0.30, 1.2, 0),
    (0.31, 1.2, 1),
    (0.31, 0.9, 0),
])
def test_metal1_wide_space(tmp_path, width, run, expected):
    shapes = lines("Metal1", width, 0.21, run)
    assert count(tmp_path, shapes, "metal1_wide_space_violations") == expected


@pytest.mark.parametrize("layer, figure", [
    ("Metal1", "metal1_wide_space_violations"),
    ("Metal2", "metaln_wide_space_violations"),
])
@pytest.mark.parametrize("width, run, expected", [
    (10.5, 12.0, 1),
    (10.0, 12.0, 0),
    (10.5, 9.0, 0),
])
def test_ten_micron_tier(tmp_path, layer, figure, width, run, expected):
    shapes = lines(layer, width, 0.5, run)
    assert count(tmp_path, shapes, figure) == expected


def test_gap_breaking_both_tiers_counts_once(tmp_path):
    shapes = lines("Metal2", 10.5, 0.2, 12.0)
    assert count(tmp_path, shapes, "metaln_wide_space_violations") == 1


@pytest.mark.parametrize("width, run, expected", [
    (6.0, 51.0, 1),
    (6.0, 49.0, 0),
    (5.0, 51.0, 0),
])
def test_topmetal2_wide_space(tmp_path, width, run, expected):
    shapes = lines("TopMetal2", width, 4.9, run)
    assert count(tmp_path, shapes, "topmetal2_wide_space_violations") == expected


def test_topmetal2_skips_inductor_area(tmp_path):
    shapes = lines("TopMetal2", 6.0, 4.9, 51.0) + [("IND", -1, -1, 60, 20)]
    assert count(tmp_path, shapes, "topmetal2_wide_space_violations") == 0


def test_single_wide_line_is_clean(tmp_path):
    shapes = [("Metal1", 0, 0, 20, 12), ("Metal3", 0, 0, 20, 12), ("TopMetal2", 0, 0, 80, 8)]
    figures = rules.measure(str(draw(tmp_path / "case.gds", shapes)))
    assert figures["metal1_wide_space_violations"] == 0
    assert figures["metaln_wide_space_violations"] == 0
    assert figures["topmetal2_wide_space_violations"] == 0


# -----------------------------------------------------------------------------
# Cuts outside their metal
# -----------------------------------------------------------------------------

STACK = [("Metal1", 0, 0, 5, 5), ("Via1", 1, 1, 1.19, 1.19), ("Metal2", 0, 0, 5, 5),
         ("Via2", 1, 1, 1.19, 1.19), ("Metal3", 0, 0, 5, 5), ("Via3", 1, 1, 1.19, 1.19),
         ("Metal4", 0, 0, 5, 5), ("Via4", 1, 1, 1.19, 1.19), ("Metal5", 0, 0, 5, 5),
         ("TopVia1", 1, 1, 1.42, 1.42), ("TopMetal1", 0, 0, 5, 5),
         ("TopVia2", 2, 2, 2.9, 2.9), ("TopMetal2", 0, 0, 5, 5)]


def test_cut_inside_both_metals_is_clean(tmp_path):
    assert count(tmp_path, STACK, "cut_outside_metal_violations") == 0


@pytest.mark.parametrize("left, expected", [(3.0, 0), (3.8, 1), (4.3, 1), (5.2, 0)])
def test_topvia1_over_a_slit_of_metal5(tmp_path, left, expected):
    # Metal5 in two strips with a 1 um slit at 4 to 5 um, TopMetal1 across both
    shapes = [("Metal5", 0, 0, 4, 5), ("Metal5", 5, 0, 9, 5), ("TopMetal1", 0, 0, 9, 5),
              ("TopVia1", left, 2, left + 0.42, 2.42)]
    assert count(tmp_path, shapes, "cut_outside_metal_violations") == expected


@pytest.mark.parametrize("metal", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"])
def test_each_metal_of_the_stack_is_judged(tmp_path, metal):
    # The metal cut short at 1.1 um leaves Via1 to TopVia1 partly out and
    # TopVia2 wholly out: one cut for the lowest and highest metal, two for
    # each metal between.
    shapes = [shape if shape[0] != metal else (metal, 0, 0, 5, 1.1) for shape in STACK]
    expected = {"Metal1": 1, "Metal2": 2, "Metal3": 2, "Metal4": 2, "Metal5": 2,
                "TopMetal1": 2, "TopMetal2": 1}[metal]
    assert count(tmp_path, shapes, "cut_outside_metal_violations") == expected


def test_metal_in_two_touching_boxes_holds_a_cut(tmp_path):
    shapes = [("Metal5", 0, 0, 4, 5), ("Metal5", 4, 0, 9, 5), ("TopMetal1", 0, 0, 9, 5),
              ("TopVia1", 3.8, 2, 4.22, 2.42)]
    assert count(tmp_path, shapes, "cut_outside_metal_violations") == 0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_combined_counts(tmp_path):
    def shifted(shapes, dx, dy):
        return [(name, left + dx, bottom + dy, right + dx, top + dy)
                for name, left, bottom, right, top in shapes]

    shapes = (
        tie(0, 0, 2, 2)
        + [("Activ", 5, 0, 6, 2), ("Activ", 30, 0, 31, 2), ("Activ", 0, 30, 1, 31)]
        + shifted(lines("Metal1", 0.31, 0.21, 1.2), 100, 0)
        + shifted(lines("Metal2", 0.40, 0.23, 1.2), 100, 20)
        + shifted(lines("Metal5", 10.5, 0.5, 12.0), 100, 40)
        + shifted(lines("Metal3", 0.39, 0.23, 1.2), 100, 80)
        + shifted(lines("TopMetal2", 6.0, 4.9, 51.0), 200, 0)
        + shifted(lines("TopMetal2", 6.0, 4.9, 51.0), 200, 40)
        + [("Metal4", 300, 0, 305, 5), ("Metal5", 300, 0, 303, 5), ("Via4", 304, 1, 304.19, 1.19)]
    )
    process, figures = run_rules(draw(tmp_path / "combined.gds", shapes))
    assert process.returncode == 0, process.stderr
    assert figures == {
        "lu_b_violations": 2,
        "metal1_wide_space_violations": 1,
        "metaln_wide_space_violations": 2,
        "topmetal2_wide_space_violations": 2,
        "cut_outside_metal_violations": 1,
    }


def test_cell_option_picks_one_of_several_tops(tmp_path):
    path = tmp_path / "tops.gds"
    layout = db.Layout()
    for name, width in (("clean", 0.39), ("dirty", 0.40)):
        cell = layout.create_cell(name)
        for layer, *box in lines("Metal2", width, 0.23, 1.2):
            cell.shapes(layout.layer(*KIT_LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))

    assert_failed(run_rules(path)[0])
    process, figures = run_rules(path, "--cell", "dirty")
    assert process.returncode == 0, process.stderr
    assert list(figures) == list(FIGURES)
    assert figures["metaln_wide_space_violations"] == 1


def test_missing_file_fails(tmp_path):
    assert_failed(run_rules(tmp_path / "absent.gds")[0])


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    assert_failed(run_rules(path)[0])


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert_failed(run_rules(path)[0])


def test_no_checked_layer_fails(tmp_path):
    path = draw(tmp_path / "poly.gds", [("GatPoly", 0, 0, 1, 1)])
    assert_failed(run_rules(path)[0])


def test_unknown_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", lines("Metal2", 0.40, 0.23, 1.2))
    assert_failed(run_rules(path, "--cell", "absent")[0])


def test_netlist_names_the_cell(tmp_path):
    path = tmp_path / "tops.gds"
    layout = db.Layout()
    for name, width in (("clean", 0.39), ("dirty", 0.40)):
        cell = layout.create_cell(name)
        for layer, *box in lines("Metal2", width, 0.23, 1.2):
            cell.shapes(layout.layer(*KIT_LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    for name, expected in (("dirty", 1), ("clean", 0)):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(f"* {name}, extracted\n.subckt {name} a b\nR1 a b 1k\n.ends {name}\n")
        process, figures = run_rules(path, "--netlist", netlist)
        assert process.returncode == 0, process.stderr
        assert figures["metaln_wide_space_violations"] == expected


def test_netlist_without_subcircuit_fails(tmp_path):
    path = draw(tmp_path / "case.gds", lines("Metal2", 0.40, 0.23, 1.2))
    netlist = tmp_path / "flat.spice"
    netlist.write_text("* flat\nR1 a b 1k\n.end\n")
    assert_failed(run_rules(path, "--netlist", netlist)[0])
    assert_failed(run_rules(path, "--netlist", tmp_path / "absent.spice")[0])
