import json
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from ringwell import datasheet, kit

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
REPORT_TIME = 1_000_000_000  # 2001-09-09 01:46:40 UTC


def git(root, *arguments):
    subprocess.run(["git", "-c", "user.name=ringwell tests", "-c", "user.email=tests@localhost", *arguments],
                   cwd=root, check=True, capture_output=True)


def tiny_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    plt.imsave(path, [[0.0, 1.0], [1.0, 0.0]])


@pytest.fixture
def project(tmp_path):
    """A project tree from the case, committed in a repository of its own."""
    root = tmp_path / "project"
    for folder in ("signoff", "rtl", "spice"):
        shutil.copytree(CASE / folder, root / folder)
    shutil.copytree(CASE / "runs", root / "build" / "signoff")
    (root / "build" / "map").mkdir(parents=True)
    shutil.copy(CASE / "map.json", root / "build" / "map" / "map.json")
    tiny_png(root / "doc" / "map.png")
    tiny_png(root / "doc" / "core_layout.png")
    (root / ".gitignore").write_text("build/\n")
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "case")
    for name in datasheet.CONFIGURATIONS:
        os.utime(root / "build" / "signoff" / name / "report.json", (REPORT_TIME, REPORT_TIME))
    return root


def generate(root, *extra):
    out = root / "doc" / "datasheet.md"
    code = datasheet.main(["--root", str(root), "--out", str(out), *extra])
    return code, out


def generated(root, *extra):
    code, out = generate(root, *extra)
    assert code == 0
    return out.read_text()


def result_lines(text):
    """Cells of the results table by row name."""
    lines = {}
    for line in text.splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0].startswith("`"):
            lines[cells[0].split("`")[1]] = cells
    return lines


def head_commit(root):
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True, check=True).stdout.strip()


# RESULTS

AROUND_CORE = "extracted core, schematic inputs and output stage"
EXPECTED = {
    "r0_pwell_20f": ("at most 2 ns", "2.5 ns", "ss (chain 6)", AROUND_CORE, "unmet"),
    "r1_pwell_10f": ("at most 0", "0", "tt, ss, ff", AROUND_CORE, "met"),
    "model_agreement": ("at most 20 %", "not measured", "none", "model", "unmet"),
    "logic_bench": ("at most 0", "0", "tt", "RTL simulation", "met"),
    "flow_setup": ("at least 0 ns", "-0.12 ns", "tt", "routed controller", "unmet"),
    "r0_fast": ("at most 1 ns", "3.1 ns", "ss (n-well)", AROUND_CORE, "stretch"),
    "core_r0_20f": ("at most 2 ns", "4.4 ns", "ff (n-well)", "extracted core", "unmet"),
    "keeper_ratio_n": ("at least 1.5", "2.6", "tt", "schematic cells of the bench", "met"),
    "powerup_release": ("at most 0.1 V", "0.00028 V", "ff", AROUND_CORE, "met"),
}


def check_results(text, root):
    lines = result_lines(text)
    assert set(lines) == set(EXPECTED)
    for name, (limit, worst, corner, source, status) in EXPECTED.items():
        assert lines[name][2:7] == [limit, worst, corner, source, status], name
        assert lines[name][7] == f"{head_commit(root)}, 2001-09-09"
    assert lines["keeper_ratio_n"][0] == "`keeper_ratio_n` (project row)"
    assert lines["r0_pwell_20f"][0] == "`r0_pwell_20f`"


def test_results_of_case(project):
    check_results(generated(project), project)


def reverse_values(path):
    header, *records = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(records)]) + "\n")


def test_worst_in_either_order(project):
    for name in datasheet.CONFIGURATIONS:
        reverse_values(project / "build" / "signoff" / name / "spec" / "values.csv")
    check_results(generated(project), project)


def test_specification_rows_ahead_of_project_rows(project):
    order = list(result_lines(generated(project)))
    assert order.index("core_r0_20f") < order.index("keeper_ratio_n")
    assert order.index("r0_pwell_20f") < order.index("core_r0_20f")


# RUN IDENTITY

def test_clean_run_has_plain_commit(project):
    text = generated(project)
    commit = head_commit(project)
    assert f"| signoff run signoff/ringwell.toml | FAIL | {commit} | 2001-09-09 | none |" in text
    assert f"{commit}+changes" not in text


