import pytest

from shaper.tester import AIM_VPP, search


def linear(gain):
    return lambda code: gain * (1 + 0.0075 * (code - 16)) * 1.2


@pytest.mark.parametrize("gain, code", [(1.0, 17), (0.92, 28), (1.08, 7)])
def test_search_finds_nearest_code(gain, code):
    found, measured = search(linear(gain))
    assert found == code
    nearest = min(range(32), key=lambda c: abs(linear(gain)(c) - AIM_VPP))
    assert found == nearest
    assert len(measured) <= 8


def test_search_clamps_at_the_ends():
    assert search(linear(0.8))[0] == 31
    assert search(linear(1.2))[0] == 0


def test_search_refuses_falling_or_dead_swing():
    with pytest.raises(ValueError):
        search(lambda code: 1.3 - 0.01 * code)
    with pytest.raises(ValueError):
        search(lambda code: 0.0)
