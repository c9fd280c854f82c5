import argparse
import dataclasses
import datetime
import os
import re
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "ringwell_core"
SCHEMATIC = ["ringwell_core", "ringwell_head_n", "ringwell_head_p", "ringwell_tail_n", "ringwell_tail_p"]

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20), "npc": (95, 20),
    "hvtp": (78, 44), "dnwell": (64, 18),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", False, False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True, False),
    "sky130_fd_pr__pfet_01v8": ("p", False, False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True, False),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", False, False),
    "sky130_fd_pr__nfet_g5v0d10v5": ("n", False, True),
    "sky130_fd_pr__pfet_g5v0d10v5": ("p", False, True),
}
HVT = {"sky130_fd_pr__pfet_01v8_hvt"}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# DIMENSIONS, NM
GRID = 5
CONTACT = 170
CONTACT_PITCH = 360
COLUMN = 260
TRACK = 260
STRAP = 140
RAIL = 600
TRACK_SPACE = 200
CHANNEL_MARGIN = 400
ROW_MARGIN = 250
ROW_SEPARATION = 3000
GUARD = 1000
PAD = 370

# ISOLATED P-WELLS
# A deep n-well holds one or more p-wells, each an opening in the n-well that covers the rest of
# the deep n-well and rings it, and each tapped to its own net
HOLE_MARGIN = 400
RING_INSIDE = 1030
RING_OUTSIDE = 400
DEEP_GAP = 2400
DEEP_EXIT = 2000
HOLE_GAP = 2000
DEEP_KEEP = 4500

WELL_PIN = re.compile(r"[PN]B\d+$")
SUPPLIES = {"VDD", "VSS"}
PROBED = ["HEADN", "HEADP", "VBN", "VBP"]
CRITICAL = re.compile(r"^HEAD[NP]$")
PART = re.compile(r"(.+)\[(\d+):(\d+)\]")
SWITCHING = {"ARM", "ARMB", "RNGI", "RNGB", "DET", "DETB", "XTP.PARM", "XTN.NARM"}
# A head's own nodes stay off the channels, joined in li beside their row
LOCAL = re.compile(r"^XH[NP]\d\.(GATE|SN|SNB|SP|SPB|DRAIN)$")


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(text):
    value = float(re.sub(r"u$", "", text))
    result = round(value * 1000)
    if result % GRID:
        raise ValueError(f"{text} is off the {GRID} nm grid")
    return result


# SCHEMATIC

@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def w(self):
        return nm(self.params["w"])

    @property
    def l(self):
        return nm(self.params["l"])

    @property
    def nf(self):
        return int(float(self.params.get("nf", 1)))


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = re.split(r"\s[;$]", raw)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
                subcircuits[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes, params))
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None, devices=None, skipped=None):
    devices = [] if devices is None else devices
    skipped = [] if skipped is None else skipped
    mapping = mapping or {}
    circuit = subcircuits[name]

    def net(local):
        return mapping.get(local, prefix + local)

    for element, nodes, params in circuit["elements"]:
        path = prefix + element
        if element[0].upper() != "X":
            skipped.append(path)
            continue
        model, pins = nodes[-1], [net(node) for node in nodes[:-1]]
        if model.lower() in subcircuits:
            inner = dict(zip(subcircuits[model.lower()]["ports"], pins))
            flatten(subcircuits, model.lower(), path + ".", inner, devices, skipped)
        elif model in MOS or model == MIM:
            devices.append(Device(path, model, pins, params))
        else:
            raise ValueError(f"{path}: no drawing for {model}")
    return devices, skipped


def local_nets(subcircuits, name):
    """{instance path: {port: global net}} for every subcircuit instance under name."""
    found = {}
    for element, nodes, _ in subcircuits[name]["elements"]:
        model = nodes[-1].lower()
        if element[0].upper() == "X" and model in subcircuits:
            found[element] = dict(zip(subcircuits[model]["ports"], nodes[:-1]))
    return found


# ITEMS

@dataclasses.dataclass
class Terminal:
    net: str
    x: int
    y: int
    side: str


@dataclasses.dataclass
class Item:
    shapes: list
    terminals: list
    width: int
    diff: tuple = None
    implant: str = None
    well: str = None
    thick: bool = False
    tabs: list = dataclasses.field(default_factory=list)
    tap_of: str = None
    stretch: tuple = None
    before: bool = False
    body: str = None
    deep: str = None

    @property
    def key(self):
        return (self.well, self.thick)


