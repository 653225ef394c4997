#!/usr/bin/env python3
import os
import random
import shutil
import sys

import klayout.db as db

from gds_shapes import box, write

HVI, DIFF, TAP, POLY = (75, 20), (65, 20), (65, 44), (66, 20)
PSDM, NSDM = (94, 20), (93, 44)
DECK = os.path.join("sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")
HERE = os.path.dirname(os.path.abspath(__file__))


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


# DRAWN PARTS
# A 3 um HVI square holds a thick-oxide p-tap with 0.5 um to spare. The thin-oxide
# p-tap lies to its right, and the poly strip sits inside on the left or runs out
# over the top edge, away from both taps.
def thick_tap(cell):
    box(cell, HVI, 0.0, 0.0, 3.0, 3.0)
    box(cell, TAP, 1.5, 0.5, 2.5, 2.5)
    box(cell, PSDM, 1.375, 0.375, 2.625, 2.625)


def thin_tap(cell, gap):
    left = 3.0 + gap
    box(cell, TAP, left, 0.5, left + 1.0, 2.5)
    box(cell, PSDM, left - 0.125, 0.375, left + 1.125, 2.625)


def poly_strip(cell, crossing):
    box(cell, POLY, 0.5, 0.5, 1.0, 3.5 if crossing else 2.5)


# CASES
def main():
    directory = sys.argv[1] if len(sys.argv) > 1 else "build/tests/thick_oxide"
    os.makedirs(directory, exist_ok=True)

    # HVI to thin-oxide tap at the limit and 10 nm inside it
    for name, gap in (("thick_tap_180", 0.18), ("thick_tap_170", 0.17)):
        layout, cell = new_cell(name)
        thick_tap(cell)
        thin_tap(cell, gap)
        write(layout, directory, name)

    for name, crossing in (("thick_poly_inside", False), ("thick_poly_crossing", True)):
        layout, cell = new_cell(name)
        thick_tap(cell)
        poly_strip(cell, crossing)
        write(layout, directory, name)

    # two faults drawn in both orders
    layout, cell = new_cell("thick_pair")
    thick_tap(cell)
    thin_tap(cell, 0.17)
    poly_strip(cell, True)
    write(layout, directory, "thick_pair_tap_first")

    layout, cell = new_cell("thick_pair")
    poly_strip(cell, True)
    thin_tap(cell, 0.17)
    thick_tap(cell)
    write(layout, directory, "thick_pair_poly_first")

    # thin oxide only, an n-diff next to a p-tap
    layout, cell = new_cell("thick_none")
    box(cell, DIFF, 0.0, 0.5, 1.0, 2.5)
    box(cell, NSDM, -0.125, 0.375, 1.125, 2.625)
    thin_tap(cell, 0.5)
    write(layout, directory, "thick_none")

    # two top cells, so the cell must be named
    layout, cell = new_cell("thick_tap_180")
    thick_tap(cell)
    thin_tap(cell, 0.18)
    other = layout.create_cell("thick_tap_170")
    thick_tap(other)
    thin_tap(other, 0.17)
    write(layout, directory, "thick_two_tops")

    stream = random.Random(130)
    path = os.path.join(directory, "thick_garbled.gds")
    with open(path, "wb") as output:
        output.write(b"\x13\x37" + bytes(stream.getrandbits(8) for _ in range(4094)))
    print(path)

    path = os.path.join(directory, "thick_truncated.gds")
    with open(path, "wb") as output:
        output.write(b"\x00\x06\x00\x02\x02\x58" + bytes(stream.getrandbits(8) for _ in range(4090)))
    print(path)

    # PDK FOLDERS
    # nokit holds no deck, and each of the others one of the small decks in tests/cases/thick_oxide.
    os.makedirs(os.path.join(directory, "nokit"), exist_ok=True)
    for name in ("crashing", "sleeping", "silent", "partial"):
        path = os.path.join(directory, name + "_deck", DECK)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        shutil.copyfile(os.path.join(HERE, "thick_oxide", name + ".lydrc"), path)
        print(path)


if __name__ == "__main__":
    main()
