# ============================================================================
# bias.py  Constant-gm bias, drawn in matched rows
# ============================================================================
import os

import klayout.db as db

OUT = globals().get("out", "build/gds/bias.gds")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Metal3":    (30, 0),
    "Via2":      (29, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Via3":      (49, 0),
    "Metal5":    (67, 0),
    "Via4":      (66, 0),
    "TopMetal1": (126, 0),
}
TEXT = 25

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
VIA         = 0.19
CONT        = 0.16
PITCH       = 0.5                        # M2 tracks
COLUMN      = 0.42                       # M3 risers and M4 lanes
UNIT_GAP    = 0.4                        # Activ to Activ inside an array
GROUP_GAP   = 1.6                        # between arrays and single devices
ROW_SPACE   = 2.3                        # Activ top of a row to Activ bottom of the next
SPINE       = 2.0
EDGE        = 2.6                        # cell edge to the first device
NPN_TOP     = 5.0                        # row height that clears the npn13G2's pSD

# row template, from the Activ bottom of the row
RAIL        = (-1.25, -0.45)             # Metal1 and Metal2 rail
TIE         = (-1.05, -0.65)             # tie Activ under the rail
TIE_IMPLANT = (-1.25, -0.45)             # 0.2 around the tie, which the npn13G2 ring joins
STRAP_DROP  = -0.5                       # source strips reach down into the rail
BAR         = (0.18, 0.54)               # gate bar, above the Activ top
GATE_STRAP  = (0.23, 0.49)
GATE_Y      = 0.36
TRACK0      = 0.05
TRACK_TOP   = 0.2                        # a track lies this far under the Activ top

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, TEXT if purpose == TEXT else datatype)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def label(name, text, x, y):
    top.shapes(layer(name, TEXT)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def shapes(cell, name, trans=db.DTrans()):
    found = {(b.left, b.bottom, b.right, b.top) for b in
             (s.dbbox().transformed(trans) for s in cell.shapes(layer(name)).each() if not s.is_text())}
    return sorted((db.DBox(*edges) for edges in found), key=lambda b: (b.left, b.bottom))


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"library SG13_dev has no {name}: set KLAYOUT_PATH to the kit's klayout folder")
        _pcells[key] = cell
    return _pcells[key]


def overlap(a0, a1, b0, b1, margin=0.0):
    return a0 < b1 + margin and b0 < a1 + margin


# ----------------------------------------------------------------------------
# Netlist, one entry a unit PCell
# ----------------------------------------------------------------------------
# kind, width a unit, length, fingers a unit, then drain, gate and source nets, and the
# schematic device or None for a dummy (every terminal on the rail)
def units(kind, width, length, fingers, drain, gate, source, names):
    return [(kind, width, length, fingers, drain, gate, source, name) for name in names]


def dummy(kind, width, length, fingers):
    rail = "vdd" if kind == "pmos" else "vss"
    return (kind, width, length, fingers, rail, rail, rail, None)


def pattern(order, table):
    """Units in the order of a string of letters, each letter a device of the table."""
    return [unit for letter in order for unit in table[letter]]


# tuning copies of the core, interdigitated: it1, it2 and iv, five units of 8 um each
TUNING = pattern("D" + "ABC" * 5 + "D", {
    "A": units("pmos", "8u", "1u", 2, "it1", "pg", "vdd", ["xmpt1"]),
    "B": units("pmos", "8u", "1u", 2, "it2", "pg", "vdd", ["xmpt2"]),
    "C": units("pmos", "8u", "1u", 2, "iv", "pg", "vdd", ["xmpv"]),
    "D": [dummy("pmos", "8u", "1u", 2)]})

# core mirror in common centroid: xmp1 against the pg diodes, the sink copy in the middle
CORE_MIRROR = pattern("DBACKKCABD", {
    "A": units("pmos", "4u", "1u", 1, "n1", "pg", "vdd", ["xmp1"]),
    "B": units("pmos", "4u", "1u", 1, "pg", "pg", "vdd", ["xmp2"]),
    "C": units("pmos", "4u", "1u", 1, "pg", "pg", "vdd", ["xmp3"]),
    "K": units("pmos", "4u", "1u", 1, "nk", "pg", "vdd", ["xmpk"]),
    "D": [dummy("pmos", "4u", "1u", 1)]})

