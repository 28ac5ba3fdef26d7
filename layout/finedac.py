"""Fine DAC of the DCO, two MIMs and their switch mirrored about the switch's axis, recharge pulse below."""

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
def half(side, pin, node):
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
    label(M2, node, stack_x - 0.15, 5.0, stack_x + 0.15, 5.5)

    # switch end and clamp drain onto the node, clamp sources down to the tap
    hline(M2, at(2.7), stack_x, 7.8)
    place("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}, flip(at(4.3), 7.3))
    via1(at(4.96), 7.8)
    for x in (4.64, 5.15):
        box(POLY, at(x), 6.2, at(x + 0.13), 7.3)
    for x in (4.37, 5.39):
        box(M1, at(x), 0.5, at(x + 0.16), 7.3)

    # recharge follower, source strip to the node
    place("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}, flip(at(7.0), 6.5))
    hline(M2, stack_x, at(7.66), 9.5)
    via1(at(7.66), 9.5)

    # drain strips to vdda
    for x in (7.15, 8.17):
        via1(at(x), 7.0)
    hline(M2, at(7.0), at(10.15), 7.0)
    vline(M2, at(10.0), 7.0, 11.5)
    via2(at(10.0), 11.5)
    vline(M3, at(10.0), TRACK["vdda"], 11.5)
    via2(at(10.0), TRACK["vdda"])

    # gate to the follower gate line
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


# pulse and bias-line devices, one row under the substrate tap
# Source and drain strips rise on Metal1 to Metal2 tracks above the row, and
# gates drop through a poly contact to tracks below it.
ROW_Y = -6.6
TRACK = {"vdda": -1.8, "charge_b": -2.4, "mid": -3.0, "gate": -3.6, "line": -4.2, "voff": -4.8}
GATE_TRACK = {"bs_b": -8.0, "late": -8.6, "charge_b": -9.2, "gate": -9.8, "bs": -10.4}
TAP_Y = 0.5

# name, type, w, l, x, left strip, gate, right strip
DEVICES = [
    ("XNA", "nmos", 1.0, 0.13, -2.5, "mid", "bs_b", "charge_b"),
    ("XNB", "nmos", 1.0, 0.13, -4.0, "vssa", "late", "mid"),
    ("XDL", "nmos", 1.0, 0.13, -5.5, "vssa", "gate", "gate"),
    ("XGL", "nmos", 1.0, 0.13, -7.0, "vssa", "charge_b", "gate"),
    ("XBN", "nmos", 0.5, 0.13, -8.5, "vssa", "bs", "line"),
    ("XPA", "pmos", 1.0, 0.13, 2.5, "vdda", "bs_b", "charge_b"),
    ("XPB", "pmos", 1.0, 0.13, 4.0, "vdda", "late", "charge_b"),
    ("XPL", "pmos", 0.5, 0.5, 5.5, "vdda", "charge_b", "gate"),
    ("XBP", "pmos", 0.5, 0.13, 7.5, "voff", "bs", "line"),
]


def device_row(devices, row_y, tracks, gate_tracks, tap_y):
    """One row of single-finger devices; returns the x of every connection on each band's tracks."""
    upper, lower = {}, {}

    def strip(x, y1, net):
        if net == "vssa":
            box(M1, x - 0.08, y1, x + 0.08, tap_y)
            return
        box(M1, x - 0.08, y1, x + 0.08, tracks[net])
        via1(x, tracks[net])
        upper.setdefault(net, []).append(x)

    for name, kind, w, l, x, left, gate, right in devices:
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, db.DTrans(db.DVector(x, row_y)))
        strip(x + 0.15, row_y + w, left)
        strip(x + l + 0.53, row_y + w, right)
        gate_x = x + 0.34 + l / 2
        box(POLY, gate_x - 0.15, row_y - 0.7, gate_x + 0.15, row_y - 0.17)
        square(CONT, gate_x, row_y - 0.55, 0.16)
        box(M1, gate_x - 0.13, gate_tracks[gate], gate_x + 0.13, row_y - 0.42)
        via1(gate_x, gate_tracks[gate])
        lower.setdefault(gate, []).append(gate_x)
    return upper, lower


upper, lower = device_row(DEVICES, ROW_Y, TRACK, GATE_TRACK, TAP_Y)

# n-well over the PMOS devices, tapped to vdda
place("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(8.6, ROW_Y)))
box(M1, 8.95, ROW_Y + 0.5, 9.25, TRACK["vdda"])
via1(9.1, TRACK["vdda"])
box(NWELL, 1.9, ROW_Y - 0.6, 10.0, ROW_Y + 1.6)

# jumpers between the two track bands
for x, net, y1, y2 in ((-9.8, "charge_b", GATE_TRACK["charge_b"], TRACK["charge_b"]),
                       (-10.6, "gate", GATE_TRACK["gate"], TRACK["gate"])):
    vline(M1, x, y1, y2)
    via1(x, y1)
    via1(x, y2)
    upper[net].append(x)
    lower[net].append(x)

# lines from the core: bs to its gate track, the follower gate and the bias line
via1(0.0, 4.25)
via2(0.0, 4.25)
square(M2, 0.0, 4.25, 0.39)
vline(M3, 0.0, GATE_TRACK["bs"], 4.25)
via2(0.0, GATE_TRACK["bs"])
lower["bs"].append(0.0)
vline(M3, 1.2, TRACK["gate"], 10.85)
via2(1.2, TRACK["gate"])
upper["gate"].append(1.2)
via2(-1.2, 2.67)
vline(M3, -1.2, TRACK["line"], 2.67)
via2(-1.2, TRACK["line"])
upper["line"].append(-1.2)
upper["vdda"] += [-10.0, 10.0]
upper["voff"].append(6.6)

# delay resistor in two mirrored halves, outer ends to bs and late, inner ends joined
# Each half is two 24.41 um legs and a 1.18 um bend, the schematic's 50 um.
DELAY_LEG = 24.41
DELAY_Y = -12.9
ends = {}
for side, net in ((-1, "bs"), (1, "late")):
    mirror = db.DTrans(db.DTrans.M90 if side > 0 else db.DTrans.R0)
    trans = mirror * db.DTrans(db.DTrans.R90, db.DVector(-0.6, DELAY_Y))
    place("rhigh", {"w": "0.5u", "l": f"{DELAY_LEG}u", "b": "1"}, trans)
    inner = trans * db.DPoint(0.25, -0.28)
    outer = trans * db.DPoint(0.93, -0.28)
    ends[side] = inner
    box(M1, outer.x - 0.13, outer.y, outer.x + 0.13, GATE_TRACK[net])
    via1(outer.x, GATE_TRACK[net])
    lower.setdefault(net, []).append(outer.x)
box(M1, ends[-1].x - 0.13, ends[-1].y - 0.13, ends[1].x + 0.13, ends[1].y + 0.13)

# delay capacitor in two mirrored halves beside the device row
# Each top plate reaches the late track through a stack at its inner side, and
# each bottom plate drops to the substrate tap at its top corner.
CAP = 11.31
CAP_Y = -10.9
LATE_STACK = 10.26
for side in (-1, 1):
    origin = db.DPoint(12.5, CAP_Y) if side > 0 else db.DPoint(-12.5 - CAP, CAP_Y)
    place("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, db.DTrans(origin - db.DPoint(0, 0)))
    x = side * LATE_STACK
    y = GATE_TRACK["late"]
    box(TM1, x - side * 1.0, y - 1.0, side * 13.0, y + 1.0)
    square(TV1, x, y, 0.42)
    square(M5, x, y, 0.62)
    square(V4, x, y, VIA)
    square(M4, x, y, 0.39)
    square(V3, x, y, VIA)
    square(M3, x, y, 0.39)
    via2(x, y)
    lower["late"].append(x)
    x = side * 11.4
    box(M5, x - side * 0.31, 0.0, side * 12.2, 1.0)
    square(V4, x, TAP_Y, VIA)
    square(M4, x, TAP_Y, 0.39)
    square(V3, x, TAP_Y, VIA)
    square(M3, x, TAP_Y, 0.39)
    via2(x, TAP_Y)
    via1(x, TAP_Y)
    square(M2, x, TAP_Y, 0.39)


# settle row below the delay resistor, with its own substrate tap
# The followers' sources rise on Metal3 to the nodes' Metal2 at the bias
# resistors' inner ends, and vdda, voff and vssa come down on Metal3.
SETTLE_ROW_Y = -20.6
SETTLE_TRACK = {"vdda": -15.6, "settle": -16.2, "rail": -16.8, "sw_p": -17.4, "sw_n": -18.0}
SETTLE_GATE_TRACK = {"rail": -22.0, "voff": -22.6, "vssa": -23.2}
SETTLE_TAP_Y = -14.5
SETTLE_DEVICES = [
    ("XRK", "nmos", 0.5, 8.0, -18.0, "rail", "voff", "vssa"),
    ("XSP", "nmos", 1.0, 0.5, -8.0, "vdda", "rail", "sw_p"),
    ("XSN", "nmos", 1.0, 0.5, -5.5, "vdda", "rail", "sw_n"),
    ("XRS", "pmos", 0.3, 1.2, 2.0, "settle", "vssa", "rail"),
    ("XRF", "pmos", 2.0, 0.5, 8.0, "rail", "voff", "vssa"),
]
settle_upper, settle_lower = device_row(SETTLE_DEVICES, SETTLE_ROW_Y, SETTLE_TRACK, SETTLE_GATE_TRACK, SETTLE_TAP_Y)

place("ptap1", {"w": "32u", "l": "1u"}, db.DTrans(db.DVector(-20.0, SETTLE_TAP_Y - 0.5)))
place("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(10.5, SETTLE_ROW_Y)))
box(M1, 10.85, SETTLE_ROW_Y + 0.5, 11.15, SETTLE_TRACK["vdda"])
via1(11.0, SETTLE_TRACK["vdda"])
settle_upper["vdda"].append(11.0)
box(NWELL, 1.4, SETTLE_ROW_Y - 0.6, 12.0, SETTLE_ROW_Y + 2.6)

# jumpers, the rail's two tracks and the grounded gate to the tap
vline(M1, -3.5, SETTLE_GATE_TRACK["rail"], SETTLE_TRACK["rail"])
via1(-3.5, SETTLE_GATE_TRACK["rail"])
via1(-3.5, SETTLE_TRACK["rail"])
settle_upper["rail"].append(-3.5)
settle_lower["rail"].append(-3.5)
vline(M1, -19.0, SETTLE_GATE_TRACK["vssa"], SETTLE_TAP_Y)
via1(-19.0, SETTLE_GATE_TRACK["vssa"])
settle_lower["vssa"].append(-19.0)

# Metal3 drops from the core
for x, net, y_top, y_bottom, band in ((-5.39, "sw_p", 3.35, SETTLE_TRACK["sw_p"], settle_upper),
                                      (5.39, "sw_n", 3.35, SETTLE_TRACK["sw_n"], settle_upper),
                                      (3.0, "vdda", TRACK["vdda"], SETTLE_TRACK["vdda"], settle_upper),
                                      (6.6, "voff", TRACK["voff"], SETTLE_GATE_TRACK["voff"], settle_lower)):
    via2(x, y_top)
    vline(M3, x, y_bottom, y_top)
    via2(x, y_bottom)
    band[net].append(x)
square(M1, -3.0, TAP_Y, PAD)
via1(-3.0, TAP_Y)
via2(-3.0, TAP_Y)
square(M2, -3.0, TAP_Y, 0.39)
vline(M3, -3.0, SETTLE_TAP_Y, TAP_Y)
via2(-3.0, SETTLE_TAP_Y)
via1(-3.0, SETTLE_TAP_Y)
square(M2, -3.0, SETTLE_TAP_Y, 0.39)
settle_upper["settle"].append(0.5)
label(M2, "settle", 0.5, SETTLE_TRACK["settle"] - 0.15, 0.9, SETTLE_TRACK["settle"] + 0.15)
label(M2, "rail", -1.0, SETTLE_TRACK["rail"] - 0.15, -0.7, SETTLE_TRACK["rail"] + 0.15)

half(-1, "tank_p", "sw_p")
half(1, "tank_n", "sw_n")

# tracks, each from its first to its last connection
for band, tracks in ((upper, TRACK), (lower, GATE_TRACK), (settle_upper, SETTLE_TRACK),
                     (settle_lower, SETTLE_GATE_TRACK)):
    for net, xs in band.items():
        hline(M2, min(xs), max(xs), tracks[net])

# lines across the centre
hline(M3, -7.66, 7.66, 10.85)
hline(M3, -10.0, 10.0, 11.5)
label(M3, "vdda", -0.5, 11.35, 0.5, 11.65)
hline(M2, -8.22, 8.22, 2.67)
label(M2, "bs_b", -1.9, GATE_TRACK["bs_b"] - 0.15, -1.4, GATE_TRACK["bs_b"] + 0.15)
label(M2, "voff", 6.6, TRACK["voff"] - 0.15, 6.9, TRACK["voff"] + 0.15)

# inner nets that the benches probe
for net, x in (("charge_b", -9.4), ("gate", -10.2), ("line", -7.0)):
    label(M2, net, x - 0.15, TRACK[net] - 0.15, x + 0.15, TRACK[net] + 0.15)
label(M2, "late", -1.9, GATE_TRACK["late"] - 0.15, -1.6, GATE_TRACK["late"] + 0.15)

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
