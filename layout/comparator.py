"""Comparator layout, kit PCells in two rows with a routing channel between them."""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
NWELL = layout.layer(31, 0)
PIN = {METAL1: layout.layer(8, 2), METAL3: layout.layer(30, 2)}
TEXT = {METAL1: layout.layer(8, 25), METAL3: layout.layer(30, 25)}

STRAP = 0.28
TRACK_PITCH = 0.6
GAP = 0.6


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


# devices, from the axis outwards
# Both rows are mirror images about one axis, with the set side on the left
# and the reset side on the right, so setb and resetb (and xset and xreset)
# see the same wiring. Every pair that must match is split into two units
# whose centroids fall on the axis (XM4 and XM5, XM1 and XM2, XM6 and XM7).
# The schematic's XM4 (6u, two fingers) is two 3u units here, merged again
# by LVS. Each unit: name, width, length, drain, gate, source.
nmos_centre = ("XM3", 1.0, 0.5, "tail", "clk", "vssa")
nmos_left = [
    ("XM2a", 1.5, 0.4, "xreset", "inn", "tail"),
    ("XM1a", 1.5, 0.4, "xset", "inp", "tail"),
    ("XM5a", 3.0, 0.6, "resetb", "setb", "xreset"),
    ("XM4a", 3.0, 0.6, "setb", "resetb", "xset"),
    ("XM13", 0.74, 0.13, "set", "setb", "vssa"),
    ("XM23", 0.74, 0.13, "qb", "q", "vssa"),
    ("XM22", 0.74, 0.13, "qb", "set", "vssa"),
]
nmos_right = [
    ("XM2b", 1.5, 0.4, "xreset", "inn", "tail"),
    ("XM1b", 1.5, 0.4, "xset", "inp", "tail"),
    ("XM5b", 3.0, 0.6, "resetb", "setb", "xreset"),
    ("XM4b", 3.0, 0.6, "setb", "resetb", "xset"),
    ("XM15", 0.74, 0.13, "reset", "resetb", "vssa"),
    ("XM19", 0.74, 0.13, "q", "qb", "vssa"),
    ("XM18", 0.74, 0.13, "q", "reset", "vssa"),
]
pmos_left = [
    ("XM7a", 1.0, 0.2, "resetb", "setb", "vdda"),
    ("XM6a", 1.0, 0.2, "setb", "resetb", "vdda"),
    ("XM10", 0.3, 0.13, "xset", "clk", "vdda"),
    ("XM8", 0.3, 0.13, "setb", "clk", "vdda"),
    ("XM12", 1.12, 0.13, "set", "setb", "vdda"),
    ("XM20", 2.24, 0.13, "pqb", "set", "vdda"),
    ("XM21", 2.24, 0.13, "qb", "q", "pqb"),
]
pmos_right = [
    ("XM7b", 1.0, 0.2, "resetb", "setb", "vdda"),
    ("XM6b", 1.0, 0.2, "setb", "resetb", "vdda"),
    ("XM11", 0.3, 0.13, "xreset", "clk", "vdda"),
    ("XM9", 0.3, 0.13, "resetb", "clk", "vdda"),
    ("XM14", 1.12, 0.13, "reset", "resetb", "vdda"),
    ("XM16", 2.24, 0.13, "pq", "reset", "vdda"),
    ("XM17", 2.24, 0.13, "q", "qb", "pq"),
]
nmos_units = nmos_left + nmos_right + [nmos_centre]
pmos_units = pmos_left + pmos_right

# channel tracks, bottom to top
# Nested around setb and resetb, so each net of a matched pair has the mirror
# neighbour of its partner. q and qb stay away from setb and resetb: with q
# beside resetb, 2.5 fF coupled the last decision into the next one.
tracks = ["tail", "inp", "set", "xset", "setb", "resetb", "xreset", "reset",
          "inn", "clk", "pqb", "pq", "qb", "q"]

nmos_height = max(unit[1] for unit in nmos_units)
pmos_height = max(unit[1] for unit in pmos_units)
tap_y = 0.0
nmos_y = tap_y + 0.78 + 0.9
channel_bottom = nmos_y + nmos_height + 1.2
track_y = {net: channel_bottom + TRACK_PITCH * (index + 0.5) for index, net in enumerate(tracks)}
channel_top = channel_bottom + TRACK_PITCH * len(tracks)
pmos_y = channel_top + 1.2
pmos_top = pmos_y + pmos_height
ntap_y = pmos_top + 1.0

terminals = []  # net, x, y, PMOS side


def footprint(unit):
    return 0.68 + unit[2] + 0.68


