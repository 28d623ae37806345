#!/usr/bin/env python3
"""The model's PRBS-9 side lobe at tt against one steady-state period of the whole circuit (make spectrum-full)."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shaper import model
from shaper.modelruns import printed
from shaper.encoder import symbol_units
from shaper.prbs import prbs
from shaper.stimulus import BIT_TIME, CLOCK_PERIOD, DATA_START, FIRST_SAMPLE, steady_state
from shaper.symbols import decode
from shaper.waves import read_wrdata
from shaper.wholecircuit import COLUMNS

PERIOD_BITS = 511
# the window starts after this many bits, once the register and the rail are in steady state
LEAD_BITS = 32


def printed_figures(log_path):
    return {name: printed(log_path, name) for name in ("suppression_db", "sidelobe_power_uv2")}


def transistor_figures(path, bit_count):
    """Side lobe and suppression of one steady-state PRBS-9 period of a whole-circuit record.

    NRZ of the same swing takes the mean settled outputs of the zero and
    full-scale symbols, read at the decoder's sampling points.
    """
    if bit_count < PERIOD_BITS + 2 * LEAD_BITS:
        raise ValueError(f"{bit_count} bits hold no steady-state period")
    time, vectors = read_wrdata(path, COLUMNS)
    bits = prbs(9, bit_count)
    units = np.array(symbol_units(bits))
    found = decode(time, vectors["out"], FIRST_SAMPLE, CLOCK_PERIOD, list(units), 1.2)
    instants = FIRST_SAMPLE + (np.arange(units.size) + found["latency"] + found["phase"] / 16) * CLOCK_PERIOD
    inside = instants <= time[-1]
    settled = np.interp(instants[inside], time, vectors["out"])
    low, high = settled[units[inside] == 0].mean(), settled[units[inside] == 6].mean()

    samples = model.SAMPLES_PER_SYMBOL * model.SYMBOLS_PER_BIT * PERIOD_BITS
    period = PERIOD_BITS * BIT_TIME
    start = DATA_START + LEAD_BITS * BIT_TIME
    first, last = steady_state(bit_count, found["latency"])
    window = model.one_period(time, vectors["out"], start, period, first, last, samples)
    sample_time = period / samples
    power = model.sidelobe_power(window, sample_time)
    reference = model.sidelobe_power(model.nrz(prbs(9), low, high), sample_time)
    return {"symbol_errors": found["errors"], "sidelobe_power_uv2": 1e12 * power,
            "suppression_db": 10 * np.log10(reference / power), "swing_vpp": high - low}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum_log", help="command.log of the spectrum bench at tt")
    parser.add_argument("whole_record", help="prbs9.txt of make prbs9-full")
    parser.add_argument("--bits", type=int, default=575)
    args = parser.parse_args()

    modelled = printed_figures(args.spectrum_log)
    measured = transistor_figures(args.whole_record, args.bits)
    print(f"model_suppression_db = {modelled['suppression_db']:.3f}")
    print(f"transistor_suppression_db = {measured['suppression_db']:.3f}")
    print(f"transistor_swing_vpp = {measured['swing_vpp']:.4f}")
    print(f"transistor_symbol_errors = {measured['symbol_errors']}")
    print(f"suppression_difference_db = {modelled['suppression_db'] - measured['suppression_db']:.3f}")


if __name__ == "__main__":
    main()