# VBE/R loop mirror in common centroid
LOOP_MIRROR = pattern("DABCBAD", {
    "A": units("pmos", "4u", "1u", 1, "pc", "pc", "vdd", ["xmpc0"]),
    "B": units("pmos", "4u", "1u", 1, "x", "pc", "vdd", ["xmpc1"]),
    "C": units("pmos", "4u", "1u", 1, "no", "pc", "vdd", ["xmpc2"]),
    "D": [dummy("pmos", "4u", "1u", 1)]})

# i1 output, 28 units of 10 um in two rows
OUTPUT_I1 = [dummy("pmos", "10u", "1u", 2)] + units("pmos", "10u", "1u", 2, "i1", "pg", "vdd", ["xmpo1"] * 14) \
    + [dummy("pmos", "10u", "1u", 2)]

# VBE/R copies: i2 with the two string shares near the middle
OUTPUT_PO = pattern("D" + "O" * 8 + "AB" + "O" * 8 + "D", {
    "O": units("pmos", "10u", "0.5u", 2, "i2", "po", "vdd", ["xmpo2"]),
    "A": units("pmos", "10u", "0.5u", 2, "it1", "po", "vdd", ["xmqt1"]),
    "B": units("pmos", "10u", "0.5u", 2, "it2", "po", "vdd", ["xmqt2"]),
    "D": [dummy("pmos", "10u", "0.5u", 2)]})

# PMOS singles, those of the VBE/R loop apart
LOOP_SINGLES = [
    units("pmos", "1u", "0.13u", 1, "pc", "en", "vdd", ["xmpdc"]),
    units("pmos", "1u", "0.13u", 1, "y", "en", "vdd", ["xmpdy"]),
    units("pmos", "2u", "1u", 1, "y", "pg", "vdd", ["xmpy"]),
]
PMOS_SINGLES = [
    units("pmos", "12.5u", "0.5u", 3, "iv", "po", "vdd", ["xmqv"]),
    units("pmos", "2u", "0.5u", 1, "po", "po", "vdd", ["xmpo"]),
    units("pmos", "1u", "0.13u", 1, "po", "en", "vdd", ["xmpdo"]),
    units("pmos", "2u", "1u", 1, "vb", "pg", "vdd", ["xmpb"]),
    units("pmos", "1u", "0.13u", 1, "pg", "en", "vdd", ["xmpdg"]),
    units("pmos", "1u", "0.13u", 1, "enb", "en", "vdd", ["xmpi"]),
    units("pmos", "0.15u", "10u", 1, "st", "enb", "vdd", ["xmps"]),
]

# beta-multiplier pair in common centroid: xmn1 in the middle of xmn2
CORE_PAIR = pattern("D" + "B" * 8 + "AA" + "B" * 8 + "D", {
    "A": units("nmos", "10u", "0.5u", 2, "n1", "n1", "vss", ["xmn1"]),
    "B": units("nmos", "10u", "0.5u", 2, "d2", "n1", "s2", ["xmn2"]),
    "D": [dummy("nmos", "10u", "0.5u", 2)]})

CASCODE = [dummy("nmos", "10u", "0.5u", 2)] + units("nmos", "10u", "0.5u", 2, "pg", "vb", "d2", ["xmnc2"] * 4) \
    + [dummy("nmos", "10u", "0.5u", 2)]

# stage 2 sink, the reference in the middle
SINK = pattern("DSSSKSSSD", {
    "S": units("nmos", "8u", "0.5u", 2, "i2", "nk", "vss", ["xmnks"]),
    "K": units("nmos", "8u", "0.5u", 2, "nk", "nk", "vss", ["xmnk"]),
    "D": [dummy("nmos", "8u", "0.5u", 2)]})

# VBE/R copy pair in common centroid, 1 um units
COPY_PAIR = pattern("DABBAD", {
    "A": units("nmos", "1u", "2u", 1, "no", "no", "vss", ["xmno1"]),
    "B": units("nmos", "1u", "2u", 1, "po", "no", "vss", ["xmno2"]),
    "D": [dummy("nmos", "1u", "2u", 1)]})

