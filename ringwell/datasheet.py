import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ringwell import kit

CONFIGURATIONS = ("ringwell", "ringwell_core")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
CURVE_DECAY_PS = 100
CURVE_RANGES = (0, 1)
POLARITIES = ("n", "p")
WELL = {"n": "p-well", "p": "n-well"}
STRIKE = {"n": "NMOS drain in its p-well", "p": "PMOS drain in its n-well"}
PICTURE_SIZE_IN = (6.4, 4.2)
PICTURE_DPI = 100
PICTURE_MAX_BYTES = 100_000

# Rows whose figure is not a circuit simulation, by name
SOURCE_BY_PREFIX = (("model_", "model"), ("logic_", "RTL simulation"), ("flow_", "routed controller"))

# signoff writes "schematic" where a library cell without layout is simulated, "layout" for an
# extracted block, and "configured" where the bench's own netlist is used as it stands. The keeper
# and bias loop benches include the schematic heads and tails, so "configured" reads as schematic.
SOURCE_BY_NETLIST = {
    ("ringwell", "schematic"): "extracted core, schematic inputs and output stage",
    ("ringwell", "configured"): "schematic cells of the bench",
    ("ringwell_core", "schematic"): "extracted core",
    ("ringwell_core", "layout"): "extracted core",
}
DEFAULT_SOURCE = {
    "ringwell": "extracted core, schematic inputs and output stage",
    "ringwell_core": "extracted core",
}

WHERE_WORDS = {"pol": {"0": "p-well", "1": "n-well"}}
WHERE_NAMES = {"hit": "chain", "rng": "range"}

PORT_FUNCTIONS = {
    "clk": "clock, 100 MHz",
    "rst_n": "system reset, active low",
    "en_req": "requested EN of the sensor",
    "rng_req": "requested RNG of the sensor",
    "alarm_clear": "clears alarm and strike_count",
    "alarm": "set by the first strike and held until alarm_clear",
    "strike_count": "strikes since alarm_clear, saturating",
    "ready": "the sensor is armed with the requested settings",
    "flag": "FLAG of the sensor",
    "sensor_rst": "drives RST of the sensor",
    "sensor_en": "drives EN of the sensor",
    "sensor_rng": "drives RNG of the sensor",
}
PARAMETER_FUNCTIONS = {"COUNT_WIDTH": "width of strike_count"}


class DatasheetError(Exception):
    pass


# CONFIGURATION

@dataclass
class Row:
    name: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    configuration: str
    project: bool

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}{unit}"
        return f"at least {number(self.minimum)}{unit}"


@dataclass
class Configuration:
    name: str
    corners: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    files: list = field(default_factory=list)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(root, name):
    configuration = Configuration(name)
    read_configuration_file(root, Path("signoff") / f"{name}.toml", configuration)
    if not configuration.corners:
        raise DatasheetError(f"signoff/{name}.toml: no corner")
    return configuration


def read_configuration_file(root, relative, configuration):
    """Add a configuration file's corners and rows, those of its includes first."""
    data = read_toml(root / relative)
    configuration.files.append(relative.as_posix())
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        read_configuration_file(root, Path(path), configuration)
    locked = relative.name.endswith(".limits.toml")

    for corner in data.get("corner", []):
        try:
            configuration.corners[corner["name"]] = {
                "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{relative}: a corner lacks its name, process, vdd or temp") from None

    for spec in data.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{relative}: a [[spec]] row lacks its name or its limit")
        configuration.rows.append(Row(
            name=spec["name"], about=spec.get("about", spec["name"]), unit=spec.get("unit", ""),
            minimum=spec.get("min"), maximum=spec.get("max"), stretch=bool(spec.get("stretch", False)),
            configuration=configuration.name, project=not locked))


# SIGN-OFF OUTPUTS

@dataclass
class Value:
    corner: str
    where: dict
    value: float
    unit: str
    netlist: str


