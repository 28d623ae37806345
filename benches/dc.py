#!/usr/bin/env python3
"""dc bench: tester trim at 27 C and 1.8 V, then the five levels at this run's supply and temperature."""

import sys

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.dirname(__file__)))

from shaper import bench, tester
from shaper.levels import worst_level_error_pct
from shaper.session import Session

LEVEL_UNITS = (0, 1, 3, 5, 6)


def main():
    env = bench.environment()
    deck = bench.analog_deck(env)

    with Session(deck, env["dir"]) as session:
        def level(code, units):
            session.set_params(**bench.trim_bits(code), **bench.unit_bits(units))
            return session.operating_point(["v(outp)-v(outn)"])[0]

        def swing_at(code):
            return level(code, 6) - level(code, 0)

        def guarded_levels(code):
            levels = [level(code, units) for units in LEVEL_UNITS]
            healthy = bench.rail_guard(session, code, f"_code{code}")
            return levels, healthy and levels[-1] - levels[0] >= bench.LEAST_SWING

        # trim, as on the tester
        session.set_temperature(bench.TRIM_CELSIUS)
        session.set_params(vsup=bench.TRIM_VOLTS)
        code, measured = tester.search(swing_at)
        print(f"trim_code = {code}")
        print(f"trim_swing_vpp = {measured[code]:.5f}")

        # this run's conditions
        session.set_temperature(float(env["temp"]))
        session.set_params(vsup=float(env["vdd"]))
        for name, trim in (("untrimmed", tester.DEFAULT_CODE), ("trimmed", code)):
            levels, healthy = guarded_levels(trim)
            suffix = "_untrimmed" if name == "untrimmed" else ""
            if healthy:
                print(f"levels_{name}_pct = {worst_level_error_pct(levels):.4f}")
                print(f"swing{suffix}_vpp = {levels[-1] - levels[0]:.5f}")
            else:
                print(f"levels_{name}_pct = 99")
                print(f"swing{suffix}_vpp = 0")


if __name__ == "__main__":
    main()
