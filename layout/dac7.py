# ============================================================================
# dac7.py  Seven-bit rppd string DAC, drawn
# ============================================================================
import klayout.db as db

OUT = globals().get("out", "build/gds/dac7.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dac7")


def box(name, x0, y0, x1, y1):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(*LAYERS[name])).insert(shape)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, db.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"library SG13_dev has no {name}: set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, rotation, False, x, y)))


def cut(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def gate_pad(x, y):
    """Poly pad, contact, Metal1 and a via to Metal2, centred at (x, y)."""
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut("Cont", x, y, 0.16)
    box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    cut("Via1", x, y, 0.19)


def strip_via(x, y):
    """Via from a 0.16 um source or drain strip to Metal2; the strip widens to hold it."""
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    cut("Via1", x, y, 0.19)


# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Gate row, from its vss rail up to its vdd rail
VSS_RAIL    = (0.0, 1.2)
N_BOTTOM    = 2.2                # every nMOS active starts here
NWELL       = (7.6, 14.7)
P_BOTTOM    = 8.6                # every pMOS active starts here
VDD_RAIL    = (13.2, 14.4)
OUT_Y       = N_BOTTOM + 2.25    # across the middle of the group switches

# Channels: Metal3 tracks, Metal2 stubs
TRACK       = 0.5
A_FIRST     = 15.4               # tap lines, counted upward
B_FIRST     = -0.8               # every other net, counted downward

# Tap row and string
TAP_ROW     = 19.8               # bottom of its substrate strip
SWITCH_Y    = TAP_ROW + 2.2
STRING_Y    = TAP_ROW + 7.8

# Columns
LOGIC_X     = 1.0
LOGIC_PITCH = 1.5
STRING_X    = 176.0              # left end of unit 0
UNIT_PITCH  = 2.6
TAPS        = 128
GROUP       = 8

FINGER      = 0.51               # gate pitch of the kit's MOS
STRIP       = 0.16


# ----------------------------------------------------------------------------
# Logic netlist, as in cells/dac7.spice
# ----------------------------------------------------------------------------
def inverter(name, out, source):
    return [(f"{name}n", "n", 1, out, source, "vss"), (f"{name}p", "p", 2, out, source, "vdd")]


def nand2(name, out, a, b):
    return [(f"{name}n", "n", 2, out, a, f"{name}s"), (f"{name}m", "n", 2, f"{name}s", b, "vss"),
            (f"{name}p", "p", 1, out, a, "vdd"), (f"{name}q", "p", 1, out, b, "vdd")]


def nor2(name, out, a, b, wn, wp):
    return [(f"{name}n", "n", wn, out, a, "vss"), (f"{name}m", "n", wn, out, b, "vss"),
            (f"{name}p", "p", wp, f"{name}s", a, "vdd"), (f"{name}q", "p", wp, out, b, f"{name}s")]


def predecoder(name, low, high):
    gates = []
    for k in range(4):
        first = f"d{low}t" if k & 1 else f"d{low}b"
        second = f"d{high}t" if k & 2 else f"d{high}b"
        gates += nand2(f"{name}{k}", f"{name}{k}b", first, second)
    return gates


def bit_inverters(bits):
    gates = []
    for bit in bits:
        gates += inverter(f"i{bit}", f"d{bit}b", f"d{bit}")
        gates += inverter(f"t{bit}", f"d{bit}t", f"d{bit}b")
    return gates


# left to right: the low bits and tap lines, the high bits and group predecoders, enable, clamp
LOGIC = bit_inverters(range(3)) + predecoder("a", 0, 1)
for k in range(8):
    LOGIC += nor2(f"f{k}", f"f{k}", f"a{k & 3}b", "d2b" if k & 4 else "d2t", 2, 4)
LOGIC += bit_inverters(range(3, 7)) + predecoder("b", 3, 4) + predecoder("c", 5, 6)
LOGIC += inverter("ie", "enb", "en")
LOGIC += [("clamp", "n", 1, "out", "enb", "vss")]

INPUTS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "en"]
TAP_LINES = [f"f{k}" for k in range(8)]

# pads waiting for a track: net -> [(x, y)]; the tap lines run above the gate row, the rest below
channel_a, channel_b = {}, {}


def pin(net, x, y):
    (channel_a if net in TAP_LINES else channel_b).setdefault(net, []).append((x, y))


