"""Strike and idle toggle runs where process, supply, temperature and passives cross."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ringwell import kit

OUT = kit.ROOT / "build" / "crossings"
DOC = kit.ROOT / "doc" / "corners.md"
RESULTS_HEADING = "## Results"
MAX_JOBS = 3
HITS = (1, 6)
POLARITIES = {"n": 0, "p": 1}


# POINTS

@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def header(self):
        return (kit.header(self.process, self.res, self.cap) + kit.SPICE_OPTIONS
                + f".temp {self.temp:g}\n.param vdd={self.vdd:g}\n")

    def describe(self):
        passives = "typical" if self.res == "typical" else self.res
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res/cap {passives}"


# The skewed corners have no passive corner of their own, so their resistors and MIM caps stay
# typical. The ss and ff supply crossings keep their locked corner's passives.
POINTS = (
    Point("ss_1v98_cold", "ss", 1.98, -40, "high", "high"),
    Point("ff_1v4_hot", "ff", 1.4, 85, "low", "low"),
    Point("sf_1v4_hot", "sf", 1.4, 85, "typical", "typical"),
    Point("sf_1v98_cold", "sf", 1.98, -40, "typical", "typical"),
    Point("fs_1v4_hot", "fs", 1.4, 85, "typical", "typical"),
    Point("fs_1v98_cold", "fs", 1.98, -40, "typical", "typical"),
    Point("ff_rc_high", "ff", 1.98, 85, "high", "high"),
    Point("ss_rc_low", "ss", 1.4, -40, "low", "low"),
)


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    bench: str
    rng: int
    qf: str
    figure: str
    limit: float
    title: str


CASES = (
    Case("r0_20f", "strike", 0, "20f", "delay_ns", 2, "20 fC, range 0"),
    Case("r1_50f", "strike", 1, "50f", "delay_ns", 2, "50 fC, range 1"),
    Case("r1_10f", "strike", 1, "10f", "flagged", 0, "10 fC, range 1"),
    Case("idle_r0", "toggle", 0, "", "false_flags", 0, "idle, range 0"),
    Case("idle_r1", "toggle", 1, "", "false_flags", 0, "idle, range 1"),
)

# Every name that the measurement must print for a bench
PRINTED = {"strike": ("delay_ns", "flagged", "missed"), "toggle": ("false_flags",)}


@dataclass(frozen=True)
class Run:
    point: Point
    case: Case
    pol: str = ""
    hit: int = 0

    @property
    def name(self):
        if self.case.bench == "toggle":
            return self.case.name
        return f"{self.case.name}_{self.pol}_hit{self.hit}"

    def parameters(self):
        if self.case.bench == "toggle":
            return {"rng": self.case.rng}
        return {"rng": self.case.rng, "qf": self.case.qf, "pol": POLARITIES[self.pol], "hit": self.hit}


def runs_of(points, cases):
    found = []
    for point in points:
        for case in cases:
            if case.bench == "toggle":
                found.append(Run(point, case))
                continue
            for pol in POLARITIES:
                found += [Run(point, case, pol, hit) for hit in HITS]
    return found


# DECKS

def build_deck(run):
    path = kit.ROOT / "tb" / f"{run.case.bench}.sp"
    body = path.read_text().split("\n", 1)[1]
    # The benches define no row parameter, so these lines ahead of the body stand as sign-off's do
    rows = " ".join(f"{name}={value}" for name, value in run.parameters().items())
    return (f"* ringwell {run.case.bench} at {run.point.name}\n" + run.point.header()
            + f".param {rows}\n" + kit.leaf_includes() + body)


# LOG AND FIGURES

_LOG_FAULTS = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|undefined parameter|unable to open|no such command|"
                         r"no such vector|is not a valid .* line, ignored|too (few|many) parameters|"
                         r"^warning from checkvalid|^warning: (upper|lower) limit|ic on non-existent node")
_FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def log_faults(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if _LOG_FAULTS.search(line)]


def parse_figures(text, wanted):
    """The `name = number` lines that the measurement printed, each wanted name exactly once."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _FIGURE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"not a `name = number` line: {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {word!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} was printed")
    return figures


def measure(run, folder):
    environment = dict(os.environ, PYTHONPATH=str(kit.ROOT))
    done = subprocess.run([sys.executable, "-m", "ringwell.measure", run.case.bench, str(folder)],
                          cwd=kit.ROOT, capture_output=True, text=True, env=environment)
    (folder / "measure.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise RuntimeError(f"measurement failed: {reason}")
    return parse_figures(done.stdout, PRINTED[run.case.bench])


def simulate(run, out):
    """Figures of one run, or the reason that it gave none."""
    folder = out / run.point.name / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        log = kit.run_ngspice(build_deck(run), folder, "run", timeout=None)
        faults = log_faults(log)
        if faults:
            raise RuntimeError(f"ngspice: {faults[0]}")
        return {"figures": measure(run, folder), "error": ""}
    except (OSError, RuntimeError, ValueError) as error:
        return {"figures": {}, "error": str(error)}


# JUDGEMENT

def worst(outcomes):
    """The outcome with the largest figure; every figure here is better when smaller."""
    if not outcomes:
        raise ValueError("no outcomes to pick the worst of")
    return max(outcomes, key=lambda outcome: outcome["value"])


def judge(case, outcomes):
    """Verdict and words for one table cell from the runs behind it (each hit or the one idle run)."""
    failed = [outcome for outcome in outcomes if outcome["error"]]
    if not outcomes or failed:
        where = f" ({failed[0]['where']})" if failed and failed[0]["where"] else ""
        reason = failed[0]["error"] if failed else "no run"
        return {"status": "failed", "value": None, "text": "failed to run", "reason": reason + where}

    for outcome in outcomes:
        outcome["value"] = outcome["figures"][case.figure]
    pick = worst(outcomes)
    value, figures = pick["value"], pick["figures"]
    status = "met" if value <= case.limit else "missed"
    hits = [str(outcome["hit"]) for outcome in outcomes if outcome["hit"] and outcome["value"] == value]
    where = ""
    if hits and status == "missed":
        where = f" (hit {hits[0]})" if len(hits) == 1 else f" (hits {' and '.join(hits)})"

    if case.figure == "delay_ns":
        if figures["missed"] and figures["flagged"]:
            text = "flag high before the strike"
        elif figures["missed"]:
            text = f"no flag in {value:.3g} ns"
        else:
            text = f"{value:.3g} ns"
    elif case.figure == "flagged":
        count = sum(int(outcome["value"]) for outcome in outcomes)
        text = f"{count} of {len(outcomes)} flagged"
    else:
        text = f"{int(value)} false flags" if value != 1 else "1 false flag"
    return {"status": status, "value": value, "text": text + where, "reason": ""}


def columns():
    found = []
    for case in CASES:
        if case.bench == "toggle":
            found.append((case, ""))
        else:
            found += [(case, pol) for pol in POLARITIES]
    return found


def column_title(case, pol):
    if not pol:
        return case.title
    return f"{case.title}, POL {pol}"


def table(points, outcomes):
    """Cells keyed by (point, case, pol) from outcomes keyed by run."""
    cells = {}
    for point in points:
        for case, pol in columns():
            chosen = [outcome for run, outcome in outcomes.items()
                      if run.point == point and run.case == case and run.pol == pol]
            if chosen:
                cells[point.name, case.name, pol] = judge(case, chosen)
    return cells


# REPORT

def commit_words():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "tb"], cwd=kit.ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def markdown_table(points, cells):
    titles = [column_title(case, pol) for case, pol in columns()]
    lines = ["| Point | " + " | ".join(titles) + " |", "|---" * (len(titles) + 1) + "|"]
    for point in points:
        words = []
        for case, pol in columns():
            cell = cells.get((point.name, case.name, pol))
            if cell is None:
                words.append("not run")
            elif cell["status"] == "met":
                words.append(cell["text"])
            elif cell["status"] == "missed":
                words.append(f"**{cell['text']}, missed**")
            else:
                words.append("**failed to run**")
        lines.append(f"| {point.name} ({point.describe()}) | " + " | ".join(words) + " |")
    return "\n".join(lines) + "\n"


def results_section(points, cells, command, commit, count, minutes, jobs):
    missed = [(key, cell) for key, cell in cells.items() if cell["status"] == "missed"]
    failed = [(key, cell) for key, cell in cells.items() if cell["status"] == "failed"]
    lines = [
        RESULTS_HEADING,
        "",
        f"`{command}` on commit {commit}, on the schematic netlists of spice/. It made {count} runs, "
        f"at most {jobs} at a time, in {minutes:.1f} minutes of wall time. Delays are the worst of hits "
        f"{' and '.join(map(str, HITS))}, and the 10 fC columns count the hits that flagged.",
        "",
        markdown_table(points, cells),
    ]
    lines.append("Missed:\n")
    lines += [f"- {_label(key)}: {cell['text']}" for key, cell in missed] or ["- none"]
    lines.append("\nFailed to run:\n")
    lines += [f"- {_label(key)}: {cell['reason']}" for key, cell in failed] or ["- none"]
    return "\n".join(lines) + "\n"


def _label(key):
    point, case_name, pol = key
    case = next(case for case in CASES if case.name == case_name)
    return f"{point}, {column_title(case, pol)}"


def replace_results(text, section):
    """The document with everything from the results heading onwards replaced by section."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.rstrip() == RESULTS_HEADING:
            return "".join(lines[:index]) + section
    return text.rstrip("\n") + "\n\n" + section


def write_results(out, outcomes):
    with open(out / "results.csv", "w", newline="") as stream:
        table_writer = csv.writer(stream)
        table_writer.writerow(["point", "process", "vdd", "temp", "res", "cap", "case", "pol", "hit",
                               "delay_ns", "flagged", "missed", "false_flags", "error", "folder"])
        for run, outcome in outcomes.items():
            point, figures = run.point, outcome["figures"]
            table_writer.writerow([
                point.name, point.process, point.vdd, point.temp, point.res, point.cap, run.case.name,
                run.pol, run.hit or "",
                *(cell_text(figures.get(name)) for name in ("delay_ns", "flagged", "missed", "false_flags")),
                outcome["error"], f"{point.name}/{run.name}"])


def cell_text(value):
    return "" if value is None else f"{value:.6g}"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, choices=range(1, MAX_JOBS + 1), default=MAX_JOBS)
    parser.add_argument("--points", nargs="+", choices=[point.name for point in POINTS])
    parser.add_argument("--cases", nargs="+", choices=[case.name for case in CASES])
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    points = [point for point in POINTS if not args.points or point.name in args.points]
    cases = [case for case in CASES if not args.cases or case.name in args.cases]
    whole = len(points) == len(POINTS) and len(cases) == len(CASES)
    commit = commit_words()
    args.out.mkdir(parents=True, exist_ok=True)

    # Toggle runs first, since they are the longest
    runs = sorted(runs_of(points, cases), key=lambda run: run.case.bench != "toggle")
    start = time.monotonic()
    outcomes = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, run, args.out): run for run in runs}
        for future in as_completed(futures):
            run, outcome = futures[future], future.result()
            outcome["hit"], outcome["where"] = run.hit, f"hit {run.hit}" if run.hit else ""
            outcomes[run] = outcome
            state = outcome["error"] or " ".join(f"{name}={value:g}"
                                                 for name, value in outcome["figures"].items())
            print(f"{len(outcomes)}/{len(runs)} {run.point.name} {run.name}: {state}", flush=True)
    minutes = (time.monotonic() - start) / 60
    outcomes = {run: outcomes[run] for run in runs}

    # TABLE AND DOCUMENT
    cells = table(points, outcomes)
    write_results(args.out, outcomes)
    command = "make crossings" if whole else "python3 -m ringwell.crossings " + " ".join(argv or sys.argv[1:])
    section = results_section(points, cells, command, commit, len(runs), minutes, args.jobs)
    (args.out / "table.md").write_text(section)
    (args.out / "run.txt").write_text(f"command = {command}\ncommit = {commit}\nruns = {len(runs)}\n"
                                      f"jobs = {args.jobs}\nminutes = {minutes:.1f}\n")
    print()
    print(markdown_table(points, cells))
    if whole:
        text = args.doc.read_text() if args.doc.exists() else ""
        args.doc.write_text(replace_results(text, section))
        print(f"results written to {args.doc}")
    else:
        print(f"a partial run, so {args.doc} is left as it was")

    missed = sum(cell["status"] == "missed" for cell in cells.values())
    failed = sum(cell["status"] == "failed" for cell in cells.values())
    print(f"crossings: {len(cells)} figures, {missed} missed, {failed} failed to run, "
          f"{minutes:.1f} minutes")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