NMOS_SINGLES = [
    units("nmos", "0.5u", "0.13u", 1, "enb", "en", "vss", ["xmni"]),
    units("nmos", "2u", "0.13u", 1, "i1", "enb", "vss", ["xmcl1"]),
    units("nmos", "2u", "0.13u", 1, "i2", "enb", "vss", ["xmcl2"]),
    units("nmos", "0.5u", "0.13u", 1, "n1", "enb", "vss", ["xmndn"]),
    units("nmos", "5u", "0.5u", 1, "st", "n1", "vss", ["xmns"]),
    units("nmos", "0.5u", "0.13u", 1, "st", "enb", "vss", ["xmnsd"]),
    units("nmos", "1u", "0.5u", 1, "pg", "st", "vss", ["xmst"]),
    units("nmos", "1u", "4u", 1, "vb", "vb", "vss", ["xmnb"]),
    units("nmos", "0.5u", "0.13u", 1, "no", "enb", "vss", ["xmndo"]),
]
LOOP_NMOS = [
    units("nmos", "2u", "2u", 1, "pc", "y", "sn", ["xmnc"]),
    units("nmos", "2u", "0.13u", 1, "se", "en", "vss", ["xmnce"]),
]

# rows from the bottom; each holds groups, a group is an array with one gate strap or a single
# device. NPN stands for xqb, whose substrate ring sits on the row's tie. The VBE/R loop sits at
# the bottom right beside the x end of xrc, because its base node x sets the loop's second pole.
NPN = "npn"
ROWS = [
    ("pmos", LOOP_SINGLES + [LOOP_MIRROR], "right"),
    ("nmos", NMOS_SINGLES + [COPY_PAIR] + LOOP_NMOS + [NPN], "right"),
    ("nmos", [CASCODE, SINK], "left"),
    ("nmos", [CORE_PAIR], "left"),
    ("pmos", PMOS_SINGLES, "left"),
    ("pmos", [OUTPUT_PO], "left"),
    ("pmos", [OUTPUT_I1], "left"),
    ("pmos", [OUTPUT_I1], "left"),
    ("pmos", [CORE_MIRROR], "left"),
    ("pmos", [TUNING], "left"),
]

# resistors, upright beside the vss spine: name, bottom and top node, width, length
RESISTOR_COLUMNS = [
    [("xrc", "x", "vss", "0.5u", "66u")],
    [("xrz", "y", "yc", "0.5u", "16u"), ("xrs", "vss", "s2", "2u", "7.5u")],
    [("xre", "eb", "vss", "0.5u", "8u"), ("xrn", "se", "sn", "0.5u", "20u")],
]
PORTS = ["en", "i1", "i2", "it1", "it2", "iv"]


# ----------------------------------------------------------------------------
# Routing points
# ----------------------------------------------------------------------------
# Every net leaves its devices on Metal2 straps or Metal1 pads. A Metal3 riser climbs from
# each to the net's Metal4 lane. Risers hold columns and lanes hold tracks of their own.
points = []          # net, x0, x1, y, kind ("m2" strap, "m1" pad), fixed x or None
lane_blocks = []     # Metal4 kept clear: x0, y0, x1, y1
riser_blocks = []    # Metal3 kept clear: x0, y0, x1, y1


def point(net, x0, x1, y, kind, fixed=None):
    points.append((net, x0, x1, y, kind, fixed))


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------
class Unit:
    def __init__(self, spec, x, y0):
        self.kind, width, length, fingers, self.drain, self.gate, self.source, self.name = spec
        self.cell = pcell(self.kind, w=width, l=length, ng=str(fingers))
        self.y0 = y0
        place(self.cell, x, y0)
        trans = db.DTrans(x, y0)
        self.activ = db.DBox()
        for part in shapes(self.cell, "Activ", trans):
            self.activ += part
        self.top = self.activ.top - y0
        self.strips = [s for s in shapes(self.cell, "Metal1", trans) if s.height() > 0.2]
        self.strips = sorted({round(s.center().x, 3): s for s in self.strips}.values(), key=lambda s: s.left)
        self.fingers = sorted({round(g.left, 3): g for g in shapes(self.cell, "GatPoly", trans)}.values(),
                              key=lambda g: g.left)
        self.rail = "vdd" if self.kind == "pmos" else "vss"

    @property
    def right(self):
        return self.activ.right

    def net_of(self, index):
        if self.name is None:
            return self.rail
        return self.source if index % 2 == 0 else self.drain

    def bar(self):
        left, right = self.fingers[0].left, self.fingers[-1].right
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        return left, right