def place(unit, x, y, pmos, mirror):
    """Place one unit from x on, with its drain and source at the active
    edges and a poly head on the channel side, contacted beside the active
    (on the right, or on the left when mirrored)."""
    _, width, length, drain, gate, source = unit
    device = "pmos" if pmos else "nmos"
    cell = layout.create_cell(device, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    active = 0.68 + length
    device_x = x + 0.68 if mirror else x
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(device_x, y)))
    gate_x = device_x - 0.5 if mirror else device_x + active + 0.5
    columns = ((drain, device_x + 0.15), (source, device_x + active - 0.15)) if mirror else \
        ((source, device_x + 0.15), (drain, device_x + active - 0.15))

    # poly head and gate contact
    if pmos:
        head_low, head_high = y - 0.18 - 0.36, y - 0.18
    else:
        head_low, head_high = y + width + 0.18, y + width + 0.18 + 0.36
    finger = device_x + 0.34
    box(POLY, min(finger, gate_x - 0.18), head_low, max(finger + length, gate_x + 0.18), head_high)
    box(POLY, finger, min(head_low, y), finger + length, max(head_high, y + width))
    gate_y = (head_low + head_high) / 2
    square(CONT, gate_x, gate_y, 0.08)
    square(METAL1, gate_x, gate_y, 0.155)
    terminals.append((gate, gate_x, gate_y, pmos))

    # drain and source
    for net, column in columns:
        if net in ("vssa", "vdda"):
            rail_y = tap_y + 0.39 if net == "vssa" else ntap_y + 0.5
            box(METAL1, column - 0.08, y + width / 2, column + 0.08, rail_y)
        else:
            contact_y = y + width / 2
            # taller than wide, so a landing on a 0.3 um device keeps the Metal1 minimum area
            box(METAL1, column - 0.145, contact_y - 0.16, column + 0.145, contact_y + 0.16)
            terminals.append((net, column, contact_y, pmos))


def place_row(left, right, y, pmos, start):
    """Left half leftwards from start, right half rightwards, mirrored."""
    x = axis - start
    for unit in left:
        x -= footprint(unit)
        place(unit, x, y, pmos, False)
        x -= GAP
    low = x + GAP
    x = axis + start
    for unit in right:
        place(unit, x, y, pmos, True)
        x += footprint(unit) + GAP
    return low, x - GAP


axis = 20.0
nmos_low, nmos_high = place_row(nmos_left, nmos_right, nmos_y, False, footprint(nmos_centre) / 2 + GAP)
place(nmos_centre, axis - footprint(nmos_centre) / 2, nmos_y, False, False)
pmos_low, pmos_high = place_row(pmos_left, pmos_right, pmos_y, True, GAP / 2)

# cell origin near the left edge
shift = min(nmos_low, pmos_low) - 1.2
top.transform(db.DTrans(-shift, 0))
terminals = [(net, x - shift, y, pmos) for net, x, y, pmos in terminals]
width = max(nmos_high, pmos_high) - shift + 0.9

# straps into the channel
# NMOS terminals reach their track on Metal2 from below, PMOS terminals on
# Metal4 from above, so the two rows never compete for a column.
spans = {net: [] for net in tracks}
for net, x, y, pmos in terminals:
    ty = track_y[net]
    square(VIA1, x, y, 0.095)
    if not pmos:
        box(METAL2, x - STRAP / 2, y - 0.145, x + STRAP / 2, ty + 0.145)
        square(VIA2, x, ty, 0.095)
    else:
        box(METAL2, x - STRAP / 2, y - 0.3, x + STRAP / 2, y + 0.3)
        square(VIA2, x, y, 0.095)
        box(METAL3, x - STRAP / 2, y - 0.3, x + STRAP / 2, y + 0.3)
        square(VIA3, x, y, 0.095)
        box(METAL4, x - STRAP / 2, ty - 0.145, x + STRAP / 2, y + 0.145)
        square(VIA3, x, ty, 0.095)
    spans[net].append(x)

# tracks, each only as long as its net
port_x = {}
for net in tracks:
    low, high = min(spans[net]), max(spans[net])
    if net in ("inp", "inn", "clk", "q"):
        low = min(low, 0.4)
        port_x[net] = 0.55
    box(METAL3, low - 0.15, track_y[net] - STRAP / 2, high + 0.15, track_y[net] + STRAP / 2)

# taps and well
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width - 0.6:.2f}u", "l": "0.78u"})
top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(0.3, tap_y)))
box(METAL1, 0.3, tap_y + 0.09, width - 0.3, tap_y + 0.69)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{width - 0.6:.2f}u", "l": "1u"})
top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(0.3, ntap_y)))
box(METAL1, 0.3, ntap_y + 0.09, width - 0.3, ntap_y + 0.91)
box(NWELL, 0.0, pmos_y - 0.18 - 0.36 - 0.5, width, ntap_y + 1.0 + 0.4)

# port labels
for net, x in port_x.items():
    y = track_y[net]
    box(PIN[METAL3], x - 0.15, y - STRAP / 2, x + 0.15, y + STRAP / 2)
    top.shapes(TEXT[METAL3]).insert(db.DText(net, db.DTrans(x, y)))
for net, y in (("vssa", tap_y + 0.39), ("vdda", ntap_y + 0.5)):
    box(PIN[METAL1], 0.6, y - 0.2, 1.0, y + 0.2)
    top.shapes(TEXT[METAL1]).insert(db.DText(net, db.DTrans(0.8, y)))

layout.write(sys.argv[1])
