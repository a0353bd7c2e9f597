#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ladder_units  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": 1, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
PIN, TEXT = 2, 25

# unit row
PITCH = 3.5
NEAR_STUB = 0.6
FAR_STUB = 2.0
ROW_GAP = 2.08

# channel and capacitor rows, from the unit row outward
TIE_BASE = 1.1
TIE_HEIGHT = 0.6
TRACK_BASE = 3.0
TRACK_PITCH = 0.44
WIRE = 0.2
CUT = 0.19
STRAP = 1.64
RAIL = 2.0
CAP_PITCH = 20.0
PLATE = 0.6


def um(value):
    return int(round(value * 1000))


class Side:
    """One ladder and its capacitors; the replica side is the main side mirrored about the row gap."""

    def __init__(self, top, layout, axis, mirrored):
        self.top = top
        self.layout = layout
        self.axis = axis
        self.mirrored = mirrored

    def y(self, value):
        return 2 * self.axis - value if self.mirrored else value

    def box(self, layer, x1, y1, x2, y2, purpose=0):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        index = self.layout.layer(LAYERS[layer], purpose)
        self.top.shapes(index).insert(db.Box(um(min(x1, x2)), um(ya), um(max(x1, x2)), um(yb)))

    def via(self, cut, lower, upper, x, y, lower_pad, upper_pad):
        """A cut with its pads given as (width, height) on the metals below and above."""
        half = CUT / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer, (w, h) in ((lower, lower_pad), (upper, upper_pad)):
            self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2, PIN)
        index = self.layout.layer(LAYERS[layer], TEXT)
        self.top.shapes(index).insert(db.Text(name, um((x1 + x2) / 2), um(self.y((y1 + y2) / 2))))

    def place(self, cell, x, y, height):
        """A PCell at x, with its lower edge at y on the main side, never rotated or flipped."""
        low = self.y(y + height) if self.mirrored else y
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(low))))


