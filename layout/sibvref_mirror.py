#!/usr/bin/env python3
# Current mirror layout for sibvref

import math
import os
import re
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import devices  # noqa: E402
from devices import snap  # noqa: E402
import netlist  # noqa: E402

CELL = "sibvref_mirror"
ROOT = os.path.dirname(HERE)
OUTPUT = os.path.join(ROOT, "build", "layout", f"{CELL}.gds")

UNITS = ["XM1", "XM2", "XM3", "XM4"]
DUMMIES = ["XMD1", "XMD2"]
STRINGS = "AB"

UNIT_PITCH = 1.2
BAND_PITCH = 1.2
TRACK = 0.6
WIRE = 0.3
PAD = 0.32
DEVICE_GAP = 1.0
ARRAY_GAP = 2.0
RISER_GAP = 0.9
CHANNEL_CLEARANCE = 0.45
STUB = 1.2
VIA_DROP = 0.85
WELL_CLEARANCE = 3.0
VC_OFFSET = 1.2
BIAS_GAP = 2.5


def via(cell, x, y):
    devices.via_stack(cell, snap(x), snap(y), "met1", "met2")


def vline(cell, x, y0, y1, layer="met1", width=WIRE):
    devices.wire(cell, layer, (snap(x), snap(y0)), (snap(x), snap(y1)), width)


def hline(cell, y, x0, x1, layer="met2", width=WIRE):
    devices.wire(cell, layer, (snap(x0), snap(y)), (snap(x1), snap(y)), width)


def rect(cell, layer, x0, y0, x1, y1):
    spec = devices.LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=spec[0], datatype=spec[1]))


