# ------------------------------------------------------------------------------
# column.py    bit column of sram16x16, drawn with the kit's PCells
# ------------------------------------------------------------------------------

import os
import sys

PCELL_PATH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PCELL_PATH, os.path.join(PCELL_PATH, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUTPUT = os.path.join(ROOT, "build/gds/column.gds")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "nwell":   (31, 0),
}
PINS = {"metal2": (10, 2), "metal3": (30, 2)}

CONT      = 0.16
VIA       = 0.19
M2_WIDTH  = 0.20
NARROW    = (0.21, 0.40)

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PINS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    width, height = size if isinstance(size, tuple) else (size, size)
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, name, text, x1, y1, x2, y2):
    shape = db.DBox(x1, y1, x2, y2)
    cell.shapes(pin_layer[name]).insert(shape)
    cell.shapes(pin_layer[name]).insert(db.DText(text, db.DTrans(db.DVector(shape.center()))))


# Metal1 and Metal2 pads of 0.29 um keep the 0.05 um via end cap on all sides.
# NARROW keeps the end cap above and below only, for a via beside a pad.
def via1(cell, x, y, m1=0.29, m2=0.29):
    square(cell, "via1", x, y, VIA)
    if m1:
        square(cell, "metal1", x, y, m1)
    if m2:
        square(cell, "metal2", x, y, m2)


def via2(cell, x, y, m2=0.29, m3=0.29):
    square(cell, "via2", x, y, VIA)
    if m2:
        square(cell, "metal2", x, y, m2)
    if m3:
        square(cell, "metal3", x, y, m3)


def poly_contact(cell, x, y):
    square(cell, "cont", x, y, CONT)
    square(cell, "poly", x, y, 0.30)
    square(cell, "metal1", x, y, 0.30)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def bbox_on(cell, name):
    return db.Region(cell.begin_shapes_rec(layer[name])).bbox().to_dtype(layout.dbu)


# One kit PCell, placed by the lower left corner of its Activ after a turn of
# 0 to 3 quarters. Source and drain are its outer Metal1 pads, left and right
# before the turn, and pads and gates list every finger's.
class Mos:

    def __init__(self, cell, kind, w, l, x, y, turn=0, ng=1):
        pcell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        rotation = db.DTrans(turn, False, 0, 0)
        active = rotation * bbox_on(pcell, "activ")
        trans = db.DTrans(turn, False, x - active.left, y - active.bottom)
        cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

        self.active = trans * bbox_on(pcell, "activ")
        self.gate = trans * bbox_on(pcell, "poly")
        self.pads = [trans * p for p in merged_boxes(pcell, "metal1")]
        self.gates = [trans * p for p in merged_boxes(pcell, "poly")]
        self.source, self.drain = self.pads[0], self.pads[-1]


def merged_boxes(cell, name):
    shapes = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in shapes.each()), key=lambda b: b.left)


# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------
# Bit pitch 5.32 um wide by 3.00 um high. The half drawn here holds MA1, MN1
# and MP1 on node Q, and a copy turned by 180 degrees holds the QB side.
# Metal2 runs BL, VSS, VDD, VDD, VSS and BLB down the column, and the wordline
# crosses it on Metal3.

CELL_W = 5.32
CELL_H = 3.00

M2_BL   = 0.35
M2_VSS  = 1.17
M2_VDD  = 2.09
WL_Y    = 1.50
Q_X     = 2.49
WL_X    = 0.76

half = layout.create_cell("bitcell_half")
access   = Mos(half, "nmos", 0.15, 2.00, 0.20, 0.13, turn=1)
pulldown = Mos(half, "nmos", 0.15, 0.13, 1.02, 0.13, turn=1)
pullup   = Mos(half, "pmos", 0.15, 1.00, 1.94, 0.13, turn=1)

# node Q to the far gate
box(half, "metal1", access.source.left, 0.20, Q_X + 0.08, 0.36)
box(half, "metal1", Q_X - 0.08, 0.20, Q_X + 0.08, 1.98)
square(half, "cont", Q_X, 1.85, CONT)
box(half, "poly", Q_X - 0.15, 1.70, CELL_W - pullup.gate.right + 0.03, 2.00)

