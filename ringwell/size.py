import csv
import math

import numpy as np

from ringwell import kit, wells

TABLES = kit.ROOT / "build" / "tables"
OUT = kit.ROOT / "build" / "size"

# TARGETS
TAU0_TARGET = 8e-9
TAU0_RANGE = (3e-9, 20e-9)
TIE_BOUNDS_UM = (0.5, 48.0)
TIE_WIDTH_UM = wells.TIE_WIDTH_UM
TIE_MODEL = {"PB": "nfet_01v8", "NB": "pfet_01v8"}
TIE2_WIDTH_UM = {"PB": 0.42, "NB": 1.0}
RANGE1_QUIET_V = 0.15  # 10 fC peak allowed in range 1
THRESHOLD_V = 0.3

STRIKE = 20e-15
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12
WINDOW = 1.2e-9
TIME_STEP = 1e-12
HEADS = 6
FINGERS = 2
HEAD_SWING = 0.3
TAIL_FIXED = 7e-15
KEEPER_RATIO = 15
SENSE_WIDTHS_UM = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0)
REPORT_WIDTH_UM = 4.0
N_SENSE_LIMIT_UM = 6.0  # a reset couples into every PB through six Cgd

CANDIDATES = [
    ("PB", "nfet_01v8", "gate"),
    ("PB", "nfet_01v8_lvt", "gate"),
    ("PB", "nfet_01v8_lvt", "body"),
    ("NB", "pfet_01v8_lvt", "gate"),
    ("NB", "pfet_01v8_lvt", "body"),
]


def read_table(name):
    path = TABLES / name
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run python3 -m ringwell.tables first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# TIE RESISTANCE
def tie_resistance(rows, corner, model, width, length):
    points = sorted((float(r["l_um"]), float(r["r_10mv_ohm"])) for r in rows
                    if r["corner"] == corner and r["device"] == model
                    and math.isclose(float(r["w_um"]), width))
    count, segment = wells.tie_segments(length)
    lengths, resistances = zip(*points)
    if not lengths[0] <= segment <= lengths[-1]:
        raise ValueError(f"{model} {width}/{segment:.3g} is outside the tie table")
    return count * float(np.interp(segment, lengths, resistances))


def tau0(rows, well, corner, length, **options):
    capacitance = wells.well_capacitance(well, corner, tie_length_um=length, **options)["total"]
    return tie_resistance(rows, corner, TIE_MODEL[well], TIE_WIDTH_UM, length) * capacitance


def drawn_tau1(rows, well, corner):
    """tau1 of the drawn head: MT1 from the tie table in parallel with MT0, on the drawn well."""
    model, width, length = wells.drawn_device(well, "XMT1")
    r1 = tie_resistance(rows, corner, model, width, length)
    r0 = wells.tie_resistance(well, corner)
    return r1 * r0 / (r1 + r0) * wells.well_capacitance(well, corner)["total"]


def solve_tie(rows, well):
    low, high = TIE_BOUNDS_UM
    for _ in range(14):
        middle = (low + high) / 2
        if tau0(rows, well, "tt", middle) < TAU0_TARGET:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 1)


def choose_tau1(sweep):
    """Longest 50 fC dwell above threshold among the swept tau1 that keep 10 fC quiet."""
    best = None
    for tau in sorted({float(r["tau1_ns"]) for r in sweep}):
        cases = [r for r in sweep if float(r["tau1_ns"]) == tau]
        quiet = max(float(r["peak_v"]) for r in cases if float(r["q_fc"]) == 10)
        dwell = min(float(r["above_0p3v_ns"]) for r in cases if float(r["q_fc"]) == 50)
        if quiet <= RANGE1_QUIET_V and (best is None or dwell > best[1]):
            best = (tau * 1e-9, dwell, quiet)
    return best


def solve_tie2(rows, well, tau1):
    """MT1 for tau1 at ss on the drawn well, and the tau1 it gives, which is longer at 0.15 um."""
    capacitance = wells.well_capacitance(well, "ss")["total"]
    target = tau1 / capacitance
    width = TIE2_WIDTH_UM[well]
    points = sorted((float(r["l_um"]), float(r["r_10mv_ohm"])) for r in rows
                    if r["corner"] == "ss" and r["device"] == TIE_MODEL[well]
                    and math.isclose(float(r["w_um"]), width))
    lengths, resistances = zip(*points)
    length = max(0.15, round(float(np.interp(target, resistances, lengths)), 2))
    return width, length, float(np.interp(length, lengths, resistances)) * capacitance


