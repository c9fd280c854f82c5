"""Block runs that give the behavioural model its parameters at one corner."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from ringwell import kit, measure, model, strike
from ringwell.rawfile import read_raw

# Struck drain swept this far past the far rail, into its junction with the well (V)
DRAIN_OVER = 1.2

# Excursion grid of the well and sense runs (V, away from the well's rail)
EXCURSION_STEP = 0.02
EXCURSION_TOP = 0.9

# Tail runs: current steps on HEAD
TAIL_STEPS = 7
TAIL_WINDOW = 40e-9

# The sense ramp lasts about as long as a strike's excursion. A ramp of 40 ns read 20 % low at
# ff against a strike, most likely as the gates leaked back toward their bias. The ramp's
# displacement current through the sense device's overlap is taken off as the step at its start.
SENSE_RAMP = 2e-9
SENSE_OFFSET_AT = 0.03

# HEAD ramp of the trip run: slow next to the latch, fast next to the p tail's coupled-gate leak
TRIP_RAMP = 100e-9
TRIP_SPAN = 0.7
# Keeper staircase: levels, step and dwell; the keeper's mirror settles within a nanosecond
KEEPER_LEVELS = 18
KEEPER_STEP = 0.04
KEEPER_DWELL = 6e-9

RELEASE = 3e-9
START = 12e-9

MISMATCH_SAMPLES = 12
KEEPER_READ = 0.8
MISMATCH_FLOOR = 0.5e-6

# Comparison with the transistors: range 0, 50 fC, decay 100 ps
AGREEMENT_CHARGE = 50e-15
AGREEMENT_DECAY = 100e-12

# Reset run: a step well past any keeper, then the 2 ns reset of the specification
RESET_STEP = 100e-6
RESET_AT = 20e-9
RESET_WIDTH = 2e-9
REARM_BOUND = 5e-9

POLARITIES = {
    # pol 0: NMOS drain into its p-well (chain 1, PB0), read by tail_n on HEADN
    0: {"well": "pb0", "head": "headn", "sign": 1.0, "output": "det",
        "drain": "y5_0"},
    # pol 1: n-well of chain 1 (NB0) pulled down, read by tail_p on HEADP
    1: {"well": "nb0", "head": "headp", "sign": -1.0, "output": "detb",
        "drain": "y6_0"},
}

# Well nets of the core's ports, in port order
WELLS = tuple(f"pb{k}" for k in range(6)) + tuple(f"nb{k}" for k in range(6))


class CharacteriseError(Exception):
    """A block run that failed or gave a figure the model can't take."""


# NETLIST

def probe_netlist(netlist_text):
    """The sign-off netlist with HEADN and HEADP brought out as ports of ringwell_core.

    The model's runs force and read the head nodes, which the drawn core keeps inside.
    """
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\.subckt\s+ringwell_core\s", line, re.IGNORECASE):
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            lines[end] += " headn headp"
            body = "\n".join(lines[index:])
            if not re.search(r"\bheadn\b", body.split(".ends", 1)[0][len(lines[index]):],
                             re.IGNORECASE):
                raise CharacteriseError("ringwell_core in the netlist has no net HEADN")
            return "\n".join(lines) + "\n"
    raise CharacteriseError("the netlist holds no subcircuit ringwell_core")


def net_capacitance(netlist_text, net):
    """Sum of the extracted capacitors on one net of ringwell_core, in farads."""
    total = 0.0
    inside = False
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt ringwell_core "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("c"):
            fields = low.split()
            if len(fields) >= 4 and net.lower() in fields[1:3]:
                total += strike.spice_number(fields[3])
    return total


# DECKS

def _frame(corner, header, netlist, rng, title, armed=False):
    """Supply, controls, inputs and output stage. Armed holds RST low throughout, for DC runs."""
    vdd = corner["vdd"]
    reset = "0" if armed else f"PWL(0 {vdd} {RELEASE} {vdd} {RELEASE + 50e-12} 0)"
    return f"""* ringwell model block run: {title}
.include {header}
.include {netlist}
.include {kit.ROOT}/tb/load.sp
.include {kit.ROOT}/tb/drivers.sp

VDD vdd 0 {vdd}
VRST rst_src 0 {reset}
VEN en_src 0 {vdd}
VRNG rng_src 0 {rng * vdd}
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN en_src en vdd 0 ringwell_tb_buf
XBRNG rng_src rngp vdd 0 ringwell_tb_buf
XIN rst en rngp arm armb rngi rngb vdd 0 ringwell_inputs
XOUT det detb arm flag vdd 0 ringwell_outbuf
CFLAG flag 0 50f
"""


