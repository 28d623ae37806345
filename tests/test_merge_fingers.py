import os
import subprocess
import sys

import pytest

from layout.merge_fingers import merge, value

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {key: float(text) for key, text in params.items()})
    return found


@pytest.fixture
def merged():
    with open(os.path.join(CASES, "merge_fingers_small.spice")) as netlist:
        return merge(netlist.readlines())


def test_two_fingers_become_one_device(merged):
    found = devices(merged)
    (nets, params), = [item for item in found.values() if item[0][4].endswith("pfet_01v8")]
    assert nets[:4] == ["vdd", "a", "y", "vdd"]
    assert params["w"] == pytest.approx(4)
    assert params["nf"] == 2
    # areas follow the nets, whichever way round a finger was written
    assert params["ad"] == pytest.approx(0.5 + 0.5)
    assert params["as"] == pytest.approx(1 + 0.6)
    assert params["pd"] == pytest.approx(3 + 3)
    assert params["ps"] == pytest.approx(6 + 3.5)


def test_other_length_or_gate_stays_apart(merged):
    nfets = [item for item in devices(merged).values() if item[0][4].endswith("nfet_01v8")]
    assert len(nfets) == 3
    assert sorted((nets[1], params["l"]) for nets, params in nfets) == [("a", 0.15), ("a", 0.5), ("vdd", 0.15)]


def test_resistors_and_capacitors_pass_through(merged):
    assert "X5 y vss vss sky130_fd_pr__res_high_po_5p73 l=8.625" in merged
    assert "C0 y vss 1.5f" in merged
    assert "C1 a y 0.2f" in merged
    assert merged[1] == ".subckt inv a y vdd vss"


def test_suffixes():
    assert value("1.00862k") == pytest.approx(1008.62)
    assert value("2.5u") == pytest.approx(2.5e-6)
    assert value("3meg") == pytest.approx(3e6)


def test_garbled_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             os.path.join(CASES, "merge_fingers_garbled.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "2x" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_named_device_takes_its_name():
    with open(os.path.join(CASES, "merge_fingers_small.spice")) as netlist:
        lines = netlist.readlines()
    plain = merge(lines)
    named = merge(lines, {"vdd": "xpull"})
    (line,) = [line for line in named if line.split()[0] == "xpull"]
    assert line.split()[1:6] == ["y", "vdd", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    # every other line stays as it was
    assert [text for text in named if text != line] == [text for text in plain if " vdd vss vss " not in text]
    assert len(named) == len(plain)


def test_naming_a_gate_with_two_devices_fails():
    with open(os.path.join(CASES, "merge_fingers_small.spice")) as netlist:
        lines = netlist.readlines()
    with pytest.raises(ValueError, match="more than one"):
        merge(lines, {"a": "xpass"})


def test_naming_a_missing_gate_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), "--name", "gate=xpass",
                             os.path.join(CASES, "merge_fingers_small.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "gate" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_mim_units_become_one_line_each():
    with open(os.path.join(CASES, "merge_fingers_mim.spice")) as netlist:
        merged = merge(netlist.readlines())
    mims = [line for line in merged if "cap_mim" in line]
    assert mims == ["XC0 top bot sky130_fd_pr__cap_mim_m3_1 w=14.04 l=11.8 m=2",
                    "XC1 bot top sky130_fd_pr__cap_mim_m3_2 w=14.04 l=11.8 m=2",
                    "XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1"]
    (nfet,) = [item for item in devices(merged).values()]
    assert nfet[1]["w"] == pytest.approx(20)
    assert "C0 top bot 1p" in merged


def test_mim_without_length_fails():
    with open(os.path.join(CASES, "merge_fingers_mim_garbled.spice")) as netlist:
        with pytest.raises(ValueError, match="X0"):
            merge(netlist.readlines())