# cross-coupled gates of MN1 and MP1
box(half, "poly", pulldown.gate.right - 0.03, pulldown.gate.bottom, pullup.gate.left + 0.03, pulldown.gate.top)

# wordline contact
box(half, "poly", access.gate.right - 0.01, WL_Y - 0.15, WL_X + 0.15, WL_Y + 0.15)
square(half, "cont", WL_X, WL_Y, CONT)
box(half, "metal1", WL_X - 0.155, WL_Y - 0.155, WL_X + 0.155, WL_Y + 0.155)
via1(half, WL_X, WL_Y, m1=0, m2=0)
box(half, "metal2", WL_X - 0.10, WL_Y - 0.37, WL_X + 0.10, WL_Y + 0.37)
via2(half, WL_X, WL_Y, m2=0, m3=0)

# bitline, ground and supply vias
box(half, "metal1", 0.20, 2.56, 0.50, 2.88)
via1(half, M2_BL, 2.72, m1=0, m2=0)
box(half, "metal1", 1.02, 0.69, 1.32, 1.01)
via1(half, M2_VSS, 0.85, m1=0, m2=0)
box(half, "metal1", 1.91, 1.565, 2.22, 1.875)
via1(half, M2_VDD, 1.72, m1=0, m2=0)

bitcell = layout.create_cell("bitcell")
bitcell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0, False, 0, 0)))
bitcell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(2, False, CELL_W, CELL_H)))
box(bitcell, "nwell", 1.63, 0, CELL_W - 1.63, CELL_H)
box(bitcell, "metal3", 0, WL_Y - 0.15, CELL_W, WL_Y + 0.15)
for x in (M2_BL, M2_VSS, M2_VDD, CELL_W - M2_VDD, CELL_W - M2_VSS, CELL_W - M2_BL):
    box(bitcell, "metal2", x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, CELL_H)


# ------------------------------------------------------------------------------
# Tap row
# ------------------------------------------------------------------------------
# One under the array, one between rows 7 and 8 and one on top. The ntap1 of
# 0.52 um square draws the 1 um buried layer that NBL.a asks for, and it sits
# mid-row so that the buried layer stays 1 um from every NMOS (NBL.e).

TAP_H = 2.00

tap = layout.create_cell("tap_row")
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": 0.52e-6, "l": 0.52e-6})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": 0.4e-6, "l": 0.5e-6})
tap.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(0, False, CELL_W / 2 - 0.26, TAP_H / 2 - 0.26)))
box(tap, "metal1", M2_VDD - 0.145, TAP_H / 2 - 0.145, CELL_W - M2_VDD + 0.145, TAP_H / 2 + 0.145)
for x in (M2_VDD, CELL_W - M2_VDD):
    via1(tap, x, TAP_H / 2, m1=0, m2=0)
for x in (M2_VSS, CELL_W - M2_VSS):
    tap.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(0, False, x - 0.20, TAP_H / 2 - 0.25)))
    via1(tap, x, TAP_H / 2, m1=0.34, m2=0)
box(tap, "nwell", 1.63, 0, CELL_W - 1.63, TAP_H)
for x in (M2_BL, M2_VSS, M2_VDD, CELL_W - M2_VDD, CELL_W - M2_VSS, CELL_W - M2_BL):
    box(tap, "metal2", x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, TAP_H)

# supply rails, shared with the next column
RAIL_VSS = 0.40
RAIL_VDD = 1.60
box(tap, "metal3", 0, RAIL_VSS - 0.15, CELL_W, RAIL_VSS + 0.15)
box(tap, "metal3", 0, RAIL_VDD - 0.15, CELL_W, RAIL_VDD + 0.15)
for x in (M2_VSS, CELL_W - M2_VSS):
    via2(tap, x, RAIL_VSS, m3=0)
for x in (M2_VDD, CELL_W - M2_VDD):
    via2(tap, x, RAIL_VDD, m3=0)


# ------------------------------------------------------------------------------
# Periphery helpers
# ------------------------------------------------------------------------------

def extend(cell, pad, y):
    box(cell, "metal1", pad.left, min(pad.bottom, y), pad.right, max(pad.top, y))


