"""Settling time of the rail after each enable edge."""

import os
import sys

import numpy as np

from shaper import guard
from shaper.loopgain import read_figures

NOT_SETTLED_US = 99.0


def read_waveform(path):
    """Read a wrdata file of time, v(vreg) and v(en) (single scale, with names)."""
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 3 or header[0] != "time":
            raise ValueError(f"{path}: expected the header time, vreg, en")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 3 columns")
            rows.append([float(value) for value in fields])
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than three points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(time, signal, threshold):
    """Rising and falling crossings of threshold, each linearly interpolated, as two arrays."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= threshold
    change = np.flatnonzero(above[1:] != above[:-1]) + 1
    share = (threshold - signal[change - 1]) / (signal[change] - signal[change - 1])
    at = time[change - 1] + share * (time[change] - time[change - 1])
    return at[above[change]], at[~above[change]]


def rising_edge(time, signal, threshold):
    """Time of the first rising crossing of threshold, linearly interpolated."""
    if np.asarray(signal)[0] >= threshold:
        raise ValueError("signal starts above the threshold")
    rises, _ = crossings(time, signal, threshold)
    if rises.size == 0:
        raise ValueError("signal never crosses the threshold")
    return rises[0]


def checked_waveform(time, value, least):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < least:
        raise ValueError(f"time and value must be matching arrays of {least} or more points")
    if not np.all(np.isfinite(value)):
        raise ValueError("waveform has non-finite points")
    return time, value


def settling_time(time, value, start, tolerance=0.01, hold=None, final=None):
    """Time from start until value stays within tolerance of its final value.

    The final value is the last sample unless given. Returns None when the
    waveform is outside the band during the last hold seconds (default: a
    tenth of the record after start), because it has then not settled.
    """
    time, value = checked_waveform(time, value, 3)
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    final = value[-1] if final is None else final
    if final == 0:
        raise ValueError("final value is zero, so a relative band is undefined")
    if hold is None:
        hold = 0.1 * (time[-1] - start)
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= time >= start
    if not outside.any():
        return 0.0
    k = np.flatnonzero(outside)[-1]
    if k + 1 >= time.size:
        return None
    band = tolerance * abs(final)
    target = final + band if value[k] > final else final - band
    share = (target - value[k]) / (value[k + 1] - value[k])
    settled = time[k] + share * (time[k + 1] - time[k])
    if time[-1] - settled < hold:
        return None
    return settled - start


def largest_fall(time, value, start):
    """Largest fall of value below its running maximum after start, in the value's unit."""
    time, value = checked_waveform(time, value, 2)
    after = value[time >= start]
    if after.size == 0:
        raise ValueError("start lies after the record")
    return float(np.max(np.maximum.accumulate(after) - after))


def enable_windows(time, enable, threshold):
    """(rise, end) of every time that en is high: from its rising crossing to its next falling one,
    or to the end of the record."""
    if np.asarray(enable)[0] >= threshold:
        raise ValueError("en starts high, so the record has no enable")
    rises, falls = crossings(time, enable, threshold)
    if rises.size == 0:
        raise ValueError("en never rises")
    ends = [next((fall for fall in falls if fall > rise), time[-1]) for rise in rises]
    return list(zip(rises, ends)), falls


def window_settling(time, rail, rise, end, final):
    """Settling after rise against final, judged on the record up to end."""
    inside = time <= end
    return settling_time(time[inside], rail[inside], rise, final=final)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")

    figures = read_figures(os.path.join(folder, "op.txt"))
    for name in ("rail_error_pct", "pass_margin_mv", "vdd"):
        if name not in figures:
            raise ValueError(f"op.txt lacks {name}")
    time, rail, enable = read_waveform(os.path.join(folder, "vreg.txt"))
    windows, falls = enable_windows(time, enable, 0.5 * figures["vdd"])

    # first enable, from a discharged rail; its final value holds for every return of en too
    first_rise, first_end = windows[0]
    inside = time <= first_end
    final = float(rail[inside][-1])
    first = window_settling(time, rail, first_rise, first_end, final)
    print(f"rail_fall_mv = {1e3 * largest_fall(time[inside], rail[inside], first_rise):.2f}")

    # en back high before the rail has discharged
    returns = []
    for rise, end in windows[1:]:
        low = rise - max(fall for fall in falls if fall < rise)
        held = float(np.interp(rise, time, rail))
        settled = window_settling(time, rail, rise, end, final)
        returns.append((low, held, settled))
        shown = "not settled" if settled is None else f"settled in {1e6 * settled:.3f} us"
        print(f"en low {1e6 * low:.2f} us, rail {held:.3f} V at its return, {shown}")

    op_good = guard.holds(figures["rail_error_pct"], figures["pass_margin_mv"])
    if not op_good:
        print("operating point outside the guard: the settling time is not valid")
    every = [first] + [settled for _, _, settled in returns]
    if None in every:
        print("rail not settled before en fell again or the record ended")
    if returns:
        low, held, settled = max(returns, key=lambda case: us(case[2]))
        print(f"first_settle_us = {us(first):.4g}")
        print(f"reenable_settle_us = {us(settled):.4g}")
        print(f"reenable_low_us = {1e6 * low:.4g}")
        print(f"reenable_rail_v = {held:.4g}")
    settle_us = max(map(us, every)) if op_good else NOT_SETTLED_US
    print(f"settle_us = {settle_us:.4g}")
    return 0


def us(settled):
    return NOT_SETTLED_US if settled is None else 1e6 * settled


if __name__ == "__main__":
    sys.exit(main())
