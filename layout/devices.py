# SKY130 devices for the sibvref layout

import os
from dataclasses import dataclass, field

import gdstk

# Lengths are integer nanometres inside this module and micrometres at its interface,
# so every rule and offset stays exact on the 5 nm grid.
GRID = 5

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Cut size and space
CUT = {
    "licon": (170, 170),
    "mcon": (170, 190),
    "via1": (150, 170),
    "via2": (200, 200),
    "via3": (200, 200),
}
METALS = ["met1", "met2", "met3", "met4"]
VIAS = {"met1": "via1", "met2": "via2", "met3": "via3"}

# Device rules (nm)
DIFF_SPACE = 270
SD_LENGTH = 290
GATE_HEAD = 270
POLY_SPACE = 210
POLY_END = 130
DIFF_LICON_ENC = 60
TAP_LICON_END = 120
POLY_LICON_ENC = 50
POLY_LICON_END = 80
LI_LICON_END = 80
# Gate contacts sit 0.32 um above the diffusion, more than licon.14 needs, so that
# the gate pad clears the first source strip on metal1.
GATE_CONTACT_GAP = 320
NPC_ENC = 100
M1_MCON_ENC = 30
M1_MCON_END = 60
TAP_WIDTH = 290
PIN_SIZE = 320
WELL_ENC = 180
IMPLANT_ENC = 125
LVTN_ENC = 180
WELL_WIDTH = 840

# Magic's body of a precision resistor ends 0.08 um inside the marker, and its contact
# must reach 2.16 um past the body, so each head runs 2.08 um past the marker.
RES_HEAD = 2080
RES_SLOT = (190, 2000)
RES_SLOT_SPACE = 520
RES_SLOT_ENC = 80
RES_PSDM_ENC = 110
RES_NPC_ENC = 95
RES_RPM_ENC = 200
RPM_WIDTH = 1270

CAPM_M3_ENC = 140
CAPM_VIA3_ENC = 140
CAPM_M3_SPACE = 1340
CAP_CONTACT_AREA = 1000

PNP_GDS = "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
PNP_COLLECTOR_RING = (130, 625)
PNP_BASE_RING = (945, 1305)


@dataclass
class Pin:
    x: float
    y: float
    box: tuple
    layer: str = "met1"


@dataclass
class Device:
    cell: gdstk.Cell
    pins: dict = field(default_factory=dict)
    model: str = ""
    params: dict = field(default_factory=dict)


_cache = {}


def snap(value):
    """Rounds a length in um to the 5 nm grid."""
    return round(value / 0.005) * 0.005


def pack_tracks(xs, space):
    """Packs each net's span over its pin x positions onto the fewest tracks.

    xs holds (net, x) pairs. Spans on one track keep at least space between them. Returns the
    spans by net, the track of each net and the track count."""
    spans = {}
    for net, x in xs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    track, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if low - end >= space:
                ends[index] = high
                track[net] = index
                break
        else:
            track[net] = len(ends)
            ends.append(high)
    return spans, track, len(ends)


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def um(value):
    return value / 1000