def gate_contact(cell, device, x, y):
    gate = device.gate
    if y > gate.top:
        box(cell, "poly", gate.left, gate.top - 0.01, gate.right, y + 0.15)
    else:
        box(cell, "poly", gate.left, y - 0.15, gate.right, gate.bottom + 0.01)
    box(cell, "poly", min(gate.left, x - 0.15), y - 0.15, max(gate.right, x + 0.15), y + 0.15)
    poly_contact(cell, x, y)


# A Metal2 pad of 0.29 x 0.50 um meets the area rule and fits between lines
# on a 0.41 um pitch.
def stack(cell, x, y, m1=0.29):
    via1(cell, x, y, m1=m1, m2=0)
    box(cell, "metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    via2(cell, x, y, m2=0, m3=0)


def line(cell, x, y1, y2):
    box(cell, "metal2", x - M2_WIDTH / 2, y1, x + M2_WIDTH / 2, y2)


def rail(cell, name, y, height=0.30):
    box(cell, name, 0, y - height / 2, CELL_W, y + height / 2)


# ------------------------------------------------------------------------------
# Periphery tracks
# ------------------------------------------------------------------------------

X_SO      = 0.86
X_SOB     = CELL_W - X_SO
X_D       = 3.40
X_VSS     = CELL_W / 2
X_LEFT    = 1.34
X_RIGHT   = CELL_W - X_LEFT
LEVEL     = 0.52

# PMOS at the column edges sit 0.34 um in, so that the kit's own well and pSD
# keep clear of the next column, and their pads reach the Metal2 lines through
# narrow vias.
EDGE_P    = 0.34

periphery = layout.create_cell("periphery")


# ------------------------------------------------------------------------------
# Latch pairs in common centroid
# ------------------------------------------------------------------------------
# Each device of a pair is split into two fingers, and the rows read D A B D
# over D B A D, so that both devices share one centroid. The end fingers are
# dummies with every terminal on the common node (PMOS) or on VSS (NMOS). SO
# and SOB cross on Metal1 and poly above the upper row. Below the lower row the
# same crossing is turned round, so its tracks jump back across on Metal3.

def latch(cell, kind, w, y_low):
    length = 0.20
    pitch = 0.88 + 0.21
    x0 = (CELL_W - 4 * 0.88 - 3 * 0.21) / 2
    level2_low = y_low
    level1_low = level2_low + LEVEL
    row2 = level1_low + 0.35
    gap_mid = row2 + w + 0.30
    row1 = gap_mid + 0.30
    level1 = row1 + w + 0.35
    level2 = level1 + LEVEL

    upper = [Mos(cell, kind, w, length, x0 + i * pitch, row1) for i in range(4)]
    lower = [Mos(cell, kind, w, length, x0 + i * pitch, row2) for i in range(4)]
    x_mid = CELL_W / 2

    # common node and dummies
    bar = (gap_mid - 0.12, gap_mid + 0.12)
    joined = [upper[1].drain, upper[2].source, lower[1].drain, lower[2].source]
    dummies = []
    for side in (0, 3):
        for device in (upper[side], lower[side]):
            joined += [device.source, device.drain]
        gate = upper[side].gate
        box(cell, "poly", gate.left, lower[side].gate.top - 0.01, gate.right, upper[side].gate.bottom + 0.01)
        x_gate = gate.center().x
        box(cell, "poly", x_gate - 0.15, gap_mid - 0.15, x_gate + 0.15, gap_mid + 0.15)
        square(cell, "cont", x_gate, gap_mid, CONT)
        dummies.append((upper[side].source.left, upper[side].drain.right))
    for pad in joined:
        extend(cell, pad, bar[0] if pad.bottom > gap_mid else bar[1])
    common = (upper[1].drain.left, upper[2].source.right)
    if kind == "pmos":
        box(cell, "metal1", dummies[0][0], bar[0], dummies[1][1], bar[1])
    else:
        box(cell, "metal1", common[0], bar[0], common[1], bar[1])
        box(cell, "metal1", 0.20, bar[0], dummies[0][1], bar[1])
        box(cell, "metal1", dummies[1][0], bar[0], CELL_W - 0.20, bar[1])

    # upper crossing
    extend(cell, upper[1].source, level1)
    gate_contact(cell, upper[2], x_mid, level1)
    box(cell, "metal1", X_SO - 0.145, level1 - 0.15, x_mid + 0.15, level1 + 0.15)
    via1(cell, X_SO, level1, m2=0)
    extend(cell, upper[2].drain, level2)
    gate_contact(cell, upper[1], x_mid, level2)
    box(cell, "metal1", x_mid - 0.15, level2 - 0.15, X_SOB + 0.145, level2 + 0.15)
    via1(cell, X_SOB, level2, m2=0)

    # lower crossing, turned round: SOB takes the near level here and SO the
    # far one, so that each output owns one near and one far level
    extend(cell, lower[1].source, level1_low)
    gate_contact(cell, lower[2], x_mid, level1_low)
    box(cell, "metal1", X_LEFT - 0.145, level1_low - 0.15, x_mid + 0.15, level1_low + 0.15)
    stack(cell, X_LEFT, level1_low)
    box(cell, "metal3", X_LEFT - 0.145, level1_low - 0.10, X_SOB + 0.145, level1_low + 0.10)
    via2(cell, X_SOB, level1_low, m2=0, m3=0)
    extend(cell, lower[2].drain, level2_low)
    gate_contact(cell, lower[1], x_mid, level2_low)
    box(cell, "metal1", x_mid - 0.15, level2_low - 0.15, X_RIGHT + 0.145, level2_low + 0.15)
    stack(cell, X_RIGHT, level2_low)
    box(cell, "metal3", X_SO - 0.145, level2_low - 0.10, X_RIGHT + 0.145, level2_low + 0.10)
    via2(cell, X_SO, level2_low, m2=0, m3=0)

    return gap_mid, level1, level2


# ------------------------------------------------------------------------------
# Band 1: PMOS latch and isolation devices (NWell)
# ------------------------------------------------------------------------------

periphery.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(0, False, M2_VDD - 0.26, 0.34)))
via1(periphery, M2_VDD, 0.60, m1=0.34, m2=0)