def contact_positions(span, edge):
    count = max(1, (span - 2 * edge - CONTACT) // CONTACT_PITCH + 1)
    start = snap((span - (count - 1) * CONTACT_PITCH - CONTACT) / 2)
    return [start + index * CONTACT_PITCH for index in range(count)]


def stacked_contacts(shapes, x_center, positions):
    """Licon, li, mcon and a metal 1 strip on a vertical line of contacts."""
    x0, x1 = x_center - CONTACT // 2, x_center + CONTACT // 2
    for y in positions:
        shapes += [("licon", x0, y, x1, y + CONTACT), ("mcon", x0, y, x1, y + CONTACT)]
    shapes.append(("li", x0, positions[0] - 85, x1, positions[-1] + CONTACT + 85))
    shapes.append(("met1", x_center - COLUMN // 2, positions[0] - 60, x_center + COLUMN // 2, positions[-1] + CONTACT + 60))


def poly_contact(shapes, x_center, y0):
    """A poly pad of PAD nm square with its contact, from y0 up."""
    x0 = x_center - PAD // 2
    shapes += [("poly", x0, y0, x0 + PAD, y0 + PAD), ("npc", x0, y0, x0 + PAD, y0 + PAD)]
    shapes += [("licon", x_center - 85, y0 + 100, x_center + 85, y0 + 270),
               ("mcon", x_center - 85, y0 + 100, x_center + 85, y0 + 270),
               ("li", x_center - 85, y0 + 10, x_center + 85, y0 + 360),
               ("met1", x_center - COLUMN // 2, y0 + 40, x_center + COLUMN // 2, y0 + 330)]


def mos(device, first=0, count=None):
    """Vertical gates in a horizontal diffusion: source and drain columns leave downward, the gate upward."""
    polarity, lvt, thick = MOS[device.model]
    drain, gate, source, _ = device.nets
    count = device.nf if count is None else count
    width_finger = device.w // device.nf
    if width_finger * device.nf != device.w:
        raise ValueError(f"{device.name}: w is not a whole number of fingers")
    length, sd = device.l, 360 if thick else 300
    pitch = length + sd
    width = (count + 1) * sd + count * length
    shapes = [("diff", 0, 0, width, width_finger)]
    terminals = []
    for region in range(count + 1):
        x_center = region * pitch + sd // 2
        positions = contact_positions(width_finger, 60)
        stacked_contacts(shapes, x_center, positions)
        net = source if (first + region) % 2 == 0 else drain
        terminals.append(Terminal(net, x_center, positions[0] + CONTACT // 2, "down"))
    top = width_finger + 200
    for finger in range(count):
        x0 = sd + finger * pitch
        shapes.append(("poly", x0, -130, x0 + length, top + PAD))
    if count > 1:
        shapes.append(("poly", sd, top, width - sd, top + PAD))
    x_gate = snap(width / 2)
    poly_contact(shapes, x_gate, top)
    terminals.append(Terminal(gate, x_gate, top + 100, "up"))
    if lvt or device.model in HVT:
        shapes.append(("lvtn" if lvt else "hvtp", sd - 180, -180, width - sd + 180, width_finger + 180))
    return Item(shapes, terminals, width, (0, 0, width, width_finger), polarity,
                device.nets[3] if polarity == "p" else None, thick, body=device.nets[3])


def stack(devices, turned=()):
    """Long devices turned on end, side by side under one poly sheet: contacts at both ends, gate pad at the left.

    The first device's drain is at the top, or at the bottom if it is named in turned.
    """
    kinds = {MOS[device.model] for device in devices}
    gates = {device.nets[1] for device in devices}
    bodies = {device.nets[3] for device in devices}
    if len(kinds) != 1 or len(gates) != 1 or len(bodies) != 1:
        raise ValueError(f"a stack needs one kind, gate and body: {[device.name for device in devices]}")
    (polarity, lvt, thick), gate = kinds.pop(), gates.pop()
    sd, space = (360 if thick else 300), 500
    shapes, terminals = [], []
    x, previous, top_net, bottom_net = PAD + 150, None, None, None
    for device in devices:
        if device.nf != 1:
            raise ValueError(f"{device.name}: a stacked device has one finger")
        drain, _, source, _ = device.nets
        if top_net in (drain, source):
            top_net, bottom_net = top_net, source if top_net == drain else drain
        elif bottom_net in (drain, source):
            top_net, bottom_net = source if bottom_net == drain else drain, bottom_net
        else:
            top_net, bottom_net = (source, drain) if device.name in turned else (drain, source)
        w, length = device.w, device.l
        shapes.append(("diff", x, 0, x + w, 2 * sd + length))
        shapes.append(("poly", x - 130, sd, x + w + 130, sd + length))
        if previous:
            x_prev, length_prev = previous
            shapes.append(("poly", x_prev, sd, x - 130, sd + min(length, length_prev)))
        for y, net, side in ((sd + length + (sd - CONTACT) // 2, top_net, "up"), ((sd - CONTACT) // 2, bottom_net, "down")):
            xs = contact_positions(w, 60)
            for x_contact in xs:
                shapes += [("licon", x + x_contact, y, x + x_contact + CONTACT, y + CONTACT),
                           ("mcon", x + x_contact, y, x + x_contact + CONTACT, y + CONTACT)]
            x_center = x + snap(w / 2)
            # The li meets the contacts' ends only, so the two ends of a short device keep their space
            shapes.append(("li", x + xs[0] - 85, y, x + xs[-1] + CONTACT + 85, y + CONTACT))
            shapes.append(("met1", min(x + xs[0] - 60, x_center - COLUMN // 2), y - 60,
                           max(x + xs[-1] + CONTACT + 60, x_center + COLUMN // 2), y + CONTACT + 60))
            terminals.append(Terminal(net, x_center, y, side))
        previous = (x + w + 130, length)
        x += w + space
    width = x - space
    first_length = devices[0].l
    pad_y = sd + max(0, first_length - PAD)
    poly_contact(shapes, PAD // 2, pad_y)
    shapes.append(("poly", PAD // 2, pad_y, PAD + 150 - 120, pad_y + PAD))
    terminals.append(Terminal(gate, PAD // 2, pad_y + 100, "up"))
    height = max(2 * sd + device.l for device in devices)
    if lvt:
        shapes.append(("lvtn", PAD + 150 - 180, sd - 180, width + 180, sd + max(d.l for d in devices) + 180))
    return Item(shapes, terminals, width, (PAD + 150, 0, width, height), polarity,
                devices[0].nets[3] if polarity == "p" else None, thick)


def tap(kind, net, thick=False, height=420):
    """A substrate tap (kind p) or a well tap (kind n); in a row it grows to the height of its neighbours."""
    shapes = [("tap", 0, 0, 410, height)]
    positions = contact_positions(height, 60)
    stacked_contacts(shapes, 205, positions)
    return Item(shapes, [Terminal(net, 205, positions[0] + CONTACT // 2, "down")], 410, (0, 0, 410, height),
                "p" if kind == "p" else "n", net if kind == "n" else None, thick,
                tap_of=net if kind == "n" else None, stretch=(kind, net, thick))


def mim(device, apart=False):
    """Plates above two via stacks: the top plate's at the left, the bottom plate's at the right.

    Apart, the top plate's stack turns about the plates' centre to stand above them at the right
    and leaves upward, and the bottom plate's takes the left, so the two plates leave on opposite sides.
    """
    top_net, bottom_net = device.nets
    w, l = device.w, device.l
    if w < 1400:
        raise ValueError(f"{device.name}: too narrow for two via stacks")
    y_cap = 2100
    shapes = [("capm", 200, y_cap, 200 + w, y_cap + l),
              ("met4", 200, y_cap, 200 + w, y_cap + l),
              ("met3", 0, y_cap - 200, w + 400, y_cap + l + 200)]
    for x in range(400, w - 200 + 1, 400):
        for y in range(y_cap + 200, y_cap + l - 400 + 1, 400):
            shapes.append(("via3", x, y, x + 200, y + 200))

    def down_to_met1(x):
        return [("via2", x - 100, 200, x + 100, 400), ("met2", x - 200, 100, x + 200, 500),
                ("via1", x - 75, 225, x + 75, 375), ("met1", x - COLUMN // 2, 100, x + COLUMN // 2, 500)]

    x_top, x_bottom = 300, 300 if apart else w + 100
    top = [("met4", 0, 0, 600, y_cap + 300), ("via3", 200, 200, 400, 400), ("met3", 0, 0, 600, 600)] + down_to_met1(x_top)
    shapes += [("met3", x_bottom - 300, 0, x_bottom + 300, y_cap)] + down_to_met1(x_bottom)
    if apart:
        turn_x, turn_y = w + 400, 2 * y_cap + l
        shapes += [(layer, turn_x - c, turn_y - d, turn_x - a, turn_y - b) for layer, a, b, c, d in top]
        terminals = [Terminal(top_net, turn_x - x_top, turn_y - 300, "up")]
    else:
        shapes += top
        terminals = [Terminal(top_net, x_top, 300, "down")]
    terminals.append(Terminal(bottom_net, x_bottom, 300, "down"))
    tabs = [(bottom_net, w // 2 - 100, w // 2 + 500, y_cap + l + 200, "up")]
    return Item(shapes, terminals, w + 400, tabs=tabs)


def moved(shapes, dx, dy):
    return [(layer, a + dx, b + dy, c + dx, d + dy) for layer, a, b, c, d in shapes]


def via_stack(x, y, low, high):
    """Vias and their pads from metal low up to metal high at one point."""
    pads = {1: ("met1", 130, 165), 2: ("met2", 200, 200), 3: ("met3", 300, 300), 4: ("met4", 300, 300)}
    cuts = {1: ("via1", 75), 2: ("via2", 100), 3: ("via3", 100)}
    shapes = []
    for level in range(low, high + 1):
        layer, half_x, half_y = pads[level]
        shapes.append((layer, x - half_x, y - half_y, x + half_x, y + half_y))
        if level < high:
            layer, half = cuts[level]
            shapes.append((layer, x - half, y - half, x + half, y + half))
    return shapes


# ROWS

def turned_over(item):
    """The item mirrored about its baseline, so its gate leaves downward and its diffusion upward."""
    return dataclasses.replace(
        item, shapes=[(layer, x0, -y1, x1, -y0) for layer, x0, y0, x1, y1 in item.shapes],
        terminals=[Terminal(t.net, t.x, -t.y, "up" if t.side == "down" else "down") for t in item.terminals],
        diff=item.diff and (item.diff[0], -item.diff[3], item.diff[2], -item.diff[1]),
        tabs=[(net, a, b, -y, "down" if side == "up" else "up") for net, a, b, y, side in item.tabs])


def mirrored(item):
    """The item mirrored left to right within its width."""
    w = item.width
    return dataclasses.replace(
        item, shapes=[(layer, w - x1, y0, w - x0, y1) for layer, x0, y0, x1, y1 in item.shapes],
        terminals=[dataclasses.replace(t, x=w - t.x) for t in item.terminals],
        diff=item.diff and (w - item.diff[2], item.diff[1], w - item.diff[0], item.diff[3]),
        tabs=[(net, w - b, w - a, y, side) for net, a, b, y, side in item.tabs])


def gap(left, right):
    if left.tabs or right.tabs or not left.diff or not right.diff:
        return 1800 if left.well or right.well else 1500
    if left.key == right.key:
        return 400
    if left.thick or right.thick:
        return 3000 if left.well and right.well else 2600
    if left.well and right.well:
        return 1900
    return 1000


@dataclasses.dataclass
class Row:
    shapes: list
    terminals: list
    tabs: list
    bottom: int
    top: int
    right: int
    metal: list


def build_row(items, flip=False):
    """Items left to right, each its gap from the one before; items set before the row go right to left from its origin."""
    ahead = [item for item in items if item.before]
    items = [item for item in items if not item.before]
    solid = [index for index, item in enumerate(items) if item.diff and not item.stretch]
    for index, item in enumerate(items):
        if item.stretch:
            left = [items[i].diff[3] for i in solid if i < index][-1:]
            right = [items[i].diff[3] for i in solid if i > index][:1]
            height = max([420] + left + right)
            items[index] = dataclasses.replace(tap(*item.stretch, height=height), deep=item.deep)
    places, x, previous, inside = [], 0, None, False
    for item in items:
        if previous and item.deep != "end":
            if item.deep:
                x += HOLE_GAP if inside else DEEP_GAP
            elif previous.deep == "end":
                x += DEEP_EXIT
            else:
                x += gap(previous, item)
        if item.deep:
            inside = item.deep != "end"
        places.append((item, x))
        x += item.width
        previous = item
    x_ahead = 0
    for item in reversed(ahead):
        x_ahead -= item.width + (gap(item, places[0][0]) if places else 0)
        places.insert(0, (item, x_ahead))

    shapes, terminals, tabs = [], [], []
    for item, x0 in places:
        shapes += [(layer, x0 + a, b, x0 + c, d) for layer, a, b, c, d in item.shapes]
        terminals += [Terminal(t.net, x0 + t.x, t.y, t.side) for t in item.terminals]
        tabs += [(net, x0 + a, x0 + b, y, side) for net, a, b, y, side in item.tabs]
    shapes += implants(places)
    shapes += wells(places)
    shapes += deep_wells(places)
    terminals = local_straps(shapes, terminals)

    if flip:
        shapes = [(layer, a, -d, c, -b) for layer, a, b, c, d in shapes]
        terminals = [Terminal(t.net, t.x, -t.y, "up" if t.side == "down" else "down") for t in terminals]
        tabs = [(net, a, b, -y, "down" if side == "up" else "up") for net, a, b, y, side in tabs]
    bottom = min(shape[2] for shape in shapes) - ROW_MARGIN
    top = max(shape[4] for shape in shapes) + ROW_MARGIN
    shapes = [shape for shape in shapes if shape[0] != "keep"]
    metal = [(shape[1], shape[3]) for shape in shapes if shape[0] == "met1"]
    metal += [(t.x - COLUMN // 2, t.x + COLUMN // 2) for t in terminals]
    return Row(shapes, terminals, tabs, bottom, top, x, metal)


def local_straps(shapes, terminals):
    """Joins each local net's columns with an li strap past the row's li on their side; returns the other terminals."""
    groups = defaultdict(list)
    for terminal in terminals:
        if LOCAL.search(terminal.net):
            groups[terminal.net].append(terminal)
    for net, group in sorted(groups.items()):
        sides = {terminal.side for terminal in group}
        if len(sides) != 1:
            raise ValueError(f"{net} leaves its row on both sides")
        down = sides.pop() == "down"
        x0, x1 = min(t.x for t in group) - 85, max(t.x for t in group) + 85
        near = [shape for shape in shapes if shape[0] == "li" and shape[1] < x1 + 170 and shape[3] > x0 - 170]
        if down:
            y1 = min(shape[2] for shape in near) - 170
            y0 = y1 - 170
        else:
            y0 = max(shape[4] for shape in near) + 170
            y1 = y0 + 170
        shapes.append(("li", x0, y0, x1, y1))
        shapes += [("li", t.x - 85, min(t.y, y0), t.x + 85, max(t.y, y1)) for t in group]
        # The contacts' metal 1 pads go too, which would be left under the minimum area; a pad
        # on a via stack stays and takes a contact down to the strap
        for t in group:
            for pad in [shape for shape in shapes if shape[0] == "met1" and shape[1] <= t.x <= shape[3] and shape[2] <= t.y <= shape[4]]:
                inside = [shape for shape in shapes if pad[1] <= shape[1] and shape[3] <= pad[3] and pad[2] <= shape[2] and shape[4] <= pad[4]]
                if any(shape[0] == "via1" for shape in inside):
                    shapes += [("mcon", t.x - 85, t.y - 85, t.x + 85, t.y + 85), ("li", t.x - 85, t.y - 85, t.x + 85, t.y + 85)]
                    continue
                shapes[:] = [shape for shape in shapes if shape is not pad and not (shape[0] == "mcon" and shape in inside)]
    return [terminal for terminal in terminals if not LOCAL.search(terminal.net)]


def implants(placed):
    """One nsdm or psdm box over each run of diffusions of one kind that lie closer than the minimum space."""
    boxes = []
    for item, x0 in placed:
        if item.implant:
            a, b, c, d = item.diff
            box = [item.implant, x0 + a - 125, b - 125, x0 + c + 125, d + 125]
            if boxes and boxes[-1][0] == box[0] and box[1] - boxes[-1][3] < 380:
                last = boxes[-1]
                boxes[-1] = [box[0], last[1], min(last[2], box[2]), box[3], max(last[4], box[4])]
            else:
                boxes.append(box)
    return [("nsdm" if kind == "n" else "psdm", a, b, c, d) for kind, a, b, c, d in boxes]


def wells(placed):
    """N-wells and thick-oxide markers over runs of items that share a well and an oxide."""
    shapes, runs = [], []
    for item, x0 in placed:
        if runs and runs[-1][0] == item.key:
            runs[-1][1].append((item, x0))
        else:
            runs.append((item.key, [(item, x0)]))
    for (well, thick), members in runs:
        members = [(item, x) for item, x in members if item.diff]
        if not members:
            continue
        x0 = min(x + item.diff[0] for item, x in members)
        x1 = max(x + item.diff[2] for item, x in members)
        y0 = min(item.diff[1] for item, _ in members if item.diff)
        y1 = max(item.diff[3] for item, _ in members if item.diff)
        box = None
        if well:
            if not any(item.tap_of == well for item, _ in members):
                raise ValueError(f"an n-well on {well} has no tap")
            margin = 500 if thick else 300
            box = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)
            shapes.append(("nwell",) + box)
        if thick:
            left = min(x + min(s[1] for s in item.shapes if s[0] in ("poly", "diff", "tap")) for item, x in members)
            right = max(x + max(s[3] for s in item.shapes if s[0] in ("poly", "diff", "tap")) for item, x in members)
            low = min(min(s[2] for s in item.shapes if s[0] in ("poly", "diff", "tap")) for item, _ in members)
            high = max(max(s[4] for s in item.shapes if s[0] in ("poly", "diff", "tap")) for item, _ in members)
            marker = (left - 500, low - 500, right + 500, high + 500)
            if box:
                marker = tuple(min(m, b - 100) if i < 2 else max(m, b + 100) for i, (m, b) in enumerate(zip(marker, box)))
            shapes.append(("hvi",) + marker)
    return shapes


def deep_wells(placed):
    """Deep n-wells with their n-well rings and the p-wells they isolate, and a keep-out around each.

    Each p-well opens at a tap on its own net and ends at the next opening or at the end marker.
    The ring is tied to VDD through the tap or p-channel device that must follow the end marker,
    whose n-well merges with it. The keep-out holds other rows' wells and deep n-wells at their spacing.
    """
    shapes, holes, groups, isolated = [], [], [], set()
    for index, (item, x) in enumerate(placed):
        if item.deep == "end":
            following = placed[index + 1][0] if index + 1 < len(placed) else None
            if not following or following.well != "VDD":
                raise ValueError("a deep n-well must be followed by a tap or device in the VDD n-well, which ties its ring")
            groups.append(holes)
            holes = []
        elif item.deep:
            holes.append({"net": item.deep, "items": []})
        if holes and item.deep != "end":
            holes[-1]["items"].append((item, x))
            isolated.add(id(item))
    if holes:
        raise ValueError("a deep n-well is opened and never closed")
    for item, _ in placed:
        if item.implant == "n" and item.body not in (None, "VSS") and id(item) not in isolated:
            raise ValueError(f"an n-channel device outside an isolated p-well has its body on {item.body}")
    for group in groups:
        boxes = []
        for hole in group:
            for item, x in hole["items"]:
                if item.implant == "n" and item.body != hole["net"]:
                    raise ValueError(f"a device in the p-well on {hole['net']} has its body on {item.body}")
                if item.well or item.thick:
                    raise ValueError(f"only thin n-channel devices and taps go in the p-well on {hole['net']}")
            parts = [(x + item.diff[0], item.diff[1], x + item.diff[2], item.diff[3]) for item, x in hole["items"]]
            boxes.append((min(p[0] for p in parts) - HOLE_MARGIN, min(p[1] for p in parts) - HOLE_MARGIN,
                          max(p[2] for p in parts) + HOLE_MARGIN, max(p[3] for p in parts) + HOLE_MARGIN))
        low, high = min(b[1] for b in boxes), max(b[3] for b in boxes)
        deep = (boxes[0][0] - RING_INSIDE, low - RING_INSIDE, boxes[-1][2] + RING_INSIDE, high + RING_INSIDE)
        ring = (deep[0] - RING_OUTSIDE, deep[1] - RING_OUTSIDE, deep[2] + RING_OUTSIDE, deep[3] + RING_OUTSIDE)
        shapes.append(("dnwell",) + deep)
        edges = [ring[0]] + [edge for box in boxes for edge in (box[0], box[2])] + [ring[2]]
        for index, (a, b) in enumerate(zip(edges, edges[1:])):
            if index % 2 == 0:
                shapes.append(("nwell", a, ring[1], b, ring[3]))
            else:
                box = boxes[index // 2]
                shapes += [("nwell", a, ring[1], b, box[1]), ("nwell", a, box[3], b, ring[3])]
        shapes.append(("keep", deep[0] - DEEP_KEEP, deep[1] - DEEP_KEEP, deep[2] + DEEP_KEEP, deep[3] + DEEP_KEEP))
    return shapes


# CHANNELS
# Each row has a channel below it for the columns that leave downward and one above it for
# those that leave upward. A net on several channels is joined by vertical metal 1 jumpers,
# each at the free x nearest its columns; the supplies run on wide spines past the right end.

@dataclasses.dataclass
class Channel:
    columns: dict
    slots: dict = dataclasses.field(default_factory=dict)
    height: int = 0
    y0: int = 0
    spans: dict = dataclasses.field(default_factory=dict)

    def track(self, net, down):
        return self.y0 + self.height - self.slots[net] if down else self.y0 + self.slots[net]


def track_width(net):
    return RAIL if net in SUPPLIES else STRAP if CRITICAL.search(net) else TRACK


def assign_tracks(channel, critical):
    """Left-edge packing: nets whose spans are apart share a track.

    Critical nets take the tracks nearest the row, then quiet nets, the supply rails and the
    switching nets, so a rail shields the bias nodes from the arming edges. Critical tracks, and
    switching ones with no rail before them, keep a wider space.
    """
    def group(net):
        return 0 if net in critical else 3 if net in SWITCHING else 2 if net in SUPPLIES else 1

    order = sorted(channel.spans, key=lambda net: (group(net), channel.spans[net][0]))
    tracks = []
    for net in order:
        x0, x1 = channel.spans[net]
        for index, track in enumerate(tracks):
            if track["group"] == group(net) != 2 and track["end"] + 600 < x0:
                track["end"] = x1
                channel.slots[net] = index
                break
        else:
            tracks.append({"end": x1, "group": group(net)})
            channel.slots[net] = len(tracks) - 1
    offsets, y = [], CHANNEL_MARGIN
    for index, track in enumerate(tracks):
        if index and tracks[index - 1]["group"] == 0:
            y += 8 * TRACK_SPACE
        elif index and track["group"] == 3 and tracks[index - 1]["group"] < 2:
            y += 2 * TRACK_SPACE
        height = (RAIL if track["group"] == 2 else TRACK) + TRACK_SPACE
        offsets.append(y + height // 2)
        y += height
    channel.height = y + CHANNEL_MARGIN - TRACK_SPACE if tracks else 0
    channel.slots = {net: offsets[index] for net, index in channel.slots.items()}


def free_x(blocked, target):
    """The x nearest target at which a jumper keeps its spacing to every blocked interval."""
    keep = COLUMN // 2 + 140
    spans = sorted((a - keep, b + keep) for a, b in blocked)
    merged = []
    for a, b in spans:
        if merged and a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    best = None
    for a, b in merged:
        if a < target < b:
            for candidate in (a - GRID, b + GRID):
                if best is None or abs(candidate - target) < abs(best - target):
                    best = candidate
    if best is None:
        best = target
    step = -GRID if best < target else GRID
    while any(a < best < b for a, b in merged):
        best += step
    return snap(best)


def place_jumpers(rows, channels, critical):
    """Jumpers between consecutive channels of each net, critical nets first: {net: [(x, channel a, channel b)]}.

    A switching jumper and a quiet one keep a guard between them, so no bias jumper runs beside an arming edge.
    """
    blocked_channel = [[(t.x - COLUMN // 2, t.x + COLUMN // 2) for ts in channel.columns.values() for t in ts]
                       for channel in channels]
    blocked_row = [list(row.metal) for row in rows]
    nets = sorted({net for channel in channels for net in channel.columns} - SUPPLIES,
                  key=lambda net: (net not in critical, not WELL_PIN.match(net), net))
    jumpers = defaultdict(list)
    for net in nets:
        found = [index for index, channel in enumerate(channels) if net in channel.columns]
        for a, b in zip(found, found[1:]):
            xs = sorted(t.x for index in (a, b) for t in channels[index].columns[net])
            crossed_rows = [r for r in range(len(rows)) if a <= 2 * r and 2 * r + 1 <= b]
            blocked = [span for index in range(a, b + 1) for span in blocked_channel[index]]
            blocked += [span for r in crossed_rows for span in blocked_row[r]]
            switching = net in SWITCHING
            blocked = [(span[0] - GUARD, span[1] + GUARD) if span[2:] and span[2] != switching else span[:2] for span in blocked]
            x = free_x(blocked, xs[len(xs) // 2])
            jumpers[net].append((x, a, b))
            for index in range(a, b + 1):
                blocked_channel[index].append((x - COLUMN // 2, x + COLUMN // 2, switching))
            for r in crossed_rows:
                blocked_row[r].append((x - COLUMN // 2, x + COLUMN // 2, switching))
    return jumpers


# TOP

def build(rows_spec, ports, critical):
    rows = [build_row(items, flip) for items, flip in rows_spec]
    channels = []
    for row in rows:
        for side in ("down", "up"):
            columns = defaultdict(list)
            for terminal in row.terminals:
                if terminal.side == side:
                    columns[terminal.net].append(terminal)
            channels.append(Channel(dict(columns)))

    jumpers = place_jumpers(rows, channels, critical)
    right_edge = max(row.right for row in rows)
    spine_x, x = {}, right_edge + 1500
    for net in sorted(SUPPLIES):
        spine_x[net] = x + 500
        x += 1300

    for index, channel in enumerate(channels):
        for net, terminals in channel.columns.items():
            xs = [t.x for t in terminals]
            xs += [x for x, a, b in jumpers.get(net, []) if index in (a, b)]
            xs += [spine_x[net]] if net in spine_x else []
            channel.spans[net] = (min(xs), max(xs))
        assign_tracks(channel, critical)

    # STACKING
    y, offsets, previous_top = 0, [], None
    for index, row in enumerate(rows):
        down, up = channels[2 * index], channels[2 * index + 1]
        if previous_top is not None:
            y = max(y, previous_top + ROW_SEPARATION - down.height)
        down.y0 = y
        y += down.height
        offsets.append(y - row.bottom)
        y += row.top - row.bottom
        previous_top = y
        up.y0 = y
        y += up.height

    shapes = []
    for row, offset in zip(rows, offsets):
        shapes += [(layer, a, b + offset, c, d + offset) for layer, a, b, c, d in row.shapes]

    # COLUMNS AND TRACKS
    track_y = defaultdict(list)
    for index, channel in enumerate(channels):
        down = index % 2 == 0
        offset = offsets[index // 2]
        for net, terminals in channel.columns.items():
            y_track = channel.track(net, down)
            track_y[net].append(y_track)
            half = track_width(net) // 2
            x0, x1 = channel.spans[net]
            shapes.append(("met2", x0 - 165, y_track - half, x1 + 165, y_track + half))
            landings = [t.x for t in terminals] + ([spine_x[net]] if net in spine_x else [])
            for terminal in terminals:
                low, high = sorted((terminal.y + offset, y_track + (-165 if down else 165)))
                shapes.append(("met1", terminal.x - COLUMN // 2, low, terminal.x + COLUMN // 2, high))
            # A critical track's via pads that stand closer than the metal 2 space merge, so no notch is left between them
            pads = []
            for x in sorted(landings + [x for x, a, b in jumpers.get(net, []) if index in (a, b)]):
                shapes.append(("via1", x - 75, y_track - 75, x + 75, y_track + 75))
                if pads and x - 160 - pads[-1][1] < 140:
                    pads[-1][1] = x + 160
                else:
                    pads.append([x - 160, x + 160])
            if net in critical:
                shapes += [("met2", a, y_track - 130, b, y_track + 130) for a, b in pads]

    for net, runs in jumpers.items():
        for x, a, b in runs:
            low = channels[a].track(net, a % 2 == 0) - 165
            high = channels[b].track(net, b % 2 == 0) + 165
            shapes.append(("met1", x - COLUMN // 2, low, x + COLUMN // 2, high))
    for net, x in spine_x.items():
        shapes.append(("met1", x - 500, min(track_y[net]) - 165, x + 500, max(track_y[net]) + 165))

    # PINS
    # A well pin sits on its capacitor's bottom plate, so the net has no wire of its own
    labels, pinned = [], set()
    for row, offset in zip(rows, offsets):
        for net, a, b, y, side in row.tabs:
            if net not in ports or net in pinned or not WELL_PIN.match(net):
                continue
            y += offset
            labels.append(("met3", net, a, y - 600, b, y) if side == "up" else ("met3", net, a, y, b, y + 600))
            pinned.add(net)
    for net in sorted(SUPPLIES):
        x, high = spine_x[net], max(track_y[net]) + 165
        labels.append(("met1", net, x - 500, high - 600, x + 500, high))
        pinned.add(net)
    for net in list(ports) + PROBED:
        if net in pinned:
            continue
        index = min(index for index, channel in enumerate(channels) if net in channel.columns)
        y_track, x0 = channels[index].track(net, index % 2 == 0), channels[index].spans[net][0] - 165
        labels.append(("met2", net, x0, y_track - track_width(net) // 2, x0 + 300, y_track + track_width(net) // 2))

    cell = gdstk.Cell(TOP)
    for layer, a, b, c, d in shapes:
        number, kind = LAYER[layer]
        cell.add(gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000), layer=number, datatype=kind))
    for layer, net, a, b, c, d in labels:
        if net in ports:
            number, kind = PIN[layer]
            cell.add(gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000), layer=number, datatype=kind))
        number, kind = TEXT[layer]
        cell.add(gdstk.Label(net, ((a + c) / 2000, (b + d) / 2000), layer=number, texttype=kind))
    return cell


# FLOORPLAN
# Rows from the bottom up: two rows of three p-well heads, tail_n, tail_p, and two rows of three
# n-well heads. A row is written out item by item: ~ turns an item over, | mirrors it, [a:b] is a
# run of fingers, and a list of names is a stack of devices on end, in which ~ puts a drain at the
# bottom. < sets an item before the row's start, so the row keeps its place, and a capacitor there
# leaves its top plate upward. Each head's entries give its devices' drain, gate, source and body
# (a capacitor's top and bottom plate) in the head's own names, and [X] is X alone in a stack.
# A head is drawn on the nets of its table, not on the schematic's, so LVS compares the drawn
# head with the schematic rather than the schematic with itself.
# Every head joins its sense gate in li above its row and SN below it, and sends HEAD down to the
# channel. The sense device and its keeper stand side by side, both upright.

HEAD_N = [
    "mvptap",
    "~[~XMT0] PB VDD VSS VSS",
    "~|XCC GATE PB",
    "ptap",
    "~XMT1 PB RNGI VSS VSS",
    "well:VBN",
    "~XSWD GATE ARM GATE VBN",
    "~XSW GATE ARMB VBN VBN",
    "~XRB GATE VBN VBN VBN",
    "well:PB",
    "XMS SN GATE VSS PB",
    "well",
    "XMK SN VKN VDD VDD",
    "XMR SN ARM VDD VDD",
    "~XIP SNB SN VDD VDD",
    "ntap:VDD",
    "~XIN SNB SN VSS VSS",
    "XMD HEAD SNB VSS VSS",
    "ptap",
]
HEAD_P = [
    "mvtap:VDD",
    "~XMT0 NB VSS VDD VDD",
    "~|XCC GATE NB",
    "ntap:VDD",
    "~XMT1 NB RNGB VDD VDD",
    "~XSWD GATE ARMB GATE VDD",
    "~XSW GATE ARM VBP VDD",
    "~XRB GATE VBP VBP VDD",
    "|XMC SP VCP DRAIN VDD",
    "ntap:NB",
    "XMS DRAIN GATE VDD NB",
    "XMK SP VKP VSS VSS",
    "XNR SP ARMB VSS VSS",
    "~XIN SPB SP VSS VSS",
    "ptap",
    "ntap:VDD",
    "~[~XIP] SPB VSS VDD VDD",
    "~XIR SPB ARM VDD VDD",
    "XMD HEAD SPB VDD VDD",
]

# The replica and the keeper reference share one row of sense units, the reference in the middle.
# tail_p's keeper diode, cascode bias source and capacitors end the row, which is otherwise the narrowest.
TAIL_N = [
    "mvtap:VDD", [f"XTN.XPB{index}" for index in range(1, 11)], "mvtap:VDD",
    "ptap", "XTN.XRP[0:2]", "XTN.XRF", "XTN.XRP[2:4]", "XTN.XVD", "ptap",
    "XTN.XN1", "XTN.XN2", "XTN.XNA", "ptap",
    "ntap:VDD", "XTN.XP1", "XTN.XP2", "XTN.XPR", "ntap:VDD", [f"XTN.XKD{index}" for index in range(1, 9)],
    "XTN.XCK", "XTN.XCS", "ptap", "XTN.XSF", "XTN.XSD",
    "ptap", ["XTP.XKD1", "XTP.XKD2", "XTP.XKD3"], "XTP.XFS", "ptap", "XTP.XCBP", "XTP.XCCP", "XTP.XCKP",
]
# The reference copies sit between the replica's fingers, their cascodes beside them
TAIL_P = [
    "<XTP.XCX",
    "mvptap", [f"XTP.XNB{index}" for index in range(1, 9)], "mvptap", [f"XTP.XNB{index}" for index in range(9, 17)],
    "mvptap", "mvtap:VDD", [f"XTP.XPF{index}" for index in range(1, 5)], "mvtap:VDD",
    "ntap:VDD", "XTP.XMR[0:2]", "XTP.XRS1", "XTP.XMR[2:4]", "XTP.XMR[4:6]", "XTP.XRS2", "XTP.XMR[6:8]",
    "XTP.XMR[8:10]", "XTP.XRS3", "XTP.XMR[10:12]", "ntap:VDD",
    "XTP.XRC1", "XTP.XRC2", "XTP.XRC3", "XTP.XCD1", "XTP.XCD2", "XTP.XMB", "XTP.XP1", "XTP.XP2", "XTP.XPA", "ntap:VDD",
    "ptap", "XTP.XN1", "XTP.XN2", "XTP.XNR", "ptap",
]


def head(instance, table, ports):
    """A head's row items, and its devices' nets in the core's names."""
    tokens, nets = [], {}
    for entry in table:
        token, *local = entry.split()
        if not local:
            kind, _, net = token.partition(":")
            tokens.append(f"{kind}:{ports.get(net, net)}" if net else token)
            continue
        turn = token[:len(token) - len(token.lstrip("~|"))]
        body = token[len(turn):]
        name = f"{instance}.{body.strip('[]~')}"
        tokens.append(turn + body.replace(body.strip("[]~"), name))
        nets[name] = [ports.get(net, f"{instance}.{net}") for net in local]
    return tokens, nets


def floorplan(devices, instances):
    """The rows, and the nets each head's devices are drawn on."""
    rows, wiring = [], {}
    for bank, table in (("XHN", HEAD_N), ("XHP", HEAD_P)):
        for indices in (range(3), range(3, 6)):
            tokens = []
            for index in indices:
                items, nets = head(f"{bank}{index}", table, instances[f"{bank}{index}"])
                tokens += items
                wiring.update(nets)
            rows.append((tokens, False))
    rows[2:2] = [(TAIL_N, False), (TAIL_P, False)]
    named = set()
    for tokens, _ in rows:
        for token in tokens:
            for name in token if isinstance(token, list) else [token]:
                named.add(re.sub(r"\[.*", "", name.strip("~|<[]")))
    for name, device in devices.items():
        if name in named:
            continue
        print(f"note: {name} has no place in the floorplan and goes at the end of a tail row")
        if device.model == MIM:
            rows[3][0].append(name)
        elif MOS[device.model][2]:
            rows[2][0].extend(([f"mvtap:{device.nets[3]}"] if MOS[device.model][0] == "p" else ["mvptap"]) + [[name]])
        elif MOS[device.model][0] == "n":
            rows[2][0].extend(["ptap", name])
        else:
            rows[3][0].extend([f"ntap:{device.nets[3]}", name])
    return rows, wiring


def fingers(device, count):
    """Count of a device's fingers as a device of its own."""
    width = device.w // device.nf * count
    return dataclasses.replace(device, params={**device.params, "w": f"{width / 1000:g}", "nf": str(count)})


# GATE CELLS
# ringwell_inputs and ringwell_outbuf are two rows in matched columns: each p-channel device
# turned over above its n-channel partner, with one metal 1 strap between their gate pads.
# Source and drain nets take metal 2 tracks above the p row and below the n row, listed from the
# row outward, with the supply rail outermost. A net that is on both track groups or on a gate
# strap joins them on a metal 3 spine, at its gate column or in a slot of its own.

GATE_CELLS = {
    "ringwell_inputs": {
        "columns": ["tap", ("XPE", "XNE"), ("XPA1", "XNA1"), ("XPA2", "XNA2"), ("XP1", "XN1"), ("XP2", "XN2"),
                    ("XPM", "XNM"), "slot:ARM", ("XPB", "XNB"), "slot:ARMB",
                    ("XPR1", "XNR1"), ("XPR2", "XNR2"), "slot:RNGI", "tap"],
        "top": ["ARMP", "ENB", "A0", "A1", "A2", "ARM", "ARMB", "RNGB", "RNGI"],
        "bottom": ["ENB", "A0", "A1", "A2", "ARM", "ARMB", "RNGB", "RNGI"],
    },
    # The inverter sits beside the gate it drives, and FLAG, FLAGB and DETBN take the tracks
    # nearest the rows: this keeps their spines short and FLAG off the VDD rail, whose coupling
    # lifts FLAG on a fast supply ramp
    "ringwell_outbuf": {
        "columns": ["tap", ("XPI", "XNI"), ("XPO2", "XNO2"), ("XPO1", "XNO1"), ("XPO3", "XNO3"), ("XPF", "XNF"),
                    "slot:FLAG", "tap"],
        "top": ["FLAG", "FLAGB", "DETBN", "PMID"],
        "bottom": ["FLAG", "FLAGB", "DETBN", "NMID"],
    },
}
COLUMN_GAP = 500
SLOT = 600
TRACK_PITCH = 500
GATE_GAP = 600


def gate_row(placed, dy):
    """Items at their x, with their implants and well, moved up by dy; returns shapes and terminals."""
    shapes, terminals = [], []
    for item, x in placed:
        shapes += moved(item.shapes, x, 0)
        terminals += [dataclasses.replace(t, x=t.x + x) for t in item.terminals]
    shapes += implants(placed) + wells(placed)
    return moved(shapes, 0, dy), [dataclasses.replace(t, y=t.y + dy) for t in terminals]


def gate_cell(name, devices, ports):
    plan = GATE_CELLS[name]

    # COLUMNS
    p_row, n_row, gates, slots, x = [], [], {}, {}, 0
    for column in plan["columns"]:
        if column == "tap":
            top_item, bottom_item = turned_over(tap("n", "VDD")), tap("p", "VSS")
        elif isinstance(column, str):
            slots[column[5:]] = x + SLOT // 2
            x += SLOT + COLUMN_GAP
            continue
        else:
            top_item, bottom_item = turned_over(mos(devices[column[0]])), mos(devices[column[1]])
            if devices[column[0]].nets[1] != devices[column[1]].nets[1]:
                raise ValueError(f"{column} do not share a gate")
        width = max(top_item.width, bottom_item.width)
        x_gate = x + snap(width / 2)
        for item, placed in ((top_item, p_row), (bottom_item, n_row)):
            offset = x_gate - (item.terminals[-1].x if column != "tap" else item.width // 2)
            placed.append((item, snap(offset)))
        if column != "tap":
            gates.setdefault(devices[column[0]].nets[1], []).append(x_gate)
        x += width + COLUMN_GAP
    right = x - COLUMN_GAP

    # ROWS
    # The n row's diffusions start at zero, the p row's end at y_top, with the gate pads between
    reach = PAD + 200
    low_pads = max(devices[c[1]].w // devices[c[1]].nf for c in plan["columns"] if isinstance(c, tuple)) + reach
    high_pads = max(devices[c[0]].w // devices[c[0]].nf for c in plan["columns"] if isinstance(c, tuple)) + reach
    y_top = low_pads + GATE_GAP + high_pads
    y_middle = low_pads + GATE_GAP // 2
    shapes, bottom_terminals = gate_row(n_row, 0)
    top_shapes, top_terminals = gate_row(p_row, y_top)
    shapes += top_shapes

    def spines(net):
        """x of each spine a net takes: its gate columns, else its slot."""
        return gates.get(net, [slots[net]] if net in slots else [])

    # GATE STRAPS
    straps = {}
    for net, columns in gates.items():
        for x_gate in columns:
            low = min(t.y for t in bottom_terminals if t.net == net and t.x == x_gate and t.side == "up")
            high = max(t.y for t in top_terminals if t.net == net and t.x == x_gate and t.side == "down")
            shapes.append(("met1", x_gate - COLUMN // 2, low + 140, x_gate + COLUMN // 2, high - 140))
        straps[net] = (columns[0] - COLUMN // 2, y_middle - 150, columns[0] + COLUMN // 2, y_middle + 150)

    # TRACKS
    tracks = {}
    for side, nets, terminals, base, step in (("top", plan["top"], top_terminals, y_top + 600, TRACK_PITCH),
                                              ("bottom", plan["bottom"], bottom_terminals, -600, -TRACK_PITCH)):
        supply = "VDD" if side == "top" else "VSS"
        leaving = [t for t in terminals if t.side == ("up" if side == "top" else "down")]
        found = {t.net for t in leaving} - {supply}
        if found != set(nets):
            raise ValueError(f"{name}: {side} tracks {nets} differ from the nets there, {sorted(found)}")
        rail = base + step * len(nets) + (step // abs(step)) * (RAIL - TRACK) // 2
        for index, net in enumerate(nets + [supply]):
            y_track = base + step * index if net != supply else rail
            half = (RAIL if net == supply else TRACK) // 2
            xs = [t.x for t in leaving if t.net == net]
            xs += spines(net) if net != supply else []
            x0, x1 = (0, right) if net == supply else (min(xs) - 165, max(xs) + 165)
            shapes.append(("met2", x0, y_track - half, x1, y_track + half))
            tracks[side, net] = (x0, y_track - half, x1, y_track + half)
            for t in leaving:
                if t.net == net:
                    low, high = sorted((t.y, y_track + (165 if step > 0 else -165)))
                    shapes += [("met1", t.x - COLUMN // 2, low, t.x + COLUMN // 2, high),
                               ("via1", t.x - 75, y_track - 75, t.x + 75, y_track + 75)]

    # SPINES
    # A net that is the gate of more than one column has a spine at each of them
    for net in sorted(set(plan["top"]) | set(plan["bottom"])):
        tracked = [(tracks[side, net][1] + tracks[side, net][3]) // 2 for side in ("top", "bottom") if (side, net) in tracks]
        points = tracked + ([y_middle] if net in gates else [])
        if len(points) >= 2 and not spines(net):
            raise ValueError(f"{name}: {net} needs a spine and has no gate column or slot")
        for x_spine in spines(net):
            if net in gates:
                shapes += via_stack(x_spine, y_middle, 1, 3)
            if len(points) < 2:
                continue
            shapes.append(("met3", x_spine - 150, min(points), x_spine + 150, max(points)))
            shapes += [shape for y in points if y != y_middle for shape in via_stack(x_spine, y, 2, 3)]

    # PINS
    labels = []
    for net in ports:
        box = tracks.get(("top", net)) or tracks.get(("bottom", net))
        if box:
            labels.append(("met2", net, box[0], box[1], box[0] + 300, box[3]))
        elif net in straps:
            labels.append(("met1", net) + straps[net])
        else:
            raise ValueError(f"{name}: port {net} has no metal to carry its label")

    cell = gdstk.Cell(name)
    for layer, a, b, c, d in shapes:
        number, kind = LAYER[layer]
        cell.add(gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000), layer=number, datatype=kind))
    for layer, net, a, b, c, d in labels:
        number, kind = PIN[layer]
        cell.add(gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000), layer=number, datatype=kind))
        number, kind = TEXT[layer]
        cell.add(gdstk.Label(net, ((a + c) / 2000, (b + d) / 2000), layer=number, texttype=kind))
    return cell


def picture(gds, png):
    """A picture of the whole cell in the kit's KLayout colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1000, 800)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--cell", default=TOP, choices=[TOP] + sorted(GATE_CELLS))
    parser.add_argument("--out", help="GDS file (default build/gds/CELL.gds)")
    parser.add_argument("--picture", help="also render the layout to this PNG file")
    args = parser.parse_args()
    args.out = args.out or str(ROOT / f"build/gds/{args.cell}.gds")

    if args.cell in GATE_CELLS:
        subcircuits = read_subcircuits([Path(args.spice) / f"{args.cell}.sp"])
        devices, skipped = flatten(subcircuits, args.cell)
        cell = gate_cell(args.cell, {device.name: device for device in devices}, subcircuits[args.cell]["ports"])
        write(cell, args.out, f"{len(devices)} devices; not drawn: {', '.join(skipped) or 'none'}", args.picture)
        return

    subcircuits = read_subcircuits([Path(args.spice) / f"{name}.sp" for name in SCHEMATIC])
    devices, skipped = flatten(subcircuits, TOP)
    by_name = {device.name: device for device in devices}
    instances = local_nets(subcircuits, TOP)
    ports = subcircuits[TOP]["ports"]
    plan, wiring = floorplan(by_name, instances)
    for name, nets in wiring.items():
        if name in by_name:
            if len(nets) != len(by_name[name].nets):
                raise ValueError(f"{name}: the head's table gives {len(nets)} nets for {len(by_name[name].nets)} terminals")
            by_name[name] = dataclasses.replace(by_name[name], nets=nets)

    # FINGERS
    # A device whose listed parts no longer cover its fingers is drawn whole where its first part was.
    parts = defaultdict(list)
    for tokens, _ in plan:
        for token in tokens:
            for name in token if isinstance(token, list) else [token]:
                if isinstance(name, str) and (match := PART.fullmatch(name.lstrip("~|<"))):
                    parts[match[1]].append(range(int(match[2]), int(match[3])))
    whole = {name for name, listed in parts.items() if name in by_name
             and sorted(finger for part in listed for finger in part) != list(range(by_name[name].nf))}
    for name in sorted(whole):
        print(f"note: the parts listed for {name} do not cover its {by_name[name].nf} fingers; it is drawn whole")
    drawn = set()

    def present(names):
        for name in names:
            if name not in by_name:
                print(f"note: {name} is in the floorplan but not in the schematic")
        return [by_name[name] for name in names if name in by_name]

    def placement(token, ahead=False):
        if isinstance(token, str) and token[:1] in "~|":
            item = placement(token[1:], ahead)
            return item and (turned_over if token[0] == "~" else mirrored)(item)
        if isinstance(token, str) and token[:1] == "[":
            return placement([token[1:-1]], ahead)
        if isinstance(token, str) and token[:1] == "<":
            item = placement(token[1:], True)
            return item and dataclasses.replace(item, before=True)
        if token in ("ptap", "mvptap"):
            return tap("p", "VSS", token == "mvptap")
        if token == "well":
            return Item([], [], 0, deep="end")
        if isinstance(token, str) and token.startswith("well:"):
            return dataclasses.replace(tap("p", token[5:]), deep=token[5:])
        if isinstance(token, str) and token.startswith(("ntap:", "mvtap:")):
            kind, net = token.split(":", 1)
            return tap("n", net, kind == "mvtap")
        if isinstance(token, list):
            found = []
            for name in token:
                match = PART.fullmatch(name.lstrip("~"))
                for one in present([match[1] if match else name.lstrip("~")]):
                    if match and one.name in whole:
                        if one.name not in drawn:
                            found.append(one)
                    else:
                        found.append(fingers(one, int(match[3]) - int(match[2])) if match else one)
                    drawn.add(one.name)
            turned = {re.sub(r"\[.*", "", name[1:]) for name in token if name.startswith("~")}
            return stack(found, turned) if found else None
        match = PART.fullmatch(token)
        found = present([match[1] if match else token])
        if not found or match and found[0].name in whole and found[0].name in drawn:
            return None
        one = found[0]
        drawn.add(one.name)
        if one.model == MIM:
            return mim(one, apart=ahead)
        if match and one.name not in whole:
            return mos(one, int(match[2]), int(match[3]) - int(match[2]))
        return mos(one)

    rows = [([item for item in map(placement, tokens) if item], flip) for tokens, flip in plan]
    critical = {net for device in devices for net in device.nets if CRITICAL.search(net)}
    cell = build(rows, ports, critical)

    write(cell, args.out, f"{len(devices)} devices; not drawn: {', '.join(skipped) or 'none'}", args.picture)


def write(cell, path, summary, png=None):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    # A fixed timestamp keeps the file the same from one build to the next, so sign-off's record
    # of its inputs still matches after a rebuild
    library.write_gds(out, timestamp=datetime.datetime(2026, 1, 1))
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {summary}")
    if png:
        picture(out, png)


if __name__ == "__main__":
    main()
