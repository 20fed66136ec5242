# =============================================================================
# runs.py  Run folders of the datasheet benches
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# measure is imported from the working tree, never from an install
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.wrdata import MeasureError  # noqa: E402
from model.spice import read_printed  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
RECORD  = "sim.txt"


class Run:
    """One signoff sim of one bench, as recorded by the Makefile.

    The folder holds the record (config and bench) and signoff's own
    spec/BENCH/POINT folders, one for each corner or swept point.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        record = self.folder / RECORD
        try:
            lines = record.read_text().splitlines()
        except OSError:
            raise MeasureError(f"{record}: no record of the run, run make curves first")
        fields = dict(line.split("=", 1) for line in lines if "=" in line)
        fields = {key.strip(): value.strip() for key, value in fields.items()}
        try:
            self.config = fields["config"]
            self.bench = fields["bench"]
        except KeyError as missing:
            raise MeasureError(f"{record}: no {missing.args[0]} line")

    def point(self, name):
        folder = self.folder / "spec" / self.bench / name
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run")
        return folder

    def points(self, prefix):
        """Folders whose point name starts with prefix, such as tt_pin_."""
        return sorted((self.folder / "spec" / self.bench).glob(f"{prefix}*"))

    def figures(self, name):
        """Figures that the run's post step printed."""
        folder = self.point(name)
        for log in ("post.log", "command.log"):
            path = folder / log
            if path.is_file():
                return read_printed(path)
        raise MeasureError(f"{folder}: no post.log or command.log")

    def netlist(self, name):
        return core_netlist(self.point(name))

    def caption(self, corners, netlist):
        return f"{self.config}, bench {self.bench}, {corners}, {netlist}"


def core_netlist(folder):
    """Which lna_core a run simulated: the extracted core or the schematic."""
    # benches/schematic.sh writes its own top level with the schematic core
    if (folder / "lna_schematic.sp").is_file():
        return "schematic core"
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError:
        raise MeasureError(f"{path}: cannot read")
    start = text.find(".subckt lna_core ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise MeasureError(f"{path}: no lna_core")
    body = text[start:end].lower()
    return "schematic core" if " gain_stage" in body else "extracted core"