def draw_unit_gate(unit):
    """Gate bar with its contacts; the caller joins the Metal1 over them."""
    y = unit.y0 + unit.top
    left, right = unit.bar()
    box("GatPoly", left, y + BAR[0], right, y + BAR[1])
    for finger in unit.fingers:
        if finger.top < y + BAR[0] + 0.02:
            box("GatPoly", finger.left, finger.top - 0.02, finger.right, y + BAR[0] + 0.02)
    count = max(1, int((right - left - 0.3) / 0.6) + 1)
    span = (count - 1) * 0.6
    start = (left + right) / 2 - span / 2
    for k in range(count):
        square("Cont", start + 0.6 * k, y + GATE_Y, CONT / 2)
    return left, right


def draw_npn(x, y0):
    """xqb from the kit's cells, its substrate ring on the row's tie; returns its right edge."""
    kit = db.Layout()
    kit.read(KIT_CELLS)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    cx, cy = x + 3.35, y0 + TIE[0] + 3.13
    place(npn, cx, cy)
    # collector and base bars, emitter plate
    point("y", cx - 0.9, cx + 0.9, cy + 1.13, "m1")
    point("x", cx - 0.9, cx + 0.9, cy - 1.14, "m1")
    point("eb", cx - 0.9, cx + 0.9, cy - 0.3, "m2")
    return x + 6.7


def draw_row(groups, kind, x_start, y0):
    """One row of groups from x_start; returns the right end and the Activ top."""
    x = x_start
    placed_groups = []
    tallest = 0.0
    for group in groups:
        if group == NPN:
            x = draw_npn(x, y0) + GROUP_GAP
            tallest = max(tallest, NPN_TOP)
            continue
        placed = []
        for spec in group:
            unit = Unit(spec, x, y0)
            placed.append(unit)
            x = unit.right + UNIT_GAP
        placed_groups.append(placed)
        x += GROUP_GAP - UNIT_GAP
    row_end = x - GROUP_GAP
    row_units = [unit for group in placed_groups for unit in group]
    tallest = max([tallest] + [unit.top for unit in row_units])

    # strips to the rail, track pads to the straps
    straps = {}
    for number, group in enumerate(placed_groups):
        for unit in group:
            for index, strip in enumerate(unit.strips):
                net = unit.net_of(index)
                if net == unit.rail:
                    box("Metal1", strip.left, y0 + STRAP_DROP, strip.right, strip.bottom + 0.05)
                else:
                    straps.setdefault((number, net), []).append(strip)
    tracks = assign_tracks(straps, row_units, y0)
    for key, strips in straps.items():
        net, y = key[1], tracks[key]
        left, right = strap_span(strips)
        box("Metal2", left, y - 0.1, right, y + 0.1)
        for strip in strips:
            cx = strip.center().x
            box("Metal1", cx - 0.105, y - 0.215, cx + 0.105, y + 0.215)
            box("Metal1", strip.left, min(strip.bottom, y - 0.215), strip.right, max(strip.top, y + 0.215))
            square("Via1", cx, y, VIA / 2)
        point(net, left, right, y, "m2")

    # gates: one strap a group over its active units, dummies tied to the rail
    for group in placed_groups:
        spans = []
        for unit in group:
            left, right = draw_unit_gate(unit)
            y = unit.y0 + unit.top
            if unit.name is None:
                strip = unit.strips[0] if unit is group[0] else unit.strips[-1]
                box("Metal1", min(strip.left, left), y + GATE_STRAP[0], max(strip.right, right), y + GATE_STRAP[1])
                box("Metal1", strip.left, strip.top - 0.05, strip.right, y + GATE_STRAP[1])
            else:
                spans.append((left, right, unit))
        if spans:
            unit = spans[0][2]
            y = unit.y0 + unit.top
            left = min(span[0] for span in spans)
            right = max(span[1] for span in spans)
            if right - left < 1.4:
                middle = (left + right) / 2
                left, right = middle - 0.7, middle + 0.7
            box("Metal1", left, y + GATE_STRAP[0], right, y + GATE_STRAP[1])
            point(unit.gate, left, right, y + GATE_Y, "m1")

    # Tie under the rail. A PMOS row gets one pSD over all its units, because the gaps that the
    # units' own pSD leave between them are narrower than pSD.b allows.
    box("Activ", x_start, y0 + TIE[0], row_end, y0 + TIE[1])
    if kind == "nmos":
        box("pSD", x_start - 0.2, y0 + TIE_IMPLANT[0], row_end + 0.2, y0 + TIE_IMPLANT[1])
    else:
        box("pSD", x_start - 0.18, y0 - 0.3, row_end + 0.18, y0 + tallest + 0.3)
    cx = x_start + 0.25
    while cx < row_end - 0.2:
        square("Cont", cx, y0 + (TIE[0] + TIE[1]) / 2, CONT / 2)
        cx += 0.5
    rails.append((kind, x_start, row_end, y0))
    return row_end, tallest


