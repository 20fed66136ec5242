# =============================================================================
# conftest.py  Fixtures shared by the measure tests
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# The package is imported from the working tree, never from an install.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


class Result:
    def __init__(self, process):
        self.returncode = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals, f"unparsable output line: {line!r}"
            self.figures[name] = float(value)

    def assert_failed(self):
        """Non-zero exit, one line on stderr and no figure printed."""
        assert self.returncode != 0
        assert self.stdout == ""
        assert len(self.stderr.strip().splitlines()) == 1, self.stderr


@pytest.fixture
def write_wrdata(tmp_path):
    """Write vectors as ngspice wrdata does; a complex vector takes two columns."""

    def write(name, vectors, text=None):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
            return path
        header, columns = [], []
        for vector_name, values in vectors.items():
            values = np.asarray(values)
            if np.iscomplexobj(values):
                header += [vector_name, vector_name]
                columns += [values.real, values.imag]
            else:
                header.append(vector_name)
                columns.append(values)
        np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter=" ",
                   header=" ".join(f"{item:<15}" for item in header), comments=" ")
        return path

    return write


@pytest.fixture
def run_module():
    """Run python3 -m measure.NAME from the working tree."""

    def run(module, *args):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        process = subprocess.run(
            [sys.executable, "-m", f"measure.{module}", *map(str, args)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        return Result(process)

    return run

