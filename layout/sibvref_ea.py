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

# Matched groups, upper row first, D for a dummy
PAIR_ROWS = ("DABBAABBAD", "DBAABBAABD")
QUAD_ROWS = ("DABD", "DBAD")

# Pair fingers, widest supply finger and cell (um)
PAIR_FINGERS = 4
SUPPLY_FINGER = 25.0
SUPPLY_CELL = 26.0

# Gates of matched devices keep this distance from the edge of the wells
WELL_MARGIN = 3.0
WELL_OVERHANG = 0.3
WELL_GAP = 2.5

# Floorplan steps (um)
EDGE = 2.0
DEVICE_GAP = 0.8
BLOCK_GAP = 2.0
LOAD_PITCH = 3.6
LOAD_GATE_LINE = 1.0
LOAD_MARGIN = 1.0
LOAD_DRAIN_END = 0.25
GATE_JOG = 0.65

# Sink dummies and the metal3 links between a member's cells (um)
SINK_DUMMY_WIDTH = 5.0
LINK_PITCH = 1.0
LINK_OFFSET = 0.6
LINK_INSET = 1.5

# Cascode pitch, side risers and pin jogs (um)
CASCODE_PITCH = 5.0
CASCODE_RISER = 2.5
CASCODE_JOG = 1.5

# A stack's n-diffusion must lie within 15 um of a contacted p-tap, and a stack has taps only
# at its ends, so tap strips run along every stack and no stack is wider than this (um)
MAX_STACK_WIDTH = 24.0
STRIP_GAP = 0.65
STRIP_SPACE = 0.3
RES_PITCH = 2.2

# Rails, tracks and ports (um)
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

# Transforms of rows facing up or down, plain or mirrored in x
ORIENT = {("up", False): (0, False), ("up", True): (2, True), ("down", False): (0, True), ("down", True): (2, False)}

# Space from a track's centre to the metal1 of a row beside the channel
TRACK_CLEAR = snap(0.16 + 0.14 + CLEAR + TRACK_WIDTH / 2)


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

    def shift(self, dy):
        self.y = snap(self.y + dy)
        self.reference.origin = (self.x, self.y)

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
        self.drawn = []
        self.placed = []
        self.pins = {}

    def place(self, device, x, y, rotation=0, flip=False):
        placed = Placed(self.cell, device, x, y, rotation, flip)
        self.placed.append(placed)
        return placed

    def rect(self, layer, x0, y0, x1, y1):
        devices.box(self.cell, layer, devices.nm(min(x0, x1)), devices.nm(min(y0, y1)),
                    devices.nm(max(x0, x1)), devices.nm(max(y0, y1)))

    def via(self, x, y, top="met2"):
        devices.via_stack(self.cell, x, y, "met1", top)

    def across(self, y, x0, x1, width=TRACK_WIDTH, layer="met1"):
        devices.wire(self.cell, layer, (x0, y), (x1, y), width)

    def reserve(self, net, x, y0, y1):
        self.verticals.append((net, snap(x), min(y0, y1), max(y0, y1)))

    def vertical(self, net, x, y0, y1, vias=(True, True)):
        x = snap(x)
        devices.wire(self.cell, "met2", (x, y0), (x, y1))
        for y, wanted in zip((y0, y1), vias):
            if wanted:
                self.via(x, y)
        self.drawn.append((net, x, min(y0, y1), max(y0, y1)))

    def clear(self, net, x, y0, y1):
        """Tells whether a metal2 line of net at x from y0 to y1 clears every other net's line."""
        y0, y1 = min(y0, y1), max(y0, y1)
        return all(abs(x - ox) >= MET2_PITCH or (other == net and abs(x - ox) < 1e-6)
                   or oy1 < y0 - CLEAR or oy0 > y1 + CLEAR
                   for other, ox, oy0, oy1 in self.verticals + self.drawn)

    def free_x(self, net, near, y0, y1, low=-1e9, high=1e9, step=0.05):
        """Finds the x nearest to near, within low and high, where a metal2 line from y0 to y1 clears the rest."""
        for index in range(2000):
            offset = (index + 1) // 2 * step * (1 if index % 2 else -1)
            x = snap(near + offset)
            if low - 1e-6 <= x <= high + 1e-6 and self.clear(net, x, y0, y1):
                return x
        raise ValueError(f"no room for a vertical of {net} near x = {near:.2f}")

    def check(self):
        """Raises if two drawn metal2 verticals of different nets come closer than a via pad and a space."""
        lines = sorted(self.drawn, key=lambda line: line[1])
        for index, (net, x, y0, y1) in enumerate(lines):
            for other, ox, oy0, oy1 in lines[index + 1:]:
                if ox - x >= MET2_PITCH - 1e-6:
                    break
                if other != net and oy0 <= y1 + CLEAR and oy1 >= y0 - CLEAR:
                    raise ValueError(f"metal2 of {net} at x = {x:.3f} meets {other} at x = {ox:.3f}, "
                                     f"y {max(y0, oy0):.2f} to {min(y1, oy1):.2f}")

    def absorb(self, other, dy, placed):
        """Moves another sheet's shapes, instances and verticals into this one, dy lower or higher."""
        for polygon in other.cell.polygons:
            polygon.translate(0, dy)
            self.cell.add(polygon)
        for label in other.cell.labels:
            label.origin = (label.origin[0], label.origin[1] + dy)
            self.cell.add(label)
        for item in placed:
            item.shift(dy)
            self.cell.add(item.reference)
        self.verticals += [(net, x, y0 + dy, y1 + dy) for net, x, y0, y1 in other.verticals]
        self.drawn += [(net, x, y0 + dy, y1 + dy) for net, x, y0, y1 in other.drawn]

    def port(self, name, x, y_from, top, via=True):
        """Runs a net up on metal2 to the top edge and marks its pin."""
        self.vertical(name, x, y_from, snap(top - STUB_LENGTH / 2), (via, False))
        half = STUB_WIDTH / 2
        stub = (snap(x - half), snap(top - STUB_LENGTH), snap(x + half), snap(top))
        self.rect("met2", *stub)
        devices.label(self.cell, name, x, snap(top - STUB_LENGTH / 2), "met2", stub)
        self.pins[name] = (snap(x), top)


