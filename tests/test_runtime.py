import time

import pytest

from ringwell import runtime


def make_run(folder, logs):
    for relative in logs:
        log = folder / relative
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("log\n")
        log.with_name(log.name + ".cmd").write_text("cd here && tool\n")


def fake_times(spans):
    def times(paths):
        return {str(path): spans[str(path)] for path in paths}
    return times


def test_sums_each_log_by_group(tmp_path):
    make_run(tmp_path, ["spec/strike/tt_a/run.log", "spec/strike/tt_a/post.log",
                        "spec/toggle/ff_b/run.log", "drc/klayout.log"])
    spans = {str(tmp_path / "spec/strike/tt_a/run.log"): (100.0, 160.0),
             str(tmp_path / "spec/strike/tt_a/post.log"): (160.0, 166.0),
             str(tmp_path / "spec/toggle/ff_b/run.log"): (10.0, 250.0),
             str(tmp_path / "drc/klayout.log"): (0.5, 30.5)}
    table, total = runtime.summary([tmp_path], fake_times(spans))
    groups = table[tmp_path.name]
    assert groups["spec/strike"] == pytest.approx(66 / 60)
    assert groups["spec/toggle"] == pytest.approx(4.0)
    assert groups["drc"] == pytest.approx(0.5)
    assert total == pytest.approx(66 / 60 + 4.0 + 0.5)


def test_two_runs_add(tmp_path):
    first, second = tmp_path / "ringwell", tmp_path / "ringwell_core"
    make_run(first, ["spec/strike/x/run.log"])
    make_run(second, ["lvs/netgen.log"])
    spans = {str(first / "spec/strike/x/run.log"): (1.0, 121.0),
             str(second / "lvs/netgen.log"): (5.0, 35.0)}
    _, total = runtime.summary([second, first], fake_times(spans))
    assert total == pytest.approx(2.5)


def test_real_log_times(tmp_path):
    log = tmp_path / "spec" / "bench" / "run.log"
    make_run(tmp_path, ["spec/bench/run.log"])
    time.sleep(0.3)
    with log.open("a") as stream:
        stream.write("more\n")
    seconds = runtime.durations(tmp_path)[log]
    assert 0.2 < seconds < 10


def test_no_logs_fails(tmp_path):
    with pytest.raises(runtime.TimesError, match="no tool logs"):
        runtime.summary([tmp_path])


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "run.log.cmd").write_text("cd . && ngspice\n")
    with pytest.raises(runtime.TimesError, match="never wrote a log"):
        runtime.durations(tmp_path)


def test_unknown_creation_time_fails(tmp_path):
    make_run(tmp_path, ["spec/x/run.log"])
    spans = {str(tmp_path / "spec/x/run.log"): (-1.0, 50.0)}
    with pytest.raises(runtime.TimesError, match="no creation time"):
        runtime.durations(tmp_path, fake_times(spans))


def test_written_before_created_fails(tmp_path):
    make_run(tmp_path, ["spec/x/run.log"])
    spans = {str(tmp_path / "spec/x/run.log"): (80.0, 20.0)}
    with pytest.raises(runtime.TimesError, match="before it was created"):
        runtime.durations(tmp_path, fake_times(spans))


def test_main_prints_total_and_fails_on_empty(tmp_path, capsys):
    make_run(tmp_path / "run", ["spec/bench/run.log"])
    assert runtime.main([str(tmp_path / "run")]) == 0
    assert "run time of the sign-off runs = " in capsys.readouterr().out
    (tmp_path / "empty").mkdir()
    assert runtime.main([str(tmp_path / "empty")]) == 1
