import functools
import math
import re

from ringwell import kit

WELLS = ("PB", "NB")

# GEOMETRY
PWELL_HOLE_UM = (14.5, 1.5)
NWELL_UM = (14.2, 1.7)
CHAIN_LENGTH = 10
NFET_FINGER_UM = (0.65, 0.15)
PFET_FINGER_UM = (1.0, 0.15)
OUTER_DIFFUSION_UM = 0.26  # inv_2 source strips
SHARED_DIFFUSION_UM = 0.27  # inv_2 drain strip, shared by both fingers
DIFFUSION_UM = 0.29  # single-finger primitives
ROUTE_UM = (20.0, 0.14)
MET1_AREA_CAP = 25.78e-18  # F/um2, kit's magic tech
MET1_FRINGE_CAP = 40.57e-18  # F/um

# HEADS AS DRAWN
HEAD_CELL = {"PB": "ringwell_head_n", "NB": "ringwell_head_p"}
# Bias pins after VBN or VBP, shared by each side's heads and tail
TAIL_EXTRA = {"PB": "vkn", "NB": "vkp vcp"}
TAIL_CELL = {"PB": "ringwell_tail_n", "NB": "ringwell_tail_p"}
BIAS_PIN = {"PB": "VBN", "NB": "VBP"}

# CANDIDATE HEADS
# The hand-built heads of the sense study: a thin tie stack, MT1 off, and a gate-driven or
# body-tied sense device, the latter in its own well.
SENSE_MODEL = {"PB": "nfet_01v8_lvt", "NB": "pfet_01v8_lvt"}
SENSE_LENGTH_UM = {"PB": 0.15, "NB": 0.35}
TIE_WIDTH_UM = 0.42
TIE_LENGTH_UM = {"PB": 16.0, "NB": 4.0}
TIE2_UM = {"PB": (0.42, 0.6), "NB": (1.0, 0.3)}
# A 0.42 um nfet_01v8 longer than about 18 um fails its operating point at ss, and no bin goes
# past 20 um, so longer ties are built as a series stack of segments.
MAX_SEGMENT_UM = 16.0
SENSE_WELL_MARGIN_UM = (2.0, 2.5)

# SWING
SWING_V = 0.45
STEP_V = 0.025
FORWARD_CLAMP_V = 0.7
# Only XRB's leakage holds the sense gate. At 100 kHz that leakage puts the n-well head's gate
# near AC ground at ff, and the well sees all of CC. At 100 MHz the gate floats on CC, as it does
# through a strike.
PROBE_HZ = 1e8
RAMPS_S = (50e-12, 100e-12)

# pd2nw: the kit's n-well to p-well junction (sw_nw_pw_cj), lightly doped on both sides
WELL_DIODE_MODEL = {
    "PB": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "NB": "sky130_fd_pr__model__parasitic__diode_pd2nw",
}

DRAWN_COMPONENTS = ("well", "chain_junctions", "chain_gates", "head", "route")
CANDIDATE_COMPONENTS = ("well", "chain_junctions", "chain_gates", "sense", "sense_well", "tie",
                        "route")