class Channel:
    """Horizontal metal1 tracks, one a net where spans meet, with metal2 drops to the pins."""

    def __init__(self):
        self.links = []

    def add(self, net, x, y=None):
        # y may be a callable, read when the channel is drawn, or None for a span alone
        self.links.append((net, snap(x), y))

    def allocate(self, top):
        self.top = snap(top)
        self.spans, self.track, self.count = devices.pack_tracks(
            [(net, x) for net, x, _ in self.links], 2 * TRACK)
        return self.bottom()

    def y(self, net):
        return snap(self.top - self.track[net] * TRACK)

    def bottom(self):
        return snap(self.top - (self.count - 1) * TRACK)

    def shift(self, dy):
        self.top = snap(self.top + dy)

    def drops(self):
        for net, x, y in self.links:
            if y is not None:
                yield net, x, (y() if callable(y) else y)

    def reserve(self, sheet):
        for net, x, y in self.drops():
            sheet.reserve(net, x, y, self.y(net))

    def draw(self, sheet):
        for net, (low, high) in self.spans.items():
            sheet.across(self.y(net), low - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2)
        for net, x, y in self.drops():
            sheet.vertical(net, x, y, self.y(net))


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


def mids(units):
    """Maps a stack cell's inner pins to nets: m1 sits next to the source, so it is the last unit's drain."""
    return {f"m{index}": units[len(units) - index].nodes[0] for index in range(1, len(units))}


