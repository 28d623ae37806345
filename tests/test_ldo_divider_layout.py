import os

import pytest

from layout.ldo_divider import head_ohms, junction_ohms, mux_nets, tree_order
from layout.straps import read_lef

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def tech():
    return read_lef(os.path.join(CASES, "straps_tech.tlef"))


def test_end_head_by_hand(tech):
    # a 2.16 by 3.0 um head holds 6 by 8 mcons of 9.3 ohm each
    ohms, count = head_ohms(tech, 3.0)
    assert count == 48
    assert ohms == pytest.approx(9.3 / 48, rel=1e-6)


def test_tap_junction_by_hand(tech):
    # two heads of 6 by 27 mcons, and 2.76 um of 10 um met1 between their centres
    expected = 2 * 9.3 / 162 + 0.125 * 2.76 / 10
    ohms = junction_ohms(tech, 10.0)
    assert ohms == pytest.approx(expected, rel=1e-6)
    assert ohms != pytest.approx(2 * expected, rel=0.01)
    assert ohms != pytest.approx(expected / 2, rel=0.01)


def test_head_too_narrow_for_a_contact_fails(tech):
    with pytest.raises(ValueError):
        head_ohms(tech, 0.1)


def test_tree_has_every_multiplexer_once_with_parents_between_children():
    order = tree_order(4, 0)
    assert len(order) == 31 and len(set(order)) == 31
    assert order[15] == (4, 0)
    assert order.index((1, 0)) == 1


def test_code_zero_picks_tap_zero():
    # trim bit low turns on the first gate of each pair: its nfet gate is the inverted bit
    first, second = mux_nets(0, 0)
    assert first == {"in": "tap0", "out": "sel0_0", "gn": "trim0_b", "gp": "trim0_t"}
    assert second["in"] == "tap1" and second["gn"] == "trim0_t"
    assert mux_nets(4, 0)[1]["out"] == "fb_tap"
