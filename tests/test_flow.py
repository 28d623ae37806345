import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read_case(name):
    return (CASES / name).read_text()


def work_tree(root, figures="flow_figures.rpt", setup=-0.042, hold=0.097):
    logs = root / "logs" / flow.DESIGN
    reports = root / "reports" / flow.DESIGN
    results = root / "results" / flow.DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}))
    shutil.copy(CASES / figures, reports / "6_figures.rpt")
    shutil.copy(CASES / "flow_final_small.v", results / "6_final.v")
    return root


# corner report

def test_worst_slack_of_each_check():
    slacks, unrouted = flow.parse_figures_report(read_case("flow_figures.rpt"))
    assert flow.worst_slack(slacks, "max") == pytest.approx(-0.042)
    assert flow.worst_slack(slacks, "min") == pytest.approx(0.097)
    assert unrouted == 0


def test_worst_slack_in_either_order():
    slacks, unrouted = flow.parse_figures_report(read_case("flow_figures_reversed.rpt"))
    assert flow.worst_slack(slacks, "max") == pytest.approx(-0.042)
    assert flow.worst_slack(slacks, "min") == pytest.approx(0.097)
    assert unrouted == 2


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 3"):
        flow.parse_figures_report(read_case("flow_figures_garbled.rpt"))


def test_untimed_corner_fails():
    text = read_case("flow_figures.rpt").replace("0.6830", "INF")
    with pytest.raises(ValueError, match="not finite"):
        flow.parse_figures_report(text)


def test_corner_without_hold_fails():
    text = read_case("flow_figures.rpt").replace("fast min 0.0970\n", "")
    with pytest.raises(ValueError, match="fast has no min"):
        flow.parse_figures_report(text)


def test_report_without_unrouted_count_fails():
    text = read_case("flow_figures.rpt").replace("unrouted 0\n", "")
    with pytest.raises(ValueError, match="unrouted"):
        flow.parse_figures_report(text)


def test_simulated_netlist_report_has_no_unrouted_count():
    text = read_case("flow_figures.rpt").replace("unrouted 0\n", "")
    slacks, _ = flow.parse_figures_report(text, unrouted_count=False)
    assert flow.worst_slack(slacks, "max") == pytest.approx(-0.042)
    with pytest.raises(ValueError, match="line"):
        flow.parse_figures_report(read_case("flow_figures.rpt"), unrouted_count=False)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.parse_figures_report("")


# metrics

def test_metric_must_be_a_number():
    assert flow.metric({"finish__timing__setup__ws": -0.25}, "finish__timing__setup__ws") == -0.25
    with pytest.raises(ValueError):
        flow.metric({}, "finish__timing__setup__ws")
    with pytest.raises(ValueError):
        flow.metric({"finish__timing__setup__ws": "N/A"}, "finish__timing__setup__ws")
    with pytest.raises(ValueError):
        flow.metric({"finish__timing__setup__ws": float("inf")}, "finish__timing__setup__ws")


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 0.2')
    with pytest.raises(ValueError, match="not JSON"):
        flow.read_metrics(path)


# netlist

def test_cells_and_flops_of_netlist():
    counts = flow.count_cells(read_case("flow_final_small.v"))
    assert counts == {"cells": 6, "flops": 3, "retiming_flops": 2}


def test_netlist_without_cells_fails():
    with pytest.raises(ValueError, match="no kit cell"):
        flow.count_cells("module shaper_logic ();\nendmodule\n")


# figures of a whole run

def test_figures_of_a_run(tmp_path):
    figures = flow.flow_figures(work_tree(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.042)
    assert figures["hold_slack_ns"] == pytest.approx(0.097)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.683)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.211)
    assert figures["violations"] == 3
    assert figures["flops"] == 3


def test_unrouted_nets_count_as_violations(tmp_path):
    figures = flow.flow_figures(work_tree(tmp_path, figures="flow_figures_reversed.rpt"))
    assert figures["violations"] == 5


def test_slack_that_disagrees_with_the_flow_fails(tmp_path):
    with pytest.raises(ValueError, match="differs"):
        flow.flow_figures(work_tree(tmp_path, setup=0.042))


def test_missing_report_fails(tmp_path):
    root = work_tree(tmp_path)
    (root / "reports" / flow.DESIGN / "6_figures.rpt").unlink()
    with pytest.raises(FileNotFoundError):
        flow.flow_figures(root)


def test_missing_metrics_fail(tmp_path):
    root = work_tree(tmp_path)
    (root / "logs" / flow.DESIGN / "5_2_route.json").unlink()
    with pytest.raises(FileNotFoundError):
        flow.flow_figures(root)


# gate-level bench

def test_figure_of_bench_output():
    text = "netlist build/flow/6_final.v\nfailures = 0\nunknown_outputs = 2\n"
    assert flow.parse_figure(text, "failures") == 0
    assert flow.parse_figure(text, "unknown_outputs") == 2


def test_missing_or_garbled_bench_figure_fails():
    with pytest.raises(ValueError, match="found 0"):
        flow.parse_figure("unknown_outputs = 0\n", "failures")
    with pytest.raises(ValueError, match="not a number"):
        flow.parse_figure("failures = many\n", "failures")


def test_gate_level_runs_the_bench(tmp_path):
    bench = tmp_path / "logic.py"
    bench.write_text("import sys\nassert sys.argv[1:] == ['--netlist', 'routed.v']\n"
                     "print('failures = 3')\nprint('unknown_outputs = 0')\n")
    assert flow.gate_level("routed.v", bench) == {"gate_failures": 3, "gate_unknown_outputs": 0}


def test_gate_level_without_bench_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not in this tree"):
        flow.gate_level("routed.v", tmp_path / "logic.py")


def test_gate_level_bench_that_stops_fails(tmp_path):
    bench = tmp_path / "logic.py"
    bench.write_text("import sys\nprint('failures = 0')\nsys.exit(2)\n")
    with pytest.raises(flow.FlowError, match="exit code 2"):
        flow.gate_level("routed.v", bench)


def test_hung_tool_fails_with_its_name():
    with pytest.raises(flow.FlowError, match="sleep did not finish within 1 s"):
        flow.run_tool(["sleep", "30"], 1)


def test_tool_output_is_returned():
    result = flow.run_tool(["echo", "slack"], 10, stdout=flow.subprocess.PIPE, text=True)
    assert (result.returncode, result.stdout) == (0, "slack\n")