def drawn_device(well, name):
    """Model, width and length of one device in the drawn head, read from spice/."""
    text = (kit.ROOT / "spice" / f"{HEAD_CELL[well]}.sp").read_text()
    match = re.search(rf"^{name}\s.*?sky130_fd_pr__(\S+)\s.*?\bw=(\S+)\s+l=(\S+)", text,
                      re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise KeyError(f"{name} not found in {HEAD_CELL[well]}")
    return match[1], float(match[2]), float(match[3])


def rectangle(width, height):
    return width * height, 2 * (width + height)


def rest_levels(well, vdd):
    """Head and tail pins at rest in range 0: HEAD reset, MT1 off, the tail armed."""
    if well == "PB":
        return {"head": vdd, "range": 0.0, "arm": vdd}
    return {"head": 0.0, "range": vdd, "arm": 0.0}


def well_diode(well):
    """Kit diode and size for one monitored well, as instanced in a chain netlist."""
    width, height = PWELL_HOLE_UM if well == "PB" else NWELL_UM
    area, perimeter = rectangle(width, height)
    if well == "PB":
        anode, cathode = "PB", "VDD"
    else:
        anode, cathode = "VSS", "NB"
    return {"model": WELL_DIODE_MODEL[well], "anode": anode, "cathode": cathode,
            "area": area, "perim": perimeter}


def well_diode_line(well, name="XDW", nodes=None):
    diode = well_diode(well)
    anode, cathode = nodes or (diode["anode"], diode["cathode"])
    return f"{name} {anode} {cathode} {diode['model']} area={diode['area']:.4g} perim={diode['perim']:.4g}"


def inverter_junctions():
    """Per-finger junctions of sky130_fd_sc_hd__inv_2, the shared drain strip split between fingers."""
    junctions = {}
    for kind, (width, _) in (("nfet", NFET_FINGER_UM), ("pfet", PFET_FINGER_UM)):
        source_area, source_perimeter = rectangle(OUTER_DIFFUSION_UM, width)
        drain_area, drain_perimeter = rectangle(SHARED_DIFFUSION_UM, width)
        junctions[kind] = {"as": source_area, "ps": source_perimeter,
                           "ad": drain_area / 2, "pd": drain_perimeter / 2}
    return junctions


def junction_text(width, drain=DIFFUSION_UM, source=DIFFUSION_UM):
    drain_area, drain_perimeter = rectangle(drain, width)
    source_area, source_perimeter = rectangle(source, width)
    return (f"ad={drain_area:.4g} as={source_area:.4g} "
            f"pd={drain_perimeter:.4g} ps={source_perimeter:.4g}")


def route_capacitance():
    length, width = ROUTE_UM
    return length * width * MET1_AREA_CAP + 2 * length * MET1_FRINGE_CAP


# TAIL BIAS
@functools.lru_cache(maxsize=None)
def bias(well, corner):
    """VBN (PB) or VBP (NB) from the tail's operating point, armed with HEAD at rest, in volts."""
    vdd = kit.CORNERS[corner]["vdd"]
    rest = rest_levels(well, vdd)
    deck = [f"* {BIAS_PIN[well]} at {corner}", kit.corner_header(corner).rstrip(),
            kit.leaf_includes().rstrip(), "VDD vdd 0 {vdd}",
            f"VH h 0 {rest['head']:g}", f"VA a 0 {rest['arm']:g}",
            f"XT h a d b {TAIL_EXTRA[well]} vdd 0 {TAIL_CELL[well]}",
            ".control", "op", "let vb = v(b)", "echo bias $&vb", ".endc", ".end"]
    log = kit.run_ngspice("\n".join(deck) + "\n",
                          kit.ROOT / "build" / "wells" / f"bias_{well.lower()}_{corner}", "bias")
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "bias":
            return float(fields[1])
    raise RuntimeError(f"no {BIAS_PIN[well]} in the {corner} operating point")


# DECK PIECES
def chain_lines(well, node, bare=False):
    junctions = inverter_junctions()["nfet" if well == "PB" else "pfet"]
    if bare:
        junctions = dict.fromkeys(junctions, 0.0)
    areas = " ".join(f"{key}={value:.4g}" for key, value in junctions.items())
    if well == "PB":
        model, (width, length), rail = "nfet_01v8", NFET_FINGER_UM, "0"
    else:
        model, (width, length), rail = "pfet_01v8_hvt", PFET_FINGER_UM, "vdd"

    # alternate stage states
    lines = []
    for k in range(CHAIN_LENGTH):
        gate, drain = ("0", "vdd") if k % 2 == 0 else ("vdd", "0")
        for finger in range(2):
            tag = f"{'b' if bare else 'c'}{k}_{finger}"
            lines.append(f"X{tag} {drain} {gate} {rail} {node} sky130_fd_pr__{model} "
                         f"w={width} l={length} {areas}")
    return lines


def head_line(well, node, bias_node, name="XH"):
    """The head subcircuit as drawn, armed and at rest in range 0, with its bias pins on bias_node."""
    head, rng = ("vdd", "0") if well == "PB" else ("0", "vdd")
    extra = " ".join(f"{bias_node}_{pin}" for pin in TAIL_EXTRA[well].split())
    return f"{name} {node} {head} {rng} {bias_node} {extra} vdd 0 vdd 0 {HEAD_CELL[well]}"


def sense_lines(well, node, width, body_tied, model=None):
    if well == "PB":
        head, rail = "vdd", "0"
    else:
        head, rail = "0", "vdd"
    model = model or SENSE_MODEL[well]
    body = node if body_tied else rail
    return [f"XS {head} {node} {rail} {body} sky130_fd_pr__{model} "
            f"w={width:.4g} l={SENSE_LENGTH_UM[well]} {junction_text(width)}"]


def sense_well_lines(well, node, width):
    area, perimeter = rectangle(width + SENSE_WELL_MARGIN_UM[0], SENSE_WELL_MARGIN_UM[1])
    if well == "PB":
        anode, cathode = node, "vdd"
    else:
        anode, cathode = "0", node
    return [f"XSW {anode} {cathode} {WELL_DIODE_MODEL[well]} area={area:.4g} perim={perimeter:.4g}"]


def tie_segments(length):
    count = max(1, math.ceil(length / MAX_SEGMENT_UM - 1e-9))
    return count, length / count


def tie_lines(well, node, length, tie2):
    if well == "PB":
        model, gate_on, gate_off, rail = "nfet_01v8", "vdd", "0", "0"
    else:
        model, gate_on, gate_off, rail = "pfet_01v8", "0", "vdd", "vdd"
    count, segment = tie_segments(length)
    lines = []
    upper = node
    for k in range(count):
        lower = rail if k == count - 1 else f"{node}_{k}"
        lines.append(f"XM0_{k} {upper} {gate_on} {lower} {rail} sky130_fd_pr__{model} "
                     f"w={TIE_WIDTH_UM} l={segment:.4g} {junction_text(TIE_WIDTH_UM)}")
        upper = lower
    width, length2 = tie2
    lines.append(f"XM1 {node} {gate_off} {rail} {rail} sky130_fd_pr__{model} "
                 f"w={width} l={length2} {junction_text(width)}")
    return lines


def candidate_options(well, sense_width_um=4.0, body_tied=True, sense_model=None,
                      tie_length_um=None, tie2=None):
    """A candidate head as a hashable tuple, with the defaults of the sense study filled in."""
    tie_length_um = TIE_LENGTH_UM[well] if tie_length_um is None else tie_length_um
    tie2 = TIE2_UM[well] if tie2 is None else tie2
    return (float(sense_width_um), bool(body_tied), sense_model, float(tie_length_um),
            tuple(float(x) for x in tie2))


# CAPACITANCE SWEEP
def component_lines(well, node, candidate=None, bias_v=None):
    """Kit devices that load one well, each group on its own node named from node.

    With no candidate the head is the subcircuit in spice/, its bias pin held at bias_v.
    """
    # The chain appears twice, with and without junction areas, so that the gates' share of the
    # charge can be told apart from the junctions'.
    groups = {
        "well": [well_diode_line(well, "XDW", (f"{node}_well", "vdd") if well == "PB"
                                 else ("0", f"{node}_well"))],
        "chain": chain_lines(well, f"{node}_chain"),
        "bare": chain_lines(well, f"{node}_bare", bare=True),
    }
    if candidate is None:
        groups["head"] = [head_line(well, f"{node}_head", f"{node}_bias"),
                          f"VB {node}_bias 0 {bias_v:.6g}"]
    else:
        sense_width_um, body_tied, sense_model, tie_length_um, tie2 = candidate
        groups["sense"] = sense_lines(well, f"{node}_sense", sense_width_um, body_tied,
                                      sense_model)
        groups["tie"] = tie_lines(well, f"{node}_tie", tie_length_um, tie2)
        if body_tied:
            groups["sense_well"] = sense_well_lines(well, f"{node}_sense_well", sense_width_um)
    groups["route"] = [f"CR {node}_route 0 {route_capacitance():.6g}"]
    return groups


def load_lines(well, node, **candidate):
    """The monitored well as one node, for benches that strike it.

    The drawn head takes its bias from its own tail, armed with HEAD at rest, so the lines hold
    at any corner. The lines include the head and tail cells, so they may sit inside a subcircuit.
    """
    if candidate:
        groups = component_lines(well, "nw", candidate_options(well, **candidate))
        del groups["bare"]
        lines = []
        for name, group in groups.items():
            lines += [line.replace(f"nw_{name}", node) for line in group]
        return lines

    rest = "vdd" if well == "PB" else "0"
    return [f".include {kit.ROOT}/spice/{HEAD_CELL[well]}.sp",
            f".include {kit.ROOT}/spice/{TAIL_CELL[well]}.sp",
            well_diode_line(well, "XDW", (node, "vdd") if well == "PB" else ("0", node)),
            *chain_lines(well, node),
            head_line(well, node, f"{node}_bias"),
            f"XT {rest} {rest} {node}_det {node}_bias "
            + " ".join(f"{node}_bias_{pin}" for pin in TAIL_EXTRA[well].split())
            + f" vdd 0 {TAIL_CELL[well]}",
            f"CR {node} 0 {route_capacitance():.6g}"]


def sweep_deck(well, corner, candidate):
    vdd = kit.CORNERS[corner]["vdd"]
    bias_v = bias(well, corner) if candidate is None else None
    groups = component_lines(well, "nw", candidate, bias_v)

    body = [f"* {well} capacitance sweep at {corner}", kit.corner_header(corner).rstrip()]
    if candidate is None:
        body.append(kit.leaf_includes().rstrip())
    body += ["VDD vdd 0 {vdd}", "VW w 0 dc 0 ac 1"]
    for name, lines in groups.items():
        body.append(f"VA_{name} w nw_{name} 0")
        body += lines

    points = [round(k * STEP_V, 4) for k in range(int(round(FORWARD_CLAMP_V / STEP_V)) + 1)]
    omega = 2 * math.pi * PROBE_HZ
    control = [".control", "set num_threads=1"]
    for v in points:
        level = v if well == "PB" else vdd - v
        control += [f"alter vw dc = {level:.6g}", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
        for name in groups:
            control += [f"let c_{name} = imag(i(va_{name}))/{omega:.8g}",
                        f"let g_{name} = real(i(va_{name}))"]
        control.append(f"echo cap {v} " + " ".join(f"$&c_{name}" for name in groups)
                       + " " + " ".join(f"$&g_{name}" for name in groups))
        control.append("destroy all")
    control += [".endc", ".end"]
    return "\n".join(body + control) + "\n", list(groups), points


def parse_sweep(log, names):
    """Rows of (v, capacitance by group, conductance by group)."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 * len(names) + 2 and fields[0] == "cap":
            values = [float(x) for x in fields[1:]]
            caps = dict(zip(names, values[1:len(names) + 1]))
            conductances = dict(zip(names, values[len(names) + 1:]))
            rows.append((values[0], caps, conductances))
    return rows


def average(rows, name, swing):
    inside = [(v, c[name]) for v, c, _ in rows if v <= swing + 1e-9]
    charge = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(inside, inside[1:]))
    return charge / swing


@functools.lru_cache(maxsize=None)
def capacitance_curve(well, corner, candidate=None):
    deck, names, points = sweep_deck(well, corner, candidate)
    if candidate is None:
        tag = f"{well.lower()}_{corner}_drawn"
    else:
        sense_width_um, body_tied, sense_model, tie_length_um, tie2 = candidate
        mode = "body" if body_tied else "gate"
        tag = (f"{well.lower()}_{corner}_{sense_model or SENSE_MODEL[well]}_{mode}"
               f"{sense_width_um:g}_tie{tie_length_um:g}_{tie2[0]:g}x{tie2[1]:g}")
    log = kit.run_ngspice(deck, kit.ROOT / "build" / "wells" / tag, "sweep")
    rows = parse_sweep(log, names)
    if len(rows) != len(points):
        raise RuntimeError(f"capacitance sweep {tag} returned {len(rows)} of {len(points)} points")
    return tuple(rows)


# API
def well_capacitance(well, corner, swing=SWING_V, **candidate):
    """Large-signal capacitance of one monitored well over the swing, in farads, by component.

    With no further keywords the well carries its head as drawn in spice/. Any of
    sense_width_um, body_tied, sense_model, tie_length_um or tie2 swaps in a candidate head of
    the sense study instead.
    """
    options = candidate_options(well, **candidate) if candidate else None
    rows = capacitance_curve(well, corner, options)
    names = rows[0][1].keys()
    averaged = {name: average(rows, name, swing) for name in names}

    components = DRAWN_COMPONENTS if options is None else CANDIDATE_COMPONENTS
    result = {name: averaged.get(name, 0.0) for name in components}
    result["chain_junctions"] = averaged["chain"] - averaged["bare"]
    result["chain_gates"] = averaged["bare"]
    result["total"] = sum(result[name] for name in components)
    return result


def tie_resistance(well, corner):
    """R0 of the drawn head: the well's resistance to its rail at rest, MT1 off, in ohms."""
    _, _, conductances = capacitance_curve(well, corner)[0]
    return 1 / conductances["head"]


def tau0(well, corner, swing=SWING_V):
    return tie_resistance(well, corner) * well_capacitance(well, corner, swing)["total"]


@functools.lru_cache(maxsize=None)
def ramp_head_capacitance(well, corner, swing=SWING_V):
    """The drawn head's charge over a fast ramp of the swing, in farads.

    Unlike the AC sweep, the ramp lets the sense gate follow the well through CC. MT0 conducts
    during the ramp, so two ramp times are run and the charge is taken at zero ramp time.
    """
    vdd = kit.CORNERS[corner]["vdd"]
    rest = 0.0 if well == "PB" else vdd
    end = swing if well == "PB" else vdd - swing
    start = 1e-9
    deck = [f"* {well} head ramp at {corner}", kit.corner_header(corner).rstrip(),
            kit.leaf_includes().rstrip(), "VDD vdd 0 {vdd}",
            f"VB bias 0 {bias(well, corner):.6g}"]
    control = [".control", "set num_threads=1", f"tran 0.5p {start + max(RAMPS_S):g}"]
    for k, ramp in enumerate(RAMPS_S):
        deck += [f"VW{k} w{k} 0 pwl(0 {rest:g} {start:g} {rest:g} {start + ramp:g} {end:g})",
                 f"VA{k} w{k} h{k} 0", head_line(well, f"h{k}", "bias", f"XH{k}")]
        control += [f"meas tran q{k} integ i(va{k}) from={start:g} to={start + ramp:g}",
                    f"echo ramp {k} $&q{k}"]
    deck += control + [".endc", ".end"]
    log = kit.run_ngspice("\n".join(deck) + "\n",
                          kit.ROOT / "build" / "wells" / f"{well.lower()}_{corner}_ramp", "ramp")
    charges = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "ramp":
            charges[int(fields[1])] = abs(float(fields[2]))
    if len(charges) != len(RAMPS_S):
        raise RuntimeError(f"head ramp {well} {corner} returned {len(charges)} charges")
    (t0, t1), (q0, q1) = RAMPS_S, (charges[0], charges[1])
    return (q0 - (q1 - q0) * t0 / (t1 - t0)) / swing


def excursion(q_coulomb, well, corner, **options):
    """Q over the large-signal capacitance.

    Above about FORWARD_CLAMP_V the monitored sources conduct and hold the well, so a figure
    beyond it says the well clamps rather than how far it goes.
    """
    return q_coulomb / well_capacitance(well, corner, **options)["total"]


# REPORT
def main():
    charges = (10e-15, 20e-15, 50e-15)
    print(f"{'well':4} {'corner':6} {'bias_v':>6} "
          + " ".join(f"{name:>15}" for name in DRAWN_COMPONENTS)
          + f" {'total':>8} {'head_ramp':>9} {'r0_kohm':>8} {'tau0_ns':>7} "
          + " ".join(f"{q * 1e15:>6.0f}fC" for q in charges))
    for well in WELLS:
        for corner in ("tt", "ss", "ff"):
            parts = well_capacitance(well, corner)
            swings = []
            for q in charges:
                v = excursion(q, well, corner)
                swings.append(f"{v:>7.3f}" + ("*" if v > FORWARD_CLAMP_V else " "))
            print(f"{well:4} {corner:6} {bias(well, corner):6.3f} "
                  + " ".join(f"{parts[name] * 1e15:15.2f}" for name in DRAWN_COMPONENTS)
                  + f" {parts['total'] * 1e15:8.2f}"
                  f" {ramp_head_capacitance(well, corner) * 1e15:9.2f}"
                  f" {tie_resistance(well, corner) / 1e3:8.1f}"
                  f" {tau0(well, corner) * 1e9:7.2f} " + " ".join(swings))
    print(f"heads as drawn in spice/, at rest in range 0, bias from the tail's operating point; "
          f"capacitance in fF over a {SWING_V} V swing, head_ramp with the sense gate following, "
          f"excursion in V, * beyond the {FORWARD_CLAMP_V} V forward clamp")


if __name__ == "__main__":
    main()
