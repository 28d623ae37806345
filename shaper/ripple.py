"""Peak-to-peak ripple and its harmonics over whole periods of a disturbance."""

import numpy as np


def whole_periods(time, value, start, periods, frequency):
    """The record as arrays, and the mask of `periods` whole periods from `start`.

    The window must lie inside the record and hold at least 20 points a period,
    or it is refused.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be vectors of one length")
    if periods < 1 or frequency <= 0:
        raise ValueError("need at least one period of a positive frequency")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20 * periods:
        raise ValueError("too few points in the window")
    return time, value, inside


def peak_to_peak(time, value, start, periods, frequency):
    """Peak-to-peak of `value` over `periods` whole periods from `start`."""
    _, value, inside = whole_periods(time, value, start, periods, frequency)
    window = value[inside]
    return float(window.max() - window.min())


def harmonics(time, value, start, periods, frequency, orders=(1, 2, 3), points=64):
    """Peak-to-peak amplitude of each harmonic of `frequency` over whole periods from `start`.

    The record is resampled onto an even grid, since the simulator's steps are
    not, and each harmonic is one Fourier coefficient over the whole window.
    """
    time, value, _ = whole_periods(time, value, start, periods, frequency)
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("the record is not a rising time axis with finite values")
    if max(orders) >= points / 2:
        raise ValueError("too few points a period for the highest harmonic")

    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    return {order: float(4 * abs(np.mean(samples * np.exp(-1j * order * phase)))) for order in orders}
