#!/usr/bin/env python3
# =============================================================================
# extract.py  Magic's netlist of the core with the ESD cells added
# =============================================================================
# Magic does not extract the kit's ESD cells, but it does trace their metal.
# The core is therefore extracted against its schematic with the ESD lines
# taken out (layout/magic.toml), and those lines are then added to Magic's
# netlist on the pin nets that it names.

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ESD = re.compile(r"^x\S+\s+.*\bdiodev(dd|ss)_[24]kv\b", re.I)


def esd_lines(schematic):
    return [line.rstrip() for line in schematic.read_text().splitlines() if ESD.match(line)]


def add_esd(magic_text, lines, cell):
    rows = magic_text.splitlines()
    ends = [index for index, row in enumerate(rows) if row.lower().startswith(f".ends {cell}")]
    if not rows or not rows[0].startswith(f"* {cell}, extracted by Magic") or len(ends) != 1:
        raise ValueError(f"not one Magic netlist of {cell}")
    return "\n".join([f"* {cell}, extracted by Magic, with the ESD cells added by layout/extract.py",
                      *rows[1:ends[0]], *lines, *rows[ends[0]:]]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the core's netlist with its ESD cells")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--work", type=Path, default=Path("build/extract"))
    parser.add_argument("--out", type=Path, default=Path("build/extract/lna_core.spice"))
    args = parser.parse_args()

    # schematic without the ESD lines, beside copies of the blocks it includes
    plain = args.work / "circuit"
    plain.mkdir(parents=True, exist_ok=True)
    for block in Path("circuit").glob("*.sp"):
        shutil.copy(block, plain / block.name)
    schematic = Path("circuit") / f"{args.cell}.sp"
    lines = esd_lines(schematic)
    if not lines:
        sys.exit(f"extract: {schematic} holds no ESD cell")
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
        text = add_esd((magic / f"{args.cell}.spice").read_text(), lines, args.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"extract: {error}")
    args.out.write_text(text)


if __name__ == "__main__":
    main()
