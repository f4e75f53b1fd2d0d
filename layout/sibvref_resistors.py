#!/usr/bin/env python3
# Resistor array of sibvref

import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import snap  # noqa: E402
import netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "sibvref_resistors.gds")
NAME = "sibvref_resistors"

# Each unit keeps its own PSDM, NPC and RPM. Pitches between about 1.15 and 2.1 um leave
# gaps in those layers that break their spacing rules, and the tap pins need 2 um anyway.
PITCH = 2.2
ROW_GAP = 1.2
TRACK_INSET = 0.4
TRACK_WIDTH = 0.32
BAR_WIDTH = 0.5
WIDE = 0.5
PIN_LENGTH = 1.5
PIN_SPACE = 2.0
RISER_Y = 1.0
JOIN_Y = 2.0
JOIN_STEP = 0.8
METAL3_CLEAR = 3.0
RAIL_DROP = 0.8

TOP, BOTTOM = "top", "bottom"


def walk(circuit, prefix, start):
    """Orders the units of one series string from its start net and returns (name, near, far) triples."""
    units = {name: inst for name, inst in circuit.instances.items() if re.fullmatch(prefix + r"\d+", name)}
    order, net = [], start
    while units:
        found = [name for name, inst in units.items() if net in inst.nodes[:2]]
        if len(found) != 1:
            raise ValueError(f"{NAME}: string {prefix} does not continue from {net}")
        inst = units.pop(found[0])
        far = inst.nodes[1] if inst.nodes[0] == net else inst.nodes[0]
        order.append((inst.name, net, far))
        net = far
    return order


def orient(chain, slots, first_end, heads):
    """Puts a string on the given slots so that neighbours in the string share an end."""
    end = first_end
    for (_, near, far), slot in zip(chain, slots):
        heads[(slot, end)] = near
        end = BOTTOM if end == TOP else TOP
        heads[(slot, end)] = far
    return end


class Row:
    def __init__(self, length):
        self.length = length
        self.heads = {}
        self.units = {}
        self.offset = 0
        self.y = 0.0


def plan(circuit):
    """Assigns every unit to a row and a slot, and every head to its net."""
    r2a = walk(circuit, "XR2A", "va")
    r2b = walk(circuit, "XR2B", "vb")
    ref = walk(circuit, "XRREF", "vss")
    main = walk(circuit, "XRM", "ve2")
    string = walk(circuit, "XRT", "ts")
    shunt = sorted(name for name in circuit.instances if re.fullmatch(r"XRP\d+", name))
    dummies = sorted((name for name in circuit.instances if re.fullmatch(r"XRD\d+", name)), key=lambda n: int(n[3:]))
    if len(r2a) != len(r2b):
        raise ValueError(f"{NAME}: R2A and R2B differ in length")
    if len(dummies) != 6:
        raise ValueError(f"{NAME}: three rows need 6 dummies, the netlist has {len(dummies)}")

    # Split R2A and R2B over the outer rows, interleaved
    upper = math.ceil(len(r2a) / 2)
    lower = len(r2a) - upper
    top = Row(len(r2a) + 2)
    bottom = Row(len(r2a) + 2)
    orient(r2a[:upper], range(1, 2 * upper, 2), TOP, top.heads)
    orient(r2b[:lower], range(2, 2 * lower + 1, 2), TOP, top.heads)
    for index, (name, _, _) in enumerate(r2a[:upper]):
        top.units[2 * index + 1] = name
    for index, (name, _, _) in enumerate(r2b[:lower]):
        top.units[2 * index + 2] = name

    # Enter the bottom row from the right, R2B at the top ends and R2A at the bottom ends,
    # so that the two descents on the right nest without crossing
    last = bottom.length - 2
    a_slots = [last - 1 - 2 * index for index in range(len(r2a) - upper)]
    b_slots = [last - 2 * index for index in range(len(r2b) - lower)]
    orient(r2a[upper:], a_slots, BOTTOM, bottom.heads)
    orient(r2b[lower:], b_slots, TOP, bottom.heads)
    for (name, _, _), slot in zip(r2a[upper:], a_slots):
        bottom.units[slot] = name
    for (name, _, _), slot in zip(r2b[lower:], b_slots):
        bottom.units[slot] = name

    # Fill the middle row with Rref, RM, the shunt and the trim string
    middle = Row(len(ref) + len(main) + len(shunt) + len(string) + 2)
    slot = 1
    orient(ref, range(slot, slot + len(ref)), TOP, middle.heads)
    for name, _, _ in ref:
        middle.units[slot] = name
        slot += 1
    end = orient(main, range(slot, slot + len(main)), TOP, middle.heads)
    for name, _, _ in main:
        middle.units[slot] = name
        slot += 1
    for name in shunt:
        if set(circuit.instances[name].nodes[:2]) != {"ts", "vb"}:
            raise ValueError(f"{NAME}: shunt {name} is not across the trim string")
        orient([(name, "ts", "vb")], [slot], end, middle.heads)
        middle.units[slot] = name
        slot += 1
    orient(string, range(slot, slot + len(string)), end, middle.heads)
    for name, _, _ in string:
        middle.units[slot] = name
        slot += 1

    # End every row with a dummy
    rows = [bottom, middle, top]
    spare = iter(dummies)
    for row in rows:
        for slot in (0, row.length - 1):
            row.units[slot] = next(spare)
            row.heads[(slot, TOP)] = row.heads[(slot, BOTTOM)] = "vss"
    columns = max(row.length for row in rows)
    for row in rows:
        row.offset = (columns - row.length) // 2
    return rows, columns


