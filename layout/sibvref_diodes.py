#!/usr/bin/env python3
# Diode array of sibvref

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import snap  # noqa: E402
import netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "sibvref_diodes.gds")
NAME = "sibvref_diodes"

# The 0.6 um gap keeps the collector taps 0.86 um and the n-wells 2.13 um apart.
GAP = 0.6
SIZE = 5
RAIL_X = -1.0
LINK_Y = 2.0
PIN_Y = 4.5
PIN_LENGTH = 1.5
WIDE = 0.5

# Array positions (column, row), row 0 at the bottom
CENTRE = (2, 2)
SENSOR = (4, 2)


def assign(circuit):
    """Maps every array position to its instance and emitter net."""
    emitter = {name: instance.nodes[2] for name, instance in circuit.instances.items()}
    q1 = [name for name, net in emitter.items() if net == "va"]
    q2 = sorted(name for name, net in emitter.items() if net == "ve2")
    q3 = [name for name, net in emitter.items() if net == "vtemp"]
    dummies = sorted((name for name, net in emitter.items() if net == "vss"), key=lambda n: int(n[3:]))
    if len(q1) != 1 or len(q2) != 8 or len(q3) != 1 or len(dummies) != SIZE * SIZE - 10:
        raise ValueError("sibvref_diodes: expected 1 + 8 + 1 units and a ring of dummies")

    places = {CENTRE: q1[0], SENSOR: q3[0]}
    inner = [(c, r) for r in range(1, 4) for c in range(1, 4) if (c, r) != CENTRE]
    places.update(zip(inner, q2))
    ring = [(c, r) for r in range(SIZE) for c in range(SIZE) if (c, r) not in places]
    places.update(zip(ring, dummies))
    return {place: (name, emitter[name]) for place, name in places.items()}


def build():
    circuit = netlist.read(NAME)
    for instance in circuit.instances.values():
        if instance.model != devices.pnp().model or instance.nodes[0] != "vss" or instance.nodes[1] != "vss":
            raise ValueError(f"sibvref_diodes: {instance.name} is not a pnp with base and collector on vss")
    unit = devices.pnp()
    (ux0, _), (ux1, uy1) = unit.cell.bounding_box()
    pitch = snap(ux1 - ux0 + GAP)
    cell = gdstk.Cell(NAME)
    places = assign(circuit)

    def centre(place):
        column, row = place
        return column * pitch + unit.pins["e"].x, row * pitch + unit.pins["e"].y

    # Place the units
    for column, row in sorted(places):
        cell.add(gdstk.Reference(unit.cell, (column * pitch, row * pitch)))
    print(f"placed {len(places)} pnp units, pitch {pitch:.3f} um")

    # Run a ground rail along each row's collector strips
    collector = unit.pins["c"]
    width = pitch * (SIZE - 1) + ux1
    for row in range(SIZE):
        y = row * pitch + collector.y
        devices.wire(cell, "met1", (RAIL_X, y), (width - RAIL_X, y), collector.box[3] - collector.box[1])
    top = (SIZE - 1) * pitch + uy1
    pin_top = top + PIN_Y
    devices.wire(cell, "met1", (RAIL_X, collector.y), (RAIL_X, top + LINK_Y), WIDE)
    devices.wire(cell, "met1", (width - RAIL_X, collector.y), (width - RAIL_X, top), WIDE)

    # Tie the dummy emitters down to their rail
    for place, (_, net) in places.items():
        if net == "vss":
            x, y = centre(place)
            devices.wire(cell, "met1", (x, place[1] * pitch + collector.y), (x, y), WIDE)

    # Join the Q2 rows on metal1 and the Q2 columns on metal2
    for row in (1, 3):
        (xa, y), (xb, _) = centre((1, row)), centre((3, row))
        devices.wire(cell, "met1", (xa, y), (xb, y), unit.pins["e"].box[3] - unit.pins["e"].box[1])
    for column in (1, 3):
        x, y0 = centre((column, 1))
        for row in (1, 2, 3):
            devices.via_stack(cell, x, centre((column, row))[1])
        devices.wire(cell, "met2", (x, y0), (x, top + LINK_Y), WIDE)
    devices.via_stack(cell, centre((3, 0))[0], top + LINK_Y)
    xa, xb = centre((1, 0))[0], centre((3, 0))[0]
    devices.wire(cell, "met1", (xa, top + LINK_Y), (xb, top + LINK_Y), WIDE)

    # Bring each port up to a metal2 stub on the top edge
    stubs = {
        "va": centre(CENTRE),
        "ve2": (centre((1, 0))[0], top + LINK_Y),
        "vtemp": centre(SENSOR),
        "vss": (RAIL_X, top + LINK_Y),
    }
    pins = {}
    for port, (x, y) in stubs.items():
        devices.via_stack(cell, x, y)
        devices.wire(cell, "met2", (x, y), (x, pin_top - WIDE / 2), WIDE)
        box = (x - WIDE / 2, pin_top - PIN_LENGTH, x + WIDE / 2, pin_top)
        devices.label(cell, port, x, pin_top - PIN_LENGTH / 2, "met2", box)
        pins[port] = (x, pin_top)
    if sorted(pins) != sorted(circuit.ports):
        raise ValueError(f"sibvref_diodes: ports {circuit.ports} but pins {sorted(pins)}")
    return cell, pins


def main():
    cell, pins = build()
    devices.write_leaf(cell, pins, OUTPUT, "layout/sibvref_diodes.py")


if __name__ == "__main__":
    main()