def strap_span(strips):
    """From the first to the last strip, and at least 1.6 um, so that a riser finds a column."""
    left = min(strip.center().x for strip in strips) - 0.15
    right = max(strip.center().x for strip in strips) + 0.15
    if right - left < 1.6:
        middle = (left + right) / 2
        left, right = middle - 0.8, middle + 0.8
    return left, right


def assign_tracks(straps, row_units, y0):
    """Lowest free track for each strap, longest first; a strap may pass over a unit only below its top."""
    spans = {key: strap_span(strips) for key, strips in straps.items()}
    used = {}
    tracks = {}
    for key in sorted(spans, key=lambda k: spans[k][0] - spans[k][1]):
        x0, x1 = spans[key]
        under = [unit for unit in row_units if overlap(unit.activ.left, unit.activ.right, x0, x1)]
        k = 0
        while True:
            y = TRACK0 + PITCH * k
            if k > 0 and any(y > unit.top - TRACK_TOP for unit in under):
                raise RuntimeError(f"no track left for {key[1]} in the row at {y0:.2f}")
            if not any(overlap(a, b, x0, x1, 0.3) for a, b in used.get(k, [])):
                break
            k += 1
        used.setdefault(k, []).append((x0, x1))
        tracks[key] = y0 + y
    return tracks


# ----------------------------------------------------------------------------
# Floorplan: NMOS rows at the bottom, PMOS rows above, resistors right of the vss spine
# ----------------------------------------------------------------------------
def row_width(groups):
    width = 0.0
    for group in groups:
        if group == NPN:
            width += 6.7 + GROUP_GAP
            continue
        for kind, w, l, fingers, *_ in group:
            width += pcell(kind, w=w, l=l, ng=str(fingers)).dbbox_per_layer(layer("Activ")).width() + UNIT_GAP
        width += GROUP_GAP - UNIT_GAP
    return width - GROUP_GAP


ROWS_RIGHT = EDGE + max(row_width(groups) for _, groups, _ in ROWS)
rails = []
y = 1.7
wells = []
for index, (kind, groups, align) in enumerate(ROWS):
    x_start = EDGE if align == "left" else snap(ROWS_RIGHT - row_width(groups))
    end, tallest = draw_row(groups, kind, x_start, y)
    if kind == "pmos":
        if wells and wells[-1][3] == index - 1:
            wells[-1][1:] = [max(wells[-1][1], end), y + tallest, index]
        else:
            wells.append([y, end, y + tallest, index])
    y += tallest + ROW_SPACE
ROWS_TOP = y - ROW_SPACE
VSS_SPINE = (ROWS_RIGHT + 1.0, ROWS_RIGHT + 1.0 + SPINE)

# one NWell over each run of PMOS rows
for bottom, right, top_edge, _ in wells:
    left = min(x for kind, x, _, y0 in rails if kind == "pmos" and bottom <= y0 <= top_edge)
    box("NWell", left - 0.6, bottom + TIE[0] - 0.31, right + 0.6, top_edge + 0.4)

# rails, vdd to the left spine and vss to the right one
for kind, x_start, row_end, y0 in rails:
    left, right = (0.0, row_end) if kind == "pmos" else (x_start, VSS_SPINE[1])
    box("Metal1", left, y0 + RAIL[0], right, y0 + RAIL[1])
    box("Metal2", left, y0 + RAIL[0], right, y0 + RAIL[1])
    vx = x_start + 0.5
    while vx < row_end - 0.3:
        square("Via1", vx, y0 + (RAIL[0] + RAIL[1]) / 2, VIA / 2)
        vx += 0.5


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
def yc_stack(x, y):
    """xrz's far end up to TopMetal1, where the top plate of xcy lands."""
    place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2), x, y)
    lane_blocks.append((x - 0.9, y - 0.9, x + 0.9, y + 0.9))
    riser_blocks.append((x - 0.9, y - 0.9, x + 0.9, y + 0.9))
    return x, y


