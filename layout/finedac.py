"""Fine DAC of the DCO, two MIMs and their switch mirrored about the switch's axis."""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("finedac")

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M5: (67, 2)}

VIA = 0.19
PAD = 0.3           # Metal1 and Metal2 pad around a 0.19 via
LINE = 0.3


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x1, y1, x2, y2):
    box(PIN[layer], x1, y1, x2, y2)
    pin = layout.layer(*PIN[layer])
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def place(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def via1(x, y):
    square(M1, x, y, PAD)
    square(V1, x, y, VIA)
    square(M2, x, y, PAD)


def via2(x, y):
    square(V2, x, y, VIA)
    square(M2, x, y, PAD)
    square(M3, x, y, PAD)


def hline(layer, x1, x2, y, width=LINE):
    box(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vline(layer, x, y1, y2, width=LINE):
    box(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


# switch at the centre, fingers along x
# The rotated PCell puts its five source and drain strips at these heights,
# three for sw_p and two for sw_n, contacted at the opposite ends.
SWITCH_Y = 7.0
STRIPS = [SWITCH_Y + 0.15 + 0.51 * k for k in range(5)]
place("nmos", {"w": "24u", "l": "0.13u", "ng": "4"}, db.DTrans(1, False, 3.0, SWITCH_Y))
for k, y in enumerate(STRIPS):
    via1(-2.7 if k % 2 == 0 else 2.7, y)
box(M2, -2.85, SWITCH_Y, -2.55, SWITCH_Y + 2.34)
box(M2, 2.55, SWITCH_Y, 2.85, SWITCH_Y + 2.34)

# gate ring, the switch fingers and both clamp gates on one poly net
box(POLY, -5.28, 6.2, 5.28, 6.5)
for side in (-1, 1):
    box(POLY, side * 3.1, 6.2, side * 3.6, SWITCH_Y + 2.0)
square(CONT, 0.0, 6.35, 0.16)
box(M1, -0.15, 4.0, 0.15, 6.5)
label(M1, "bs", -0.15, 4.0, 0.15, 4.5)


# one half, drawn at x > 0 for sw_n and mirrored for sw_p
def half(side, pin):
    def at(x):
        return side * x

    def flip(x, y):
        return db.DTrans(db.DTrans.M90 if side < 0 else db.DTrans.R0, db.DVector(x, y))

    # MIM, top plate on the switch node, bottom plate on the tank pin
    place("cmim", {"w": "46.14u", "l": "46.14u"}, flip(at(4.0), 14.0))
    box(M5, at(50.74), 30.0, at(52.74), 32.0)
    label(M5, pin, at(51.24), 30.5, at(52.24), 31.5)

    # top plate down to Metal2 beside the plate's inner corner
    stack_x, stack_y = at(5.39), 12.2
    box(TM1, at(4.39), 11.2, at(6.39), 14.5)
    square(TV1, stack_x, stack_y, 0.42)
    square(M5, stack_x, stack_y, 0.62)
    square(V4, stack_x, stack_y, VIA)
    square(M4, stack_x, stack_y, 0.39)
    square(V3, stack_x, stack_y, VIA)
    square(M3, stack_x, stack_y, 0.39)
    square(V2, stack_x, stack_y, VIA)
    square(M2, stack_x, stack_y, 0.39)
    vline(M2, stack_x, 3.35, stack_y)

    # switch end and clamp drain onto the node, clamp sources down to the tap
    hline(M2, at(2.7), stack_x, 7.8)
    place("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}, flip(at(4.3), 7.3))
    via1(at(4.96), 7.8)
    for x in (4.64, 5.15):
        box(POLY, at(x), 6.2, at(x + 0.13), 7.3)
    for x in (4.37, 5.39):
        box(M1, at(x), 0.5, at(x + 0.16), 7.3)

    # recharge PMOS in its own well, drain to the node
    place("pmos", {"w": "8u", "l": "0.13u", "ng": "2"}, flip(at(7.0), 6.5))
    place("ntap1", {"w": "1u", "l": "4u"}, flip(at(9.5), 6.5))
    box(NWELL, at(6.5), 6.0, at(11.2), 11.0)
    hline(M2, stack_x, at(7.66), 9.5)
    via1(at(7.66), 9.5)

    # sources and well tap to vdda
    for x in (7.15, 8.17, 10.0):
        via1(at(x), 7.0)
    hline(M2, at(7.0), at(10.15), 7.0)
    vline(M2, at(10.0), 7.0, 11.5)
    via2(at(10.0), 11.5)

    # gate to charge_b
    box(POLY, at(7.34), 10.6, at(7.98), 11.05)
    square(CONT, at(7.66), 10.85, 0.16)
    via1(at(7.66), 10.85)
    via2(at(7.66), 10.85)
    square(M2, at(7.66), 10.85, 0.39)

    # bias resistor below the MIM, both ends at its inner end
    # Two 41.71 um legs and the 1.18 um bend make the schematic's 84.6 um.
    place("rhigh", {"w": "0.5u", "l": "41.71u", "b": "1"},
          flip(0, 0) * db.DTrans(db.DTrans.R270, db.DVector(8.5, 3.6)))
    via1(at(8.22), 3.35)
    hline(M2, stack_x, at(8.22), 3.35)
    via1(at(8.22), 2.67)


half(-1, "tank_p")
half(1, "tank_n")

# lines across the centre
hline(M3, -7.66, 7.66, 10.85)
label(M3, "charge_b", -0.5, 10.7, 0.5, 11.0)
hline(M3, -10.0, 10.0, 11.5)
label(M3, "vdda", -0.5, 11.35, 0.5, 11.65)
hline(M2, -8.22, 8.22, 2.67)
label(M2, "bs_b", -0.5, 2.52, 0.5, 2.82)

# substrate tap along the bottom
place("ptap1", {"w": "24u", "l": "1u"}, db.DTrans(db.DVector(-12.0, 0.0)))
label(M1, "vssa", -0.5, 0.25, 0.5, 0.75)

# ports only, so drop the PCells' own annotation texts
top.flatten(True)
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 2:
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            top.shapes(index).erase(shape)
layout.write(sys.argv[1])
