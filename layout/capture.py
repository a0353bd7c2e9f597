#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

pycells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [pycells, os.path.join(pycells, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

WIDTH = 7.2
PITCH = 1.4

# nmos tops and pmos bottoms aligned, with the gate contacts and the q and qb tracks in the gap
Y_NMOS_TOP = 2.6
Y_PMOS = 4.2
Y_Q = 3.1
Y_QB = 3.7
Y_LOW = 1.15
Y_HIGH = 5.55
Y_VDD = 6.6

# strip centres and gate finger of a device, from the left edge of its active area
LEFT = 0.15
RIGHT = 0.66
FINGER = (0.34, 0.47)

parser = argparse.ArgumentParser()
parser.add_argument("-o", "--output", required=True)
args = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("capture")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
METAL = {1: (8, 0), 2: (10, 0)}
VIA1 = layout.layer(19, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def metal(level, x1, y1, x2, y2):
    rect(layout.layer(*METAL[level]), x1, y1, x2, y2)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(x, y):
    square(VIA1, x, y, 0.095)
    square(layout.layer(*METAL[1]), x, y, 0.155)
    square(layout.layer(*METAL[2]), x, y, 0.145)


def strip(x, y1, y2):
    metal(1, x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def pin(x1, y1, x2, y2, name):
    rect(layout.layer(8, 2), x1, y1, x2, y2)
    top.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def device(name, width):
    return layout.create_cell(name, "SG13_dev", {"w": width, "l": "0.13u", "ng": 1})


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# one column a gate: (nmos width, pmos width, side and row of the gate contact)
columns = [
    ("1u", "1u", LEFT, Y_QB),       # sn: mn1, mp1
    ("1u", "0.5u", 0.405, Y_QB),    # qb: mn2, mp2
    ("1u", "0.5u", 0.405, Y_Q),     # q: mn4, mp4
    ("1u", "1u", LEFT, Y_Q),        # rn: mn3, mp3
    ("1u", "2u", LEFT, Y_QB),       # qb: mn5, mp5 (output driver)
]
x = [0.4 + PITCH * k for k in range(len(columns))]
bottoms = []
tops = []

for k, (wn, wp, contact_x, contact_y) in enumerate(columns):
    height_n = float(wn[:-1])
    height_p = float(wp[:-1])
    place(device("nmos", wn), x[k], Y_NMOS_TOP - height_n)
    place(device("pmos", wp), x[k], Y_PMOS)
    bottoms.append(Y_NMOS_TOP - height_n)
    tops.append(Y_PMOS + height_p)

    # gate finger through the gap, contact beside it or on it
    rect(POLY, x[k] + FINGER[0], Y_NMOS_TOP, x[k] + FINGER[1], Y_PMOS)
    xc = x[k] + contact_x
    rect(POLY, min(xc - 0.15, x[k] + FINGER[0]), contact_y - 0.15, max(xc + 0.15, x[k] + FINGER[1]), contact_y + 0.15)
    square(CONT, xc, contact_y, 0.08)
    square(layout.layer(*METAL[1]), xc, contact_y, 0.155)

# rails, wells and body ties
metal(1, 0, 0, WIDTH, 0.8)
metal(1, 0, Y_VDD, WIDTH, Y_VDD + 0.8)
rect(NWELL, 0, Y_NMOS_TOP + 0.9, WIDTH, Y_VDD + 1.1)
for xt in (1.3, 4.1):
    place(layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"}), xt, 0.01)
place(layout.create_cell("ntap1", "SG13_dev", {"w": "5u", "l": "0.78u"}), 1.1, Y_VDD + 0.01)

# one p+ implant over every pmos, because the devices' own implants sit closer than pSD.b allows
rect(PSD, x[0] - 0.18, Y_PMOS - 0.3, x[4] + 0.99, max(tops[:4]) + 0.3)
rect(PSD, x[4] - 0.18, Y_PMOS - 0.3, x[4] + 0.99, tops[4] + 0.3)

# supply strips
for k, side in ((1, RIGHT), (2, LEFT), (4, LEFT)):
    strip(x[k] + side, 0.8, bottoms[k])
for k in range(5):
    strip(x[k] + (RIGHT if k == 1 else LEFT), tops[k], Y_VDD)

# m1: mn1 to mn2, m2: mn4 to mn3
for a, b in ((x[0] + LEFT, x[1] + LEFT), (x[2] + RIGHT, x[3] + LEFT)):
    strip(a, bottoms[0], Y_LOW - 0.1)
    strip(b, bottoms[0], Y_LOW - 0.1)
    metal(1, a - 0.08, Y_LOW - 0.1, b + 0.08, Y_LOW + 0.1)

# q: mn1 and mp1 drains, mp2 drain above the row, mn4 and mp4 gates on metal2
strip(x[0] + RIGHT, Y_NMOS_TOP, Y_PMOS)
strip(x[0] + RIGHT, tops[0], Y_HIGH + 0.1)
strip(x[1] + LEFT, tops[1], Y_HIGH + 0.1)
metal(1, x[0] + RIGHT - 0.08, Y_HIGH - 0.1, x[1] + LEFT + 0.08, Y_HIGH + 0.1)
via(x[0] + RIGHT, Y_Q)
via(x[2] + 0.405, Y_Q)
metal(2, x[0] + RIGHT - 0.155, Y_Q - 0.17, x[2] + 0.405 + 0.155, Y_Q + 0.17)

# qb: mn3 and mp3 drains, mp4 drain, gates of mn2, mp2, mn5 and mp5 on metal2
strip(x[3] + RIGHT, Y_NMOS_TOP, Y_PMOS)
strip(x[2] + RIGHT, Y_QB, Y_PMOS)
for xv in (x[1] + 0.405, x[2] + RIGHT, x[3] + RIGHT, x[4] + LEFT):
    via(xv, Y_QB)
metal(2, x[1] + 0.405 - 0.155, Y_QB - 0.17, x[4] + LEFT + 0.155, Y_QB + 0.17)

# output
strip(x[4] + RIGHT, Y_NMOS_TOP, Y_PMOS)

# ports
pin(x[0] + LEFT - 0.08, Y_QB - 0.08, x[0] + LEFT + 0.08, Y_QB + 0.08, "sn")
pin(x[3] + LEFT - 0.08, Y_Q - 0.08, x[3] + LEFT + 0.08, Y_Q + 0.08, "rn")
pin(x[4] + RIGHT - 0.08, Y_Q, x[4] + RIGHT + 0.08, Y_QB, "flag")
pin(0.2, 0.2, 0.6, 0.6, "vss")
pin(0.2, Y_VDD + 0.2, 0.6, Y_VDD + 0.6, "vdd")

os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
layout.write(args.output)
bbox = top.dbbox()
print(f"capture {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