column_x = VSS_SPINE[1] + 1.2
resistors_top = 0.0
# Each column starts 2 um above the last, so the vss ends of the outer ones pass the inner
# ones beside their bodies rather than their ends.
for number, column in enumerate(RESISTOR_COLUMNS):
    y = 1.0 + 2.0 * number
    widest = 0.0
    for _, bottom, top_net, width, length in column:
        cell = pcell("rppd", w=width, l=length)
        extent = cell.dbbox()
        dx, dy = column_x - extent.left, y - extent.bottom
        place(cell, dx, dy)
        pads = sorted(shapes(cell, "Metal1", db.DTrans(snap(dx), snap(dy))), key=lambda b: b.bottom)
        for pad, net in zip(pads, (bottom, top_net)):
            c = pad.center()
            if net == "yc":
                stack_x, stack_y = yc_stack(c.x, c.y)
            elif net == "vss":
                box("Metal2", VSS_SPINE[0] + 0.5, c.y - 0.15, pad.right, c.y + 0.15)
                vx = pad.left + 0.15
                while vx < pad.right - 0.14:
                    square("Via1", vx, c.y, VIA / 2)
                    vx += 0.45
            else:
                point(net, c.x, c.x, c.y, "m1", fixed=c.x)
        widest = max(widest, extent.width())
        y = dy + extent.top + 1.2
    resistors_top = max(resistors_top, y)
    column_x += widest + 1.2
WIDTH = column_x + 0.4
HEIGHT = max(ROWS_TOP + 1.6, resistors_top + 0.4)


# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
def spine(x0, x1):
    box("Metal2", x0, 0.0, x1, HEIGHT)
    box("Metal3", x0, 0.0, x1, HEIGHT)
    riser_blocks.append((x0 - 0.3, 0.0, x1 + 0.3, HEIGHT))
    vy = 0.4
    while vy < HEIGHT - 0.3:
        square("Via2", (x0 + x1) / 2 - 0.3, vy, VIA / 2)
        square("Via2", (x0 + x1) / 2 + 0.3, vy, VIA / 2)
        vy += 0.6


spine(0.0, SPINE)
spine(*VSS_SPINE)


# ----------------------------------------------------------------------------
# MIM: xcy over the rows at the right, bottom plate to the vss spine
# ----------------------------------------------------------------------------
mx, my = ROWS_RIGHT - 14.6, stack_y - 10.0
place(pcell("cmim", w="14u", l="14u"), mx, my)
TAB = (my + 1.0, my + 4.0)
box("Metal5", mx + 14.0, TAB[0], VSS_SPINE[1] - 0.2, TAB[1])
box("Metal4", VSS_SPINE[0] + 0.2, TAB[0], VSS_SPINE[1] - 0.2, TAB[1])
lane_blocks.append((VSS_SPINE[0], TAB[0], VSS_SPINE[1], TAB[1]))
for k in range(4):
    for side in (-0.3, 0.3):
        square("Via4", (VSS_SPINE[0] + VSS_SPINE[1]) / 2 + side, TAB[0] + 0.4 + 0.7 * k, VIA / 2)
        square("Via3", (VSS_SPINE[0] + VSS_SPINE[1]) / 2 + side, TAB[0] + 0.4 + 0.7 * k, VIA / 2)
box("TopMetal1", mx + 10.0, stack_y - 0.82, stack_x + 0.82, stack_y + 0.82)


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------
def column_choices(x0, x1, fixed):
    """Columns for a point, nearest its middle first; a fixed pad may reach two columns aside on Metal2."""
    if fixed is not None:
        return [fixed + offset for offset in (0.0, -0.42, 0.42, -0.84, 0.84)]
    first = int((x0 + 0.2) / COLUMN + 0.999)
    last = int((x1 - 0.2) / COLUMN)
    middle = (x0 + x1) / 2
    choices = [k * COLUMN for k in range(first, last + 1)]
    return sorted(choices, key=lambda c: abs(c - middle))


