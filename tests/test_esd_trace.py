# =============================================================================
# test_esd_trace.py  ESD lines traced from the drawn core
# =============================================================================

import contextlib
import io
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from layout import esd_trace, lna_core

SCHEMATIC_ESD = re.compile(r"^x\S+\s+(\S+\s+\S+\s+\S+\s+diodev(dd|ss)_2kv)\b", re.I)

# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The drawn core, whole and without the emit diode to vss."""
    folder = tmp_path_factory.mktemp("core")
    with contextlib.redirect_stdout(io.StringIO()):
        layout, top, _, _ = lna_core.build()
    whole = folder / "lna_core.gds"
    layout.write(str(whole))

    emit_to_vss = [instance for instance in top.each_inst()
                   if esd_trace.esd_model(instance.cell) == "diodevss_2kv"]
    assert len(emit_to_vss) == 1
    emit_to_vss[0].delete()
    five = folder / "lna_core_five.gds"
    layout.write(str(five))
    return {"whole": whole, "five": five}


@pytest.fixture(scope="module")
def library(core):
    """The kit's PCell library, registered by the core's build."""
    return db.Library.library_by_name("SG13_dev")


def schematic_esd():
    rows = []
    for line in (ROOT / "circuit" / "lna_core.sp").read_text().splitlines():
        match = SCHEMATIC_ESD.match(line)
        if match:
            rows.append(match.group(1).split())
    return sorted(rows)


def unnamed(lines):
    return sorted(line.split()[1:] for line in lines)


# -----------------------------------------------------------------------------
# Small cells
# -----------------------------------------------------------------------------

def single(path, model, pad="rfin", rail=None, ring=None, flatten=False):
    """One ESD cell with labelled stubs on its pad, rail and ring pins; None leaves a stub bare."""
    rail = rail if rail is not None else ("vcc" if model == "diodevdd_2kv" else "vss")
    ring = ring if ring is not None else ("vss" if model == "diodevdd_2kv" else "vcc")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    variant = layout.create_cell("esd", "SG13_dev", {"model": model})
    top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(20.0, 20.0)))

    def pin_boxes(number):
        index = layout.find_layer(number, esd_trace.PIN_PURPOSE)
        return sorted((shape.dbbox().moved(20.0, 20.0) for shape in variant.shapes(index).each()),
                      key=lambda box: box.left)

    pad_pin, rail_pin = pin_boxes(10)
    (ring_pin,) = pin_boxes(8)
    middle = variant.dbbox().moved(20.0, 20.0).center().y
    stubs = [
        (10, pad, db.DBox(pad_pin.left - 8, middle - 2, pad_pin.left + 1, middle + 2)),
        (10, rail, db.DBox(rail_pin.right - 1, middle - 2, rail_pin.right + 8, middle + 2)),
    ]
    x = ring_pin.center().x
    if ring_pin.center().y < middle:
        stubs.append((8, ring, db.DBox(x - 2, ring_pin.bottom - 8, x + 2, ring_pin.top)))
    else:
        stubs.append((8, ring, db.DBox(x - 2, ring_pin.bottom, x + 2, ring_pin.top + 8)))

    for number, name, box in stubs:
        top.shapes(layout.layer(number, 0)).insert(box)
        if name != "":
            centre = box.center()
            top.shapes(layout.layer(number, esd_trace.LABEL_PURPOSE)).insert(db.DText(name, centre.x, centre.y))
    if flatten:
        top.flatten(True)
    layout.write(str(path))
    return path


# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

def test_core_gives_the_schematic_lines(core):
    lines = esd_trace.esd_lines(core["whole"])
    assert len(lines) == 6
    assert unnamed(lines) == schematic_esd()
    assert {line.split()[2] for line in lines} == {"rfin", "rfout", "emit"}
    assert [line.split()[0] for line in lines] == [f"xesd{index}" for index in range(6)]


def test_core_lines_are_stable_without_the_kit_loaded(core):
    # A fresh process reads the PCells as cold proxies, as extract.py does.
    command = "import sys; from layout.esd_trace import esd_lines; print('\\n'.join(esd_lines(sys.argv[1])))"
    run = subprocess.run([sys.executable, "-c", command, str(core["whole"])], cwd=ROOT,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == esd_trace.esd_lines(core["whole"])


def test_core_without_one_diode_gives_five_lines(core):
    lines = esd_trace.esd_lines(core["five"])
    assert len(lines) == 5
    assert ["vcc", "emit", "vss", "diodevss_2kv"] not in unnamed(lines)
    assert ["vcc", "emit", "vss", "diodevdd_2kv"] in unnamed(lines)


# -----------------------------------------------------------------------------
# Small cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("model", ["diodevdd_2kv", "diodevss_2kv"])
def test_single_cell_is_traced(library, tmp_path, model):
    path = single(tmp_path / "single.gds", model)
    assert esd_trace.esd_lines(path) == [f"xesd0 vcc rfin vss {model}"]


@pytest.mark.parametrize("model, changes, message", [
    ("diodevdd_2kv", {"pad": ""},    "PAD pin .* no labelled net"),
    ("diodevss_2kv", {"pad": ""},    "PAD pin .* no labelled net"),
    ("diodevdd_2kv", {"ring": "vcc"}, "VSS ring .* on vcc, not vss"),
    ("diodevss_2kv", {"ring": "vss"}, "VDD ring .* on vss, not vcc"),
    ("diodevdd_2kv", {"rail": "vss"}, "VDD rail .* on vss, not vcc"),
    ("diodevss_2kv", {"pad": "vss"},  "pad is on vss"),
    ("diodevdd_2kv", {"pad": "vcc"},  "pad is on vcc"),
])
def test_bad_connection_is_refused(library, tmp_path, model, changes, message):
    path = single(tmp_path / "bad.gds", model, **changes)
    with pytest.raises(ValueError, match=message):
        esd_trace.esd_lines(path)


def test_flattened_cell_is_refused(library, tmp_path):
    path = single(tmp_path / "flat.gds", "diodevdd_2kv", flatten=True)
    with pytest.raises(ValueError, match="Recog.esd"):
        esd_trace.esd_lines(path)


def test_cell_without_esd_is_refused(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    top.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 10, 2))
    top.shapes(layout.layer(10, esd_trace.LABEL_PURPOSE)).insert(db.DText("rfin", 5, 1))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no ESD cell"):
        esd_trace.esd_lines(path)
    with pytest.raises(ValueError, match="no cell other"):
        esd_trace.esd_lines(path, cell="other")
