import os

import pytest

from layout.straps import rail_feed_ohms, read_lef, stack_ohms, strap_ohms

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def tech():
    return read_lef(os.path.join(CASES, "straps_tech.tlef"))


def test_reads_sheet_and_cut_values(tech):
    assert tech["sheet"]["met4"] == pytest.approx(0.047)
    assert tech["sheet"]["met5"] == pytest.approx(0.0285)
    assert tech["cut"]["via4"] == pytest.approx(0.38)


def test_bus_of_known_squares_and_vias(tech):
    # 100 um of 10 um met4 is 10 squares, and 4 via4 in parallel are a quarter of one
    ohms = strap_ohms(tech, {"via4": 4}, "met4", 100.0, 10.0)
    assert ohms == pytest.approx(10 * 0.047 + 0.38 / 4, rel=1e-6)


def test_stack_levels_add_in_series(tech):
    ohms = stack_ohms(tech, {"via": 50, "via2": 20, "via3": 20})
    assert ohms == pytest.approx(4.5 / 50 + 3.41 / 20 + 3.41 / 20, rel=1e-6)


def test_a_factor_of_two_is_caught(tech):
    ohms = strap_ohms(tech, {"via4": 8}, "met5", 60.0, 20.0)
    expected = 3 * 0.0285 + 0.38 / 8
    assert ohms == pytest.approx(expected, rel=0.01)
    assert ohms != pytest.approx(2 * expected, rel=0.01)
    assert ohms != pytest.approx(expected / 2, rel=0.01)


def test_missing_layer_fails():
    with pytest.raises(ValueError, match="met5"):
        read_lef(os.path.join(CASES, "straps_tech_no_met5.tlef"))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="met4"):
        read_lef(os.path.join(CASES, "straps_tech_garbled.tlef"))


def test_stack_without_cuts_fails(tech):
    with pytest.raises(ValueError):
        stack_ohms(tech, {"via4": 0})


def test_bus_of_no_width_fails(tech):
    with pytest.raises(ValueError):
        strap_ohms(tech, {"via4": 4}, "met4", 10.0, 0.0)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_kit_lef_has_every_value():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tech = read_lef(path)
    assert tech["sheet"]["met1"] == pytest.approx(0.125)
    assert tech["cut"]["via"] == pytest.approx(4.5)


def test_rail_fed_from_one_end():
    # 0.01 ohm/um over 100 um, behind a 0.2 ohm branch
    ohms = rail_feed_ohms([100.0, 50.0], [0.0], 0.2, 0.01)
    assert ohms == pytest.approx([1.2, 0.7], rel=1e-9)


def test_rail_fed_from_both_ends():
    # each half of the line in series with its branch, the two halves in parallel
    ohms = rail_feed_ohms([50.0], [0.0, 100.0], 0.2, 0.01)
    assert ohms == pytest.approx([0.35], rel=1e-9)
    assert ohms != pytest.approx([0.7], rel=0.01)


def test_rail_taps_in_either_order():
    forward = rail_feed_ohms([10.0, 90.0], [0.0, 50.0, 100.0], 0.1, 0.02)
    backward = rail_feed_ohms([90.0, 10.0], [0.0, 50.0, 100.0], 0.1, 0.02)
    assert forward == pytest.approx(backward[::-1], rel=1e-12)
    assert forward[0] == pytest.approx(forward[1], rel=1e-9)


def test_rail_refuses_garbage():
    with pytest.raises(ValueError):
        rail_feed_ohms([], [0.0], 0.1, 0.01)
    with pytest.raises(ValueError):
        rail_feed_ohms([10.0], [0.0], 0.1, 0.0)
    with pytest.raises(ValueError):
        rail_feed_ohms([10.0], [0.0], -0.1, 0.01)
