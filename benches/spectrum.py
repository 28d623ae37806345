#!/usr/bin/env python3
"""spectrum bench: tester trim, the model's block runs at this corner, then the model on PRBS-9."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shaper import bench, model, modelruns
from shaper.prbs import prbs
from shaper.session import Session


def main():
    env = bench.environment()
    with Session(bench.analog_deck(env), env["dir"]) as session:
        code, _ = bench.tester_trim(session)
        print(f"trim_code = {code}")
        parameters, figures = modelruns.measure(env, session, code)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if parameters is None:
        print("suppression_db = 0")
        return

    bits = prbs(9)
    sample_time = model.SYMBOL_TIME / model.SAMPLES_PER_SYMBOL
    shaped = model.sidelobe_power(model.waveform(bits, parameters), sample_time)
    reference = model.sidelobe_power(model.nrz(bits, parameters.levels[0], parameters.levels[6]), sample_time)
    print(f"sidelobe_power_uv2 = {1e12 * shaped:.6g}")
    print(f"nrz_sidelobe_power_uv2 = {1e12 * reference:.6g}")
    print(f"ideal_suppression_db = {model.suppression_db(bits, model.ideal_parameters()):.3f}")
    print(f"suppression_db = {10 * math.log10(reference / shaped):.3f}")


if __name__ == "__main__":
    main()