def _core(wells):
    return ("XC " + " ".join(wells) + " arm armb rngi rngb det detb vdd 0 headn headp "
            "ringwell_core\n")


def _rail(well):
    return "0" if well.startswith("pb") else "vdd"


def _idle_wells(forced=None):
    """Well nets of the core: the forced one by name, the others tied to their rails."""
    return [well if well == forced else _rail(well) for well in WELLS]


def _chains(forced=None):
    """Well nets, and the six load chains with every well but the forced one held at its rail
    by a source of its own, so that the current into each well can be read."""
    chains = "".join(f"XCH{k} 0 out{k} pb{k} nb{k} y5_{k} y6_{k} vdd 0 ringwell_load_chain\n"
                     f"COUT{k} out{k} 0 2f\n" for k in range(6))
    rails = "".join(f"VT{well} {well} {_rail(well)} 0\n" for well in WELLS if well != forced)
    return list(WELLS), chains + rails


def well_deck(corner, header, netlist, pol, rng):
    """Current and capacitance of the struck well against its excursion, chain and head attached."""
    side = POLARITIES[pol]
    vdd = corner["vdd"]
    wells, load = _chains(forced=side["well"])
    points = np.arange(0.0, EXCURSION_TOP + EXCURSION_STEP / 2, EXCURSION_STEP)
    if pol == 0:
        source = f"VW {side['well']} 0 DC 0 AC 1\n"
        sweep = f"dc VW 0 {EXCURSION_TOP} {EXCURSION_STEP}"
        levels = points
    else:
        source = f"VW {side['well']} 0 DC {vdd} AC 1\n"
        sweep = f"dc VW {vdd - EXCURSION_TOP:.6g} {vdd} {EXCURSION_STEP}"
        levels = vdd - points
    ac_lines = "".join(
        f"alter VW dc = {level:.6g}\nac lin 1 100meg 100meg\n"
        f"let c = imag(-i(VW)) / (2 * 3.141592653589793 * 1e8)\n"
        f"echo \"c_{index} = $&c\" >> well.txt\n" for index, level in enumerate(levels))
    return (_frame(corner, header, netlist, rng, f"well, pol {pol}, range {rng}", armed=True)
            + _core(wells) + load + source + f"""
.control
set num_threads=1
echo "points = {len(points)}" > well.txt
{sweep}
let iw = -i(VW)
wrdata well_dc.txt iw
{ac_lines}.endc
.end
""")


def drain_deck(corner, header, netlist, pol):
    """Current into the struck drain against its excursion, and its capacitance, well at rest."""
    side = POLARITIES[pol]
    vdd = corner["vdd"]
    wells, load = _chains()
    drain = side["drain"]
    top = vdd + DRAIN_OVER
    if pol == 0:
        source = f"VD {drain} 0 DC {vdd} AC 1\n"
        sweep = f"dc VD {-DRAIN_OVER:.6g} {vdd:.6g} {EXCURSION_STEP}"
    else:
        source = f"VD {drain} 0 DC 0 AC 1\n"
        sweep = f"dc VD 0 {top:.6g} {EXCURSION_STEP}"
    return (_frame(corner, header, netlist, 0, f"drain, pol {pol}", armed=True)
            + _core(wells) + load + source + f"""
.control
set num_threads=1
op
ac lin 1 100meg 100meg
let c = imag(-i(VD)) / (2 * 3.141592653589793 * 1e8)
echo "capacitance = $&c" > drain.txt
{sweep}
let id = -i(VD)
let iw = -i(VT{side["well"]})
wrdata drain_dc.txt id iw
.endc
.end
""")


def rest_deck(corner, header, netlist):
    """Idle levels of both head nodes and both biases, armed, wells at their rails."""
    return (_frame(corner, header, netlist, 0, "rest") + _core(_idle_wells()) + f"""
.control
set num_threads=1
save v(headn) v(headp) v(flag)
tran 20p {START:.6g} 0 20p
let hn = v(headn)[length(v(headn)) - 1]
let hp = v(headp)[length(v(headp)) - 1]
let fl = v(flag)[length(v(flag)) - 1]
echo "headn = $&hn" > rest.txt
echo "headp = $&hp" >> rest.txt
echo "flag = $&fl" >> rest.txt
.endc
.end
""")


