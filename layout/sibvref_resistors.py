#!/usr/bin/env python3
# Resistor array of sibvref

import itertools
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
DUMMY_COLUMNS = 2

# Rref units in each outer row, and the column step of Rref in the middle row
OUTER_REF_UNITS = 3
REF_STEP = 3

# Metal2 tracks over the heads of each row end. At this pitch a 0.4 um via2 pad still clears
# the next track by more than metal2's 0.14 um space.
TRACKS = 4
TRACK_PITCH = 0.52
TRACK_WIDTH = 0.32
BAR_WIDTH = 0.5
WIDE = 0.5
PIN_LENGTH = 1.5
PIN_SPACE = 2.0
RISER_Y = 1.0
SIDE_X = 1.1
METAL3_CLEAR = 3.0
RAIL_DROP = 0.8

TOP, BOTTOM = "top", "bottom"
OPPOSITE = {TOP: BOTTOM, BOTTOM: TOP}
LOWER, MIDDLE, UPPER = 0, 1, 2

# Matched groups and the units of each
GROUPS = [
    ("R2A", r"XR2A\d+"),
    ("R2B", r"XR2B\d+"),
    ("Rref", r"XRREF\d+"),
    ("R_low", r"XR(M|T)\d+"),
    ("RM", r"XRM\d+"),
    ("XRP", r"XRP\d+"),
]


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


class Row:
    def __init__(self):
        self.units = {}
        self.heads = {}
        self.y = 0.0


def outer_labels(half, ref_column):
    """Labels the R2 columns of an outer row so that R2A and R2B alternate as far as they can.

    Column -c always carries the other string's unit from column c, so R2B mirrors R2A. R2A's
    rightmost unit (column c_a) drops into the middle row, and R2A's units in the two outer rows
    must sum to -c_a / 2 columns each, so that the middle unit brings R2A's centroid to column 0."""
    columns = [c for c in range(1, half) if c != ref_column]
    best = None

    # Try the plain alternation and up to three flips of its phase
    for phase in (0, 1):
        for count in range(4):
            for flips in itertools.combinations(columns, count):
                label = {}
                for c in columns:
                    inverted = sum(1 for f in flips if c >= f) % 2
                    label[c] = "A" if (c + phase + inverted) % 2 == 0 else "B"
                    label[-c] = "B" if label[c] == "A" else "A"
                drop = max(c for c in label if label[c] == "A")
                if drop % REF_STEP == 0 or 2 * sum(c for c in label if label[c] == "A") + drop != 0:
                    continue
                ordered = [label[c] for c in sorted(label)]
                repeats = sum(1 for a, b in zip(ordered, ordered[1:]) if a == b)
                key = (repeats, count, -drop, phase, flips)
                if best is None or key < best[0]:
                    best = (key, label, drop)
    if best is None:
        raise ValueError(f"{NAME}: no R2A and R2B pattern puts both centroids on the centre column")
    return best[1], best[2]