def parse_where(text, corners, origin):
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{origin}: where {text!r} does not start with a corner of the run")
    where = {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            where["sample"] = rest.pop(0)
        elif re.fullmatch(r"\w+=\S+", word):
            key, value = word.split("=", 1)
            where[key] = value
        else:
            raise DatasheetError(f"{origin}: unreadable word {word!r} in where {text!r}")
    return words[0], where


def read_values(path, corners):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or tuple(reader.fieldnames) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is {reader.fieldnames}, not {','.join(VALUE_COLUMNS)}")
    values = {}
    for record in reader:
        origin = f"{path}:{reader.line_num}"
        if None in record or None in record.values():
            raise DatasheetError(f"{origin}: not five columns")
        try:
            value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{origin}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{origin}: value {record['value']!r} is not finite")
        corner, where = parse_where(record["where"], corners, origin)
        values.setdefault(record["row"], []).append(
            Value(corner, where, value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_report(path, name):
    report = read_json(path)
    try:
        if report["name"] != name:
            raise DatasheetError(f"{path}: the report of {report['name']!r}, not of {name!r}")
        spec = report["checks"]["spec"]
        items = {item["name"]: {"status": item["status"], "text": item["text"]} for item in spec["items"]}
        absent = [key for key in ("figures", "inputs", "verdict", "not_run") if key not in report]
        notes = list(spec.get("notes", []))
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} where a sign-off report has one") from None
    if absent:
        raise DatasheetError(f"{path}: no {', '.join(absent)}")
    return report, items, notes


# RUN IDENTITY

def git(root, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not installed") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def changed_inputs(root, report, files):
    changed = set()
    for path, digest in report["inputs"].items():
        try:
            found = hashlib.sha256((root / path).read_bytes()).hexdigest()
        except FileNotFoundError:
            found = None
        if found != digest:
            changed.add(path)
    tracked = sorted(set(report["inputs"]) | set(files))
    for line in git(root, "status", "--porcelain", "--", *tracked).splitlines():
        changed.add(line[3:].strip())
    return sorted(changed)


@dataclass
class Run:
    name: str
    commit: str
    date: str
    verdict: str
    changed: list

    def label(self):
        return f"{self.commit}, {self.date}"


def run_of(root, name, report_path, report, files):
    head = git(root, "rev-parse", "--short", "HEAD").strip()
    changed = changed_inputs(root, report, files)
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    commit = head + ("+changes" if changed else "")
    return Run(name, commit, stamp.strftime("%Y-%m-%d"), report["verdict"], changed)


# RESULTS

@dataclass
class Result:
    row: Row
    worst: str
    corner: str
    source: str
    status: str
    run: Run


def number(value):
    if value == 0:
        return "0"
    return f"{value:.3g}"


def source_of(row, netlists):
    for prefix, source in SOURCE_BY_PREFIX:
        if row.name.startswith(prefix):
            return source
    if not netlists:
        return DEFAULT_SOURCE[row.configuration]
    sources = []
    for netlist in sorted(netlists):
        key = (row.configuration, netlist)
        if key not in SOURCE_BY_NETLIST:
            raise DatasheetError(f"{row.configuration}: row {row.name} has netlist {netlist!r}, "
                                 f"which the datasheet cannot name")
        sources.append(SOURCE_BY_NETLIST[key])
    return " and ".join(dict.fromkeys(sources))


def describe_where(key, value):
    if key in WHERE_WORDS and value in WHERE_WORDS[key]:
        return WHERE_WORDS[key][value]
    if key in WHERE_NAMES:
        return f"{WHERE_NAMES[key]} {value}"
    return f"{key}={value}"


def worst_of(row, values, corner_order):
    """The worst value against the row's bound and the corner cell that names where it fell."""
    if row.maximum is not None:
        worst = max(value.value for value in values)
    else:
        worst = min(value.value for value in values)
    at_worst = [value for value in values if value.value == worst]

    if len(at_worst) == 1:
        varying = [key for key in at_worst[0].where
                   if key != "sample" and len({value.where.get(key) for value in values}) > 1]
        details = ", ".join(describe_where(key, at_worst[0].where[key]) for key in varying)
        corner = at_worst[0].corner + (f" ({details})" if details else "")
    else:
        corners = {value.corner for value in at_worst}
        corner = ", ".join(name for name in corner_order if name in corners)
    return worst, corner


def figure_of(report, name):
    for key in (f"spec.{name}", f"spec.{name}.schematic"):
        if key in report["figures"]:
            return report["figures"][key]
    return None


def not_measured_reason(row, report, items, notes):
    """Why report.json has no figure for the row, or None where it does not say."""
    if row.name in report["not_run"] or "spec" in report["not_run"]:
        return "not run"
    item = items.get(row.name)
    if item is not None and item["status"] != "pass":
        return item["text"]
    if row.stretch and any(note.startswith(f"stretch row {row.name},") for note in notes):
        return "stretch row without a figure"
    return None


def results_of(configuration, report, items, notes, values, run):
    results = []
    corner_order = list(configuration.corners)
    names = {row.name for row in configuration.rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise DatasheetError(f"{configuration.name}: values.csv has rows that the configuration "
                             f"does not hold: {', '.join(unknown)}")

    for row in configuration.rows:
        figure = figure_of(report, row.name)
        row_values = values.get(row.name, [])
        item = items.get(row.name) or items.get(f"{row.name}/schematic")

        if figure is None:
            if row_values:
                raise DatasheetError(f"{configuration.name}: row {row.name} has values in values.csv "
                                     "but no figure in report.json")
            if not_measured_reason(row, report, items, notes) is None:
                raise DatasheetError(f"{configuration.name}: row {row.name} has no figure, and "
                                     "report.json does not say that it was not run or not measured")
            results.append(Result(row, "not measured", "none", source_of(row, set()),
                                  "stretch" if row.stretch else "unmet", run))
            continue

        if not row_values:
            raise DatasheetError(f"{configuration.name}: row {row.name} has a figure in report.json "
                                 "but no value in values.csv")
        worst, corner = worst_of(row, row_values, corner_order)
        if not math.isclose(worst, figure, rel_tol=1e-6, abs_tol=1e-12):
            raise DatasheetError(f"{configuration.name}: row {row.name} is {figure} in report.json "
                                 f"but its worst value in values.csv is {worst}")

        if row.stretch:
            status = "stretch"
        elif item is None:
            raise DatasheetError(f"{configuration.name}: row {row.name} has a figure but no item "
                                 "in report.json")
        elif item["status"] == "pass":
            status = "met"
        elif item["status"] == "fail":
            status = "unmet"
        else:
            raise DatasheetError(f"{configuration.name}: row {row.name} has status "
                                 f"{item['status']!r}, which is neither pass nor fail")

        units = {value.unit for value in row_values}
        if len(units) > 1:
            raise DatasheetError(f"{configuration.name}: row {row.name} mixes units {sorted(units)}")
        unit = units.pop() or row.unit
        worst_text = number(worst) + (f" {unit}" if unit else "")
        source = source_of(row, {value.netlist for value in row_values})
        results.append(Result(row, worst_text, corner, source, status, run))
    return results


# DETECTION MAP

def fail_map(path, text):
    raise DatasheetError(f"{path}: {text}")


def numbers_or_none(path, values, what):
    if not isinstance(values, list):
        fail_map(path, f"{what} is not a list")
    for value in values:
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            fail_map(path, f"{what} holds {value!r}, which is neither a number nor null")
    return values


def read_map(path, corners):
    data = read_json(path)

    needed = ("command", "seed", "samples", "commit", "corners", "charge_fc", "decay_ps", "maps",
              "delay_vs_charge", "threshold_fc", "yield")
    if not isinstance(data, dict):
        fail_map(path, "not a JSON object")
    missing = [key for key in needed if key not in data]
    if missing:
        fail_map(path, f"no {', '.join(missing)}")

    # The model must stand at the corners of the sign-off run that it is printed beside
    for name, corner in data["corners"].items():
        if name not in corners:
            fail_map(path, f"corner {name} is not a sign-off corner")
        try:
            same = (corner["process"] == corners[name]["process"]
                    and math.isclose(float(corner["vdd"]), corners[name]["vdd"])
                    and math.isclose(float(corner["temp"]), corners[name]["temp"]))
        except (KeyError, TypeError, ValueError):
            fail_map(path, f"corner {name} lacks its process, vdd or temp")
        if not same:
            fail_map(path, f"corner {name} is {corner}, not the sign-off corner {corners[name]}")

    charges = numbers_or_none(path, data["charge_fc"], "charge_fc")
    decays = numbers_or_none(path, data["decay_ps"], "decay_ps")
    if not charges or not decays or None in charges or None in decays:
        fail_map(path, "charge_fc and decay_ps must be lists of numbers")

    def keyed(entry, what, extra=()):
        if not isinstance(entry, dict):
            fail_map(path, f"an entry of {what} is not an object")
        absent = [key for key in ("corner", "range", "pol", *extra) if key not in entry]
        if absent:
            fail_map(path, f"an entry of {what} has no {', '.join(absent)}")
        if entry["corner"] not in data["corners"] or entry["pol"] not in POLARITIES \
                or entry["range"] not in CURVE_RANGES or isinstance(entry["range"], bool):
            fail_map(path, f"an entry of {what} is at corner {entry['corner']!r}, range {entry['range']!r}, "
                           f"pol {entry['pol']!r}")

    for entry in data["maps"]:
        keyed(entry, "maps", ("delay_ns",))
        grid = entry["delay_ns"]
        if not isinstance(grid, list) or len(grid) != len(charges):
            fail_map(path, "a map does not hold one line per charge")
        for line in grid:
            if len(numbers_or_none(path, line, "a map line")) != len(decays):
                fail_map(path, "a map line does not hold one delay per decay time")

    for entry in data["delay_vs_charge"]:
        keyed(entry, "delay_vs_charge", ("decay_ps", "charge_fc", "delay_ns"))
        curve_charges = numbers_or_none(path, entry["charge_fc"], "a curve's charge_fc")
        if None in curve_charges or len(numbers_or_none(path, entry["delay_ns"], "a curve's delay_ns")) \
                != len(curve_charges):
            fail_map(path, "a curve does not hold one delay per charge")

    for entry in data["threshold_fc"]:
        keyed(entry, "threshold_fc", ("decay_ps", "nominal", "sigma"))
        # A null nominal is a threshold above the model's search range, and a null sigma one that
        # no sample or only one found within it
        nominal, sigma = numbers_or_none(path, [entry["nominal"], entry["sigma"]], "a threshold")
        if nominal is None and sigma is not None:
            fail_map(path, "a threshold has a sigma but no nominal")

    for entry in data["yield"]:
        keyed(entry, "yield", ("test", "passing", "samples"))
        passing, samples = entry["passing"], entry["samples"]
        if not all(isinstance(count, int) and not isinstance(count, bool) for count in (passing, samples)) \
                or not 0 <= passing <= samples or samples == 0:
            fail_map(path, f"yield {passing!r} of {samples!r} is not a count")
    return data


CHARGE_TICKS = (5, 10, 20, 30, 40, 50, 60)


def curve(data, corner, rng, pol):
    for entry in data["delay_vs_charge"]:
        point = (entry["corner"], entry["range"], entry["pol"], entry["decay_ps"])
        if point == (corner, rng, pol, CURVE_DECAY_PS):
            return entry
    return None


def curves_picture(data, path):
    """Flag delay against charge at 100 ps decay, as PNG bytes."""
    needed = [(corner, rng, pol) for corner in data["corners"] for rng in CURVE_RANGES for pol in POLARITIES]
    absent = [point for point in needed if curve(data, *point) is None]
    if absent:
        points = ", ".join(f"{corner} range {rng} pol {pol}" for corner, rng, pol in absent)
        fail_map(path, f"no delay_vs_charge curve at {points}, {CURVE_DECAY_PS} ps decay")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    colors = dict(zip(data["corners"], ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")))
    figure, axes = plt.subplots(1, len(CURVE_RANGES), figsize=PICTURE_SIZE_IN, dpi=PICTURE_DPI, sharey=True)
    for axis, rng in zip(axes, CURVE_RANGES):
        for corner in data["corners"]:
            for pol in POLARITIES:
                entry = curve(data, corner, rng, pol)
                delays = [math.nan if delay is None else delay for delay in entry["delay_ns"]]
                axis.plot(entry["charge_fc"], delays, color=colors[corner],
                          linestyle="-" if pol == "n" else "--", marker="o", markersize=2.5,
                          linewidth=1.2, label=f"{corner}, {WELL[pol]}")
        axis.axhline(2, color="0.5", linewidth=0.8, linestyle=":")
        if min(data["charge_fc"]) > 0:
            axis.set_xscale("log")
        ticks = [charge for charge in data["charge_fc"] if charge in CHARGE_TICKS]
        axis.set_xticks(ticks, [number(charge) for charge in ticks])
        axis.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
        axis.set_title(f"Range {rng}", fontsize=9)
        axis.set_xlabel("Charge (fC)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Flag delay (ns)", fontsize=8)
    axes[0].set_ylim(bottom=0)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=6.5, frameon=False,
                  handlelength=2.5, columnspacing=1.2)
    figure.suptitle(f"Model figures: flag delay against charge, {CURVE_DECAY_PS} ps decay\n"
                    "(no point where the model gives no flag within 20 ns)", fontsize=8.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=PICTURE_DPI, metadata={"Software": None})
    plt.close(figure)
    picture = stream.getvalue()
    if len(picture) > PICTURE_MAX_BYTES:
        raise DatasheetError(f"the delay picture is {len(picture)} bytes, over {PICTURE_MAX_BYTES}")
    return picture


# CONTROLLER

PARAMETER_LINE = re.compile(r"parameter\s+(?:int\s+|integer\s+)?(\w+)\s*=\s*([^,]+?)\s*,?$")
PORT_LINE = re.compile(r"(input|output|inout)\s+(?:logic\s+|wire\s+|reg\s+)?(\[[^\]]+\]\s*)?(\w+)\s*,?$")
HEADER_PUNCTUATION = re.compile(r"[()#,;\s]*")


def read_controller(path):
    """Parameters and ports of the controller's ANSI module header."""
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\s*module\s+ringwell_ctrl\b", line)), None)
    if start is None:
        raise DatasheetError(f"{path}: no module ringwell_ctrl")

    parameters, ports = [], []
    for line_number, line in enumerate(lines[start:], start + 1):
        code, _, comment = line.partition("//")
        code, comment = code.strip(), comment.strip()
        if line_number == start + 1:
            code = re.sub(r"^module\s+ringwell_ctrl", "", code).strip()
        if match := PARAMETER_LINE.match(code):
            parameters.append({"name": match[1], "default": match[2], "comment": comment})
        elif match := PORT_LINE.match(code):
            ports.append({"direction": match[1], "range": (match[2] or "").strip(), "name": match[3],
                          "comment": comment})
        elif not HEADER_PUNCTUATION.fullmatch(code):
            raise DatasheetError(f"{path}:{line_number}: unread line in the module header: {line.strip()!r}")
        if code.endswith(");"):
            break
    else:
        raise DatasheetError(f"{path}: the module header does not end")
    if not ports:
        raise DatasheetError(f"{path}: the module header has no port")
    return parameters, ports


def port_width(text, parameters):
    if not text:
        return "1"
    defaults = {parameter["name"]: parameter["default"] for parameter in parameters}
    if match := re.fullmatch(r"\[\s*(\w+)\s*-\s*1\s*:\s*0\s*\]", text):
        name = match[1]
        return f"{name} ({defaults[name]})" if name in defaults else name
    if match := re.fullmatch(r"\[\s*(\d+)\s*:\s*0\s*\]", text):
        return str(int(match[1]) + 1)
    return text


def described(name, functions, comment, path):
    text = functions.get(name, "")
    if text and comment:
        return f"{text} ({comment})"
    if not (text or comment):
        raise DatasheetError(f"{path}: {name} has no comment, and the datasheet has no words for it")
    return text or comment


# PENDING ROWS

def read_pending(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{line_number}: {parts[0]!r} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


# DOCUMENT

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        cells = [cell(text) for text in line]
        if any(not text.strip() for text in cells):
            raise DatasheetError(f"a table line would have a blank cell: {cells}")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def link(out, path):
    return Path(os.path.relpath(path, out.parent)).as_posix()


def relative(root, path):
    return Path(os.path.relpath(path, root)).as_posix()


DESIGN = """\
ringwell is a bulk built-in current sensor for the logic of a secure microcontroller on SKY130
(sky130A, 1.8 V devices). The monitored logic sits in deep n-well islands, and the sensor raises
FLAG when a laser or particle strike pushes one of their wells away from its rail.

Each monitored well has a head of its own. The head ties the well to its rail through a
long-channel device and senses the well's excursion with a wide sense device, which idles at a
current set by its tail's bias and sees the well through a MIM capacitor. Six p-well heads share
the NMOS tail and six n-well heads the PMOS tail. Each tail is a latch with positive feedback,
and FLAG rises when either tail flips. FLAG then stays high until RST.

- RNG selects the fine range (0) or the coarse range (1). Range 1 switches a second tie device
  into every head, so a larger charge is needed to flag.
- The keeper of each tail is mirrored from idle sense devices in that tail, so it follows the
  six idle heads over process, supply and temperature.
- The n-well tail reads its head node through a coupled and biased inverter, which trips about
  0.25 V above the node's rest level at every corner.
- The wells carry no offset in normal operation, and nothing is trimmed.

The design follows the modular bulk built-in current sensor (mBBICS) paper, sections III.B to
III.D, with heads and tails of its own.
"""

PINS = (
    ("VDD", "supply", "shared with the monitored logic, one domain"),
    ("VSS", "supply", "ground"),
    ("RST", "input", "high clears FLAG and holds both tails in reset, low arms them"),
    ("EN", "input", "low holds both tails in reset and FLAG low"),
    ("RNG", "input", "0 fine range, 1 coarse range"),
    ("FLAG", "output", "high from a detected strike until RST, low while the tails are disarmed"),
    ("PB0..PB5", "analog", "p-well of monitored chain k, tied to VSS in its head"),
    ("NB0..NB5", "analog", "n-well of monitored chain k, tied to VDD in its head"),
)

TIMING = (
    ("RST held after VDD is in range", "at least 60 us, while the sense bias settles"),
    ("RNG and EN changes", "only while RST is held high"),
    ("RST held after an RNG or EN change", "at least 60 ns"),
    ("RST pulse width", "at least 2 ns"),
    ("RST released after a strike (re-arm)", "no sooner than three tie time constants"),
)


def operating_table(corners):
    typical = corners.get("tt")
    rows = []
    for label, key, unit in (("Supply VDD", "vdd", "V"), ("Temperature", "temp", "C")):
        levels = [corner[key] for corner in corners.values()]
        rows.append((label, number(min(levels)), number(typical[key]) if typical else "not given",
                     number(max(levels)), unit))
    return table(("Condition", "Min", "Typ", "Max", "Unit"), rows)


def write_document(out, picture_name, runs, configurations, results, data, pending, controller,
                   map_picture, layout_picture, inputs):
    corners = configurations["ringwell"].corners
    parts = [f"<!-- Generated by make datasheet (python3 -m ringwell.datasheet) from {', '.join(inputs)}. "
             "Do not edit by hand. -->\n",
             "# ringwell strike sensor\n", DESIGN]

    parts += ["## Pins\n", table(("Pin", "Direction", "Function"), PINS)]

    parts += ["## Operating conditions\n",
              "The sensor is specified over this range, whose ends are the slow and fast sign-off corners.\n",
              operating_table(corners),
              "The reset, range and enable pins must follow these rules.\n",
              table(("Rule", "Requirement"), TIMING),
              "A strike raises its well, which decays back to the rail with the tie time constant. A "
              "re-arm before the well has settled flags the same strike again.\n"]

    parts += ["## Results\n",
              "We take every figure from the last sign-off runs. The worst is taken over corners, struck "
              "chains, polarities and mismatch samples. A flag delay of 20 ns is the bench's whole "
              "window, which means that no flag was seen within it. Unless its source says otherwise, a "
              "row of signoff/ringwell.toml runs on the drawn core after extraction, with the schematic input and output stages and "
              "the monitored load around it. The rows of signoff/ringwell_core.toml hold the extracted "
              "core alone.\n",
              table(("Corner", "Process", "VDD (V)", "Temperature (C)"),
                    [(name, corner["process"], number(corner["vdd"]), number(corner["temp"]))
                     for name, corner in corners.items()]),
              table(("Run", "Verdict", "Commit", "Date", "Inputs that differ from the commit"),
                    [(f"signoff run signoff/{run.name}.toml", run.verdict, run.commit, run.date,
                      ", ".join(run.changed) or "none") for run in runs.values()]),
              "The commit is `git rev-parse --short HEAD` when the datasheet is made. It is marked "
              "+changes where an input of the run has uncommitted changes, or where its hash differs "
              "from the one that report.json records. The date is the modification time of "
              "report.json, in UTC.\n",
              table(("Row", "About", "Limit", "Worst", "Corner", "Source", "Status", "Run"),
                    [(f"`{result.row.name}`" + (" (project row)" if result.row.project else ""),
                      result.row.about, result.row.limit(), result.worst, result.corner, result.source,
                      result.status, result.run.label()) for result in results]),
              "A stretch row is printed and gates nothing. A row that is not measured stands in the "
              "pending list below.\n"]

    parts += ["## Detection map and yield\n",
              f"Every figure of this section comes from the model (ringwell/model.py), not from "
              f"transistor runs. The map was recorded by `{data['command']}` at commit {data['commit']}, "
              f"with seed {data['seed']} and {data['samples']} samples. A strike on an NMOS drain raises its "
              "p-well, and one on a PMOS drain its n-well.\n",
              table(("Corner", "Range", "Struck drain", "Decay (ps)", "Threshold (fC)", "Sigma (fC)"),
                    [(entry["corner"], entry["range"], STRIKE[entry["pol"]], number(entry["decay_ps"]),
                      "none below 200" if entry["nominal"] is None else number(entry["nominal"]),
                      "none" if entry["sigma"] is None else number(entry["sigma"]))
                     for entry in data["threshold_fc"]]),
              table(("Corner", "Range", "Struck drain", "Test", "Passing", "Yield"),
                    [(entry["corner"], entry["range"], STRIKE[entry["pol"]], entry["test"],
                      f"{entry['passing']} of {entry['samples']}",
                      f"{100 * entry['passing'] / entry['samples']:.1f} %") for entry in data["yield"]]),
              f"![Detection map (model)]({link(out, map_picture)})\n"]

    parts += ["## Curves\n",
              f"![Flag delay against charge (model)]({picture_name})\n",
              "Flag delay against charge at 100 ps decay, from the model's delay_vs_charge curves, at "
              "each corner, for both polarities and both ranges. The detection map is in the section "
              "above.\n",
              f"![Core layout]({link(out, layout_picture)})\n",
              "The drawn core (ringwell_core), both tails and twelve heads.\n"]

    if controller is not None:
        path, parameters, ports = controller
        parts += ["## Controller\n",
                  "The controller (rtl/ringwell_ctrl.sv) counts strikes, re-arms the sensor and applies "
                  "RNG and EN under RST by the rules above. Its bench and flow figures are the logic and "
                  "flow rows of the results.\n",
                  table(("Parameter", "Default", "Meaning"),
                        [(f"`{parameter['name']}`", parameter["default"],
                          described(parameter["name"], PARAMETER_FUNCTIONS, parameter["comment"], path))
                         for parameter in parameters]),
                  table(("Port", "Direction", "Width", "Function"),
                        [(f"`{port['name']}`", port["direction"], port_width(port["range"], parameters),
                          described(port["name"], PORT_FUNCTIONS, port["comment"], path))
                         for port in ports])]

    parts += ["## Pending rows\n",
              "These rows are not met or not built yet. Each reason, with its best figure, is copied "
              "from signoff/pending.\n"]
    parts.append(table(("Item", "Best figure and reason"), [(f"`{key}`", reason) for key, reason in pending])
                 if pending else "No row is pending.\n")
    return "\n".join(parts)


# MAIN

def build(root, out, signoff_dir, map_path, map_picture, pending_path, rtl_path, layout_picture):
    configurations = {name: read_configuration(root, name) for name in CONFIGURATIONS}
    runs, results, inputs = {}, [], []
    for name, configuration in configurations.items():
        folder = signoff_dir / name
        report_path = folder / "report.json"
        report, items, notes = read_report(report_path, name)
        values = read_values(folder / "spec" / "values.csv", configuration.corners)
        runs[name] = run_of(root, name, report_path, report, configuration.files)
        results += results_of(configuration, report, items, notes, values, runs[name])
        inputs += configuration.files + [relative(root, folder)]

    results.sort(key=lambda result: result.row.project)

    data = read_map(map_path, configurations["ringwell"].corners)
    picture = curves_picture(data, map_path)
    pending = read_pending(pending_path)
    for picture_path in (map_picture, layout_picture):
        if not picture_path.is_file():
            raise DatasheetError(f"{picture_path}: missing")

    controller = None
    if rtl_path.is_file():
        controller = (rtl_path, *read_controller(rtl_path))
    inputs += [relative(root, path) for path in (map_path, pending_path)]
    if controller is not None:
        inputs.append(relative(root, rtl_path))

    picture_path = out.parent / "delay_vs_charge.png"
    text = write_document(out, picture_path.name, runs, configurations, results, data, pending,
                          controller, map_picture, layout_picture, inputs)
    return text, picture_path, picture


def write_atomically(path, content):
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    if isinstance(content, bytes):
        scratch.write_bytes(content)
    else:
        scratch.write_text(content)
    os.replace(scratch, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringwell.datasheet")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--root", type=Path, default=kit.ROOT)
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff"))
    parser.add_argument("--map", type=Path, default=Path("build/map/map.json"))
    parser.add_argument("--map-picture", type=Path, default=Path("doc/map.png"))
    parser.add_argument("--layout-picture", type=Path, default=Path("doc/core_layout.png"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--rtl", type=Path, default=Path("rtl/ringwell_ctrl.sv"))
    arguments = parser.parse_args(argv)

    root = arguments.root.resolve()
    out = arguments.out if arguments.out.is_absolute() else Path.cwd() / arguments.out
    try:
        text, picture_path, picture = build(
            root, out, root / arguments.signoff, root / arguments.map, root / arguments.map_picture,
            root / arguments.pending, root / arguments.rtl, root / arguments.layout_picture)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    write_atomically(picture_path, picture)
    write_atomically(out, text)
    print(f"wrote {out} and {picture_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
