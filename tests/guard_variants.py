#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

TAP, PSDM, NWELL, DIFF, POLY = (65, 44), (94, 20), (64, 20), (65, 20), (66, 20)
LICON, LI1, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
CONTACT = 0.17
MARGIN = 0.2


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def rings(cell):
    ptap = (region(cell, TAP) & region(cell, PSDM)) - region(cell, NWELL)
    return [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]


# CUTS
def cut(cell, area):
    layout = cell.layout()
    for layer in (TAP, LI1, MET1):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.shapes(index)
        drawn = [shape for shape in shapes.each() if not shape.is_text()]
        kept = db.Region()
        for shape in drawn:
            kept.insert(shape.polygon)
            shapes.erase(shape)
        shapes.insert(kept - area)
    for layer in (LICON, MCON):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.shapes(index)
        for shape in [shape for shape in shapes.each() if not shape.is_text()]:
            if not db.Region(shape.polygon).interacting(area).is_empty():
                shapes.erase(shape)


# Pick the hole with the most gate area, then the first straight way out of it that
# crosses the ring exactly once, so that the cut opens that hole to the outside.
def gap_area(cell, polygon):
    dbu = cell.layout().dbu
    gates = region(cell, POLY) & region(cell, DIFF)
    holes = [db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]
    hole = max(holes, key=lambda shape: (gates & db.Region(shape)).area())
    centre = hole.bbox().center()
    outer = polygon.bbox()
    half = int(round(CONTACT / dbu / 2))
    margin = int(round(MARGIN / dbu))
    ways = {
        "down": db.Box(centre.x - half, outer.bottom, centre.x + half, centre.y),
        "up": db.Box(centre.x - half, centre.y, centre.x + half, outer.top),
        "left": db.Box(outer.left, centre.y - half, centre.x, centre.y + half),
        "right": db.Box(centre.x, centre.y - half, outer.right, centre.y + half),
    }
    for name, strip in ways.items():
        pieces = list((db.Region(strip) & db.Region(polygon)).merged().each())
        if len(pieces) != 1:
            continue
        box = pieces[0].bbox()
        if name in ("down", "up"):
            box = db.Box(box.left, box.bottom - margin, box.right, box.top + margin)
        else:
            box = db.Box(box.left - margin, box.bottom, box.right + margin, box.top)
        return name, box
    return None, None


def variant(source, cell_name, target, kind):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        sys.exit("guard_variants: no cell %s in %s" % (cell_name, source))
    cell.flatten(True)
    dbu = layout.dbu
    found = rings(cell)
    if not found:
        sys.exit("guard_variants: no closed p-tap ring in %s" % source)

    for polygon in found:
        if kind == "removed":
            cut(cell, db.Region(polygon))
            print("removed ring at %s" % polygon.bbox().to_dtype(dbu))
        else:
            way, box = gap_area(cell, polygon)
            if box is None:
                sys.exit("guard_variants: no straight cut opens the ring at %s" % polygon.bbox().to_dtype(dbu))
            cut(cell, db.Region(box))
            print("cut ring at %s, %s from its hole" % (box.to_dtype(dbu), way))

    layout.write(target)
    print(target)


def main():
    parser = argparse.ArgumentParser(prog="guard_variants.py")
    parser.add_argument("gds")
    parser.add_argument("directory")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        sys.exit("guard_variants: no GDS file at %s" % arguments.gds)
    os.makedirs(arguments.directory, exist_ok=True)
    stem = os.path.splitext(os.path.basename(arguments.gds))[0]
    for kind in ("removed", "gap"):
        target = os.path.join(arguments.directory, "%s_ring_%s.gds" % (stem, kind))
        variant(arguments.gds, arguments.cell, target, kind)


if __name__ == "__main__":
    main()
