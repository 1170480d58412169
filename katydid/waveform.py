"""Waveform measurements that ngspice's .meas cannot make."""

import math

import numpy as np

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasurementError(Exception):
    """A waveform that cannot give a decided figure."""


# READING

def load(path, names, t_end):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the vector names in the header. Every name
    asked for must be present, every value must be a finite number, time must
    rise, and the run must reach t_end (a truncated run fails).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds {len(lines)} lines")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if header[:1] != ["time"] or missing:
        raise MeasurementError(f"{path}: header {header} lacks time or {missing}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    if time[-1] < t_end * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.4g} s, {t_end:.4g} s expected")
    return {name: data[:, header.index(name)] for name in header}


def window(time, value, start, stop):
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 2:
        raise MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    return time[selected], value[selected]


def mean(time, value):
    """Time average over unevenly spaced samples."""
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasurementError("zero-length window")
    return _trapezoid(value, time) / span


# STEADY WINDOWS

def drift(time, value, start, stop, span):
    """Change of the mean across a window, from its first span to its last.

    Each mean covers span seconds, a whole number of switching periods, so that the
    ripple cancels. The difference is scaled to the whole window, so that a linear
    drift reads the same whatever the span.
    """
    if not 0 < 2 * span <= stop - start:
        raise MeasurementError(f"a window of {(stop - start):.4g} s cannot hold two spans of {span:.4g} s")
    first = mean(*window(time, value, start, start + span))
    last = mean(*window(time, value, stop - span, stop))
    return float((last - first) * (stop - start) / (stop - start - span))


def steady(time, value, start, stop, span, limit):
    """The drift across a window that must be steady, refused above limit."""
    change = drift(time, value, start, stop, span)
    if abs(change) > limit:
        raise MeasurementError(
            f"drifts by {change * 1e3:.3g} mV between {start * 1e6:.4g} and {stop * 1e6:.4g} us, "
            f"{limit * 1e3:.3g} mV allowed")
    return change


# PULSES

def shortest_low_pulse(time, value, threshold, start, stop):
    """Shortest whole interval inside the window where value lies below threshold."""
    t_run, v_run = window(time, value, start, stop)
    low = v_run < threshold
    edges = np.nonzero(np.diff(low.astype(int)))[0]
    crossings = []
    for index in edges:
        v0, v1 = v_run[index], v_run[index + 1]
        fraction = (threshold - v0) / (v1 - v0)
        crossings.append((t_run[index] + fraction * (t_run[index + 1] - t_run[index]), bool(low[index + 1])))
    widths = [t1 - t0 for (t0, falling), (t1, _) in zip(crossings, crossings[1:]) if falling]
    if not widths:
        raise MeasurementError(f"no whole pulse below {threshold:.4g} between {start:.4g} and {stop:.4g} s")
    return float(min(widths))


# WORST CASES

