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

# Floorplan gaps and track pitch (um)
TRACK = 0.8
BLOCK_GAP = 2.0
# Each resistor keeps its own RPM marker, at least 0.84 um from the next one
RES_PITCH = 2.2
STUB_WIDTH = 0.5
STUB_LENGTH = 1.5
EDGE_TRACK = 2.5
SECOND_STAGE_FINGERS = 4
TAP_SPLIT = 1.0
TOP_CLEARANCE = 3.0


class Sheet:
    """A cell with placement and two-layer routing helpers (met1 across, met2 up and down)."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def place(self, device, x, y, mirror=False):
        # Mirror about the device's own y axis, so rows of mirrored pairs stay symmetric
        x, y = snap(x), snap(y)
        if mirror:
            self.cell.add(gdstk.Reference(device.cell, (x, y), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(device.cell, (x, y)))
        placed = {}
        for key, pin in device.pins.items():
            x0, y0, x1, y1 = pin.box
            if mirror:
                x0, x1 = -x1, -x0
            box = (snap(x + x0), snap(y + y0), snap(x + x1), snap(y + y1))
            placed[key] = devices.Pin(snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2), box, pin.layer)
        if mirror:
            placed["b"], placed["b_right"] = placed["b_right"], placed["b"]
        return placed

    def box(self, layer, x0, y0, x1, y1):
        devices.box(self.cell, layer, devices.nm(x0), devices.nm(y0), devices.nm(x1), devices.nm(y1))

    def via(self, x, y):
        devices.via_stack(self.cell, x, y, "met1", "met2")

    def across(self, y, x0, x1, width=0.32):
        devices.wire(self.cell, "met1", (x0, y), (x1, y), width)

    def drop(self, x, y0, y1, vias=(True, True)):
        devices.wire(self.cell, "met2", (x, y0), (x, y1))
        for y, wanted in zip((y0, y1), vias):
            if wanted:
                self.via(x, y)

    def tie(self, pads, y0, y1):
        """Draws a met1 rail from y0 to y1 under the pads and joins each pad down to it."""
        left = min(pad.box[0] for pad in pads)
        right = max(pad.box[2] for pad in pads)
        self.box("met1", left, y0, right, y1)
        for pad in pads:
            x0, py0, x1, _ = pad.box
            if py0 > y1:
                self.box("met1", x0, y0, x1, py0)
        return left, right

    def port(self, name, x, y_from, top):
        """Runs net name on met2 from a via at y_from up to the cell's top edge and marks the pin."""
        self.drop(x, y_from, snap(top - STUB_LENGTH / 2), (True, False))
        half = STUB_WIDTH / 2
        stub = (snap(x - half), snap(top - STUB_LENGTH), snap(x + half), snap(top))
        self.box("met2", *stub)
        devices.label(self.cell, name, x, snap(top - STUB_LENGTH / 2), "met2", stub)
        self.pins[name] = (x, top)


def row_of(sheet, device, x_left_tap, y, mirrors):
    """Places copies of device so that neighbours share their taps, the first tap centred at x_left_tap."""
    left, right = device.pins["b"].x, device.pins["b_right"].x
    pitch = right - left
    placed = []
    for index, mirror in enumerate(mirrors):
        tap = x_left_tap + index * pitch
        origin = tap + right if mirror else tap - left
        placed.append(sheet.place(device, origin, y, mirror))
    return placed


