import pytest

from shaper.divider import ratio


def test_default_code_gives_two():
    assert ratio(16) == pytest.approx(2.0)


def test_ends_of_range():
    assert ratio(0) == pytest.approx(1.76)
    assert ratio(31) == pytest.approx(2.225)


def test_step_is_three_quarters_of_a_percent_of_the_default_rail():
    assert 0.6 * (ratio(17) - ratio(16)) == pytest.approx(0.0075 * 1.2)


def test_higher_code_gives_higher_rail():
    values = [ratio(code) for code in range(32)]
    assert values == sorted(values)
    assert len(set(values)) == 32


@pytest.mark.parametrize("code", [-1, 32, 100])
def test_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        ratio(code)


@pytest.mark.parametrize("code", [16.0, "16", None, True])
def test_code_of_wrong_type_raises(code):
    with pytest.raises(TypeError):
        ratio(code)
