# =============================================================================
# test_characteristics.py  Datasheet table from a run's values
# =============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "datasheet" / "characteristics.py"

CONFIG = """\
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 11
unit   = "dB"
about  = "Gain"

[[spec]]
name    = "power"
figure  = "dc.power_mw"
max     = 10
unit    = "mW"
about   = "Power"
corners = ["tt"]
samples = 3
"""

VALUES = """\
row,where,value,unit,netlist
gain,tt,15.5,dB,schematic
gain,slow_hot,14.1,dB,schematic
gain,fast_cold,16.6,dB,schematic
power,tt sample 1,8.0,mW,schematic
power,tt sample 2,8.4,mW,schematic
power,tt sample 3,7.9,mW,schematic
"""


def run(tmp_path, config=CONFIG, values=VALUES):
    (tmp_path / "lna.toml").write_text(config)
    (tmp_path / "values.csv").write_text(values)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "lna.toml"),
                           str(tmp_path / "values.csv"), "--run", "a test run"],
                          capture_output=True, text=True)


def cells(output, about):
    lines = output.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]]


def test_least_typical_greatest(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "Gain") == ["14.1", "15.5", "16.6", "dB", "≥ 11", "extracted core"]


def test_samples_give_median_as_typical(tmp_path):
    result = run(tmp_path)
    assert cells(result.stdout, "Power (3 mismatch samples at tt)")[:3] == ["7.90", "8", "8.40"]


def test_header_names_the_run(tmp_path):
    assert "from a test run" in run(tmp_path).stdout.splitlines()[0]


def test_missing_row_fails(tmp_path):
    result = run(tmp_path, values=VALUES.replace("gain,", "gain_other,"))
    assert result.returncode != 0
    assert "no value of row gain" in result.stderr


@pytest.mark.parametrize("bad", ["15,5", "nan", "inf", ""])
def test_garbled_value_fails(tmp_path, bad):
    result = run(tmp_path, values=VALUES.replace("15.5", f'"{bad}"'))
    assert result.returncode != 0
    assert "unreadable value" in result.stderr


def test_stretch_marked_once(tmp_path):
    config = CONFIG + """
[[spec]]
name    = "gain_stretch"
figure  = "ac.gain_db"
min     = 15
unit    = "dB"
about   = "Gain, stretch"
stretch = true

[[spec]]
name    = "gain_goal"
figure  = "ac.gain_db"
min     = 16
unit    = "dB"
about   = "Gain goal"
stretch = true
"""
    values = VALUES + "".join(f"{name},tt,15.5,dB,schematic\n" for name in ("gain_stretch", "gain_goal"))
    result = run(tmp_path, config, values)
    assert result.returncode == 0, result.stderr
    assert "   * - Gain, stretch" in result.stdout.splitlines()
    assert "   * - Gain goal (stretch)" in result.stdout.splitlines()
