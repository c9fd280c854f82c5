"""Tests of the raw file reader and the sign-off measurements."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ringwell import measure
from ringwell.measure import (checkpoint_errors, crossings, delay, false_flags, level_at,
                              rearm_figures, strike_figures, worst)
from ringwell.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PS = 1e-12

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


# CROSSINGS AND DELAY

def pulse():
    """Rises through 0.9 V at 1.3 ns and falls through it at 3.1 ns, on an uneven grid."""
    t = np.array([0, 0.4, 1.17, 1.26, 1.37, 1.55, 2.9, 3.05, 3.18, 3.4, 5.0]) * 1e-9
    v = np.interp(t, np.array([1.2, 1.4, 3.0, 3.2]) * 1e-9, [0, 1.8, 1.8, 0])
    return t, v


def test_delay_of_known_crossing():
    t, v = pulse()
    rise = delay(t, v, 0.5e-9, 0.9, "rise")
    fall = delay(t, v, 0.5e-9, 0.9, "fall")

    assert rise == pytest.approx(0.8e-9, abs=PS)
    assert fall == pytest.approx(2.6e-9, abs=PS)
    assert abs(fall - rise) > 1e-9
    assert abs(2 * rise - 0.8e-9) > 1e-10 and abs(rise / 2 - 0.8e-9) > 1e-10


def test_crossings_on_both_edges():
    t, v = pulse()
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.3e-9], abs=PS)
    assert crossings(t, v, 0.9, "fall") == pytest.approx([3.1e-9], abs=PS)
    with pytest.raises(ValueError):
        crossings(t, v, 0.9, "both")


def test_delay_without_crossing_is_window():
    t, v = pulse()
    assert delay(t, v, 2.0e-9, 0.9, "rise", window=2e-9) == 2e-9
    assert delay(t, v, 2.0e-9, 0.9, "rise") == pytest.approx(3e-9)
    assert delay(t, v, 0.5e-9, 0.9, "fall", window=1e-9) == 1e-9


@pytest.mark.parametrize("t, v, start", [
    ([], [], 0.0),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], 0.5e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], 3e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], -1e-9),
])
def test_delay_rejects_bad_input(t, v, start):
    with pytest.raises(ValueError):
        delay(t, v, start, 0.9)


# WORST CASE

def test_level_at_known_point():
    t, v = pulse()
    assert level_at(t, v, 1.3e-9) == pytest.approx(0.9, abs=1e-9)
    assert level_at(t, v, 3.1e-9) == pytest.approx(0.9, abs=1e-9)
    assert level_at(t, v, 1.35e-9) == pytest.approx(1.35, abs=1e-9)
    assert level_at(t, v, 1.25e-9) < 0.9 < level_at(t, v, 1.31e-9)


@pytest.mark.parametrize("when", [-1e-9, 5.1e-9])
def test_level_at_outside_record(when):
    t, v = pulse()
    with pytest.raises(ValueError):
        level_at(t, v, when)


def test_worst_in_either_order():
    assert worst([1.2, 0.7, 1.9]) == 1.9
    assert worst([1.9, 0.7, 1.2]) == 1.9
    assert worst([1.2, 0.7, 1.9], "min") == 0.7
    assert worst([0.7, 1.9, 1.2], "min") == 0.7


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, float("nan")], "max"),
                                           ([float("nan"), 1.0], "min"), ([1.0], "mean")])
def test_worst_rejects(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


# RAW FILES

def test_read_binary_case():
    data = read_raw(CASES / "strike" / "strike.raw")
    assert {"time", "v(flag)", "flag", "v(det)", "det", "well"} <= set(data)
    assert data["flag"] is data["v(flag)"]
    assert len(data["time"]) == 241
    assert data["time"][-1] == pytest.approx(12e-9)
    assert data["well"].max() == pytest.approx(0.35)


def test_read_ascii_case():
    data = read_raw(CASES / "rearm" / "rearm.raw")
    expected = make_cases.rearm_trace(make_cases.REARM_CLEAN)
    assert np.allclose(data["time"], expected["time"], rtol=1e-14, atol=0)
    assert np.allclose(data["flag"], expected["flag"], rtol=1e-14, atol=1e-15)


@pytest.mark.parametrize("name, message", [
    ("absent.raw", "no such raw file"),
    ("truncated.raw", "truncated"),
    ("garbled.raw", "garbled header"),
    ("count.raw", "declares 6 variables"),
    ("nan.raw", "NaN"),
    ("complex.raw", "complex"),
])
def test_raw_file_errors(name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(CASES / "broken" / name)


# STRIKE

def test_strike_pwell():
    figures = strike_figures(make_cases.strike_trace(pol=0), {"t0": 5e-9, "window": 5e-9, "vdd": 1.8, "pol": 0})
    assert figures["delay_ns"] == pytest.approx(0.825, abs=1e-3)
    assert figures["det_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["sn_ns"] == pytest.approx(0.3, abs=1e-3)
    assert (figures["flagged"], figures["missed"]) == (1, 0)
    assert figures["well_peak_v"] == pytest.approx(0.35)


def test_strike_head_falling_edge_is_no_trip():
    data = make_cases.strike_trace(pol=0)
    data["sn"] = 1.8 - data["sn"]
    figures = strike_figures(data, {"t0": 5e-9, "window": 5e-9, "vdd": 1.8, "pol": 0})
    assert figures["sn_ns"] == pytest.approx(5.0)
    assert figures["delay_ns"] == pytest.approx(0.825, abs=1e-3)


def test_strike_nwell():
    figures = strike_figures(make_cases.strike_trace(pol=1, peak=0.42, flag_rise_ns=6.5),
                             {"t0": 5e-9, "window": 5e-9, "vdd": 1.8, "pol": 1})
    assert figures["delay_ns"] == pytest.approx(1.5, abs=1e-3)
    assert figures["well_peak_v"] == pytest.approx(0.42)
    assert figures["flagged"] == 1


@pytest.mark.parametrize("pol", [0, 1])
def test_strike_never_flags(pol):
    data = make_cases.strike_trace(pol=pol, flag_rise_ns=None, det_rise_ns=None, sn_rise_ns=None)
    figures = strike_figures(data, {"t0": 5e-9, "window": 5e-9, "vdd": 1.8, "pol": pol})
    assert figures["delay_ns"] == pytest.approx(5.0)
    assert figures["det_ns"] == pytest.approx(5.0)
    assert figures["sn_ns"] == pytest.approx(5.0)
    assert (figures["flagged"], figures["missed"]) == (0, 1)


def test_strike_flag_after_window_is_missed():
    data = make_cases.strike_trace(flag_rise_ns=8.0)
    figures = strike_figures(data, {"t0": 5e-9, "window": 2e-9, "vdd": 1.8, "pol": 0})
    assert figures["delay_ns"] == pytest.approx(2.0)
    assert figures["missed"] == 1


def test_strike_flag_high_before_strike_fails_every_row():
    data = make_cases.strike_trace(flag_rise_ns=3.0)
    figures = strike_figures(data, {"t0": 5e-9, "window": 5e-9, "vdd": 1.8, "pol": 0})
    assert figures["delay_ns"] == pytest.approx(5.0)
    assert (figures["flagged"], figures["missed"]) == (1, 1)


def test_strike_rejects_short_record_and_bad_polarity():
    data = make_cases.strike_trace()
    with pytest.raises(ValueError, match="does not cover"):
        strike_figures(data, {"t0": 5e-9, "window": 10e-9, "vdd": 1.8, "pol": 0})
    with pytest.raises(ValueError, match="pol"):
        strike_figures(data, {"t0": 5e-9, "window": 5e-9, "vdd": 1.8, "pol": 2})


# REARM

# The window differs from the 5 ns reset-to-strike gap, so a full-window figure shows which it is
REARM_INFO = {"t_reset": 20e-9, "t_second": 25e-9, "window": 6e-9, "vdd": 1.8}


def test_rearm_clean():
    figures = rearm_figures(make_cases.rearm_trace(make_cases.REARM_CLEAN), REARM_INFO)
    assert figures["clear_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["rearm_delay_ns"] == pytest.approx(1.0, abs=1e-3)


def test_rearm_fires_again_after_release():
    corners = [(0, 0), (5.5, 0), (5.7, 1.8), (20.5, 1.8), (20.9, 0), (22.5, 0), (22.7, 1.8)]
    figures = rearm_figures(make_cases.rearm_trace(corners), REARM_INFO)
    assert figures == {"clear_ns": pytest.approx(6.0), "rearm_delay_ns": pytest.approx(6.0)}


def test_rearm_high_after_release_then_low():
    corners = [(0, 0), (5.5, 0), (5.7, 1.8), (20.5, 1.8), (20.9, 0), (25.5, 0), (25.7, 1.8),
               (26.5, 1.8), (26.7, 0)]
    info = dict(REARM_INFO, t_second=28e-9, window=4e-9)
    figures = rearm_figures(make_cases.rearm_trace(corners), info)
    assert figures == {"clear_ns": pytest.approx(4.0), "rearm_delay_ns": pytest.approx(4.0)}


def test_rearm_high_at_second_strike():
    corners = [(0, 0), (5.5, 0), (5.7, 1.8), (20.5, 1.8), (20.9, 0), (24.8, 0), (24.95, 1.8)]
    figures = rearm_figures(make_cases.rearm_trace(corners), REARM_INFO)
    assert figures == {"clear_ns": pytest.approx(6.0), "rearm_delay_ns": pytest.approx(6.0)}


def test_rearm_clear_counts_last_fall():
    corners = [(0, 0), (5.5, 0), (5.7, 1.8), (20.5, 1.8), (20.9, 0), (21.8, 0), (22.0, 1.8),
               (22.8, 1.8), (23.2, 0), (25.8, 0), (26.2, 1.8)]
    figures = rearm_figures(make_cases.rearm_trace(corners), REARM_INFO)
    assert figures["clear_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["rearm_delay_ns"] == pytest.approx(1.0, abs=1e-3)


def test_rearm_without_first_latch():
    corners = [(0, 0), (21.0, 0), (21.2, 1.8), (21.4, 0), (25.8, 0), (26.2, 1.8)]
    figures = rearm_figures(make_cases.rearm_trace(corners), REARM_INFO)
    assert figures["clear_ns"] == pytest.approx(6.0)
    assert figures["rearm_delay_ns"] == pytest.approx(1.0, abs=1e-3)


# FALSE FLAGS

def test_false_flags_counts():
    data = make_cases.toggle_trace()
    assert false_flags(data, {"t_arm": 10e-9, "vdd": 1.98}) == 2
    assert false_flags(data, {"t_arm": 1e-9, "vdd": 1.98}) == 3
    assert false_flags(data, {"t_arm": 3.2e-9, "vdd": 1.98}) == 3
    assert false_flags(data, {"t_arm": 50e-9, "vdd": 1.98}) == 1
    assert false_flags(data, {"t_arm": 10e-9, "vdd": 3.0}) == 1


# SYSTEM

def system_trace():
    """FLAG high from 5 to 10 ns and from 20 ns on."""
    t = make_cases.grid(30, 0.1)
    flag = make_cases.pwl(t, [(0, 0), (4.9, 0), (5.1, 1.8), (9.9, 1.8), (10.1, 0), (19.9, 0), (20.1, 1.8)])
    return {"time": t, "flag": flag}


SYSTEM_CHECKS = [(2e-9, 0), (7e-9, 1), (15e-9, 0), (25e-9, 1)]


def system_info(checks, extra=None):
    info = {"vdd": 1.8, "checks": len(checks)}
    for index, (when, level) in enumerate(checks, start=1):
        info[f"check{index}_t"] = when
        info[f"check{index}_level"] = level
    info.update(extra or {})
    return info


def test_checkpoints_all_met():
    assert checkpoint_errors(system_trace(), system_info(SYSTEM_CHECKS)) == 0


def test_checkpoint_wrong_level_counts_once():
    checks = list(SYSTEM_CHECKS)
    checks[2] = (15e-9, 1)
    assert checkpoint_errors(system_trace(), system_info(checks)) == 1


def test_checkpoints_in_any_order():
    checks = [SYSTEM_CHECKS[3], (15e-9, 1), SYSTEM_CHECKS[0], SYSTEM_CHECKS[1]]
    assert checkpoint_errors(system_trace(), system_info(checks)) == 1
    assert checkpoint_errors(system_trace(), system_info(SYSTEM_CHECKS[::-1])) == 0


@pytest.mark.parametrize("drop, message", [("check2_level", "check2_level"), ("checks", "checks"),
                                           ("vdd", "vdd")])
def test_checkpoint_missing_key(drop, message):
    info = system_info(SYSTEM_CHECKS)
    del info[drop]
    with pytest.raises(ValueError, match=message):
        checkpoint_errors(system_trace(), info)


@pytest.mark.parametrize("extra, message", [
    ({"check5_t": 1e-9}, "outside checks"),
    ({"check2_level": 0.5}, "0 or 1"),
    ({"check4_t": 40e-9}, "does not cover"),
    ({"checks": 0}, "positive whole number"),
])
def test_checkpoint_rejects(extra, message):
    with pytest.raises(ValueError, match=message):
        checkpoint_errors(system_trace(), system_info(SYSTEM_CHECKS, extra))


def test_cli_system(tmp_path, capsys):
    data = system_trace()
    raw = make_cases.binary_raw([("time", "time"), ("v(flag)", "voltage")], [data["time"], data["flag"]])
    (tmp_path / "system.raw").write_bytes(raw)
    lines = [f"{name} = {value}" for name, value in system_info(SYSTEM_CHECKS).items()]
    (tmp_path / "system.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["system", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "errors = 0\n"


# COMMAND LINE

@pytest.mark.parametrize("kind, expected", [
    ("strike", {"delay_ns": 0.825, "flagged": 1, "missed": 0, "sn_ns": 0.3, "det_ns": 0.5, "well_peak_v": 0.35}),
    ("rearm", {"clear_ns": 0.7, "rearm_delay_ns": 1.0}),
    ("toggle", {"false_flags": 2}),
])
def test_cli_prints_figures(kind, expected, capsys):
    assert measure.main([kind, str(CASES / kind)]) == 0
    output = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in output)
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("argv, message", [
    (["strike", "nokey"], "no 'vdd'"),
    (["strike", "noraw"], "no such raw file"),
    (["toggle", "badline"], "not a `name = value` line"),
    (["strike", "broken"], "no such raw file"),
    (["rearm", "absent"], "no such raw file"),
    (["sweep", "strike"], "usage"),
])
def test_cli_errors(argv, message, capsys):
    kind, folder = argv
    assert measure.main([kind, str(CASES / folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("log, message", [
    ("dc.log", None),
    ("ramped.log", "transient ramp"),
    ("empty.log", "no operating point"),
    (None, "cannot read the deck's log"),
])
def test_cli_needs_a_dc_operating_point(tmp_path, log, message, capsys):
    for name in ("strike.raw", "strike.txt"):
        shutil.copy(CASES / "strike" / name, tmp_path / name)
    if log:
        shutil.copy(CASES / "armed" / log, tmp_path / "run.log")
    status = measure.main(["strike", str(tmp_path), "--dc-op"])
    captured = capsys.readouterr()
    if message is None:
        assert status == 0 and "delay_ns = 0.825" in captured.out
    else:
        assert status != 0 and captured.out == "" and message in captured.err


def test_cli_rejects_an_unknown_option(capsys):
    assert measure.main(["strike", str(CASES / "strike"), "--settled"]) == 2
    assert "usage" in capsys.readouterr().err


def test_cli_exit_status_as_module():
    result = subprocess.run([sys.executable, "-m", "ringwell.measure", "strike", str(CASES / "nokey")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vdd" in result.stderr


# GENERATED CASES

# Cases of the crossing and mismatch summaries, the controller, the flow and the datasheet are
# written by hand
HAND_WRITTEN = ("crossings", "mc", "logic", "flow", "datasheet", "armed")


def test_cases_match_generator():
    expected = make_cases.cases()
    on_disk = {str(path.relative_to(CASES)) for path in CASES.rglob("*")
               if path.is_file() and path.name != "make_cases.py" and "__pycache__" not in path.parts
               and path.relative_to(CASES).parts[0] not in HAND_WRITTEN}
    assert on_disk == set(expected)
    for relative, content in expected.items():
        assert (CASES / relative).read_bytes() == content, relative
        assert make_cases.NOTE.encode() in content[:200], relative
