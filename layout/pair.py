"""Cross-coupled pair of the DCO, common-centroid, with the kick device."""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pair")

POLY, CONT = (5, 0), (6, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL = (31, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

PITCH = 1.38        # finger pitch of the kit's PCell at l = 1 um
STRAP = 1.0         # height of the M2 source and drain straps
UNIT_GAP = 1.0
ROW_GAP = 0.9
LINE = 0.6          # M3 column lines
VIA = 0.19


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, size=VIA):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x1, y1, x2, y2):
    box(PIN[layer], x1, y1, x2, y2)
    pin = layout.layer(*PIN[layer])
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# unit of a pair device, drawn at its active's lower-left corner
def unit(kind, finger, fingers, x, y, drain_line, gate_line):
    place(kind, {"w": f"{finger * fingers:.4g}u", "l": "1u", "ng": str(fingers)}, x, y)
    width = PITCH * fingers + 0.3
    source_y = y + 0.3 + STRAP / 2
    drain_y = y + finger - 0.3 - STRAP / 2

    # widened S/D strips, sources on the even ones
    for strip in range(fingers + 1):
        xc = x + 0.15 + PITCH * strip
        box(M1, xc - 0.145, y, xc + 0.145, y + finger)
        yc = source_y if strip % 2 == 0 else drain_y
        via(V1, xc, yc - 0.25)
        via(V1, xc, yc + 0.25)

    # drain strap up to its column line
    box(M2, x, drain_y - STRAP / 2, x + width, drain_y + STRAP / 2)
    via(V2, drain_line, drain_y - 0.25)
    via(V2, drain_line, drain_y + 0.25)

    # gate bar over the finger ends, up to the other line
    gate_y = y + finger + 0.35
    box(POLY, x + 0.34, y + finger + 0.1, x + width - 0.34, y + finger + 0.6)
    for gate in range(fingers):
        via(CONT, x + 0.84 + PITCH * gate, gate_y, 0.16)
    box(M1, x + 0.3, gate_y - 0.145, x + width - 0.3, gate_y + 0.145)
    box(M2, gate_line - 0.3, gate_y - 0.25, gate_line + 0.3, gate_y + 0.25)
    via(V1, gate_line, gate_y)
    via(V2, gate_line, gate_y)


# ABBA over BAAB, so both devices share one centroid in x and in y
PATTERN = ("ABBA", "BAAB")


def array(kind, finger, fingers, rows, x0, y0, lines, source_x):
    width = PITCH * fingers + 0.3
    pitch_y = finger + 0.6 + ROW_GAP
    for row in range(rows):
        y = y0 + row * pitch_y
        for column, device in enumerate(PATTERN[row % 2]):
            x = x0 + column * (width + UNIT_GAP)
            line_p, line_n = x + lines[0], x + lines[1]
            if device == "A":
                unit(kind, finger, fingers, x, y, line_p, line_n)
            else:
                unit(kind, finger, fingers, x, y, line_n, line_p)
        box(M2, source_x[0], y + 0.3, source_x[1], y + 0.3 + STRAP)
    top_y = y0 + rows * pitch_y - ROW_GAP
    columns = [x0 + column * (width + UNIT_GAP) for column in range(len(PATTERN[0]))]
    return columns, top_y


# column lines, carried to their tank bar
def lines(columns, offsets, y_from, bars, y_to):
    for x in columns:
        for offset, bar in zip(offsets, bars):
            xc = x + offset
            low, high = min(y_from, bar[0]), max(y_to, bar[1])
            box(M3, xc - LINE / 2, low, xc + LINE / 2, high)
            for dy in (0.25, 0.75):
                via(V2, xc, bar[0] + dy)


def tap(name, x1, y1, x2, y2):
    place(name, {"w": f"{x2 - x1:.4g}u", "l": f"{y2 - y1:.4g}u"}, x1, y1)


# PMOS, 80 fingers a device as 8 units of 10, so that four rows keep the array near square
P_FINGER, P_FINGERS = 3.75, 10
P_X0, P_Y0 = 2.5, 18.8
P_WIDTH = 4 * (PITCH * P_FINGERS + 0.3) + 3 * UNIT_GAP
P_LINES = (3.7, 11.0)

# NMOS, 20 fingers a device as 4 units of 5, the fewest that fill ABBA over BAAB
N_FINGER, N_FINGERS = 4.0, 5
N_WIDTH = 4 * (PITCH * N_FINGERS + 0.3) + 3 * UNIT_GAP
N_X0 = P_X0 + (P_WIDTH - N_WIDTH) / 2
N_Y0 = 2.0
N_LINES = (1.6, 5.2)

# tank bars between the arrays, tank_n below so the kick reaches it
BAR_N = (13.0, 14.0)
BAR_P = (14.6, 15.6)
for bar, name in ((BAR_N, "tank_n"), (BAR_P, "tank_p")):
    box(M2, P_X0, bar[0], P_X0 + P_WIDTH, bar[1])
    label(M2, name, P_X0, bar[0], P_X0 + 1.0, bar[1])

