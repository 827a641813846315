# ============================================================================
# drv_core.py  Driver transistors and reference diodes, drawn
# ============================================================================
import klayout.db as db

# left to right: each reference beside its own amplifier device
ROW = [
    # name   Nx  collector  base  diode strap
    ("xqr1", 1,  None,      None, "left"),
    ("xq1",  4,  "c1",      "b1", None),
    ("xq2",  8,  "c2",      "b2", None),
    ("xqr2", 1,  None,      None, "right"),
]
REFERENCES = {"xqr1": "r1", "xqr2": "r2"}

# nm
RING = 500
CONTACT, CONTACT_PITCH = 160, 340
VIA, VIA_PITCH = 190, 410
STUB = 1000
STRAP = 700

layout = db.Layout()
top = layout.create_cell("drv_core")
ACTIV, CONT, METAL1, VIA1, METAL2 = (layout.layer(*pair) for pair in ((1, 0), (6, 0), (8, 0), (19, 0), (10, 0)))
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25)}


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(db.Box(left, bottom, right, top_edge))


def label(layer, name, point):
    top.shapes(TEXT[layer]).insert(db.Text(name, db.Trans(point)))


def shapes_of(cell, layer):
    return [shape.bbox() for shape in cell.shapes(layer).each()]


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The PCell output is placed unchanged. Neighbours overlap by one ring width,
# so each pair of devices shares one side of the substrate ring.
placed = []
ring_right = None
for name, emitters, collector, base, strap in ROW:
    cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": str(emitters)})
    if cell is None:
        raise RuntimeError("library SG13_dev has no npn13G2: set KLAYOUT_PATH to the kit's klayout folder")
    ring = max(shapes_of(cell, ACTIV), key=lambda shape: shape.area())
    shift = 0 if ring_right is None else ring_right - RING - ring.left
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift, 0)))
    ring_right = ring.right + shift
    placed.append((name, cell, shift, ring.moved(db.Vector(shift, 0)), collector, base, strap))

# ---------------------------------------------------------------------------
# Collector and base stubs
# ---------------------------------------------------------------------------
for name, cell, shift, ring, collector, base, strap in placed:
    bars = sorted(shapes_of(cell, layout.layer(8, 2)), key=lambda shape: shape.bottom)
    base_bar, collector_bar = (bar.moved(db.Vector(shift, 0)) for bar in bars)
    edge = cell.bbox().moved(db.Vector(shift, 0))

    if collector:
        middle = collector_bar.center().x
        box(METAL1, middle - STUB // 2, collector_bar.bottom, middle + STUB // 2, edge.top)
        label(METAL1, collector, db.Point(middle, edge.top - STUB // 2))
        middle = base_bar.center().x
        box(METAL1, middle - STUB // 2, edge.bottom, middle + STUB // 2, base_bar.top)
        label(METAL1, base, db.Point(middle, edge.bottom + STUB // 2))

    # diode strap on the outer side, inside the ring
    if strap:
        outer = min(base_bar.left, collector_bar.left) if strap == "left" else max(base_bar.right, collector_bar.right)
        left, right = (outer - STRAP, outer + 50) if strap == "left" else (outer - 50, outer + STRAP)
        box(METAL1, left, base_bar.bottom, right, collector_bar.top)
        label(METAL1, REFERENCES[name], db.Point((left + right) // 2, 0))

# ---------------------------------------------------------------------------
# Emitters and substrate ties
# ---------------------------------------------------------------------------
emitter_bars = []
for name, cell, shift, *_ in placed:
    emitter_bars += [bar.moved(db.Vector(shift, 0)) for bar in shapes_of(cell, METAL2)]
bottom = min(bar.bottom for bar in emitter_bars)
top_edge = max(bar.top for bar in emitter_bars)
first_ring, last_ring = placed[0][3], placed[-1][3]
box(METAL2, first_ring.left, bottom, last_ring.right, top_edge)
label(METAL2, "vss", db.Point(first_ring.left + RING // 2, (bottom + top_edge) // 2))

# Contacts on every vertical side of the rings tie the substrate to vss
# through the emitter bar, so the substrate node is vss in the extraction.
sides = sorted({ring.left for *_, ring, _, _, _ in placed} | {ring.right - RING for *_, ring, _, _, _ in placed})
for side in sides:
    middle = side + RING // 2
    box(METAL1, side + 80, first_ring.bottom + 80, side + RING - 80, first_ring.top - 80)
    for y in range(first_ring.bottom + 130, first_ring.top - 130 - CONTACT + 1, CONTACT_PITCH):
        box(CONT, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
    for y in range(bottom + 60, top_edge - 60 - VIA + 1, VIA_PITCH):
        box(VIA1, middle - VIA // 2, y, middle + VIA // 2, y + VIA)

layout.write(out)