def tag(value):
    text = f"{value:g}"
    return text.replace(".", "p")


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def row(low, high, size, space, enc=0):
    count = max(1, (high - low - 2 * enc + space) // (size + space))
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2 // GRID * GRID
    return [start + i * (size + space) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, enc_x=0, enc_y=0):
    size, space = CUT[layer]
    xs = row(x0, x1, size, space, enc_x)
    ys = row(y0, y1, size, space, enc_y)
    for x in xs:
        for y in ys:
            box(cell, layer, x, y, x + size, y + size)
    return xs[0], ys[0], xs[-1] + size, ys[-1] + size


def pin(x0, y0, x1, y1, layer="met1"):
    return Pin(um(x0 + x1) / 2, um(y0 + y1) / 2, (um(x0), um(y0), um(x1), um(y1)), layer)


def via_stack(cell, x, y, bottom="met1", top="met2"):
    """Draws a via stack centred on (x, y) in um and returns the bottom pad as a Pin."""
    cx, cy = nm(x), nm(y)
    low, high = METALS.index(bottom), METALS.index(top)
    pads = {"met1": 320, "met2": 320 if high < 2 else 400, "met3": 500, "met4": 500}
    for metal in METALS[low:high + 1]:
        half = pads[metal] // 2
        box(cell, metal, cx - half, cy - half, cx + half, cy + half)
    for metal in METALS[low:high]:
        half = CUT[VIAS[metal]][0] // 2
        box(cell, VIAS[metal], cx - half, cy - half, cx + half, cy + half)
    half = pads[bottom] // 2
    return pin(cx - half, cy - half, cx + half, cy + half, bottom)


def wire(cell, layer, start, end, width=0.32):
    """Draws a straight horizontal or vertical wire between two points in um."""
    (xa, ya), (xb, yb) = (nm(start[0]), nm(start[1])), (nm(end[0]), nm(end[1]))
    half = nm(width) // 2
    if xa != xb and ya != yb:
        raise ValueError("wire must be horizontal or vertical")
    box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, text, x, y, layer="met1", box_um=None):
    """Marks a port: text on the layer's label purpose, and a pin shape where a box is given."""
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    if box_um is not None:
        x0, y0, x1, y1 = box_um
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=PIN[layer][0], datatype=PIN[layer][1]))


def _contact_strip(cell, cx, y0, y1, licon_enc):
    # Fill the strip with licons
    _, ly0, _, ly1 = cuts(cell, "licon", cx - 85, y0, cx + 85, y1, 0, licon_enc)

    # Cover them with li, 80 nm past the ends (li.5)
    li0, li1 = ly0 - LI_LICON_END, ly1 + LI_LICON_END
    box(cell, "li", cx - 115, li0, cx + 115, li1)

    # Add mcons for the metal1 strip
    _, my0, _, my1 = cuts(cell, "mcon", cx - 85, li0, cx + 85, li1)
    return my0 - M1_MCON_END, my1 + M1_MCON_END


