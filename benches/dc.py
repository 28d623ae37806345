#!/usr/bin/env python3
"""dc bench: tester trim at 27 C and 1.8 V, then the five levels at this run's supply and temperature."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shaper import bench, tester
from shaper.levels import worst_level_error_pct
from shaper.session import Session

LEVEL_UNITS = (0, 1, 3, 5, 6)


def main():
    env = bench.environment()

    with Session(bench.analog_deck(env), env["dir"]) as session:
        code, measured = bench.tester_trim(session)
        print(f"trim_code = {code}")
        print(f"trim_swing_vpp = {measured[code]:.5f}")

        # The session must hold one mismatch sample through the search.
        first = min(measured)
        repeat = bench.full_scale_swing(session, first)
        print(f"trim_repeat_uv = {1e6 * abs(repeat - measured[first]):.3f}")
        if abs(repeat - measured[first]) > 1e-6:
            bench.fail(f"swing at code {first} moved from {measured[first]} to {repeat} during the search")

        bench.run_conditions(session, env)
        for name, trim in (("untrimmed", tester.DEFAULT_CODE), ("trimmed", code)):
            levels = [bench.held_level(session, trim, units) for units in LEVEL_UNITS]
            healthy = bench.rail_guard(session, trim, f"_code{trim}")
            healthy = healthy and levels[-1] - levels[0] >= bench.LEAST_SWING
            suffix = "_untrimmed" if name == "untrimmed" else ""
            if healthy:
                print(f"levels_{name}_pct = {worst_level_error_pct(levels):.4f}")
                print(f"swing{suffix}_vpp = {levels[-1] - levels[0]:.5f}")
            else:
                print(f"levels_{name}_pct = 99")
                print(f"swing{suffix}_vpp = 0")


if __name__ == "__main__":
    main()
