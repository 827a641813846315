# ============================================================================
# pi_core.py  Pi-load varactors, tap feeds and MIM returns
# ============================================================================
import klayout.db as db

OUT = globals().get("out", "build/gds/pi_core.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "Via1":      19,
    "Via2":      29,
    "Via3":      49,
    "Via4":      66,
}
TEXT = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pi_core")


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(x0, y0, x1, y1))


def label(name, text, x, y):
    top.shapes(layer(name, TEXT)).insert(db.DText(text, db.DTrans(x, y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def cuts(name, x0, y0, x1, y1, pitch=0.58):
    """0.19 um cuts centred on the line from (x0, y0) to (x1, y1)."""
    length = max(x1 - x0, y1 - y0)
    count = int((length - 0.19) / pitch + 1e-6) + 1
    for k in range(count):
        if x1 - x0 >= y1 - y0:
            x, y = x0 + 0.095 + k * pitch, y0
        else:
            x, y = x0, y0 + 0.095 + k * pitch
        box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
unit       = pcell("rfnmos", w="2u", l="0.3u", ng="2", rfmode=1)
feed       = pcell("rppd", w="0.5u", l="3.66u")
tap_return = pcell("cmim", w="18u", l="18u")
series     = pcell("cmim", w="23.4u", l="23.4u")
rf_return  = pcell("cmim", w="40u", l="40u")
# Three cuts wide, because two leave the Metal2 to Metal4 pads of the M1 stack
# under the minimum area of 0.144 um2.
m1_top     = pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1",
                   vn_columns=3, vn_rows=1)
m2_top     = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2)
m4_top     = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2)

# ----------------------------------------------------------------------------
# Floorplan (um; array, MIM and stack origins)
# ----------------------------------------------------------------------------
PITCH_X   = 2.90                        # units overlap on their guard rings
PITCH_Y   = 3.78
COLUMNS   = 9
ARRAY_W   = COLUMNS * PITCH_X + 0.38

ARRAY_Y   = 20.0
STRAP_Y   = ARRAY_Y + PITCH_Y + 0.19    # middle guard ring
RETURN_Y  = ARRAY_Y + 10.1
C1_X      = 6.0
C2_X      = 34.5

TAP1      = (7.0, 0.6)
TAP2      = (40.0, 0.6)
CS        = (66.0, 3.0)
RET1_X    = 0.6
RET2_X    = 42.6

R1_X      = 1.5
R2_X      = 63.8
P_STACK_X = 4.0
Q_STACK_X = 62.0


# ----------------------------------------------------------------------------
# Varactor array
# ----------------------------------------------------------------------------
def varactor(x0, y0):
    """Two rows of units mirrored about a Metal4 strap on the middle ring."""
    for row in range(2):
        for column in range(COLUMNS):
            place(unit, x0 + column * PITCH_X, y0 + row * PITCH_Y)
    top_ring = y0 + 2 * PITCH_Y + 0.19

    # S/D ties on Metal3, strap on Metal4
    for column in range(COLUMNS):
        x = x0 + column * PITCH_X
        box("Metal3", x + 1.235, y0 + 1.255, x + 1.435, y0 + PITCH_Y + 2.905)
        for row in range(2):
            for strip in (1.40, 2.08, 2.76):
                y = y0 + row * PITCH_Y + strip
                box("Via2", x + 1.24, y - 0.095, x + 1.43, y + 0.095)
        for y in (-0.225, 0.225):
            box("Via3", x + 1.24, y0 + PITCH_Y + 0.095 + y,
                x + 1.43, y0 + PITCH_Y + 0.285 + y)
    strap = y0 + PITCH_Y + 0.19
    box("Metal4", x0 + 1.0, strap - 0.5, x0 + ARRAY_W - 1.6, strap + 0.5)

    # vmid mesh
    # Gate rings are tapped at their corners into Metal2 lines over the inner
    # guard rings. A rail along the gate arm would sit 0.29 um from the outer
    # S/D strip and add 0.14 fF of p-vmid coupling a unit.
    for column in range(COLUMNS - 1):
        x = x0 + (column + 1) * PITCH_X
        box("Metal2", x + 0.04, y0 + 0.71, x + 0.34, top_ring + 0.15)
        for arm in (0.86, PITCH_Y + 3.30):
            y = y0 + arm
            box("Via1", x - 0.575, y - 0.095, x - 0.385, y + 0.095)
            box("Via1", x + 0.765, y - 0.095, x + 0.955, y + 0.095)
            box("Metal2", x - 0.63, y - 0.15, x + 1.01, y + 0.15)
    box("Metal2", x0 + 0.6, top_ring - 0.15, x0 + ARRAY_W - 0.6, top_ring + 0.15)

    # Stacks to TopMetal1 are lifted 1 um clear of the units, which saves
    # 0.3 fF of p-vmid coupling an array.
    for column in range(COLUMNS):
        x = x0 + column * PITCH_X + 1.64
        box("Metal2", x - 0.35, top_ring, x + 0.35, top_ring + 1.0)
        place(m2_top, x, top_ring + 1.0)
    box("TopMetal1", x0 + 0.82, top_ring + 0.18,
        x0 + ARRAY_W - 0.82, RETURN_Y + 0.9)

    # vss: bottom ring arm down to the tap returns
    y = y0 + 0.19
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        box(metal, x0 + 0.35, y - 0.1, x0 + ARRAY_W - 0.35, y + 0.1)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        cuts(via, x0 + 0.4, y, x0 + ARRAY_W - 0.4, y)

    # vss: outer side arms up to the RF returns
    for x in (x0 + 0.19, x0 + ARRAY_W - 0.19):
        for metal in ("Metal2", "Metal3", "Metal4"):
            box(metal, x - 0.1, y0 + PITCH_Y + 0.96, x + 0.1, top_ring - 0.6)
        box("Metal5", x - 0.1, y0 + PITCH_Y + 0.96, x + 0.1, RETURN_Y - 0.5)
        for via in ("Via1", "Via2", "Via3", "Via4"):
            cuts(via, x, y0 + PITCH_Y + 1.01, x, top_ring - 0.65)