def plan(circuit):
    """Assigns every unit to a row and a slot, orients it, and lists the jumpers between rows."""
    r2a = walk(circuit, "XR2A", "va")
    r2b = walk(circuit, "XR2B", "vb")
    ref = walk(circuit, "XRREF", "vref")
    main = walk(circuit, "XRM", "ve2")
    string = walk(circuit, "XRT", "ts")
    low = main + string
    shunt = sorted(name for name in circuit.instances if re.fullmatch(r"XRP\d+", name))
    dummies = sorted((name for name in circuit.instances if re.fullmatch(r"XRD\d+", name)), key=lambda n: int(n[3:]))
    for name in shunt:
        if set(circuit.instances[name].nodes[:2]) != {"ts", "vb"}:
            raise ValueError(f"{NAME}: shunt {name} is not across the trim string")
    if len(r2a) != len(r2b) or len(r2a) % 2 == 0:
        raise ValueError(f"{NAME}: R2A and R2B need one odd length")
    if len(main) % 2 or len(shunt) % 2:
        raise ValueError(f"{NAME}: the main part and the shunt need even counts to sit in pairs about the centre")

    # Size the rows: half of each R2 string and a few Rref units in each outer row, the
    # middle unit of each R2 string, the rest of Rref and all of R_low in the middle row
    outer_r2 = (len(r2a) - 1) // 2
    middle_ref = len(ref) - 2 * OUTER_REF_UNITS
    width = 2 + middle_ref + len(low) + len(shunt)
    half = (width - 1) // 2
    fillers = width - 2 * outer_r2 - OUTER_REF_UNITS
    ref_span = REF_STEP * (middle_ref - 1) // 2
    if width % 2 == 0 or middle_ref % 2 == 0 or fillers != 2 or ref_span >= half:
        raise ValueError(f"{NAME}: counts do not fit three rows of {width} units")
    columns = width + 2 * DUMMY_COLUMNS
    needed = 3 * 2 * DUMMY_COLUMNS + 2 * fillers
    if len(dummies) != needed:
        raise ValueError(f"{NAME}: the array needs {needed} dummies, the netlist has {len(dummies)}")
    rows = [Row(), Row(), Row()]

    def slot(column):
        return column + half + DUMMY_COLUMNS

    # Label every column
    labels, drop = outer_labels(half, ref_span)
    outer = dict(labels)
    outer.update({-ref_span: "R", 0: "R", ref_span: "R"})
    middle_ref_columns = list(range(-ref_span, ref_span + 1, REF_STEP))
    middle = {c: "R" for c in middle_ref_columns}
    middle.update({drop: "A", -drop: "B"})

    # Put the main part and then the shunt nearest the centre, because they carry nearly all
    # of R_low, and run the trim string from the centre out to the left end, then to the right end
    free = sorted((c for c in range(-half, half + 1) if c not in middle), key=lambda c: (abs(c), c))
    main_columns = sorted(free[:len(main)])
    shunt_columns = sorted(free[len(main):len(main) + len(shunt)])
    rest = free[len(main) + len(shunt):]
    string_columns = sorted((c for c in rest if c < 0), reverse=True) + sorted(c for c in rest if c > 0)

    # List each string's places in its walk order, as (row, column)
    def outer_columns(letter, reverse=False):
        return sorted((c for c, value in outer.items() if value == letter), reverse=reverse)

    places = {
        "R2A": [(UPPER, c) for c in outer_columns("A")] + [(MIDDLE, drop)]
        + [(LOWER, c) for c in outer_columns("A", True)],
        "R2B": [(UPPER, c) for c in outer_columns("B", True)] + [(MIDDLE, -drop)]
        + [(LOWER, c) for c in outer_columns("B")],
        "Rref": [(UPPER, c) for c in outer_columns("R")] + [(MIDDLE, c) for c in reversed(middle_ref_columns)]
        + [(LOWER, c) for c in outer_columns("R")],
        "R_low": [(MIDDLE, c) for c in main_columns + string_columns],
    }
    strings = {"R2A": r2a, "R2B": r2b, "Rref": ref, "R_low": low}

    # Orient each string so that neighbours share a head, and step between rows in one column
    jumpers = []
    ends = {}
    for group, chain in strings.items():
        if len(chain) != len(places[group]):
            raise ValueError(f"{NAME}: {group} has {len(chain)} units and {len(places[group])} places")
        near_end = TOP
        for index, ((name, near, far), (row, column)) in enumerate(zip(chain, places[group])):
            far_end = OPPOSITE[near_end]
            rows[row].units[slot(column)] = name
            rows[row].heads[(slot(column), near_end)] = near
            rows[row].heads[(slot(column), far_end)] = far
            ends[name] = far_end
            if index + 1 < len(chain):
                next_row, next_column = places[group][index + 1]
                if next_row == row:
                    near_end = far_end
                    continue
                if next_row != row - 1 or next_column != column or far_end != BOTTOM:
                    raise ValueError(f"{NAME}: {group} cannot step from row {row} to row {next_row} at {name}")
                jumpers.append((row, slot(column), far))
                near_end = TOP

    # Turn the shunt's ts heads to the side where R_low has ts
    ts_end = ends[main[-1][0]]
    for name, column in zip(shunt, shunt_columns):
        rows[MIDDLE].units[slot(column)] = name
        rows[MIDDLE].heads[(slot(column), ts_end)] = "ts"
        rows[MIDDLE].heads[(slot(column), OPPOSITE[ts_end])] = "vb"

    # Fill the dummy columns and the spare places of the outer rows
    spare = iter(dummies)
    for index, row in enumerate(rows):
        taken = list(range(DUMMY_COLUMNS)) + list(range(columns - DUMMY_COLUMNS, columns))
        if index != MIDDLE:
            taken += [slot(-half), slot(half)]
        for place in taken:
            row.units[place] = next(spare)
            row.heads[(place, TOP)] = row.heads[(place, BOTTOM)] = "vss"
    return rows, columns, jumpers


def assign_tracks(segments):
    """Gives every segment of one row end the lowest track that is free over its span."""
    last = [None] * TRACKS
    for segment in sorted(segments, key=lambda item: (item["span"][0], item["span"][1])):
        low, high = segment["span"]
        for track in range(TRACKS):
            if last[track] is None or low > last[track]:
                segment["track"] = track
                last[track] = high
                break
        else:
            raise ValueError(f"{NAME}: more than {TRACKS} tracks needed at slot {low}")


