"""Mismatch sets of the specification, drawn by signoff with named seeds, outside sign-off."""

import argparse
import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ringwell import kit
from ringwell.crossings import MAX_JOBS, RESULTS_HEADING, Point, cell_text, commit_words, replace_results

CONFIG = "signoff/ringwell.toml"
LIMITS = kit.ROOT / "signoff" / "ringwell.limits.toml"
OUT = kit.ROOT / "build" / "mc"
DOC = kit.ROOT / "doc" / "mc.md"
SETS = ("mc_missed_20f", "mc_false_flags")

# Analog figures printed beside each sample's count, to show the margin where no sample fails
EXTRAS = {"strike": ("post.log", ("delay_ns", "well_peak_v")),
          "toggle_mc": ("run.log", ("headn_drop_v", "headp_rise_v"))}


# SETS

@dataclass(frozen=True)
class MismatchSet:
    name: str
    bench: str
    figure: str
    limit: float
    samples: int
    corner: Point
    at: dict

    def conditions(self):
        """Every combination of the row's conditions, as {name: text} in signoff's order."""
        names = sorted(self.at)
        lists = [value if isinstance(value, list) else [value] for value in (self.at[name] for name in names)]
        return [dict(zip(names, map(str, values))) for values in itertools.product(*lists)]


