# =============================================================================
# test_measure_wrdata.py  Reader of ngspice wrdata files
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import MeasureError, read

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(src)          v(out)\n"


# -----------------------------------------------------------------------------
# Good input
# -----------------------------------------------------------------------------

def test_reads_ngspice_sparameters():
    # written by ngspice 45 for a series 50 ohm resistor between two ports
    frequency, (s11, s21, s12, s22) = read(CASES / "wrdata_sp_series50.txt", ["complex"] * 4)
    assert frequency == pytest.approx([1e9, 1.5e9, 2e9])
    assert s11 == pytest.approx(np.full(3, 1 / 3))
    assert s21 == pytest.approx(np.full(3, 2 / 3))
    assert s12 == pytest.approx(np.full(3, 2 / 3))
    assert s22 == pytest.approx(np.full(3, 1 / 3))


def test_complex_columns_keep_real_and_imaginary(write_wrdata):
    path = write_wrdata("s.txt", {"frequency": [1e9, 2e9], "s_2_1": [0.5 - 0.25j, -1 + 2j]})
    _, (s21,) = read(path, ["complex"])
    assert s21 == pytest.approx([0.5 - 0.25j, -1 + 2j])


def test_repeated_time_points_are_accepted(write_wrdata):
    path = write_wrdata("t.txt", {"time": [0, 1e-9, 1e-9, 2e-9], "v(out)": [0, 1, 1, 2]})
    time, _ = read(path, ["real"])
    assert len(time) == 4


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

BAD_FILES = {
    "empty":            "",
    "header missing":   " 0.0 1.0 2.0\n 1.0 1.0 2.0\n",
    "header too short": " time v(src)\n 0.0 1.0\n 1.0 1.0\n",
    "header too long":  " time v(src) v(out) v(x)\n 0.0 1.0 2.0 3.0\n 1.0 1.0 2.0 3.0\n",
    "short row":        HEADER + " 0.0 1.0 2.0\n 1.0 1.0\n",
    "long row":         HEADER + " 0.0 1.0 2.0\n 1.0 1.0 2.0 3.0\n",
    "non-numeric cell": HEADER + " 0.0 1.0 2.0\n 1.0 1.0 abc\n",
    "garbled number":   HEADER + " 0.0 1.0 2.0\n 1.0 1.0e-3x 2.0\n",
    "underscore":       HEADER + " 0.0 1.0 2.0\n 1.0 1_0 2.0\n",
    "nan":              HEADER + " 0.0 1.0 2.0\n 1.0 nan 2.0\n",
    "minus nan":        HEADER + " 0.0 1.0 2.0\n 1.0 1.0 -nan\n",
    "inf":              HEADER + " 0.0 inf 2.0\n 1.0 1.0 2.0\n",
    "one row":          HEADER + " 0.0 1.0 2.0\n",
    "header only":      HEADER,
    "time falls":       HEADER + " 0.0 1.0 2.0\n 2.0 1.0 2.0\n 1.0 1.0 2.0\n",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_fails(write_wrdata, case):
    path = write_wrdata("bad.txt", None, text=BAD_FILES[case])
    with pytest.raises(MeasureError):
        read(path, ["real", "real"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read(tmp_path / "absent.txt", ["real"])


def test_unpaired_complex_columns_fail(write_wrdata):
    text = " frequency s_1_1 s_2_1\n 1e9 0.1 0.2\n 2e9 0.1 0.2\n"
    path = write_wrdata("s.txt", None, text=text)
    with pytest.raises(MeasureError, match="complex"):
        read(path, ["complex"])


def test_repeated_frequency_fails_when_strict(write_wrdata):
    path = write_wrdata("f.txt", {"frequency": [1e9, 2e9, 2e9], "inoise_spectrum": [1, 1, 1]})
    with pytest.raises(MeasureError, match="does not increase"):
        read(path, ["real"], strictly_increasing=True)


def test_too_few_points_fail(write_wrdata):
    path = write_wrdata("f.txt", {"frequency": [1e9, 2e9], "inoise_spectrum": [1, 1]})
    with pytest.raises(MeasureError, match="at least 3"):
        read(path, ["real"], min_points=3)


def test_error_names_the_line(write_wrdata):
    path = write_wrdata("bad.txt", None, text=HEADER + " 0.0 1.0 2.0\n\n 1.0 1.0 nan\n")
    with pytest.raises(MeasureError, match=r"bad\.txt:4:"):
        read(path, ["real", "real"])


def test_binary_file_fails(tmp_path):
    path = tmp_path / "raw.bin"
    path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(MeasureError, match="not a text file"):
        read(path, ["real"])
