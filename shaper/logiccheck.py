"""Symbol-by-symbol check of the shaper_logic outputs against the shaping table."""

import argparse
import os
import sys

import numpy as np

from .encoder import encode
from .waves import read_wrdata

OUTPUTS = tuple([f"unit_p{i}" for i in range(6)] + [f"unit_n{i}" for i in range(6)]
                + ["bal0", "bal1"])
INPUTS = ("clk", "data", "rst_n")
SYNCHRONISER_EDGES = 2
REGISTER_STATES = 16


def expected_outputs(state):
    """The fourteen outputs for one register state (a0, a1, a2, a3)."""
    b0, b1, b2 = encode(*state)
    unit_p = (b0, b1, b1, b2, b2, b2)
    mid_level = (b0, b1, b2) == (0, 0, 1)
    full_scale = b0 == b1 == b2
    return unit_p + tuple(1 - bit for bit in unit_p) + (int(not mid_level), int(full_scale))


def rising_edges(time, wave, threshold):
    """Interpolated times at which wave rises through threshold."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, wave, threshold):
    above = wave >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_levels(values, vdd, where):
    """0/1 for samples within 20% of a rail; anything between raises."""
    values = np.asarray(values)
    high, low = values > 0.8 * vdd, values < 0.2 * vdd
    if not np.all(high | low):
        bad = int(np.argmax(~(high | low)))
        raise ValueError(f"{where}: sample {bad} at {values[bad]:.3f} V is neither 0 nor 1")
    return high.astype(int)


def register_states(data, active):
    """Shift-register state (a0, a1, a2, a3) after every edge, cleared while inactive."""
    states = []
    state = (0, 0, 0, 0)
    for bit, running in zip(data, active):
        state = (int(bit),) + state[:3] if running else (0, 0, 0, 0)
        states.append(state)
    return states


def count_errors(states, outputs, latency):
    """Symbols whose outputs differ from the table of the state `latency` edges earlier.

    outputs[k] holds the fourteen outputs sampled after edge k.
    """
    errors = 0
    for k, observed in enumerate(outputs):
        source = states[k - latency] if k >= latency else (0, 0, 0, 0)
        if tuple(observed) != expected_outputs(source):
            errors += 1
    return errors


def check(time, vectors, vdd, latency, sample_fraction=0.75, least_edges=64):
    """Figures of one run: errors at `latency`, best latency, states seen, clock to output."""
    for name in INPUTS + OUTPUTS:
        if name not in vectors:
            raise ValueError(f"no vector for {name}")
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    threshold = vdd / 2
    edges = rising_edges(time, vectors["clk"], threshold)
    if edges.size < least_edges:
        raise ValueError(f"{edges.size} rising clock edges, expected at least {least_edges}")
    period = float(np.median(np.diff(edges)))

    # judge every cycle whose sampling point lies inside the record
    instants = edges + sample_fraction * period
    edges = edges[instants <= time[-1]]
    instants = instants[: edges.size]

    data = logic_levels(np.interp(edges, time, vectors["data"]), vdd, "data at clk")
    reset = logic_levels(np.interp(edges, time, vectors["rst_n"]), vdd, "rst_n at clk")
    active = np.array([k >= SYNCHRONISER_EDGES and reset[k - SYNCHRONISER_EDGES:k + 1].all()
                       for k in range(edges.size)])
    outputs = np.column_stack([logic_levels(np.interp(instants, time, vectors[name]), vdd, name)
                               for name in OUTPUTS])

    states = register_states(data, active)
    seen = len(set(states))
    if seen < REGISTER_STATES:
        raise ValueError(f"the data reached {seen} of {REGISTER_STATES} register states")

    by_latency = {lag: count_errors(states, outputs, lag) for lag in range(0, 5)}
    best = min(by_latency, key=lambda lag: (by_latency[lag], lag))

    # clock to output, from the last rising clk edge before each output edge
    delays = []
    for name in OUTPUTS:
        for instant in crossings(time, vectors[name], threshold):
            launch = edges[edges < instant]
            if launch.size:
                delays.append(instant - launch[-1])
    if not delays:
        raise ValueError("no output edge follows a clock edge")

    return {
        "logic_errors": count_errors(states, outputs, latency),
        "logic_symbols": int(edges.size),
        "logic_latency_cycles": best,
        "logic_states_seen": seen,
        "clk_to_q_max_ns": max(delays) * 1e9,
        "clk_to_q_min_ns": min(delays) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--latency", type=int, required=True,
                        help="clock edges from sampling a bit to launching its code")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.wave)
    time, vectors = read_wrdata(path, INPUTS + OUTPUTS)
    figures = check(time, vectors, vdd, args.latency)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