# ----------------------------------------------------------------------------
# Single-finger MOS
# ----------------------------------------------------------------------------
# The source strip (+0.15), the drain strip (+0.66) and the gate pad (+1.16) each
# own a Metal2 column, so a stub runs from any pad to any track without meeting another.
def single_finger(x, kind, width, drain, gate, source):
    if kind == "n":
        cell = pcell("nmos", w=f"{width}u", l="0.13u", ng="1")
        bottom, top_edge, rail = N_BOTTOM, N_BOTTOM + width, "vss"
        rail_y, gate_y = VSS_RAIL[1] - 0.2, top_edge + 0.40
        finger_end = (top_edge + 0.18, top_edge + 0.55)
    else:
        cell = pcell("pmos", w=f"{width}u", l="0.13u", ng="1")
        bottom, top_edge, rail = P_BOTTOM, P_BOTTOM + width, "vdd"
        rail_y, gate_y = VDD_RAIL[0] + 0.2, bottom - 0.40
        finger_end = (bottom - 0.55, bottom - 0.18)
    place(cell, x, bottom)

    # gate: the finger runs on past the active, then across to its own column
    box("GatPoly", x + 0.34, finger_end[0], x + 0.47, finger_end[1])
    box("GatPoly", x + 0.34, gate_y - 0.15, x + 1.31, gate_y + 0.15)
    gate_pad(x + 1.16, gate_y)
    pin(gate, x + 1.16, gate_y)

    for net, strip in ((source, x + 0.15), (drain, x + 0.66)):
        if net == rail:
            box("Metal1", strip - STRIP / 2, rail_y, strip + STRIP / 2, bottom if kind == "n" else top_edge)
        elif net == "out":
            box("Metal1", strip - STRIP / 2, top_edge, strip + STRIP / 2, OUT_Y)
            strip_via(strip, OUT_Y)
            box("Metal2", strip - 0.15, OUT_Y - 0.25, strip + 0.15, OUT_Y + 0.25)
            cut("Via2", strip, OUT_Y, 0.19)
        else:
            y = top_edge - 0.145 if net in TAP_LINES else bottom + 0.145
            strip_via(strip, y)
            pin(net, strip, y)


# ----------------------------------------------------------------------------
# Multi-finger switches
# ----------------------------------------------------------------------------
# Even strips (sources) join a comb above the active, odd strips (drains) reach
# Metal2 through vias across the middle, and the fingers meet in a poly strap
# below, with the gate contact under the middle of the device.
def switch(x, bottom, fingers, width):
    place(pcell("nmos", w=f"{width}u", l="0.13u", ng=str(fingers)), x, bottom)
    height = width / fingers
    right = x + fingers * FINGER + 0.3
    middle = (x + right) / 2

    for finger in range(fingers):
        left = x + 0.34 + finger * FINGER
        box("GatPoly", left, bottom - 0.55, left + 0.13, bottom - 0.18)
    box("GatPoly", x + 0.34, bottom - 0.55, right - 0.34, bottom - 0.25)
    gate_pad(middle, bottom - 0.40)

    for strip in range(0, fingers + 1, 2):
        left = x + 0.07 + strip * FINGER
        box("Metal1", left, bottom + height, left + STRIP, bottom + height + 0.48)
    box("Metal1", x + 0.07, bottom + height + 0.18, right - 0.07, bottom + height + 0.48)

    drains = [x + 0.15 + strip * FINGER for strip in range(1, fingers + 1, 2)]
    for strip in drains:
        strip_via(strip, bottom + height / 2)
    return {"gate": (middle, bottom - 0.40), "comb": bottom + height + 0.33, "drains": drains, "right": right}


# ----------------------------------------------------------------------------
# String
# ----------------------------------------------------------------------------
# 128 units from vss (tap 0) to top, and one dummy beyond each end. Each unit is
# the kit's rppd turned so that current runs along x; its heads form the tap bars.
unit = pcell("rppd", w="14.78u", l="1u", b="0")


def unit_x(index):
    return STRING_X + index * UNIT_PITCH


def tap_x(k):
    """Middle of the tap bar between unit k - 1 and unit k."""
    return unit_x(k) - 0.37


for index in range(-1, TAPS + 1):
    place(unit, unit_x(index) + 1.43, STRING_Y, 90)
head_bottom, head_top = STRING_Y + 0.02, STRING_Y + 14.76

for k in range(1, TAPS + 1):
    box("Metal1", unit_x(k - 1) + 1.56, head_bottom, unit_x(k) + 0.30, head_top)

# dummies, each shorted onto the end beside it
box("Metal1", unit_x(-1) - 0.6, head_bottom, unit_x(0) + 0.30, head_top)
box("Metal1", unit_x(TAPS - 1) + 1.56, head_bottom, unit_x(TAPS) + 1.86, head_top)
label("Metal1", "top", unit_x(TAPS) + 0.93, (head_bottom + head_top) / 2)

# ----------------------------------------------------------------------------
# Tap switches and group buses
# ----------------------------------------------------------------------------
bus_drops = []
for k in range(TAPS):
    pins = switch(tap_x(k) - (4 * FINGER + 0.3) / 2, SWITCH_Y, 4, 18)
    box("Metal1", tap_x(k) - 0.5, SWITCH_Y + 4.68, tap_x(k) + 0.5, head_bottom + 1.0)
    pin(f"f{k % 8}", *pins["gate"])
    if k % GROUP == 0:
        bus_left = pins["drains"][0]
    if k % GROUP == 3:
        # the bus drops to its group switch between this tap and the next
        bus_drops.append(tap_x(k) + UNIT_PITCH / 2)
    if k % GROUP == GROUP - 1:
        box("Metal2", bus_left - 0.2, SWITCH_Y + 2.1, pins["drains"][-1] + 0.2, SWITCH_Y + 2.4)