def worst_deviation(values, target):
    """Largest distance of any value from target, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    index = int(np.argmax(np.abs(values - target)))
    return float(values[index] - target)


# STEP RESPONSE

def step_response(time, value, t_step, direction, settle_window):
    """Level before a disturbance at t_step, and the excursion that follows.

    direction is -1 where the disturbance pulls the value down (a load step) and
    +1 where it pushes it up. The level is the mean over settle_window seconds
    before t_step. Returns (level, excursion, t_peak): the excursion is the peak
    distance from the level in the expected direction, positive, and t_peak its
    time. A response whose largest excursion lies on the other side is refused as
    a swapped sign.
    """
    if direction not in (-1, 1):
        raise MeasurementError(f"direction {direction} is not -1 or +1")
    t_before, v_before = window(time, value, t_step - settle_window, t_step)
    level = mean(t_before, v_before)
    t_after, v_after = window(time, value, t_step, time[-1])

    deviation = direction * (v_after - level)
    peak_index = int(np.argmax(deviation))
    excursion = float(deviation[peak_index])
    opposite = float(-np.min(deviation))
    if excursion <= 0 or opposite > excursion:
        raise MeasurementError(
            f"response goes the wrong way: {excursion * 1e3:.3g} mV expected side, "
            f"{opposite * 1e3:.3g} mV other side")
    return level, excursion, float(t_after[peak_index])


def running_mean(time, value, span, points=200):
    """Mean over the span before each point of a uniform grid of span/points."""
    if time[-1] - time[0] < span:
        raise MeasurementError(f"{(time[-1] - time[0]):.4g} s is shorter than one span of {span:.4g} s")
    grid = np.arange(time[0], time[-1] + 0.5 * span / points, span / points)
    grid = grid[grid <= time[-1]]
    sampled = np.interp(grid, time, value)
    total = np.concatenate([[0.0], np.cumsum(0.5 * (sampled[1:] + sampled[:-1]))])
    return grid[points:], (total[points:] - total[:-points]) / points


def recovery(time, value, t_step, direction, settle_window, peak_after, band, span):
    """Overshoot past the level before the step, decided at the end of the run.

    The recovery is decided when the mean over the last span lies within band of
    the level and the run reaches peak_after past t_step (the time at which the
    model puts the recovery peak). The overshoot is the largest distance past the
    level, against direction, after the excursion's peak, and 0 when there is none.
    Returns overshoot, the time of its peak after t_step (None without one) and
    the last entry of the running mean into the band after t_step.
    """
    level, _, t_peak = step_response(time, value, t_step, direction, settle_window)
    t_end = float(time[-1])
    final = mean(*window(time, value, t_end - span, t_end))
    if abs(final - level) > band:
        raise MeasurementError(
            f"ends {(final - level) * 1e3:.3g} mV from its level before the step, "
            f"outside the {band * 1e3:.3g} mV band, so the recovery is undecided")
    if t_end < t_step + peak_after * (1 - 1e-6):
        raise MeasurementError(
            f"ends {(t_end - t_step) * 1e6:.4g} us after the step, before the recovery peak "
            f"{peak_after * 1e6:.4g} us after it, so the recovery is undecided")

    t_late, v_late = window(time, value, t_peak, t_end)
    past = -direction * (v_late - level)
    index = int(np.argmax(past))
    overshoot = max(0.0, float(past[index]))
    overshoot_time = float(t_late[index] - t_step) if overshoot > 0 else None

    t_mean, v_mean = running_mean(time, value, span)
    after = t_mean >= t_step
    outside = np.nonzero(after & (np.abs(v_mean - level) > band))[0]
    entry = float(t_mean[outside[-1] + 1] - t_step) if len(outside) else 0.0
    return overshoot, overshoot_time, entry


# SETTLING

def settle_time(time, value, target, band, t_start):
    """Time from t_start to the last exit from target ± band.

    The value must end inside the band, or the settling is undecided.
    """
    t_run, v_run = window(time, value, t_start, time[-1])
    outside = np.abs(v_run - target) > band
    if outside[-1]:
        raise MeasurementError(f"ends at {v_run[-1]:.4g}, outside {target:.4g} ± {band:.3g}")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # interpolate the crossing back into the band
    v0, v1 = v_run[last], v_run[last + 1]
    edge = target + math.copysign(band, v0 - target)
    fraction = (edge - v0) / (v1 - v0) if v1 != v0 else 0.0
    crossing = t_run[last] + fraction * (t_run[last + 1] - t_run[last])
    return float(crossing - t_start)


# SINE

def sine_amplitude(time, value, frequency):
    """Amplitude of the component at frequency, fitted over whole periods.

    The window is trimmed to a whole number of periods from its end and must
    hold at least two. The offset and a linear drift are fitted alongside.
    """
    period = 1.0 / frequency
    periods = math.floor((time[-1] - time[0]) / period + 1e-9)
    if periods < 2:
        raise MeasurementError(f"{periods} whole periods, 2 needed")
    t_fit, v_fit = window(time, value, time[-1] - periods * period, time[-1])
    phase = 2 * math.pi * frequency * t_fit
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t_fit), t_fit - t_fit[0]])
    # weight by the local step, because solver time points crowd at edges
    weight = np.sqrt(np.gradient(t_fit))
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], v_fit * weight, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))
