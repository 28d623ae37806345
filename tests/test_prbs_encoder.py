import pytest

from shaper.encoder import differential_level, encode, symbol_units, units_high
from shaper.prbs import prbs

# Table II of the raised-cosine reference: (a0, a1, a2, a3) -> (b0, b1, b2)
TABLE = {
    (0, 0, 0, 0): (0, 0, 0), (1, 0, 0, 0): (1, 0, 0), (1, 1, 0, 0): (0, 0, 1),
    (1, 1, 1, 0): (0, 1, 1), (1, 1, 1, 1): (1, 1, 1), (0, 1, 1, 1): (0, 1, 1),
    (0, 0, 1, 1): (0, 0, 1), (0, 0, 0, 1): (1, 0, 0),
}


@pytest.mark.parametrize("order", [5, 9])
def test_prbs_is_maximal(order):
    period = (1 << order) - 1
    bits = prbs(order, 2 * period)
    assert bits[:period] == bits[period:]
    assert sum(bits[:period]) == (period + 1) // 2
    windows = {tuple((bits + bits)[start:start + order]) for start in range(period)}
    assert len(windows) == period


def test_prbs_refuses_bad_input():
    with pytest.raises(ValueError):
        prbs(6)
    with pytest.raises(ValueError):
        prbs(5, state=0)


@pytest.mark.parametrize("state, code", TABLE.items())
def test_encoder_matches_table(state, code):
    assert encode(*state) == code


def test_units_and_levels():
    assert [units_high(*TABLE[state]) for state in TABLE] == [0, 1, 3, 5, 6, 5, 3, 1]
    assert differential_level(6, 1.2) == pytest.approx(0.6)
    assert differential_level(0, 1.2) == pytest.approx(-0.6)
    assert differential_level(1, 1.2) == pytest.approx(-0.4)
    with pytest.raises(ValueError):
        differential_level(7, 1.2)


def test_symbol_units_rise_and_fall():
    assert symbol_units([1, 0]) == [1, 3, 5, 6, 5, 3, 1, 0]
    assert symbol_units([0, 1], history=1) == [5, 3, 1, 0, 1, 3, 5, 6]
    with pytest.raises(ValueError):
        symbol_units([0, 2])