def sense_deck(corner, header, netlist, pol, head_level):
    """Extra current of the struck head into its held HEAD node as its well is slowly ramped."""
    side = POLARITIES[pol]
    vdd = corner["vdd"]
    rest = 0.0 if pol == 0 else vdd
    top = EXCURSION_TOP if pol == 0 else vdd - EXCURSION_TOP
    end = START + SENSE_RAMP
    return (_frame(corner, header, netlist, 0, f"sense, pol {pol}")
            + _core(_idle_wells(side["well"]))
            + f"VW {side['well']} 0 PWL(0 {rest} {START:.6g} {rest} {end:.6g} {top:.6g})\n"
            + f"VH {side['head']} 0 {head_level:.6g}\n" + f"""
.control
set num_threads=1
save i(VH) v({side['well']})
tran 2p {end + 10e-12:.6g} 0 2p
let ih = i(VH)
let vw = v({side['well']})
write sense.raw ih vw
.endc
.end
""")


def tail_deck(corner, header, netlist, pol, currents):
    """Time from a current step on HEAD to FLAG, one step a run, heads idle."""
    side = POLARITIES[pol]
    if pol == 0:
        step = f"ISTEP {side['head']} 0 PWL(0 0 {START:.6g} 0 {START + 10e-12:.6g} {{istep}})\n"
    else:
        step = f"ISTEP vdd {side['head']} PWL(0 0 {START:.6g} 0 {START + 10e-12:.6g} {{istep}})\n"
    runs = "".join(
        f"alterparam istep = {current:.6g}\nreset\ntran 5p {START + TAIL_WINDOW:.6g} 0 20p\n"
        f"write tail_{index}.raw v(flag)\n"
        for index, current in enumerate(currents))
    return (_frame(corner, header, netlist, 0, f"tail, pol {pol}") + _core(_idle_wells())
            + f".param istep=0\n" + step + f"""
.control
set num_threads=1
save v(flag)
{runs}.endc
.end
""")


def keeper_sweep_deck(corner, header, netlist, pol, head_level):
    """HEAD held by a source after the release: its capacitance at rest, the keeper's current on
    a staircase from rest, and the excursion at which the output turns on a slow ramp.

    The sweep is a transient, since the n-well tail sees HEAD only through its coupling
    capacitor and never turns at DC.
    """
    side = POLARITIES[pol]
    sign = -1.0 if pol == 0 else 1.0
    stairs = [f"{START:.6g} {head_level:.6g}"]
    for index in range(1, KEEPER_LEVELS + 1):
        level = head_level + sign * index * KEEPER_STEP
        begin = START + (index - 1) * KEEPER_DWELL
        stairs.append(f"{begin + 20e-12:.6g} {level:.6g} {begin + KEEPER_DWELL:.6g} {level:.6g}")
    stair_end = START + KEEPER_LEVELS * KEEPER_DWELL
    far = head_level + sign * TRIP_SPAN
    ramp_end = START + TRIP_RAMP
    samples = " ".join(f"{START + (index + 1) * KEEPER_DWELL - 0.2e-9:.6g}"
                       for index in range(KEEPER_LEVELS))
    return (_frame(corner, header, netlist, 0, f"keeper sweep, pol {pol}")
            + _core(_idle_wells())
            + f".param stair=1\n"
            + f"VS stair_v 0 PWL(0 {head_level:.6g} " + " ".join(stairs) + ")\n"
            + f"VR ramp_v 0 PWL(0 {head_level:.6g} {START:.6g} {head_level:.6g} "
              f"{ramp_end:.6g} {far:.6g})\n"
            + f"BH held 0 V = {{stair}} * v(stair_v) + (1 - {{stair}}) * v(ramp_v)\n"
            + f"VH {side['head']} held DC 0 AC 1\n" + f"""
.control
set num_threads=1
save i(VH) v({side['head']}) v({side['output']})
tran 20p {stair_end:.6g} 0 20p
let ih = i(VH)
let hv = v({side['head']})
write stairs.raw ih hv
echo "samples = {samples}" > keeper.txt
alterparam stair = 0
reset
tran 100p {ramp_end:.6g} 0 100p
let hv = v({side['head']})
let ov = v({side['output']})
write trip.raw hv ov
op
ac lin 1 100meg 100meg
let ch = imag(-i(VH)) / (2 * 3.141592653589793 * 1e8)
echo "capacitance = $&ch" > head.txt
.endc
.end
""")