def mosfet(model, w, l, nf=1, shared=True, series=False, tie=None, diode=False):
    """Draws a MOSFET with nf fingers of w/nf each, and a tap on either side.

    The fingers share their source and drain diffusion when shared is true,
    otherwise each finger has its own diffusion island. With series, the nf gates of
    width w sit in series on one diffusion, each inner region contacted (pins m1, m2, ...).
    tie="source" joins the source to the left tap, tie="all" makes a dummy with every
    terminal on that tap, and diode joins gate and drain."""
    key = ("mosfet", model, w, l, nf, shared, series, tie, diode)
    if key in _cache:
        return _cache[key]
    if series and not shared:
        raise ValueError("a series stack shares its diffusion")

    pmos = "pfet" in model
    lvt = model.endswith("_lvt")
    length = nm(l)
    finger = nm(w) if series else nm(w) // nf // GRID * GRID
    short = model.replace("sky130_fd_pr__", "")
    name = f"{short}_w{tag(w)}_l{tag(l)}" + (f"_nf{nf}" if nf > 1 else "") + ("" if shared or nf == 1 else "_split")
    name += ("_stack" if series else "") + {None: "", "source": "_tied", "all": "_dummy"}[tie] + ("_diode" if diode else "")
    cell = gdstk.Cell(name)

    # Place sources, drains and gates along x
    inner = max(SD_LENGTH, -(-(GATE_HEAD + POLY_SPACE - length) // 10) * 10)
    regions, gates, islands = [], [], []
    x = 0
    if shared:
        regions.append((x, x + SD_LENGTH, "s"))
        x += SD_LENGTH
        for index in range(nf):
            gates.append(x)
            x += length
            size = SD_LENGTH if index == nf - 1 else inner
            if series:
                role = "d" if index == nf - 1 else f"m{index + 1}"
            else:
                role = "d" if index % 2 == 0 else "s"
            regions.append((x, x + size, role))
            x += size
        islands.append((0, x))
    else:
        for index in range(nf):
            start = x
            regions.append((x, x + SD_LENGTH, "s"))
            x += SD_LENGTH
            gates.append(x)
            x += length
            regions.append((x, x + SD_LENGTH, "d"))
            x += SD_LENGTH
            islands.append((start, x))
            x += DIFF_SPACE
        x -= DIFF_SPACE
    right = x

    # Draw the diffusion
    for x0, x1 in islands:
        box(cell, "diff", x0, 0, x1, finger)

    # Draw gates with contacted heads above the diffusion
    contact_y = finger + GATE_CONTACT_GAP
    poly_top = contact_y + 170 + POLY_LICON_END
    contacts = []
    for gate in gates:
        box(cell, "poly", gate, -POLY_END, gate + length, poly_top)
        if length < GATE_HEAD:
            head = (gate + length // 2 - GATE_HEAD // 2) // GRID * GRID
            box(cell, "poly", head, contact_y - POLY_LICON_END, head + GATE_HEAD, poly_top)
            xs = [head + POLY_LICON_ENC]
        else:
            xs = row(gate, gate + length, 170, 170, POLY_LICON_ENC)
        for cx in xs:
            box(cell, "licon", cx, contact_y, cx + 170, contact_y + 170)
        contacts += xs
    box(cell, "npc", contacts[0] - NPC_ENC, contact_y - NPC_ENC, contacts[-1] + 170 + NPC_ENC, contact_y + 170 + NPC_ENC)

    # Join the heads on li to a gate pad left of the first drain
    gate_x = SD_LENGTH // 2 - 100
    box(cell, "li", gate_x - 85, contact_y, contacts[-1] + 170 + LI_LICON_END, contact_y + 170)
    box(cell, "mcon", gate_x - 85, contact_y, gate_x + 85, contact_y + 170)
    gate_pad = (gate_x - 175, contact_y + 85 - PIN_SIZE // 2, gate_x + 175, contact_y + 85 + PIN_SIZE // 2)
    box(cell, "met1", *gate_pad)

    # Run sources down to a bus below and drains up to a bus above
    source_bus = (-600, -280)
    drain_bus = (contact_y + 370, contact_y + 370 + PIN_SIZE)
    spans = {"s": [], "d": []}
    inner_strips = {}
    for x0, x1, role in regions:
        cx = (x0 + x1) // 2
        m0, m1 = _contact_strip(cell, cx, 0, finger, DIFF_LICON_ENC)
        if role == "s":
            box(cell, "met1", cx - 115, source_bus[0], cx + 115, m1)
        elif role == "d":
            box(cell, "met1", cx - 115, m0, cx + 115, drain_bus[1])
        else:
            box(cell, "met1", cx - 115, m0, cx + 115, m1)
            inner_strips[role] = (cx - 115, m0, cx + 115, m1)
            continue
        spans[role].append(cx)
    ends = {}
    for role, bus in (("s", source_bus), ("d", drain_bus)):
        x0, x1 = spans[role][0] - 115, spans[role][-1] + 115
        if x1 - x0 < PIN_SIZE:
            middle = (x0 + x1) // 2
            x0, x1 = middle - PIN_SIZE // 2, middle + PIN_SIZE // 2
        box(cell, "met1", x0, bus[0], x1, bus[1])
        ends[role] = (x0, bus[0], x1, bus[1])

    # Add a tap on either side
    tap_centres = (-DIFF_SPACE - TAP_WIDTH // 2, right + DIFF_SPACE + TAP_WIDTH // 2)
    tap_pads = []
    for cx in tap_centres:
        box(cell, "tap", cx - TAP_WIDTH // 2, 0, cx + TAP_WIDTH // 2, finger)
        _, ly0, _, ly1 = cuts(cell, "licon", cx - 85, 0, cx + 85, finger, 0, TAP_LICON_END)
        li0, li1 = ly0 - LI_LICON_END, ly1 + LI_LICON_END
        box(cell, "li", cx - TAP_WIDTH // 2, li0, cx + TAP_WIDTH // 2, li1)
        _, my0, _, my1 = cuts(cell, "mcon", cx - 85, li0, cx + 85, li1)
        y0, y1 = my0 - M1_MCON_END, my1 + M1_MCON_END
        if y1 - y0 < PIN_SIZE:
            middle = (y0 + y1) // 2
            y0, y1 = middle - PIN_SIZE // 2, middle + PIN_SIZE // 2
        tap_pads.append((cx - PIN_SIZE // 2, y0, cx + PIN_SIZE // 2, y1))
        box(cell, "met1", *tap_pads[-1])

    # Strap gate to drain, and tie a dummy's terminals to its left tap
    gx0, gy0, gx1, gy1 = gate_pad
    tx0, ty0, tx1, ty1 = tap_pads[0]
    sx0, sy0, sx1, sy1 = ends["s"]
    if diode or tie == "all":
        box(cell, "met1", gx0, gy0, ends["d"][2], ends["d"][3])
    if tie == "all":
        box(cell, "met1", tx0, ty1 - 10, tx1, gy1)
        box(cell, "met1", tx0, gy0, gx0 + 10, gy1)
        for x0, y0, x1, _ in inner_strips.values():
            box(cell, "met1", x0, sy0, x1, y0 + 10)
            box(cell, "met1", sx0, sy0, x1, sy1)
    if tie in ("source", "all"):
        box(cell, "met1", min(tx0, sx0), sy0, max(tx1, sx1), sy1)
        box(cell, "met1", tx0, sy0, tx1, ty0 + 10)

    # Butt the implants halfway between diffusion and taps
    device_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    half_gap = DIFF_SPACE // 2
    box(cell, device_implant, -half_gap, -IMPLANT_ENC, right + half_gap, finger + IMPLANT_ENC)
    box(cell, tap_implant, -DIFF_SPACE - TAP_WIDTH - IMPLANT_ENC, -IMPLANT_ENC, -half_gap, finger + IMPLANT_ENC)
    box(cell, tap_implant, right + half_gap, -IMPLANT_ENC, right + DIFF_SPACE + TAP_WIDTH + IMPLANT_ENC, finger + IMPLANT_ENC)

    # Cover the gates with LVTN
    if lvt:
        box(cell, "lvtn", gates[0] - LVTN_ENC, -LVTN_ENC, gates[-1] + length + LVTN_ENC, finger + LVTN_ENC)

    # Enclose the device and both n-taps in an n-well
    if pmos:
        top = max(finger + WELL_ENC, -WELL_ENC + WELL_WIDTH)
        box(cell, "nwell", -DIFF_SPACE - TAP_WIDTH - WELL_ENC, -WELL_ENC, right + DIFF_SPACE + TAP_WIDTH + WELL_ENC, top)

    pins = {
        "d": pin(*ends["d"]),
        "g": pin(*gate_pad),
        "s": pin(*ends["s"]),
        "b": pin(*tap_pads[0]),
        "b_right": pin(*tap_pads[1]),
    }
    for role, strip in inner_strips.items():
        pins[role] = pin(*strip)
    width = finger if series else finger * nf
    device = Device(cell, pins, model, {"w": um(width), "l": l, "nf": nf})
    _cache[key] = device
    return device


def tap_strip(cell, x0, y0, x1, y1, pmos=False):
    """Draws a tap strip over the box x0, y0, x1, y1 (um), contacted along its length and covered by li alone.

    A p-tap beside an NMOS, an n-tap inside a PMOS well. Its contacts keep the n-diffusion
    around it within the kit's latch-up reach."""
    left, bottom, right, top = nm(x0), nm(y0), nm(x1), nm(y1)
    box(cell, "tap", left, bottom, right, top)
    along_x = right - left > top - bottom
    if along_x:
        middle = (bottom + top) // 2
        lx0, _, lx1, _ = cuts(cell, "licon", left, middle - 85, right, middle + 85, TAP_LICON_END, 0)
        box(cell, "li", lx0 - LI_LICON_END, bottom, lx1 + LI_LICON_END, top)
    else:
        middle = (left + right) // 2
        _, ly0, _, ly1 = cuts(cell, "licon", middle - 85, bottom, middle + 85, top, 0, TAP_LICON_END)
        box(cell, "li", left, ly0 - LI_LICON_END, right, ly1 + LI_LICON_END)
    box(cell, "nsdm" if pmos else "psdm", left - IMPLANT_ENC, bottom - IMPLANT_ENC, right + IMPLANT_ENC, top + IMPLANT_ENC)


def res_high_po(l, w=0.69):
    """Draws a straight res_high_po with its ends on metal1 (pins a at the bottom, b at the top)."""
    key = ("res_high_po", l, w)
    if key in _cache:
        return _cache[key]

    length, width = nm(l), nm(w)
    cell = gdstk.Cell(f"res_high_po_w{tag(w)}_l{tag(l)}")

    # Draw body, heads and the resistor marker
    box(cell, "poly", 0, -RES_HEAD, width, length + RES_HEAD)
    box(cell, "polyres", 0, 0, width, length)

    # Cover body and heads with PSDM, NPC and RPM
    box(cell, "psdm", -RES_PSDM_ENC, -RES_HEAD - RES_PSDM_ENC, width + RES_PSDM_ENC, length + RES_HEAD + RES_PSDM_ENC)
    box(cell, "npc", -RES_NPC_ENC, -RES_HEAD - RES_NPC_ENC, width + RES_NPC_ENC, length + RES_HEAD + RES_NPC_ENC)
    side = max(RES_RPM_ENC, -(-(RPM_WIDTH - width) // 2 // GRID) * GRID)
    box(cell, "rpm", -side, -RES_HEAD - RES_RPM_ENC, width + side, length + RES_HEAD + RES_RPM_ENC)

    # Contact each head with slots that start at the marker's edge, as Magic writes them,
    # so that the extracted length equals the marker's
    slot_w, slot_l = RES_SLOT
    xs = row(0, width, slot_w, RES_SLOT_SPACE, RES_SLOT_ENC)
    pins = {}
    for name, y0 in (("a", -slot_l), ("b", length)):
        for x in xs:
            box(cell, "licon", x, y0, x + slot_w, y0 + slot_l)
        li0, li1 = xs[0] - RES_SLOT_ENC, xs[-1] + slot_w + RES_SLOT_ENC
        box(cell, "li", li0, y0, li1, y0 + slot_l)
        middle = (li0 + li1) // 2
        _, my0, _, my1 = cuts(cell, "mcon", middle - 85, y0, middle + 85, y0 + slot_l)
        half = max(PIN_SIZE, li1 - li0) // 2
        pad = (middle - half, my0 - M1_MCON_END, middle + half, my1 + M1_MCON_END)
        box(cell, "met1", *pad)
        pins[name] = pin(*pad)

    device = Device(cell, pins, "sky130_fd_pr__res_high_po", {"w": w, "l": l})
    _cache[key] = device
    return device


def cap_mim(w, l):
    """Draws a cap_mim_m3_1 of w by l um, both plates brought down to metal1 pads.

    The bottom plate's pad lies left of the capacitor, the top plate's right of it."""
    key = ("cap_mim", w, l)
    if key in _cache:
        return _cache[key]

    width, length = nm(w), nm(l)
    cell = gdstk.Cell(f"cap_mim_m3_1_w{tag(w)}_l{tag(l)}")
    middle = length // 2 // GRID * GRID

    # Draw the capacitor and a bottom plate that reaches left to its contact
    box(cell, "capm", 0, 0, width, length)
    plate_x0 = -CAPM_M3_ENC - CAP_CONTACT_AREA
    box(cell, "met3", plate_x0, -CAPM_M3_ENC, width + CAPM_M3_ENC, length + CAPM_M3_ENC)
    bottom = via_stack(cell, um(plate_x0 + 250), um(middle), "met1", "met3")

    # Cover the capacitor with via3 under a metal4 sheet
    x0, y0, x1, y1 = cuts(cell, "via3", 0, 0, width, length, CAPM_VIA3_ENC, CAPM_VIA3_ENC)
    box(cell, "met4", x0 - 65, y0 - 65, x1 + 65, y1 + 65)

    # Take the top plate out on metal4 to a metal3 island, 1.34 um clear of the capacitor (capm.11)
    island = width + CAPM_M3_SPACE + 350
    box(cell, "met4", x1 - 500, middle - 250, island + 250, middle + 250)
    top = via_stack(cell, um(island), um(middle), "met1", "met4")

    device = Device(cell, {"top": top, "bot": bottom}, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l})
    _cache[key] = device
    return device


def _kit_pnp(pdk_root=None):
    # Read the kit's cell once, so tied and untied variants share one definition
    if "kit_pnp" not in _cache:
        root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
        _cache["kit_pnp"] = gdstk.read_gds(os.path.join(root, "sky130A", PNP_GDS)).top_level()[0]
    return _cache["kit_pnp"]


def pnp(tie_base=True, pdk_root=None):
    """Places the kit's pnp_05v5_W3p40L3p40 by reference and brings its terminals to metal1.

    With tie_base the base ring is joined to the collector ring on li."""
    key = ("pnp", tie_base)
    if key in _cache:
        return _cache[key]

    fixed = _kit_pnp(pdk_root)
    cell = gdstk.Cell("pnp_05v5_W3p40L3p40" + ("_tied" if tie_base else ""))
    cell.add(gdstk.Reference(fixed))
    size = nm(fixed.bounding_box()[1][0])

    # Join base and collector rings on li, left side
    if tie_base:
        box(cell, "li", PNP_COLLECTOR_RING[0], size // 2 - 250, PNP_BASE_RING[1], size // 2 + 250)

    # Contact the collector ring along the bottom
    ring0, ring1 = PNP_COLLECTOR_RING
    _, my0, _, my1 = cuts(cell, "mcon", 1500, ring0, size - 1500, ring1, 0, 40)
    collector = (1500 - M1_MCON_ENC - 50, my0 - M1_MCON_END, size - 1500 + M1_MCON_ENC + 50, my1 + M1_MCON_END)
    box(cell, "met1", *collector)
    pins = {"c": pin(*collector)}

    # Contact the base ring along the top
    if not tie_base:
        base0, base1 = size - PNP_BASE_RING[1], size - PNP_BASE_RING[0]
        _, my0, _, my1 = cuts(cell, "mcon", 1500, base0, size - 1500, base1, 0, 40)
        base = (1500 - M1_MCON_ENC - 50, my0 - M1_MCON_END, size - 1500 + M1_MCON_ENC + 50, my1 + M1_MCON_END)
        box(cell, "met1", *base)
        pins["b"] = pin(*base)

    # Use the kit's own metal1 over the emitter
    emitter = [p for p in fixed.polygons if (p.layer, p.datatype) == LAYER["met1"] and p.area() > 1]
    (ex0, ey0), (ex1, ey1) = emitter[0].bounding_box()
    pins["e"] = Pin((ex0 + ex1) / 2, (ey0 + ey1) / 2, (ex0, ey0, ex1, ey1))

    device = Device(cell, pins, "sky130_fd_pr__pnp_05v5_W3p40L3p40", {})
    _cache[key] = device
    return device


def _gates(reference):
    # Channel areas of one placed device: poly over diffusion
    poly = reference.get_polygons(layer=LAYER["poly"][0], datatype=LAYER["poly"][1])
    diff = reference.get_polygons(layer=LAYER["diff"][0], datatype=LAYER["diff"][1])
    return gdstk.boolean(poly, diff, "and")


def _well_edges(cell):
    # Outline of the merged n-wells as axis-parallel segments. A merge can join a hole to
    # its outline by a slit walked both ways, so segments that appear twice are dropped.
    wells = cell.get_polygons(layer=LAYER["nwell"][0], datatype=LAYER["nwell"][1])
    count = {}
    for shape in gdstk.boolean(wells, [], "or"):
        points = [(nm(x), nm(y)) for x, y in shape.points]
        for start, end in zip(points, points[1:] + points[:1]):
            if start != end:
                key = tuple(sorted((start, end)))
                count[key] = count.get(key, 0) + 1
    return [segment for segment, seen in count.items() if seen == 1]


def _distance(rectangle, segment):
    (x0, y0, x1, y1), ((sx0, sy0), (sx1, sy1)) = rectangle, segment
    dx = max(0, min(sx0, sx1) - x1, x0 - max(sx0, sx1))
    dy = max(0, min(sy0, sy1) - y1, y0 - max(sy0, sy1))
    return (dx * dx + dy * dy) ** 0.5


def report_matching(cell, groups, minimum=3.0, along=False, spread=1.0):
    """Prints each matched group's member centroids, gate areas and gate-to-n-well-edge distances.

    groups maps a group name to {member: [gdstk.Reference, ...]}. Every gate of a group must
    lie at least minimum um from the edge of any n-well, and every member's nearest gate at the
    same distance, or a ValueError is raised after the report. With along, the members' nearest
    gates must also lie within spread um of each other in their distance to the vertical well
    edges (x) and, separately, to the horizontal ones (y)."""
    edges = _well_edges(cell)
    vertical = [edge for edge in edges if edge[0][0] == edge[1][0]]
    horizontal = [edge for edge in edges if edge[0][1] == edge[1][1]]
    failures = []
    for name, members in groups.items():
        print(f"matching: {name}")
        nearest, across_x, across_y = {}, {}, {}
        for member, references in members.items():
            area = sx = sy = 0.0
            gaps = []
            for reference in references:
                for gate in _gates(reference):
                    (x0, y0), (x1, y1) = gate.bounding_box()
                    size = gate.area()
                    area += size
                    sx += size * (x0 + x1) / 2
                    sy += size * (y0 + y1) / 2
                    rectangle = (nm(x0), nm(y0), nm(x1), nm(y1))
                    gaps.append([min(_distance(rectangle, edge) for edge in group) / 1000
                                 for group in (edges, vertical, horizontal)])
            nearest[member] = min(gap[0] for gap in gaps)
            across_x[member] = min(gap[1] for gap in gaps)
            across_y[member] = min(gap[2] for gap in gaps)
            print(f"  {member:8s} centroid ({sx / area:8.3f}, {sy / area:8.3f}) um, "
                  f"gate area {area:7.1f} um2, nearest n-well edge {nearest[member]:6.3f} um "
                  f"(x {across_x[member]:6.3f}, y {across_y[member]:6.3f})")
        smallest = min(nearest.values())
        print(f"  smallest gate-to-n-well-edge distance {smallest:.3f} um")
        x_spread = max(across_x.values()) - min(across_x.values())
        y_spread = max(across_y.values()) - min(across_y.values())
        print(f"  spread of the nearest gates' well distances: x {x_spread:.3f} um, y {y_spread:.3f} um")
        if smallest < minimum - 1e-6:
            failures.append(f"{name} has a gate {smallest:.3f} um from an n-well edge")
        if max(nearest.values()) - smallest > 0.0025:
            failures.append(f"{name} members sit at unequal n-well distances")
        if along and max(x_spread, y_spread) > spread + 1e-6:
            failures.append(f"{name} members' well distances differ by {x_spread:.3f} um in x "
                            f"and {y_spread:.3f} um in y")
    if failures:
        raise ValueError("; ".join(failures))


def write_leaf(cell, pins, path, generator):
    """Writes a leaf cell and its subcells to a GDS file and reports its size and pins."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library = gdstk.Library(f"generated by {generator}", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("pins: " + ", ".join(f"{name} x = {x:.3f}" for name, (x, _) in sorted(pins.items(), key=lambda item: item[1][0])))
    print(f"wrote {path} ({x1 - x0:.2f} x {y1 - y0:.2f} um, box from {x0:.3f}, {y0:.3f})")