def load_set(name, limits=LIMITS):
    spec = tomllib.loads(Path(limits).read_text())
    rows = [row for row in spec.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{limits} holds {len(rows)} rows named {name}")
    row = rows[0]
    if "max" not in row or "min" in row:
        raise ValueError(f"row {name} is not judged by a lone max")
    if not row.get("samples", 0) >= 2 or len(row.get("corners", [])) != 1:
        raise ValueError(f"row {name} needs samples and exactly one corner")
    bench, _, figure = row["figure"].partition(".")
    corners = [entry for entry in spec.get("corner", []) if entry.get("name") == row["corners"][0]]
    if len(corners) != 1:
        raise ValueError(f"{limits} holds no single corner {row['corners'][0]}")
    entry = corners[0]
    corner = Point(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("res", "typ"), entry.get("cap", "typ"))
    return MismatchSet(name, bench, figure, float(row["max"]), int(row["samples"]), corner,
                       dict(row.get("at", {})))


def sample_seeds(seed, samples):
    """The .option seed of each sample that `signoff sim --seed` draws."""
    if seed < 0:
        raise ValueError(f"the draw seed must be 0 or more, not {seed}")
    return [seed % 100_000 * 10_000 + sample + 1 for sample in range(samples)]


# SIGNOFF OUTPUT

_WHERE_WORD = re.compile(r"^(\w+)=(\S+)$")


def parse_where(text, corner):
    """({name: text}, seed) from signoff's label of a sample, such as 'ss pol=0 rng=0 sample 10001'."""
    words = text.split()
    if len(words) < 3 or words[0] != corner or words[-2] != "sample" or not words[-1].isdigit():
        raise ValueError(f"not a sample at {corner}: {text!r}")
    conditions = {}
    for word in words[1:-2]:
        match = _WHERE_WORD.match(word)
        if not match or match[1] in conditions:
            raise ValueError(f"not a condition in {text!r}: {word!r}")
        conditions[match[1]] = match[2]
    return conditions, int(words[-1])


def read_values(path, mismatch_set, seeds):
    """{(conditions, seed): value} of the set's row, which must hold every sample exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no columns row, where and value")
        for line in reader:
            if line["row"] != mismatch_set.name:
                continue
            conditions, seed = parse_where(line["where"], mismatch_set.corner.name)
            key = (tuple(sorted(conditions.items())), seed)
            if key in values:
                raise ValueError(f"{path}: {line['where']} appears twice")
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: {line['where']}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['where']} is not finite")
            values[key] = value

    wanted = {(tuple(sorted(conditions.items())), seed)
              for conditions in mismatch_set.conditions() for seed in seeds}
    if not values:
        raise ValueError(f"{path}: no value of row {mismatch_set.name}")
    if set(values) != wanted:
        missing, extra = len(wanted - set(values)), len(set(values) - wanted)
        raise ValueError(f"{path}: row {mismatch_set.name} has {missing} samples missing and {extra} "
                         f"not drawn by this seed")
    return values


def find_figures(text, names):
    """Each named `name = number` line of a log; a name printed twice or not as a number fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not a number: {match[2]!r}") from None
    return found


def folder_of(out, mismatch_set, where):
    return Path(out) / "spec" / mismatch_set.bench / re.sub(r"[^\w.+-]", "_", where)


def label(mismatch_set, conditions, seed):
    words = " ".join(f"{name}={value}" for name, value in conditions)
    return f"{mismatch_set.corner.name} {words} sample {seed}"


# RUN ONE SET

def run_set(mismatch_set, seed, jobs, out, signoff="signoff"):
    folder = Path(out) / mismatch_set.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [signoff, "sim", CONFIG, mismatch_set.bench, "--corner", mismatch_set.corner.name,
               "--samples", str(mismatch_set.samples), "--seed", str(seed), "--out", str(folder),
               "-j", str(jobs)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    (folder / "sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return collect(mismatch_set, seed, Path(out), done.stdout + done.stderr, minutes)


def collect(mismatch_set, seed, out, printed, minutes):
    """Every sample of a finished set, from signoff's values.csv and each run's log."""
    folder = out / mismatch_set.name
    result = {"set": mismatch_set, "seed": seed, "samples": [], "error": "", "minutes": minutes,
              "netlists": ""}

    # signoff sim also runs the bench's rows without samples, and exits non-zero for any of them
    # that is unmet, so the set's own values decide.
    try:
        values = read_values(folder / "spec" / "values.csv", mismatch_set, sample_seeds(seed, mismatch_set.samples))
        result["netlists"] = netlists_of(printed)
    except ValueError as error:
        said = [line for line in printed.splitlines() if line.startswith(f"row {mismatch_set.name},")]
        reason = said[0] if said else (printed.strip().splitlines() or ["signoff sim printed nothing"])[-1]
        result["error"] = f"{error}; {reason}"
        return result

    log_name, names = EXTRAS.get(mismatch_set.bench, ("", ()))
    for (conditions, sample_seed), value in sorted(values.items()):
        where = label(mismatch_set, conditions, sample_seed)
        run_folder = folder_of(folder, mismatch_set, where)
        extras = {}
        if names and (run_folder / log_name).is_file():
            try:
                extras = find_figures((run_folder / log_name).read_text(), names)
            except ValueError as error:
                result["samples"], result["error"] = [], f"{run_folder / log_name}: {error}"
                return result
        result["samples"].append({"conditions": dict(conditions), "seed": sample_seed, "value": value,
                                  "failing": value > mismatch_set.limit, "extras": extras,
                                  "folder": run_folder.relative_to(out)})
    return result


def netlists_of(printed):
    """Which netlists signoff sim ran, from its closing line."""
    for line in printed.splitlines():
        match = re.match(r"^Not a sign-off\. (.+); runs in ", line)
        if match:
            return match[1]
    raise ValueError("signoff sim did not say which netlists it ran")


def write_csv(path, result):
    mismatch_set, corner = result["set"], result["set"].corner
    names = sorted(mismatch_set.at)
    extras = EXTRAS.get(mismatch_set.bench, ("", ()))[1]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["set", "draw_seed", "sample_seed", "corner", "process", "vdd", "temp", "res", "cap",
                         *names, "figure", "value", "max", "status", *extras, "folder"])
        for sample in result["samples"]:
            writer.writerow([mismatch_set.name, result["seed"], sample["seed"], corner.name, corner.process,
                             corner.vdd, corner.temp, corner.res, corner.cap,
                             *(sample["conditions"][name] for name in names), mismatch_set.figure,
                             f"{sample['value']:g}", f"{mismatch_set.limit:g}",
                             "fails" if sample["failing"] else "holds",
                             *(cell_text(sample["extras"].get(name)) for name in extras), sample["folder"]])


# REPORT

def spread(samples, name):
    numbers = [sample["extras"][name] for sample in samples if name in sample["extras"]]
    if len(numbers) != len(samples):
        return "not printed"
    return f"{min(numbers):.3g} to {max(numbers):.3g}"


def results_section(results, commit, command, jobs):
    lines = [RESULTS_HEADING, ""]
    seeds = sorted({result["seed"] for result in results})
    total = sum(result["minutes"] for result in results)
    lines.append(f"`{command}` on commit {commit}, with draw seed "
                 f"{', '.join(map(str, seeds))} and at most {jobs} simulations at a time. It took "
                 f"{total:.1f} minutes of wall time.")
    lines += ["", "| Set | Corner | Conditions | Sample seeds | Samples | Failing | Worst figure | Margin figures |",
              "|---|---|---|---|---|---|---|---|"]
    failing_lines, failed_sets = [], []
    for result in results:
        mismatch_set = result["set"]
        corner = mismatch_set.corner
        where = f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"
        seeds_text = "{0} to {1}".format(*sample_seeds(result["seed"], mismatch_set.samples)[::mismatch_set.samples - 1])
        if result["error"]:
            lines.append(f"| {mismatch_set.name} | {where} | all | {seeds_text} | none | **failed to run** | | |")
            failed_sets.append(f"- {mismatch_set.name}: {result['error']}")
            continue
        for conditions in mismatch_set.conditions():
            chosen = [sample for sample in result["samples"] if sample["conditions"] == conditions]
            failing = [sample for sample in chosen if sample["failing"]]
            worst_figure = max((sample["value"] for sample in chosen), default=float("nan"))
            margins = ", ".join(f"{name} {spread(chosen, name)}"
                                for name in EXTRAS.get(mismatch_set.bench, ("", ()))[1])
            words = " ".join(f"{name}={value}" for name, value in conditions.items())
            lines.append(f"| {mismatch_set.name} | {where} | {words} | {seeds_text} | {len(chosen)} | "
                         f"{len(failing)} | {mismatch_set.figure} {worst_figure:g} | {margins} |")
            failing_lines += [f"- {mismatch_set.name}, {words}, sample seed {sample['seed']}: "
                              f"{mismatch_set.figure} = {sample['value']:g}" for sample in failing]
    lines += ["", "Netlists, as signoff sim named them:", ""]
    lines += [f"- {result['set'].name}: {result['netlists'] or 'not named'}" for result in results]
    lines += ["", "Failing samples:", ""] + (failing_lines or ["- none"])
    lines += ["", "Sets that failed to run:", ""] + (failed_sets or ["- none"])
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="signoff's draw seed")
    parser.add_argument("--sets", nargs="+", choices=SETS, default=list(SETS))
    parser.add_argument("--jobs", type=int, choices=range(1, MAX_JOBS + 1), default=MAX_JOBS)
    parser.add_argument("--samples", type=int, help="another number of samples than the row's, for a trial")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    if args.samples is not None and args.samples < 2:
        parser.error("--samples takes 2 or more")

    commit = commit_words()
    args.out.mkdir(parents=True, exist_ok=True)
    results = []
    for name in args.sets:
        mismatch_set = load_set(name)
        if args.samples:
            mismatch_set = MismatchSet(**{**mismatch_set.__dict__, "samples": args.samples})
        print(f"{name}: {mismatch_set.samples} samples at {mismatch_set.corner.name}, draw seed {args.seed}",
              flush=True)
        result = run_set(mismatch_set, args.seed, args.jobs, args.out, args.signoff)
        results.append(result)
        if result["error"]:
            print(f"{name}: failed to run: {result['error']}")
            continue
        write_csv(args.out / f"{name}.csv", result)
        failing = [sample for sample in result["samples"] if sample["failing"]]
        print(f"{name}: {len(failing)} of {len(result['samples'])} samples fail, "
              f"{result['minutes']:.1f} minutes, {args.out / (name + '.csv')}")
        for sample in failing:
            print(f"  {label(mismatch_set, sample['conditions'].items(), sample['seed'])}: "
                  f"{mismatch_set.figure} = {sample['value']:g}")

    whole = set(args.sets) == set(SETS) and not args.samples
    if whole:
        command = "make mc" + (f" MC_SEED={args.seed}" if args.seed != 1 else "")
    else:
        command = "python3 -m ringwell.mc " + " ".join(sys.argv[1:] if argv is None else argv)
    section = results_section(results, commit, command, args.jobs)
    (args.out / "table.md").write_text(section)
    if whole:
        text = args.doc.read_text() if args.doc.exists() else ""
        args.doc.write_text(replace_results(text, section))
        print(f"results written to {args.doc}")
    else:
        print(f"a partial run, so {args.doc} is left as it was")

    failed = any(result["error"] for result in results)
    failing = any(sample["failing"] for result in results for sample in result["samples"])
    return 1 if failed or failing else 0


if __name__ == "__main__":
    sys.exit(main())
