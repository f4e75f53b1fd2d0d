#!/usr/bin/env python3
# Error amplifier layout for sibvref

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import snap  # noqa: E402
import netlist  # noqa: E402

CELL = "sibvref_ea"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", f"{CELL}.gds")

# Every matched group is drawn in this order, D for a dummy
PATTERN = "DABBAD"

# Pair cells and the finger width of the other devices in the pair's row (um)
PAIR_FINGERS = 4
UPPER_FINGER = 20.0

# Gates of matched devices keep this distance from the edge of the wells
WELL_MARGIN = 3.0
WELL_OVERHANG = 0.3
WELL_GAP = 2.5

# Floorplan steps (um)
EDGE = 2.0
DEVICE_GAP = 0.8
LOAD_PITCH = 3.6
LOAD_GATE_LINE = -1.0
GROUP_GAP = 2.0

# A stack's n-diffusion must lie within 15 um of a contacted p-tap, and a stack has taps only
# at its ends, so tap strips run beside every stack and no stack is wider than this (um)
MAX_STACK_WIDTH = 24.0
STRIP_GAP = 0.65
STRIP_SPACE = 0.3
HALF_TAP = devices.TAP_WIDTH / 2000
RES_PITCH = 2.2

# Rails over the upper row, tracks and ports (um)
RAIL = (0.28, 0.8)
TRACK = 0.8
TRACK_WIDTH = 0.32
CLEAR = 0.3
STUB_WIDTH = 0.5
STUB_LENGTH = 1.5
TOP_ROOM = 1.5
TOP_CLEARANCE = 3.0

# Two metal2 lines of other nets keep this pitch, a via pad and a space
MET2_PITCH = 0.5


def turn(point, rotation, flip):
    """Applies a GDS reference's transform (reflection about x, then quarter turns) to a point."""
    x, y = point
    if flip:
        y = -y
    for _ in range(rotation % 4):
        x, y = -y, x
    return x, y


def turned_box(box, rotation, flip):
    (ax, ay), (bx, by) = turn(box[:2], rotation, flip), turn(box[2:], rotation, flip)
    return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


def bounds(device, rotation=0, flip=False, layer=None):
    """Returns a device's box, or one layer's, after the transform and before placement."""
    if layer is None:
        (x0, y0), (x1, y1) = device.cell.bounding_box()
    else:
        number, datatype = devices.LAYER[layer]
        shapes = [p for p in device.cell.polygons if (p.layer, p.datatype) == (number, datatype)]
        (x0, y0), (x1, y1) = gdstk.Cell("extent").add(*shapes).bounding_box()
    return turned_box((x0, y0, x1, y1), rotation, flip)


class Placed:
    """One device instance with its pins in the cell's coordinates."""

    def __init__(self, cell, device, x, y, rotation=0, flip=False):
        self.device = device
        self.x, self.y = snap(x), snap(y)
        self.reference = gdstk.Reference(device.cell, (self.x, self.y), rotation=rotation * math.pi / 2,
                                         x_reflection=flip)
        cell.add(self.reference)
        self.rotation, self.flip = rotation, flip

    def box(self, name):
        x0, y0, x1, y1 = turned_box(self.device.pins[name].box, self.rotation, self.flip)
        return snap(self.x + x0), snap(self.y + y0), snap(self.x + x1), snap(self.y + y1)

    def centre(self, name):
        x0, y0, x1, y1 = self.box(name)
        return snap((x0 + x1) / 2), snap((y0 + y1) / 2)

    def extent(self, layer=None):
        x0, y0, x1, y1 = bounds(self.device, self.rotation, self.flip, layer)
        return self.x + x0, self.y + y0, self.x + x1, self.y + y1


