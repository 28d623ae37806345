import os

import pytest

from layout.straps import bus_ohms, comb, derated, rail_feed_ohms, read_kit_corner, read_lef, stack_ohms, strap_ohms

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


def test_line_fed_from_its_end():
    # one uniformly loaded line of 3 ohm: a third seen at the feed, half to the far end
    effective, far = comb([[0.0]], 3.0, "end")
    assert effective == pytest.approx(1.0, rel=1e-9)
    assert far == pytest.approx(1.5, rel=1e-9)


def test_line_fed_from_its_centre():
    effective, far = comb([[0.0]], 3.0, "centre")
    assert effective == pytest.approx(3.0 / 12, rel=1e-9)
    assert far == pytest.approx(3.0 / 8, rel=1e-9)
    # a factor of 2, or the end figure, is caught
    end_effective, _ = comb([[0.0]], 3.0, "end")
    assert effective != pytest.approx(2 * 3.0 / 12, rel=0.01)
    assert effective != pytest.approx(end_effective, rel=0.01)


def test_bus_of_two_teeth_by_hand():
    # 1 ohm to the first tooth, 2 ohm on to the second, teeth of 6 ohm fed from their ends,
    # four tips a tooth behind 0.8 ohm each
    effective, far = comb([[1.0, 2.0]], 6.0, "end", tips=4, tip_ohms=0.8)
    assert effective == pytest.approx(1.0 + 2.0 / 4 + 2 * (2.0 / 4) + 8 * 0.8 / 64, rel=1e-9)
    assert far == pytest.approx(1.0 + 2.0 / 2 + 3.0 / 2 + 0.8 / 8, rel=1e-9)


def test_far_side_is_the_worse_in_either_order():
    # the same two sides swapped give the same figures, from the longer side
    one = comb([[0.5], [0.1, 0.4]], 2.0, "end", root_ohms=0.2)
    other = comb([[0.1, 0.4], [0.5]], 2.0, "end", root_ohms=0.2)
    assert one == pytest.approx(other, rel=1e-12)
    # three teeth of a third each: the two-step side (0.2) beats the one-step side (0.5 / 3)
    assert one[1] == pytest.approx(0.1 * 2 / 3 + 0.4 / 3 + (0.2 + 2.0 / 2) / 3, rel=1e-9)


def test_comb_refuses_bad_input():
    with pytest.raises(ValueError):
        comb([[0.0]], 3.0, "middle")
    with pytest.raises(ValueError):
        comb([[], []], 3.0, "end")
    with pytest.raises(ValueError):
        comb([[0.1, -0.2]], 3.0, "end")
    with pytest.raises(ValueError):
        comb([[0.1]], float("nan"), "end")


def test_bus_of_parallel_pieces(tech):
    # 10 um of met5 2 um wide over 0 to 20 um, with 1 um of met4 beside it over the second half
    pieces = [("met5", 0.0, 20.0, 2.0), ("met4", 10.0, 20.0, 1.0)]
    both = 1 / (2.0 / 0.0285 + 1.0 / 0.047)
    assert bus_ohms(tech, pieces, 5.0, 15.0) == pytest.approx(5 * 0.0285 / 2 + 5 * both, rel=1e-9)
    assert bus_ohms(tech, pieces, 15.0, 5.0) == pytest.approx(bus_ohms(tech, pieces, 5.0, 15.0), rel=1e-12)
    with pytest.raises(ValueError):
        bus_ohms(tech, pieces, 15.0, 25.0)


def test_kit_corner_factors():
    parameters = os.path.join(CASES, "kit_res_high.spice")
    models = os.path.join(CASES, "kit_res_models.spice")
    factors = read_kit_corner(parameters, models, 30.0)
    assert factors["met4"] == pytest.approx(0.053 / 0.046, rel=1e-6)
    assert factors["via4"] == pytest.approx(6.623 / 3.41, rel=1e-6)
    hot = read_kit_corner(parameters, models, 125.0)
    assert hot["met4"] == pytest.approx(0.053 / 0.046 * (1 + 3.424e-3 * 95 - 7.739e-7 * 95 ** 2), rel=1e-6)
    assert hot["mcon"] == pytest.approx(18.61 / 9.3 * (1 + 1.067e-3 * 95 - 5.324e-6 * 95 ** 2), rel=1e-6)


def test_kit_corner_missing_or_garbled_fails():
    models = os.path.join(CASES, "kit_res_models.spice")
    with pytest.raises(ValueError, match="via4"):
        read_kit_corner(os.path.join(CASES, "kit_res_high_no_via4.spice"), models, 125.0)
    with pytest.raises(ValueError, match="via2"):
        read_kit_corner(os.path.join(CASES, "kit_res_high_garbled.spice"), models, 125.0)


def test_derated_values(tech):
    factors = {name: 2.0 for name in ("met1", "met2", "met3", "met4", "met5", "mcon", "via", "via2", "via3", "via4")}
    factors["met5"] = 1.5
    hot = derated(tech, factors)
    assert hot["sheet"]["met5"] == pytest.approx(1.5 * 0.0285)
    assert hot["cut"]["via4"] == pytest.approx(2 * 0.38)
    del factors["via"]
    with pytest.raises(ValueError, match="via"):
        derated(tech, factors)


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
