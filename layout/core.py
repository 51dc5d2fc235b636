"""Draws the push-pull core (cells/core.sp) with the kit's PCells into build/layout/core.gds."""

import os
import re
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / name for name in ("core.sp", "pushpull.sp", "trim.sp")]
GDS = ROOT / "build" / "layout" / "core.gds"
PNG = ROOT / "doc" / "core_layout.png"

# kit pcell library, loaded without the klayout application
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.modules["pya"] = db
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
}

PORTS = "X ELEC VBP VCASN VCASP ITB T0 T1 T2 T3 T4 T5 T5B VDDA VSS".split()

# strap and track widths (um); the 2 mA paths get wide metal
STRAP_WIDTH = {"VDDA": 3.0, "VSS": 2.0, "ELEC": 3.0, "npo": 2.5, "nno": 2.5}
TRACK_WIDTH = {"VDDA": 10.0, "VSS": 10.0, "ELEC": 8.0, "npo": 5.0, "nno": 5.0}
STRAP = 0.5
STRAP_GAP = 0.4
TRACK = 0.8
TRACK_GAP = 1.0
ELEMENT_GAP = 2.0
CONTACT_PITCH = 0.34


# netlist

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(paths):
    lines = []
    for path in paths:
        for raw in path.read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if not raw or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    body = subckts[name]
    local = dict(zip(body["ports"], nets))
    for words in body["lines"]:
        fields = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        instance, pins, model = fields[0], fields[1:-1], fields[-1]
        mapped = [local.get(pin, prefix + pin) for pin in pins]
        if model in subckts:
            flatten(subckts, model, mapped, prefix + instance + "_", devices)
            continue
        if not model.startswith("sg13_hv_"):
            raise SystemExit(f"{prefix}{instance}: no pcell for model {model}")
        devices[prefix + instance] = {
            "kind": "p" if "pmos" in model else "n",
            "d": mapped[0], "g": mapped[1], "s": mapped[2], "b": mapped[3],
            "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6,
            "ng": int(params.get("ng", "1")), "m": int(params.get("m", "1")),
        }


def core_devices():
    subckts = read_subckts(CELLS)
    ports = subckts["core"]["ports"]
    if ports != PORTS:
        raise SystemExit(f"core ports changed: {ports}")
    devices = {}
    flatten(subckts, "core", ports, "", devices)

    # inner nets go by their leaf names, which must stay unique in the core
    leaves = {}
    for device in devices.values():
        for pin in "dgsb":
            net = device[pin]
            if net not in ports:
                leaf = net.split("_")[-1]
                if leaves.setdefault(leaf, net) != net:
                    raise SystemExit(f"nets {net} and {leaves[leaf]} share the name {leaf}")
                device[pin] = leaf
    return devices


# elements: one pcell, its stripes and fingers each given a net