def extent(device, layer):
    """Returns the bounding box of one layer in a device's own cell."""
    number, datatype = devices.LAYER[layer]
    shapes = [p for p in device.cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    (x0, y0), (x1, y1) = gdstk.Cell("extent").add(*shapes).bounding_box()
    return x0, y0, x1, y1


def group(circuit, prefix):
    return [instance for name, instance in circuit.instances.items() if name.startswith(prefix)]


def chain(units, start, end):
    """Orders the series units from node start to node end."""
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
    pfet, nfet = inst["XMA"].model, inst["XML1"].model

    # Size the devices from the netlist
    tail_units = group(circuit, "XMT")
    load_units = group(circuit, "XMP2")
    for a, b in (("XMA", "XMB"), ("XML1", "XML2")):
        if inst[a].params["w"] != inst[b].params["w"] or inst[a].params["l"] != inst[b].params["l"]:
            raise ValueError(f"{a} and {b} differ in size, so they can't share one common-centroid row")
    pair = devices.mosfet(pfet, inst["XMA"].params["w"] / 2, inst["XMA"].params["l"], nf=2)
    mirror = devices.mosfet(nfet, inst["XML1"].params["w"] / 2, inst["XML1"].params["l"])
    second = devices.mosfet(nfet, inst["XMN2"].params["w"], inst["XMN2"].params["l"], nf=SECOND_STAGE_FINGERS)
    tail = devices.mosfet(inst["XMT1"].model, sum(u.params["w"] for u in tail_units),
                          tail_units[0].params["l"], nf=2 * len(tail_units))
    load = devices.mosfet(load_units[0].model, sum(u.params["w"] for u in load_units),
                          load_units[0].params["l"], nf=len(load_units))
    cap = devices.cap_mim(inst["XCC"].params["w"], inst["XCC"].params["l"])
    cz, o1 = inst["XCC"].nodes[1], inst["XMN2"].nodes[1]
    resistors = chain(group(circuit, "XRZ"), cz, o1)
    units = [devices.res_high_po(u.params["l"], u.params["w"]) for u in resistors]

    sheet = Sheet(CELL)
    print(f"{CELL}: pair {pair.cell.name}, load {mirror.cell.name}, {len(units)} resistor units")

    # Place the first-stage load, ABBA, with the second stage to its right
    mirror_row = row_of(sheet, mirror, 0.0, 0.0, (False, False, True, True))
    load_a = [mirror_row[0], mirror_row[3]]
    load_b = [mirror_row[1], mirror_row[2]]
    row_right = mirror_row[-1]["b_right"].box[2]
    x_right = snap(row_right + BLOCK_GAP + 0.5 - second.pins["b"].box[0])
    stage = sheet.place(second, x_right, 0.0)

    # Stack the channel tracks above the load row
    top_pad = max(p.box[3] for p in mirror_row[0].values())
    track_da = snap(top_pad + TRACK)
    track_o1 = snap(track_da + TRACK)
    track_vg = snap(track_o1 + TRACK)
    track_cz = snap(track_vg + TRACK)

    # Place the input pair, ABBA, centred over the load
    centre = snap((mirror_row[0]["b"].x + mirror_row[-1]["b_right"].x) / 2)
    pair_pitch = pair.pins["b_right"].x - pair.pins["b"].x
    pair_y = snap(track_cz + TRACK - pair.pins["s"].box[1])
    pair_row = row_of(sheet, pair, snap(centre - 2 * pair_pitch), pair_y, (False, False, True, True))
    pair_a = [pair_row[0], pair_row[3]]
    pair_b = [pair_row[1], pair_row[2]]

    # Place the zero resistor beside the second stage, ends up in the channel
    res_x = snap(stage["b_right"].box[2] + BLOCK_GAP + 0.3)
    res_y = snap(track_cz + 0.6 - units[0].pins["b"].box[1])
    res_pins = []
    for index, unit in enumerate(reversed(units)):
        res_pins.append(sheet.place(unit, res_x + index * RES_PITCH, res_y))
    res_pins.reverse()

    # Place the tail and second-stage load on top, one well on vdd
    cap_bbox = cap.cell.bounding_box()
    res_bbox_top = res_y + units[0].cell.bounding_box()[1][1]
    cap_y = snap(res_bbox_top + BLOCK_GAP - cap_bbox[0][1])
    upper_y = snap(cap_y + cap_bbox[1][1] + BLOCK_GAP - tail.pins["s"].box[1])
    tail_pins = sheet.place(tail, x_right, upper_y)
    load_tap = snap(tail_pins["b_right"].x + TAP_SPLIT)
    load_pins = row_of(sheet, load, load_tap, upper_y, (False,))[0]

    # Bridge well and tap implant between them, because the two taps differ in height
    # and their contacts would collide if the taps were shared
    for layer in ("nwell", "nsdm"):
        low = min(extent(tail, layer)[3], extent(load, layer)[3])
        sheet.box(layer, tail_pins["b_right"].x, upper_y + extent(load, layer)[1], load_tap, upper_y + low)

    # Place the Miller capacitor under them, its top plate's contact under the load's drain
    # and 0.3 um inside its end, which keeps the vg and vdd pins 2 um apart
    cap_x = snap(load_pins["d"].box[2] - 0.3 - cap.pins["top"].x)
    capacitor = sheet.place(cap, cap_x, cap_y)

    # Set the top edge above the pair's gate tracks
    pair_top = max(p.box[3] for p in pair_row[0].values())
    track_va = snap(pair_top + TRACK)
    track_vs = snap(track_va + TRACK)
    upper_top = max(p.box[3] for p in tail_pins.values())
    track_tail = snap(upper_top + TRACK)
    track_vt = snap(track_tail + TRACK)
    top = snap(max(track_vs, track_vt) + STUB_LENGTH + 0.5)
    print(f"placed rows: load y = 0, pair y = {pair_y:.2f}, upper y = {upper_y:.2f}, top = {top:.2f}")

    # Tie sources and p-taps of the bottom row to the ground rail
    rail = (-1.45, -0.95)
    pads = []
    for pins in mirror_row + [stage]:
        pads += [pins["s"], pins["b"], pins["b_right"]]
    rail_left, _ = sheet.tie(pads, *rail)
    ground_x = snap(rail_left - EDGE_TRACK)
    sheet.box("met1", ground_x - 0.16, rail[0], rail_left, rail[1])
    sheet.port("vss", ground_x, snap(sum(rail) / 2), top)

    # Join the load's gates and ML1's drains on da, ML2's drains on o1
    for pins in load_a:
        sheet.drop(pins["g"].x, pins["g"].y, track_da)
        sheet.drop(pins["d"].x, pins["d"].y, track_da)
    for pins in load_b:
        sheet.drop(pins["g"].x, pins["g"].y, track_da)
        sheet.drop(pins["d"].x, pins["d"].y, track_o1)

    # Bring the pair's drains down over the pair to the channel
    for pins in pair_a:
        sheet.drop(pins["d"].x, pins["d"].y, track_da)
    for pins in pair_b:
        sheet.drop(pins["d"].x, pins["d"].y, track_o1)
    da_x = [p["g"].x for p in load_a + load_b] + [p["d"].x for p in load_a + pair_a]
    sheet.across(track_da, min(da_x), max(da_x))

    # Tie the pair's sources and n-taps to tail
    pads = []
    for pins in pair_row:
        pads += [pins["s"], pins["b"], pins["b_right"]]
    source_bottom, source_top = pair_row[0]["s"].box[1], pair_row[0]["s"].box[3]
    _, pair_right = sheet.tie(pads, source_bottom, source_top)
    source_y = snap((source_bottom + source_top) / 2)

    # Join the pair's gates on two tracks, va outside and vs inside
    for pins in pair_a:
        sheet.drop(pins["g"].x, pins["g"].y, track_va)
    for pins in pair_b:
        sheet.drop(pins["g"].x, pins["g"].y, track_vs)
    sheet.across(track_va, pair_a[0]["g"].x, pair_a[1]["g"].x)
    sheet.across(track_vs, pair_b[0]["g"].x, pair_b[1]["g"].x)
    sheet.port("va", snap(centre - 1.25), track_va, top)
    sheet.port("vs", snap(centre + 1.25), track_vs, top)

    # Run o1 from the pair and the load to MN2's gate and the resistor's end
    sheet.drop(stage["g"].x, stage["g"].y, track_o1)
    o1_end = res_pins[-1]["b"]
    sheet.drop(o1_end.x, o1_end.y, track_o1)
    o1_x = [p["d"].x for p in load_b + pair_b]
    sheet.across(track_o1, min(o1_x), o1_end.x)

    # Chain the resistor units, alternating bottom and top
    for index in range(len(res_pins) - 1):
        end = "a" if index % 2 == 0 else "b"
        here, there = res_pins[index][end], res_pins[index + 1][end]
        sheet.across(here.y, here.x, there.x)
    cz_end = res_pins[0]["b"]

    # Take cz from the capacitor's bottom plate to the first unit
    bottom = capacitor["bot"]
    sheet.drop(bottom.x, bottom.y, track_cz, (False, True))
    sheet.drop(cz_end.x, cz_end.y, track_cz)
    sheet.across(track_cz, bottom.x, cz_end.x)

    # Run vg from the second-stage load through the capacitor's top plate to MN2's drain
    plate = capacitor["top"]
    drain = load_pins["d"]
    if not drain.box[0] + 0.16 <= plate.x <= drain.box[2] - 0.16:
        raise ValueError("the capacitor's top plate is not under the second-stage load's drain")
    sheet.via(plate.x, drain.y)
    sheet.drop(plate.x, drain.y, plate.y, (False, False))
    sheet.drop(plate.x, plate.y, track_vg, (False, True))
    stage_drain_x = snap(stage["d"].x)
    sheet.drop(stage_drain_x, stage["d"].y, track_vg)
    sheet.across(track_vg, stage_drain_x, plate.x)
    sheet.port("vg", plate.x, drain.y, top)

    # Tie the upper sources and n-taps to vdd
    pads = [tail_pins["s"], tail_pins["b"], load_pins["s"], load_pins["b"], load_pins["b_right"]]
    sheet.tie(pads, tail_pins["s"].box[1], tail_pins["s"].box[3])
    supply = load_pins["b_right"]
    sheet.port("vdd", supply.x, snap((tail_pins["s"].box[1] + tail_pins["s"].box[3]) / 2), top)

    # Join the tail and load gates on vt
    sheet.drop(tail_pins["g"].x, tail_pins["g"].y, track_vt)
    sheet.drop(load_pins["g"].x, load_pins["g"].y, track_vt)
    sheet.across(track_vt, tail_pins["g"].x, load_pins["g"].x)
    sheet.port("vt", snap((tail_pins["g"].x + load_pins["g"].x) / 2), track_vt, top)

    # Take tail from the tail device's drain down the gap beside the pair
    tail_x = snap((pair_right + cap_x + cap_bbox[0][0]) / 2)
    tail_drain_x = snap(tail_pins["d"].box[0] + 0.16)
    sheet.drop(tail_drain_x, tail_pins["d"].y, track_tail)
    sheet.across(track_tail, tail_x, tail_drain_x)
    sheet.drop(tail_x, track_tail, source_y)
    sheet.across(source_y, pair_right - 0.16, tail_x)

    # Check the top edge and the clearance the core's met3 channel needs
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