pmos_gap, _, _ = latch(periphery, "pmos", 0.30, 1.30)
via1(periphery, M2_VDD, pmos_gap, m1=0, m2=0)

Y_WR_ISO  = 4.85
Y_OUT     = Y_WR_ISO + 0.50
ISO_Y     = Y_OUT + 0.35
Y_BRIDGE  = ISO_Y + 1.08
Y_SAE     = ISO_Y + 1.55

# The WR_ISO device is drawn as two fingers of 0.8 um, as high as the
# isolation device, and abuts it so that the two share the inner diffusion.
# Its outer finger reaches that node again by a Metal1 bridge above the row.
iso_bl     = Mos(periphery, "pmos", 0.80, 0.13, EDGE_P, ISO_Y)
series_bl  = Mos(periphery, "pmos", 1.60, 0.13, iso_bl.active.right - 0.30, ISO_Y, ng=2)
series_blb = Mos(periphery, "pmos", 1.60, 0.13, CELL_W - series_bl.active.right, ISO_Y, ng=2)
iso_blb    = Mos(periphery, "pmos", 0.80, 0.13, series_blb.active.right - 0.30, ISO_Y)
for x in (M2_BL, CELL_W - M2_BL):
    via1(periphery, x, ISO_Y + 0.40, m1=NARROW, m2=0)

for series, x_out, x_gate in ((series_bl, X_SO, X_LEFT), (series_blb, X_SOB, X_RIGHT)):
    inner, out, outer = series.pads
    for pad in (inner, outer):
        extend(periphery, pad, Y_BRIDGE + 0.10)
    box(periphery, "metal1", inner.left, Y_BRIDGE - 0.10, outer.right, Y_BRIDGE + 0.10)

    # output down and across to its line, below the row
    extend(periphery, out, Y_OUT)
    box(periphery, "metal1", min(x_out - 0.145, out.left), Y_OUT - 0.145, max(x_out + 0.145, out.right), Y_OUT + 0.145)
    via1(periphery, x_out, Y_OUT, m1=0)

    # both gates on one poly bar, contacted between them and the rail
    first, second = series.gates
    for gate in (first, second):
        box(periphery, "poly", gate.left, Y_WR_ISO, gate.right, gate.bottom + 0.01)
    box(periphery, "poly", min(first.left, x_gate - 0.15), Y_WR_ISO - 0.15, max(second.right, x_gate + 0.15), Y_WR_ISO + 0.15)
    poly_contact(periphery, x_gate, Y_WR_ISO)
    stack(periphery, x_gate, Y_WR_ISO)
