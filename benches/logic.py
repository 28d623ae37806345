#!/usr/bin/env python3
"""logic bench: shaper_logic testbench and reset test in Icarus, on the RTL or a gate netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

# Each tool run is a few seconds; a hang fails with the tool's name.
TOOL_LIMIT_S = 300

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "shaper_logic.sv")
BENCH_DIR = os.path.join(ROOT, "benches", "logic")

# figure, testbench module
TESTBENCHES = (
    ("failures", "shaper_logic_tb"),
    ("unknown_outputs", "shaper_logic_reset_tb"),
)

CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
# The flop models need a real delay, because a flop behind a clock buffer would otherwise
# take the new output of an unbuffered neighbour on the same edge. A tenth of a nanosecond
# keeps every output settled well ahead of the data edge and of the testbench's sample at
# 2 ns a clock, where the usual #1 would land on the falling edge.
GATE_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#0.1")

FINISH = re.compile(r"\$finish called at \d+")


class BenchError(Exception):
    pass


def read_figure(log, name):
    """The value of the one line `name = N` in a simulator log that reached $finish."""
    if not FINISH.search(log):
        raise BenchError(f"the simulation of {name} never reached $finish")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.MULTILINE)
    values = pattern.findall(log)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"garbled figure line '{name} = {value}'")
    return int(value)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the cell models cannot be found")
    folder = os.path.join(kit, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    paths = [os.path.join(folder, name) for name in CELL_MODELS]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"no cell model {path}")
    return paths


def run(command, folder, log_path):
    """Run one tool in folder, keep its output in log_path and return it."""
    name = os.path.basename(command[0])
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=TOOL_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish within {TOOL_LIMIT_S} s in {folder}") from None
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}, "
                         f"see {log_path}")
    return result.stdout


def simulate(module, sources, defines, folder):
    """Compile and run one testbench, and return what vvp printed."""
    compiled = os.path.join(folder, f"{module}.vvp")
    command = [tool("iverilog"), "-g2012", "-s", module, "-o", compiled]
    command += [f"-D{define}" for define in defines]
    # The testbench goes first, so that its timescale also holds for the design.
    command += [os.path.join(BENCH_DIR, f"{module}.sv")] + sources
    run(command, folder, os.path.join(folder, f"{module}.compile.log"))
    return run([tool("vvp"), "-n", compiled], folder, os.path.join(folder, f"{module}.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="gate-level netlist on sky130_fd_sc_hd, in place of the RTL")
    args = parser.parse_args(argv)

    try:
        tool("iverilog")
        tool("vvp")
        if args.netlist:
            netlist = os.path.abspath(args.netlist)
            if not os.path.isfile(netlist):
                raise BenchError(f"no netlist {args.netlist}")
            sources, defines = [netlist] + cell_models(), GATE_DEFINES
        else:
            sources, defines = [RTL], ()

        folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
        os.makedirs(folder, exist_ok=True)
        figures = {}
        for name, module in TESTBENCHES:
            figures[name] = read_figure(simulate(module, sources, defines, folder), name)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # a temporary folder is kept only when the run fails
    if not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(folder)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