def test_uncommitted_configuration_marks_its_run(project):
    with open(project / "signoff" / "ringwell.toml", "a") as stream:
        stream.write("# edited\n")
    text = generated(project)
    commit = head_commit(project)
    assert (f"| signoff run signoff/ringwell.toml | FAIL | {commit}+changes | 2001-09-09 "
            "| signoff/ringwell.toml |") in text
    assert f"| signoff run signoff/ringwell_core.toml | OPEN | {commit} | 2001-09-09 | none |" in text


def test_input_hash_unlike_report_marks_run(project):
    (project / "spice" / "ringwell.sp").write_text("* another top level\n.end\n")
    git(project, "commit", "-q", "-am", "another top level")
    text = generated(project)
    assert f"{head_commit(project)}+changes | 2001-09-09 | spice/ringwell.sp |" in text


# DOCUMENT

def test_first_line_says_generated(project):
    first = generated(project).splitlines()[0]
    assert first.startswith("<!-- Generated by make datasheet") and "Do not edit by hand" in first
    assert "build/map/map.json" in first and "signoff/pending" in first


def test_map_tables(project):
    text = generated(project)
    assert "| ss | 0 | NMOS drain in its p-well | flags 20 fC within 2 ns | 987 of 1000 | 98.7 % |" in text
    assert "| tt | 0 | NMOS drain in its p-well | 100 | 14.2 | 1.1 |" in text
    assert "| ss | 0 | PMOS drain in its n-well | 100 | 18.8 | 2.3 |" in text
    assert "![Detection map (model)](map.png)" in text


def test_threshold_beyond_search(project):
    edit_json(map_path(project), lambda data: data["threshold_fc"][0].update(nominal=None, sigma=None))
    text = generated(project)
    assert "| tt | 0 | NMOS drain in its p-well | 100 | none below 200 | none |" in text


def test_pending_reasons_copied(project):
    text = generated(project)
    assert "| `ringwell:spec:r0_pwell_20f` | unmet, 2.5 ns at ss: the test reason of r0_pwell_20f |" in text
    assert "| `map` | not built yet: make map |" in text


def test_operating_range_from_corners(project):
    text = generated(project)
    assert "| Supply VDD | 1.4 | 1.8 | 1.98 | V |" in text
    assert "| Temperature | -40 | 27 | 85 | C |" in text


