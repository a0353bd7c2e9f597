#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

pycells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [pycells, os.path.join(pycells, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

CODES = 8
SLICE = 4.4
WIDTH = CODES * SLICE

# rows, bottom of each active area
Y_NMOS = 1.6
Y_PMOS = 6.3

# left edge of each active area in a slice, with the ref gate mirrored from the tap gate
X_TAP = 0.5
X_REF = SLICE - X_TAP - 0.81
X_INV = SLICE / 2 - 0.66

# buses on metal3 over the nmos row. the lower bus couples more to vss and less to vdd, and at
# these heights signoff's extraction gives tap 11.79 fF and ref 11.77 fF of wiring
Y_TAP_BUS = 3.6
Y_REF_BUS = 4.8

# gate contact rows below the nmos and above the pmos
Y_EN = Y_NMOS - 0.34
Y_ENB = Y_PMOS + 1.0 + 0.34

parser = argparse.ArgumentParser()
parser.add_argument("-o", "--output", required=True)
args = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tapmux")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA = layout.layer(125, 0)
TOP_METAL = layout.layer(126, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def metal(level, x1, y1, x2, y2):
    rect(layout.layer(*METAL[level]), x1, y1, x2, y2)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(level, x, y):
    square(layout.layer(*VIA[level]), x, y, 0.095)
    square(layout.layer(*METAL[level]), x, y, 0.155)
    square(layout.layer(*METAL[level + 1]), x, y, 0.145)


def gate_contact(x, y):
    square(POLY, x, y, 0.15)
    square(CONT, x, y, 0.08)
    square(layout.layer(*METAL[1]), x, y, 0.155)


def pin(level, x1, y1, x2, y2, name):
    number = METAL[level][0]
    rect(layout.layer(number, 2), x1, y1, x2, y2)
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def device(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# kit devices, one variant each
nmos_gate = device("nmos", {"w": "4u", "l": "0.13u", "ng": 1})
pmos_gate = device("pmos", {"w": "1u", "l": "0.13u", "ng": 1})
nmos_inv = device("nmos", {"w": "0.6u", "l": "0.13u", "ng": 2})
pmos_inv = device("pmos", {"w": "1u", "l": "0.13u", "ng": 2})
ptap = device("ptap1", {"w": "0.78u", "l": "0.78u"})
ntap = device("ntap1", {"w": "1u", "l": "0.78u"})


# output capacitors, one past each end of the row: tap's to vdd on the left, ref's to vss on the
# right, each bus reaching its own capacitor over the same length
CAP = 4.27
CAP_GAP = 1.73
Y_CAP = 2.0
X_TAP_CAP = -CAP_GAP - CAP
X_REF_CAP = WIDTH + CAP_GAP
output_cap = device("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"})

# rails, wells and buses along the row
metal(1, X_TAP_CAP - 0.6, 0, X_REF_CAP + CAP + 0.6, 0.8)
metal(1, X_TAP_CAP - 0.6, 8.05, X_REF_CAP + CAP + 0.6, 8.85)
rect(NWELL, 0, 5.95, WIDTH, 9.2)
metal(3, -0.7, Y_TAP_BUS - 0.15, WIDTH - 0.2, Y_TAP_BUS + 0.15)
metal(3, 0.2, Y_REF_BUS - 0.15, WIDTH + 0.7, Y_REF_BUS + 0.15)
pin(1, 0.2, 0.2, 0.6, 0.6, "vss")
pin(1, 0.2, 8.25, 0.6, 8.65, "vdd")
pin(3, 0.2, Y_TAP_BUS - 0.15, 0.6, Y_TAP_BUS + 0.15, "tap")
pin(3, 0.2, Y_REF_BUS - 0.15, 0.6, Y_REF_BUS + 0.15, "ref")

for code in range(CODES):
    x0 = code * SLICE

    # body ties
    place(ptap, x0 + SLICE / 2 - 0.39, 0.01)
    place(ntap, x0 + SLICE / 2 - 0.5, 8.06)

    # transmission gates, tap side and its mirror on the ref side
    for x_gate in (X_TAP, X_REF):
        xg = x0 + x_gate
        place(nmos_gate, xg, Y_NMOS)
        place(pmos_gate, xg, Y_PMOS)
        for strip in (0.07, 0.58):
            metal(1, xg + strip, Y_NMOS, xg + strip + 0.16, Y_PMOS + 1.0)
        gate_contact(xg + 0.405, Y_EN)
        rect(POLY, xg + 0.34, Y_EN, xg + 0.47, Y_NMOS)
        via(1, xg + 0.405, Y_EN)
        gate_contact(xg + 0.405, Y_ENB)
        rect(POLY, xg + 0.34, Y_PMOS + 1.0, xg + 0.47, Y_ENB)
        via(1, xg + 0.405, Y_ENB)

    # tap and ref strips up to their buses
    x_tap = x0 + X_TAP + 0.66
    x_ref = x0 + X_REF + 0.15
    for x, y in ((x_tap, Y_TAP_BUS), (x_ref, Y_REF_BUS)):
        via(1, x, y)
        square(layout.layer(*METAL[2]), x, y, 0.2)
        via(2, x, y)

    # inverter in two fingers, drain on the slice's centre line and a source on either side, so that
    # the tap and ref strips see the same neighbours
    xi = x0 + X_INV
    place(nmos_inv, xi, Y_NMOS)
    place(pmos_inv, xi, Y_PMOS)
    for finger in (0.34, 0.85):
        rect(POLY, xi + finger, Y_EN - 0.15, xi + finger + 0.13, Y_PMOS + 0.68)
    for source in (0.07, 1.09):
        metal(1, xi + source, 0.8, xi + source + 0.16, Y_NMOS)
        metal(1, xi + source, Y_PMOS + 0.5, xi + source + 0.16, 8.05)
    rect(POLY, xi + 0.34, Y_EN - 0.15, xi + 0.98, Y_EN + 0.15)
    metal(1, xi + 0.58, Y_NMOS, xi + 0.74, Y_ENB)
    xd = x0 + SLICE / 2
    gate_contact(xd, Y_EN)
    via(1, xd, Y_EN)
    via(1, xd, Y_ENB)

    # enable and its complement across the slice
    metal(2, x0 + X_TAP + 0.21, Y_EN - 0.17, x0 + X_REF + 0.6, Y_EN + 0.17)
    metal(2, x0 + X_TAP + 0.21, Y_ENB - 0.17, x0 + X_REF + 0.6, Y_ENB + 0.17)

    # ports of the slice
    pin(2, xd - 0.15, Y_EN - 0.17, xd + 0.15, Y_EN + 0.17, f"en{code}")
    pin(1, x0 + X_TAP + 0.07, 4.6, x0 + X_TAP + 0.23, 5.2, f"t{code}")
    pin(1, x0 + X_REF + 0.58, 4.6, x0 + X_REF + 0.74, 5.2, f"r{code}")

# each bus up to topmetal1 and across onto its capacitor's top plate; each bottom plate down to its rail
for x_cap, x_via, y_bus, y_rail in ((X_TAP_CAP, -0.5, Y_TAP_BUS, 8.45), (X_REF_CAP, WIDTH + 0.5, Y_REF_BUS, 0.4)):
    place(output_cap, x_cap, Y_CAP)
    for level in (3, 4):
        square(layout.layer(*VIA[level]), x_via, y_bus, 0.095)
    square(layout.layer(*METAL[4]), x_via, y_bus, 0.2)
    square(layout.layer(*METAL[5]), x_via, y_bus, 0.31)
    square(TOP_VIA, x_via, y_bus, 0.21)
    rect(TOP_METAL, min(x_via - 0.82, x_cap + 2), y_bus - 0.82, max(x_via + 0.82, x_cap + CAP - 2), y_bus + 0.82)
    x_plate = x_cap + CAP / 2
    rect(layout.layer(*METAL[5]), x_plate - 0.3, min(y_rail, Y_CAP), x_plate + 0.3, max(y_rail, Y_CAP + CAP))
    for level in (1, 2, 3, 4):
        square(layout.layer(*VIA[level]), x_plate, y_rail, 0.095)
        square(layout.layer(*METAL[level + 1]), x_plate, y_rail, 0.2)

os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
layout.write(args.output)
bbox = top.dbbox()
print(f"tapmux {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