def strike_deck(header, netlist, pol, charge, rng=0, hit=1):
    """The project's strike bench on the sign-off netlist, for the model's comparison.

    The netlist holds ringwell_core, so the bench's own include of its schematic is dropped.
    """
    core = ".include spice/ringwell_core.sp\n"
    body = strike.bench_body()
    if body.count(core) != 1:
        raise CharacteriseError(f"the strike bench no longer includes ringwell_core as {core!r}")
    return (f"* ringwell model comparison: strike bench, pol {pol}\n"
            f".include {header}\n.include {netlist}\n"
            f".param rng={rng} qf={charge:.6g} pol={pol} hit={hit}\n" + body.replace(core, ""))


def keeper_deck(corner, header, netlist, pol, head_level):
    """Current that the held HEAD node draws after the release, heads idle (mismatch runs)."""
    side = POLARITIES[pol]
    return (_frame(corner, header, netlist, 0, f"keeper, pol {pol}") + _core(_idle_wells())
            + f"VH {side['head']} 0 {head_level:.6g}\n" + f"""
.control
set num_threads=1
save i(VH)
tran 20p {START:.6g} 0 20p
let ik = i(VH)[length(i(VH)) - 1]
echo "keeper = $&ik" > keeper.txt
.endc
.end
""")


def reset_deck(corner, header, netlist, pol):
    """FLAG raised by a large current step on HEAD, then cleared by a 2 ns reset."""
    side = POLARITIES[pol]
    vdd = corner["vdd"]
    current = RESET_STEP
    ends = f"{START:.6g} 0 {START + 10e-12:.6g} {current} {START + 1e-9:.6g} {current} " \
           f"{START + 1.01e-9:.6g} 0"
    if pol == 0:
        step = f"ISTEP {side['head']} 0 PWL(0 0 {ends})\n"
    else:
        step = f"ISTEP vdd {side['head']} PWL(0 0 {ends})\n"
    pulse = (f"VRST rst_src 0 PWL(0 {vdd} {RELEASE} {vdd} {RELEASE + 50e-12} 0 "
             f"{RESET_AT:.6g} 0 {RESET_AT + 50e-12:.6g} {vdd} {RESET_AT + RESET_WIDTH:.6g} {vdd} "
             f"{RESET_AT + RESET_WIDTH + 50e-12:.6g} 0)")
    frame = _frame(corner, header, netlist, 0, f"reset, pol {pol}")
    frame = re.sub(r"^VRST .*$", pulse, frame, count=1, flags=re.MULTILINE)
    return (frame + _core(_idle_wells()) + step + f"""
.control
set num_threads=1
save v(flag)
tran 5p {RESET_AT + 10e-9:.6g} 0 20p
write reset.raw v(flag)
.endc
.end
""")


def mismatch_header(header_text, seed):
    """The corner's header with device mismatch on and its own seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header_text,
                             flags=re.MULTILINE)
    if switched != 1:
        raise CharacteriseError("the header does not set MC_MM_SWITCH=0 on a line of its own")
    text, seeded = re.subn(r"^(\.option\b.*?\bseed=)\d+", rf"\g<1>{seed}", text,
                           flags=re.MULTILINE)
    if seeded != 1:
        text += f".option seed={seed}\n"
    return text


# RESULTS

def _read_table(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise CharacteriseError(f"{path}: expected {columns} columns in {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise CharacteriseError(f"{path}: no data")
    return np.array(rows)


def well_curves(folder, pol):
    """(excursion, current, capacitance) of a well run, signed away from the well's rail."""
    table = _read_table(Path(folder) / "well_dc.txt", 2)
    numbers = measure.read_info(Path(folder) / "well.txt")
    points = int(numbers["points"])
    if table.shape[0] != points:
        raise CharacteriseError(f"{folder}: {table.shape[0]} sweep points, expected {points}")
    capacitance = np.array([numbers[f"c_{k}"] for k in range(points)])
    sign = POLARITIES[pol]["sign"]
    level, current = table[:, 0], table[:, 1] * sign
    excursion = level if pol == 0 else level[-1] - level
    order = np.argsort(excursion)
    excursion, current = excursion[order], current[order]
    current -= current[0]
    return excursion, current, capacitance