class Spot:
    """One device instance, placed once its row height is known."""

    def __init__(self, device, x, rotation=0):
        self.device = device
        self.x = snap(x)
        self.y = None
        self.rotation = rotation
        self.reference = None

    def _turn(self, px, py):
        if self.rotation:
            px, py = -py, px
        return self.x + px, self.y + py

    def box(self, name):
        x0, y0, x1, y1 = self.device.pins[name].box
        (ax, ay), (bx, by) = self._turn(x0, y0), self._turn(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def centre(self, name):
        x0, y0, x1, y1 = self.box(name)
        return (x0 + x1) / 2, (y0 + y1) / 2

    def px(self, name):
        pin = self.device.pins[name]
        return self.x + (-pin.y if self.rotation else pin.x)

    def place(self, cell, y):
        self.y = snap(y)
        self.reference = gdstk.Reference(self.device.cell, (self.x, self.y), rotation=math.pi / 2 if self.rotation else 0)
        cell.add(self.reference)

    def gates(self):
        poly = [p for p in self.device.cell.polygons if (p.layer, p.datatype) == devices.LAYER["poly"]]
        diff = [p for p in self.device.cell.polygons if (p.layer, p.datatype) == devices.LAYER["diff"]]
        boxes = []
        for channel in gdstk.boolean(poly, diff, "and"):
            (x0, y0), (x1, y1) = channel.bounding_box()
            (ax, ay), (bx, by) = self._turn(x0, y0), self._turn(x1, y1)
            boxes.append((min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
        return boxes

    def layer_box(self, layer):
        spec = devices.LAYER[layer]
        boxes = [p.bounding_box() for p in self.device.cell.polygons if (p.layer, p.datatype) == spec]
        (ax, ay) = self._turn(min(b[0][0] for b in boxes), min(b[0][1] for b in boxes))
        (bx, by) = self._turn(max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


class Channel:
    """Horizontal met2 tracks, one per net, reached by met1 drops from the pins."""

    def __init__(self, direction):
        self.direction = direction
        self.pins = []
        self.track = {}

    def add(self, net, x, y):
        # y may be a callable, read when the channel is drawn
        self.pins.append((net, snap(x), y))

    def allocate(self):
        self.spans, self.track, count = devices.pack_tracks([(net, x) for net, x, _ in self.pins], TRACK + PAD)
        return count

    def y(self, net):
        return snap(self.base + self.direction * self.track[net] * TRACK)

    def draw(self, cell, base):
        self.base = base
        for net, (low, high) in self.spans.items():
            if high > low:
                hline(cell, self.y(net), low, high)
        for net, x, y in self.pins:
            y = y() if callable(y) else y
            vline(cell, x, y, self.y(net))
            via(cell, x, self.y(net))

    def far(self):
        count = max(self.track.values()) + 1 if self.track else 1
        return snap(self.base + self.direction * (count - 1) * TRACK)


def chain(circuit, prefix, start):
    """Orders a series string from its start node: (instance, node in, node out)."""
    units = [inst for name, inst in circuit.instances.items() if name.startswith(prefix)]
    order, node = [], start
    while units:
        unit = next(u for u in units if node in u.nodes[:2])
        units.remove(unit)
        first, second = unit.nodes[:2]
        following = second if first == node else first
        order.append((unit, node, following))
        node = following
    return order


def strap_source(cell, spot, tap="b"):
    # Join the source bus to the tap beside it
    sx0, sy0, sx1, sy1 = spot.box("s")
    tx0, ty0, tx1, _ = spot.box(tap)
    rect(cell, "met1", min(tx0, sx0), sy0, max(tx1, sx1), sy1)
    rect(cell, "met1", tx0, sy0, tx1, ty0 + 0.01)


def strap_diode(cell, spot):
    # Join the gate pad to the drain bus over the gate heads
    gx0, gy0, _, _ = spot.box("g")
    _, _, dx1, dy1 = spot.box("d")
    rect(cell, "met1", gx0, gy0, dx1, dy1)


def strap_dummy(cell, spot):
    strap_diode(cell, spot)
    tx0, _, tx1, ty1 = spot.box("b")
    gx0, gy0, _, _ = spot.box("g")
    rect(cell, "met1", tx0, ty1 - 0.01, tx1, gy0 + PAD)
    rect(cell, "met1", tx0, gy0, gx0 + 0.01, gy0 + PAD)
    strap_source(cell, spot)


def build(circuit=None):
    circuit = circuit or netlist.read(CELL)
    inst = circuit.instances
    cell = gdstk.Cell(CELL)

    # Size the devices from the netlist
    units = [name for name in UNITS if name in inst]
    count = len(units)
    unit = inst[units[0]]
    for name in units[1:]:
        assert inst[name].params == unit.params, f"{name} differs from {units[0]} in size"
    finger = unit.params["w"] / count
    unit_device = devices.mosfet(unit.model, finger, unit.params["l"])
    for name in DUMMIES:
        assert inst[name].params["l"] == unit.params["l"], f"{name} differs from {units[0]} in length"
    dummy_width = sum(inst[name].params["w"] for name in DUMMIES)
    assert abs(dummy_width - 2 * count * finger) < 1e-6, "the dummies must fill both ends of every row"
    cascode_of = {}
    for name in units:
        drain = inst[name].nodes[0]
        cascode_of[name] = next(c for c in inst.values() if c.name.upper().startswith("XMC") and c.nodes[2] == drain)
    cascode_device = {}
    for name, item in cascode_of.items():
        cascode_device[name] = devices.mosfet(item.model, item.params["w"] / count, item.params["l"])

    def single(name):
        item = inst[name]
        return devices.mosfet(item.model, item.params["w"], item.params["l"])

    # Order the degeneration strings across the array
    # Each unit row holds one string of every branch, and a dummy row lies above and below.
    # Every string starts and ends in the channel between the two unit rows.
    assert len(STRINGS) == 2, "the array has two unit rows, one string of each branch a row"
    strings = [[chain(circuit, f"XRS{index + 1}{letter}_", "vdd") for index in range(count)] for letter in STRINGS]
    for row in strings:
        for index, string in enumerate(row):
            assert string[-1][2] == inst[units[index]].nodes[2], f"a string of {units[index]} ends off its source"
    per_string = len(strings[0][0])
    assert all(len(string) == per_string for row in strings for string in row), "the strings differ in length"
    assert per_string % 2 == 0, "each string must start and end between the unit rows"
    branch_order = list(range(count)) + list(reversed(range(count)))
    pattern = branch_order * (per_string // 2)
    resistor = inst[strings[0][0][0][0].name.upper()]
    unit_resistor = devices.res_high_po(resistor.params["l"], resistor.params["w"])
    resistor_dummies = sorted((name for name in inst if re.fullmatch(r"XRSD\d+", name)), key=lambda name: int(name[4:]))
    for name in resistor_dummies:
        assert inst[name].params == resistor.params, f"{name} differs from the degeneration unit"
    width = len(pattern) + 2
    needed = 2 * width + 2 * len(STRINGS)
    assert len(resistor_dummies) == needed, f"the array needs {needed} dummies, the netlist holds {len(resistor_dummies)}"
    spare = iter(resistor_dummies)
    grid = [[(next(spare), None) for _ in range(width)]]
    for row in strings:
        line, taken = [(next(spare), None)], [0] * count
        for branch in pattern:
            line.append((branch, row[branch][taken[branch]]))
            taken[branch] += 1
        grid.append(line + [(next(spare), None)])
    grid.append([(next(spare), None) for _ in range(width)])
    labels = ["top"] + list(reversed(STRINGS)) + ["bottom"]
    print(f"degeneration array of {sum(map(len, grid))} units in {len(grid)} rows of {width}, top first (d dummy):")
    for label, line in zip(labels, reversed(grid)):
        print(f"  {label:6s} " + "".join("d" if link is None else str(key + 1) for key, link in line))
    print("units per row and branch  " + "  ".join(f"{letter:>3s}" for letter in STRINGS))
    for index, name in enumerate(units):
        found = [sum(1 for key, link in line if link is not None and key == index) for line in grid[1:-1]]
        print(f"  {name:24s}" + "  ".join(f"{number:3d}" for number in found))
    print(f"  {'dummies':24s}" + "  ".join(f"{sum(1 for _, link in line if link is None):3d}" for line in grid[1:-1])
          + f"  and {2 * width} in the dummy rows")

    # Order the long source resistors in six rows, the two supply ends joined in the middle
    long_strings = [chain(circuit, "XRS5_", "vdd"), chain(circuit, "XRS6_", "vdd")]
    long_rows = list(reversed(long_strings[0])) + long_strings[1]
    long_device = devices.res_high_po(long_rows[0][0].params["l"], long_rows[0][0].params["w"])
    assert len(long_strings[0]) % 2 == 1, "each long string must end at the right"

    # Place columns along x
    band_left = 1.2
    band_spots = []
    bx0 = -long_device.cell.bounding_box()[1][1]
    for _ in long_rows:
        band_spots.append(Spot(long_device, band_left - bx0, rotation=1))
    supply_column = 0.5

    array_x = 1.8
    grid_spots = [[Spot(unit_resistor, array_x + index * UNIT_PITCH) for index in range(width)] for _ in grid]
    array_right = grid_spots[0][-1].x + unit_resistor.cell.bounding_box()[1][0]
    source_nets = [inst[name].nodes[2] for name in units]
    riser_x = {net: snap(array_right + RISER_GAP + index * TRACK) for index, net in enumerate(source_nets)}

    # Split every unit into one finger a row, in a Latin square
    # Row r holds the units in the order r, r + 1, ... (mod count), so every unit has one finger
    # in each row and each column and so its nearest gates lie as far from every well edge as
    # any other unit's. A dummy finger closes each row at either end.
    square = [[units[(row + column) % count] for column in range(count)] for row in range(count)]
    pitch = unit_device.pins["b_right"].x - unit_device.pins["b"].x
    left = max(riser_x.values()) + ARRAY_GAP - unit_device.cell.bounding_box()[0][0]
    rows = []
    for names in square:
        rows.append([Spot(unit_device, left + index * pitch) for index in range(count + 2)])
    print("mirror units by row, top first (D dummy):")
    for names in reversed(square):
        print("  D " + " ".join(name[2:] for name in names) + " D")

    # Stack each cascode finger on its own unit finger
    cascodes = []
    for names, spots in zip(square, rows):
        line = []
        for name, spot in zip(names, spots[1:-1]):
            device = cascode_device[name]
            shift = unit_device.pins["d"].x - device.pins["s"].x
            line.append((Spot(device, spot.x + shift), cascode_of[name]))
        cascodes.append(line)
    first_tap = rows[0][0].px("b")
    last_tap = rows[0][-1].x + unit_device.pins["b_right"].x
    vc_column = last_tap + VC_OFFSET
    left_column = snap(first_tap - TRACK)

    def after(tap, device, gap=DEVICE_GAP):
        return tap + gap - device.pins["b"].x

    m5 = Spot(single("XM5"), after(last_tap, single("XM5"), BIAS_GAP))
    m6 = Spot(single("XM6"), m5.x + m5.device.pins["b_right"].x - m5.device.pins["b"].x)
    mt = Spot(single("XMT"), after(m6.x + m6.device.pins["b_right"].x, single("XMT")))
    mcb = Spot(single("XMCB"), after(mt.x + mt.device.pins["b_right"].x, single("XMCB")))
    sinks = []
    x = after(mcb.x + mcb.device.pins["b_right"].x, single("XMN1"), 2.5)

    # Keep the sinks' taps clear of the riser from the band's far end
    band_end = band_spots[-1].px("a")
    first = x + single("XMN1").pins["b"].x
    last = first + sum(single(name).pins["b_right"].x - single(name).pins["b"].x for name in ("XMN1", "XMN2", "XMN3"))
    if first - DEVICE_GAP < band_end < last + DEVICE_GAP:
        x = after(band_end, single("XMN1"))
    for name in ("XMN1", "XMN2", "XMN3"):
        sinks.append(Spot(single(name), x))
        x += single(name).pins["b_right"].x - single(name).pins["b"].x
    ground_column = sinks[-1].x + sinks[-1].device.pins["b_right"].x + 1.5
    print(f"placed {count} rows of {count + 2} mirror fingers from x = {first_tap:.2f} um to {last_tap:.2f} um")

    # Give every column's gates a few vertical met1 lines
    # The lines join the rows' sources, drains, outputs, gates and cascode gates. Each runs over all
    # rows of its column, so it crosses one finger of every unit.
    source_net = {name: inst[name].nodes[2] for name in units}
    drain_net = {name: inst[name].nodes[0] for name in units}
    output_net = {name: cascode_of[name].nodes[0] for name in units}
    gate_net = inst[units[0]].nodes[1]
    cascode_gate_net = cascode_of[units[0]].nodes[1]
    lines = [[source_net[name], drain_net[name], output_net[name]] for name in units]
    lines[1 % count].append(gate_net)
    lines[2 % count].append(cascode_gate_net)
    vertical = {}
    for column, nets in enumerate(lines):
        spot = rows[0][column + 1]
        centre = (spot.px("s") + spot.px("d")) / 2
        for index, net in enumerate(nets):
            vertical[net] = snap(centre + (index - (len(nets) - 1) / 2) * TRACK)

    # Collect the pins of the channel under the first row
    below = Channel(-1)
    links = [Channel(+1) for _ in range(len(grid) - 1)]
    between = Channel(+1)
    sources = [below] + [Channel(-1) for _ in range(count - 1)]
    drains = [Channel(+1) for _ in range(count)]
    outputs = [Channel(+1) for _ in range(count)]

    for spot in grid_spots[0]:
        below.add("vss", spot.px("a"), lambda s=spot: s.centre("a")[1])

    # Collect the string pins of the array, the lower row's strings entering from above
    ends = links[1]
    for row, (line, spots) in enumerate(zip(grid[1:-1], grid_spots[1:-1])):
        for (key, link), spot in zip(line, spots):
            if link is None:
                continue
            _, node_in, node_out = link
            order = strings[row][key].index(link)
            first, second = (node_in, node_out) if order % 2 == 0 else (node_out, node_in)
            bottom, top = (second, first) if row == 0 else (first, second)
            links[row].add(bottom, spot.px("a"), lambda s=spot: s.centre("a")[1])
            links[row + 1].add(top, spot.px("b"), lambda s=spot: s.centre("b")[1])

    # Take the supply in from the left and the branch sources down the right of the array
    ends.add("vdd", supply_column, lambda: ends.y("vdd"))
    for net, x in riser_x.items():
        ends.add(net, x, lambda n=net: ends.y(n))
        below.add(net, x, lambda n=net: ends.y(n))

    below.add("vdd", supply_column, lambda: band_spots[len(long_strings[0]) - 1].centre("b")[1])
    below.add("vdd", first_tap, lambda: rows[0][0].centre("b")[1])
    for spot, name in ((m5, "XM5"), (m6, "XM6")):
        below.add(inst[name].nodes[2], spot.px("s"), lambda s=spot: s.centre("s")[1])
    band_right_pad = long_device.pins["a"]
    source_column = band_spots[0].x - band_right_pad.box[1] + 0.6
    below.add(long_strings[0][-1][2], source_column, lambda: band_spots[0].centre("a")[1])
    below.add(long_strings[1][-1][2], band_spots[-1].px("a"), lambda: band_spots[-1].centre("a")[1])
    for spot in sinks:
        below.add("vss", spot.px("b"), lambda s=spot: s.centre("b")[1])
    below.add("vss", sinks[-1].px("b_right"), lambda: sinks[-1].centre("b_right")[1])
    below.add("vss", ground_column, lambda: below.y("vss"))

    # Collect the sources, drains and outputs of every row
    for row, (names, spots) in enumerate(zip(square, rows)):
        channel = sources[row]
        for name, spot in zip(names, spots[1:-1]):
            channel.add(source_net[name], spot.px("s"), lambda s=spot: s.centre("s")[1])
        for name in units:
            net = source_net[name]
            channel.add(net, vertical[net], lambda c=channel, n=net: c.y(n))
        for name, spot in zip(names, spots[1:-1]):
            net = drain_net[name]
            drains[row].add(net, spot.px("d"), lambda c=drains[row], n=net: c.y(n))
        for name in units:
            net = drain_net[name]
            drains[row].add(net, vertical[net], lambda c=drains[row], n=net: c.y(n))
        for spot, item in cascodes[row]:
            outputs[row].add(item.nodes[0], spot.px("d"), lambda s=spot: s.centre("d")[1])
        for name in units:
            net = output_net[name]
            outputs[row].add(net, vertical[net], lambda c=outputs[row], n=net: c.y(n))

    # Collect the bias pins beside the square
    between.add(inst["XM5"].nodes[0], m5.px("d"), lambda: m5.centre("d")[1])
    between.add(inst["XMN1"].nodes[0], sinks[0].px("d"), lambda: sinks[0].centre("d")[1])
    for spot, name in zip(sinks[1:], ("XMN2", "XMN3")):
        between.add(inst[name].nodes[1], spot.px("g"), lambda s=spot: s.centre("g")[1])
        between.add(inst[name].nodes[0], spot.px("d"), lambda s=spot: s.centre("d")[1])
    between.add(inst["XMT"].nodes[0], mt.px("d"), lambda: mt.centre("d")[1])
    between.add(inst["XMCB"].nodes[0], mcb.px("d"), lambda: mcb.centre("d")[1])
    between.add(inst["XMCB"].nodes[0], vc_column, lambda: between.y(inst["XMCB"].nodes[0]))

    below_count = below.allocate()
    link_counts = [channel.allocate() for channel in links]
    between_count = between.allocate()
    source_counts = [channel.allocate() for channel in sources[1:]]
    drain_counts = [channel.allocate() for channel in drains]
    output_counts = [channel.allocate() for channel in outputs]
    print(f"channels: {below_count} tracks below, {between_count} beside the square, "
          f"{link_counts} between the array rows, {source_counts} under rows 1 to {count - 1}, "
          f"{drain_counts} over the unit rows, {output_counts} over the cascode rows")

    # Place the first row and the bias devices along y
    for row, spot in enumerate(band_spots):
        spot.place(cell, 0.29 + row * BAND_PITCH)
    band_top = band_spots[-1].box("a")[3]
    below_low = band_top + CHANNEL_CLEARANCE + PAD / 2
    below_base = snap(below_low + (below_count - 1) * TRACK)
    mirror_y = below_base + PAD / 2 + CHANNEL_CLEARANCE - unit_device.pins["s"].box[1]
    gate_y = mirror_y + unit_device.pins["g"].y
    for spot in (m5, m6):
        spot.place(cell, gate_y - spot.device.pins["g"].y)
    mt.place(cell, mirror_y)
    rail_y = snap(mirror_y + finger / 2)
    mcb.place(cell, rail_y - mcb.device.pins["b"].y)
    for spot in sinks:
        spot.place(cell, mirror_y)
    link_bases = []
    array_y = below_base + PAD / 2 + CHANNEL_CLEARANCE - unit_resistor.pins["a"].box[1]
    for row, spots in enumerate(grid_spots):
        for spot in spots:
            spot.place(cell, array_y)
        if row < len(links):
            link_bases.append(snap(array_y + unit_resistor.pins["b"].box[3] + CHANNEL_CLEARANCE + PAD / 2))
            far = link_bases[-1] + (link_counts[row] - 1) * TRACK
            array_y = snap(far + PAD / 2 + CHANNEL_CLEARANCE - unit_resistor.pins["a"].box[1])
    bias = [m5, m6, mt, mcb] + sinks
    between_base = snap(max(spot.box(pin)[3] for spot in bias for pin in ("d", "g")) + CHANNEL_CLEARANCE + PAD / 2)

    # Place the rows upwards, each unit row with its drain channel, cascodes and output channel above it
    # A narrower cascode is placed with its diffusion top level with the others, to keep its
    # gate pad, drain bus and n-well distance equal. Its centroid sits half the difference higher.
    widest = max(cascode_device.values(), key=lambda device: device.params["w"])
    narrowest = min(device.params["w"] for device in cascode_device.values())
    row_y, cascode_tops, drain_bases, output_bases, source_bases = [], [], [], [], [below_base]
    y = mirror_y
    for row in range(count):
        row_y.append(snap(y))
        for spot in rows[row]:
            spot.place(cell, row_y[row])
        drain_bases.append(snap(row_y[row] + unit_device.pins["d"].box[3] + CHANNEL_CLEARANCE + PAD / 2))
        far = drain_bases[row] + (drain_counts[row] - 1) * TRACK
        cascode_top = snap(far + PAD / 2 + CHANNEL_CLEARANCE - widest.pins["s"].box[1] + widest.params["w"])
        cascode_tops.append(cascode_top)
        for spot, _ in cascodes[row]:
            spot.place(cell, cascode_top - spot.device.params["w"])
        base = snap(max(spot.box("d")[3] for spot, _ in cascodes[row]) + CHANNEL_CLEARANCE + PAD / 2)
        output_bases.append(base)
        if row + 1 < count:
            far = base + (output_counts[row] - 1) * TRACK + TRACK
            source_bases.append(snap(far + (source_counts[row] - 1) * TRACK))
            y = source_bases[-1] + PAD / 2 + CHANNEL_CLEARANCE - unit_device.pins["s"].box[1]

    # Draw the channels, the array's first since the risers below read its tracks
    for channel, base in zip(links, link_bases):
        channel.draw(cell, base)
    for channel, base in zip(sources, source_bases):
        channel.draw(cell, base)
    for channel, base in zip(drains, drain_bases):
        channel.draw(cell, base)
    for channel, base in zip(outputs, output_bases):
        channel.draw(cell, base)
    between.draw(cell, between_base)
    array_top = grid_spots[-1][0].box("b")[3]
    top = snap(max(outputs[-1].far(), array_top, between.far()) + PAD / 2 + CHANNEL_CLEARANCE + STUB)

    # Join the long resistor rows at their ends
    for row in range(len(band_spots) - 1):
        lower, upper = band_spots[row], band_spots[row + 1]
        side = "b" if row % 2 == 0 else "a"
        x0, y0, x1, _ = lower.box(side)
        _, _, _, y1 = upper.box(side)
        rect(cell, "met1", x0, y0, x1, y1)
    supply_row = band_spots[len(long_strings[0]) - 1]
    x0, y0, _, y1 = supply_row.box("b")
    rect(cell, "met1", supply_column - WIRE / 2, y0, x0 + 0.01, y1)
    x0, y0, x1, y1 = band_spots[0].box("a")
    rect(cell, "met1", x1 - 0.01, y0, source_column + WIRE / 2, y1)

    # Short the dummy resistors end to end
    for line, spots in zip(grid, grid_spots):
        for (_, link), spot in zip(line, spots):
            if link is None:
                x0, y0, x1, _ = spot.box("a")
                _, _, _, y1 = spot.box("b")
                rect(cell, "met1", x0, y0, x1, y1)

    # Join the end columns through the channels, and the top dummy row along its heads
    # The bottom dummy row reaches vss through the channel below, and the rest of the dummies
    # through these two columns.
    for column in (0, width - 1):
        for lower, upper in zip(grid_spots, grid_spots[1:]):
            x0, y0, x1, _ = lower[column].box("b")
            _, _, _, y1 = upper[column].box("a")
            rect(cell, "met1", x0, y0, x1, y1)
    x0, y0, _, y1 = grid_spots[-1][0].box("b")
    _, _, x1, _ = grid_spots[-1][-1].box("b")
    rect(cell, "met1", x0, y0, x1, y1)

    # Tie the dummy transistors to vdd and strap the diodes
    for spots in rows:
        strap_dummy(cell, spots[0])
        strap_dummy(cell, spots[-1])
    for spot in (mt, mcb, sinks[0]):
        strap_diode(cell, spot)
    for spot in [mt, mcb] + sinks:
        strap_source(cell, spot)

    # Run a gate line along every unit row, the first one on to the bias sources
    gate_xs = [vertical[gate_net]]
    for row, spots in enumerate(rows):
        y = spots[1].centre("g")[1]
        xs = [spot.px("g") for spot in spots[1:-1]]
        if row == 0:
            xs += [m5.px("g"), m6.px("g")]
        hline(cell, y, min(xs + gate_xs), max(xs + gate_xs))
        for x in xs + gate_xs:
            via(cell, x, y)

    # Run a cascode gate line along every cascode row, the first one out to the bias diode
    cascode_gate_ys = []
    for row, line in enumerate(cascodes):
        y = line[0][0].centre("g")[1]
        cascode_gate_ys.append(y)
        xs = [spot.px("g") for spot, _ in line] + [vertical[cascode_gate_net]]
        if row == 0:
            xs.append(vc_column)
            via(cell, vc_column, y)
        hline(cell, y, min(xs), max(xs))
        for spot, _ in line:
            via(cell, spot.px("g"), y)
        via(cell, vertical[cascode_gate_net], y)
    vline(cell, vc_column, between.y(cascode_gate_net), cascode_gate_ys[0])

    # Run vdd through the taps of every row
    # Each unit row and each cascode row has its own metal2 rail. Two met1 lines at the outer
    # taps join the rails, and the first rail runs on through the bias devices' taps. The left
    # line stands off its tap, because the end dummy's gate strap runs up beside the tap.
    rails = []
    for row, spots in enumerate(rows):
        y = snap(row_y[row] + finger / 2)
        taps = [spot.px("b") for spot in spots] + [last_tap]
        if row == 0:
            for spot in (m5, m6, mt, mcb):
                taps += [spot.px("b"), spot.px("b_right")]
        hline(cell, y, left_column, max(taps))
        for x in sorted(set(round(t, 3) for t in taps + [left_column])):
            via(cell, x, y)
        rails.append(y)
    for row, line in enumerate(cascodes):
        y = snap(cascode_tops[row] - narrowest / 2)
        taps = [left_column, last_tap]
        for spot, _ in line:
            taps += [spot.px("b"), spot.px("b_right")]
        hline(cell, y, left_column, last_tap)
        for x in taps:
            via(cell, x, y)
        rails.append(y)
    for x in (left_column, last_tap):
        vline(cell, x, rails[0], max(rails))

    # Join every unit finger's drain to its cascode's source, across the drain channel
    for spots, line in zip(rows, cascodes):
        for spot, (cascode_spot, _) in zip(spots[1:-1], line):
            vline(cell, spot.px("d"), spot.centre("d")[1], cascode_spot.centre("s")[1])

    # Draw the vertical lines over the gates
    low = rows[0][1].box("s")[1]
    high = rows[-1][1].box("d")[3]
    for net, x in vertical.items():
        ys = [low, high]
        if net in source_net.values():
            ys += [channel.y(net) for channel in sources]
        elif net in drain_net.values():
            ys += [channel.y(net) for channel in drains]
        elif net in output_net.values():
            ys += [channel.y(net) for channel in outputs]
        elif net == gate_net:
            ys += [spots[1].centre("g")[1] for spots in rows]
        else:
            ys += cascode_gate_ys
        vline(cell, x, min(ys), max(ys))

    # Collect the members of each matched group
    groups = {"mirror units": {}, "cascodes": {}}
    for names, spots in zip(square, rows):
        for name, spot in zip(names, spots[1:-1]):
            groups["mirror units"].setdefault(name, []).append(spot)
    for line in cascodes:
        for spot, item in line:
            groups["cascodes"].setdefault(item.name.upper(), []).append(spot)

    # Cover every pfet with one n-well
    # The well reaches 3 um past every matched gate. The kit's models carry no
    # well-proximity terms, so a gate near the edge would shift unseen in simulation.
    pfets = [spot for spots in rows for spot in spots] + [m5, m6, mt, mcb]
    pfets += [spot for line in cascodes for spot, _ in line]
    boxes = [spot.layer_box("nwell") for spot in pfets]
    gates = [gate for members in groups.values() for spots in members.values() for spot in spots for gate in spot.gates()]
    rect(cell, "nwell",
         min(min(b[0] for b in boxes), min(g[0] for g in gates) - WELL_CLEARANCE),
         min(min(b[1] for b in boxes), min(g[1] for g in gates) - WELL_CLEARANCE),
         max(max(b[2] for b in boxes), max(g[2] for g in gates) + WELL_CLEARANCE),
         max(max(b[3] for b in boxes), max(g[3] for g in gates) + WELL_CLEARANCE))

    # Merge the implants of each resistor group
    merged = [
        ("psdm", [spot for spots in grid_spots for spot in spots]),
        ("psdm", band_spots),
    ]
    for layer, group in merged:
        boxes = [spot.layer_box(layer) for spot in group]
        rect(cell, layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), max(b[3] for b in boxes))

    # Bring every port up to a met2 stub on the top edge
    risers = {
        "vdd": (supply_column, below.y("vdd")),
        "vg": (m5.px("g"), gate_y),
        "sense": (m6.px("d"), m6.centre("d")[1]),
        "vt": (mt.px("d"), between.y(inst["XMT"].nodes[0])),
        "vss": (ground_column, below.y("vss")),
    }
    for name in units:
        net = output_net[name]
        risers[net] = (vertical[net], outputs[-1].y(net))
    pins = {}
    for port in circuit.ports:
        x, y = risers[port]
        x = snap(x)
        vline(cell, x, y, top - VIA_DROP)
        via(cell, x, top - VIA_DROP)
        rect(cell, "met2", x - 0.25, top - STUB, x + 0.25, top)
        devices.label(cell, port, x, top - STUB / 2, "met2", (x - 0.25, top - STUB, x + 0.25, top))
        pins[port] = (round(x, 3), round(top, 3))

    # Print the centroids and well distances of the matched groups
    devices.report_matching(cell, {
        group: {name: [spot.reference for spot in spots] for name, spots in sorted(members.items())}
        for group, members in groups.items()
    }, along=True)
    return cell, pins


def main():
    cell, pins = build()
    devices.write_leaf(cell, pins, OUTPUT, "layout/sibvref_mirror.py")


if __name__ == "__main__":
    main()
