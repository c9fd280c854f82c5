"""Tests of the crossing and mismatch runners' parsing and judgement."""

from pathlib import Path

import pytest

from ringwell import crossings, kit, mc
from ringwell.crossings import (CASES, POINTS, Run, build_deck, judge, log_faults, parse_figures,
                                replace_results, runs_of, worst)

CASES_DIR = Path(__file__).resolve().parent / "cases"
CROSSING_CASES = CASES_DIR / "crossings"
MC_CASES = CASES_DIR / "mc"


def case(name):
    return next(one for one in CASES if one.name == name)


def point(name):
    return next(one for one in POINTS if one.name == name)


def strike(delay_ns, hit, flagged=1, missed=0):
    return {"figures": {"delay_ns": delay_ns, "flagged": flagged, "missed": missed}, "error": "",
            "hit": hit, "where": f"hit {hit}"}


# MEASUREMENT OUTPUT

def test_parse_figures_known_answer():
    figures = parse_figures("delay_ns = 1.55058\nflagged = 1\nmissed = 0\n\n", ("delay_ns", "flagged"))
    assert figures == {"delay_ns": pytest.approx(1.55058, abs=1e-9), "flagged": 1.0, "missed": 0.0}


@pytest.mark.parametrize("text, message", [
    ("delay_ns = 1.5\nflagged = 1\n", "missed"),
    ("delay_ns = 1.5\nflagged = 1\nmissed = 0\ndelay_ns = 1.6\n", "twice"),
    ("delay_ns = fast\nflagged = 1\nmissed = 0\n", "not a number"),
    ("delay_ns = nan\nflagged = 1\nmissed = 0\n", "not finite"),
    ("delay_ns: 1.5\nflagged = 1\nmissed = 0\n", "not a `name = number` line"),
    ("", "missed"),
])
def test_parse_figures_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        parse_figures(text, ("delay_ns", "flagged", "missed"))


def test_log_faults_of_case_logs():
    assert log_faults((CROSSING_CASES / "clean.log").read_text()) == []
    faults = log_faults((CROSSING_CASES / "aborted.log").read_text())
    assert len(faults) == 2
    assert "Timestep too small" in faults[0] and "aborted" in faults[1]


def test_log_faults_of_error_lines():
    assert log_faults("Error: unknown subckt: xdut\nfalse_flags = 0\n") == ["Error: unknown subckt: xdut"]
    assert log_faults("error = 0\n") == []


# JUDGEMENT

def test_worst_in_either_order():
    low, high = {**strike(1.2, 1), "value": 1.2}, {**strike(2.45, 6), "value": 2.45}
    assert worst([low, high])["hit"] == 6
    assert worst([high, low])["hit"] == 6
    with pytest.raises(ValueError):
        worst([])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_delay_picks_worst_hit(order):
    outcomes = [strike(1.2, 1), strike(2.45, 6)]
    cell = judge(case("r0_20f"), [outcomes[index] for index in order])
    assert cell["status"] == "missed"
    assert cell["value"] == pytest.approx(2.45)
    assert cell["text"] == "2.45 ns (hit 6)"


def test_judge_names_every_worst_hit():
    cell = judge(case("r0_20f"), [strike(2.71, 1), strike(2.71, 6)])
    assert cell["status"] == "missed" and cell["text"] == "2.71 ns (hits 1 and 6)"


def test_judge_delay_met_at_limit_and_missed_past_it():
    assert judge(case("r1_50f"), [strike(1.9, 1), strike(2.0, 6)])["status"] == "met"
    assert judge(case("r1_50f"), [strike(1.0, 1), strike(2.01, 6)])["status"] == "missed"
    assert judge(case("r1_50f"), [strike(1.0, 1), strike(1.0, 6)])["text"] == "1 ns"


def test_judge_no_flag_and_early_flag():
    cell = judge(case("r0_20f"), [strike(0.9, 1), strike(20.0, 6, flagged=0, missed=1)])
    assert cell["status"] == "missed" and cell["text"] == "no flag in 20 ns (hit 6)"
    cell = judge(case("r0_20f"), [strike(20.0, 1, flagged=1, missed=1), strike(0.9, 6)])
    assert cell["status"] == "missed" and cell["text"].startswith("flag high before the strike")


def test_judge_ten_femtocoulomb_counts_flagged_hits():
    quiet = [strike(20.0, 1, flagged=0, missed=1), strike(20.0, 6, flagged=0, missed=1)]
    assert judge(case("r1_10f"), quiet) == {"status": "met", "value": 0, "text": "0 of 2 flagged",
                                            "reason": ""}
    loud = [strike(20.0, 1, flagged=0, missed=1), strike(3.1, 6)]
    cell = judge(case("r1_10f"), loud)
    assert cell["status"] == "missed" and cell["text"] == "1 of 2 flagged (hit 6)"