def supply_cells(item):
    """Splits a wide PMOS into cells of equal fingers, each narrow enough for its own taps' latch-up reach."""
    width, length = item.params["w"], item.params["l"]
    fingers = math.ceil(width / SUPPLY_FINGER - 1e-9)
    per_cell = max(1, int((SUPPLY_CELL - 0.29) // (length + 0.29)))
    cells = math.ceil(fingers / per_cell)
    while fingers % cells:
        fingers += 1
    device = devices.mosfet(item.model, width / cells, length, nf=fingers // cells)
    return [device] * cells


def place_row(sheet, cells, tap, y, facing):
    """Places (device, mirrored, key) cells left to right from a left tap at x = tap, each sharing
    its neighbour's tap, and returns [(key, Placed)] and the last tap."""
    row = []
    for device, mirrored, key in cells:
        rotation, flip = ORIENT[facing, mirrored]
        left, right = device.pins["b"].x, device.pins["b_right"].x
        x = tap + right if mirrored else tap - left
        row.append((key, sheet.place(device, x, y, rotation, flip)))
        tap = snap(tap + right - left)
    return row, tap


def tap_after(placed, device, facing="up", mirrored=False, gap=DEVICE_GAP):
    """Returns the left tap of a device placed gap right of a placed one."""
    rotation, flip = ORIENT[facing, mirrored]
    x0 = bounds(device, rotation, flip)[0]
    left = -device.pins["b_right"].x if mirrored else device.pins["b"].x
    return snap(placed.extent()[2] + gap - x0 + left)


def facing_channel(sheet, upper, lower, requests):
    """Sizes the channel under a row facing down, hangs a row facing up under it and links the
    requested pins, fixed ones first. A request is (net, placed, pin, low, high, near)."""
    channel = Channel()
    for net, _, _, low, high, _ in requests:
        channel.add(net, low)
        channel.add(net, high)
    lowest = min(placed.extent("met1")[1] for placed in upper)
    bottom = channel.allocate(lowest - TRACK_CLEAR)
    highest = max(placed.extent("met1")[3] for placed in lower)
    for placed in lower:
        placed.shift(bottom - TRACK_CLEAR - highest)
    for net, placed, name, low, high, near in sorted(requests, key=lambda request: request[4] - request[3]):
        y = placed.centre(name)[1]
        x = low if high - low < 1e-6 else sheet.free_x(net, near, y, channel.y(net), low, high)
        channel.add(net, x, lambda placed=placed, name=name: placed.centre(name)[1])
        sheet.reserve(net, x, y, channel.y(net))
    return channel


def riser(sheet, channel, net, near, far):
    """Picks a free x inside a net's span for a line from its track towards y = far."""
    low, high = channel.spans[net]
    x = sheet.free_x(net, near, channel.y(net), far, low, high)
    sheet.reserve(net, x, channel.y(net), far)
    return x


def mirrored_risers(sheet, channel, nets, centre, offset, far, step=0.05):
    """Picks the smallest offset from offset up at which two nets' lines, mirrored about centre,
    both clear the rest, and reserves them."""
    for index in range(400):
        xs = [snap(centre - offset - index * step), snap(centre + offset + index * step)]
        if all(channel.spans[net][0] <= x <= channel.spans[net][1] and sheet.clear(net, x, channel.y(net), far)
               for net, x in zip(nets, xs)):
            for net, x in zip(nets, xs):
                sheet.reserve(net, x, channel.y(net), far)
            return xs
    raise ValueError(f"no mirrored places for {' and '.join(nets)}")


def fixed(net, placed, name, x=None):
    x = placed.centre(name)[0] if x is None else snap(x)
    return net, placed, name, x, x, x


def pair_block(sheet, inst, left):
    """Places the input pair in two rows facing a channel, inside a well of its own."""
    pair = same_size(inst, ["XMA", "XMB"])
    members = sum(row.count("A") for row in PAIR_ROWS)
    cell = devices.mosfet(pair.model, pair.params["w"] / members, pair.params["l"], nf=PAIR_FINGERS)
    dummy = devices.mosfet(pair.model, pair.params["w"] / members / PAIR_FINGERS, pair.params["l"], tie="all")
    print(f"input pair: {members} cells of {cell.cell.name} a device, rows {' over '.join(PAIR_ROWS)} (D dummy)",
          flush=True)

    # Place both rows
    tap = snap(left + WELL_OVERHANG - bounds(dummy)[0] + dummy.pins["b"].x)
    rows = []
    for pattern, facing, mirrored in zip(PAIR_ROWS, ("down", "up"), (False, True)):
        row, _ = place_row(sheet, [(dummy if key == "D" else cell, mirrored, key) for key in pattern], tap, 0.0, facing)
        rows.append(row)
    upper, lower = rows
    right = snap(max(placed.extent()[2] for _, placed in upper) + WELL_OVERHANG)

    # Link gates and drains
    # The rows' drains drop from opposite ends of their buses, so that no two pins of the rows
    # share a metal2 column.
    gate_net = {"A": inst["XMA"].nodes[1], "B": inst["XMB"].nodes[1]}
    drain_net = {"A": inst["XMA"].nodes[0], "B": inst["XMB"].nodes[0]}
    requests = []
    for row, end in ((upper, 0), (lower, 2)):
        for key, placed in row:
            if key != "D":
                requests.append(fixed(gate_net[key], placed, "g"))
                x0, _, x1, _ = placed.box("d")
                requests.append((drain_net[key], placed, "d", x0 + 0.16, x1 - 0.16, x0 + 0.16 if end == 0 else x1 - 0.16))
    channel = facing_channel(sheet, [p for _, p in upper], [p for _, p in lower], requests)

    # Draw the well
    gate_top = upper[0][1].extent("diff")[3]
    gate_bottom = lower[0][1].extent("diff")[1]
    well = (left, snap(gate_bottom - WELL_MARGIN), right, snap(gate_top + WELL_MARGIN))
    sheet.rect("nwell", *well)
    return upper, lower, channel, well


def load_block(sheet, inst, left):
    """Places the first-stage load in two rows of turned cells facing a channel."""
    load = same_size(inst, ["XMLA", "XMLB"])
    members = sum(row.count("A") for row in QUAD_ROWS)
    width = load.params["w"] / members
    cells = {
        "A": devices.mosfet(load.model, width, load.params["l"], diode=True),
        "B": devices.mosfet(load.model, width, load.params["l"]),
        "D": devices.mosfet(load.model, width, load.params["l"], tie="all"),
    }

    print(f"first-stage load: {cells['B'].cell.name} cells, rows {' over '.join(QUAD_ROWS)} (D dummy)", flush=True)

    # Place both rows of turned cells
    origin = snap(left - bounds(cells["D"], rotation=3)[0])
    upper = [(key, sheet.place(cells[key], origin + index * LOAD_PITCH, 0.0, rotation=3))
             for index, key in enumerate(QUAD_ROWS[0])]
    lower = [(key, sheet.place(cells[key], origin + index * LOAD_PITCH, 0.0, rotation=1, flip=True))
             for index, key in enumerate(QUAD_ROWS[1])]

    # Link the drains
    net = {"A": inst["XMLA"].nodes[0], "B": inst["XMLB"].nodes[0]}
    requests = [fixed(net[key], placed, "d") for key, placed in upper if key != "D"]
    requests += [fixed(net[key], placed, "d", placed.x + LOAD_DRAIN_END) for key, placed in lower if key != "D"]
    channel = facing_channel(sheet, [p for _, p in upper], [p for _, p in lower], requests)

    # Join each row's gates
    for row, line in ((upper, -LOAD_GATE_LINE), (lower, snap(lower[0][1].y + LOAD_GATE_LINE))):
        pads = [placed.box("g") for key, placed in row if key != "D"]
        sheet.across(line, min(p[0] for p in pads) + 0.16, max(p[2] for p in pads) - 0.16)
        for x0, y0, x1, y1 in pads:
            sheet.rect("met1", x0, min(y0, line - TRACK_WIDTH / 2), x1, max(y1, line + TRACK_WIDTH / 2))
    return upper, lower, channel


def supply_block(sheet, inst, left):
    """Places the tail over the bias sources and the second stage, two rows facing a channel."""
    tails = sorted((i for n, i in inst.items() if n.startswith("XMT")), key=lambda i: i.name)
    same_size(inst, [t.name.upper() for t in tails])
    plans = (("down", tails), ("up", [inst[name] for name in ("XMBS", "XMBC", "XMP2")]))

    def lay(facing, items, start):
        # Lay out one row
        scratch = Sheet("scratch")
        row = []
        for item in items:
            for device in supply_cells(item):
                if not row:
                    tap = snap(start - bounds(device, *ORIENT[facing, False])[0] + device.pins["b"].x)
                elif row[-1][1].device is not device:
                    tap = tap_after(row[-1][1], device, facing)
                placed, tap = place_row(scratch, [(device, False, item)], tap, 0.0, facing)
                row += placed
        return row

    def fixed_pins(row):
        # Collect the fixed pins
        pins = []
        for item, placed in row:
            pins.append((placed.centre("g")[0], item.nodes[1]))
            x0, _, x1, _ = placed.box("d")
            if x1 - x0 < 1.0:
                pins.append(((x0 + x1) / 2, item.nodes[0]))
        return pins

    # Offset the lower row
    # The lower row moves right until none of its fixed pins shares a metal2 column with the
    # upper row's.
    upper = lay(*plans[0], left)
    taken = fixed_pins(upper)
    for step in range(40):
        lower = lay(*plans[1], left + step * 0.25)
        if all(abs(x - ox) >= MET2_PITCH or net == other for x, net in fixed_pins(lower) for ox, other in taken):
            break
    else:
        raise ValueError("the supply rows' pins collide at every offset tried")
    rows = []
    for row in (upper, lower):
        rows.append([(item, sheet.place(placed.device, placed.x, placed.y, placed.rotation, placed.flip))
                     for item, placed in row])
    upper, lower = rows

    # Link gates and drains
    requests = []
    for item, placed in upper + lower:
        requests.append(fixed(item.nodes[1], placed, "g"))
        x0, _, x1, _ = placed.box("d")
        requests.append((item.nodes[0], placed, "d", x0 + 0.16, x1 - 0.16, (x0 + x1) / 2))
    channel = facing_channel(sheet, [p for _, p in upper], [p for _, p in lower], requests)
    return upper, lower, channel


def sink_block(sheet, inst, circuit, centre, gap):
    """Places the folding sinks as two mirrored columns of stack cells about x = centre, tops at y = 0."""
    sinks = {"A": stack(circuit, "XMFA"), "B": stack(circuit, "XMFB")}
    same_size(inst, [sinks["A"][0].name.upper(), sinks["B"][0].name.upper()])
    unit = sinks["A"][0]
    count = len(sinks["A"])
    members = sum(column.count("A") for column in QUAD_ROWS)
    width = unit.params["w"] / members
    if width > MAX_STACK_WIDTH:
        raise ValueError(f"sink cells of {width} um are too wide for the tap strips' reach")
    cells = {
        key: devices.mosfet(unit.model, width, unit.params["l"], nf=count, series=True, tie="source")
        for key in "AB"
    }
    cells["D"] = devices.mosfet(unit.model, SINK_DUMMY_WIDTH, unit.params["l"], nf=count, series=True, tie="all")
    print(f"folding sinks: {cells['A'].cell.name} cells, columns {' and '.join(QUAD_ROWS)} top down (D dummy)",
          flush=True)

    # Stack the rows
    x_left = snap(centre - gap / 2 - bounds(cells["A"])[2])
    x_right = snap(2 * centre - x_left)
    columns = [[], []]
    strips = []
    top = 0.0
    for keys in zip(*QUAD_ROWS):
        y = snap(top - bounds(cells[keys[0]])[3])
        columns[0].append((keys[0], sheet.place(cells[keys[0]], x_left, y)))
        columns[1].append((keys[1], sheet.place(cells[keys[1]], x_right, y, rotation=2, flip=True)))
        strips.append(snap(y - STRIP_GAP))
        top = snap(strips[-1] - devices.TAP_WIDTH / 1000 - STRIP_SPACE)
    half_tap = devices.TAP_WIDTH / 2000
    for strip_top in strips[:-1]:
        for placed in (columns[0][0][1], columns[1][0][1]):
            xs = [placed.centre(side)[0] for side in ("b", "b_right")]
            devices.tap_strip(sheet.cell, min(xs) - half_tap, strip_top - 2 * half_tap, max(xs) + half_tap, strip_top)

    # Join the inner nodes of each member's two cells on metal3 across the block
    # Each link rises from the upper cell's inner strip to metal3, runs across to a point beside
    # the lower cell's strip and drops there on metal2, so that the two members' links never share
    # a layer where they cross.
    active = [row for row, key in enumerate(QUAD_ROWS[0]) if key != "D"]
    level = 0
    for key in "BA":
        upper = next(p for column in columns for k, p in column[active[0]:active[0] + 1] if k == key)
        lower = next(p for column in columns for k, p in column[active[-1]:active[-1] + 1] if k == key)
        outward = 1 if lower.x > centre else -1
        for name, net in mids(sinks[key]).items():
            start_x, _ = upper.centre(name)
            end_x, _ = lower.centre(name)
            side_x = snap(end_x + outward * LINK_OFFSET)
            y_high = snap(upper.box(name)[3] - LINK_INSET - level * LINK_PITCH)
            y_low = snap(lower.box(name)[1] + LINK_INSET + level * LINK_PITCH)
            if y_high < upper.box(name)[1] + 0.16 or y_low > lower.box(name)[3] - 0.16:
                raise ValueError(f"sink cells of {width} um are too narrow for the metal3 links")
            devices.via_stack(sheet.cell, start_x, y_high, "met1", "met3")
            sheet.across(y_high, start_x, side_x, 0.3, "met3")
            devices.via_stack(sheet.cell, side_x, y_high, "met2", "met3")
            sheet.vertical(net, side_x, y_high, y_low, (False, True))
            sheet.reserve(net, start_x, y_high, y_high)
            sheet.across(y_low, side_x, end_x)
            level += 1

    # Link drains and gates
    links = []
    for column, sign in zip(columns, (1, -1)):
        for row, (key, placed) in enumerate(column):
            if key == "D":
                continue
            x, y = placed.centre("d")
            if row == active[-1]:
                x = snap(x - sign * LINK_OFFSET)
                sheet.across(y, x, placed.centre("d")[0])
            links.append((inst[f"XMF{key}1"].nodes[0], x, placed, "d"))
        gate_x = snap(column[0][1].centre("g")[0] + sign * GATE_JOG)
        gated = [placed for key, placed in column if key != "D"]
        for placed in gated:
            x, y = placed.centre("g")
            sheet.across(y, x, gate_x)
            sheet.via(gate_x, y)
        links.append((sinks["A"][0].nodes[1], gate_x, gated[-1], "g"))
    return columns, links


def cascode_block(sheet, inst, centre):
    """Places the folding cascodes in two rows facing a channel, about x = centre, tops at y = 0."""
    cascode = same_size(inst, ["XMCA", "XMCB"])
    members = sum(row.count("A") for row in QUAD_ROWS)
    width = cascode.params["w"] / members
    cell = devices.mosfet(cascode.model, width, cascode.params["l"])
    dummy = devices.mosfet(cascode.model, width, cascode.params["l"], tie="all")
    print(f"folding cascodes: {cell.cell.name} cells, rows {' over '.join(QUAD_ROWS)} (D dummy)", flush=True)

    # Place both rows
    # Cells right of the centre in the upper row, and left of it in the lower, are mirrored, so that
    # the quad is its own mirror image with A and B exchanged.
    rows = []
    for row_index, (pattern, facing) in enumerate(zip(QUAD_ROWS, ("down", "up"))):
        row = []
        for index, key in enumerate(pattern):
            offset = (index - (len(pattern) - 1) / 2) * CASCODE_PITCH
            mirrored = (offset > 0) != bool(row_index)
            device = dummy if key == "D" else cell
            rotation, flip = ORIENT[facing, mirrored]
            middle = (device.pins["b"].x + device.pins["b_right"].x) / 2
            x = centre + offset + (middle if mirrored else -middle)
            row.append((key, sheet.place(device, snap(x), 0.0, rotation, flip)))
        rows.append(row)
    upper, lower = rows
    top = max(placed.extent("met1")[3] for _, placed in upper)
    for _, placed in upper:
        placed.shift(-top)

    # Link gates and drains to the channel between the rows
    # A lower cell's pins sit within 0.1 um of the upper cell's above it, so each is jogged on
    # metal1 away from the cell's middle before it rises.
    member = {key: inst["XMC" + key] for key in "AB"}
    requests = []
    for key, placed in upper:
        if key != "D":
            requests.append(fixed(member[key].nodes[1], placed, "g"))
            requests.append(fixed(member[key].nodes[0], placed, "d"))
    jogs = []
    for key, placed in lower:
        if key != "D":
            middle = (placed.extent("diff")[0] + placed.extent("diff")[2]) / 2
            for name, net in (("g", member[key].nodes[1]), ("d", member[key].nodes[0])):
                x = placed.centre(name)[0]
                side = snap(middle + math.copysign(CASCODE_JOG, x - middle))
                requests.append(fixed(net, placed, name, side))
                jogs.append((placed, name, side))
    vcn, xa, o1 = member["A"].nodes[1], member["A"].nodes[0], member["B"].nodes[0]
    channel = facing_channel(sheet, [p for _, p in upper], [p for _, p in lower], requests)
    for placed, name, side in jogs:
        x, y = placed.centre(name)
        sheet.across(y, x, side)

    # Reserve sources, pick risers
    links = []
    for key, placed in upper:
        if key != "D":
            x, y = placed.centre("s")
            sheet.reserve(member[key].nodes[2], x, y, 1e3)
            links.append((member[key].nodes[2], x, placed, "s"))
    risers = []
    for net, near in ((vcn, centre), (xa, centre - 1.0), (o1, centre + 1.0)):
        x = riser(sheet, channel, net, near, 1e3)
        risers.append((net, x, channel))

    # Route the lower sources sideways
    below = Channel()
    reach = CASCODE_PITCH * 2 + CASCODE_RISER
    for key, placed in lower:
        if key != "D":
            x, _ = placed.centre("s")
            net = member[key].nodes[2]
            side = snap(centre + math.copysign(reach, x - centre))
            below.add(net, x, lambda placed=placed: placed.centre("s")[1])
            below.add(net, side)
            sheet.reserve(net, side, -1e3, 1e3)
            risers.append((net, side, below))
    lowest = min(placed.extent("met1")[1] for _, placed in lower)
    below.allocate(lowest - TRACK_CLEAR)
    below.reserve(sheet)
    return rows, channel, below, links, risers


def bias_block(sheet, inst, circuit, left):
    """Places the sink bias stack, the cascode bias diode and the second-stage sink, tops at y = 0."""
    units = stack(circuit, "XMNS")
    first = units[0]
    parts = math.ceil(first.params["w"] / MAX_STACK_WIDTH)
    stack_cell = devices.mosfet(first.model, first.params["w"] / parts, first.params["l"], nf=len(units),
                                series=True, tie="source", diode=True)
    half_tap = devices.TAP_WIDTH / 2000

    # Stack the bias cells
    origin = snap(left - bounds(stack_cell)[0])
    cells = []
    top = 0.0
    strips = []
    for _ in range(parts):
        y = snap(top - bounds(stack_cell)[3])
        cells.append(sheet.place(stack_cell, origin, y))
        strips.append(snap(y - STRIP_GAP))
        top = snap(strips[-1] - 2 * half_tap - STRIP_SPACE)
    strips.insert(0, snap(STRIP_SPACE + 2 * half_tap))
    xs = [cells[0].centre(side)[0] for side in ("b", "b_right")]
    for strip in strips:
        devices.tap_strip(sheet.cell, min(xs) - half_tap, strip - 2 * half_tap, max(xs) + half_tap, strip)

    # Join inner nodes and straps
    links = []
    vnb = first.nodes[1]
    for name, net in mids(units).items():
        x = cells[0].centre(name)[0]
        sheet.vertical(net, x, cells[-1].centre(name)[1], cells[0].centre(name)[1])
    strap_x = snap((cells[0].centre("m1")[0] + cells[0].centre("m2")[0]) / 2)

    def strap_y(placed):
        return snap(placed.box("g")[1] + 0.16)

    for placed in cells[:-1]:
        sheet.via(strap_x, strap_y(placed))
    links.append((vnb, strap_x, cells[-1], None))

    # Place the diode and sink
    diode = devices.mosfet(inst["XMNC"].model, inst["XMNC"].params["w"], inst["XMNC"].params["l"], tie="source", diode=True)
    sink = devices.mosfet(inst["XMN21"].model, inst["XMN21"].params["w"], inst["XMN21"].params["l"], tie="source")
    singles = []
    cursor = cells[0].extent()[2] + BLOCK_GAP
    for item, device in ((inst["XMNC"], diode), (inst["XMN21"], sink)):
        placed = sheet.place(device, snap(cursor - bounds(device)[0]), snap(-bounds(device)[3]))
        singles.append((item, placed))
        cursor = placed.extent()[2] + BLOCK_GAP
    links.append((inst["XMNC"].nodes[0], None, singles[0][1], "d"))
    links.append((inst["XMN21"].nodes[1], None, singles[1][1], "g"))
    links.append((inst["XMN21"].nodes[0], None, singles[1][1], "d"))
    return cells, singles, links, strap_y


def build():
    circuit = netlist.read(CELL)
    inst = circuit.instances
    vg, cz = inst["XCC"].nodes[:2]
    o1 = inst["XMP2"].nodes[1]
    vdd = inst["XMP2"].nodes[2]
    vss = inst["XMN21"].nodes[2]
    vt = inst["XMBS"].nodes[1]
    tail_net = inst["XMA"].nodes[2]
    sheet = Sheet(CELL)
    top = snap(WELL_MARGIN + TOP_ROOM)

    # Place the input pair
    pair_upper, pair_lower, pair_channel, pair_well = pair_block(sheet, inst, EDGE)
    centre = snap((pair_well[0] + pair_well[2]) / 2)

    # Tie the pair to its rails
    lower_y = pair_lower[0][1].y
    tail_rails = (RAIL, (snap(lower_y - RAIL[1]), snap(lower_y - RAIL[0])))
    for row, (low, high) in zip((pair_upper, pair_lower), tail_rails):
        taps = [placed.box(side) for _, placed in row for side in ("b", "b_right")]
        for x0, y0, x1, y1 in taps:
            sheet.rect("met1", x0, min(y0, low), x1, max(y1, high))
        sheet.rect("met1", min(t[0] for t in taps), low, max(t[2] for t in taps), high)
    for x in (pair_upper[0][1].centre("b")[0], pair_upper[-1][1].centre("b_right")[0]):
        sheet.vertical(tail_net, x, sum(tail_rails[0]) / 2, sum(tail_rails[1]) / 2)

    # Place the supply well
    supply_left = snap(pair_well[2] + WELL_GAP)
    load_upper, load_lower, load_channel = load_block(sheet, inst, snap(supply_left + LOAD_MARGIN))
    load_right = max(placed.extent()[2] for _, placed in load_upper + load_lower)
    supply_upper, supply_lower, supply_channel = supply_block(sheet, inst, snap(load_right + BLOCK_GAP))
    supply_right = snap(max(placed.extent()[2] for _, placed in supply_upper + supply_lower) + WELL_OVERHANG)
    supply_well = (supply_left, pair_well[1], supply_right, pair_well[3])
    sheet.rect("nwell", *supply_well)
    lowest = min(placed.extent()[1] for _, placed in load_lower + supply_lower)
    if lowest < supply_well[1] + WELL_MARGIN:
        raise ValueError("the load and supply rows reach within 3 um of the well's bottom")

    # Tie the supply rails
    supply_rail = (snap(supply_lower[0][1].y - RAIL[1]), snap(supply_lower[0][1].y - RAIL[0]))
    load_rail = (snap(load_lower[0][1].y - RAIL[1]), snap(load_lower[0][1].y - RAIL[0]))
    for row, (low, high), sides in ((supply_upper, RAIL, ("b", "b_right")), (supply_lower, supply_rail, ("b", "b_right")),
                                    (load_upper, RAIL, ("s", "b")), (load_lower, load_rail, ("s", "b"))):
        boxes = [placed.box(side) for _, placed in row for side in sides]
        for x0, y0, x1, y1 in boxes:
            sheet.rect("met1", x0, min(y0, low), x1, max(y1, high))
        sheet.rect("met1", min(b[0] for b in boxes), low, max(b[2] for b in boxes), high)
    sheet.rect("met1", load_upper[0][1].box("s")[0], RAIL[0], supply_upper[-1][1].box("b_right")[2], RAIL[1])
    sheet.vertical(vdd, load_lower[0][1].centre("s")[0], sum(load_rail) / 2, sum(RAIL) / 2)
    sheet.vertical(vdd, supply_lower[-1][1].centre("b_right")[0], sum(supply_rail) / 2, sum(RAIL) / 2)

    # Lay out the lower band
    # The band is drawn in a sheet of its own with its top at y = 0, and moved under the main
    # channel once that is sized.
    lower = Sheet("lower")
    gap = 2 * (2 * CASCODE_PITCH + CASCODE_RISER + 0.5)
    columns, sink_links = sink_block(lower, inst, circuit, centre, gap)
    for net, x, placed, name in sink_links:
        lower.reserve(net, x, placed.centre(name)[1], 1e3)
    cascode_rows, cascode_channel, cascode_below, cascode_links, cascode_risers = cascode_block(lower, inst, centre)
    sink_right = max(placed.extent()[2] for column in columns for _, placed in column)
    bias_cells, singles, bias_links, strap_y = bias_block(lower, inst, circuit, snap(sink_right + BLOCK_GAP))
    bias_right = max(placed.extent()[2] for _, placed in singles)

    # Place the resistor and capacitor
    cap = devices.cap_mim(inst["XCC"].params["w"], inst["XCC"].params["l"])
    cap_box = bounds(cap, rotation=2, flip=True)
    plate = turned_box(cap.pins["bot"].box, 2, True)
    plate_x = (plate[0] + plate[2]) / 2
    resistors = chain([i for n, i in inst.items() if n.startswith("XRZ")], cz, o1)
    res_units = [devices.res_high_po(u.params["l"], u.params["w"]) for u in resistors]
    unit = res_units[0]
    head_x = unit.pins["b"].x
    pad_x = snap(max(supply_right + BLOCK_GAP - cap_box[0] + plate_x,
                     bias_right + BLOCK_GAP - unit.cell.bounding_box()[0][0] + (len(res_units) - 1) * RES_PITCH + head_x))
    res_y = snap(-unit.pins["b"].box[3])
    res_row = [lower.place(device, snap(pad_x - head_x - index * RES_PITCH), res_y) for index, device in enumerate(res_units)]
    for index in range(len(res_row) - 1):
        end = "a" if index % 2 == 0 else "b"
        here, there = res_row[index].centre(end), res_row[index + 1].centre(end)
        lower.across(here[1], here[0], there[0])
    res_links = [(o1, res_row[-1].centre("b")[0], res_row[-1], "b")]
    capacitor = sheet.place(cap, snap(pad_x - plate_x), snap(RAIL[1] - cap_box[3]), rotation=2, flip=True)

    # Collect upper links
    main = Channel()
    drains = [inst["XMA"].nodes[0], inst["XMB"].nodes[0]]
    for net, x in zip(drains, mirrored_risers(sheet, pair_channel, drains, centre, 2.0, -1e3)):
        main.add(net, x, pair_channel.y(net))
    ports = {}
    gates = [inst["XMA"].nodes[1], inst["XMB"].nodes[1]]
    for net, x in zip(gates, mirrored_risers(sheet, pair_channel, gates, centre, 5.0, top)):
        ports[net] = (x, pair_channel.y(net))
    load_middle = (load_upper[1][1].x + load_upper[2][1].x) / 2
    for net in (inst["XMLA"].nodes[0], inst["XMLB"].nodes[0]):
        main.add(net, riser(sheet, load_channel, net, load_middle, -1e3), load_channel.y(net))
    for net in (tail_net, inst["XMBS"].nodes[0], inst["XMBC"].nodes[0], vg, o1):
        low, high = supply_channel.spans[net]
        main.add(net, riser(sheet, supply_channel, net, (low + high) / 2, -1e3), supply_channel.y(net))
    low, high = supply_channel.spans[vt]
    ports[vt] = (riser(sheet, supply_channel, vt, (low + high) / 2, top), supply_channel.y(vt))
    tail_x = sheet.free_x(tail_net, pair_well[2] - 4.0, tail_rails[1][0], -1e3)
    main.add(tail_net, tail_x, sum(tail_rails[1]) / 2)
    top_pad = capacitor.centre("top")
    main.add(vg, *top_pad)

    # Collect lower links
    for net, x, placed, name in sink_links + cascode_links + res_links:
        main.add(net, x, lambda placed=placed, name=name: placed.centre(name)[1])
    for net, x, channel in cascode_risers:
        main.add(net, x, lambda channel=channel, net=net: channel.y(net))
    for net, x, placed, name in bias_links:
        if name is None:
            main.add(net, x, lambda placed=placed: strap_y(placed))
        else:
            main.add(net, placed.centre(name)[0], lambda placed=placed, name=name: placed.centre(name)[1])

    # Size the main channel
    number, datatype = devices.LAYER["met1"]
    upper_low = min(point[1] for shape in sheet.cell.get_polygons(layer=number, datatype=datatype) for point in shape.points)
    main.allocate(upper_low - TRACK_CLEAR)
    dy = snap(main.bottom() - TRACK_CLEAR)
    sheet.absorb(lower, dy, lower.placed)
    for channel in (cascode_channel, cascode_below):
        channel.shift(dy)
    print(f"main channel: {main.count} tracks from y = {main.top:.2f} to {main.bottom():.2f} um", flush=True)

    # Tie the ground rail
    rail_top = snap(min(placed.extent()[1] for placed in lower.placed) - 0.5)
    rail = (snap(rail_top - 0.52), rail_top)
    ground_x = snap(EDGE / 2)
    grounded = [[placed for _, placed in column] for column in columns] + [bias_cells] + [[placed] for _, placed in singles]
    rail_right = ground_x
    for cells in grounded:
        x = cells[0].centre("b")[0]
        for placed in cells:
            sheet.via(x, placed.centre("s")[1])
        sheet.vertical(vss, x, cells[0].centre("s")[1], sum(rail) / 2)
        rail_right = max(rail_right, x)
    sheet.rect("met1", ground_x - 0.16, rail[0], rail_right + 0.16, rail[1])

    # Draw channels and ports
    for channel in (pair_channel, load_channel, supply_channel, cascode_channel, cascode_below, main):
        channel.draw(sheet)
    plate_pad = capacitor.centre("bot")
    sheet.vertical(cz, plate_pad[0], res_row[0].centre("b")[1], plate_pad[1])
    for net, (x, y) in ports.items():
        sheet.port(net, x, y, top)
    sheet.port(vg, top_pad[0], main.y(vg), top)
    supply_x = sheet.free_x(vdd, supply_upper[1][1].centre("s")[0], RAIL[0], top)
    sheet.port(vdd, supply_x, sum(RAIL) / 2, top)
    sheet.port(vss, ground_x, sum(rail) / 2, top)
    sheet.check()

    # Report matched groups
    def members(rows, names):
        found = {name: [] for name in names.values()}
        for row in rows:
            for key, placed in row:
                if key in names:
                    found[names[key]].append(placed.reference)
        return found

    devices.report_matching(sheet.cell, {
        "input pair": members((pair_upper, pair_lower), {"A": "XMA", "B": "XMB"}),
        "first-stage load": members((load_upper, load_lower), {"A": "XMLA", "B": "XMLB"}),
        "folding cascodes": members(cascode_rows, {"A": "XMCA", "B": "XMCB"}),
        "folding sinks": members(columns, {"A": "XMFA1-4", "B": "XMFB1-4"}),
    }, WELL_MARGIN, along=True)

    # Check the top edge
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
