import concurrent.futures
import csv
import math

import numpy as np

from ringwell import kit, wells

OUT = kit.ROOT / "build" / "tables"
RUNS = kit.ROOT / "build" / "tables" / "runs"
CORNERS = ("tt", "ss", "ff")
PARALLEL_RUNS = 2

# DEVICES
DEVICES = {
    "nfet_01v8": (1, 0.15),
    "nfet_01v8_lvt": (1, 0.15),
    "pfet_01v8": (-1, 0.35),
    "pfet_01v8_lvt": (-1, 0.35),
}
WIDTH_UM = 4.0
SENSE_VDS = 1.0
SENSE_VGS = (0.10, 0.75)  # wider than the 0.30 to 0.70 V window, since ss excursions fall below it
SWEEP_STEP = 0.005
DENSITY_FLOOR = 1e-15  # A/um
TIE_MODELS = {"nfet_01v8": 1, "pfet_01v8": -1}
TIE_GEOMETRY = [(0.42, length) for length in (0.15, 0.3, 0.6, 1, 2, 3, 4, 6, 8, 10, 12, 14, 16)] + \
               [(1.0, length) for length in (0.15, 0.3, 0.6, 1)]
TIE_VDS = (0.01, 0.225)
HEAD_SWING = 0.3
HEAD_FINGERS = (1, 2)
HEAD_DEVICES = {"nfet_01v8_lvt": "PB", "nfet_01v8": "PB", "pfet_01v8_lvt": "NB"}
INVERTER_WIDTHS = (0.42, 1.0, 2.0, 4.0)
INVERTER_LOADS = (10e-15, 50e-15)
EDGE = 50e-12

# STRIKE
TAU1 = (0.1e-9, 0.3e-9, 1e-9)
CHARGES = (10e-15, 20e-15, 50e-15)
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12
STRIKE_AT = 0.2e-9
THRESHOLD_V = 0.3


def vdd_of(corner):
    return kit.CORNERS[corner]["vdd"]


def simulate(title, corner, lines, analysis, vectors, name):
    """Run one deck and return its columns: the scale, then the vectors in order."""
    folder = RUNS / name

    # The default 1 pS gmin sits across every junction and floors leakage near 0.3 pA/um, which
    # is above the true off current at ss, so it is lowered for every table.
    deck = [f"* {title}", kit.corner_header(corner).rstrip(), ".option gmin=1e-18",
            "VDD vdd 0 {vdd}", *lines,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            analysis,
            f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]
    kit.run_ngspice("\n".join(deck) + "\n", folder, name)
    data = np.loadtxt(folder / f"{name}.dat", skiprows=1, ndmin=2)
    if data.shape[1] != len(vectors) + 1:
        raise RuntimeError(f"{name}: expected {len(vectors) + 1} columns, got {data.shape[1]}")
    return [data[:, k] for k in range(data.shape[1])]


def device_line(tag, model, drain, gate, source, body, width, length):
    return (f"X{tag} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width:g} l={length:g} {wells.junction_text(width)}")