class Sheet:
    """The cell under construction, its metal2 verticals and its ports."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.verticals = []
        self.pins = {}

    def place(self, device, x, y, rotation=0, flip=False):
        return Placed(self.cell, device, x, y, rotation, flip)

    def rect(self, layer, x0, y0, x1, y1):
        devices.box(self.cell, layer, devices.nm(min(x0, x1)), devices.nm(min(y0, y1)),
                    devices.nm(max(x0, x1)), devices.nm(max(y0, y1)))

    def via(self, x, y):
        devices.via_stack(self.cell, x, y, "met1", "met2")

    def across(self, y, x0, x1, width=TRACK_WIDTH):
        devices.wire(self.cell, "met1", (x0, y), (x1, y), width)

    def vertical(self, net, x, y0, y1, vias=(True, True)):
        x = snap(x)
        devices.wire(self.cell, "met2", (x, y0), (x, y1))
        for y, wanted in zip((y0, y1), vias):
            if wanted:
                self.via(x, y)
        self.verticals.append((net, x, min(y0, y1), max(y0, y1)))

    def free_x(self, net, near, y0, y1, low=-1e9, high=1e9, step=0.05):
        """Finds the x nearest to near, within low and high, where a metal2 line from y0 to y1 clears the rest."""
        for index in range(800):
            offset = (index + 1) // 2 * step * (1 if index % 2 else -1)
            x = snap(near + offset)
            if low - 1e-6 <= x <= high + 1e-6 and all(
                    abs(x - ox) >= MET2_PITCH or (other == net and abs(x - ox) < 1e-6)
                    or oy1 < y0 - CLEAR or oy0 > y1 + CLEAR
                    for other, ox, oy0, oy1 in self.verticals):
                return x
        raise ValueError(f"no room for a vertical of {net} near x = {near:.2f}")

    def check(self):
        """Raises if two metal2 verticals of different nets come closer than a via pad and a space."""
        lines = sorted(self.verticals, key=lambda line: line[1])
        for index, (net, x, y0, y1) in enumerate(lines):
            for other, ox, oy0, oy1 in lines[index + 1:]:
                if ox - x >= MET2_PITCH - 1e-6:
                    break
                if other != net and oy0 <= y1 + CLEAR and oy1 >= y0 - CLEAR:
                    raise ValueError(f"metal2 of {net} at x = {x:.3f} meets {other} at x = {ox:.3f}, "
                                     f"y {max(y0, oy0):.2f} to {min(y1, oy1):.2f}")

    def port(self, name, x, y_from, top, via=True):
        """Runs a net up on metal2 to the top edge and marks its pin."""
        self.vertical(name, x, y_from, snap(top - STUB_LENGTH / 2), (via, False))
        half = STUB_WIDTH / 2
        stub = (snap(x - half), snap(top - STUB_LENGTH), snap(x + half), snap(top))
        self.rect("met2", *stub)
        devices.label(self.cell, name, x, snap(top - STUB_LENGTH / 2), "met2", stub)
        self.pins[name] = (snap(x), top)


class Channel:
    """Horizontal metal1 tracks, one a net where spans meet, filled from the top down."""

    def __init__(self, top):
        self.top = top
        self.links = []
        self.track = {}

    def add(self, net, x, y, via=True):
        # y may be a callable, read when the channel is drawn, or None for a span alone
        self.links.append((net, snap(x), y, via))

    def allocate(self):
        self.spans, self.track, self.count = devices.pack_tracks(
            [(net, x) for net, x, _, _ in self.links], 2 * TRACK)
        return self.bottom()

    def y(self, net):
        return snap(self.top - self.track[net] * TRACK)

    def bottom(self):
        return snap(self.top - (self.count - 1) * TRACK)

    def draw(self, sheet):
        for net, (low, high) in self.spans.items():
            sheet.across(self.y(net), low - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2)
        for net, x, y, via in self.links:
            if y is not None:
                y = y() if callable(y) else y
                sheet.vertical(net, x, y, self.y(net), (via, True))


def same_size(inst, names):
    """Checks that the named instances share model and size, and returns the first."""
    first = inst[names[0]]
    for name in names[1:]:
        other = inst[name]
        if (other.model, other.params["w"], other.params["l"]) != (first.model, first.params["w"], first.params["l"]):
            raise ValueError(f"{names[0]} and {name} differ, so they can't share one matched row")
    return first


def stack(circuit, prefix):
    """Returns the units of the series stack named prefix1, prefix2, ... from drain to source."""
    units = sorted((i for n, i in circuit.instances.items() if n[:-1] == prefix and n[-1].isdigit()),
                   key=lambda i: i.name)
    for upper, lower in zip(units, units[1:]):
        if upper.nodes[2] != lower.nodes[0]:
            raise ValueError(f"{upper.name} and {lower.name} are not in series")
    same_size(circuit.instances, [u.name.upper() for u in units])
    return units


def chain(units, start, end):
    """Orders the series resistor units from node start to node end."""
    ordered, node, left = [], start, list(units)
    while left:
        unit = next(u for u in left if node in u.nodes[:2])
        left.remove(unit)
        ordered.append(unit)
        node = unit.nodes[1] if unit.nodes[0] == node else unit.nodes[0]
    if node != end:
        raise ValueError(f"resistor chain ends on {node}, not {end}")
    return ordered


def build():
    circuit = netlist.read(CELL)
    inst = circuit.instances

    # Size the devices from the netlist
    pair = same_size(inst, ["XMA", "XMB"])
    pair_finger = pair.params["w"] / 2 / PAIR_FINGERS
    pair_cell = devices.mosfet(pair.model, pair.params["w"] / 2, pair.params["l"], nf=PAIR_FINGERS)
    pair_dummy = devices.mosfet(pair.model, pair_finger, pair.params["l"], tie="all")

    def upper(item):
        width = item.params["w"]
        return devices.mosfet(item.model, width, item.params["l"], nf=max(1, round(width / UPPER_FINGER)))

    tail_units = sorted((i for n, i in inst.items() if n.startswith("XMT")), key=lambda i: i.name)
    same_size(inst, [u.name.upper() for u in tail_units])
    tail = upper(tail_units[0])
    bias_sink = upper(inst["XMBS"])
    bias_cascode = upper(inst["XMBC"])
    second_p = upper(inst["XMP2"])

    load = same_size(inst, ["XMLA", "XMLB"])
    load_cells = {
        "A": devices.mosfet(load.model, load.params["w"] / 2, load.params["l"], diode=True),
        "B": devices.mosfet(load.model, load.params["w"] / 2, load.params["l"]),
        "D": devices.mosfet(load.model, load.params["w"] / 2, load.params["l"], tie="all"),
    }

    cascode = same_size(inst, ["XMCA", "XMCB"])
    cascode_cells = {
        letter: devices.mosfet(cascode.model, cascode.params["w"] / 2, cascode.params["l"], nf=2,
                               tie="all" if letter == "D" else None)
        for letter in "ABD"
    }

    sinks = {"A": stack(circuit, "XMFA"), "B": stack(circuit, "XMFB")}
    same_size(inst, [sinks["A"][0].name.upper(), sinks["B"][0].name.upper()])
    unit = sinks["A"][0]
    sink_cells = {
        letter: devices.mosfet(unit.model, unit.params["w"] / 2, unit.params["l"], nf=len(sinks["A"]), series=True,
                               tie="all" if letter == "D" else "source")
        for letter in "ABD"
    }

    def split(units, diode=False):
        # Split a wide stack into parallel parts, each within the latch-up reach of its tap strips
        first = units[0]
        parts = math.ceil(first.params["w"] / MAX_STACK_WIDTH)
        device = devices.mosfet(first.model, first.params["w"] / parts, first.params["l"], nf=len(units),
                                series=len(units) > 1, tie="source", diode=diode)
        return [(first, device)] * parts

    bias_units = stack(circuit, "XMNS")
    second_units = stack(circuit, "XMN2")
    lower_run = split(bias_units, diode=True) + split([inst["XMNC"]], diode=True) + split(second_units)

    cap = devices.cap_mim(inst["XCC"].params["w"], inst["XCC"].params["l"])
    vg, cz = inst["XCC"].nodes[:2]
    o1 = inst["XMP2"].nodes[1]
    vnb = inst["XMBS"].nodes[0]
    resistors = chain([i for n, i in inst.items() if n.startswith("XRZ")], cz, o1)
    res_units = [devices.res_high_po(u.params["l"], u.params["w"]) for u in resistors]

    sheet = Sheet(CELL)
    print(f"{CELL}: pair cells {pair_cell.cell.name}, sinks {sink_cells['A'].cell.name}, "
          f"{len(res_units)} resistor units", flush=True)

    # Place the pair, flipped so that drains and gates face the channel below
    pair_left = EDGE
    tap = snap(pair_left + WELL_OVERHANG - bounds(pair_dummy)[0] + pair_dummy.pins["b"].x)
    pair_row = []
    for letter in PATTERN:
        device = pair_dummy if letter == "D" else pair_cell
        pair_row.append((letter, sheet.place(device, tap - device.pins["b"].x, 0.0, flip=True)))
        tap = snap(tap + device.pins["b_right"].x - device.pins["b"].x)
    pair_right = snap(pair_row[-1][1].extent()[2] + WELL_OVERHANG)
    well_bottom = snap(-pair_finger - WELL_MARGIN)
    sheet.rect("nwell", pair_left, well_bottom, pair_right, WELL_MARGIN)

    # Place the tail units on a shared tap, then the bias devices, the load and the second stage
    supply_left = snap(pair_right + WELL_GAP)
    upper_row = []
    tap = snap(supply_left + WELL_OVERHANG - bounds(tail, flip=True)[0] + tail.pins["b"].x)
    for item in tail_units:
        upper_row.append((item, sheet.place(tail, tap - tail.pins["b"].x, 0.0, flip=True)))
        tap = snap(tap + tail.pins["b_right"].x - tail.pins["b"].x)
    cursor = upper_row[-1][1].extent()[2] + DEVICE_GAP
    for name, device in (("XMBS", bias_sink), ("XMBC", bias_cascode)):
        upper_row.append((inst[name], sheet.place(device, cursor - bounds(device, flip=True)[0], 0.0, flip=True)))
        cursor = upper_row[-1][1].extent()[2] + DEVICE_GAP
    load_row = []
    load_box = bounds(load_cells["A"], rotation=3)
    for letter in PATTERN:
        load_row.append((letter, sheet.place(load_cells[letter], cursor - load_box[0], 0.0, rotation=3)))
        cursor += LOAD_PITCH
    cursor = load_row[-1][1].extent()[2] + DEVICE_GAP
    upper_row.append((inst["XMP2"], sheet.place(second_p, cursor - bounds(second_p, flip=True)[0], 0.0, flip=True)))
    supply_right = snap(upper_row[-1][1].extent()[2] + WELL_OVERHANG)
    sheet.rect("nwell", supply_left, well_bottom, supply_right, WELL_MARGIN)

    # Join sources and taps to the rails over the rows
    for placed in [p for _, p in pair_row] + [p for _, p in upper_row]:
        for side in ("b", "b_right"):
            x0, _, x1, y1 = placed.box(side)
            sheet.rect("met1", x0, y1 - 0.01, x1, RAIL[1])
    for _, placed in load_row:
        x0, _, x1, y1 = placed.box("s")
        sheet.rect("met1", x0, y1 - 0.01, x1, RAIL[1])
    tail_rail = (pair_row[0][1].box("b")[0], pair_row[-1][1].box("b_right")[2])
    supply_rail = (upper_row[0][1].box("b")[0], upper_row[-1][1].box("b_right")[2])

    # Join the load's gates to XMLA's diode straps
    a_cells = [placed for letter, placed in load_row if letter == "A"]
    sheet.across(LOAD_GATE_LINE, a_cells[0].box("g")[0] + 0.16, a_cells[-1].box("g")[2] - 0.16)
    for letter, placed in load_row:
        if letter == "B":
            x0, _, x1, y1 = placed.box("g")
            sheet.rect("met1", x0, LOAD_GATE_LINE - TRACK_WIDTH / 2, x1, y1)

    # Link the upper row's drains and gates to the channel below it
    lowest = min(min(placed.box(name)[1] for name in ("d", "g")) for _, placed in pair_row)
    channel = Channel(snap(lowest - 0.16 - 0.14 - CLEAR - TRACK_WIDTH / 2))
    gate_net = {"A": inst["XMA"].nodes[1], "B": inst["XMB"].nodes[1]}
    drain_net = {"A": inst["XMA"].nodes[0], "B": inst["XMB"].nodes[0]}
    for letter, placed in pair_row:
        if letter != "D":
            channel.add(gate_net[letter], *placed.centre("g"))
            channel.add(drain_net[letter], *placed.centre("d"))
    for item, placed in upper_row:
        x0, _, _, _ = placed.box("d")
        channel.add(item.nodes[0], snap(x0 + 0.16), placed.centre("d")[1])
        channel.add(item.nodes[1], *placed.centre("g"))
    for letter, placed in load_row:
        if letter != "D":
            channel.add(inst["XML" + letter].nodes[0], *placed.centre("d"))

    # Set out the lower row along x: tap strips between the stacks, then the cap and resistors
    def run(cells, cursor):
        strips, origins = [], []
        strips.append(snap(cursor + HALF_TAP))
        for device in cells:
            x = snap(strips[-1] + HALF_TAP + STRIP_SPACE - bounds(device, rotation=1)[0])
            origins.append(x)
            strips.append(snap(x + STRIP_GAP + HALF_TAP))
        return origins, strips, strips[-1] + HALF_TAP

    sink_x, sink_strips, cursor = run([sink_cells[letter] for letter in PATTERN], pair_left + WELL_OVERHANG + 1.0)
    cascode = cascode_cells["A"]
    cascode_tap = snap(cursor + GROUP_GAP - bounds(cascode)[0] + cascode.pins["b"].x)
    cascode_pitch = cascode.pins["b_right"].x - cascode.pins["b"].x
    cascode_x = [snap(cascode_tap - cascode.pins["b"].x + index * cascode_pitch) for index in range(len(PATTERN))]
    if cascode_x[-1] + bounds(cascode)[2] > pair_right - WELL_OVERHANG:
        raise ValueError("the sinks and cascodes must sit under the pair's well")
    run_x, run_strips, cursor = run([device for _, device in lower_run], cascode_x[-1] + bounds(cascode)[2] + GROUP_GAP)
    cap_box = bounds(cap, rotation=2, flip=True)
    cap_x = snap(cursor + GROUP_GAP - cap_box[0])
    res_x = snap(cap_x + cap_box[2] + GROUP_GAP - res_units[0].cell.bounding_box()[0][0])

    # Link the lower row, its heights relative to its top, which the channel's depth sets
    level = {}
    fixed, flexible = [], []

    def relative(offset):
        return lambda: snap(level["top"] + offset)

    def top_of(device, rotation=0, flip=False):
        return bounds(device, rotation, flip, "met1")[3]

    for letter, x in zip(PATTERN, sink_x):
        if letter == "D":
            continue
        device, units = sink_cells[letter], sinks[letter]
        device_top = top_of(device, 1)
        for name, net in (("d", units[0].nodes[0]), ("m1", units[0].nodes[2])):
            _, y0, _, y1 = turned_box(device.pins[name].box, 1, False)
            flexible.append((net, x - device.params["w"] + 0.3, x - 0.3, relative((y0 + y1) / 2 - device_top)))
    for letter, x in zip(PATTERN, cascode_x):
        if letter == "D":
            continue
        device, item = cascode_cells[letter], inst["XMC" + letter]
        device_top = top_of(device)
        for name, net in (("d", item.nodes[0]), ("g", item.nodes[1])):
            fixed.append((net, x + device.pins[name].x, relative(device.pins[name].y - device_top)))
        x0, y0, x1, y1 = device.pins["s"].box
        flexible.append((item.nodes[2], x + x0 + 0.16, x + x1 - 0.16, relative((y0 + y1) / 2 - device_top)))
    for (item, device), x in zip(lower_run, run_x):
        _, y0, _, y1 = turned_box(device.pins["d"].box, 1, False)
        device_top = top_of(device, 1)
        flexible.append((item.nodes[0], x - device.params["w"] + 0.3, x - 0.3,
                         relative((y0 + y1) / 2 - device_top)))
    x0, y0, x1, y1 = turned_box(cap.pins["top"].box, 2, True)
    fixed.append((vg, cap_x + (x0 + x1) / 2, relative((y0 + y1) / 2 - cap_box[3])))
    res_top = res_units[0].cell.bounding_box()[1][1]
    pin = res_units[-1].pins["b"]
    fixed.append((o1, res_x + (len(res_units) - 1) * RES_PITCH + pin.x, relative(pin.y - res_top)))

    # Pick the free places, then the risers, so that no two metal2 lines meet in the channel
    everywhere = (-1e3, 1e3)
    for net, x, y in fixed:
        channel.add(net, x, y)
    sheet.verticals = [(net, x, *everywhere) for net, x, _, _ in channel.links]
    for net, low, high, y in flexible:
        x = sheet.free_x(net, (low + high) / 2, *everywhere, low, high)
        sheet.verticals.append((net, x, *everywhere))
        channel.add(net, x, y)
    pair_centre = snap(sum(pair_row[2][1].box("b_right")[0::2]) / 2)
    supply_centre = upper_row[0][1].extent()[2]
    risers = {}
    for net, near in ((gate_net["A"], pair_centre - 4.0), (gate_net["B"], pair_centre + 4.0),
                      (tail_units[0].nodes[1], supply_centre), (vg, upper_row[-1][1].centre("d")[0] + 2.0)):
        risers[net] = sheet.free_x(net, near, *everywhere)
        sheet.verticals.append((net, risers[net], *everywhere))
        channel.add(net, risers[net], None)
    tail_net = tail_units[0].nodes[0]
    tail_x = snap((pair_right + supply_left) / 2)
    channel.add(tail_net, tail_x, None)
    sheet.verticals = []

    # Allocate the channel and hang the lower row under it
    row_top = snap(channel.allocate() - TRACK_WIDTH / 2 - 0.14 - CLEAR)
    level["top"] = row_top
    print(f"channel: {channel.count} tracks from y = {channel.top:.2f} to {channel.bottom():.2f} um", flush=True)
    sink_row = [(letter, sheet.place(sink_cells[letter], x, snap(row_top - top_of(sink_cells[letter], 1)), rotation=1))
                for letter, x in zip(PATTERN, sink_x)]
    cascode_row = [(letter, sheet.place(cascode_cells[letter], x, snap(row_top - top_of(cascode_cells[letter]))))
                   for letter, x in zip(PATTERN, cascode_x)]
    run_row = [sheet.place(device, x, snap(row_top - top_of(device, 1)), rotation=1)
               for (_, device), x in zip(lower_run, run_x)]
    capacitor = sheet.place(cap, cap_x, snap(row_top - cap_box[3]), rotation=2, flip=True)
    res_y = snap(row_top - res_top)
    res_row = [sheet.place(unit, res_x + index * RES_PITCH, res_y) for index, unit in enumerate(res_units)]

    # Join the capacitor's bottom plate to the top of the zero resistor's first unit
    plate_x, plate_y = capacitor.centre("bot")
    x0, _, x1, y1 = res_row[0].box("b")
    sheet.across(plate_y, plate_x, (x0 + x1) / 2)
    sheet.rect("met1", x0, plate_y - TRACK_WIDTH / 2, x1, y1)

    # Draw the tap strips the length of their neighbours' diffusion
    for strips, row in ((sink_strips, [p for _, p in sink_row]), (run_strips, run_row)):
        spans = [placed.extent("diff") for placed in row]
        for index, x in enumerate(strips):
            near = spans[max(0, index - 1):index + 1]
            devices.tap_strip(sheet.cell, x - HALF_TAP, min(s[1] for s in near), x + HALF_TAP, max(s[3] for s in near))

    # Join the mids of a split stack
    for here, there in zip(run_row, run_row[1:]):
        if "m1" in here.device.pins and here.device is there.device:
            x0, y0, _, y1 = here.box("m1")
            sheet.rect("met1", x0, y0, there.box("m1")[2], y1)

    # Chain the resistor units, alternating bottom and top
    for index in range(len(res_row) - 1):
        end = "a" if index % 2 == 0 else "b"
        here, there = res_row[index].centre(end), res_row[index + 1].centre(end)
        sheet.across(here[1], here[0], there[0])

    # Tie the stacks' sources and taps to the ground rail, and their gates to vnb below it
    stacks = [placed for _, placed in sink_row] + run_row
    rail_top = snap(min(placed.box("b")[1] for placed in stacks) - 0.5)
    rail = (snap(rail_top - 0.52), rail_top)
    for placed in stacks:
        x0, y0, x1, _ = placed.box("b")
        sheet.rect("met1", x0, rail[0], x1, y0 + 0.01)
    ground_x = snap(EDGE / 2)
    sheet.rect("met1", ground_x - 0.16, rail[0], run_row[-1].box("b")[2], rail[1])
    gate_track = snap(rail[0] - 0.14 - TRACK_WIDTH / 2 - CLEAR)
    gated = [(sinks[letter][0], placed) for letter, placed in sink_row if letter != "D"]
    gated += [(item, placed) for (item, _), placed in zip(lower_run, run_row)]
    gate_x = []
    for item, placed in gated:
        if item.nodes[1] == vnb:
            x, y = placed.centre("g")
            sheet.vertical(vnb, x, y, gate_track)
            gate_x.append(x)
    sheet.across(gate_track, min(gate_x), max(gate_x))

    # Draw the channel, then the risers and ports
    top = snap(WELL_MARGIN + TOP_ROOM)
    channel.draw(sheet)
    for net, x in risers.items():
        sheet.port(net, x, channel.y(net), top)
    sheet.vertical(tail_net, tail_x, channel.y(tail_net), snap(sum(RAIL) / 2))
    sheet.rect("met1", tail_rail[0], RAIL[0], max(tail_rail[1], tail_x + 0.16), RAIL[1])
    sheet.rect("met1", supply_rail[0], RAIL[0], supply_rail[1], RAIL[1])
    supply_x = sheet.free_x("vdd", upper_row[2][1].centre("s")[0], RAIL[0], top)
    sheet.port("vdd", supply_x, snap(sum(RAIL) / 2), top)
    sheet.port("vss", ground_x, snap(sum(rail) / 2), top)
    sheet.check()

    # Report the matched groups
    def members(row, names):
        found = {name: [] for name in names.values()}
        for letter, placed in row:
            if letter in names:
                found[names[letter]].append(placed.reference)
        return found

    devices.report_matching(sheet.cell, {
        "input pair": members(pair_row, {"A": "XMA", "B": "XMB"}),
        "first-stage load": members(load_row, {"A": "XMLA", "B": "XMLB"}),
        "folding cascodes": members(cascode_row, {"A": "XMCA", "B": "XMCB"}),
        "folding sinks": members(sink_row, {"A": "XMFA1-2", "B": "XMFB1-2"}),
    }, WELL_MARGIN)

    # Check the top edge and the clearance the core's metal3 channel needs
    (x0, y0), (x1, y1) = sheet.cell.bounding_box()
    if abs(y1 - top) > 1e-6:
        raise ValueError(f"the cell reaches y = {y1:.3f}, above its top edge at {top:.3f}")
    for layer in ("met3", "met4"):
        number, datatype = devices.LAYER[layer]
        shapes = sheet.cell.get_polygons(layer=number, datatype=datatype)
        if shapes and max(point[1] for shape in shapes for point in shape.points) > top - TOP_CLEARANCE:
            raise ValueError(f"{layer} lies within {TOP_CLEARANCE} um of the top edge")
    return sheet.cell, dict(sheet.pins)


def main():
    cell, pins = build()
    devices.write_leaf(cell, pins, OUTPUT, "layout/sibvref_ea.py")


if __name__ == "__main__":
    main()