def positions(count):
    """Array position of every chain unit: odd units fill from the left end, even ones from the right."""
    return [i // 2 if i % 2 == 0 else count - 1 - i // 2 for i in range(count)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    design, unit = ladder_units.build()
    taps = [f"t{c}" for c in range(ladder_units.CODES)]
    junctions = ladder_units.junction_names("jm")
    _, edges = ladder_units.ladder_instances(design, unit, "vss", "vdd", taps, "rm", junctions)
    count = len(edges)
    place = positions(count)
    length = unit["l"]
    width = unit["w"]

    # centroid of the units below each tap
    centre = (count - 1) / 2
    for c, tap in enumerate(taps):
        below = 1 + max(i for i, (_, upper) in enumerate(edges) if upper == tap)
        offset = sum(place[:below]) / below - centre
        print(f"{tap}: {below} units below, centroid offset {offset:+.2f} pitches")

    # kit cells
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ladder")
    resistor = layout.create_cell("rhigh", "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    up, down, _ = ladder_units.compensation(design, unit)
    sides_up = [float(f"{ladder_units.mim_side(c):.2f}") for c in up]
    sides_down = [float(f"{ladder_units.mim_side(c):.2f}") for c in down]
    caps = {}
    for side in sides_up + sides_down:
        if side not in caps:
            caps[side] = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.2f}u", "l": f"{side:.2f}u"})
    columns = count + 2
    right = columns * PITCH
    spine = right + 2.0
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{spine + 3.5:.2f}u", "l": f"{TIE_HEIGHT}u"})

    # nets in chain order, one channel track each. the wiring charge of these tracks is part of the
    # compensation, so after a change here the generator's WIRE_CHARGE must be read again (--wiring)
    nets = []
    for a, b in edges:
        for net in (a, b):
            if net not in nets:
                nets.append(net)
    track_y = {net: length + TRACK_BASE + TRACK_PITCH * i for i, net in enumerate(nets)}

    # head contacts of the rhigh cell, and the metal of the tie
    far_head = -0.28
    near_head = length + 0.28
    tie_metal = length + TIE_BASE + 0.3

    # capacitor columns over the middle of the array, taps then junctions
    held = taps + junctions
    middle = right / 2
    cap_x = [middle + (c - (len(held) - 1) / 2) * CAP_PITCH for c in range(len(held))]
    inner_rail = track_y[nets[-1]] + 1.5
    cap_base = inner_rail + RAIL + PLATE
    outer_rail = cap_base + max(sides_down) + 2 * PLATE + 1.0 + max(sides_up) + 2 * PLATE
    cap_left = cap_x[0] - max(sides_down) / 2 - 2.0
    cap_right = cap_x[-1] + max(sides_down) / 2 + 2.0

    # stubs from every head to its track
    spans = {net: [] for net in nets}
    for index, (lower, upper) in enumerate(edges):
        x = (place[index] + 1) * PITCH
        spans[upper].append(x + NEAR_STUB)
        spans[lower].append(x + FAR_STUB)
    for c, net in enumerate(held):
        spans[net].append(cap_x[c])

    axis = -ROW_GAP / 2
    main_side = Side(top, layout, axis, False)
    replica_side = Side(top, layout, axis, True)
    replica_name = {"vss": "vref", "vdd": "vref"}
    replica_name.update({tap: f"r{c}" for c, tap in enumerate(taps)})

    for side in (main_side, replica_side):
        # units and the two dummies
        for column in range(columns):
            side.place(resistor, column * PITCH, 0, length)
        for index, (lower, upper) in enumerate(edges):
            x = (place[index] + 1) * PITCH
            for stub, head, net in ((x + NEAR_STUB, near_head, upper), (x + FAR_STUB, far_head, lower)):
                side.via("Via1", "Metal1", "Metal2", stub, head, (0.4, 0.4), (0.4, 0.4))
                side.via("Via2", "Metal2", "Metal3", stub, head, (0.4, 0.4), (WIRE, 0.29))
                side.box("Metal3", stub - WIRE / 2, head, stub + WIRE / 2, track_y[net] + 0.145)
                side.via("Via3", "Metal3", "Metal4", stub, track_y[net], (WIRE, 0.29), (0.29, WIRE))

        # tracks
        for net in nets:
            y = track_y[net]
            side.box("Metal4", min(spans[net]) - 0.2, y - WIRE / 2, max(spans[net]) + 0.2, y + WIRE / 2)

        # substrate tie along the row, dummies tied to it
        side.place(tie, -1.5, length + TIE_BASE, TIE_HEIGHT)
        for x in (-0.75, right + 0.15):
            side.box("Metal1", x, far_head - 0.13, x + 0.3, tie_metal + 0.13)
        side.box("Metal1", -0.75, far_head - 0.13, 0.1, far_head + 0.13)
        side.box("Metal1", -0.75, near_head - 0.13, 0.1, near_head + 0.13)
        side.box("Metal1", right - PITCH + 2.5, far_head - 0.13, right + 0.45, far_head + 0.13)
        side.box("Metal1", right - PITCH + 2.5, near_head - 0.13, right + 0.45, near_head + 0.13)
        for cut, lower, upper in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"),
                                  ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")):
            side.via(cut, lower, upper, spine + 1.0, tie_metal, (0.4, 0.4), (0.4, 0.4))

        # compensation capacitors, top plate strapped to the tap or junction track
        for c, net in enumerate(held):
            x = cap_x[c]
            y = track_y[net]
            low, high = sides_down[c], sides_up[c]
            side.place(caps[low], x - low / 2, cap_base, low)
            high_base = outer_rail - PLATE - high
            side.place(caps[high], x - high / 2, high_base, high)
            side.via("Via4", "Metal4", "Metal5", x, y, (0.29, WIRE), (0.62, 0.62))
            side.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            side.box("TopMetal1", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, high_base + high / 2)
            if net in taps:
                name = net if side is main_side else replica_name[net]
                side.label("TopMetal1", name, x - STRAP / 2, y + 2.0, x + STRAP / 2, y + 4.0)

        # plate rails
        side.box("Metal5", cap_left, inner_rail, spine + 2.0, inner_rail + RAIL)

    # main side: the vdd plate rail, tied to the top of the ladder on the left
    top_track = track_y["vdd"]
    main_side.box("Metal5", -5.5, outer_rail, cap_right, outer_rail + RAIL)
    main_side.box("Metal5", -5.5, top_track - 0.4, -3.5, outer_rail)
    main_side.box("Metal4", -4.7, top_track - WIRE / 2, min(spans["vdd"]), top_track + WIRE / 2)
    main_side.via("Via4", "Metal4", "Metal5", -4.5, top_track, (0.29, WIRE), (0.4, 0.4))
    main_side.label("Metal5", "vdd", cap_left, outer_rail, cap_left + 4.0, outer_rail + RAIL)

    # main side: the bottom of the ladder to the vss spine, which also takes every replica rail
    bottom_track = track_y["vss"]
    main_side.box("Metal4", max(spans["vss"]), bottom_track - WIRE / 2, spine + 1.2, bottom_track + WIRE / 2)
    main_side.via("Via4", "Metal4", "Metal5", spine + 1.0, bottom_track, (0.29, WIRE), (0.4, 0.4))
    replica_side.box("Metal5", cap_left, outer_rail, spine + 2.0, outer_rail + RAIL)
    main_side.box("Metal5", spine, replica_side.y(outer_rail + RAIL), spine + 2.0, inner_rail + RAIL)
    main_side.label("Metal5", "vss", spine, 0.0, spine + 2.0, 4.0)

    # replica side: both ends of the replica on vref
    for net in ("vss", "vdd"):
        y = track_y[net]
        replica_side.box("Metal4", -2.7, y - WIRE / 2, min(spans[net]), y + WIRE / 2)
        replica_side.via("Via3", "Metal3", "Metal4", -2.5, y, (WIRE, 0.29), (0.29, WIRE))
    replica_side.box("Metal3", -2.6, bottom_track - 0.145, -2.4, top_track + 0.145)
    replica_side.label("Metal3", "vref", -2.6, bottom_track + 1.0, -2.4, bottom_track + 3.0)

    box = top.bbox()
    print(f"array {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, {count} units a ladder, "
          f"{columns} columns")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