varactor(C1_X, ARRAY_Y)
varactor(C2_X, ARRAY_Y)

# ----------------------------------------------------------------------------
# MIMs
# ----------------------------------------------------------------------------
place(tap_return, *TAP1)
place(tap_return, *TAP2)
place(series, *CS)
place(rf_return, RET1_X, RETURN_Y)
place(rf_return, RET2_X, RETURN_Y)
box("Metal5", TAP1[0] - 0.6, TAP1[1] + 18.0, TAP1[0] + 18.6, ARRAY_Y + 0.29)
box("Metal5", TAP2[0] - 0.6, TAP2[1] + 18.0, TAP2[0] + 18.6, ARRAY_Y + 0.29)

# vmid to the top edge
box("TopMetal1", RET1_X + 20.0, RETURN_Y + 39.0, RET1_X + 22.0, RETURN_Y + 40.6)

# ----------------------------------------------------------------------------
# p: strap to the hybrid side, feed from t1
# ----------------------------------------------------------------------------
box("Metal4", P_STACK_X - 0.35, STRAP_Y - 0.5, C1_X + 1.5, STRAP_Y + 0.5)
place(m4_top, P_STACK_X, STRAP_Y)
box("TopMetal1", 0.0, STRAP_Y - 0.82, P_STACK_X + 0.82, STRAP_Y + 0.82)

place(feed, R1_X - 0.25, STRAP_Y - 3.94)
place(m1_top, R1_X, STRAP_Y)
place(m1_top, R1_X, STRAP_Y - 4.22)
box("TopMetal1", R1_X - 0.82, TAP1[1] + 17.0, TAP1[0] + 2.0, STRAP_Y - 3.40)
box("TopMetal1", TAP1[0] + 8.0, 0.0, TAP1[0] + 10.0, TAP1[1] + 1.0)

# ----------------------------------------------------------------------------
# q: strap into the top plate of Cs, feed from t2
# ----------------------------------------------------------------------------
box("Metal4", C2_X + ARRAY_W - 2.0, STRAP_Y - 0.5, Q_STACK_X + 0.35, STRAP_Y + 0.5)
place(m4_top, Q_STACK_X, STRAP_Y)
box("TopMetal1", Q_STACK_X - 0.82, STRAP_Y - 0.82, CS[0] + 1.0, STRAP_Y + 0.82)

place(feed, R2_X - 0.25, STRAP_Y - 3.94)
place(m1_top, R2_X, STRAP_Y)
place(m1_top, R2_X, STRAP_Y - 4.22)
box("TopMetal1", TAP2[0] + 16.0, TAP2[1] + 17.0, R2_X + 0.82, STRAP_Y - 3.40)
box("TopMetal1", TAP2[0] + 8.0, 0.0, TAP2[0] + 10.0, TAP2[1] + 1.0)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
label("TopMetal1", "p", 0.5, STRAP_Y)
label("TopMetal1", "q", Q_STACK_X + 2.0, STRAP_Y)
label("Metal5", "l", CS[0] + 23.7, CS[1] + 11.7)
label("TopMetal1", "t1", TAP1[0] + 9.0, 0.5)
label("TopMetal1", "t2", TAP2[0] + 9.0, 0.5)
label("TopMetal1", "vmid", RET1_X + 20.0, RETURN_Y + 40.3)
label("Metal5", "vss", 0.3, RETURN_Y + 20.0)

layout.write(OUT)
