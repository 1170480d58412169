import math
from pathlib import Path

import numpy as np
import pytest

from katydid import waveform
from katydid.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
NAMES = ["v(fb)", "v(pvin)", "v(lx)", "v(xdut.gp)"]


def write(path, time, columns):
    names = " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=f"time {names}", comments=" ")
    return path


def dip(time, t_step, depth, tau, overshoot):
    """Regulated output: a triangular dip of depth peaking tau after t_step, then a
    half-sine overshoot of the given height."""
    after = time - t_step
    down = np.interp(after, [0, tau, 3 * tau], [0, -depth, 0])
    up = overshoot * np.sin(math.pi * np.clip((after - 3 * tau) / (4 * tau), 0, 1))
    return 1.2 + np.where(after < 0, 0.0, down + up)


# READING

def test_reads_named_columns(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    path = write(tmp_path / "a.dat", time, {name: np.full(11, 1.0) for name in NAMES})
    data = waveform.load(path, NAMES, 10e-6)
    assert data["v(fb)"].shape == (11,)


def test_truncated_run_fails(tmp_path):
    time = np.linspace(0, 6e-6, 7)
    path = write(tmp_path / "a.dat", time, {name: np.full(7, 1.0) for name in NAMES})
    with pytest.raises(MeasurementError, match="ends at"):
        waveform.load(path, NAMES, 10e-6)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_fb.dat", "absent.dat"])
def test_bad_input_fails(case):
    with pytest.raises(MeasurementError):
        waveform.load(CASES / case, NAMES, 2e-6)


def test_nan_fails(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    columns = {name: np.full(11, 1.0) for name in NAMES}
    columns["v(fb)"][4] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        waveform.load(write(tmp_path / "a.dat", time, columns), NAMES, 10e-6)


# WORST CASES

@pytest.mark.parametrize("values", [[1.19, 1.23], [1.23, 1.19]])
def test_worst_deviation_either_order(values):
    assert waveform.worst_deviation(values, 1.2) == pytest.approx(0.03)


@pytest.mark.parametrize("values", [[1.18, 1.21], [1.21, 1.18]])
def test_worst_deviation_keeps_sign(values):
    assert waveform.worst_deviation(values, 1.2) == pytest.approx(-0.02)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        waveform.worst_deviation([], 1.2)


# STEADY WINDOWS

def ripple(time, drift_v, phase=0.0):
    """1.2 V with 3 mV of 1 MHz ripple and a linear drift across 0 to 10 us."""
    return 1.2 + 1.5e-3 * np.sin(2 * math.pi * 1e6 * time + phase) + drift_v * time / 10e-6


@pytest.mark.parametrize("drift_v", [0.4e-3, -1.6e-3, 1.6e-3])
@pytest.mark.parametrize("phase", [0.0, 1.0])
def test_drift_reads_a_linear_change_through_ripple(drift_v, phase):
    time = np.sort(np.random.default_rng(3).uniform(0, 10e-6, 20000))
    change = waveform.drift(time, ripple(time, drift_v, phase), 0.0, 10e-6, 2e-6)
    assert change == pytest.approx(drift_v, abs=0.03e-3)


def test_steady_window_passes():
    time = np.linspace(0, 10e-6, 10001)
    assert waveform.steady(time, ripple(time, 0.4e-3), 0.0, 10e-6, 2e-6, 1e-3) == pytest.approx(0.4e-3, abs=0.03e-3)


@pytest.mark.parametrize("drift_v", [1.3e-3, -1.3e-3])
def test_drifting_window_fails(drift_v):
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasurementError, match="drifts"):
        waveform.steady(time, ripple(time, drift_v), 0.0, 10e-6, 2e-6, 1e-3)


def test_window_too_short_for_two_spans_fails():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasurementError):
        waveform.drift(time, ripple(time, 0.0), 0.0, 3e-6, 2e-6)


# PULSES

@pytest.mark.parametrize("widths", [[60e-9, 200e-9], [200e-9, 60e-9]])
def test_shortest_low_pulse(widths):
    time = np.linspace(0, 2e-6, 20001)
    gate = np.full_like(time, 3.3)
    for start, width in zip([0.2e-6, 1.2e-6], widths):
        gate[(time >= start) & (time < start + width)] = 0.0
    assert waveform.shortest_low_pulse(time, gate, 1.65, 0.0, 2e-6) == pytest.approx(60e-9, abs=0.5e-9)


def test_pulse_cut_by_the_window_is_not_counted():
    time = np.linspace(0, 2e-6, 20001)
    gate = np.where((time >= 0.2e-6) & (time < 0.5e-6), 0.0, 3.3)
    gate[time >= 1.95e-6] = 0.0
    assert waveform.shortest_low_pulse(time, gate, 1.65, 0.0, 2e-6) == pytest.approx(300e-9, abs=0.5e-9)


def test_no_pulse_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError, match="no whole pulse"):
        waveform.shortest_low_pulse(time, np.full_like(time, 3.3), 1.65, 0.0, 2e-6)


# STEP RESPONSE

STEP = 100e-6
BAND = 1e-3
SPAN = 2e-6