def test_picture_size(project):
    generated(project)
    picture = (project / "doc" / "delay_vs_charge.png").read_bytes()
    assert picture[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", picture[16:24]) == (640, 420)
    assert len(picture) < 100_000


def test_controller_ports(project):
    text = generated(project)
    assert "| `strike_count` | output | COUNT_WIDTH (8) | strikes since alarm_clear, saturating |" in text
    assert "| `spare` | output | 4 | test port with a fixed width |" in text
    assert "| `en_req` | input | 1 | requested EN of the sensor (clk domain) |" in text
    assert "| `POR_CYCLES` | 6000 | RST held after power-on reset |" in text


def test_no_controller_without_rtl(project):
    (project / "rtl" / "ringwell_ctrl.sv").unlink()
    text = generated(project)
    assert "## Controller" not in text and "rtl/ringwell_ctrl.sv" not in text.splitlines()[0]


# FAILURES

def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def report_items(data):
    return data["checks"]["spec"]["items"]


def map_path(root):
    return root / "build" / "map" / "map.json"


def ringwell(root, *parts):
    return root.joinpath("build", "signoff", "ringwell", *parts)


@pytest.mark.parametrize("path", [
    "build/signoff/ringwell/report.json",
    "build/signoff/ringwell/spec/values.csv",
    "build/signoff/ringwell_core/report.json",
    "build/signoff/ringwell_core/spec/values.csv",
    "build/map/map.json",
    "signoff/pending",
    "doc/map.png",
])
def test_missing_input_fails(project, path, capsys):
    (project / path).unlink()
    code, out = generate(project)
    assert code == 1
    assert path in capsys.readouterr().err
    assert not out.exists() and not (project / "doc" / "delay_vs_charge.png").exists()


def truncate(path):
    path.write_text(path.read_text()[:200])


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


GARBLED = {
    "truncated report": (lambda root: truncate(ringwell(root, "report.json")), "report.json"),
    "report of another configuration": (
        lambda root: edit_json(ringwell(root, "report.json"), lambda data: data.update(name="ringwell_core")),
        "not of 'ringwell'"),
    "report without items": (
        lambda root: edit_json(ringwell(root, "report.json"), lambda data: data["checks"].pop("spec")),
        "no 'spec'"),
    "value not a number": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), ",2.5,ns", ",fast,ns"), "not a number"),
    "value not finite": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), ",2.5,ns", ",nan,ns"), "not finite"),
    "header without netlist": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), "unit,netlist", "unit"), "header"),
    "short line": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), ",0.95,ns,schematic", ",0.95"),
        "five columns"),
    "unknown corner": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), "ff hit=6", "sf hit=6"), "corner"),
    "unknown row": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), "powerup_release,tt", "powerup_lag,tt"),
        "powerup_lag"),
    "unknown netlist": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), "5.5,,configured", "5.5,,extracted"),
        "extracted"),
    "figure unlike values": (
        lambda root: edit_json(ringwell(root, "report.json"),
                               lambda data: data["figures"].update({"spec.r0_pwell_20f": 2.4})),
        "r0_pwell_20f is 2.4"),
    "figure without values": (
        lambda root: replace(ringwell(root, "spec", "values.csv"), "logic_bench,tt,0.0,,configured\n", ""),
        "logic_bench"),
    "no figure and no word why": (
        lambda root: edit_json(ringwell(root, "report.json"), lambda data: data["checks"]["spec"].update(
            items=[item for item in report_items(data) if item["name"] != "model_agreement"])),
        "model_agreement has no figure"),
    "status neither pass nor fail": (
        lambda root: edit_json(ringwell(root, "report.json"),
                               lambda data: report_items(data)[0].update(status="skipped")),
        "skipped"),
    "map without yield": (lambda root: edit_json(map_path(root), lambda data: data.pop("yield")), "no yield"),
    "map truncated": (lambda root: truncate(map_path(root)), "map.json"),
    "map without a curve": (
        lambda root: edit_json(map_path(root), lambda data: data.update(delay_vs_charge=[
            entry for entry in data["delay_vs_charge"]
            if (entry["corner"], entry["range"], entry["pol"]) != ("ss", 1, "p")])),
        "ss range 1 pol p"),
    "map curve one delay short": (
        lambda root: edit_json(map_path(root), lambda data: data["delay_vs_charge"][0]["delay_ns"].pop()),
        "one delay per charge"),
    "map at another supply": (
        lambda root: edit_json(map_path(root), lambda data: data["corners"]["ss"].update(vdd=1.62)),
        "corner ss"),
    "map grid one line short": (
        lambda root: edit_json(map_path(root), lambda data: data["maps"][0]["delay_ns"].pop()),
        "one line per charge"),
    "yield over its samples": (
        lambda root: edit_json(map_path(root), lambda data: data["yield"][0].update(passing=1001)),
        "not a count"),
    "threshold sigma without nominal": (
        lambda root: edit_json(map_path(root), lambda data: data["threshold_fc"][0].update(nominal=None)),
        "map.json"),
    "threshold not a number": (
        lambda root: edit_json(map_path(root), lambda data: data["threshold_fc"][0].update(nominal="14")),
        "neither a number nor null"),
    "pending row without reason": (
        lambda root: (root / "signoff" / "pending").write_text("ringwell:spec:r0_pwell_20f\n"), "no reason"),
    "two ports on a line": (
        lambda root: replace(root / "rtl" / "ringwell_ctrl.sv", "input  logic clk,", "input  logic clk, clk2,"),
        "unread line"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(project, name, capsys):
    damage, message = GARBLED[name]
    damage(project)
    code, out = generate(project)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_failure_keeps_previous_datasheet(project):
    before = generated(project)
    map_path(project).unlink()
    code, out = generate(project)
    assert code == 1
    assert out.read_text() == before


def test_command_exits_non_zero(project):
    map_path(project).unlink()
    done = subprocess.run([sys.executable, "-m", "ringwell.datasheet", "--root", str(project),
                           "--out", str(project / "doc" / "datasheet.md")],
                          cwd=kit.ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "map.json: missing" in done.stderr