# SENSE CHARGE
def current_density(rows, device, drive):
    points = sorted((float(r["vgs_v"]), float(r["id_a_per_um"])) for r in rows
                    if r["corner"] == "ss" and r["device"] == device and r["drive"] == drive)
    volts = np.array([v for v, _ in points])
    logs = np.log(np.maximum([i for _, i in points], 1e-30))
    slope = (logs[1] - logs[0]) / (volts[1] - volts[0])

    def density(v):
        v = np.asarray(v, dtype=float)
        inside = np.interp(v, volts, logs)
        below = logs[0] + slope * (v - volts[0])
        return np.exp(np.where(v < volts[0], below, inside))

    return density


def excursion_waveform(peak, tau):
    time = np.arange(0.0, WINDOW + TIME_STEP / 2, TIME_STEP)
    collected = 1 - (STRIKE_FALL * np.exp(-time / STRIKE_FALL)
                     - STRIKE_RISE * np.exp(-time / STRIKE_RISE)) / (STRIKE_FALL - STRIKE_RISE)
    return time, peak * collected * np.exp(-time / tau)


def sense_charge_per_um(density, peak, tau):
    time, voltage = excursion_waveform(peak, tau)
    return float(np.trapezoid(density(voltage), time))


def head_capacitance_per_um(rows, device):
    for r in rows:
        if r["corner"] == "ss" and r["device"] == device and int(r["fingers"]) == FINGERS:
            return float(r["c_drain_f_per_um"])
    raise KeyError(device)


def off_current_per_um(rows, device):
    for r in rows:
        if r["corner"] == "ss" and r["device"] == device:
            return float(r["ioff_a_per_um"])
    raise KeyError(device)


def evaluate(candidate, width, tie_length, tables):
    well, device, drive = candidate
    body_tied = drive == "body"
    parts = wells.well_capacitance(well, "ss", sense_width_um=width, body_tied=body_tied,
                                   sense_model=device, tie_length_um=tie_length)
    capacitance = parts["total"]
    peak = min(STRIKE / capacitance, wells.FORWARD_CLAMP_V)
    tau = tie_resistance(tables["tie"], "ss", TIE_MODEL[well], TIE_WIDTH_UM, tie_length) * capacitance
    density = current_density(tables["sense"], device, drive)
    delivered = sense_charge_per_um(density, peak, tau)
    drain = head_capacitance_per_um(tables["head"], device)
    needed = (HEADS * drain * width + TAIL_FIXED) * HEAD_SWING \
        + KEEPER_RATIO * off_current_per_um(tables["off"], device) * width * WINDOW
    return {"well": well, "device": device, "drive": drive, "width": width,
            "c_well": capacitance, "peak": peak, "tau0": tau,
            "density": float(density(peak)), "delivered_per_um": delivered,
            "needed_per_um": HEADS * drain * HEAD_SWING,
            "delivered": delivered * width, "needed": needed}


def best_width(candidate, tie_length, tables):
    limit = N_SENSE_LIMIT_UM if candidate[0] == "PB" else max(SENSE_WIDTHS_UM)
    results = [evaluate(candidate, w, tie_length, tables) for w in SENSE_WIDTHS_UM if w <= limit]
    passing = [r for r in results if r["delivered"] >= r["needed"]]
    if passing:
        return passing[0], True
    return max(results, key=lambda r: r["delivered"] / r["needed"]), False