def build():
    circuit = netlist.read(NAME)
    sizes = {(inst.params["l"], inst.params["w"]) for inst in circuit.instances.values()}
    if len(sizes) != 1:
        raise ValueError(f"{NAME}: units differ in size {sorted(sizes)}")
    length, width = sizes.pop()
    unit = devices.res_high_po(length, width)
    (_, uy0), (_, uy1) = unit.cell.bounding_box()
    pad_x = unit.pins["a"].x
    rows, columns = plan(circuit)
    height = snap(uy1 - uy0 + ROW_GAP)
    for index, row in enumerate(rows):
        row.y = snap(index * height - uy0)
    cell = gdstk.Cell(NAME)

    def x_of(row, slot):
        return snap((slot + row.offset) * PITCH + pad_x)

    def pad(row, end):
        box = unit.pins["b" if end == TOP else "a"].box
        return box[1] + row.y, box[3] + row.y

    def track(row, end, parity):
        y0, y1 = pad(row, end)
        outer = parity % 2 == 1
        if end == TOP:
            return snap(y1 - TRACK_INSET if outer else y0 + TRACK_INSET)
        return snap(y0 + TRACK_INSET if outer else y1 - TRACK_INSET)

    def middle_y(row, end):
        y0, y1 = pad(row, end)
        return snap((y0 + y1) / 2)

    # Place the units
    for row in rows:
        for slot in sorted(row.units):
            cell.add(gdstk.Reference(unit.cell, ((slot + row.offset) * PITCH, row.y)))
    count = sum(len(row.units) for row in rows)
    if count != len(circuit.instances):
        raise ValueError(f"{NAME}: placed {count} of {len(circuit.instances)} units")
    print(f"placed {count} units in rows of {', '.join(str(row.length) for row in rows)}, pitch {PITCH} um")

    # Join heads of one net along each row
    links = 0
    for row in rows:
        for end in (TOP, BOTTOM):
            nets = {}
            for (slot, side), net in row.heads.items():
                if side == end:
                    nets.setdefault(net, []).append(slot)
            for net, slots in nets.items():
                slots.sort()
                for left, right in zip(slots, slots[1:]):
                    y = middle_y(row, end)
                    if right == left + 1:
                        devices.wire(cell, "met1", (x_of(row, left), y), (x_of(row, right), y), BAR_WIDTH)
                    elif net == "vss":
                        continue
                    elif (right - left) % 2:
                        raise ValueError(f"{NAME}: {net} joins slots {left} and {right} of unlike parity")
                    else:
                        y = track(row, end, left)
                        devices.via_stack(cell, x_of(row, left), y)
                        devices.via_stack(cell, x_of(row, right), y)
                        devices.wire(cell, "met2", (x_of(row, left), y), (x_of(row, right), y), TRACK_WIDTH)
                    links += 1
    print(f"drew {links} links")

    # Close a ground ring round the array
    bottom, middle, top = rows
    x_left = snap(-PITCH + pad_x)
    x_right = snap(columns * PITCH + pad_x)
    y_floor = snap(bottom.y + uy0 - RAIL_DROP)
    y_ceiling = snap(top.y + uy1)
    y_riser = snap(y_ceiling + RISER_Y)
    devices.wire(cell, "met1", (x_left, y_floor), (x_right, y_floor), WIDE)
    devices.wire(cell, "met1", (x_left, y_floor), (x_left, y_riser), WIDE)
    devices.wire(cell, "met1", (x_right, y_floor), (x_right, middle_y(top, TOP)), WIDE)

    # Tie the dummies at both row ends to the ring, and check that every ground head reaches one
    for row in rows:
        for end in (TOP, BOTTOM):
            y = middle_y(row, end)
            devices.wire(cell, "met1", (x_left, y), (x_of(row, 0), y), BAR_WIDTH)
            devices.wire(cell, "met1", (x_of(row, row.length - 1), y), (x_right, y), BAR_WIDTH)
            for (slot, side), net in row.heads.items():
                if net != "vss" or side != end:
                    continue
                run = range(0, slot + 1) if slot < row.length // 2 else range(slot, row.length)
                if any(row.heads.get((other, end)) != "vss" for other in run):
                    raise ValueError(f"{NAME}: ground head at slot {slot} has no path to the ring")

    # Take the strings that span both outer rows down the right-hand side
    shared = sorted(set(top.heads.values()) & set(bottom.heads.values()) - {"vss"})
    descents = []
    for net in shared:
        (upper_slot, upper_end), = [key for key, value in top.heads.items() if value == net]
        (lower_slot, lower_end), = [key for key, value in bottom.heads.items() if value == net]
        y_upper = track(top, upper_end, upper_slot)
        y_lower = track(bottom, lower_end, lower_slot)
        descents.append((y_upper - y_lower, net, upper_slot, y_upper, lower_slot, y_lower))
    descents.sort()
    for index, (_, net, upper_slot, y_upper, lower_slot, y_lower) in enumerate(descents):
        x = snap(x_right + (index + 1) * PITCH / 2)
        for row, slot, y in ((top, upper_slot, y_upper), (bottom, lower_slot, y_lower)):
            devices.via_stack(cell, x_of(row, slot), y)
            devices.wire(cell, "met2", (x_of(row, slot), y), (x, y), TRACK_WIDTH)
        devices.wire(cell, "met2", (x, y_lower), (x, y_upper), WIDE)
    print(f"took {', '.join(net for _, net, *_ in descents)} down the right-hand side")

    # Collect the exits of every port: metal2 from the top row's upper heads,
    # metal3 over the top row from the middle row
    exits = {}
    for (slot, end), net in sorted(top.heads.items()):
        if net in circuit.ports and net != "vss":
            if end != TOP:
                raise ValueError(f"{NAME}: port {net} sits on a lower head of the top row")
            exits.setdefault(net, []).append(("met2", x_of(top, slot), track(top, end, slot)))
    for net in bottom.heads.values():
        if net in circuit.ports and net != "vss":
            raise ValueError(f"{NAME}: port {net} sits in the bottom row")
    used = set()
    for (slot, end), net in sorted(middle.heads.items()):
        if net not in circuit.ports or net == "vss":
            continue
        if middle.heads.get((slot - 1, end)) == net:
            continue
        if slot in used:
            raise ValueError(f"{NAME}: slot {slot} of the middle row carries two exits")
        used.add(slot)
        exits.setdefault(net, []).append(("met3", x_of(middle, slot), middle_y(middle, end)))

    # Plan the joins above the array, one level for each port with several exits
    joins = [net for net in exits if len(exits[net]) > 1]
    levels = {net: snap(y_ceiling + JOIN_Y + index * JOIN_STEP) for index, net in enumerate(joins)}
    y_top = snap(max([y_riser] + list(levels.values())) + WIDE / 2 + METAL3_CLEAR + WIDE)

    # Run every exit up to its pin, and join the extra exits on metal3
    pins = {}
    for net, points in exits.items():
        layer, x_pin, y_pin = points[0]
        if layer == "met2":
            devices.via_stack(cell, x_pin, y_pin)
            devices.wire(cell, "met2", (x_pin, y_pin), (x_pin, y_top - WIDE / 2), WIDE)
        else:
            devices.via_stack(cell, x_pin, y_pin, "met1", "met3")
            devices.wire(cell, "met3", (x_pin, y_pin), (x_pin, y_riser), WIDE)
            devices.via_stack(cell, x_pin, y_riser, "met2", "met3")
            devices.wire(cell, "met2", (x_pin, y_riser), (x_pin, y_top - WIDE / 2), WIDE)
        pins[net] = x_pin
        if net in levels:
            y_join = levels[net]
            xs = [x_pin]
            devices.via_stack(cell, x_pin, y_join, "met2", "met3")
            for _, x, y in points[1:]:
                devices.via_stack(cell, x, y, "met1", "met3")
                devices.wire(cell, "met3", (x, y), (x, y_join), WIDE)
                xs.append(x)
            devices.wire(cell, "met3", (min(xs), y_join), (max(xs), y_join), WIDE)

    # Bring the ground ring up to its pin
    devices.via_stack(cell, x_left, y_riser)
    devices.wire(cell, "met2", (x_left, y_riser), (x_left, y_top - WIDE / 2), WIDE)
    pins["vss"] = x_left

    # Label the pins
    result = {}
    for net, x in pins.items():
        box = (x - WIDE / 2, y_top - PIN_LENGTH, x + WIDE / 2, y_top)
        devices.label(cell, net, x, y_top - PIN_LENGTH / 2, "met2", box)
        result[net] = (x, y_top)
    if sorted(result) != sorted(circuit.ports):
        raise ValueError(f"{NAME}: ports {circuit.ports} but pins {sorted(result)}")
    xs = sorted(x for x, _ in result.values())
    if min(b - a for a, b in zip(xs, xs[1:])) < PIN_SPACE - 1e-6:
        raise ValueError(f"{NAME}: pins closer than {PIN_SPACE} um")
    return cell, result


def main():
    cell, pins = build()
    devices.write_leaf(cell, pins, OUTPUT, "layout/sibvref_resistors.py")


if __name__ == "__main__":
    main()