def test_judge_idle_counts_false_flags():
    def idle(count):
        return {"figures": {"false_flags": count}, "error": "", "hit": 0, "where": ""}

    assert judge(case("idle_r0"), [idle(0)])["status"] == "met"
    cell = judge(case("idle_r1"), [idle(2)])
    assert cell["status"] == "missed" and cell["text"] == "2 false flags"


def test_judge_failed_run_is_never_a_figure():
    failed = {"figures": {}, "error": "ngspice: tran simulation(s) aborted", "hit": 6, "where": "hit 6"}
    cell = judge(case("r0_20f"), [strike(1.0, 1), failed])
    assert cell["status"] == "failed" and cell["value"] is None
    assert "aborted" in cell["reason"] and "hit 6" in cell["reason"]
    assert judge(case("r0_20f"), [])["status"] == "failed"


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "run_ngspice", lambda deck, folder, name, timeout: "")
    run = Run(point("sf_1v4_hot"), case("r0_20f"), "n", 1)
    outcome = crossings.simulate(run, tmp_path)
    assert outcome["figures"] == {}
    assert "measurement failed" in outcome["error"] and "strike.raw" in outcome["error"]


# POINTS AND DECKS

def test_every_crossing_point_and_bench_is_run():
    runs = runs_of(POINTS, CASES)
    assert len(runs) == 8 * (3 * 2 * 2 + 2)
    assert len({(run.point.name, run.name) for run in runs}) == len(runs)
    assert {run.point.process for run in runs} == {"ss", "ff", "sf", "fs"}


@pytest.mark.parametrize("name, process, rescap, vdd, temp", [
    ("sf_1v98_cold", "sf", "res_typical__cap_typical", "1.98", "-40"),
    ("fs_1v4_hot", "fs", "res_typical__cap_typical", "1.4", "85"),
    ("ff_rc_high", "ff", "res_high__cap_high", "1.98", "85"),
    ("ss_rc_low", "ss", "res_low__cap_low", "1.4", "-40"),
])
def test_point_header(name, process, rescap, vdd, temp):
    text = point(name).header()
    assert f"parameters_fet_{process}.spice" in text and f"corners/{process}.spice" in text
    assert f"rescap/{rescap}.spice" in text
    assert f".temp {temp}\n" in text and f".param vdd={vdd}\n" in text
    assert ".param MC_MM_SWITCH=0" in text and "gmin=1e-15" in text
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file(), line


def test_header_of_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(FileNotFoundError):
        point("sf_1v4_hot").header()


def test_strike_deck_sets_row_parameters_ahead_of_the_body():
    deck = build_deck(Run(point("fs_1v98_cold"), case("r1_50f"), "p", 6))
    rows = deck.index(".param rng=1 qf=50f pol=1 hit=6\n")
    assert rows < deck.index(".include tb/strike_common.sp")
    assert deck.index(".param vdd=1.98") < rows
    assert deck.startswith("* ringwell strike at fs_1v98_cold\n")


def test_toggle_deck_sets_only_the_range():
    deck = build_deck(Run(point("ff_1v4_hot"), case("idle_r1")))
    assert ".param rng=1\n" in deck and "hit=" not in deck
    assert "tran 10p 1.01u" in deck


# DOCUMENT

def test_replace_results_keeps_notes_above():
    text = "# Corners\n\nNotes.\n\n## Results\n\nold table\n"
    assert replace_results(text, "## Results\n\nnew\n") == "# Corners\n\nNotes.\n\n## Results\n\nnew\n"
    assert replace_results("# Corners\n", "## Results\n\nnew\n") == "# Corners\n\n## Results\n\nnew\n"


# MISMATCH SETS

def test_sample_seeds_follow_signoff_draws():
    assert mc.sample_seeds(0, 3) == [1, 2, 3]
    assert mc.sample_seeds(1, 40)[0] == 10001 and mc.sample_seeds(1, 40)[-1] == 10040
    with pytest.raises(ValueError):
        mc.sample_seeds(-1, 2)


def test_load_locked_sets():
    missed = mc.load_set("mc_missed_20f")
    assert (missed.bench, missed.figure, missed.samples, missed.limit) == ("strike", "delay_ns", 40, 2)
    assert (missed.corner.name, missed.corner.vdd, missed.corner.temp) == ("ss", 1.4, -40)
    assert missed.conditions() == [{"hit": "1", "pol": "0", "qf": "20f", "rng": "0"},
                                   {"hit": "1", "pol": "1", "qf": "20f", "rng": "0"}]
    flags = mc.load_set("mc_false_flags")
    assert (flags.bench, flags.corner.name, flags.corner.vdd, flags.corner.temp) == ("toggle_mc", "ff", 1.98, 85)
    with pytest.raises(ValueError):
        mc.load_set("toggle_quiet")


