"""Detection map and yield of the behavioural model at tt, ss and ff (make map)."""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ringwell import characterise, kit, model

CORNERS = ("tt", "ss", "ff")
RANGES = (0, 1)
POLARITIES = {0: "n", 1: "p"}

CHARGE_FC = (5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60)
DECAY_PS = (20, 50, 100, 200, 500, 1000)
CURVE_DECAY_PS = 100
CURVE_CHARGE_FC = tuple(np.arange(5.0, 60.01, 2.5))
PROMPT = 2e-9

SAMPLES = 1000
SEED = 1

# Yield tests: range, charge, and whether it must flag within 2 ns or stay silent over the window
TESTS = (
    (0, 20, "flag", "flags 20 fC within 2 ns"),
    (1, 50, "flag", "flags 50 fC within 2 ns"),
    (1, 10, "silent", "stays silent at 10 fC"),
)


# BLOCK RUNS

def run_blocks(corner, out, jobs, signoff="signoff"):
    """The model bench at one corner through sign-off; returns {pol: parameters}."""
    folder = Path(out) / corner
    command = [signoff, "sim", "signoff/ringwell.toml", "model", "--corner", corner,
               "--out", str(folder), "-j", str(jobs)]
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    (Path(out) / f"{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {done.returncode}")
    return read_blocks(folder, corner)


def read_blocks(folder, corner):
    parameters = {}
    for pol in POLARITIES:
        found = sorted(Path(folder).glob(f"spec/model/{corner}*pol*{pol}/model_{pol}.json"))
        if len(found) != 1:
            raise RuntimeError(f"{folder}: expected one model_{pol}.json of corner {corner}, "
                               f"found {len(found)}")
        parameters[pol] = json.loads(found[0].read_text())
    return parameters


# MAP OF ONE CORNER

def corner_map(corner, parameters):
    """Every figure of the map at one corner, as plain data."""
    maps, curves, thresholds, yields = [], [], [], []
    for rng in RANGES:
        for pol, name in POLARITIES.items():
            head = characterise.head_for_range(parameters[pol], rng)
            table = []
            for decay in DECAY_PS:
                delays = model.flag_delay(head, np.array(CHARGE_FC) * 1e-15, decay * 1e-12)
                table.append(delays)
            table = np.array(table).T
            maps.append({"corner": corner, "range": rng, "pol": name,
                         "delay_ns": _nanoseconds(table)})

            delays = model.flag_delay(head, np.array(CURVE_CHARGE_FC) * 1e-15,
                                      CURVE_DECAY_PS * 1e-12)
            curves.append({"corner": corner, "range": rng, "pol": name,
                           "decay_ps": CURVE_DECAY_PS, "charge_fc": list(CURVE_CHARGE_FC),
                           "delay_ns": _nanoseconds(delays)})

            sense, keeper = model.mismatch_draw(head.spread, SAMPLES, SEED)
            nominal = float(model.threshold_charge(head, CURVE_DECAY_PS * 1e-12, within=PROMPT))
            spread = model.threshold_charge(head, CURVE_DECAY_PS * 1e-12, within=PROMPT,
                                            sense_scale=sense, keeper_scale=keeper,
                                            tolerance=0.25e-15)
            # A sigma over only the samples that flag would flatter the spread, so it is left out
            # when any sample needs more charge than the search reaches
            beyond = int(np.count_nonzero(~np.isfinite(spread)))
            thresholds.append({
                "corner": corner, "range": rng, "pol": name, "decay_ps": CURVE_DECAY_PS,
                "nominal": _femtocoulombs(nominal),
                "sigma": None if beyond else float(np.std(spread) * 1e15),
                "beyond_search": beyond})

            for test_range, charge, kind, text in TESTS:
                if test_range != rng:
                    continue
                window = PROMPT if kind == "flag" else model.WINDOW
                delays = model.flag_delay(head, charge * 1e-15, CURVE_DECAY_PS * 1e-12, sense,
                                          keeper, window)
                flagged = np.isfinite(delays)
                passing = flagged if kind == "flag" else ~flagged
                yields.append({"corner": corner, "range": rng, "pol": name, "test": text,
                               "passing": int(np.count_nonzero(passing)), "samples": SAMPLES})
    return {"maps": maps, "delay_vs_charge": curves, "threshold_fc": thresholds,
            "yield": yields}


