# ============================================================================
# vmid.py  Varactor replica, its rppd and the enable logic
# ============================================================================
import klayout.db as db

OUT = globals().get("out", "build/gds/vmid.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "pSD":     (14, 0),
    "Metal2":  (10, 0),
    "Via1":    (19, 0),
    "Metal3":  (30, 0),
    "Via2":    (29, 0),
    "NWell":   (31, 0),
    "Metal4":  (50, 0),
    "Via3":    (49, 0),
}
TEXT = 25
VIA = 0.19

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vmid")


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, TEXT if purpose == TEXT else datatype)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(x0, y0, x1, y1))


def via(name, x, y):
    box(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(name, text, x, y):
    top.shapes(layer(name, TEXT)).insert(db.DText(text, db.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"library SG13_dev has no {name}: set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
unit       = pcell("rfnmos", w="2u", l="0.3u", ng="2", rfmode=1)
strip      = pcell("rppd", w="1u", l="10u")
inverter_n = pcell("nmos", w="1u", l="0.13u", ng="1")
inverter_p = pcell("pmos", w="2u", l="0.13u", ng="1")
clamp      = pcell("nmos", w="1u", l="0.13u", ng="1")

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Ten replica units stand in two rows of seven with a dummy at each row end, as in the
# varactor arrays of pi_core. The four strips of xrx stand beside them between two dummy strips.
PITCH_X     = 2.90                      # units overlap on their guard rings
PITCH_Y     = 3.78
COLUMNS     = 7
ARRAY       = (4.6, 1.5)
STRIPS      = 6
STRIP_PITCH = 2.0
STRIP_Y     = 1.4
INVERTER_X  = 1.2
CLAMP_X     = 3.2
NMOS_Y      = 1.6
PMOS_Y      = 3.6
RAIL        = (0.0, 0.8)                # vss, Metal1 over the tie
VDD_RAIL    = (6.25, 6.95)

x0, y0 = ARRAY
array_right = x0 + (COLUMNS - 1) * PITCH_X + 3.28
strips_x = [array_right + 1.5 + STRIP_PITCH * k for k in range(STRIPS)]
right = strips_x[-1] + 1.6

# ----------------------------------------------------------------------------
# Replica array
# ----------------------------------------------------------------------------
# Each unit's drain bar goes up to the vmid bus on Metal3 (column B), with the gate ring
# tapped on the way; both source bars go down to the src bus (column A).
SOURCE_X, DRAIN_X = 1.34, 1.94
SRC_BUS, VMID_BUS = 0.5, 3.6

for row in range(2):
    uy = y0 + row * PITCH_Y
    for column in range(COLUMNS):
        ux = x0 + column * PITCH_X
        place(unit, ux, uy)
        if column in (0, COLUMNS - 1):
            # dummy: gate ring to the guard ring, source and drain bars to the guard ring
            if column == 0:
                box("Metal1", ux + 0.30, uy + 2.0, ux + 0.76, uy + 2.3)
            else:
                box("Metal1", ux + 2.52, uy + 2.0, ux + 2.98, uy + 2.3)
            box("Metal2", ux + 1.19, uy + 0.03, ux + 1.39, uy + 2.86)
            via("Via1", ux + 1.29, uy + 0.19)
            continue
        a, b = ux + SOURCE_X, ux + DRAIN_X
        box("Metal3", a - 0.1, uy + SRC_BUS - 0.145, a + 0.1, uy + 2.76 + 0.145)
        via("Via2", a, uy + 1.40)
        via("Via2", a, uy + 2.76)
        via("Via3", a, uy + SRC_BUS)
        box("Metal3", b - 0.1, uy + 2.08 - 0.145, b + 0.1, uy + VMID_BUS + 0.145)
        via("Via2", b, uy + 2.08)
        # gate ring's top arm
        via("Via1", b, uy + 3.30)
        box("Metal2", b - 0.4, uy + 3.20, b + 0.4, uy + 3.40)
        via("Via2", b, uy + 3.30)
        via("Via3", b, uy + VMID_BUS)

# guard rings to the vss rail
for ring_x in [x0 + column * PITCH_X for column in range(COLUMNS)] + [x0 + (COLUMNS - 1) * PITCH_X + 2.9]:
    box("Metal1", ring_x + 0.03, RAIL[1] - 0.1, ring_x + 0.35, y0 + 0.35)

# ----------------------------------------------------------------------------
# xrx: four strips in parallel between two dummy strips
# ----------------------------------------------------------------------------
for k, sx in enumerate(strips_x):
    place(strip, sx, STRIP_Y)
    bottom, top_pad = STRIP_Y - 0.28, STRIP_Y + 10.28
    box("Metal1", sx + 0.02, RAIL[1] - 0.1, sx + 0.98, bottom + 0.15)
    if k in (0, STRIPS - 1):
        via("Via1", sx + 0.5, bottom)
        via("Via1", sx + 0.5, top_pad)
        box("Metal2", sx + 0.35, bottom - 0.15, sx + 0.65, top_pad + 0.15)
src_bar = (strips_x[1] + 0.02, STRIP_Y + 10.13, strips_x[-2] + 0.98, STRIP_Y + 10.43)
box("Metal1", *src_bar)

# src: both bus rows to the top bar of the strips on Metal3 between the middle strips
src_x = strips_x[2] + 1.5
src_y = STRIP_Y + 10.28
via("Via1", src_x, src_y)
box("Metal2", src_x - 0.4, src_y - 0.1, src_x + 0.4, src_y + 0.1)
via("Via2", src_x, src_y)
box("Metal3", src_x - 0.1, y0 + SRC_BUS - 0.145, src_x + 0.1, src_y + 0.145)

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------
vmid_x = CLAMP_X + 0.66
for row in range(2):
    uy = y0 + row * PITCH_Y
    box("Metal4", x0 + PITCH_X + SOURCE_X - 0.145, uy + SRC_BUS - 0.1, src_x + 0.145, uy + SRC_BUS + 0.1)
    via("Via3", src_x, uy + SRC_BUS)
    box("Metal4", vmid_x - 0.145, uy + VMID_BUS - 0.1, x0 + (COLUMNS - 2) * PITCH_X + DRAIN_X + 0.145,
        uy + VMID_BUS + 0.1)
    via("Via3", vmid_x, uy + VMID_BUS)

# ----------------------------------------------------------------------------
# Enable inverter and off clamp
# ----------------------------------------------------------------------------
# The inverter's two devices share one poly finger, entered between them from the left.
place(inverter_n, INVERTER_X, NMOS_Y)
place(inverter_p, INVERTER_X, PMOS_Y)
place(clamp, CLAMP_X, NMOS_Y)
finger = INVERTER_X + 0.34
box("GatPoly", finger, NMOS_Y + 1.1, finger + 0.13, PMOS_Y - 0.1)
box("GatPoly", INVERTER_X - 0.5, 2.9, finger + 0.13, 3.3)
contact(INVERTER_X - 0.3, 3.1)
box("Metal1", INVERTER_X - 0.45, 2.94, INVERTER_X - 0.15, 3.26)
via("Via1", INVERTER_X - 0.3, 3.1)
box("Metal2", 0.2, 3.0, INVERTER_X - 0.05, 3.2)

# enb: both drains, on to the clamp's gate
drain = INVERTER_X + 0.66
box("Metal1", drain - 0.08, NMOS_Y + 0.9, drain + 0.08, PMOS_Y + 0.1)
box("Metal1", drain - 0.08, 2.86, CLAMP_X + 0.6, 3.06)
clamp_gate = CLAMP_X + 0.405
box("GatPoly", clamp_gate - 0.15, NMOS_Y + 1.16, clamp_gate + 0.15, NMOS_Y + 1.54)
contact(clamp_gate, NMOS_Y + 1.36)
box("Metal1", clamp_gate - 0.15, NMOS_Y + 1.23, clamp_gate + 0.15, NMOS_Y + 1.49)

# sources to the rails
box("Metal1", INVERTER_X + 0.07, RAIL[1] - 0.1, INVERTER_X + 0.23, NMOS_Y + 0.05)
box("Metal1", CLAMP_X + 0.07, RAIL[1] - 0.1, CLAMP_X + 0.23, NMOS_Y + 0.05)
box("Metal1", INVERTER_X + 0.07, PMOS_Y + 1.95, INVERTER_X + 0.23, VDD_RAIL[0] + 0.1)

# vmid from the clamp's drain up to both vmid buses
via("Via1", vmid_x, NMOS_Y + 0.3)
box("Metal1", vmid_x - 0.105, NMOS_Y + 0.085, vmid_x + 0.105, NMOS_Y + 0.515)
box("Metal2", vmid_x - 0.1, NMOS_Y - 0.06, vmid_x + 0.1, NMOS_Y + 0.66)
via("Via2", vmid_x, NMOS_Y + 0.3)
box("Metal3", vmid_x - 0.1, NMOS_Y + 0.155, vmid_x + 0.1, y0 + PITCH_Y + VMID_BUS + 0.145)

# ----------------------------------------------------------------------------
# Rails, ties and wells
# ----------------------------------------------------------------------------
# The tie stops short of the strips, whose EXTBlock must keep clear of pSD.
box("Metal1", 0.2, RAIL[0], right, RAIL[1])
box("Activ", 0.4, 0.2, array_right, 0.6)
box("pSD", 0.2, 0.0, array_right + 0.2, 0.8)
cx = 0.6
while cx < array_right - 0.2:
    contact(cx, 0.4)
    cx += 0.5

box("NWell", INVERTER_X - 0.9, 3.0, INVERTER_X + 1.4, 7.25)
box("Activ", INVERTER_X - 0.5, 6.35, INVERTER_X + 1.1, 6.85)
box("Metal1", INVERTER_X - 0.6, VDD_RAIL[0], INVERTER_X + 1.2, VDD_RAIL[1])
for cx in (INVERTER_X - 0.3, INVERTER_X + 0.2, INVERTER_X + 0.7):
    contact(cx, 6.6)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
label("Metal2", "en", 0.4, 3.1)
label("Metal4", "vmid", vmid_x, y0 + PITCH_Y + VMID_BUS)
label("Metal1", "vdd", INVERTER_X + 0.3, 6.6)
label("Metal1", "vss", 0.5, 0.4)

layout.write(OUT)