def drain_curves(folder, pol, vdd):
    """(excursion, restoring current, junction current, capacitance) of the struck drain.

    The junction current is what the drain draws from its well, held at rest by its source.
    The restoring current is the rest of the drain's current: its driver, and past the far
    rail the channels and junctions that then conduct to that rail.
    """
    table = _read_table(Path(folder) / "drain_dc.txt", 4)
    capacitance = measure.read_info(Path(folder) / "drain.txt")["capacitance"]
    level, total, into_well = table[:, 0], table[:, 1], table[:, 3]
    # Excursion toward the far rail; currents signed to push the drain back toward rest
    if pol == 0:
        excursion, total, junction = vdd - level, -total, into_well
    else:
        excursion, total, junction = level, total, -into_well
    order = np.argsort(excursion)
    excursion, total, junction = excursion[order], total[order], junction[order]
    junction = junction - np.interp(0.0, excursion, junction)
    restoring = total - junction
    restoring = restoring - np.interp(0.0, excursion, restoring)
    return excursion, restoring, junction, capacitance


def sense_curve(folder, pol, vdd):
    """(excursion, extra current into HEAD) of a sense ramp."""
    data = read_raw(Path(folder) / "sense.raw")
    t, ih, well = data["time"], data["i(ih)"], data["vw"]
    sign = -POLARITIES[pol]["sign"]
    idle = float(np.interp(START - 0.5e-9, t, ih))
    ramp = t >= START
    excursion = well[ramp] if pol == 0 else vdd - well[ramp]
    extra = (ih[ramp] - idle) * sign
    extra -= float(np.interp(SENSE_OFFSET_AT, excursion, extra))
    grid = np.arange(0.0, EXCURSION_TOP + EXCURSION_STEP / 2, EXCURSION_STEP / 2)
    return grid, np.interp(grid, excursion, extra)


def keeper_curve(folder, pol, head_level):
    """(HEAD excursion from rest, keeper current) at the end of each stair of a keeper sweep."""
    data = read_raw(Path(folder) / "stairs.raw")
    t, current, head = data["time"], data["i(ih)"], data["hv"]
    line = Path(folder, "keeper.txt").read_text().splitlines()[0]
    name, _, values = line.partition("=")
    if name.strip() != "samples":
        raise CharacteriseError(f"{folder}: keeper.txt does not list its sample times")
    times = np.array([float(value) for value in values.split()])
    if times.size != KEEPER_LEVELS:
        raise CharacteriseError(f"{folder}: {times.size} sample times, expected {KEEPER_LEVELS}")
    if pol == 1:
        current = -current
    levels = np.interp(times, t, head)
    keeper = np.interp(times, t, current)
    excursion = head_level - levels if pol == 0 else levels - head_level
    rest = float(np.interp(START - 0.2e-9, t, current))
    return np.concatenate([[0.0], excursion]), np.concatenate([[rest], keeper])


def trip_excursion(folder, pol, head_level, vdd):
    """HEAD's excursion from rest when the tail's output turns on the slow ramp."""
    data = read_raw(Path(folder) / "trip.raw")
    t, head, output = data["time"], data["hv"], data["ov"]
    times = measure.crossings(t, output, vdd / 2, "rise" if pol == 0 else "fall")
    times = times[times > START]
    if times.size == 0:
        raise CharacteriseError(f"{folder}: the tail never turned on the HEAD ramp")
    level = float(np.interp(times[0], t, head))
    return head_level - level if pol == 0 else level - head_level


def tail_delays(folder, count, vdd):
    delays = []
    for index in range(count):
        data = read_raw(Path(folder) / f"tail_{index}.raw")
        delay = measure.delay(data["time"], data["flag"], START, vdd / 2, "rise", TAIL_WINDOW)
        delays.append(np.inf if delay >= TAIL_WINDOW else delay)
    return np.array(delays)


