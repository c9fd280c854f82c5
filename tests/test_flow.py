import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ringwell import flow
from ringwell.flow import FlowReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
FIXTURES = ROOT / "tests" / "fixtures" / "flow"


def case(name):
    return (CASES / name).read_text()


def report_folder(folder, slow="sta/slow_met.rpt", fast="sta/fast_met.rpt",
                  route="route/three.rpt", metrics="route/three.json", drc="drc/three.lyrdb"):
    """A folder laid out as flow/run.sh leaves it, from case files; None leaves a file out."""
    names = {"sta_slow.rpt": slow, "sta_fast.rpt": fast, flow.ROUTE_DRC_REPORT: route,
             flow.ROUTE_METRICS: metrics, flow.DRC_DATABASE: drc}
    folder.mkdir(exist_ok=True)
    for name, source in names.items():
        if source is not None:
            shutil.copy(CASES / source, folder / name)
    return folder


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "ringwell.flow", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# SLACK

def test_slacks_of_one_corner():
    assert flow.read_slacks(case("sta/slow_setup.rpt"), "slow") == (-0.25, 0.30)
    assert flow.read_slacks(case("sta/fast_hold.rpt"), "fast") == (1.20, -0.05)


@pytest.mark.parametrize("slow, fast", [
    ("sta/slow_setup.rpt", "sta/fast_hold.rpt"),
    ("sta/slow_hold.rpt", "sta/fast_setup.rpt"),
])
def test_worst_slack_in_either_corner(slow, fast):
    reports = {"slow": case(slow), "fast": case(fast)}
    assert flow.worst_slacks(reports) == (-0.25, -0.05)
    assert flow.worst_slacks(dict(reversed(list(reports.items())))) == (-0.25, -0.05)


def test_worst_of_met_slacks():
    reports = {"slow": case("sta/slow_met.rpt"), "fast": case("sta/fast_met.rpt")}
    assert flow.worst_slacks(reports) == (0.75, 0.15)


@pytest.mark.parametrize("name", ["garbled", "unconstrained", "huge", "nohold", "twice",
                                  "error", "nocorner"])
def test_unreadable_timing_report_fails(name):
    with pytest.raises(FlowReportError):
        flow.read_slacks(case(f"sta/{name}.rpt"), "slow")


def test_report_of_the_wrong_corner_fails():
    with pytest.raises(FlowReportError):
        flow.worst_slacks({"slow": case("sta/slow_met.rpt"), "fast": case("sta/slow_met.rpt")})
    with pytest.raises(FlowReportError):
        flow.worst_slacks({"slow": case("sta/slow_met.rpt")})


# VIOLATIONS

def test_router_and_antenna_counts():
    metrics = flow.read_metrics(case("route/three.json"))
    assert flow.router_violations(case("route/three.rpt"), metrics) == 3
    assert flow.antenna_violations(metrics) == 1


@pytest.mark.parametrize("report, metrics", [
    ("route/three.rpt", "route/mismatch.json"),
    ("route/garbled.rpt", "route/three.json"),
    ("route/three.rpt", "route/text_count.json"),
])
def test_router_report_that_disagrees_fails(report, metrics):
    with pytest.raises(FlowReportError):
        flow.router_violations(case(report), flow.read_metrics(case(metrics)))


def test_broken_route_metrics_fail():
    with pytest.raises(FlowReportError):
        flow.antenna_violations(flow.read_metrics(case("route/noantenna.json")))
    with pytest.raises(FlowReportError):
        flow.read_metrics(case("route/truncated.json"))


def test_drc_markers():
    assert flow.drc_violations(case("drc/three.lyrdb")) == 3
    assert flow.drc_violations(case("drc/none.lyrdb")) == 0


@pytest.mark.parametrize("name", ["truncated", "noitems", "nocategory", "otherroot"])
def test_broken_drc_database_fails(name):
    with pytest.raises(FlowReportError):
        flow.drc_violations(case(f"drc/{name}.lyrdb"))


# REAL FLOW OUTPUT

def test_clean_run():
    assert flow.figures(FIXTURES / "clean") == {
        "setup_slack_ns": 0.5403, "hold_slack_ns": 0.1330, "violations": 0}


def test_run_stopped_after_one_router_iteration():
    # A short and a spacing fault from the router, two m1.2 markers from KLayout, no antenna fault
    assert flow.figures(FIXTURES / "one_iteration") == {
        "setup_slack_ns": 0.5410, "hold_slack_ns": 0.1322, "violations": 4}


# COMMAND

def test_command_prints_three_figures(tmp_path):
    folder = report_folder(tmp_path / "reports", slow="sta/slow_hold.rpt", fast="sta/fast_setup.rpt")
    result = run_module(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = -0.2500", "hold_slack_ns = -0.0500", "violations = 7"]


@pytest.mark.parametrize("missing", ["slow", "fast", "route", "metrics", "drc"])
def test_missing_report_fails(tmp_path, missing):
    folder = report_folder(tmp_path / "reports", **{missing: None})
    result = run_module(folder)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_report_fails(tmp_path):
    folder = report_folder(tmp_path / "reports", fast="sta/garbled.rpt")
    result = run_module(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_stops_when_synthesis_fails(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "flow", tree / "flow")
    shutil.copytree(ROOT / "ringwell", tree / "ringwell",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "rtl").mkdir()
    (tree / "rtl" / "ringwell_ctrl.sv").write_text("module ringwell_ctrl (input logic clk\n")

    result = subprocess.run(["bash", str(tree / "flow" / "run.sh"), str(tmp_path / "work")],
                            cwd=tree, capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow failed" in result.stderr
