# =============================================================================
# test_measure_waveform.py  Window means, peaks, settling and overlaps
# =============================================================================

import numpy as np
import pytest

from measure import waveform
from measure.wrdata import MeasureError

QUIET = (20e-9, 70e-9)
TONE  = (120e-9, 190e-9)


# -----------------------------------------------------------------------------
# Synthetic transients
# -----------------------------------------------------------------------------

def simulator_time(stop=200e-9, step=20e-12, extra=(), seed=3):
    """Uneven time points from 0 to stop, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = np.cumsum(steps)
    return np.unique(np.concatenate(([0.0], time[time < stop], [stop], extra)))


def step_current(time, quiet_amps, tone_amps, sign=-1):
    """Supply current that settles from one level to another between windows."""
    return sign * np.interp(time, [80e-9, 90e-9], [quiet_amps, tone_amps])


def pulse(time, centre, height, width=1e-9):
    return height * np.clip(1 - abs(time - centre) / width, 0, None)


def write_hold(write_wrdata, quiet_amps=5e-3, tone_amps=5.2e-3, sign=-1):
    time = simulator_time(extra=[40e-9, 100e-9, 150e-9, 195e-9])
    collector = 1.0 + pulse(time, 150e-9, 0.5)
    for centre in (40e-9, 100e-9, 195e-9):
        collector += pulse(time, centre, 1.0)
    emitter = np.full(len(time), 0.2)
    return write_wrdata("hold.txt", {
        "time": time,
        "i(vcc)": step_current(time, quiet_amps, tone_amps, sign),
        "v(coll)": collector,
        "v(emit)": emitter,
    })


# -----------------------------------------------------------------------------
# Window mean
# -----------------------------------------------------------------------------

def test_mean_of_a_ramp_with_edges_between_samples():
    time = simulator_time()
    ramp = 3.0 * time / 1e-9
    start, stop = 31.234e-9, 77.777e-9
    assert not np.isin([start, stop], time).any()
    expected = 3.0 * (start + stop) / 2 / 1e-9
    assert waveform.mean(time, ramp, start, stop) == pytest.approx(expected, rel=1e-12)


def test_mean_across_a_jump_at_a_repeated_time_point():
    time = np.concatenate((np.linspace(0, 50e-9, 51), np.linspace(50e-9, 100e-9, 51)))
    current = np.concatenate((np.full(51, 1.0), np.full(51, 3.0)))
    assert waveform.mean(time, current, 40e-9, 70e-9) == pytest.approx(7 / 3, rel=1e-12)


@pytest.mark.parametrize("start, stop", [
    (-1e-9, 50e-9), (50e-9, 201e-9), (60e-9, 50e-9), (50e-9, 50e-9)])
def test_window_outside_the_record_or_empty_fails(start, stop):
    time = simulator_time()
    with pytest.raises(MeasureError):
        waveform.mean(time, np.ones(len(time)), start, stop)


def test_window_with_too_few_points_fails():
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    with pytest.raises(MeasureError, match="at least"):
        waveform.mean(time, np.ones(4), 11e-9, 19e-9)


# -----------------------------------------------------------------------------
# Bias hold
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tone_amps", [5.2e-3, 4.8e-3], ids=["rises", "falls"])
@pytest.mark.parametrize("sign", [-1, 1], ids=["out of the pin", "into the pin"])
def test_hold(write_wrdata, tone_amps, sign):
    path = write_hold(write_wrdata, 5e-3, tone_amps, sign)
    figures = waveform.hold(path, QUIET, TONE)
    assert figures["ic_quiet_ma"] == pytest.approx(5.0, rel=1e-9)
    assert figures["ic_tone_ma"] == pytest.approx(tone_amps * 1e3, rel=1e-9)
    assert figures["ic_shift_pct"] == pytest.approx(4.0, rel=1e-6)


def test_collector_peak_inside_the_tone_window_only(write_wrdata):
    figures = waveform.hold(write_hold(write_wrdata), QUIET, TONE)
    assert figures["vce_peak_v"] == pytest.approx(1.3, abs=1e-9)


def test_hold_needs_four_columns(write_wrdata):
    time = simulator_time()
    path = write_wrdata("hold.txt", {"time": time, "i(vcc)": step_current(time, 5e-3, 5e-3)})
    with pytest.raises(MeasureError, match="columns"):
        waveform.hold(path, QUIET, TONE)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def test_power(write_wrdata):
    time = simulator_time()
    path = write_wrdata("power.txt", {"time": time, "i(vcc)": np.full(len(time), -5e-3),
                                      "i(iref)": np.full(len(time), 100e-6)})
    figures = waveform.power(path, (50e-9, 150e-9), 1.2)
    assert figures["power_mw"] == pytest.approx(6.12, rel=1e-9)
    assert figures["ivcc_ma"] == pytest.approx(5.0, rel=1e-9)
    assert figures["iref_ma"] == pytest.approx(0.1, rel=1e-9)


def test_power_needs_iref_column(write_wrdata):
    time = simulator_time()
    path = write_wrdata("power.txt", {"time": time, "i(vcc)": np.full(len(time), -5e-3)})
    with pytest.raises(MeasureError, match="columns"):
        waveform.power(path, (50e-9, 150e-9), 1.2)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def write_rise(write_wrdata, tau=0.2e-6, stop=3e-6, sign=1):
    time = simulator_time(stop=stop, step=5e-9)
    current = sign * 6e-3 * (1 - np.exp(-time / tau))
    return write_wrdata("startup.txt", {"time": time, "i(l)": current})


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(write_wrdata, sign):
    figures = waveform.settle(write_rise(write_wrdata, sign=sign), (2.5e-6, 3e-6), 2.0)
    assert figures["settle_us"] == pytest.approx(0.2 * np.log(50), rel=1e-3)
    assert figures["ic_final_ma"] == pytest.approx(6.0, rel=1e-5)


def test_settling_with_an_overshoot(write_wrdata):
    time = simulator_time(stop=3e-6, step=5e-9, extra=[1.2e-6])
    current = 6e-3 * (1 + pulse(time, 1.2e-6, 0.1, width=0.1e-6))
    path = write_wrdata("startup.txt", {"time": time, "i(l)": current})
    figures = waveform.settle(path, (2.5e-6, 3e-6), 2.0)
    assert figures["settle_us"] == pytest.approx(1.28, rel=1e-6)


def test_current_still_moving_in_the_final_window_fails(write_wrdata):
    with pytest.raises(MeasureError, match="final window"):
        waveform.settle(write_rise(write_wrdata, tau=1.5e-6), (2.5e-6, 3e-6), 2.0)


# -----------------------------------------------------------------------------
# Overlap of the two paths
# -----------------------------------------------------------------------------
# Amplifier gates fall from 1.2 V over 12 ns from 10 ns, pi gates rise over
# 2 ns from 12 ns, so at 0.3 V the amplifier path is off at 19 ns and the pi
# on at 12.5 ns. On the way back the pi is off before the amplifier is on.

def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def write_gates(write_wrdata, pi_start=12e-9):
    time = simulator_time(stop=100e-9, step=50e-12)
    amplifier = ramp(time, 10e-9, 22e-9, 1.2, 0) + ramp(time, 62e-9, 74e-9, 0, 1.2)
    pi = ramp(time, pi_start, pi_start + 2e-9, 0, 1.2) - ramp(time, 60e-9, 62e-9, 0, 1.2)
    return write_wrdata("gates.txt", {
        "time": time,
        "v(gate_si)": amplifier, "v(gate_so)": 0.98 * amplifier,
        "v(gate_pi)": pi, "v(gate_po)": pi, "v(gate_sa)": pi, "v(gate_sb)": 0.5 * pi,
    })


def test_overlap_of_the_two_paths(write_wrdata):
    figures = waveform.overlap(write_gates(write_wrdata), 0.3, 2)
    assert figures["both_on_ns"] == pytest.approx(6.5, rel=1e-6)


def test_no_overlap_when_the_pi_waits(write_wrdata):
    figures = waveform.overlap(write_gates(write_wrdata, pi_start=25e-9), 0.3, 2)
    assert figures["both_on_ns"] == 0


def test_intervals_at_the_record_edges():
    time = np.linspace(0, 10, 11)
    values = np.array([1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 1], dtype=float)
    intervals = waveform.intervals_above(time, values, 0.5)
    assert np.array(intervals) == pytest.approx(np.array([(0, 1.5), (3.5, 6.5), (8.5, 10)]))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(write_wrdata, run_module):
    path = write_hold(write_wrdata)
    result = run_module("waveform", "hold", "--quiet", *QUIET, "--tone", *TONE, path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {"ic_quiet_ma": 5.0, "ic_tone_ma": 5.2, "ic_shift_pct": 4.0, "vce_peak_v": 1.3},
        abs=1e-4)

    time = simulator_time()
    path = write_wrdata("power.txt", {"time": time, "i(vcc)": np.full(len(time), -5e-3),
                                      "i(iref)": np.full(len(time), 100e-6)})
    result = run_module("waveform", "power", "--window", 50e-9, 150e-9, "--vdd", 1.2, path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"power_mw": 6.12, "ivcc_ma": 5.0, "iref_ma": 0.1},
                                           abs=1e-4)

    result = run_module("waveform", "settle", "--final", 2.5e-6, 3e-6, write_rise(write_wrdata))
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["settle_us", "ic_final_ma"]

    result = run_module("waveform", "overlap", "--threshold", 0.3, write_gates(write_wrdata))
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"both_on_ns": 6.5}, abs=1e-4)


def test_command_line_failure(write_wrdata, run_module, tmp_path):
    path = write_hold(write_wrdata)
    run_module("waveform", "hold", "--quiet", 20e-9, 70e-9, "--tone", 120e-9, 250e-9,
               path).assert_failed()
    run_module("waveform", "power", "--window", 50e-9, 150e-9, "--vdd", 1.2,
               tmp_path / "absent.txt").assert_failed()
    run_module("waveform", "settle", "--final", 2.5e-6, 3e-6, "--band", 0,
               write_rise(write_wrdata)).assert_failed()
    run_module("waveform", "overlap", "--threshold", 0.3, path).assert_failed()
