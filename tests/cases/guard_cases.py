#!/usr/bin/env python3
import os
import random
import sys

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI1, MCON, MET1, NPC, PSDM, NSDM = (67, 20), (67, 44), (68, 20), (95, 20), (94, 20), (93, 44)
MET1_LABEL = (68, 5)
CONTACT = 0.17


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(text, x, y))


def contact(cell, layer, x, y):
    half = CONTACT / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


# NMOS FINGER
# W 2 um, L 0.5 um; the gate is brought up to a poly contact and a met1 pad.
def nmos(cell, x, y, gate_net):
    box(cell, DIFF, x, y, x + 1.5, y + 2.0)
    box(cell, NSDM, x - 0.125, y - 0.125, x + 1.625, y + 2.125)
    box(cell, POLY, x + 0.5, y - 0.13, x + 1.0, y + 2.6)
    for column in (x + 0.25, x + 1.25):
        contact(cell, LICON, column, y + 1.0)
        box(cell, LI1, column - 0.085, y + 0.5, column + 0.085, y + 1.5)
    box(cell, NPC, x + 0.4, y + 2.2, x + 1.1, y + 2.8)
    contact(cell, LICON, x + 0.75, y + 2.45)
    box(cell, LI1, x + 0.6, y + 2.3, x + 0.9, y + 2.6)
    contact(cell, MCON, x + 0.75, y + 2.45)
    box(cell, MET1, x + 0.55, y + 2.25, x + 0.95, y + 2.95)
    if gate_net:
        label(cell, MET1_LABEL, gate_net, x + 0.75, y + 2.6)


# P-TAP RING
# Tap, li1 and met1 frames 0.5 um wide, tied together by a row of contacts.
def ring(cell, left, bottom, right, top, net="vss", gap=False):
    width = 0.5
    sides = [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom, left + width, top),
        (right - width, bottom, right, top),
    ]
    for side in sides:
        box(cell, TAP, *side)
        box(cell, PSDM, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        box(cell, LI1, *side)
        box(cell, MET1, *side)
    middle = width / 2
    pitch = 0.5
    for x0, y0, x1, y1 in sides:
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        for step in range(1, int(length / pitch)):
            x = x0 + step * pitch if horizontal else x0 + middle
            y = y0 + middle if horizontal else y0 + step * pitch
            contact(cell, LICON, x, y)
            contact(cell, MCON, x, y)
    if net:
        label(cell, MET1_LABEL, net, left + middle, bottom + middle)


# SUBSTRATE TIE
# An open p-tap strip outside the ring, so that vss exists when the ring is gone.
def strip(cell, net):
    box(cell, TAP, 9.0, -2.0, 9.5, 5.0)
    box(cell, PSDM, 8.875, -2.125, 9.625, 5.125)
    box(cell, LI1, 9.0, -2.0, 9.5, 5.0)
    box(cell, MET1, 9.0, -2.0, 9.5, 5.0)
    for step in range(1, 14):
        contact(cell, LICON, 9.25, -2.0 + step * 0.5)
        contact(cell, MCON, 9.25, -2.0 + step * 0.5)
    if net:
        label(cell, MET1_LABEL, net, 9.25, 1.5)


# CASES
def pair_cell(layout, name, ring_around, inputs=("inp", "inn"), ring_net="vss", strip_net="vss"):
    cell = layout.create_cell(name)
    nmos(cell, 0.0, 0.0, inputs[0])
    nmos(cell, 4.0, 0.0, inputs[1])
    strip(cell, strip_net)
    frames = {"both": (-2.0, 7.5), "a": (-2.0, 2.75), "b": (2.75, 7.5)}
    if ring_around in frames:
        left, right = frames[ring_around]
        ring(cell, left, -2.0, right, 5.0, ring_net)
        if ring_net and ring_net == strip_net:
            box(cell, MET1, right, -2.0, 9.0, -1.5)
    return cell


def no_pair_cell(layout, name):
    cell = pair_cell(layout, name, "both", inputs=("", ""))
    for text, x in (("inp", 11.0), ("inn", 13.0)):
        box(cell, MET1, x, 0.0, x + 1.0, 1.0)
        label(cell, MET1_LABEL, text, x + 0.5, 0.5)
    return cell


def write(directory, name, build):
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout, name)
    path = os.path.join(directory, name + ".gds")
    layout.write(path)
    print(path)


def main():
    directory = sys.argv[1] if len(sys.argv) > 1 else "build/tests/guard"
    os.makedirs(directory, exist_ok=True)

    write(directory, "guard_pair", lambda layout, name: pair_cell(layout, name, "both"))
    write(directory, "guard_ring_a_only", lambda layout, name: pair_cell(layout, name, "a"))
    write(directory, "guard_ring_b_only", lambda layout, name: pair_cell(layout, name, "b"))
    write(directory, "guard_ring_floating", lambda layout, name: pair_cell(layout, name, "both", ring_net=""))
    write(directory, "guard_no_ring", lambda layout, name: pair_cell(layout, name, "none"))
    write(directory, "guard_no_pair", no_pair_cell)
    write(directory, "guard_no_labels", lambda layout, name: pair_cell(layout, name, "both", inputs=("", ""), ring_net="", strip_net=""))

    # A valid header and first records, cut off in the middle of the cell.
    with open(os.path.join(directory, "guard_pair.gds"), "rb") as stream:
        head = stream.read(300)
    path = os.path.join(directory, "guard_truncated.gds")
    with open(path, "wb") as stream:
        stream.write(head)
    print(path)

    # Fixed seed, so that every run gives the same bytes.
    generator = random.Random(130)
    path = os.path.join(directory, "guard_garbled.gds")
    with open(path, "wb") as stream:
        stream.write(bytes(generator.randrange(256) for _ in range(64)))
    print(path)


if __name__ == "__main__":
    main()