def test_load_step_undershoot():
    time = np.linspace(0, 200e-6, 20001)
    vout = dip(time, STEP, 0.030, 5e-6, 0.006)
    level, undershoot, at = waveform.step_response(time, vout, STEP, -1, 10e-6)
    assert level == pytest.approx(1.2, abs=1e-9)
    assert undershoot == pytest.approx(0.030, rel=0.01)
    assert at == pytest.approx(STEP + 5e-6, abs=0.02e-6)


def test_swapped_step_is_caught():
    time = np.linspace(0, 200e-6, 20001)
    vout = 2.4 - dip(time, STEP, 0.030, 5e-6, 0.006)
    with pytest.raises(MeasurementError, match="wrong way"):
        waveform.step_response(time, vout, STEP, -1, 10e-6)


def test_upward_step_measured_with_its_direction():
    time = np.linspace(0, 200e-6, 20001)
    vout = 2.4 - dip(time, STEP, 0.030, 5e-6, 0.006)
    _, rise, _ = waveform.step_response(time, vout, STEP, 1, 10e-6)
    assert rise == pytest.approx(0.030, rel=0.01)
    overshoot, _, _ = waveform.recovery(time, vout, STEP, 1, 10e-6, 40e-6, BAND, SPAN)
    assert overshoot == pytest.approx(0.006, rel=0.01)


# RECOVERY

def test_recovery_overshoot_and_its_time():
    time = np.linspace(0, 200e-6, 20001)
    vout = dip(time, STEP, 0.030, 5e-6, 0.006)
    overshoot, at, entry = waveform.recovery(time, vout, STEP, -1, 10e-6, 40e-6, BAND, SPAN)
    assert overshoot == pytest.approx(0.006, rel=0.01)
    # the half-sine peaks 5 tau after the step
    assert at == pytest.approx(25e-6, abs=0.05e-6)
    # the 2 us mean leaves the band last as the overshoot falls, 7 tau and about 1 us late
    assert 34e-6 < entry < 37e-6


def test_tail_ending_low_is_decided_with_no_overshoot():
    time = np.linspace(0, 200e-6, 20001)
    vout = dip(time, STEP, 0.030, 5e-6, 0.0) - 0.0005 * (time > STEP + 15e-6)
    overshoot, at, entry = waveform.recovery(time, vout, STEP, -1, 10e-6, 40e-6, BAND, SPAN)
    assert overshoot == 0.0
    assert at is None
    assert 15e-6 < entry < 17e-6


def test_overshoot_after_the_band_entry_is_caught():
    time = np.linspace(0, 300e-6, 30001)
    late = 0.008 * np.sin(np.pi * np.clip((time - 180e-6) / 40e-6, 0, 1))
    vout = dip(time, STEP, 0.030, 5e-6, 0.0) + late
    overshoot, at, entry = waveform.recovery(time, vout, STEP, -1, 10e-6, 150e-6, BAND, SPAN)
    assert overshoot == pytest.approx(0.008, rel=0.01)
    assert at == pytest.approx(100e-6, abs=0.05e-6)
    assert entry > 110e-6


def test_run_ending_outside_the_band_is_undecided():
    time = np.linspace(0, 200e-6, 20001)
    vout = np.minimum(dip(time, STEP, 0.030, 5e-6, 0.0), 1.2 - 0.015 * (time > 105e-6))
    with pytest.raises(MeasurementError, match="outside the 1 mV band"):
        waveform.recovery(time, vout, STEP, -1, 10e-6, 40e-6, BAND, SPAN)


def test_run_ending_1_5_mv_low_is_undecided():
    time = np.linspace(0, 200e-6, 20001)
    vout = dip(time, STEP, 0.030, 5e-6, 0.0) - 0.0015 * (time > STEP + 15e-6)
    with pytest.raises(MeasurementError, match="undecided"):
        waveform.recovery(time, vout, STEP, -1, 10e-6, 40e-6, BAND, SPAN)


def test_run_ending_before_the_model_peak_is_undecided():
    time = np.linspace(0, 200e-6, 20001)
    vout = dip(time, STEP, 0.030, 5e-6, 0.006)
    with pytest.raises(MeasurementError, match="before the recovery peak"):
        waveform.recovery(time, vout, STEP, -1, 10e-6, 120e-6, BAND, SPAN)


# SETTLING

def test_settle_is_last_exit_from_band():
    time = np.linspace(0, 100e-6, 10001)
    vout = 1.2 * (1 - np.exp(-time / 10e-6)) + 0.05 * np.exp(-((time - 60e-6) / 2e-6) ** 2)
    # the bump at 60 us leaves the 36 mV band again, so the last exit lies after it
    settle = waveform.settle_time(time, vout, 1.2, 0.036, 0.0)
    assert 60e-6 < settle < 66e-6


def test_settle_undecided_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        waveform.settle_time(time, 1.0 + 0 * time, 1.2, 0.036, 0.0)


# SINE

@pytest.mark.parametrize("amplitude", [1e-3, 0.1])
def test_sine_amplitude(amplitude):
    time = np.sort(np.random.default_rng(7).uniform(0, 1e-3, 4000))
    value = 1.2 + amplitude * np.sin(2 * math.pi * 5e3 * time + 0.3) + 0.01 * time / 1e-3
    assert waveform.sine_amplitude(time, value, 5e3) == pytest.approx(amplitude, rel=0.01)


def test_sine_needs_two_periods():
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(MeasurementError, match="periods"):
        waveform.sine_amplitude(time, np.sin(2 * math.pi * 5e3 * time), 5e3)