def write_csv(name, header, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([("" if math.isnan(x) else f"{x:.6g}") if isinstance(x, float) else x
                             for x in row])


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


# GM OVER ID
def gm_id_corner(corner):
    vds = vdd_of(corner) / 2
    lines = ["VG gp 0 0", "EG gn 0 gp 0 -1"]
    vectors = []
    for model, (sign, length) in DEVICES.items():
        gate = "gp" if sign > 0 else "gn"
        lines += [f"VD_{model} d_{model} 0 {sign * vds:g}",
                  device_line(model, model, f"d_{model}", gate, "0", "0", WIDTH_UM, length)]
        vectors.append(f"i(vd_{model})")
    columns = simulate(f"gm/ID at {corner}", corner, lines,
                       f"dc VG 0 {vdd_of(corner):g} {SWEEP_STEP}", vectors, f"gm_id_{corner}")
    vgs = columns[0]
    rows = []
    for model, current in zip(DEVICES, columns[1:]):
        density = np.abs(current) / WIDTH_UM
        gm_over_id = np.gradient(np.log(np.maximum(density, 1e-30)), vgs)

        # Near the junction leakage the drain current changes sign, so gm/ID is left blank there.
        gm_over_id[density < DENSITY_FLOOR] = np.nan
        for k in range(0, len(vgs), 2):
            rows.append((corner, model, float(vgs[k]), float(density[k]), float(gm_over_id[k])))
    return rows


# SENSE CURRENT AND LEAKAGE
def sense_corner(corner):
    lines = ["VG gp 0 0", "EG gn 0 gp 0 -1"]
    vectors = []
    for model, (sign, length) in DEVICES.items():
        gate = "gp" if sign > 0 else "gn"
        for mode in ("gate", "body"):
            tag = f"{model}_{mode}"
            body = f"b_{tag}" if mode == "body" else "0"
            lines += [f"VD_{tag} d_{tag} 0 {sign * SENSE_VDS:g}",
                      device_line(tag, model, f"d_{tag}", gate, "0", body, WIDTH_UM, length)]
            if mode == "body":
                lines.append(f"VB_{tag} {gate} b_{tag} 0")
            vectors.append(f"i(vd_{tag})")
            if mode == "body":
                vectors.append(f"i(vb_{tag})")
    low, high = SENSE_VGS
    columns = simulate(f"sense current at {corner}", corner, lines,
                       f"dc VG {low:g} {high + 1e-6:g} {SWEEP_STEP}", vectors, f"sense_{corner}")
    vgs = columns[0]
    rows = []
    k = 1
    for model in DEVICES:
        for mode in ("gate", "body"):
            drain = np.abs(columns[k])
            body = np.abs(columns[k + 1]) if mode == "body" else np.zeros_like(drain)
            k += 2 if mode == "body" else 1
            for j in range(0, len(vgs), 2):
                body_current = float(body[j]) / WIDTH_UM
                rows.append((corner, model, mode, round(float(vgs[j]), 3),
                             float(drain[j]) / WIDTH_UM, body_current))
    return rows


def leakage_corner(corner):
    vdd = vdd_of(corner)
    lines = []
    vectors = []
    for model, (sign, length) in DEVICES.items():
        lines += [f"VD_{model} d_{model} 0 {sign * vdd:g}",
                  device_line(model, model, f"d_{model}", "0", "0", "0", WIDTH_UM, length)]
        vectors.append(f"i(vd_{model})")
    lines.append("VX x 0 0")
    columns = simulate(f"off current at {corner}", corner, lines, "dc VX 0 0.001 0.001", vectors,
                       f"leakage_{corner}")
    return [(corner, model, vdd, float(abs(current[0])) / WIDTH_UM)
            for model, current in zip(DEVICES, columns[1:])]


# TIE RESISTANCE
def tie_corner(corner, model):
    vdd = vdd_of(corner)
    sign = TIE_MODELS[model]
    gate = "vdd" if sign > 0 else "gp"
    lines = ["VS x 0 0", f"ED d 0 x 0 {sign}", f"VGP gp 0 {-vdd:g}"]
    vectors = []
    for k, (width, length) in enumerate(TIE_GEOMETRY):
        lines += [f"VA_{k} d a_{k} 0",
                  device_line(f"T{k}", model, f"a_{k}", gate, "0", "0", width, length)]
        vectors.append(f"i(va_{k})")
    low, high = TIE_VDS
    columns = simulate(f"tie resistance at {corner}", corner, lines,
                       f"dc VS {low:g} {high:g} {high - low:g}", vectors, f"tie_{model}_{corner}")
    rows = []
    for (width, length), current in zip(TIE_GEOMETRY, columns[1:]):
        current = np.abs(current)
        rows.append((corner, model, width, length, low / float(current[0]),
                     high / float(current[-1])))
    return rows


# HEAD CAPACITANCE
def finger_junctions(width, fingers):
    """Two fingers share one drain strip and put a source strip on each side."""
    finger = width / fingers
    strip_area, strip_perimeter = wells.rectangle(wells.DIFFUSION_UM, finger)
    drains = fingers // 2 if fingers > 1 else 1
    sources = fingers + 1 - drains if fingers > 1 else 1
    return (f"ad={drains * strip_area:.4g} as={sources * strip_area:.4g} "
            f"pd={drains * strip_perimeter:.4g} ps={sources * strip_perimeter:.4g}")


def head_corner(corner):
    vdd = vdd_of(corner)
    omega = 2 * math.pi * 1e6
    lines = ["VH h 0 dc 0 ac 1"]
    names = []
    for model, well in HEAD_DEVICES.items():
        length = DEVICES[model][1]
        rail = "0" if well == "PB" else "vdd"
        for fingers in HEAD_FINGERS:
            tag = f"{model}_{fingers}"
            node = f"h_{tag}"
            areas = finger_junctions(WIDTH_UM, fingers)
            lines += [f"VA_{tag} h {node} 0",
                      f"X{tag} {node} {rail} {rail} {rail} sky130_fd_pr__{model} w={WIDTH_UM:g} "
                      f"l={length:g} nf={fingers} {areas}"]
            names.append((tag, model, well, fingers))

    # Each polarity is swept from its rest level, so the two are run apart.
    rows = []
    for well, start, direction in (("PB", vdd, -1), ("NB", 0.0, 1)):
        points = np.linspace(0, HEAD_SWING, 13)
        control = []
        for v in points:
            control += [f"alter vh dc = {start + direction * v:.6g}", "ac lin 1 1meg 1meg"]
            for tag, *_ in names:
                control.append(f"let c_{tag} = imag(i(va_{tag}))/{omega:.8g}")
            control.append(f"echo cap {v:.4g} " + " ".join(f"$&c_{tag}" for tag, *_ in names))
            control.append("destroy all")
        deck = "\n".join([f"* HEAD capacitance at {corner}", kit.corner_header(corner).rstrip(),
                          "VDD vdd 0 {vdd}", *lines, ".control", "set num_threads=1", *control,
                          ".endc", ".end"]) + "\n"
        log = kit.run_ngspice(deck, RUNS / f"head_{well.lower()}_{corner}", "head")
        samples = [[float(x) for x in line.split()[1:]] for line in log.splitlines()
                   if line.startswith("cap ")]
        if len(samples) != len(points):
            raise RuntimeError(f"HEAD sweep at {corner} returned {len(samples)} points")
        samples = np.array(samples)
        for k, (tag, model, tag_well, fingers) in enumerate(names):
            if tag_well != well:
                continue
            average = np.trapezoid(samples[:, k + 1], samples[:, 0]) / HEAD_SWING
            per_um = float(average) / WIDTH_UM
            rows.append((corner, model, fingers, per_um, 6 * per_um))
    return rows


# INVERTER DELAY
def delay_corner(corner):
    vdd = vdd_of(corner)
    rise_at, fall_at, stop = 0.2e-9, 3.2e-9, 6.2e-9
    lines = [f"VIN in 0 pwl(0 0 {rise_at:g} 0 {rise_at + EDGE / 0.8:g} {vdd:g} "
             f"{fall_at:g} {vdd:g} {fall_at + EDGE / 0.8:g} 0)"]
    vectors = ["v(in)"]
    cases = []
    for width in INVERTER_WIDTHS:
        for load in INVERTER_LOADS:
            tag = f"{len(cases)}"
            lines += [device_line(f"n{tag}", "nfet_01v8", f"o{tag}", "in", "0", "0", width, 0.15),
                      device_line(f"p{tag}", "pfet_01v8", f"o{tag}", "in", "vdd", "vdd",
                                  2 * width, 0.15),
                      f"CL{tag} o{tag} 0 {load:g}"]
            vectors.append(f"v(o{tag})")
            cases.append((width, load))
    analysis = f"save {' '.join(vectors)}\ntran 1p {stop:g}"
    columns = simulate(f"inverter delay at {corner}", corner, lines, analysis, vectors,
                       f"delay_{corner}")
    time, vin = columns[0], columns[1]
    half = vdd / 2
    input_rise = crossing(time, vin, half, rising=True)
    input_fall = crossing(time, vin, half, rising=False)
    rows = []
    for (width, load), output in zip(cases, columns[2:]):
        fall = crossing(time, output, half, rising=False)
        rise = crossing(time, output, half, rising=True, after=input_fall)
        rows.append((corner, width, 2 * width, load * 1e15, (fall - input_rise) * 1e12,
                     (rise - input_fall) * 1e12))
    return rows


def crossing(time, values, level, rising, after=0.0):
    above = values > level
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        if (rising and above[k] and not above[k - 1]) or (not rising and above[k - 1] and not above[k]):
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return float(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return float("nan")


# RANGE 1 SWEEP
def strike_expression(charge):
    scale = charge / (STRIKE_FALL - STRIKE_RISE)
    return (f"{scale:.6g}*(exp(-(time-{STRIKE_AT:g})/{STRIKE_FALL:g})"
            f"-exp(-(time-{STRIKE_AT:g})/{STRIKE_RISE:g}))*u(time-{STRIKE_AT:g})")


def range1_case(corner, well):
    """The well's kit devices struck in parallel with an ideal resistor R = tau1 / C."""
    vdd = vdd_of(corner)
    capacitance = wells.well_capacitance(well, corner)["total"]
    lines = [".subckt well_load w vdd", *wells.load_lines(well, "w"), ".ends well_load"]
    vectors = []
    cases = []
    for tau in TAU1:
        for charge in CHARGES:
            tag = f"{len(cases)}"
            rail = "0" if well == "PB" else "vdd"
            strike = (f"BS{tag} vdd w{tag}" if well == "PB" else f"BS{tag} w{tag} 0")
            lines += [f"XW{tag} w{tag} vdd well_load", f"R{tag} w{tag} {rail} {tau / capacitance:.6g}",
                      f"{strike} I={strike_expression(charge)}"]
            vectors.append(f"v(w{tag})")
            cases.append((tau, charge))
    analysis = f"save {' '.join(vectors)}\ntran 2p 6n 0 2p"
    columns = simulate(f"range 1 strike at {corner}", corner, lines, analysis, vectors,
                       f"range1_{well.lower()}_{corner}")
    time = columns[0]
    rows = []
    for (tau, charge), voltage in zip(cases, columns[1:]):
        swing = voltage - voltage[0] if well == "PB" else voltage[0] - voltage
        above = time_above(time, swing, THRESHOLD_V)
        rows.append((corner, well, tau * 1e9, charge * 1e15, capacitance * 1e15,
                     tau / capacitance, float(swing.max()), above * 1e9))
    return rows


def time_above(time, values, level):
    inside = values > level
    total = 0.0
    for k in range(1, len(time)):
        if inside[k] and inside[k - 1]:
            total += time[k] - time[k - 1]
        elif inside[k] != inside[k - 1]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            edge = time[k - 1] + fraction * (time[k] - time[k - 1])
            total += (time[k] - edge) if inside[k] else (edge - time[k - 1])
    return float(total)


# TABLES
def main():
    OUT.mkdir(parents=True, exist_ok=True)

    results = run_all([(gm_id_corner, c) for c in CORNERS])
    write_csv("gm_id.csv", ["corner", "device", "vgs_v", "id_a_per_um", "gm_over_id_per_v"],
              [row for rows in results for row in rows])

    results = run_all([(sense_corner, c) for c in CORNERS])
    write_csv("sense_current.csv",
              ["corner", "device", "drive", "vgs_v", "id_a_per_um", "ibody_a_per_um"],
              [row for rows in results for row in rows])

    results = run_all([(leakage_corner, c) for c in CORNERS])
    write_csv("off_current.csv", ["corner", "device", "vds_v", "ioff_a_per_um"],
              [row for rows in results for row in rows])

    results = run_all([(tie_corner, c, m) for c in CORNERS for m in TIE_MODELS])
    write_csv("tie_resistance.csv",
              ["corner", "device", "w_um", "l_um", "r_10mv_ohm", "r_225mv_ohm"],
              [row for rows in results for row in rows])

    results = run_all([(head_corner, c) for c in CORNERS])
    write_csv("head_capacitance.csv",
              ["corner", "device", "fingers", "c_drain_f_per_um", "c_head_f_per_um"],
              [row for rows in results for row in rows])

    results = run_all([(delay_corner, c) for c in CORNERS])
    write_csv("delay.csv", ["corner", "wn_um", "wp_um", "load_ff", "tphl_ps", "tplh_ps"],
              [row for rows in results for row in rows])

    results = run_all([(range1_case, c, w) for c in ("ss", "ff") for w in ("PB", "NB")])
    write_csv("range1_sweep.csv",
              ["corner", "well", "tau1_ns", "q_fc", "c_well_ff", "r_ohm", "peak_v",
               "above_0p3v_ns"],
              [row for rows in results for row in rows])

    for path in sorted(OUT.glob("*.csv")):
        print(path.relative_to(kit.ROOT))


if __name__ == "__main__":
    main()