rail(periphery, "metal3", Y_WR_ISO)

gate_contact(periphery, iso_bl, X_LEFT, Y_SAE)
gate_contact(periphery, iso_blb, X_RIGHT, Y_SAE)
stack(periphery, X_LEFT, Y_SAE)
stack(periphery, X_RIGHT, Y_SAE)
rail(periphery, "metal3", Y_SAE)
box(periphery, "nwell", 0, 0, CELL_W, Y_SAE)


# ------------------------------------------------------------------------------
# Band 2: tail and NMOS latch
# ------------------------------------------------------------------------------

TAIL_Y = Y_SAE + 0.35
tail_left  = Mos(periphery, "nmos", 1.00, 0.13, CELL_W / 2 - 0.105 - 0.81, TAIL_Y)
tail_right = Mos(periphery, "nmos", 1.00, 0.13, CELL_W / 2 + 0.105, TAIL_Y)
box(periphery, "poly", tail_left.gate.left, Y_SAE - 0.15, tail_right.gate.right, Y_SAE + 0.15)
for device in (tail_left, tail_right):
    box(periphery, "poly", device.gate.left, Y_SAE, device.gate.right, device.gate.bottom + 0.01)
poly_contact(periphery, X_VSS, Y_SAE)
stack(periphery, X_VSS, Y_SAE)

tail_mid = TAIL_Y + 0.50
box(periphery, "metal1", tail_left.drain.left, tail_mid - 0.15, tail_right.source.right, tail_mid + 0.15)
via1(periphery, X_VSS, tail_mid, m1=0, m2=0)
box(periphery, "metal1", 0.20, tail_mid - 0.15, tail_left.source.right, tail_mid + 0.15)
box(periphery, "metal1", tail_right.drain.left, tail_mid - 0.15, CELL_W - 0.20, tail_mid + 0.15)
for x in (0.20, CELL_W - 0.60):
    periphery.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(0, False, x, tail_mid - 0.25)))

nmos_gap, so_level, sob_level = latch(periphery, "nmos", 1.00, Y_SAE + 1.90)
line(periphery, X_VSS, tail_mid - 0.145, nmos_gap + 0.145)
via1(periphery, X_VSS, nmos_gap, m1=0, m2=0)

# The end dummies and the tail reach the ground rail of the write driver along
# both edges of the column, on Metal1.
VSS_RAIL_Y = Y_SAE + 6.85
for x in (0.20, CELL_W - 0.36):
    box(periphery, "metal1", x, tail_mid - 0.15, x + 0.16, VSS_RAIL_Y)


# ------------------------------------------------------------------------------
# Band 3: write driver NMOS
# ------------------------------------------------------------------------------

rail(periphery, "metal1", VSS_RAIL_Y, height=0.46)
ptap_rail = layout.create_cell("ptap1", "SG13_dev", {"w": 0.5e-6, "l": 0.4e-6})
for x in (1.60, CELL_W - 1.60):
    periphery.insert(db.DCellInstArray(ptap_rail.cell_index(), db.DTrans(0, False, x - 0.25, VSS_RAIL_Y - 0.20)))
via1(periphery, X_VSS, VSS_RAIL_Y, m1=0, m2=0)

Y_D_LOW  = VSS_RAIL_Y + 0.60
Y_DB     = Y_D_LOW + LEVEL
ROW3B    = Y_DB + 0.35
ROW3A    = ROW3B + 1.60
Y_WE     = ROW3A + 1.00 + 0.35
Y_D      = ROW3A + 1.00 + 0.50

data_bl   = Mos(periphery, "nmos", 1.00, 0.13, 0.20, ROW3B)
data_blb  = Mos(periphery, "nmos", 1.00, 0.13, CELL_W - 0.20 - 0.81, ROW3B)
write_bl  = Mos(periphery, "nmos", 1.00, 0.13, 0.20, ROW3A)
write_blb = Mos(periphery, "nmos", 1.00, 0.13, CELL_W - 0.20 - 0.81, ROW3A)
inv_n     = Mos(periphery, "nmos", 0.15, 0.13, 2.20, ROW3A + 0.70)

