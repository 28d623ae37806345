#!/usr/bin/env python3
"""shaper_logic through the stock OpenROAD flow, with its routed figures."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
LOGIC_BENCH = ROOT / "benches" / "logic.py"
DESIGN = Path("sky130hd") / "shaper_logic" / "base"
SIMULATED_NETLIST = ROOT / "build" / "logic" / "shaper_logic.v"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
WORK_FOLDERS = ("logs", "objects", "reports", "results")
CORES = 2
# The flow takes a minute or two on two cores and each other tool seconds; a hang fails
# with the tool's name.
FLOW_LIMIT_S = 3600
TOOL_LIMIT_S = 600

INSTANCE = re.compile(r"^\s*sky130_fd_sc_hd__(\w+)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)
FLOP = re.compile(r"(?:s|e|se)?df[a-z]+_\d+$")
RETIMING_FLOP = re.compile(r"\\?g_(?:unit|bal)\[\d+\]\.flop")


class FlowError(RuntimeError):
    pass


def run_tool(command, limit, **options):
    """subprocess.run with a limit; a hang stops the tool's whole process group and names it."""
    with subprocess.Popen(command, start_new_session=True, **options) as process:
        try:
            stdout, stderr = process.communicate(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            raise FlowError(f"{Path(command[0]).name} did not finish within {limit} s") from None
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def run_flow(work=WORK):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Start clean, because make would keep stale results of an older config.
    for folder in WORK_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang under a long TMPDIR when TERM is unset, as in CI.
    environment = dict(os.environ, WORK_HOME=str(work), DESIGN_CONFIG=str(CONFIG),
                       NUM_CORES=str(CORES), TMPDIR="/tmp")
    log = work / "make.log"
    with open(log, "w") as output:
        result = run_tool(["make", "-f", str(Path(flow_home) / "Makefile"), "finish"], FLOW_LIMIT_S,
                          cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}:\n{tail}")


# parsing

def read_metrics(path):
    text = Path(path).read_text()
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"metric {key} is missing or not a finite number: {value!r}")
    return value


def finite(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {word!r} is not finite, so some check went untimed")
    return value


def parse_figures_report(text, unrouted_count=True):
    """Slack by (corner, 'max' or 'min') in ns, and the count of unrouted nets."""
    slacks = {}
    unrouted = None if unrouted_count else 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"line {number}"
        if len(words) == 3 and words[1] in ("max", "min"):
            slacks[(words[0], words[1])] = finite(words[2], where)
        elif unrouted_count and len(words) == 2 and words[0] == "unrouted" and words[1].isdigit():
            unrouted = int(words[1])
        else:
            raise ValueError(f"{where}: cannot read {line!r}")

    if not slacks:
        raise ValueError("no corner slack in the report")
    if unrouted is None:
        raise ValueError("no count of unrouted nets in the report")
    corners = {corner for corner, _ in slacks}
    for corner in sorted(corners):
        for check in ("max", "min"):
            if (corner, check) not in slacks:
                raise ValueError(f"corner {corner} has no {check} slack")
    return slacks, unrouted


def worst_slack(slacks, check):
    values = [slack for (_, kind), slack in slacks.items() if kind == check]
    if not values:
        raise ValueError(f"no {check} slack")
    return min(values)


def count_cells(netlist_text):
    instances = INSTANCE.findall(netlist_text)
    if not instances:
        raise ValueError("no kit cell in the netlist")
    flops = [name for cell, name in instances if FLOP.match(cell)]
    return {
        "cells": len(instances),
        "flops": len(flops),
        "retiming_flops": sum(1 for name in flops if RETIMING_FLOP.match(name)),
    }


def parse_figure(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one figure {name}, found {len(found)}")
    return finite(found[0], name)


# figures

def flow_figures(work=WORK):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    slacks, unrouted = parse_figures_report((reports / "6_figures.rpt").read_text())

    # The flow's own worst slacks and ours, corner by corner, must agree.
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    for check, flow_value in (("max", setup), ("min", hold)):
        if abs(worst_slack(slacks, check) - flow_value) > 1e-3:
            raise ValueError(f"worst {check} slack {worst_slack(slacks, check)} ns of the corners "
                             f"differs from the flow's {flow_value} ns")

    drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")

    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": int(drc) + int(antenna) + unrouted,
        "drc_errors": int(drc),
        "antenna_nets": int(antenna),
        "unrouted_nets": unrouted,
    }
    for (corner, check), slack in sorted(slacks.items()):
        kind = "setup" if check == "max" else "hold"
        figures[f"{kind}_slack_{corner}_ns"] = slack
    figures.update(count_cells((results / "6_final.v").read_text()))
    return figures


def simulated_timing(work=WORK, netlist=SIMULATED_NETLIST):
    """Worst slack of the netlist that the whole-circuit benches simulate, with the flow's corners and SDC."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    if not netlist.exists():
        raise FlowError(f"no simulated netlist {netlist}; run make logic")
    report = work / "simulated_timing.rpt"
    report.unlink(missing_ok=True)
    liberty = Path(kit) / LIBERTY
    environment = dict(os.environ, SIMULATED_NETLIST=str(netlist), SIMULATED_REPORT=str(report),
                       SHAPER_SDC=str(ROOT / "flow" / "shaper_logic.sdc"),
                       SLOW_LIB_FILE=str(liberty / "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
                       FAST_LIB_FILE=str(liberty / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    log = work / "simulated_timing.log"
    with open(log, "w") as output:
        result = run_tool(["sta", "-no_init", "-no_splash", "-exit",
                           str(ROOT / "flow" / "simulated_timing.tcl")], TOOL_LIMIT_S,
                          cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not report.exists():
        raise FlowError(f"the timing of the simulated netlist stopped, see {log}")
    slacks, _ = parse_figures_report(report.read_text(), unrouted_count=False)
    return {"simulated_setup_slack_ns": worst_slack(slacks, "max"),
            "simulated_hold_slack_ns": worst_slack(slacks, "min")}


def gate_level(netlist, bench=LOGIC_BENCH):
    if not bench.exists():
        raise FlowError(f"{bench.name} is not in this tree, so the routed netlist has no gate-level run")
    result = run_tool([sys.executable, str(bench), "--netlist", str(netlist)], TOOL_LIMIT_S,
                      cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                      stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{bench.name} --netlist {netlist} stopped with exit code "
                        f"{result.returncode}:\n{result.stdout}{result.stderr}")
    return {
        "gate_failures": int(parse_figure(result.stdout, "failures")),
        "gate_unknown_outputs": int(parse_figure(result.stdout, "unknown_outputs")),
    }


def report(figures):
    for name, value in figures.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}", flush=True)


def main():
    try:
        run_flow()
        report(flow_figures())
        report(gate_level(WORK / "results" / DESIGN / "6_final.v"))
        report(simulated_timing())
    except (FlowError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