def clear_time(folder, vdd):
    """FLAG's fall after the start of the reset, which must follow a raised FLAG."""
    data = read_raw(Path(folder) / "reset.raw")
    t, flag = data["time"], data["flag"]
    if not measure.level_at(t, flag, RESET_AT) > vdd / 2:
        raise CharacteriseError(f"{folder}: FLAG was not raised before the reset")
    falls = measure.crossings(t, flag, vdd / 2, "fall")
    falls = falls[falls >= RESET_AT]
    if falls.size == 0:
        raise CharacteriseError(f"{folder}: FLAG did not clear after the reset")
    return float(falls[0] - RESET_AT)


# ONE POLARITY AT ONE CORNER

def characterise(corner, header_path, netlist_path, folder, pol, samples=MISMATCH_SAMPLES):
    """Run every block of one polarity and return the model's parameters as plain data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist_path).read_text()
    probe = folder / "cells_probe.spice"
    probe.write_text(probe_netlist(netlist_text))
    vdd = corner["vdd"]
    side = POLARITIES[pol]

    kit.run_ngspice(rest_deck(corner, header_path, probe), folder / "rest", "rest")
    rest = measure.read_info(folder / "rest" / "rest.txt")
    head_level = rest[side["head"]]

    wells = {}
    for rng in (0, 1):
        run = folder / f"well_{rng}"
        kit.run_ngspice(well_deck(corner, header_path, probe, pol, rng), run, "well")
        excursion, current, capacitance = well_curves(run, pol)
        wells[str(rng)] = {"excursion_v": excursion.tolist(), "current_a": current.tolist(),
                           "capacitance_f": capacitance.tolist()}

    kit.run_ngspice(drain_deck(corner, header_path, probe, pol), folder / "drain", "drain")
    drain_excursion, restoring, junction, drain_capacitance = drain_curves(folder / "drain", pol,
                                                                             vdd)

    kit.run_ngspice(sense_deck(corner, header_path, probe, pol, head_level), folder / "sense",
                    "sense")
    excursion, extra = sense_curve(folder / "sense", pol, vdd)

    kit.run_ngspice(keeper_sweep_deck(corner, header_path, probe, pol, head_level),
                    folder / "keeper", "keeper")
    head_excursion, keeper = keeper_curve(folder / "keeper", pol, head_level)
    capacitance = measure.read_info(folder / "keeper" / "head.txt")["capacitance"]
    trip = trip_excursion(folder / "keeper", pol, head_level, vdd)

    # Steps from just above the keeper, or a trip within the run, up to the sense current of
    # the largest excursion, so the fit spans what a strike drives at this corner
    peak = float(np.max(keeper[(head_excursion >= 0) & (head_excursion <= trip)]))
    low = max(1.2 * peak, 2.5 * capacitance * trip / TAIL_WINDOW)
    high = float(np.max(extra))
    if not high > 1.5 * low:
        raise CharacteriseError(f"sense current {high:g} A barely exceeds the keeper's {low:g} A")
    currents = list(np.geomspace(low, high, TAIL_STEPS))
    kit.run_ngspice(tail_deck(corner, header_path, probe, pol, currents), folder / "tail", "tail")
    delays = tail_delays(folder / "tail", len(currents), vdd)
    tail = model.fit_tail(capacitance, trip, head_excursion, keeper, currents, delays)

    spread = mismatch(corner, header_path, probe, folder, pol, head_level, excursion, extra,
                      tail, samples)

    kit.run_ngspice(reset_deck(corner, header_path, probe, pol), folder / "reset", "reset")
    clear = clear_time(folder / "reset", vdd)

    return {
        "corner": dict(corner), "pol": pol,
        "rest": rest,
        "extracted_f": {"head": net_capacitance(netlist_text, side["head"]),
                        "gate": net_capacitance(netlist_text, "xhn0_gate" if pol == 0
                                                else "xhp0_gate"),
                        "well_pin": net_capacitance(netlist_text, side["well"])},
        "well": wells,
        "drain": {"excursion_v": drain_excursion.tolist(), "current_a": restoring.tolist(),
                  "junction_a": junction.tolist(), "capacitance_f": drain_capacitance,
                  "supply_v": vdd},
        "sense": {"excursion_v": excursion.tolist(), "current_a": extra.tolist()},
        "tail": {"steps_a": currents, "delays_s": [float(d) for d in delays],
                 "excursion_v": head_excursion.tolist(), "keeper_a": keeper.tolist(),
                 "capacitance_f": tail.capacitance, "trip_v": tail.trip,
                 "regeneration_vs": tail.regeneration,
                 "output_delay_s": tail.output_delay, "flip_charge_c": tail.flip_charge,
                 "keeper_peak_a": tail.keeper_current},
        "spread": spread,
        "clear_s": clear,
    }


def mismatch(corner, header_path, probe, folder, pol, head_level, excursion, extra, tail,
             samples):
    """Spread of the sense current at threshold and of the keeper current over fixed seeds."""
    if samples == 0:
        return {"samples": 0, "seeds": [], "sense_sigma": 0.0, "keeper_sigma": 0.0}
    header_text = Path(header_path).read_text()
    side = POLARITIES[pol]
    vdd = corner["vdd"]
    # Read well above the sense ramp's displacement current, which is taken off as a constant
    # and blurs the lowest currents, and above a keeper that reads negative when weak
    target = max(3 * tail.keeper_current, MISMATCH_FLOOR)
    if not extra.max() > target:
        raise CharacteriseError(f"the sense curve never reaches {target:g} A, where its "
                                "mismatch is read")
    at = float(np.interp(target, np.maximum.accumulate(extra), excursion))
    # The keeper is read short of the trip, where the latch does not help it
    held = head_level - KEEPER_READ * tail.trip if pol == 0 else head_level + KEEPER_READ * tail.trip
    seeds = [1000 * (pol + 1) + sample for sample in range(1, samples + 1)]
    sense_logs, keepers = [], []
    for seed in seeds:
        run = folder / f"mismatch_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        sample_header = run / "header.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        kit.run_ngspice(sense_deck(corner, sample_header, probe, pol, head_level), run, "sense")
        grid, sample_extra = sense_curve(run, pol, vdd)
        value = float(np.interp(at, grid, sample_extra))
        if not value > 0:
            raise CharacteriseError(f"seed {seed}: no sense current at {at:.3f} V")
        sense_logs.append(np.log(value / target))
        kit.run_ngspice(keeper_deck(corner, sample_header, probe, pol, held), run, "keeper")
        keepers.append(abs(measure.read_info(run / "keeper.txt")["keeper"]))
    keepers = np.array(keepers)
    return {"samples": samples, "seeds": seeds, "at_excursion_v": at,
            "keeper_at_v": abs(held - head_level),
            "sense_sigma": float(np.std(sense_logs, ddof=1)),
            "keeper_sigma": float(np.std(keepers, ddof=1) / np.mean(keepers))}


def head_for_range(parameters, rng):
    """The model's Head for one range from characterise()'s data."""
    well = parameters["well"][str(rng)]
    tail = parameters["tail"]
    spread = parameters["spread"]
    drain = parameters["drain"]
    return model.Head(
        well=model.Well(well["excursion_v"], well["current_a"], well["capacitance_f"]),
        drain=model.Drain(drain["excursion_v"], drain["current_a"], drain["junction_a"],
                          drain["capacitance_f"], drain["supply_v"]),
        sense=model.Sense(parameters["sense"]["excursion_v"], parameters["sense"]["current_a"]),
        tail=model.Tail(tail["capacitance_f"], tail["excursion_v"], tail["keeper_a"],
                        tail["trip_v"], tail["regeneration_vs"], tail["output_delay_s"]),
        spread=model.Spread(spread["sense_sigma"], spread["keeper_sigma"]))


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1))


# SIGN-OFF COMMANDS

def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError("not run by sign-off: " + ", ".join(missing) + " unset")
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp": float(os.environ["SIGNOFF_TEMP"])}
    return (corner, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), os.environ)


def model_bench():
    """Characterise one polarity, then compare the model with the strike bench at 50 fC."""
    corner, header, netlist, folder, environ = _environment()
    pol = int(environ.get("SIGNOFF_POL", ""))
    if pol not in POLARITIES:
        raise CharacteriseError(f"SIGNOFF_POL must be 0 or 1, not {pol}")
    parameters = characterise(corner, header, netlist, folder / f"blocks_{pol}", pol)
    save(parameters, folder / f"model_{pol}.json")

    kit.run_ngspice(strike_deck(header, netlist, pol, AGREEMENT_CHARGE), folder / "strike",
                    "strike")
    figures = measure.strike_figures(read_raw(folder / "strike" / "strike.raw"),
                                     measure.read_info(folder / "strike" / "strike.txt"))
    head = head_for_range(parameters, 0)
    predicted = float(model.flag_delay(head, AGREEMENT_CHARGE, AGREEMENT_DECAY)) * 1e9
    measured = figures["delay_ns"] if figures["flagged"] else float("inf")
    error = abs(predicted - measured) / measured * 100 if np.isfinite(measured) else float("inf")
    if not np.isfinite(error):
        error = 1000.0

    threshold = float(model.threshold_charge(head, AGREEMENT_DECAY)) * 1e15
    prompt = float(model.threshold_charge(head, AGREEMENT_DECAY, within=2e-9)) * 1e15
    coarse = head_for_range(parameters, 1)
    print(f"model_delay_ns = {predicted if np.isfinite(predicted) else 1000.0:.4g}")
    print(f"strike_delay_ns = {figures['delay_ns']:.4g}")
    print(f"delay_error_pct = {error:.4g}")
    print(f"threshold_fc = {threshold if np.isfinite(threshold) else 1000.0:.4g}")
    print(f"threshold_2ns_fc = {prompt if np.isfinite(prompt) else 1000.0:.4g}")
    print(f"tau0_ns = {head.well.time_constant * 1e9:.4g}")
    print(f"tau1_ns = {coarse.well.time_constant * 1e9:.4g}")
    print(f"flip_charge_fc = {head.tail.flip_charge * 1e15:.4g}")
    print(f"keeper_ua = {head.tail.keeper_current * 1e6:.4g}")
    print(f"sense_sigma = {head.spread.sense_sigma:.4g}")
    print(f"keeper_sigma_pct = {head.spread.keeper_sigma * 100:.4g}")
    print(f"clear_ns = {parameters['clear_s'] * 1e9:.4g}")


def pin_timing(parameters_by_pol):
    """Pin delays for the controller's bench: the slower polarity of each figure."""
    timing = {"flag_delay_ns": {}, "threshold_fc": {}, "tie_tau_ns": {}}
    for rng in (0, 1):
        heads = [head_for_range(parameters, rng) for parameters in parameters_by_pol]
        delays = [float(model.flag_delay(head, AGREEMENT_CHARGE, AGREEMENT_DECAY))
                  for head in heads]
        thresholds = [float(model.threshold_charge(head, AGREEMENT_DECAY)) for head in heads]
        if not all(np.isfinite(delays + thresholds)):
            raise CharacteriseError(f"range {rng}: the model does not flag "
                                    f"{AGREEMENT_CHARGE * 1e15:g} fC at this corner")
        timing["flag_delay_ns"][str(rng)] = max(delays) * 1e9
        timing["threshold_fc"][str(rng)] = max(thresholds) * 1e15
        timing["tie_tau_ns"][str(rng)] = max(head.well.time_constant for head in heads) * 1e9
    timing["clear_ns"] = max(parameters["clear_s"] for parameters in parameters_by_pol) * 1e9
    # The specification's re-arm bound, which the strike benches hold the sensor to
    timing["rearm_ns"] = REARM_BOUND * 1e9
    return timing


def timing_command(out, runs):
    """Pin timing for the controller's bench from the model bench's saved parameters.

    `make timing` runs the model bench at tt and then this, so the logic bench in sign-off reads
    a committed file and does not repeat the block runs.
    """
    runs = Path(runs)
    paths = [sorted(runs.glob(f"*/model_{pol}.json")) for pol in POLARITIES]
    for pol, found in zip(POLARITIES, paths):
        if len(found) != 1:
            raise CharacteriseError(f"{runs}: expected one model_{pol}.json, found {len(found)}")
    parameters_by_pol = [json.loads(found[0].read_text()) for found in paths]
    timing = {"generated_by": "make timing (the model bench at tt, then "
                              "python3 -m ringwell.characterise timing)",
              "corner": paths[0][0].parent.name.split("_")[0], **pin_timing(parameters_by_pol)}
    Path(out).write_text(json.dumps(timing, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="model against the strike bench, one polarity (sign-off)")
    timing = commands.add_parser("timing", help="pin timing for the controller's bench")
    timing.add_argument("out")
    timing.add_argument("--runs", required=True, help="the model bench's run folders")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            model_bench()
        else:
            timing_command(args.out, args.runs)
    except (CharacteriseError, RuntimeError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