def test_parse_where():
    assert mc.parse_where("ss hit=1 pol=0 qf=20f rng=0 sample 10001", "ss") == (
        {"hit": "1", "pol": "0", "qf": "20f", "rng": "0"}, 10001)
    for text in ("ff rng=0 sample 10001", "ss rng=0", "ss rng 0 sample 7", "ss rng=0 rng=1 sample 7"):
        with pytest.raises(ValueError):
            mc.parse_where(text, "ss")


def two_samples():
    return mc.MismatchSet(**{**mc.load_set("mc_missed_20f").__dict__, "samples": 2})


def test_read_values_known_answer():
    values = mc.read_values(MC_CASES / "values.csv", two_samples(), [10001, 10002])
    assert len(values) == 4
    struck = (("hit", "1"), ("pol", "1"), ("qf", "20f"), ("rng", "0"))
    assert values[struck, 10001] == 1.0 and values[struck, 10002] == 0.0
    assert sum(values.values()) == 1.0


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "missing"),
    ("twice.csv", "twice"),
    ("garbled.csv", "not a number"),
    ("otherdraw.csv", "not drawn by this seed"),
    ("absent.csv", "no such file"),
])
def test_read_values_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        mc.read_values(MC_CASES / name, two_samples(), [10001, 10002])


def test_find_figures():
    log = "Node voltage\nheadn_drop_v = 0.0745242\nheadp_rise_v = 0.0649676\nvdd = 1.98\n"
    assert mc.find_figures(log, ("headn_drop_v", "headp_rise_v")) == {
        "headn_drop_v": pytest.approx(0.0745242), "headp_rise_v": pytest.approx(0.0649676)}
    with pytest.raises(ValueError):
        mc.find_figures("headn_drop_v = low\n", ("headn_drop_v",))
    with pytest.raises(ValueError):
        mc.find_figures("headn_drop_v = 1\nheadn_drop_v = 2\n", ("headn_drop_v",))


def test_results_section_lists_misses_and_failures():
    sf = point("sf_1v4_hot")
    failed = {"figures": {}, "error": "ngspice: tran simulation(s) aborted", "hit": 1, "where": "hit 1"}
    outcomes = {Run(sf, case("r0_20f"), "n", 1): strike(1.4, 1), Run(sf, case("r0_20f"), "n", 6): strike(1.5, 6),
                Run(sf, case("r0_20f"), "p", 1): failed, Run(sf, case("r0_20f"), "p", 6): strike(4.7, 6)}
    cells = crossings.table([sf], outcomes)
    text = crossings.results_section([sf], cells, "make crossings", "abc1234", 4, 1.0, 3)
    assert "| 1.5 ns | **failed to run** | not run |" in text
    assert "- sf_1v4_hot, 20 fC, range 0, POL p: ngspice: tran simulation(s) aborted (hit 1)" in text
    assert "Missed:\n\n- none" in text


def test_mismatch_results_name_failing_samples_and_failed_sets():
    missed = two_samples()
    samples = [{"conditions": {"hit": "1", "pol": pol, "qf": "20f", "rng": "0"}, "seed": seed, "value": value,
                "failing": value > 2, "extras": {"delay_ns": value}, "folder": ""}
               for pol, seed, value in (("0", 10001, 1.2), ("0", 10002, 1.4), ("1", 10001, 2.6), ("1", 10002, 1.9))]
    results = [{"set": missed, "seed": 1, "samples": samples, "error": "", "minutes": 1.0,
                "netlists": "Schematic of ringwell_inputs"},
               {"set": mc.load_set("mc_false_flags"), "seed": 1, "samples": [], "error": "no values.csv",
                "minutes": 0.5, "netlists": ""}]
    text = mc.results_section(results, "abc1234", "make mc", 3)
    assert "| hit=1 pol=0 qf=20f rng=0 | 10001 to 10002 | 2 | 0 | delay_ns 1.4 |" in text
    assert "| hit=1 pol=1 qf=20f rng=0 | 10001 to 10002 | 2 | 1 | delay_ns 2.6 |" in text
    assert "- mc_missed_20f, hit=1 pol=1 qf=20f rng=0, sample seed 10001: delay_ns = 2.6" in text
    assert "sample seed 10002: delay_ns" not in text
    assert "| mc_false_flags | ff (1.98 V, 85 C) | all | 10001 to 10040 | none | **failed to run** |" in text
    assert "- mc_false_flags: no values.csv" in text


def test_netlists_of_sim_output():
    printed = ("row mc_false_flags, met on the schematic: 0 (at most 0)\n"
               "Not a sign-off. Extracted netlists; runs in build/mc/mc_false_flags/spec\n")
    assert mc.netlists_of(printed) == "Extracted netlists"
    with pytest.raises(ValueError):
        mc.netlists_of("row mc_false_flags, met\n")


def test_collect_of_unfinished_set_fails(tmp_path):
    result = mc.collect(two_samples(), 1, tmp_path, "row mc_missed_20f, failed: 3 of 80 runs gave no value\n", 1.0)
    assert result["samples"] == [] and "no such file" in result["error"]
    assert "3 of 80 runs gave no value" in result["error"]
