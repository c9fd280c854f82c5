import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ringwell import logic
from ringwell.logic import LogicError, final_figure, load_timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
TIMING = CASES / "timing_tt.json"
FAULT = ROOT / "tests" / "faults" / "ctrl_settings_with_rst.patch"


def run(capsys, *extra, timing=TIMING, out):
    code = logic.main(["--timing", str(timing), "--out", str(out), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


# BENCH OUTPUT

def test_final_figure_known_answer():
    assert final_figure("pin rule broken\nfailures = 3\n", "failures") == 3
    assert final_figure("failures = 0", "failures") == 0
    assert final_figure("\nunknown_outputs = 12\n\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = 0x\n",
    "failures = -1\n",
    "failures = 2\nFAIL at 5.000 ns, end: late line\n",
    "unknown_outputs = 0\n",
    "watchdog: simulation reached 200000 ns in phase end\nfailures = 1\n",
])
def test_final_figure_garbled_or_missing(text):
    with pytest.raises(LogicError):
        final_figure(text, "failures")


# TIMING

def test_timing_known_answer():
    values = load_timing(TIMING)
    assert values["flag_delay_ns_0"] == 1.3 and values["flag_delay_ns_1"] == 1.1
    assert values["threshold_fc_0"] == 14.0 and values["threshold_fc_1"] == 32.0
    assert values["tie_tau_ns_0"] == 6.0 and values["tie_tau_ns_1"] == 0.3
    assert values["clear_ns"] == 1.1 and values["rearm_ns"] == 5.0
    assert logic.plusargs(values)[:2] == ["+flag_delay_ns_0=1.3", "+flag_delay_ns_1=1.1"]


@pytest.mark.parametrize("case, reason", [
    ("timing_nokey.json", "lacks clear_ns"),
    ("timing_norange.json", "lacks tie_tau_ns for range 1"),
    ("timing_garbled.json", "threshold_fc[0] is not a number"),
    ("timing_zero.json", "tie_tau_ns[1] must be finite and positive"),
    ("timing_truncated.json", "cannot read timing"),
    ("absent.json", "cannot read timing"),
])
def test_bad_timing_fails(capsys, tmp_path, case, reason):
    code, out, err = run(capsys, timing=CASES / case, out=tmp_path)
    assert code != 0
    assert out == ""
    assert reason in err


# TOOLS AND RUNS

def test_missing_simulator_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out, err = run(capsys, out=tmp_path / "out")
    assert code != 0
    assert out == ""
    assert "iverilog not found" in err


def test_compile_failure_fails(capsys, tmp_path):
    code, out, err = run(capsys, "--rtl", str(CASES / "broken_ctrl.sv"), out=tmp_path)
    assert code != 0
    assert out == ""
    assert "iverilog failed" in err


# Each fake vvp stands first on PATH and prints one bad ending
@pytest.mark.parametrize("fake, reason", [
    ("vvp_crash", "vvp exited with 3"),
    ("vvp_garbled", "ends with 'failures = 0x'"),
    ("vvp_silent", "ends with 'pin rule broken"),
    ("vvp_reset_garbled", "ends with 'unknown_outputs ='"),
])
def test_bad_simulation_fails(capsys, tmp_path, monkeypatch, fake, reason):
    monkeypatch.setenv("PATH", f"{CASES / fake}{os.pathsep}{os.environ['PATH']}")
    code, out, err = run(capsys, out=tmp_path)
    assert code != 0
    assert out == ""
    assert reason in err


def test_benches_pass(capsys, tmp_path):
    code, out, err = run(capsys, out=tmp_path)
    assert code == 0
    assert out == "failures = 0\nunknown_outputs = 0\n"


def test_planted_fault_is_caught(capsys, tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "ringwell_ctrl.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True)
    code, out, err = run(capsys, "--rtl", str(tmp_path / "rtl" / "ringwell_ctrl.sv"),
                         out=tmp_path / "out")
    assert code == 0
    assert int(figures(out)["failures"]) > 0
