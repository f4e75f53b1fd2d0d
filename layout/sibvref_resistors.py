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

# Rref column step, the columns of the main part and the shunt either side of the centre, and
# the string's columns right of the centre. The main part carries nearly all of R_low, so its
# units sit as far from the centre, in rms, as those of R2 and Rref, and a bowl-shaped gradient
# along the rows moves all three alike.
REF_STEP = 7
MAIN_COLUMN = 13
STRING_COLUMNS = {"outer": (4, 5, 10, 11), "middle": (4, 5, 11, 23)}

# Metal2 tracks over the heads of each row end. At this pitch a 0.4 um via2 pad still clears
# the next track by more than metal2's 0.14 um space. The via pads of the outer two tracks
# reach 0.16 um past a head's metal1, which the rules allow.
TRACKS = 5
TRACK_PITCH = 0.52
TRACK_WIDTH = 0.32
BAR_WIDTH = 0.5
WIDE = 0.5
PIN_LENGTH = 1.5
PIN_SPACE = 2.0
RISER_Y = 1.0
METAL3_CLEAR = 3.0
RAIL_DROP = 0.8

TOP, BOTTOM = "top", "bottom"
OPPOSITE = {TOP: BOTTOM, BOTTOM: TOP}

# Rows bottom up: a dummy row either side of the three active rows
FLOOR, LOWER, MIDDLE, UPPER, ROOF = range(5)
ACTIVE = (LOWER, MIDDLE, UPPER)
ROW_NAMES = {ROOF: "top   ", UPPER: "upper ", MIDDLE: "middle", LOWER: "lower ", FLOOR: "bottom"}

# Matched groups and the units of each
GROUPS = [
    ("R2A", r"XR2A\d+"),
    ("R2B", r"XR2B\d+"),
    ("Rref", r"XRREF\d+"),
    ("R_low", r"XR(M|T|P)\d+"),
    ("RM", r"XRM\d+"),
    ("XRT", r"XRT\d+"),
    ("XRP", r"XRP\d+"),
]
LETTERS = [("XR2A", "A"), ("XR2B", "B"), ("XRREF", "R"), ("XRM", "M"), ("XRT", "T"), ("XRP", "P"), ("XRD", "d")]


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


def shares(count):
    """Splits count units over the lower, middle and upper rows, the middle row taking an odd one."""
    base, extra = divmod(count, 3)
    if extra == 2:
        return base + 1, base, base + 1
    return base, base + extra, base


class Row:
    def __init__(self):
        self.units = {}
        self.heads = {}
        self.y = 0.0


def alternate(columns, outermost, last_b=None):
    """Labels the R2 columns of one row A or B, column -c always taking the other letter of column c.

    The outermost column must be A, so that R2A can step between rows there, and R2A's columns
    must sum to zero. With last_b, the outermost B column is fixed, so that R2A can step down
    between the middle and lower rows in column -last_b. Fewest repeated neighbours wins."""
    best = None
    for bits in itertools.product("AB", repeat=len(columns)):
        label = dict(zip(columns, bits))
        if label[outermost] != "A":
            continue
        b_columns = [c for c in columns if label[c] == "B"]
        if not b_columns or (last_b is not None and max(b_columns) != last_b):
            continue
        if sum(c for c in columns if label[c] == "A") != sum(b_columns):
            continue
        full = dict(label)
        full.update({-c: ("B" if letter == "A" else "A") for c, letter in label.items()})
        ordered = [full[c] for c in sorted(full)]
        repeats = sum(1 for a, b in zip(ordered, ordered[1:]) if a == b)
        key = (repeats, bits)
        if best is None or key < best[0]:
            best = (key, full, max(b_columns))
    if best is None:
        raise ValueError(f"{NAME}: no R2A and R2B pattern balances the row {sorted(columns)}")
    return best[1], best[2]


