import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# Files that flow/run.sh gathers into the report folder
STA_REPORT = "sta_{corner}.rpt"
ROUTE_DRC_REPORT = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
DRC_DATABASE = "6_drc.lyrdb"

ROUTE_DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

# OpenSTA gives a huge slack where no path is constrained
SLACK_LIMIT_NS = 1e3

NUMBER = r"-?\d+(?:\.\d+)?"


class FlowReportError(Exception):
    pass


# STATIC TIMING

def read_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    names = re.findall(r"^corner (\S+)\s*$", text, re.M)
    if names != [corner]:
        raise FlowReportError(f"timing report names corners {names}, expected only {corner}")
    if re.search(r"^\[ERROR|^Error:", text, re.M):
        raise FlowReportError(f"timing report of the {corner} corner contains an error")

    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind}\b(.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowReportError(
                f"{corner} corner has {len(lines)} 'worst slack {kind}' lines, expected one")
        value = lines[0].strip()
        if not re.fullmatch(NUMBER, value):
            raise FlowReportError(f"{corner} corner has an unreadable {kind} slack {value!r}")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
            raise FlowReportError(f"{corner} corner has no constrained {kind} path ({value})")
        slacks[kind] = slack
    return slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from report texts keyed by corner."""
    if set(reports) != set(CORNERS):
        raise FlowReportError(f"timing reports for {sorted(reports)}, expected {list(CORNERS)}")
    slacks = [read_slacks(text, corner) for corner, text in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# ROUTING AND DRC

def read_metrics(text):
    """The flow's metrics of one step; a key repeated later in the file wins, as in the flow."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError("route metrics are not a JSON object")
    return metrics


def _count(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"route metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"route metric {key} is not a count: {value!r}")
    return value


def router_violations(report, metrics):
    """Violations left by the detailed router, counted in its report and checked against its metric."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"unexpected line in the router's DRC report: {line!r}")

    expected = _count(metrics, ROUTE_DRC_KEY)
    if count != expected:
        raise FlowReportError(
            f"router's DRC report lists {count} violations, its metrics {expected}")
    return count


def antenna_violations(metrics):
    """Nets that break the antenna rule after the router's last repair."""
    return _count(metrics, ANTENNA_KEY)


def drc_violations(text):
    """Markers in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC database is not XML: {error}") from error
    if root.tag != "report-database":
        raise FlowReportError(f"DRC database has root {root.tag!r}")
    items = root.find("items")
    if items is None:
        raise FlowReportError("DRC database has no items section")

    count = 0
    for item in items:
        if item.tag != "item" or not (item.findtext("category") or "").strip():
            raise FlowReportError("DRC database has an item without a category")
        count += 1
    return count


# FIGURES

def _read(folder, name):
    path = Path(folder) / name
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error


def figures(folder):
    """The three sign-off figures from a report folder written by flow/run.sh."""
    reports = {corner: _read(folder, STA_REPORT.format(corner=corner)) for corner in CORNERS}
    setup, hold = worst_slacks(reports)

    metrics = read_metrics(_read(folder, ROUTE_METRICS))
    violations = (router_violations(_read(folder, ROUTE_DRC_REPORT), metrics)
                  + antenna_violations(metrics)
                  + drc_violations(_read(folder, DRC_DATABASE)))

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringwell.flow",
                                     description="Slack and violation figures of the routed controller.")
    parser.add_argument("folder", help="report folder written by flow/run.sh")
    args = parser.parse_args(argv)

    try:
        values = figures(args.folder)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
