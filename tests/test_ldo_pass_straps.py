import os
import re
import subprocess
import sys

import pytest

from layout.ldo_pass import bus_steps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    gds = tmp_path_factory.mktemp("ldo_pass") / "ldo_pass.gds"
    result = subprocess.run([python, os.path.join(ROOT, "layout", "ldo_pass.py"), str(gds)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(output, pattern):
    match = re.search(pattern, output)
    assert match, f"no line matches {pattern!r}"
    return [float(value) for value in match.groups()]


def test_bus_steps_on_both_sides():
    steps = bus_steps(10.0, [2.0, 16.0, 7.0, 30.0], lambda a, b: abs(b - a))
    assert steps == [[3.0, 5.0], [6.0, 14.0]]


def test_drawn_gate_wiring_against_hand_figure(printed):
    effective, far, delay, farads = figure(
        printed, r"gate wiring \(typical\): ([0-9.]+) ohm effective, ([0-9.]+) ohm to the far fingers, "
                 r"Elmore delay ([0-9.]+) ns into ([0-9.]+) pF")
    # met4 stub of 2 um over 4 um and 120 via3; 5 um met3 bus from x 98.4 to column 0's line at 0.6,
    # 25 um then four 18.2 um steps; lines of 0.6 um met2 and met3 over 114 um fed from the top
    # after 2 um of met3 rise; a row's contact is a via, half its met1 strap and 21 mcon
    stub = 0.047 * 2.0 / 4.0 + 3.41 / 120
    bus = 0.047 / 5.0 * (25.0 * 0.5 + 18.2 * (0.4 + 0.3 + 0.2 + 0.1))
    line = 114.0 / (0.6 / 0.125 + 0.6 / 0.047)
    contact = 4.5 + 0.125 * 17.19 / 0.34 / 2 + 9.3 / 21
    hand = stub + bus + (0.047 * 2.0 / 0.6 + line / 2) / 10 + contact / 100
    assert far == pytest.approx(hand, rel=0.02)
    assert effective < far
    assert farads == 66
    assert delay == pytest.approx(far * farads * 1e-3, abs=0.001)
    assert delay <= 0.2


def test_hot_figures_above_typical(printed):
    for pattern in (r"gate wiring \({}\): [0-9.]+ ohm effective, ([0-9.]+) ohm",
                    r"vdd to pass device \({}\): ([0-9.]+) ohm",
                    r"pass device to vreg \({}\): ([0-9.]+) ohm"):
        typical, = figure(printed, pattern.format("typical"))
        hot, = figure(printed, pattern.format("125 C, res high"))
        assert 1.3 * typical < hot < 2 * typical


def test_bench_carries_the_printed_straps(printed):
    with open(os.path.join(ROOT, "benches", "ldo_pass.sp")) as handle:
        deck = handle.read()
    for name, path in (("vdd", "vdd to pass device"), ("vreg", "pass device to vreg")):
        hot, = figure(printed, path + r" \(125 C, res high\): ([0-9.]+) ohm to the far finger")
        carried, = figure(deck, r"\.param rstrap_" + name + r" = ([0-9.]+)")
        assert carried == pytest.approx(hot, abs=5e-5)