def _nanoseconds(delays):
    delays = np.asarray(delays, float)
    return [[None if not np.isfinite(x) else round(float(x) * 1e9, 4) for x in row]
            for row in delays] if delays.ndim == 2 else \
        [None if not np.isfinite(x) else round(float(x) * 1e9, 4) for x in delays]


def _femtocoulombs(charge):
    return None if not np.isfinite(charge) else round(charge * 1e15, 3)


# RECORD

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=kit.ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "")


def write_markdown(record, parameters, path):
    lines = [
        "# Detection map",
        "",
        "<!-- Generated by `make map` (ringwell/map.py); do not edit by hand. -->",
        "",
        "These are model figures (ringwell/model.py). The model takes its parameters from the",
        "block runs of the drawn core, extracted, at each corner, which `make map` runs through",
        f"`signoff sim signoff/ringwell.toml model --corner C`. Commit {record['commit']}, "
        f"mismatch seed {record['seed']}, {record['samples']} samples.",
        "",
        "A strike is a double exponential with a 10 ps rise. Pol n is a strike on an NMOS drain",
        "in its p-well, pol p on a PMOS drain in its n-well. Each table gives the flag delay in",
        "ns, and a dash where the model does not flag within 20 ns.",
        "",
        "## Parameters",
        "",
        "| Corner | Pol | C well (fF) | tau0 (ns) | tau1 (ns) | Flip charge (fC) | Keeper (uA) "
        "| Output delay (ns) | Sense sigma (ln) | Keeper sigma (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for pol, name in POLARITIES.items():
            head0 = characterise.head_for_range(parameters[corner][pol], 0)
            head1 = characterise.head_for_range(parameters[corner][pol], 1)
            lines.append(
                f"| {corner} | {name} | {head0.well.rest_capacitance * 1e15:.1f} "
                f"| {head0.well.time_constant * 1e9:.2f} | {head1.well.time_constant * 1e9:.3f} "
                f"| {head0.tail.flip_charge * 1e15:.1f} | {head0.tail.keeper_current * 1e6:.3g} "
                f"| {head0.tail.output_delay * 1e9:.3f} | {head0.spread.sense_sigma:.3f} "
                f"| {head0.spread.keeper_sigma * 100:.0f} |")

    lines += ["", "## Yield", "",
              f"{record['samples']} mismatch samples of the sense current and keeper, drawn "
              f"with seed {record['seed']} from the spread of the block runs' own mismatch "
              "samples, at a decay of 100 ps.", "",
              "| Corner | Range | Pol | Test | Passing | Yield |", "|---|---|---|---|---|---|"]
    for entry in record["yield"]:
        lines.append(f"| {entry['corner']} | {entry['range']} | {entry['pol']} | {entry['test']} "
                     f"| {entry['passing']} of {entry['samples']} "
                     f"| {100 * entry['passing'] / entry['samples']:.1f} % |")
    failing = [entry for entry in record["yield"] if entry["passing"] < entry["samples"]]
    lines += ["", f"{len(failing)} of {len(record['yield'])} yield tests have failing samples."
              if failing else "Every yield test passes in every sample."]

    lines += ["", "## Threshold charge", "",
              "Least charge that flags within 2 ns at a decay of 100 ps: nominal, and the sigma "
              "over the mismatch samples. The search stops at 200 fC, and no sigma is given where "
              "some samples need more.", "",
              "| Corner | Range | Pol | Nominal (fC) | Sigma (fC) | Beyond 200 fC |",
              "|---|---|---|---|---|---|"]
    for entry in record["threshold_fc"]:
        nominal = "none below 200" if entry["nominal"] is None else f"{entry['nominal']:.1f}"
        sigma = "-" if entry["sigma"] is None else f"{entry['sigma']:.2f}"
        lines.append(f"| {entry['corner']} | {entry['range']} | {entry['pol']} | {nominal} "
                     f"| {sigma} | {entry['beyond_search']} |")

    lines += ["", "## Flag delay", ""]
    for entry in record["maps"]:
        lines += [f"### {entry['corner']}, range {entry['range']}, pol {entry['pol']}", "",
                  "| Charge (fC) | " + " | ".join(f"{d} ps" for d in record["decay_ps"]) + " |",
                  "|---|" + "---|" * len(record["decay_ps"])]
        for charge, row in zip(record["charge_fc"], entry["delay_ns"]):
            cells = ["-" if x is None else f"{x:.2f}" for x in row]
            lines.append(f"| {charge} | " + " | ".join(cells) + " |")
        lines.append("")
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def write_picture(record, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.6), dpi=100, sharex=True, sharey=True)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    decays = np.array(record["decay_ps"], float)
    charges = np.array(record["charge_fc"], float)
    for entry in record["maps"]:
        axis = axes[entry["range"]][0 if entry["pol"] == "n" else 1]
        table = np.array([[np.inf if x is None else x for x in row] for row in entry["delay_ns"]])
        boundary = [_least_charge(charges, table[:, column] <= PROMPT * 1e9)
                    for column in range(decays.size)]
        axis.plot(decays, boundary, styles[entry["corner"]], marker="o", markersize=3,
                  label=entry["corner"])
        axis.set_title(f"range {entry['range']}, pol {entry['pol']}", fontsize=9)
    for axis in axes.flat:
        axis.set_xscale("log")
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    for axis in axes[1]:
        axis.set_xlabel("decay time (ps)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("least charge flagged in 2 ns (fC)", fontsize=7)
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Model: detection within 2 ns (flagged above each line)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def _least_charge(charges, flagged):
    """Least charge of the grid that flags, interpolation-free; nan where none does."""
    index = np.flatnonzero(flagged)
    return float(charges[index[0]]) if index.size else np.nan


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/map")
    parser.add_argument("--jobs", type=int, default=3, help="processes for the model's sweeps")
    parser.add_argument("--markdown", default="doc/map.md")
    parser.add_argument("--picture", default="doc/map.png")
    parser.add_argument("--reuse", action="store_true",
                        help="read the block runs already in --out instead of running them")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.reuse:
            parameters = {corner: read_blocks(out / corner, corner) for corner in CORNERS}
        else:
            # Each corner's two polarities run side by side, and the corners together
            with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
                runs = pool.map(lambda corner: run_blocks(corner, out, 2), CORNERS)
                parameters = dict(zip(CORNERS, runs))
        with ProcessPoolExecutor(max_workers=min(args.jobs, len(CORNERS))) as pool:
            parts = list(pool.map(corner_map, CORNERS, [parameters[c] for c in CORNERS]))
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"map: {error}", file=sys.stderr)
        return 1

    record = {"command": "make map", "seed": SEED, "samples": SAMPLES, "commit": commit(),
              "corners": {name: {key: kit.CORNERS[name][key] for key in ("process", "vdd",
                                                                         "temp")}
                          for name in CORNERS},
              "charge_fc": list(CHARGE_FC), "decay_ps": list(DECAY_PS)}
    for key in ("maps", "delay_vs_charge", "threshold_fc", "yield"):
        record[key] = [entry for part in parts for entry in part[key]]
    (out / "map.json").write_text(json.dumps(record, indent=1) + "\n")
    write_markdown(record, parameters, args.markdown)
    write_picture(record, args.picture)
    for entry in record["yield"]:
        print(f"{entry['corner']} range {entry['range']} pol {entry['pol']}: {entry['test']}: "
              f"{entry['passing']} of {entry['samples']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
