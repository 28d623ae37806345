"""Figures of a whole-circuit run: decoded symbols, power and the rail guard."""

import numpy as np

from . import guard
from .encoder import symbol_units
from .stimulus import CLOCK_PERIOD, DATA_START, FIRST_SAMPLE, BIT_TIME
from .symbols import decode
from .waves import read_wrdata

NOMINAL_SWING = 1.2

# the columns that the whole-circuit benches write, in order
COLUMNS = ["out", "rail", "current", "pass_vds", "vdsat", "vpd"]


def figures(path, bits, code, supply_volts, swing=NOMINAL_SWING):
    """Figures of one run from its wrdata file.

    The file holds the differential output, the rail, the supply current, the
    pass device's source-to-drain voltage at its own terminals, its vdsat and
    the pre-drivers' rail vpd. A rail away from its code
    or a pass device in triode counts every judged symbol as wrong.
    """
    time, vectors = read_wrdata(path, COLUMNS)
    stop = DATA_START + len(bits) * BIT_TIME
    if time[-1] < stop:
        raise ValueError(f"{path}: the record ends at {time[-1]:g} s, before the data ({stop:g} s)")
    window = (time >= DATA_START) & (time <= stop)
    current = np.trapezoid(vectors["current"][window], time[window]) / (time[window][-1] - time[window][0])
    rail = np.trapezoid(vectors["rail"][window], time[window]) / (time[window][-1] - time[window][0])
    rail_error = guard.rail_error_pct(rail, code)
    headroom = vectors["pass_vds"] - np.abs(vectors["vdsat"])
    pass_margin = 1e3 * headroom[window].min()
    vpd_droop = 1e3 * (np.interp(DATA_START, time, vectors["vpd"]) - vectors["vpd"][window].min())

    result = decode(time, vectors["out"], FIRST_SAMPLE, CLOCK_PERIOD, symbol_units(bits), swing)
    figures = {
        "power_mw": -1e3 * current * supply_volts,
        "rail_error_pct": rail_error,
        "pass_margin_mv": pass_margin,
        "vpd_droop_mv": vpd_droop,
        "latency_cycles": result["latency"],
        "sample_phase_sixteenths": result["phase"],
        "decision_margin_mv": 1e3 * result["margin"],
        "symbol_errors": result["errors"],
    }
    if not guard.holds(rail_error, pass_margin):
        figures["symbol_errors"] = result["judged"]
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