def plan(circuit):
    """Assigns every unit to a row and a column, orients it, and lists the jumpers between rows."""
    r2a = walk(circuit, "XR2A", "va")
    r2b = walk(circuit, "XR2B", "vb")
    ref = walk(circuit, "XRREF", "vref")
    main = walk(circuit, "XRM", "ve2")
    string = walk(circuit, "XRT", "ts")
    shunt = sorted(name for name in circuit.instances if re.fullmatch(r"XRP\d+", name))
    dummies = sorted((name for name in circuit.instances if re.fullmatch(r"XRD\d+", name)), key=lambda n: int(n[3:]))
    for name in shunt:
        if set(circuit.instances[name].nodes[:2]) != {"ts", "vb"}:
            raise ValueError(f"{NAME}: shunt {name} is not across the trim string")
    if len(r2a) != len(r2b):
        raise ValueError(f"{NAME}: R2A and R2B differ in length")
    if len(main) != 4 or len(shunt) != 2:
        raise ValueError(f"{NAME}: the row plan needs a main part of 4 units and a shunt of 2")

    # Share every matched string over the rows, R_low taken whole
    r2_rows = shares(len(r2a))
    ref_rows = shares(len(ref))
    low_rows = shares(len(main) + len(string) + len(shunt))
    main_rows, shunt_rows = (1, 2, 1), (1, 0, 1)
    string_rows = tuple(low - m - s for low, m, s in zip(low_rows, main_rows, shunt_rows))
    if r2_rows[1] % 2 == 0 or r2_rows[0] % 2 or ref_rows != (ref_rows[0],) * 3 or ref_rows[0] % 2 == 0:
        raise ValueError(f"{NAME}: R2 needs an odd middle share and even outer ones, Rref odd equal shares")
    expected = {"outer": string_rows[0], "middle": string_rows[1]}
    for kind, columns in STRING_COLUMNS.items():
        if 2 * len(columns) != expected[kind]:
            raise ValueError(f"{NAME}: the {kind} rows hold {expected[kind]} string units, not {2 * len(columns)}")

    # Size the rows from the middle one, which has no spare places
    width = 2 * r2_rows[1] + ref_rows[1] + low_rows[1]
    half = (width - 1) // 2
    spare = width - (2 * r2_rows[0] + ref_rows[0] + low_rows[0])
    if width % 2 == 0 or spare != 2:
        raise ValueError(f"{NAME}: counts do not fit three rows of {width} units")
    columns = width + 2 * DUMMY_COLUMNS
    needed = 2 * columns + 3 * 2 * DUMMY_COLUMNS + 2 * spare
    if len(dummies) != needed:
        raise ValueError(f"{NAME}: the array needs {needed} dummies, the netlist has {len(dummies)}")
    rows = [Row() for _ in range(5)]

    def slot(column):
        return column + half + DUMMY_COLUMNS

    # Fix Rref, the main part, the shunt and the string in every row
    ref_columns = [REF_STEP * k for k in range(-(ref_rows[0] // 2), ref_rows[0] // 2 + 1)]
    fixed = {}
    for row in ACTIVE:
        kind = "middle" if row == MIDDLE else "outer"
        fixed[row] = {c: "R" for c in ref_columns}
        fixed[row].update({c: "T" for c in STRING_COLUMNS[kind]})
        fixed[row].update({-c: "T" for c in STRING_COLUMNS[kind]})
    fixed[UPPER].update({MAIN_COLUMN: "M", -MAIN_COLUMN: "P", half: "d", -half: "d"})
    fixed[MIDDLE].update({MAIN_COLUMN: "M", -MAIN_COLUMN: "M"})
    fixed[LOWER].update({-MAIN_COLUMN: "M", MAIN_COLUMN: "P", half: "d", -half: "d"})
    if max(abs(c) for c in ref_columns) >= half or any(len(fixed[row]) != width - 2 * r2_rows[i]
                                                       for i, row in enumerate(ACTIVE)):
        raise ValueError(f"{NAME}: Rref, R_low and the spares overlap or miss their places")

    # Label R2 in the middle row first, whose outermost B column sets the step down to the lower row
    free = {row: [c for c in range(1, half + 1) if c not in fixed[row]] for row in ACTIVE}
    if free[UPPER] != free[LOWER] or any(max(free[row]) != half - 1 for row in ACTIVE):
        raise ValueError(f"{NAME}: R2 needs the same columns in the outer rows and column {half - 1} in every row")
    middle, last_b = alternate(free[MIDDLE], half - 1)
    outer, _ = alternate(free[UPPER], half - 1, last_b)
    labels = {UPPER: {**fixed[UPPER], **outer}, MIDDLE: {**fixed[MIDDLE], **middle}, LOWER: {**fixed[LOWER], **outer}}

    def columns_of(row, letter, reverse=False):
        return sorted((c for c, value in labels[row].items() if value == letter), reverse=reverse)

    # List each string's places in its walk order, as (row, column). R2A and R2B step down
    # between rows at the ends of their runs, Rref likewise, and R_low visits the upper row
    # for the main part's first unit and the string's last third.
    string_order = (columns_of(LOWER, "T") + columns_of(MIDDLE, "T", True) + columns_of(UPPER, "T"))
    places = {
        "R2A": [(UPPER, c) for c in columns_of(UPPER, "A")] + [(MIDDLE, c) for c in columns_of(MIDDLE, "A", True)]
        + [(LOWER, c) for c in columns_of(LOWER, "A")],
        "R2B": [(UPPER, c) for c in columns_of(UPPER, "B", True)] + [(MIDDLE, c) for c in columns_of(MIDDLE, "B")]
        + [(LOWER, c) for c in columns_of(LOWER, "B", True)],
        "Rref": [(UPPER, c) for c in ref_columns] + [(MIDDLE, c) for c in reversed(ref_columns)]
        + [(LOWER, c) for c in ref_columns],
        "R_low": [(UPPER, MAIN_COLUMN), (MIDDLE, MAIN_COLUMN), (MIDDLE, -MAIN_COLUMN), (LOWER, -MAIN_COLUMN)]
        + [(LOWER, c) for c in string_order[:string_rows[0]]]
        + [(MIDDLE, c) for c in string_order[string_rows[0]:string_rows[0] + string_rows[1]]]
        + [(UPPER, c) for c in string_order[string_rows[0] + string_rows[1]:]],
    }
    strings = {"R2A": r2a, "R2B": r2b, "Rref": ref, "R_low": main + string}
    first_end = {"R2A": BOTTOM, "R2B": BOTTOM, "Rref": TOP, "R_low": TOP}

    # Orient each string so that neighbours share a head. Between neighbouring rows in one column
    # the string steps on a metal1 jumper; anywhere else the router joins the two heads.
    jumpers = []
    ends = {}
    for group, chain in strings.items():
        if len(chain) != len(places[group]):
            raise ValueError(f"{NAME}: {group} has {len(chain)} units and {len(places[group])} places")
        near_end = first_end[group]
        for index, ((name, near, far), (row, column)) in enumerate(zip(chain, places[group])):
            far_end = OPPOSITE[near_end]
            rows[row].units[slot(column)] = name
            rows[row].heads[(slot(column), near_end)] = near
            rows[row].heads[(slot(column), far_end)] = far
            ends[name] = (near_end, far_end)
            if index + 1 == len(chain):
                break
            next_row, next_column = places[group][index + 1]
            if next_row == row:
                near_end = far_end
            elif next_column == column and (next_row, far_end) in ((row - 1, BOTTOM), (row + 1, TOP)):
                jumpers.append((max(row, next_row), slot(column), far))
                near_end = OPPOSITE[far_end]
            else:
                near_end = arrival(places[group], index + 1, next_row > row)

    # Turn each shunt unit's ts head to the end where R_low's ts lies, or the lower end
    ts_row = places["R_low"][len(main) - 1][0]
    ts_end = ends[main[-1][0]][1]
    for name, (row, column) in zip(shunt, [(UPPER, -MAIN_COLUMN), (LOWER, MAIN_COLUMN)]):
        end = ts_end if row == ts_row else BOTTOM
        rows[row].units[slot(column)] = name
        rows[row].heads[(slot(column), end)] = "ts"
        rows[row].heads[(slot(column), OPPOSITE[end])] = "vb"

    # Fill the dummy rows, the dummy columns and the spare places
    spare_units = iter(dummies)
    for index, row in enumerate(rows):
        if index in ACTIVE:
            taken = list(range(DUMMY_COLUMNS)) + list(range(columns - DUMMY_COLUMNS, columns))
            taken += [slot(c) for c, value in labels[index].items() if value == "d"]
        else:
            taken = range(columns)
        for place in taken:
            row.units[place] = next(spare_units)
            row.heads[(place, TOP)] = row.heads[(place, BOTTOM)] = "vss"

    # Take ground heads inside the outer active rows' far ends to the dummy rows
    for row, end, step in ((LOWER, BOTTOM, LOWER), (UPPER, TOP, ROOF)):
        for (place, side), net in rows[row].heads.items():
            if side == end and net == "vss" and DUMMY_COLUMNS <= place < columns - DUMMY_COLUMNS:
                jumpers.append((step, place, "vss"))
    return rows, columns, jumpers


def arrival(places, index, upward):
    """Picks the near end of the first unit of a run in a new row that no jumper reaches.

    The run ends where its next step needs it, if that step is a jumper, else the run starts
    at the end nearer to the row it came from."""
    row = places[index][0]
    count = 1
    while index + count < len(places) and places[index + count][0] == row:
        count += 1
    start = BOTTOM if upward else TOP
    if index + count < len(places):
        next_row, next_column = places[index + count]
        last_column = places[index + count - 1][1]
        if next_column == last_column and abs(next_row - row) == 1:
            wanted = BOTTOM if next_row < row else TOP
            start = wanted if count % 2 == 0 else OPPOSITE[wanted]
    return start


def assign_tracks(segments, where):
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
            raise ValueError(f"{NAME}: more than {TRACKS} tracks needed at slot {low} of {where}")


def components(segments, jumpers):
    """Groups the segments of each net into the sets that metal1 jumpers already join."""
    parent = {key: key for key in segments}

    def find(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for row, slot, net in jumpers:
        if net == "vss":
            continue
        upper, lower = (row, BOTTOM, net), (row - 1, TOP, net)
        if upper not in segments or lower not in segments:
            raise ValueError(f"{NAME}: jumper of {net} at slot {slot} has no head at one end")
        parent[find(upper)] = find(lower)
    groups = {}
    for key in segments:
        groups.setdefault(key[2], {}).setdefault(find(key), []).append(key)
    return {net: sorted(sorted(keys, key=level) for keys in found.values()) for net, found in groups.items()}


def level(key):
    """Orders row ends bottom up."""
    return 2 * key[0] + (key[1] == TOP)


def heads_of(segment):
    return [slot for cluster in segment["clusters"] for slot in cluster]


def distance(x, segment):
    """Distance in slots from x to the nearest head of a segment."""
    return min(abs(x - slot) for slot in heads_of(segment))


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
    print(f"placed {count} units in {len(rows)} rows of {columns}, pitch {PITCH} um")

    # Print the rows top first, one letter a unit
    for index in reversed(range(len(rows))):
        units = rows[index].units
        text = "".join(next(letter for prefix, letter in LETTERS if re.fullmatch(prefix + r"\d+", units[slot]))
                       for slot in range(columns))
        print(f"{ROW_NAMES[index]} {text}")

    # Count each group's units in every active row
    print("units per row      upper        middle       lower")
    for group, pattern in GROUPS:
        counts = [sum(1 for name in rows[index].units.values() if re.fullmatch(pattern, name))
                  for index in reversed(ACTIVE)]
        total = sum(counts)
        print(f"  {group:6s} " + "".join(f"{n:4d} ({100 * n / total:4.1f}%)" for n in counts) + f"  of {total}")
        if group in ("R2A", "R2B", "Rref", "R_low") and max(counts) - min(counts) > 1:
            raise ValueError(f"{NAME}: {group} is not shared evenly over the rows")

    # Report the centroid of each matched group and its offset from Rref's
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
        if group == "Rref":
            continue
        dx, dy = x - reference[0], y - reference[1]
        print(f"{group} lies {dx:+.3f} um in x and {dy:+.3f} um in y from Rref "
              f"({dx / PITCH:+.3f} and {dy / PITCH:+.3f} pitches)")
        if max(abs(dx), abs(dy)) > 0.001:
            raise ValueError(f"{NAME}: the centroids of {group} and Rref differ")

    # Close a ground ring round the array
    bottom, top = rows[0], rows[-1]
    x_left = x_of(-1)
    x_right = x_of(columns)
    y_floor = snap(bottom.y + uy0 - RAIL_DROP)
    y_ceiling = snap(top.y + uy1)
    y_riser = snap(y_ceiling + RISER_Y)
    devices.wire(cell, "met1", (x_left, y_floor), (x_right, y_floor), WIDE)
    devices.wire(cell, "met1", (x_left, y_floor), (x_left, y_riser), WIDE)
    devices.wire(cell, "met1", (x_right, y_floor), (x_right, middle_y(top, TOP)), WIDE)

    # Join neighbouring heads of one net with metal1 bars, and ground runs to the ring
    ground = {(index, slot) for index, slot, net in jumpers if net == "vss"}
    segments = {}
    bars = 0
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
                    step = index if end == BOTTOM else index + 1
                    for cluster in clusters:
                        if cluster[0] != 0 and cluster[-1] != columns - 1 and \
                                any((step, slot) not in ground for slot in cluster):
                            raise ValueError(f"{NAME}: ground head at slot {cluster[0]} has no path to the ring")
                    continue
                segments[(index, end, net)] = {"clusters": clusters, "points": []}
    print(f"drew {bars} bars")

    # Step between rows in one column on metal1
    for index, slot, net in jumpers:
        devices.wire(cell, "met1", (x_of(slot), middle_y(rows[index], BOTTOM)),
                     (x_of(slot), middle_y(rows[index - 1], TOP)), BAR_WIDTH)
    print(f"drew {len(jumpers)} jumpers between rows")

    # Find the nets whose heads the jumpers leave in more than one piece
    pieces = components(segments, jumpers)
    split = {net: found for net, found in pieces.items() if len(found) > 1}

    # Pick one exit a port, each in a column of its own. A port in several pieces leaves from
    # its lowest row end, and its riser then picks up the pieces above it.
    used = set()
    exits = {}
    order = sorted((net for net in circuit.ports if net != "vss"), key=lambda net: (net not in split, net))
    for net in order:
        if net not in pieces:
            raise ValueError(f"{NAME}: port {net} has no head")
        if net in split:
            key = split[net][0][0]
            others = [found[0] for found in split[net][1:]]
        else:
            key = max(pieces[net][0], key=level)
            others = []
        segment = segments[key]
        heads = heads_of(segment)
        free = [slot for slot in heads if slot not in used]
        middle = (min(heads) + max(heads)) / 2

        def cost(slot):
            outside = max(0, min(heads) - slot, slot - max(heads))
            return (outside, sum(distance(slot, segments[other]) for other in others), abs(slot - middle), slot)

        column = min(free or [slot for slot in range(columns) if slot not in used], key=cost)
        used.add(column)
        exits[net] = (key, column)
        segment["exit"] = column
        segment["points"].append(column)
        for other in others:
            segments[other]["riser"] = column
            segments[other]["points"].append(column)

    # Join the pieces of every other net with a metal3 link in a half column between units
    links = []
    for net, found in split.items():
        if net in circuit.ports:
            continue
        keys = [found_keys[0] for found_keys in found]
        low, high = min(level(key) for key in keys), max(level(key) for key in keys)
        busy = [link["x"] for link in links if link["low"] <= high and low <= link["high"]]
        candidates = [slot + 0.5 for slot in range(columns - 1) if slot + 0.5 not in busy]
        x = min(candidates, key=lambda x: (sum(distance(x, segments[key]) for key in keys), x))
        links.append({"net": net, "x": x, "low": low, "high": high, "keys": keys})
        for key in keys:
            segments[key]["link"] = x
            segments[key]["points"].append(x)
    print(f"joined {len(split)} nets across rows: " + ", ".join(sorted(split)))

    # Put one via on each cluster, where an exit or link column falls on it if one does
    for segment in segments.values():
        targets = segment["points"]
        vias = []
        for cluster in segment["clusters"]:
            inside = [slot for slot in cluster if slot in targets]
            if inside:
                vias.append(inside[0])
                continue
            others = [slot for other in segment["clusters"] if other is not cluster for slot in other] + targets
            centre = sum(others) / len(others) if others else cluster[0]
            vias.append(min(cluster, key=lambda slot: (abs(slot - centre), slot)))
        segment["vias"] = vias

    # Give every segment of a row end its track
    for index, row in enumerate(rows):
        for end in (TOP, BOTTOM):
            local = []
            for (row_index, side_end, net), segment in segments.items():
                if row_index != index or side_end != end:
                    continue
                points = segment["vias"] + segment["points"]
                if len(set(points)) == 1 and not segment["points"]:
                    continue
                segment["span"] = (min(points), max(points))
                local.append(segment)
            assign_tracks(local, f"{ROW_NAMES[index].strip()} {end}")
    routed = [segment for segment in segments.values() if "track" in segment]
    depth = max(segment["track"] for segment in routed) + 1
    print(f"routed {len(routed)} metal2 segments on at most {depth} tracks a row end")

    # Draw the segments, their vias and the exits
    pins = {}
    for (index, end, net), segment in segments.items():
        if "track" not in segment:
            continue
        y = track_y(rows[index], end, segment["track"])
        segment["y"] = y
        low, high = segment["span"]
        if high > low:
            devices.wire(cell, "met2", (x_of(low), y), (x_of(high), y), TRACK_WIDTH)
        for slot in segment["vias"]:
            if slot not in segment["points"]:
                devices.via_stack(cell, x_of(slot), y)
        for point in segment["points"]:
            x = x_of(point)
            devices.via_stack(cell, x, y, "met1" if point in segment["vias"] else "met2", "met3")
        if "exit" in segment:
            x = x_of(segment["exit"])
            devices.wire(cell, "met3", (x, y), (x, y_riser), WIDE)
            devices.via_stack(cell, x, y_riser, "met2", "met3")
            pins[net] = x

    # Draw the metal3 links
    for link in links:
        ys = [segments[key]["y"] for key in link["keys"]]
        x = x_of(link["x"])
        devices.wire(cell, "met3", (x, min(ys)), (x, max(ys)), WIDE)
    print(f"drew {len(links)} metal3 links in half columns")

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
