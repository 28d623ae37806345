import numpy as np
import pytest

from shaper.encoder import differential_level, symbol_units
from shaper.levels import level_errors_pct, worst_level_error_pct
from shaper.prbs import prbs
from shaper.ripple import harmonics, peak_to_peak
from shaper.symbols import decode
from shaper.waves import read_wrdata

PERIOD = 2e-9
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def staircase(units, swing, latency, delay, first_edge=1e-9, points=40):
    """Ideal staircase with finite edges, symbol n held from edge n + latency."""
    time = np.arange(0, first_edge + (len(units) + latency + 2) * PERIOD, PERIOD / points)
    value = np.full(time.size, differential_level(0, swing))
    for n, count in enumerate(units):
        start = first_edge + (n + latency) * PERIOD + delay
        value[time >= start] = differential_level(count, swing)
    kernel = np.ones(5) / 5
    return time, np.convolve(value, kernel, mode="same")


@pytest.fixture
def pattern():
    return symbol_units(prbs(5, 31))


def test_decode_clean_staircase(pattern):
    time, value = staircase(pattern, 1.2, latency=3, delay=0.6e-9)
    result = decode(time, value, 1e-9, PERIOD, pattern, 1.2, skip=4)
    assert result["errors"] == 0
    assert result["latency"] == 3


def test_decode_catches_sign_swing_and_glitch(pattern):
    time, value = staircase(pattern, 1.2, latency=3, delay=0.6e-9)
    assert decode(time, -value, 1e-9, PERIOD, pattern, 1.2, skip=4)["errors"] > 10
    assert decode(time, value, 1e-9, PERIOD, pattern, 2.4, skip=4)["errors"] > 10
    assert decode(time, value / 2, 1e-9, PERIOD, pattern, 1.2, skip=4)["errors"] > 10
    glitched = value.copy()
    middle = 1e-9 + (40 + 3) * PERIOD
    wrong = differential_level(6 if pattern[40] == 0 else 0, 1.2)
    glitched[(time > middle) & (time < middle + PERIOD + 0.6e-9)] = wrong
    assert decode(time, glitched, 1e-9, PERIOD, pattern, 1.2, skip=4)["errors"] == 1


def test_decode_refuses_garbage(pattern):
    time, value = staircase(pattern, 1.2, latency=3, delay=0.6e-9)
    with pytest.raises(ValueError):
        decode(time, value[:-1], 1e-9, PERIOD, pattern, 1.2)
    with pytest.raises(ValueError):
        decode(time, value, 1e-9, PERIOD, [2] + pattern[1:], 1.2)
    with pytest.raises(ValueError):
        decode(time[:50], value[:50], 1e-9, PERIOD, pattern, 1.2)


def test_level_errors():
    ideal = [differential_level(units, 1.2) for units in (0, 1, 3, 5, 6)]
    assert worst_level_error_pct(ideal) == pytest.approx(0, abs=1e-12)
    shifted = list(ideal)
    shifted[1] += 0.012
    assert level_errors_pct(shifted)[1] == pytest.approx(1.0)
    assert worst_level_error_pct(shifted) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0.018, -0.006), (-0.006, 0.018)])
def test_level_error_takes_worst_in_either_order(first, second):
    levels = [differential_level(units, 1.2) for units in (0, 1, 3, 5, 6)]
    levels[1] += first
    levels[3] += second
    assert worst_level_error_pct(levels) == pytest.approx(1.5)


def test_level_errors_refuse_garbage():
    with pytest.raises(ValueError):
        level_errors_pct([0.6, 0.4, 0, -0.4, -0.6])
    with pytest.raises(ValueError):
        level_errors_pct([-0.6, 0, 0.6])


def test_peak_to_peak():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.6 + 1.5e-3 * np.sin(2 * np.pi * 10e6 * time)
    assert peak_to_peak(time, value, 0.5e-6, 4, 10e6) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(ValueError):
        peak_to_peak(time, value, 0.8e-6, 4, 10e6)
    with pytest.raises(ValueError):
        peak_to_peak(time, value[:-1], 0.5e-6, 4, 10e6)


def test_read_wrdata(tmp_path):
    scale, vectors = read_wrdata(CASES / "wrdata_two.txt", ["a", "b"])
    assert list(scale) == [0.0, 1e-9, 2e-9]
    assert list(vectors["b"]) == [3.0, 2.0, 1.0]
    for name in ["wrdata_nan.txt", "wrdata_short.txt"]:
        with pytest.raises(ValueError):
            read_wrdata(CASES / name, ["a", "b"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "missing.txt", ["a", "b"])


def ripple_record(third_pp=0.0, offset=0.4, points=300):
    """Two periods of settling and four of ripple at 10 MHz, on an uneven time axis."""
    steps = np.linspace(0, 1, 6 * points + 1) ** 1.05
    time = 0.6e-6 * steps
    phase = 2 * np.pi * 10e6 * time
    value = offset + 1.5e-3 * np.sin(phase + 0.3) + third_pp / 2 * np.sin(3 * phase)
    return time, value


def test_harmonics_of_a_pure_sine():
    time, value = ripple_record()
    found = harmonics(time, value, 0.2e-6, 4, 10e6)
    assert found[1] == pytest.approx(3e-3, rel=1e-3)
    assert found[2] < 1e-6
    assert found[3] < 1e-6


def test_harmonics_with_a_known_third():
    time, value = ripple_record(third_pp=1e-3)
    found = harmonics(time, value, 0.2e-6, 4, 10e6)
    assert found[1] == pytest.approx(3e-3, rel=1e-3)
    assert found[2] < 1e-6
    assert found[3] == pytest.approx(1e-3, rel=1e-3)


def test_harmonics_refuse_garbage():
    time, value = ripple_record()
    with pytest.raises(ValueError):
        harmonics(time, value, 0.4e-6, 4, 10e6)
    with pytest.raises(ValueError):
        harmonics(time, value[:-1], 0.2e-6, 4, 10e6)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        harmonics(time, broken, 0.2e-6, 4, 10e6)
    with pytest.raises(ValueError):
        harmonics(time[::-1], value, 0.2e-6, 4, 10e6)