class Element:
    def __init__(self, kind, finger_width, length, stripes, gates, names):
        assert len(stripes) == len(gates) + 1
        # the kit's pcells leave out the contacts of narrow fingers off the 10 nm grid
        if finger_width < 0.3 or abs(finger_width * 100 - round(finger_width * 100)) > 1e-6:
            raise SystemExit(f"finger width {finger_width} um of {names} would draw a broken device")
        self.kind, self.finger_width, self.length = kind, finger_width, length
        self.stripes, self.gates, self.names = stripes, gates, names
        self.pitch = length + 0.38
        self.x = 0.0

    @property
    def width(self):
        return len(self.gates) * self.pitch + 0.38 - 0.08

    def stripe_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger_span(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length


def take(devices, used, name):
    if name in used:
        raise SystemExit(f"{name} drawn twice")
    used.add(name)
    return devices[name]


def single(devices, used, name):
    """A device of its own: stripes alternate source and drain from the left."""
    device = take(devices, used, name)
    fingers = device["ng"] * device["m"]
    stripes = [device["s"] if index % 2 == 0 else device["d"] for index in range(fingers + 1)]
    return Element(device["kind"], device["w"] / device["ng"], device["l"], stripes,
                   [device["g"]] * fingers, [name])


def array_row(devices, used, names, rail, dummy_fingers):
    """Devices of one size side by side, sharing their source stripes, with a shorted dummy at each end."""
    sample = next(devices[name] for name in names if name)
    fingers_each = sample["ng"]
    stripes, gates = [rail] * dummy_fingers, [rail] * dummy_fingers
    for name in names:
        if name is None:
            stripes += [rail] * fingers_each
            gates += [rail] * fingers_each
            continue
        device = take(devices, used, name)
        for key in ("w", "l", "ng", "kind"):
            assert device[key] == sample[key], name
        assert device["s"] == rail, name
        for finger in range(device["ng"] * device["m"]):
            stripes.append(device["s"] if finger % 2 == 0 else device["d"])
            gates.append(device["g"])
    stripes += [rail] * (dummy_fingers + 1)
    gates += [rail] * dummy_fingers
    return Element(sample["kind"], sample["w"] / sample["ng"], sample["l"], stripes, gates,
                   [name for name in names if name])


# placement patterns

def centroid_rows(inputs, outputs, rows, columns):
    """Input devices at mirrored places of a rows x columns array, outputs around them."""
    places = [(0, columns // 4), (0, columns - 1 - columns // 4),
              (rows - 1, columns // 4), (rows - 1, columns - 1 - columns // 4)]
    grid = [[None] * columns for _ in range(rows)]
    for (row, column), name in zip(places, inputs):
        grid[row][column] = name
    rest = iter(outputs)
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] is None:
                grid[row][column] = next(rest)
    return grid


def spread(groups, single, rows, columns):
    """Binary groups in point-symmetric pairs of slots, interleaved from the centre out.

    The pair nearest the centre holds the one odd unit and one of the odd group; the outermost pairs
    that are left over become dummies.
    """
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = [((row, column), (rows - 1 - row, columns - 1 - column))
             for row in range(rows) for column in range(columns)
             if (row, column) < (rows - 1 - row, columns - 1 - column)]
    pairs.sort(key=lambda pair: ((pair[0][0] - middle_row) ** 2 + (pair[0][1] - middle_column) ** 2, pair))
    pending = {net: list(names) for net, names in groups.items()}
    grid = [[None] * columns for _ in range(rows)]
    (first, second), rest = pairs[0], pairs[1:]
    odd = [net for net, names in pending.items() if len(names) % 2 and net != single]
    assert len(odd) == 1 and len(pending[single]) == 1
    grid[first[0]][first[1]] = pending[single].pop()
    grid[second[0]][second[1]] = pending[odd[0]].pop()
    count = {net: len(names) // 2 for net, names in pending.items()}
    total = sum(count.values())
    given = dict.fromkeys(count, 0)
    for index, pair in enumerate(rest[:total]):
        net = max((n for n in count if given[n] < count[n]),
                  key=lambda n: (count[n] * (index + 1) / total - given[n], count[n]))
        for row, column in pair:
            grid[row][column] = pending[net].pop()
        given[net] += 1
    return grid


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.index[layer]).insert(box)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def vias(self, layer, x0, y0, x1, y1, size=0.19, space=0.29):
        """An array of cuts in a box, already shrunk by the enclosure."""
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        if columns * size + (columns - 1) * space > x1 - x0 + 1e-6 or rows * size > y1 - y0 + 1e-6:
            raise SystemExit(f"no room for {layer} at {x0:.2f} {y0:.2f}")
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(db.DText(text, db.DTrans(x, y)))


class Band:
    """A row of elements, straps of their stripe nets above and of their gate nets below, a tie at the foot."""

    def __init__(self, name, kind, elements, tie, well=None):
        self.name, self.kind, self.elements, self.tie, self.well = name, kind, elements, tie, well
        x = 0.0
        for element in elements:
            element.x = x
            x += element.width + ELEMENT_GAP
        self.length = x - ELEMENT_GAP
        self.stripe_nets = list(dict.fromkeys(net for e in elements for net in e.stripes))
        self.gate_nets = list(dict.fromkeys(net for e in elements for net in e.gates))
        top = max(e.finger_width for e in elements) + 0.6
        self.straps = {}
        for net in self.stripe_nets:
            width = STRAP_WIDTH.get(net, STRAP)
            self.straps[net] = [top, top + width]
            top += width + STRAP_GAP
        self.top = top - STRAP_GAP
        bottom = -1.1
        self.gate_straps = {}
        for net in self.gate_nets:
            self.gate_straps[net] = [bottom - STRAP, bottom]
            bottom -= STRAP + STRAP_GAP
        self.tie_y = bottom - 0.6 - 1.0
        self.bottom = self.tie_y - (1.5 if kind == "p" else 0.5)
        self.y = 0.0
        self.spans = {}

    def draw(self, drawing, y, tracks):
        self.y = y
        for element in self.elements:
            self.draw_element(drawing, element)
        self.draw_tie(drawing)
        self.draw_straps(drawing, tracks)

    def draw_element(self, drawing, element):
        y, fw = self.y, element.finger_width
        cell = "pmosHV" if element.kind == "p" else "nmosHV"
        fingers = len(element.gates)
        params = {"w": f"{fw * fingers:.3f}u", "l": f"{element.length:.3f}u", "ng": fingers}
        drawing.pcell(cell, params, element.x, y)

        # stripes up to their straps
        for index, net in enumerate(element.stripes):
            x = element.stripe_x(index)
            low, high = self.straps[net]
            drawing.box("Metal1", x - 0.15, y + fw - 0.2, x + 0.15, y + high)
            drawing.vias("Via1", x - 0.095, y + low + 0.05, x + 0.095, y + high - 0.05)
            self.touch(net, x)

        # gate groups: poly bar, contacts and metal, one tab down to the gate strap
        index = 0
        while index < fingers:
            end = index
            while end + 1 < fingers and element.gates[end + 1] == element.gates[index]:
                end += 1
            net = element.gates[index]
            left = element.finger_span(index)[0]
            right = element.finger_span(end)[1]
            for finger in range(index, end + 1):
                x0, x1 = element.finger_span(finger)
                drawing.box("GatPoly", x0, y - 0.4, x1, y - 0.1)
            drawing.box("GatPoly", left, y - 0.75, right, y - 0.30)
            count = max(1, int((right - left - 0.2 - 0.16) // CONTACT_PITCH) + 1)
            start = (left + right) / 2 - (count - 1) * CONTACT_PITCH / 2
            for k in range(count):
                cx = start + k * CONTACT_PITCH
                drawing.box("Cont", cx - 0.08, y - 0.605, cx + 0.08, y - 0.445)
            drawing.box("Metal1", left, y - 0.675, right, y - 0.375)
            low, high = self.gate_straps[net]
            tabs = [(left + right) / 2] if right - left < 40 else [left + 1, (left + right) / 2, right - 1]
            for tab in tabs:
                drawing.box("Metal1", tab - 0.15, y + low, tab + 0.15, y - 0.375)
                drawing.vias("Via1", tab - 0.095, y + low + 0.05, tab + 0.095, y + high - 0.05)
                self.touch(net, tab, gate=True)
            index = end + 1

    def draw_tie(self, drawing):
        y = self.y + self.tie_y
        length = self.length
        cell = "ntap1" if self.kind == "p" else "ptap1"
        drawing.pcell(cell, {"w": f"{length:.3f}u", "l": "1u"}, 0.0, y)
        self.tie_strap = [self.tie_y + 0.11, self.tie_y + 0.89]
        drawing.box("Metal2", 0.0, y + 0.11, length, y + 0.89)
        drawing.vias("Via1", 0.3, y + 0.2, length - 0.3, y + 0.8)
        self.touch(self.tie, 0.0, tie=True)
        self.touch(self.tie, length, tie=True)

    def touch(self, net, x, gate=False, tie=False):
        key = (net, "tie" if tie else "gate" if gate else "stripe")
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def strap_boxes(self):
        for (net, place), (low, high) in self.spans.items():
            ys = {"tie": self.tie_strap, "gate": self.gate_straps.get(net),
                  "stripe": self.straps.get(net)}[place]
            yield net, place, low, high, ys

    def draw_straps(self, drawing, tracks):
        for net, place, low, high, (y0, y1) in self.strap_boxes():
            if place == "tie":
                continue
            if net in tracks:
                x0, x1 = tracks[net]
                low, high = min(low, x0), max(high, x1)
            drawing.box("Metal2", low - 0.3, self.y + y0, high + 0.3, self.y + y1)


def bands(devices):
    used = set()
    amp, trim = "XAMP_", "XTRIM_"

    # nmos mirror: 4 + 32 devices in two rows of 18
    sink_in = sorted(n for n in devices if n.startswith(amp + "XNMI_"))
    sink_out = sorted(n for n in devices if n.startswith(amp + "XNMO"))
    sink = centroid_rows(sink_in, sink_out, 2, 18)
    # pmos mirror likewise
    source_in = sorted(n for n in devices if n.startswith(amp + "XPMI_"))
    source_out = sorted(n for n in devices if n.startswith(amp + "XPMO"))
    source = centroid_rows(source_in, source_out, 2, 18)

    # trim units: the 31 reference copies and the binary groups, in six rows of eleven
    reference = devices[trim + "XMREF"]
    units = {"refs": [trim + "XMREF"] * reference["m"]}
    for bit in range(5):
        units[f"unit{bit}"] = sorted((n for n in devices if n.startswith(trim + f"XMU{bit}_")),
                                     key=lambda n: int(n.split("_")[-1]))
    grid = spread(units, "unit0", 6, 11)

    result = [Band(f"units{index}", "n", [unit_row(devices, used, row)], "VSS")
              for index, row in enumerate(grid)]
    assert sum(row.count(trim + "XMREF") for row in grid) == reference["m"]

    # reference cascode, unit cascodes, switches and sign steering
    small = [single(devices, used, trim + "XMREFC")]
    small.append(cascodes(devices, used, trim))
    for bit in range(5):
        small.append(single(devices, used, trim + f"XMSW{bit}"))
    small.append(single(devices, used, trim + "XMSP"))
    small.append(single(devices, used, trim + "XMSN"))
    result.append(Band("trim", "n", small, "VSS"))

    for index, row in enumerate(sink):
        result.append(Band(f"sink{index}", "n", [array_row(devices, used, row, "VSS", 2)], "VSS"))
    result.append(Band("ncascode", "n", [single(devices, used, amp + "XNCO"),
                                         single(devices, used, amp + "XNCI"),
                                         single(devices, used, amp + "XNCG")], "VSS"))
    result.append(Band("pcascode", "p", [single(devices, used, amp + "XPCO"),
                                         single(devices, used, amp + "XPCI"),
                                         sign_mirror(devices, used, trim),
                                         single(devices, used, trim + "XMPDC"),
                                         single(devices, used, trim + "XMPOC")], "VDDA", well="VDDA"))
    for index, row in enumerate(source):
        result.append(Band(f"source{index}", "p", [array_row(devices, used, row, "VDDA", 2)], "VDDA",
                           well="VDDA"))
    common = single(devices, used, amp + "XPCG")
    result.append(Band("pcg", "p", [common], devices[amp + "XPCG"]["b"], well=devices[amp + "XPCG"]["b"]))

    missing = sorted(set(devices) - used)
    if missing:
        raise SystemExit(f"not drawn: {missing}")
    return result


def unit_row(devices, used, names):
    """Unit devices of the trim array, drains on their bit's net; spare slots are shorted dummies."""
    sample = devices[next(n for n in names if n)]
    stripes, gates = ["VSS", "VSS"], ["VSS", "VSS"]
    for name in names:
        if name is None:
            stripes += ["VSS", "VSS"]
            gates += ["VSS", "VSS"]
            continue
        # the reference is one instance with m copies, each drawn as a unit of its own
        if name not in used or devices[name]["m"] == 1:
            take(devices, used, name)
        device = devices[name]
        assert device["l"] == sample["l"] and device["w"] / device["ng"] == sample["w"] / sample["ng"]
        assert device["ng"] == 2 and device["s"] == "VSS"
        stripes += ["VSS", device["d"]]
        gates += [device["g"]] * 2
    stripes += ["VSS", "VSS", "VSS"]
    gates += ["VSS", "VSS"]
    return Element("n", sample["w"] / sample["ng"], sample["l"], stripes, gates, names)


def cascodes(devices, used, trim):
    """The unit cascodes as one multi-finger device: casc0 opens the row with its one finger, every other
    bit's stripes sit between two mag stripes and carry two fingers each."""
    sample = devices[trim + "XMC0"]
    stripes, gates = [], []
    for bit in range(5):
        device = take(devices, used, trim + f"XMC{bit}")
        assert (device["w"], device["l"], device["ng"], device["d"]) == (sample["w"], sample["l"], 1, "mag")
        if bit == 0:
            assert device["m"] == 1
            stripes += [device["s"], device["d"]]
            gates += [device["g"]]
            continue
        for _ in range(device["m"] // 2):
            stripes += [device["s"], device["d"]]
            gates += [device["g"]] * 2
    return Element("n", sample["w"], sample["l"], stripes, gates, [trim + f"XMC{bit}" for bit in range(5)])


def sign_mirror(devices, used, trim):
    """The four 10/10 um devices of the sign mirror in one row, ABBA: diode, output, output, diode."""
    d1, o1, o2, d2 = (take(devices, used, trim + name) for name in ("XMPD1", "XMPO1", "XMPO2", "XMPD2"))
    for device in (o1, o2, d2):
        assert (device["w"], device["l"], device["ng"]) == (d1["w"], d1["l"], d1["ng"]) == (d1["w"], d1["l"], 1)
    assert d1["s"] == o1["s"] == o2["s"] == d2["s"] == "VDDA"
    stripes = [d1["d"], d1["s"], o1["d"], o2["s"], d2["d"]]
    gates = [d1["g"], o1["g"], o2["g"], d2["g"]]
    return Element("p", d1["w"], d1["l"], stripes, gates, ["XMPD1", "XMPO1", "XMPO2", "XMPD2"])


def main():
    devices = core_devices()
    rows = bands(devices)

    # stack the bands; wells of other nets and the n/p boundary get more room
    y = 0.0
    previous = None
    for band in rows:
        if previous is not None:
            gap = 2.0 if (band.kind, band.well) == (previous.kind, previous.well) else 5.0
            y += gap - band.bottom
        else:
            y = -band.bottom
        band.y = y
        y += band.top
        previous = band

    # one vertical metal3 track for each net with more than one strap, and for every port
    where = {}
    for band in rows:
        for net, place in band_nets(band):
            where.setdefault(net, set()).add((band.name, place))
    order = [net for net in where if len(where[net]) > 1 or net in PORTS]
    tracks, x = {}, 1.0
    for net in order:
        width = TRACK_WIDTH.get(net, TRACK)
        tracks[net] = (x, x + width)
        x += width + TRACK_GAP

    drawing = Drawing()
    for band in rows:
        band.draw(drawing, band.y, tracks)

    # tracks, vias to every strap of their net, labels
    for net, (x0, x1) in tracks.items():
        ys = []
        for band in rows:
            for strap_net, place, low, high, (y0, y1) in band.strap_boxes():
                if strap_net != net:
                    continue
                ys += [band.y + y0, band.y + y1]
                drawing.vias("Via2", x0 + 0.05, band.y + y0 + 0.05, x1 - 0.05, band.y + y1 - 0.05)
                if place == "tie":
                    lo, hi = min(0.0, x0), max(band.length, x1)
                    drawing.box("Metal2", lo, band.y + y0, hi, band.y + y1)
        drawing.box("Metal3", x0, min(ys), x1, max(ys))
        if net in PORTS:
            drawing.box("Metal3.pin", x0, min(ys), x1, max(ys))
            drawing.label("Metal3", net, (x0 + x1) / 2, (min(ys) + max(ys)) / 2)

    # wells, thick oxide
    for band in rows:
        if band.kind == "p":
            drawing.box("NWell", -1.0, band.y + band.bottom + 0.3,
                        band.length + 1.0, band.y + max(e.finger_width for e in band.elements) + 0.7)
    joined = [band for band in rows if band.kind == "p" and band.well == "VDDA"]
    assert rows.index(joined[-1]) - rows.index(joined[0]) == len(joined) - 1, "VDDA wells apart"
    drawing.box("NWell", -1.0, joined[0].y + joined[0].bottom + 0.3,
                max(b.length for b in joined) + 1.0, joined[-1].y + max(e.finger_width for e in joined[-1].elements) + 0.7)
    for band in rows:
        fw = max(e.finger_width for e in band.elements)
        drawing.box("ThickGateOx", -0.8, band.y - 1.2, band.length + 0.8, band.y + fw + 0.8)

    # ports left without a track are labelled on their strap
    for net in PORTS:
        if net in tracks:
            continue
        for band in rows:
            for strap_net, place, low, high, (y0, y1) in band.strap_boxes():
                if strap_net == net:
                    drawing.box("Metal2.pin", low, band.y + y0, high, band.y + y1)
                    drawing.label("Metal2", net, (low + high) / 2, band.y + (y0 + y1) / 2)
                    break
            else:
                continue
            break
        else:
            raise SystemExit(f"port {net} has no metal")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    render(GDS, PNG)
    box = drawing.top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices, {len(tracks)} tracks")
    return drawing


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 800)

    # say in the file what made it
    data = png.read_bytes()
    text = b"Comment\0generated by layout/core.py from the core's netlists"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    header = 8 + 4 + 4 + 13 + 4
    png.write_bytes(data[:header] + chunk + data[header:])


def band_nets(band):
    for net in band.stripe_nets:
        yield net, "stripe"
    for net in band.gate_nets:
        yield net, "gate"
    yield band.tie, "tie"


if __name__ == "__main__":
    main()