# substrate strip under the tap switches, joined to tap 0 at the left
strip_left, strip_right = unit_x(-1) - 0.6, unit_x(TAPS) + 3.0
box("Metal1", strip_left, TAP_ROW, strip_right, TAP_ROW + 1.2)
box("Metal1", strip_left, TAP_ROW, strip_left + 1.0, head_bottom + 1.0)
substrate_tie = pcell("ptap1", w="1u", l="1u")
x = strip_left + 1.4
while x < strip_right - 1.2:
    place(substrate_tie, x, TAP_ROW + 0.1)
    x += 5.2

# ----------------------------------------------------------------------------
# Group switches and their NOR gates
# ----------------------------------------------------------------------------
group_width = 12 * FINGER + 0.3
for j, drop in enumerate(bus_drops):
    pins = switch(drop - group_width / 2, N_BOTTOM, 12, 54)
    box("Metal2", drop - 0.15, pins["comb"] - 0.145, drop + 0.15, SWITCH_Y + 2.4)
    cut("Via1", drop, pins["comb"], 0.19)
    pin(f"g{j}", *pins["gate"])

    drains = pins["drains"]
    box("Metal2", drains[0] - 0.15, OUT_Y - 0.15, drains[-1] + 0.15, OUT_Y + 0.15)
    for strip in drains:
        cut("Via2", strip, OUT_Y, 0.19)
    out_right = drains[-1] + 0.3

    x = pins["right"] + 0.8
    for _, kind, width, drain, gate, source in nor2(f"g{j}", f"g{j}", f"b{j & 3}b", f"c{j >> 2}b", 1, 2):
        single_finger(x, kind, width, drain, gate, source)
        x += LOGIC_PITCH

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
x = LOGIC_X
for name, kind, width, drain, gate, source in LOGIC:
    single_finger(x, kind, width, drain, gate, source)
    if name == "clamp":
        out_left = x + 0.5
    x += LOGIC_PITCH

box("Metal3", out_left, OUT_Y - 0.15, out_right, OUT_Y + 0.15)
label("Metal3", "out", out_right - 0.3, OUT_Y)

# ----------------------------------------------------------------------------
# Rails, well and ties
# ----------------------------------------------------------------------------
row_left, row_right = 0.0, strip_right
box("Metal1", row_left, VSS_RAIL[0], row_right, VSS_RAIL[1])
box("Metal1", row_left, VDD_RAIL[0], row_right, VDD_RAIL[1])
box("NWell", row_left, NWELL[0], row_right, NWELL[1])
label("Metal1", "vss", row_left + 0.5, sum(VSS_RAIL) / 2)
label("Metal1", "vdd", row_left + 0.5, sum(VDD_RAIL) / 2)

# The deck grows a buried layer 1 um inside every wide well. Well ties stay 2 um
# clear of the row's ends, where their own buried layer would meet it in a sliver.
well_tie = pcell("ntap1", w="1u", l="1u")
x = row_left + 2.4
while x < row_right - 3.0:
    place(substrate_tie, x, VSS_RAIL[0] + 0.1)
    place(well_tie, x, VDD_RAIL[0] + 0.1)
    x += 5.0

# tap row strip to the vss rail, at both ends of the array
for x in (strip_left + 0.5, strip_right - 0.5):
    box("Metal2", x - 0.15, sum(VSS_RAIL) / 2 - 0.15, x + 0.15, TAP_ROW + 0.75)
    cut("Via1", x, sum(VSS_RAIL) / 2, 0.19)
    cut("Via1", x, TAP_ROW + 0.6, 0.19)


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------
# Every net takes one Metal3 track, shared along x by nets that do not overlap
# (left-edge order), and each pad drops a Metal2 stub onto its net's track.
# Inputs start at the left edge of the cell.
def route(pads, first, step, inputs=()):
    spans = []
    for net, points in pads.items():
        xs = [px for px, _ in points] + ([0.0] if net in inputs else [])
        spans.append((min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.8), net))

    ends, tracks = [], {}
    for left, right, net in sorted(spans):
        free = [track for track, end in enumerate(ends) if left > end + 0.3]
        track = free[0] if free else len(ends)
        if not free:
            ends.append(None)
        ends[track] = right
        tracks[net] = (first + step * track, left, right)

    for net, (y, left, right) in tracks.items():
        box("Metal3", left, y - 0.1, right, y + 0.1)
        for px, py in pads[net]:
            reach = -0.145 if py > y else 0.145
            box("Metal2", px - 0.1, py - reach, px + 0.1, y + reach)
            cut("Via2", px, y, 0.19)
        if net in inputs:
            label("Metal3", net, left + 0.3, y)


for net in INPUTS:
    channel_b.setdefault(net, [])
route(channel_a, A_FIRST, TRACK)
route(channel_b, B_FIRST, -TRACK, INPUTS)

layout.write(OUT)
