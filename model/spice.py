# =============================================================================
# spice.py  Readers for the model bench's ngspice output
# =============================================================================

import re
import sys
from pathlib import Path

from measure.wrdata import MeasureError

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_printed(path):
    """Values written by an ngspice print of scalars, one "name = value" a line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()}'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{match[2]}' is not a number")
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "op":
        print("usage: python3 -m model.spice op FILE NAME [NAME ...]", file=sys.stderr)
        return 2
    try:
        values = read_printed(argv[1])
        missing = [name for name in argv[2:] if name not in values]
        if missing:
            raise MeasureError(f"{argv[1]}: no value for {', '.join(missing)}")
    except MeasureError as error:
        print(f"model.spice: error: {error}", file=sys.stderr)
        return 1
    print(" ".join(repr(values[name]) for name in argv[2:]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
