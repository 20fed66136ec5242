# =============================================================================
# wrdata.py  Reader for ngspice wrdata files
# =============================================================================

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf)", re.IGNORECASE)

# float() also takes underscores and non-ASCII digits, which ngspice never
# writes.  Data rows are refused if they hold any character outside plain
# numbers, nan and inf.
STRAY = re.compile(r"[^\s0-9eE+\-.nNaAiIfF]")


class MeasureError(Exception):
    """A figure cannot be read from the data."""


def read(path, kinds, min_points=2, strictly_increasing=False):
    """Read a file written with wr_singlescale and wr_vecnames.

    kinds holds "real" or "complex" for every vector after the scale, in
    column order.  Returns the scale and a list of arrays, one per vector.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header
    header_line, names = rows[0]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header line of vector names")
    width = 1 + sum(2 if kind == "complex" else 1 for kind in kinds)
    if len(names) != width:
        raise MeasureError(f"{path}: header has {len(names)} columns, expected {width}")
    column = 1
    for kind in kinds:
        if kind == "complex":
            if names[column] != names[column + 1]:
                raise MeasureError(f"{path}: columns {column + 1} and {column + 2} "
                                   f"({names[column]}, {names[column + 1]}) are not one complex vector")
            column += 2
        else:
            column += 1

    # rows
    body = "\n".join(lines[header_line:])
    stray = STRAY.search(body)
    if stray:
        number = header_line + 1 + body.count("\n", 0, stray.start())
        raise MeasureError(f"{path}:{number}: cannot parse '{lines[number - 1].strip()}'")
    values = []
    for number, fields in rows[1:]:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{lines[number - 1].strip()}'")
    if len(values) < min_points:
        raise MeasureError(f"{path}: {len(values)} data rows, at least {min_points} needed")
    data = np.array(values)

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[1 + np.argmin(finite)][0]
        raise MeasureError(f"{path}:{number}: value is NaN or infinite")

    # scale order
    step = np.diff(data[:, 0])
    falling = step <= 0 if strictly_increasing else step < 0
    if falling.any():
        number = rows[2 + np.argmax(falling)][0]
        raise MeasureError(f"{path}:{number}: {names[0]} does not increase")

    # vectors
    vectors = []
    column = 1
    for kind in kinds:
        if kind == "complex":
            vectors.append(data[:, column] + 1j * data[:, column + 1])
            column += 2
        else:
            vectors.append(data[:, column])
            column += 1
    return data[:, 0], vectors
