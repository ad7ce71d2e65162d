import numpy as np

from measure import MeasureError
from measure.sparams import wrap_degrees

MIN_POINTS_PER_PERIOD = 64


def _checked_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value shapes differ ({time.shape} and {value.shape})")
    if time.size < 2:
        raise MeasureError("fewer than two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("NaN or infinite sample")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not increase")
    return time, value


def tone_phasor(time, value, frequency, start, periods=2, points_per_period=MIN_POINTS_PER_PERIOD):
    """Complex amplitude of the tone at frequency over whole periods from start.

    The phase is taken against cos(2 pi f t) at absolute time t, so a signal
    A cos(2 pi f t + phi) gives A exp(j phi). The samples, which ngspice
    places unevenly, are interpolated onto an even grid before the sums.
    """
    time, value = _checked_trace(time, value)
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods}")
    if points_per_period < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"at least {MIN_POINTS_PER_PERIOD} points a period are needed")
    periods = int(periods)

    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    grid = start + np.arange(periods * points_per_period) * (period / points_per_period)
    samples = np.interp(grid, time, value)
    carrier = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.mean(samples * carrier)


def tone_phase(time, value, frequency, start, periods=2, points_per_period=MIN_POINTS_PER_PERIOD):
    """Phase in degrees of the tone at frequency over whole periods from start."""
    phasor = tone_phasor(time, value, frequency, start, periods, points_per_period)
    return float(np.degrees(np.angle(phasor)))


def relative_phase(time, value, reference, frequency, start, periods=2, points_per_period=MIN_POINTS_PER_PERIOD):
    """Phase in degrees of value against reference over the same window, wrapped."""
    signal = tone_phasor(time, value, frequency, start, periods, points_per_period)
    base = tone_phasor(time, reference, frequency, start, periods, points_per_period)
    if signal == 0 or base == 0:
        raise MeasureError("no tone in the window, so its phase is undefined")
    return float(wrap_degrees(np.degrees(np.angle(signal / base))))


def crossing_time(time, value, level, direction, after):
    """Time of the first crossing of level in direction ("rising" or "falling") after a time.

    The crossing is found by linear interpolation between samples. A trace
    that sits exactly on the level at after does not count as crossing there.
    """
    time, value = _checked_trace(time, value)
    if direction not in ("rising", "falling"):
        raise MeasureError(f"unknown direction {direction!r}, expected 'rising' or 'falling'")
    if after < time[0] or after >= time[-1]:
        raise MeasureError(f"start {after:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")

    first = np.searchsorted(time, after, side="right")
    times = np.concatenate([[after], time[first:]])
    values = np.concatenate([[np.interp(after, time, value)], value[first:]])

    if direction == "rising":
        hits = (values[:-1] < level) & (values[1:] >= level)
    else:
        hits = (values[:-1] > level) & (values[1:] <= level)
    if not np.any(hits):
        raise MeasureError(f"no {direction} crossing of {level:g} after {after:.6g} s")

    index = int(np.argmax(hits))
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))