def build():
    circuit = netlist.read(NAME)
    sizes = {(inst.params["l"], inst.params["w"]) for inst in circuit.instances.values()}
    if len(sizes) != 1:
        raise ValueError(f"{NAME}: units differ in size {sorted(sizes)}")
    length, width = sizes.pop()
    unit = devices.res_high_po(length, width)
    (ux0, uy0), (ux1, uy1) = unit.cell.bounding_box()
    pad_x = unit.pins["a"].x
    rows, columns, jumpers = plan(circuit)
    height = snap(uy1 - uy0 + ROW_GAP)
    for index, row in enumerate(rows):
        row.y = snap(index * height - uy0)
    cell = gdstk.Cell(NAME)

    def x_of(slot):
        return snap(slot * PITCH + pad_x)

    def middle_y(row, end):
        box = unit.pins["b" if end == TOP else "a"].box
        return snap((box[1] + box[3]) / 2 + row.y)

    def track_y(row, end, track):
        return snap(middle_y(row, end) + (track - (TRACKS - 1) / 2) * TRACK_PITCH)

    # Place the units
    for row in rows:
        for slot in sorted(row.units):
            cell.add(gdstk.Reference(unit.cell, (slot * PITCH, row.y)))
    count = sum(len(row.units) for row in rows)
    if count != len(circuit.instances):
        raise ValueError(f"{NAME}: placed {count} of {len(circuit.instances)} units")
    print(f"placed {count} units in 3 rows of {columns}, pitch {PITCH} um")

    # Print the rows top first, one letter a unit
    letters = [("XR2A", "A"), ("XR2B", "B"), ("XRREF", "R"), ("XRM", "M"), ("XRT", "T"), ("XRP", "P"), ("XRD", "d")]
    for label, row in zip(("upper ", "middle", "lower "), reversed(rows)):
        text = "".join(next(letter for prefix, letter in letters if re.fullmatch(prefix + r"\d+", row.units[slot]))
                       for slot in range(columns))
        print(f"{label} {text}")

    # Report the centroid of each matched group
    centroids = {}
    for group, pattern in GROUPS:
        points = [(slot * PITCH + (ux0 + ux1) / 2, row.y + (uy0 + uy1) / 2)
                  for row in rows for slot, name in row.units.items() if re.fullmatch(pattern, name)]
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        centroids[group] = (x, y)
        print(f"centroid {group:6s} x = {x:8.3f} um, y = {y:7.3f} um ({len(points)} units)")
    reference = centroids["Rref"]
    for group, (x, y) in centroids.items():
        if group != "Rref":
            print(f"{group} lies {abs(x - reference[0]):.3f} um in x and {abs(y - reference[1]):.3f} um in y from Rref")
    for group in ("R2A", "R2B"):
        if max(abs(a - b) for a, b in zip(centroids[group], reference)) > 0.001:
            raise ValueError(f"{NAME}: the centroids of {group} and Rref differ")

    # Close a ground ring round the array
    bottom, middle, top = rows
    x_left = x_of(-1)
    x_right = x_of(columns)
    x_side = snap(x_right + SIDE_X)
    y_floor = snap(bottom.y + uy0 - RAIL_DROP)
    y_ceiling = snap(top.y + uy1)
    y_riser = snap(y_ceiling + RISER_Y)
    devices.wire(cell, "met1", (x_left, y_floor), (x_right, y_floor), WIDE)
    devices.wire(cell, "met1", (x_left, y_floor), (x_left, y_riser), WIDE)
    devices.wire(cell, "met1", (x_right, y_floor), (x_right, middle_y(top, TOP)), WIDE)

    # Join neighbouring heads of one net with metal1 bars, and take ground to the ring or floor
    segments = {}
    bars = drops = 0
    for index, row in enumerate(rows):
        for end in (TOP, BOTTOM):
            nets = {}
            for (slot, side), net in row.heads.items():
                if side == end:
                    nets.setdefault(net, []).append(slot)
            y = middle_y(row, end)
            for net, slots in nets.items():
                slots.sort()
                clusters = [[slots[0]]]
                for slot in slots[1:]:
                    if slot == clusters[-1][-1] + 1:
                        clusters[-1].append(slot)
                    else:
                        clusters.append([slot])
                for cluster in clusters:
                    start, stop = x_of(cluster[0]), x_of(cluster[-1])
                    if net == "vss" and cluster[0] == 0:
                        start = x_left
                    if net == "vss" and cluster[-1] == columns - 1:
                        stop = x_right
                    if stop > start:
                        devices.wire(cell, "met1", (start, y), (stop, y), BAR_WIDTH)
                        bars += 1
                if net == "vss":
                    for cluster in clusters:
                        if cluster[0] == 0 or cluster[-1] == columns - 1:
                            continue
                        if index != LOWER or end != BOTTOM:
                            raise ValueError(f"{NAME}: ground head at slot {cluster[0]} has no path to the ring")
                        devices.wire(cell, "met1", (x_of(cluster[0]), y), (x_of(cluster[0]), y_floor), BAR_WIDTH)
                        drops += 1
                    continue
                segments[(index, end, net)] = {"clusters": clusters, "exit": None, "side": False}
    print(f"drew {bars} bars and {drops} drops to the floor")

    # Step between rows in one column on metal1
    for index, slot, net in jumpers:
        devices.wire(cell, "met1", (x_of(slot), middle_y(rows[index], BOTTOM)),
                     (x_of(slot), middle_y(rows[index - 1], TOP)), BAR_WIDTH)
    print(f"drew {len(jumpers)} jumpers between rows")

    # Pick one exit a port, upper rows first, each in a column of its own
    used = set()
    for net in circuit.ports:
        if net == "vss":
            continue
        found = sorted((key for key in segments if key[2] == net), key=lambda key: (-key[0], key[1] != TOP))
        if not found:
            raise ValueError(f"{NAME}: port {net} has no head")
        segment = segments[found[0]]
        heads = [slot for cluster in segment["clusters"] for slot in cluster]
        free = [slot for slot in heads if slot not in used]
        if free:
            column = free[0]
        else:
            column = min((slot for slot in range(columns) if slot not in used), key=lambda slot: (abs(slot - heads[0]), slot))
        segment["exit"] = column
        used.add(column)

    # Put one via on each cluster, on the exit where the cluster holds it
    for segment in segments.values():
        segment["vias"] = [segment["exit"] if segment["exit"] in cluster else cluster[0] for cluster in segment["clusters"]]

    # Tie vb's heads in the middle row to R2B's head in the upper row down the right-hand side
    side = [key for key in segments if key[2] == "vb"]
    if len({key[0] for key in side}) > 1:
        for key in side:
            segments[key]["side"] = True

    # Give every segment of a row end its track
    for index, row in enumerate(rows):
        for end in (TOP, BOTTOM):
            local = []
            for (row_index, side_end, net), segment in segments.items():
                if row_index != index or side_end != end:
                    continue
                points = segment["vias"] + ([segment["exit"]] if segment["exit"] is not None else [])
                high = columns + 1 if segment["side"] else max(points)
                if len(points) == 1 and not segment["side"] and segment["exit"] is None:
                    continue
                segment["span"] = (min(points), high)
                local.append(segment)
            assign_tracks(local)
    depth = max(segment.get("track", 0) for segment in segments.values()) + 1
    print(f"routed {sum(1 for s in segments.values() if 'track' in s)} metal2 segments on at most {depth} tracks a row end")

    # Draw the segments, the side link and the exits
    pins = {}
    side_levels = []
    for (index, end, net), segment in segments.items():
        if "track" not in segment:
            continue
        row = rows[index]
        y = track_y(row, end, segment["track"])
        low, high = segment["span"]
        stop = x_side if segment["side"] else x_of(high)
        if stop > x_of(low):
            devices.wire(cell, "met2", (x_of(low), y), (stop, y), TRACK_WIDTH)
        for slot in segment["vias"]:
            if slot != segment["exit"]:
                devices.via_stack(cell, x_of(slot), y)
        if segment["side"]:
            devices.via_stack(cell, x_side, y, "met2", "met3")
            side_levels.append(y)
        if segment["exit"] is not None:
            x = x_of(segment["exit"])
            devices.via_stack(cell, x, y, "met1" if segment["exit"] in segment["vias"] else "met2", "met3")
            devices.wire(cell, "met3", (x, y), (x, y_riser), WIDE)
            devices.via_stack(cell, x, y_riser, "met2", "met3")
            pins[net] = x
    if side_levels:
        devices.wire(cell, "met3", (x_side, min(side_levels)), (x_side, max(side_levels)), WIDE)
        print("tied vb down the right-hand side")

    # Bring the ground ring up to its pin
    y_top = snap(y_riser + WIDE / 2 + METAL3_CLEAR + WIDE)
    devices.via_stack(cell, x_left, y_riser)
    pins["vss"] = x_left

    # Run the pins up on metal2 and label them
    result = {}
    for net, x in pins.items():
        devices.wire(cell, "met2", (x, y_riser), (x, y_top - WIDE / 2), WIDE)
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
