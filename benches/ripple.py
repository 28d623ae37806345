#!/usr/bin/env python3
"""ripple bench: tester trim, then 50 mV pp at 10 MHz on vdd at full-scale code."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shaper import bench
from shaper.ripple import harmonics, peak_to_peak
from shaper.session import Session
from shaper.waves import read_wrdata

RIPPLE_HZ = 10e6
RIPPLE_AMPLITUDE = 0.025
SETTLE = 1.0e-6
PERIODS = 5


def main():
    env = bench.environment()
    deck = bench.analog_deck(env)

    with Session(deck, env["dir"]) as session:
        code, _ = bench.tester_trim(session)
        print(f"trim_code = {code}")

        # full-scale code, data held at zero
        bench.run_conditions(session, env)
        swing = bench.full_scale_swing(session, code)
        healthy = bench.rail_guard(session, code)
        if not healthy or swing < bench.LEAST_SWING:
            print("ripple_mvpp = 999")
            return

        # supply rejection at 10 MHz, small signal
        session.set_params(supply_ac=1)
        session.command(f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}")
        output, rail_gain = session.values(["mag(v(outp)-v(outn))", "mag(v(vreg))"])
        print(f"output_rejection_db = {-20 * math.log10(output):.2f}")
        print(f"rail_rejection_db = {-20 * math.log10(rail_gain):.2f}")

        # large signal ripple, from the full-scale operating point
        session.set_params(supply_ac=0, ripple=RIPPLE_AMPLITUDE)
        stop = SETTLE + PERIODS / RIPPLE_HZ
        session.command("save v(outp) v(outn) v(vreg)")
        session.command(f"tran 0.2n {stop:g} 0 0.5n")
        waves = os.path.join(env["dir"], "ripple.txt")
        session.command(f"wrdata {waves} v(outp)-v(outn) v(vreg)")
        time, vectors = read_wrdata(waves, ["out", "rail"])
        out = peak_to_peak(time, vectors["out"], SETTLE, PERIODS, RIPPLE_HZ)
        rail_ripple = peak_to_peak(time, vectors["rail"], SETTLE, PERIODS, RIPPLE_HZ)
        print(f"rail_ripple_mvpp = {1e3 * rail_ripple:.4f}")

        # A device that switches with the ripple shows as harmonics that the small-signal rejection can't.
        for order, amplitude in harmonics(time, vectors["out"], SETTLE, PERIODS, RIPPLE_HZ).items():
            print(f"ripple_h{order}_mvpp = {1e3 * amplitude:.4f}")
        print(f"ripple_mvpp = {1e3 * out:.4f}")


if __name__ == "__main__":
    main()
