import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from shaper.logiccheck import expected_outputs
from shaper.prbs import prbs

# a hang fails as a timeout that names the command
TOOL_LIMIT_S = 600

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD_LOG = """\
reset_code_errors = 0
unknown_outputs = 3
benches/logic/shaper_logic_reset_tb.sv:68: $finish called at 40000 (1ps)
"""


def copy_project(folder, patch=None):
    """The RTL and the logic bench in folder, with a planted case applied."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", folder / "benches" / "logic")
    shutil.copy(ROOT / "benches" / "logic.py", folder / "benches" / "logic.py")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(CASES / patch)],
                       check=True, timeout=TOOL_LIMIT_S)
    return folder


def run_bench(folder, *arguments, env=None):
    environment = dict(os.environ if env is None else env)
    environment.pop("SIGNOFF_DIR", None)
    environment["TMPDIR"] = str(folder)
    return subprocess.run([sys.executable, str(folder / "benches" / "logic.py"), *arguments],
                          cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=TOOL_LIMIT_S)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"failures", "unknown_outputs"}, result.stdout
    return {name: int(value) for name, value in found.items()}


# parser

def test_read_figure_known_log():
    assert logic.read_figure(GOOD_LOG, "unknown_outputs") == 3
    assert logic.read_figure(GOOD_LOG, "reset_code_errors") == 0


@pytest.mark.parametrize("line", ["unknown_outputs = x", "unknown_outputs = -1",
                                  "unknown_outputs = 3 bits", "unknown_outputs ="])
def test_read_figure_garbled(line):
    log = GOOD_LOG.replace("unknown_outputs = 3", line)
    with pytest.raises(logic.BenchError):
        logic.read_figure(log, "unknown_outputs")


def test_read_figure_missing():
    with pytest.raises(logic.BenchError):
        logic.read_figure(GOOD_LOG, "failures")


def test_read_figure_twice():
    with pytest.raises(logic.BenchError):
        logic.read_figure(GOOD_LOG + "unknown_outputs = 0\n", "unknown_outputs")


def test_read_figure_without_finish():
    log = "\n".join(line for line in GOOD_LOG.splitlines() if "$finish" not in line)
    with pytest.raises(logic.BenchError):
        logic.read_figure(log, "unknown_outputs")


# bench

def test_rtl_passes(tmp_path):
    assert figures(run_bench(copy_project(tmp_path))) == {"failures": 0, "unknown_outputs": 0}


def test_gate_netlist_passes(tmp_path):
    folder = copy_project(tmp_path)
    shutil.copytree(ROOT / "scripts", folder / "scripts")
    (folder / "build" / "logic").mkdir(parents=True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    (folder / "build" / "logic" / "typical.lib").symlink_to(
        kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    # Yosys's abc hangs under a TMPDIR as long as pytest's when TERM is unset.
    with tempfile.TemporaryDirectory(prefix="y", dir="/tmp") as short:
        subprocess.run(["yosys", "-q", "scripts/synth_logic.ys"], cwd=folder, check=True,
                       env=dict(os.environ, TMPDIR=short), timeout=TOOL_LIMIT_S)

    result = run_bench(folder, "--netlist", "build/logic/shaper_logic.v")
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}


def test_extra_clock_of_latency(tmp_path):
    # With one clock too many, every output bit that changes between two symbols is
    # wrong for one compare. The stream is that of the testbench.
    bits = prbs(9)
    stream = [0] * 8 + [bit for bit in bits for _ in range(4)] + bits + [0] * 8
    state = (0, 0, 0, 0)
    previous = expected_outputs(state)
    changed = 0
    for bit in stream:
        state = (bit,) + state[:3]
        outputs = expected_outputs(state)
        changed += sum(new != old for new, old in zip(outputs, previous))
        previous = outputs

    result = run_bench(copy_project(tmp_path, "logic_extra_latency.patch"))
    assert figures(result) == {"failures": changed, "unknown_outputs": 0}
    assert changed > 1000


def test_flop_without_reset(tmp_path):
    # bal[0] is unknown only at the sample before the first clock edge.
    result = run_bench(copy_project(tmp_path, "logic_reset_removed.patch"))
    assert figures(result) == {"failures": 1, "unknown_outputs": 1}


def test_compile_error_prints_no_figure(tmp_path):
    folder = copy_project(tmp_path)
    netlist = tmp_path / "broken.v"
    netlist.write_text("module shaper_logic (input clk;\n")
    result = run_bench(folder, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_simulator_fails(tmp_path):
    folder = copy_project(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_bench(folder, env=dict(os.environ, PATH=str(empty)))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert result.stdout == ""