# bitline vias and the X0 and X1 links
via1(periphery, M2_BL, ROW3A + 0.50, m2=0)
via1(periphery, CELL_W - M2_BL, ROW3A + 0.50, m2=0)
box(periphery, "metal1", write_bl.drain.left, data_bl.drain.top - 0.01, write_bl.drain.right, write_bl.drain.bottom + 0.01)
box(periphery, "metal1", write_blb.source.left, data_blb.source.top - 0.01, write_blb.source.right, write_blb.source.bottom + 0.01)
extend(periphery, data_bl.source, VSS_RAIL_Y)
extend(periphery, data_blb.drain, VSS_RAIL_Y)

# write enable
gate_contact(periphery, write_bl, X_LEFT, Y_WE)
gate_contact(periphery, write_blb, 3.95, Y_WE)
stack(periphery, X_LEFT, Y_WE)
stack(periphery, 3.95, Y_WE)
rail(periphery, "metal3", Y_WE)

# DB and D to the data devices
extend(periphery, inv_n.source, Y_DB)
extend(periphery, inv_n.drain, VSS_RAIL_Y)
gate_contact(periphery, data_bl, 1.20, Y_DB)
box(periphery, "metal1", 1.05, Y_DB - 0.15, inv_n.source.right, Y_DB + 0.15)
gate_contact(periphery, data_blb, 4.10, Y_D_LOW)
box(periphery, "metal1", X_D - 0.145, Y_D_LOW - 0.15, 4.25, Y_D_LOW + 0.15)
via1(periphery, X_D, Y_D_LOW, m1=0, m2=0)


# ------------------------------------------------------------------------------
# Band 4: precharge, equalize and inverter PMOS (NWell)
# ------------------------------------------------------------------------------

ROW4B = ROW3A + 2.00
ROW4A = ROW4B + 0.90
Y_PCH = ROW4B + 0.60
Y_BLB = ROW4B + 0.11
VDD_RAIL_Y = ROW4A + 0.85
PERIPHERY_H = VDD_RAIL_Y + 0.24

equalize = Mos(periphery, "pmos", 0.30, 0.13, EDGE_P, ROW4B)
inv_p    = Mos(periphery, "pmos", 0.30, 0.13, 2.23, ROW4B)
pre_bl   = Mos(periphery, "pmos", 0.50, 0.13, EDGE_P, ROW4A)
pre_blb  = Mos(periphery, "pmos", 0.50, 0.13, CELL_W - EDGE_P - 0.81, ROW4A)

# data inverter
box(periphery, "poly", inv_p.gate.left, inv_n.gate.top - 0.01, inv_p.gate.right, inv_p.gate.bottom + 0.01)
box(periphery, "poly", inv_n.gate.left, Y_D - 0.15, 2.95, Y_D + 0.15)
poly_contact(periphery, 2.80, Y_D)
box(periphery, "metal1", 2.65, Y_D - 0.15, X_D + 0.145, Y_D + 0.15)
via1(periphery, X_D, Y_D, m1=0, m2=0)
box(periphery, "metal1", inv_n.source.left, inv_n.source.top - 0.01, inv_p.source.right, inv_p.source.bottom + 0.01)
extend(periphery, inv_p.drain, VDD_RAIL_Y)

# precharge and equalize
box(periphery, "poly", equalize.gate.left, equalize.gate.top - 0.01, equalize.gate.right, pre_bl.gate.bottom + 0.01)
gate_contact(periphery, equalize, 1.40, Y_PCH)
gate_contact(periphery, pre_blb, 3.95, Y_PCH)
stack(periphery, 1.40, Y_PCH)
stack(periphery, 3.95, Y_PCH)
rail(periphery, "metal3", Y_PCH)

