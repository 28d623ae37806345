import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_to_spice", ROOT / "scripts" / "logic_to_spice.py")
logic_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_to_spice)
NetlistError = logic_to_spice.NetlistError


def small():
    return logic_to_spice.load_module(CASES / "logic_netlist_small.json", "top")


def kit():
    return logic_to_spice.read_kit_pins(CASES / "logic_kit_pins.spice")


def test_known_netlist():
    module, directions = small()
    logic_to_spice.check_structure(module, 1)
    text = logic_to_spice.convert(module, directions, kit(), "top", "small.v")
    assert text == (CASES / "logic_netlist_expected.spice").read_text()


def test_command_line(tmp_path):
    output = tmp_path / "small.spice"
    status = logic_to_spice.main([str(CASES / "logic_netlist_small.json"), "--top", "top",
                                  "--kit", str(CASES / "logic_kit_pins.spice"),
                                  "--source", "small.v", "--output", str(output)])
    assert status == 0
    assert output.read_text() == (CASES / "logic_netlist_expected.spice").read_text()


def test_truncated_json_fails(tmp_path):
    status = logic_to_spice.main([str(CASES / "logic_netlist_truncated.json"), "--top", "top",
                                  "--kit", str(CASES / "logic_kit_pins.spice"),
                                  "--output", str(tmp_path / "out.spice")])
    assert status != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_top_fails():
    with pytest.raises(NetlistError):
        logic_to_spice.load_module(CASES / "logic_netlist_small.json", "shaper_logic")


def test_unknown_cell_and_pin_fail():
    module, directions = small()
    renamed = copy.deepcopy(module)
    renamed["cells"]["inv"]["type"] = "sky130_fd_sc_hd__inv_7"
    with pytest.raises(NetlistError):
        logic_to_spice.convert(renamed, directions, kit(), "top", "small.v")
    extra = copy.deepcopy(module)
    extra["cells"]["inv"]["connections"]["B"] = [3]
    with pytest.raises(NetlistError):
        logic_to_spice.convert(extra, directions, kit(), "top", "small.v")


def test_undefined_bit_fails():
    module, directions = small()
    module["cells"]["flop0"]["connections"]["RESET_B"] = ["x"]
    with pytest.raises(NetlistError):
        logic_to_spice.convert(module, directions, kit(), "top", "small.v")


def test_two_gates_between_flops_fail():
    module, _ = small()
    module["cells"]["inv2"] = {
        "type": "sky130_fd_sc_hd__inv_1",
        "port_directions": {"A": "input", "Y": "output"},
        "connections": {"A": [3], "Y": [8]},
    }
    module["cells"]["inv"]["connections"]["A"] = [8]
    logic_to_spice.check_structure(copy.deepcopy(module), 2)
    with pytest.raises(NetlistError, match="2 gates deep"):
        logic_to_spice.check_structure(module, 1)


def test_unregistered_or_shared_output_fails():
    module, _ = small()
    gated = copy.deepcopy(module)
    gated["cells"]["inv"]["connections"]["Y"] = [7]
    gated["cells"]["flop1"]["connections"]["Q"] = [9]
    with pytest.raises(NetlistError, match="not driven by a flop"):
        logic_to_spice.check_structure(gated, 1)
    shared = copy.deepcopy(module)
    shared["cells"]["inv"]["connections"]["A"] = [6]
    with pytest.raises(NetlistError, match="also drives"):
        logic_to_spice.check_structure(shared, 1)


def test_latch_fails():
    module, _ = small()
    module["cells"]["flop1"]["type"] = "sky130_fd_sc_hd__dlxtp_1"
    with pytest.raises(NetlistError, match="latch"):
        logic_to_spice.check_structure(module, 1)


def buffered():
    module, _ = small()
    module = copy.deepcopy(module)
    module["cells"]["flop1"]["connections"]["Q"] = [9]
    module["cells"]["driver"] = {"type": "sky130_fd_sc_hd__buf_2", "connections": {"A": [9], "X": [7]},
                                 "port_directions": {"A": "input", "X": "output"}}
    return module


def test_output_through_a_buffer_on_its_own_flop():
    logic_to_spice.check_structure(buffered(), 1)


def test_buffer_on_a_gate_fails():
    module = buffered()
    module["cells"]["driver"]["connections"]["A"] = [5]
    with pytest.raises(NetlistError, match="not driven by a flop"):
        logic_to_spice.check_structure(module, 1)


def test_flop_behind_a_buffer_that_drives_more_fails():
    module = buffered()
    module["cells"]["inv"]["connections"]["A"] = [9]
    with pytest.raises(NetlistError, match="flop1 of output q bit 7 also drives"):
        logic_to_spice.check_structure(module, 1)