# PMOS array, sources to the vdda bar over the right well tap
TAP_RIGHT = P_X0 + P_WIDTH + 1.1
VDDA_BAR = (TAP_RIGHT - 0.1, TAP_RIGHT + 1.1)
p_columns, p_top = array("pmos", P_FINGER, P_FINGERS, 4, P_X0, P_Y0, P_LINES, (P_X0, VDDA_BAR[1]))
lines(p_columns, P_LINES, P_Y0, (BAR_P, BAR_N), p_top)

# NMOS array, sources to the tail bar on its left
N_END = N_X0 + N_WIDTH
TAIL_BAR = (N_X0 - 1.2, N_X0 - 0.4)
n_columns, n_top = array("nmos", N_FINGER, N_FINGERS, 2, N_X0, N_Y0, N_LINES, (TAIL_BAR[0], N_END))
lines(n_columns, N_LINES, N_Y0, (BAR_P, BAR_N), N_Y0)
box(M2, TAIL_BAR[0], N_Y0, TAIL_BAR[1], n_top)
label(M2, "tail", TAIL_BAR[0], N_Y0, TAIL_BAR[1], N_Y0 + 1.0)

# NMOS tank_p lines and PMOS tank_n lines both cross the bars, so they must not meet
for xn in n_columns:
    for xp in p_columns:
        gap = abs((xn + N_LINES[0]) - (xp + P_LINES[1]))
        assert gap > LINE + 0.3, f"tank_p line at {xn + N_LINES[0]:.2f} meets tank_n line at {xp + P_LINES[1]:.2f}"

# well taps, a ring of ntap1 strips bridged in Metal1
# The strips stay 2 um apart because each ntap1 brings its own nBuLay, which
# must either merge or keep 1.5 um of space.
NW_Y = (16.8, p_top + 1.0)
tap("ntap1", 0.0, NW_Y[0], 1.0, NW_Y[1] + 1.0)
tap("ntap1", TAP_RIGHT, NW_Y[0], TAP_RIGHT + 1.0, NW_Y[1] + 1.0)
tap("ntap1", 3.2, NW_Y[0], TAP_RIGHT - 2.2, NW_Y[0] + 1.0)
tap("ntap1", 3.2, NW_Y[1], TAP_RIGHT - 2.2, NW_Y[1] + 1.0)
for y in (NW_Y[0], NW_Y[1]):
    box(M1, 0.5, y + 0.2, TAP_RIGHT + 0.5, y + 0.8)
box(NWELL, -0.5, NW_Y[0] - 0.5, TAP_RIGHT + 1.5, NW_Y[1] + 1.5)
box(M2, VDDA_BAR[0], NW_Y[0], VDDA_BAR[1], NW_Y[1] + 1.0)
y = NW_Y[0] + 0.5
while y < NW_Y[1] + 0.6:
    via(V1, TAP_RIGHT + 0.5, y)
    y += 0.6
label(M2, "vdda", VDDA_BAR[0], NW_Y[1], VDDA_BAR[1], NW_Y[1] + 1.0)

# substrate taps on three sides of the NMOS array
SUB_LEFT, SUB_RIGHT = TAIL_BAR[0] - 1.2, N_END + 1.0
tap("ptap1", SUB_LEFT, 1.6, SUB_LEFT + 1.0, n_top)
tap("ptap1", SUB_RIGHT, 1.6, SUB_RIGHT + 1.0, n_top)
tap("ptap1", SUB_LEFT, 0.0, SUB_RIGHT + 1.0, 1.0)
box(M1, SUB_LEFT + 0.2, 0.5, SUB_LEFT + 0.8, 2.0)
box(M1, SUB_RIGHT + 0.2, 0.5, SUB_RIGHT + 0.8, 2.0)
label(M1, "vssa", SUB_LEFT + 2.0, 0.2, SUB_LEFT + 3.0, 0.8)

# kick device, a long narrow gate beside the right substrate tap
KICK_X, KICK_Y = SUB_RIGHT + 2.0, 6.0
place("nmos", {"w": "0.3u", "l": "6u", "ng": "1"}, KICK_X, KICK_Y)
box(M1, SUB_RIGHT + 0.2, KICK_Y, KICK_X + 0.23, KICK_Y + 0.3)
drain_x = KICK_X + 6.53
box(M1, drain_x - 0.145, KICK_Y - 0.05, drain_x + 0.145, KICK_Y + 0.35)
via(V1, drain_x, KICK_Y + 0.15)
box(M2, drain_x - 0.3, KICK_Y - 0.1, drain_x + 0.3, BAR_N[1])
box(POLY, KICK_X + 3.0, KICK_Y - 0.8, KICK_X + 3.7, KICK_Y)
via(CONT, KICK_X + 3.35, KICK_Y - 0.45, 0.16)
box(M1, KICK_X + 3.1, KICK_Y - 1.6, KICK_X + 3.6, KICK_Y - 0.3)
label(M1, "kick", KICK_X + 3.1, KICK_Y - 1.6, KICK_X + 3.6, KICK_Y - 1.1)

# ports only, so drop the PCells' own annotation texts
top.flatten(True)
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 2:
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            top.shapes(index).erase(shape)
layout.write(sys.argv[1])
