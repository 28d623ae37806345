from pathlib import Path

import numpy as np
import pytest

from shaper import logiccheck
from shaper.prbs import prbs

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 2e-9
FIRST_EDGE = 1e-9
RAMP = 50e-12

# (a0, a1, a2, a3) -> unit_p0..5, unit_n0..5, bal0, bal1, typed from Table II
TABLE = {
    (0, 0, 0, 0): (0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1),
    (1, 0, 0, 0): (1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0),
    (1, 1, 0, 0): (0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0),
    (1, 1, 1, 0): (0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0),
    (1, 1, 1, 1): (1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1),
    (0, 0, 1, 1): (0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0),
}


def steps(times, values, grid):
    """Logic wave on grid that takes values[k] from times[k], with 50 ps ramps."""
    points_t, points_v = [grid[0]], [values[0] * VDD]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points_t += [times[k] - RAMP / 2, times[k] + RAMP / 2]
            points_v += [values[k - 1] * VDD, values[k] * VDD]
    points_t.append(grid[-1])
    points_v.append(values[-1] * VDD)
    return np.interp(grid, points_t, points_v)


def symbols():
    """Zeros, slow PRBS (four symbols a bit), then PRBS at one bit a symbol."""
    slow = [bit for bit in prbs(5, 24) for _ in range(4)]
    return [0] * 10 + slow + prbs(5, 40) + [0] * 4


def make_run(latency=1, delays=None, swap=None):
    data = symbols()
    count = len(data)
    grid = np.arange(0, FIRST_EDGE + (count - 0.1) * PERIOD, 10e-12)
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    clock = ((grid - FIRST_EDGE) % PERIOD) < PERIOD / 2
    vectors = {
        "clk": steps(grid, clock.astype(int), grid),
        "data": steps(edges - PERIOD / 2, data, grid),
        "rst_n": steps(np.array([0.0, 4e-9]), [0, 1], grid),
    }

    states, state = [], (0, 0, 0, 0)
    for k, bit in enumerate(data):
        state = (bit,) + state[:3] if k >= 4 else (0, 0, 0, 0)
        states.append(state)
    outputs = [logiccheck.expected_outputs(states[k - latency] if k >= latency else (0,) * 4)
               for k in range(count)]
    delays = delays or {}
    for index, name in enumerate(logiccheck.OUTPUTS):
        launch = edges + delays.get(name, 0.3e-9)
        vectors[name] = steps(launch, [row[index] for row in outputs], grid)
    if swap:
        first, second = swap
        vectors[first], vectors[second] = vectors[second], vectors[first]
    return grid, vectors


@pytest.mark.parametrize("state, outputs", TABLE.items())
def test_expected_outputs_match_table(state, outputs):
    assert logiccheck.expected_outputs(state) == outputs


def test_clean_run():
    figures = logiccheck.check(*make_run(), VDD, latency=1)
    assert figures["logic_errors"] == 0
    assert figures["logic_latency_cycles"] == 1
    assert figures["logic_states_seen"] == 16
    assert figures["clk_to_q_max_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["clk_to_q_min_ns"] == pytest.approx(0.3, abs=0.02)


def test_late_outputs_are_counted():
    figures = logiccheck.check(*make_run(latency=2), VDD, latency=1)
    assert figures["logic_latency_cycles"] == 2
    assert figures["logic_errors"] > 10


def test_swapped_outputs_are_counted():
    figures = logiccheck.check(*make_run(swap=("unit_p0", "unit_n0")), VDD, latency=1)
    assert figures["logic_errors"] > 10


@pytest.mark.parametrize("slow", ["unit_p0", "bal1"])
def test_slowest_and_fastest_output(slow):
    run = make_run(delays={slow: 0.5e-9})
    figures = logiccheck.check(*run, VDD, latency=1)
    assert figures["clk_to_q_max_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["clk_to_q_min_ns"] == pytest.approx(0.3, abs=0.02)


def test_missing_vector_fails():
    grid, vectors = make_run()
    del vectors["bal0"]
    with pytest.raises(ValueError, match="bal0"):
        logiccheck.check(grid, vectors, VDD, latency=1)


def test_undecided_output_fails():
    grid, vectors = make_run()
    vectors["unit_n3"] = np.full_like(grid, VDD / 2)
    with pytest.raises(ValueError, match="neither"):
        logiccheck.check(grid, vectors, VDD, latency=1)


def test_stuck_data_fails():
    grid, vectors = make_run()
    vectors["data"] = np.zeros_like(grid)
    with pytest.raises(ValueError, match="register states"):
        logiccheck.check(grid, vectors, VDD, latency=1)


def test_garbled_wave_file_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(ValueError):
        logiccheck.main(["logic_wave_garbled.txt", "--latency", "1", "--vdd", "1.8"])