# REPORT
def main():
    tables = {"tie": read_table("tie_resistance.csv"), "sense": read_table("sense_current.csv"),
              "head": read_table("head_capacitance.csv"), "off": read_table("off_current.csv"),
              "range1": read_table("range1_sweep.csv")}
    lines = []

    corners = ("tt", "ss", "ff")
    lines += ["RANGE 0 TIES", f"target tau0 {TAU0_TARGET * 1e9:g} ns at tt, "
              f"{TAU0_RANGE[0] * 1e9:g} to {TAU0_RANGE[1] * 1e9:g} ns at every corner",
              "MT0 as drawn, on the drawn well",
              f"{'well':4} {'device':14} {'w_um':>5} {'l_um':>6} "
              + " ".join(f"{'r0_' + c + '_kohm':>11}" for c in corners) + " "
              + " ".join(f"{'tau_' + c + '_ns':>9}" for c in corners) + "  status"]
    for well in ("PB", "NB"):
        model, width, length = wells.drawn_device(well, "XMT0")
        taus = {c: wells.tau0(well, c) for c in corners}
        inside = all(TAU0_RANGE[0] <= t <= TAU0_RANGE[1] for t in taus.values())
        lines.append(f"{well:4} {model:14} {width:5.2f} {length:6.2f} "
                     + " ".join(f"{wells.tie_resistance(well, c) / 1e3:11.1f}" for c in corners)
                     + " " + " ".join(f"{taus[c] * 1e9:9.2f}" for c in corners)
                     + ("  ok" if inside else "  outside"))

    lines += ["thin ties for the target, with the candidate heads of the sense study",
              f"{'well':4} {'device':10} {'w_um':>5} {'l_um':>6} {'segments':>8} "
              f"{'tau_tt_ns':>9} {'tau_ss_ns':>9} {'tau_ff_ns':>9}  status"]
    ties = {}
    for well in ("PB", "NB"):
        length = solve_tie(tables["tie"], well)
        ties[well] = length
        taus = {c: tau0(tables["tie"], well, c, length) for c in corners}
        inside = all(TAU0_RANGE[0] <= t <= TAU0_RANGE[1] for t in taus.values())
        count, _ = wells.tie_segments(length)
        lines.append(f"{well:4} {TIE_MODEL[well]:10} {TIE_WIDTH_UM:5.2f} {length:6.1f} {count:8d} "
                     + " ".join(f"{taus[c] * 1e9:9.2f}" for c in corners)
                     + ("  ok" if inside else "  outside"))

    lines += ["", "RANGE 1 TIES"]
    chosen = choose_tau1(tables["range1"])
    if chosen is None:
        lines.append(f"no swept tau1 keeps the 10 fC peak under {RANGE1_QUIET_V} V")
    else:
        tau1, dwell, quiet = chosen
        lines.append(f"tau1 {tau1 * 1e9:g} ns: worst 10 fC peak {quiet:.3f} V, "
                     f"shortest 50 fC time above {THRESHOLD_V} V {dwell:.2f} ns")
        for well in ("PB", "NB"):
            width, length, reached = solve_tie2(tables["tie"], well, tau1)
            lines.append(f"{well:4} {TIE_MODEL[well]:10} w={width:g} l={length:g} for tau1 at ss, "
                         f"giving {reached * 1e9:.2f} ns")
    lines.append("MT1 as drawn, in parallel with MT0 on the drawn well")
    for well in ("PB", "NB"):
        model, width, length = wells.drawn_device(well, "XMT1")
        lines.append(f"{well:4} {model:10} w={width:g} l={length:g} tau1 "
                     + " ".join(f"{c} {drawn_tau1(tables['tie'], well, c) * 1e9:.2f} ns"
                                for c in corners))

    lines += ["", "SENSE WIDTHS",
              f"20 fC strike at ss, charge into HEAD within {WINDOW * 1e9:g} ns, "
              f"{HEADS} drains of {FINGERS} fingers on HEAD, {HEAD_SWING} V swing, "
              f"{TAIL_FIXED * 1e15:g} fF tail",
              f"{'well':4} {'device':14} {'drive':5} {'w_um':>5} {'c_well_ff':>9} {'peak_v':>6} "
              f"{'tau0_ns':>7} {'a_per_um':>9} {'q_fc_per_um':>11} {'need_fc_per_um':>14} "
              f"{'q_fc':>9} {'need_fc':>7}  result"]
    for candidate in CANDIDATES:
        shown = evaluate(candidate, REPORT_WIDTH_UM, ties[candidate[0]], tables)
        chosen_width, passed = best_width(candidate, ties[candidate[0]], tables)
        for result, label in ((shown, "reference"),
                              (chosen_width, "meets budget" if passed else "best ratio, short")):
            lines.append(
                f"{result['well']:4} {result['device']:14} {result['drive']:5} "
                f"{result['width']:5.1f} {result['c_well'] * 1e15:9.2f} {result['peak']:6.3f} "
                f"{result['tau0'] * 1e9:7.2f} {result['density']:9.3g} "
                f"{result['delivered_per_um'] * 1e15:11.3g} {result['needed_per_um'] * 1e15:14.3g} "
                f"{result['delivered'] * 1e15:9.3g} {result['needed'] * 1e15:7.3g}  {label}")

    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "proposed.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
