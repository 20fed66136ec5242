# =============================================================================
# test_measure_noise.py  Noise figure from the input-referred noise
# =============================================================================

import numpy as np
import pytest

from measure import noise
from measure.wrdata import MeasureError

BOLTZMANN = 1.380649e-23
T0        = 290.0
GRID      = np.linspace(2.0e9, 2.3e9, 31)


def inoise_for(nf_db, rs=50.0):
    """Input-referred noise density that gives this noise figure."""
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * BOLTZMANN * T0 * rs)


def write(write_wrdata, nf_db, frequency=GRID):
    nf_db = np.broadcast_to(nf_db, frequency.shape)
    return write_wrdata("noise.txt", {"frequency": frequency, "inoise_spectrum": inoise_for(nf_db)})


def index(ghz):
    return int(np.argmin(abs(GRID - ghz * 1e9)))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_source_noise_alone_doubles_the_noise(write_wrdata):
    inoise = np.full(len(GRID), np.sqrt(4 * BOLTZMANN * T0 * 50))
    path = write_wrdata("noise.txt", {"frequency": GRID, "inoise_spectrum": inoise})
    figures = noise.figures(path)
    assert figures["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["nf_2g14_db"] == pytest.approx(3.0103, abs=1e-4)


def test_source_resistance_option(write_wrdata):
    inoise = np.full(len(GRID), np.sqrt(4 * BOLTZMANN * T0 * 50))
    path = write_wrdata("noise.txt", {"frequency": GRID, "inoise_spectrum": inoise})
    assert noise.figures(path, rs=100)["nf_max_db"] == pytest.approx(10 * np.log10(1.5), abs=1e-4)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_over_the_band(write_wrdata, worse_first):
    nf = np.full(len(GRID), 2.0)
    nf[index(2.11)], nf[index(2.17)] = (2.8, 2.5) if worse_first else (2.5, 2.8)
    nf[index(2.10)] = nf[index(2.18)] = 6.0
    assert noise.figures(write(write_wrdata, nf))["nf_max_db"] == pytest.approx(2.8, abs=1e-6)


def test_spot_value_on_and_between_grid_points(write_wrdata):
    nf = np.full(len(GRID), 2.0)
    nf[index(2.14)] = 2.6
    assert noise.figures(write(write_wrdata, nf))["nf_2g14_db"] == pytest.approx(2.6, abs=1e-6)

    frequency = np.linspace(2.11e9, 2.17e9, 4)
    nf = 1 + (frequency - 2e9) / 1e8
    assert noise.figures(write(write_wrdata, nf, frequency))["nf_2g14_db"] == \
        pytest.approx(2.4, abs=1e-6)


def test_band_option(write_wrdata):
    nf = np.full(len(GRID), 2.0)
    nf[index(2.02)] = 4.0
    nf[index(2.11)] = 3.0
    figures = noise.figures(write(write_wrdata, nf), band=(2.0e9, 2.05e9))
    assert figures["nf_max_db"] == pytest.approx(4.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [
    np.linspace(2.12e9, 2.3e9, 19),
    np.linspace(2.0e9, 2.16e9, 17),
], ids=["low edge", "high edge"])
def test_band_not_covered_fails(write_wrdata, frequency):
    with pytest.raises(MeasureError, match="does not cover"):
        noise.figures(write(write_wrdata, 2.0, frequency))


def test_too_few_points_in_band_fail(write_wrdata):
    frequency = np.linspace(2.0e9, 2.3e9, 7)
    with pytest.raises(MeasureError, match="at least 3"):
        noise.figures(write(write_wrdata, 2.0, frequency))


def test_zero_source_resistance_fails(write_wrdata):
    with pytest.raises(MeasureError):
        noise.figures(write(write_wrdata, 2.0), rs=0)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(write_wrdata, run_module):
    path = write(write_wrdata, 3.0)
    result = run_module("noise", "--rs", 50, "--band", 2.11e9, 2.17e9, path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"nf_max_db": 3.0, "nf_2g14_db": 3.0}, abs=1e-4)


def test_command_line_failure(write_wrdata, run_module):
    text = " frequency inoise_spectrum\n 2.1e9 1e-9\n 2.14e9 nan\n 2.2e9 1e-9\n"
    run_module("noise", write_wrdata("noise.txt", None, text=text)).assert_failed()
    run_module("noise", "--band", "2.11e9", "nan", write(write_wrdata, 3.0)).assert_failed()
