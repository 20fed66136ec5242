# =============================================================================
# test_measure_spectrum.py  Tone gain and IIP3 by FFT
# =============================================================================

import numpy as np
import pytest

from measure import spectrum
from measure.wrdata import MeasureError

F1   = 2.135e9
F2   = 2.145e9
TONE = 2.14e9


# -----------------------------------------------------------------------------
# Synthetic transients
# -----------------------------------------------------------------------------

def simulator_time(stop, step, seed=1):
    """Uneven time points from 0 to stop, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = step * (0.6 + 0.8 * rng.random(int(1.2 * stop / step) + 10))
    time = np.cumsum(steps)
    return np.concatenate(([0.0], time[time < stop], [stop]))


def source_amplitude(pin_dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def load_amplitude(pout_dbm):
    """Peak voltage across 50 ohm for this power."""
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm / 10))


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write_tone(write_wrdata, pin_dbm=-30, gain_db=15, stop=120e-9, step=8e-12):
    time = simulator_time(stop, step)
    pout = pin_dbm + gain_db
    source = tone(time, source_amplitude(pin_dbm), TONE)
    output = (0.3 + tone(time, load_amplitude(pout), TONE, 1.0)
              + tone(time, load_amplitude(pout - 30), 2 * TONE, 0.4))
    return write_wrdata("tone.txt", {"time": time, "v(src)": source, "v(rfout)": output})


def write_two_tone(write_wrdata, im3_low_dbc, im3_high_dbc, pin_dbm=-30, gain_db=15,
                   stop=220e-9, step=8e-12, f2=F2):
    time = simulator_time(stop, step)
    pout = pin_dbm + gain_db
    source = tone(time, source_amplitude(pin_dbm), F1) + tone(time, source_amplitude(pin_dbm), f2)
    output = tone(time, load_amplitude(pout), F1, 0.3) + tone(time, load_amplitude(pout), f2, 0.7)
    if im3_low_dbc is not None:
        output += tone(time, load_amplitude(pout + im3_low_dbc), 2 * F1 - f2, 1.1)
    if im3_high_dbc is not None:
        output += tone(time, load_amplitude(pout + im3_high_dbc), 2 * f2 - F1, 2.3)
    output += np.random.default_rng(5).normal(0, 1e-6, len(time))
    return write_wrdata("two_tone.txt", {"time": time, "v(src)": source, "v(rfout)": output})


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def test_power_conventions():
    assert spectrum.available_dbm(source_amplitude(-30)) == pytest.approx(-30)
    assert spectrum.load_dbm(load_amplitude(-15)) == pytest.approx(-15)


def test_sample_count_rule():
    assert spectrum.sample_count(100e-9, 2.2e9) == 2 ** 14
    assert spectrum.sample_count(1e-6, 2.2e9) == 2 ** 15
    assert spectrum.sample_count(1e-6, 2.2e9, minimum=2 ** 16) == 2 ** 16


def test_tone_bin_needs_whole_cycles():
    assert spectrum.tone_bin(2.14e9, 100e-9) == 214
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.tone_bin(2.141e9, 100e-9)


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def test_gain(write_wrdata):
    path = write_tone(write_wrdata, pin_dbm=-30, gain_db=15)
    figures = spectrum.gain(path, TONE, 100e-9, spectrum.MIN_POINTS, "hg_gain_db")
    assert figures == {"hg_gain_db": pytest.approx(15.0, abs=1e-3)}


def test_gain_fails_on_a_non_coherent_tone(write_wrdata):
    path = write_tone(write_wrdata)
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.gain(path, 2.141e9, 100e-9, spectrum.MIN_POINTS, "hg_gain_db")


def test_window_longer_than_the_record_fails(write_wrdata):
    path = write_tone(write_wrdata, stop=90e-9)
    with pytest.raises(MeasureError, match="longer than the record"):
        spectrum.gain(path, TONE, 100e-9, spectrum.MIN_POINTS, "hg_gain_db")


def test_coarse_record_fails(write_wrdata):
    path = write_tone(write_wrdata, step=0.2e-9)
    with pytest.raises(MeasureError, match="time points in the window"):
        spectrum.gain(path, TONE, 100e-9, spectrum.MIN_POINTS, "hg_gain_db")


# -----------------------------------------------------------------------------
# IIP3
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(-40, -46), (-46, -40)])
def test_iip3_takes_the_worse_side(write_wrdata, low, high):
    path = write_two_tone(write_wrdata, low, high)
    figures = spectrum.ip3(path, F1, F2, 200e-9, spectrum.MIN_POINTS)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["pin_dbm"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-3)
    assert figures["im3_low_dbc"] == pytest.approx(low, abs=1e-3)
    assert figures["im3_high_dbc"] == pytest.approx(high, abs=1e-3)


def test_iip3_fails_without_im3(write_wrdata):
    path = write_two_tone(write_wrdata, None, -40)
    with pytest.raises(MeasureError, match="lower IM3"):
        spectrum.ip3(path, F1, F2, 200e-9, spectrum.MIN_POINTS)


def test_iip3_fails_on_a_non_coherent_tone(write_wrdata):
    path = write_two_tone(write_wrdata, -40, -40, f2=2.1452e9)
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.ip3(path, F1, 2.1452e9, 200e-9, spectrum.MIN_POINTS)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(write_wrdata, run_module):
    tone_path = write_tone(write_wrdata, pin_dbm=-20, gain_db=12)
    result = run_module("spectrum", "gain", "--tone", TONE, "--window", 100e-9,
                        "--name", "function_gain_db", tone_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"function_gain_db": pytest.approx(12.0, abs=1e-3)}

    two_tone_path = write_two_tone(write_wrdata, -40, -40)
    result = run_module("spectrum", "ip3", "--f1", F1, "--f2", F2, "--window", 200e-9,
                        two_tone_path)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["iip3_dbm", "pin_dbm", "gain_db", "im3_low_dbc",
                                    "im3_high_dbc"]
    assert result.figures["iip3_dbm"] == pytest.approx(-10.0, abs=1e-3)


def test_command_line_failure(write_wrdata, run_module):
    path = write_tone(write_wrdata)
    run_module("spectrum", "gain", "--tone", 2.141e9, "--window", 100e-9, path).assert_failed()
    run_module("spectrum", "gain", "--window", 100e-9, path).assert_failed()
