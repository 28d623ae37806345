import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("dac_block", ROOT / "benches" / "dac_block.py")
dac_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_block)


def kit():
    return dac_block.read_kit_pins(CASES / "dac_block_kit_pins.spice")


def test_flop_of_each_unit():
    flops = dac_block.retiming_flops(CASES / "dac_block_retiming.spice", kit())
    assert flops["p3"] == ("sky130_fd_sc_hd__dfrtp_1", None)
    assert flops["n5"] == ("sky130_fd_sc_hd__dfstp_1", None)
    assert flops["bal1"] == ("sky130_fd_sc_hd__dfstp_1", None)
    assert len(flops) == 14


def test_flop_behind_a_buffer():
    flops = dac_block.retiming_flops(CASES / "dac_block_retiming_buffered.spice", kit())
    assert flops["p0"] == ("sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__buf_2")
    assert flops["bal1"] == ("sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__buf_2")
    assert len(flops) == 14


def test_buffer_on_a_gate_is_no_flop(tmp_path):
    text = (CASES / "dac_block_retiming_buffered.spice").read_text()
    netlist = tmp_path / "gated.spice"
    netlist.write_text(text.replace("Xdrive_n2 q_n2 ", "Xdrive_n2 d "))
    with pytest.raises(ValueError, match="n2"):
        dac_block.retiming_flops(netlist, kit())


def test_stage_with_a_buffer():
    pins = kit()
    lines = dac_block.stage_instances("n1", "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__buf_2", pins)
    assert lines == ["xflop_n1 clock_tree d_n1 vdd vdd 0 0 vdd vdd q_n1 q_n_n1 sky130_fd_sc_hd__dfbbp_1",
                     "xbuffer_n1 q_n1 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2"]


def test_missing_flop_fails(tmp_path):
    text = (CASES / "dac_block_retiming.spice").read_text()
    netlist = tmp_path / "short.spice"
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xb1")))
    with pytest.raises(ValueError, match="bal1"):
        dac_block.retiming_flops(netlist, kit())


def test_flop_instance_follows_pin_order():
    pins = kit()
    line = dac_block.flop_instance("p0", "sky130_fd_sc_hd__dfrtp_1", pins["sky130_fd_sc_hd__dfrtp_1"])
    assert line == "xflop_p0 clock_tree d_p0 vdd 0 0 vdd vdd p0 sky130_fd_sc_hd__dfrtp_1"
    line = dac_block.flop_instance("n1", "sky130_fd_sc_hd__dfxtp_4", pins["sky130_fd_sc_hd__dfxtp_4"])
    assert line == "xflop_n1 clock_tree d_n1 0 0 vdd vdd n1 sky130_fd_sc_hd__dfxtp_4"
    line = dac_block.flop_instance("bal0", "sky130_fd_sc_hd__dfbbp_1", pins["sky130_fd_sc_hd__dfbbp_1"])
    assert line == "xflop_bal0 clock_tree d_bal0 vdd vdd 0 0 vdd vdd bal0 q_n_bal0 sky130_fd_sc_hd__dfbbp_1"


def test_unknown_flop_pin_fails():
    with pytest.raises(ValueError, match="SCE"):
        dac_block.flop_instance("p0", "sky130_fd_sc_hd__sdfxtp_1", kit()["sky130_fd_sc_hd__sdfxtp_1"])


def test_switching_time_at_middle_of_own_step():
    """A node that falls from 0.9 V to 0.1 V is timed at 0.5 V, not at half the rail."""
    time = np.linspace(0, 2e-9, 2001)
    wave = np.interp(time, [0, 1e-9, 1.4e-9, 2e-9], [0.9, 0.9, 0.1, 0.1])
    moment = dac_block.switching_time(time, wave, 0.5e-9, 1.9e-9)
    assert moment == pytest.approx(1.2e-9, abs=1e-12)


def test_edge_skews_of_the_mid_step():
    # p0 falls late against p3 to p5 rising; n0 rises with them; bal0 falls early
    times = {"p0": 130e-12, "p3": 100e-12, "p4": 104e-12, "p5": 101e-12, "n0": 95e-12, "bal0": 120e-12}
    rising = {"p0": False, "p3": True, "p4": True, "p5": True, "n0": True, "bal0": False}
    like, unlike = dac_block.edge_skews(times, rising)
    assert like == pytest.approx(10e-12)
    assert unlike == pytest.approx(30e-12)


def test_edge_skews_in_either_order():
    times = {"p1": 100e-12, "p2": 140e-12, "n1": 120e-12}
    rising = {"p1": True, "p2": False, "n1": False}
    assert dac_block.edge_skews(times, rising) == pytest.approx((20e-12, 40e-12))
    swapped = {"p1": 140e-12, "p2": 100e-12, "n1": 120e-12}
    assert dac_block.edge_skews(swapped, rising) == pytest.approx((20e-12, 40e-12))


def test_unlike_edges_of_different_sides_are_not_counted():
    times = {"p0": 100e-12, "n0": 160e-12}
    rising = {"p0": True, "n0": False}
    assert dac_block.edge_skews(times, rising) == (0.0, 0.0)


def test_edge_skews_without_direction_fail():
    with pytest.raises(KeyError):
        dac_block.edge_skews({"p0": 1e-10, "p1": 2e-10}, {"p0": True})