via1(periphery, M2_BL, ROW4B + 0.15, m1=NARROW, m2=0)
stack(periphery, X_SO, Y_BLB, m1=NARROW)
box(periphery, "metal3", X_SO - 0.145, Y_BLB - 0.10, CELL_W - M2_BL + 0.145, Y_BLB + 0.10)
via2(periphery, CELL_W - M2_BL, Y_BLB, m2=0, m3=0)
# BL gets a strap of the same length and the same spacing above the PCH_B
# rail, so that the rise of PCH_B at the end of precharge couples alike into
# both bitlines instead of lifting BLB alone.
Y_BL_STRAP = 2 * Y_PCH - Y_BLB
box(periphery, "metal3", M2_BL - 0.145, Y_BL_STRAP - 0.10, M2_BL + (CELL_W - M2_BL - X_SO), Y_BL_STRAP + 0.10)
via2(periphery, M2_BL, Y_BL_STRAP, m2=0, m3=0)
via1(periphery, M2_BL, ROW4A + 0.25, m1=NARROW, m2=0)
via1(periphery, CELL_W - M2_BL, ROW4A + 0.25, m1=NARROW, m2=0)
extend(periphery, pre_bl.drain, VDD_RAIL_Y)
extend(periphery, pre_blb.source, VDD_RAIL_Y)
rail(periphery, "metal1", VDD_RAIL_Y)
for x in (M2_VDD, CELL_W - M2_VDD):
    via1(periphery, x, VDD_RAIL_Y, m1=0, m2=0)
box(periphery, "nwell", 0, ROW4B - 0.51, CELL_W, PERIPHERY_H)


# ------------------------------------------------------------------------------
# Periphery lines
# ------------------------------------------------------------------------------

line(periphery, M2_BL, ISO_Y + 0.25, PERIPHERY_H)
line(periphery, CELL_W - M2_BL, ISO_Y + 0.25, PERIPHERY_H)
line(periphery, X_SO, 0, sob_level + 0.145)  # as long as SOB's
line(periphery, X_SOB, 0, sob_level + 0.145)
line(periphery, X_D, 0, Y_D + 0.145)
line(periphery, M2_VDD, 0.45, PERIPHERY_H)
line(periphery, CELL_W - M2_VDD, VDD_RAIL_Y - 0.145, PERIPHERY_H)
line(periphery, X_VSS, VSS_RAIL_Y - 0.145, PERIPHERY_H)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

top = layout.create_cell("column")
top.insert(db.DCellInstArray(periphery.cell_index(), db.DTrans(0, False, 0, 0)))

y = PERIPHERY_H
row_y = []
tap_y = []
for row in range(16):
    if row in (0, 8):
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, False, 0, y)))
        tap_y.append(y)
        y += TAP_H
    top.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(0, False, 0, y)))
    row_y.append(y)
    y += CELL_H
top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, False, 0, y)))
tap_y.append(y)
y += TAP_H
column_top = y

# periphery ground onto the lowest tap row
via2(top, X_VSS, tap_y[0] + RAIL_VSS, m3=0)
line(top, X_VSS, tap_y[0] - 0.01, tap_y[0] + RAIL_VSS + 0.145)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for row, y in enumerate(row_y):
    label(top, "metal3", f"WL{row}", 0.0, y + WL_Y - 0.15, 0.30, y + WL_Y + 0.15)
for name, y in (("WR_ISO", Y_WR_ISO), ("SAE", Y_SAE), ("WE_EN", Y_WE), ("PCH_B", Y_PCH)):
    label(top, "metal3", name, 0.0, y - 0.15, 0.30, y + 0.15)
for name, x in (("SO", X_SO), ("SOB", X_SOB), ("D", X_D)):
    label(top, "metal2", name, x - 0.10, 0.0, x + 0.10, 0.30)
for name, x in (("BL", M2_BL), ("BLB", CELL_W - M2_BL)):
    label(top, "metal2", name, x - 0.10, column_top - 0.30, x + 0.10, column_top)
label(top, "metal3", "VSS", 0.0, tap_y[1] + RAIL_VSS - 0.15, 0.30, tap_y[1] + RAIL_VSS + 0.15)
label(top, "metal3", "VDD", 0.0, tap_y[1] + RAIL_VDD - 0.15, 0.30, tap_y[1] + RAIL_VDD + 0.15)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"column: {CELL_W:.2f} x {column_top:.2f} um, periphery {PERIPHERY_H:.2f} um")