def plan_risers(order, lane_of):
    """A column for each point in turn; returns the plan and the first point left without one."""
    columns = []
    pads = []
    plan = []
    for entry in order:
        net, x0, x1, y_point, kind, fixed = entry
        lane = lane_of[net]
        low, high = min(y_point, lane) - 0.3, max(y_point, lane) + 0.3
        for x in column_choices(x0, x1, fixed):
            if any(abs(x - cx) < COLUMN - 0.01 and overlap(low, high, c0, c1) for cx, c0, c1 in columns):
                continue
            if any(b[0] - 0.25 < x < b[2] + 0.25 and overlap(low, high, b[1], b[3]) for b in riser_blocks):
                continue
            left, right = (min(x, fixed), max(x, fixed)) if fixed is not None else (x, x)
            if kind == "m1" and any(abs(y_point - py) < 0.45 and overlap(left - 0.4, right + 0.4, a, b, 0.21)
                                    for a, b, py in pads):
                continue
            break
        else:
            return plan, entry
        columns.append((x, low, high))
        if kind == "m1":
            pads.append((left - 0.4, right + 0.4, y_point))
        plan.append((entry, x))
    return plan, None


def route():
    nets = {}
    for entry in points:
        nets.setdefault(entry[0], []).append(entry)

    # lanes, widest nets first, as near to the median of their points as a free track allows
    lanes = []
    lane_of = {}
    for net in sorted(nets, key=lambda n: -(max(p[2] for p in nets[n]) - min(p[1] for p in nets[n]))):
        found = nets[net]
        x0 = min(p[1] for p in found) - 0.3
        x1 = max(p[2] for p in found) + 0.3
        if net in PORTS:
            x0 = 0.0
        ys = sorted(p[3] for p in found)
        target = ys[len(ys) // 2]
        candidates = sorted((COLUMN * k + 0.25 for k in range(int(HEIGHT / COLUMN))), key=lambda c: abs(c - target))
        for lane in candidates:
            if lane < 0.5 or lane > HEIGHT - 0.5:
                continue
            if any(abs(lane - p[3]) < 0.6 for p in found):
                continue
            if any(abs(lane - other) < COLUMN - 0.01 and overlap(x0, x1, a, b, 0.3) for other, a, b in lanes):
                continue
            if any(overlap(x0, x1, b[0], b[2]) and b[1] - 0.3 < lane < b[3] + 0.3 for b in lane_blocks):
                continue
            break
        else:
            raise RuntimeError(f"no lane for {net}")
        lanes.append((lane, x0, x1))
        lane_of[net] = lane

    # risers: narrow points first, then the longest; a point that finds no column goes to the
    # front and the plan starts again
    order = sorted(points, key=lambda p: (len(column_choices(p[1], p[2], p[5])), -abs(p[3] - lane_of[p[0]])))
    for attempt in range(400):
        plan, failed = plan_risers(order, lane_of)
        if failed is None:
            break
        order.remove(failed)
        order.insert(0, failed)
    else:
        net, x0, x1, y_point, _, _ = failed
        raise RuntimeError(f"no column for {net} at y {y_point:.2f} between x {x0:.2f} and {x1:.2f}")

    risers = {}
    for (net, x0, x1, y_point, kind, fixed), x in plan:
        lane = lane_of[net]
        risers.setdefault(net, []).append(x)
        if kind == "m1":
            via = fixed if fixed is not None else x
            square("Via1", via, y_point, VIA / 2)
            box("Metal2", min(x, via) - 0.4, y_point - 0.1, max(x, via) + 0.4, y_point + 0.1)
        square("Via2", x, y_point, VIA / 2)
        box("Metal3", x - 0.1, min(y_point, lane) - 0.145, x + 0.1, max(y_point, lane) + 0.145)
        square("Via3", x, lane, VIA / 2)

    for net, xs in risers.items():
        lane = lane_of[net]
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if net in PORTS:
            left = 0.0
        if right - left < 0.8:
            right = left + 0.8
        box("Metal4", left, lane - 0.1, right, lane + 0.1)
        if net in PORTS:
            label("Metal4", net, 0.3, lane)


route()
label("Metal3", "vdd", SPINE / 2, HEIGHT / 2)
label("Metal3", "vss", (VSS_SPINE[0] + VSS_SPINE[1]) / 2, HEIGHT / 2)

layout.write(OUT)
