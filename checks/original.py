#!/usr/bin/env python3
import os
import sys

import klayout.db as db

from gdscheck import Failure, main, read, top_cell

# GDS LAYERS
LAYERS = {
    "diffusion": [(65, 20), (65, 44)],
    "poly": [(66, 20)],
    "met1": [(68, 20)],
}

KIT = ["sky130_fd_sc_hd", "sky130_fd_pr"]
GRID = 0.001  # um, the kit's database unit
ORIENTATIONS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


# INPUT
def own_cells(layout, path, name):
    top = top_cell(layout, path, name)
    below = sorted((layout.cell(index) for index in top.called_cells()), key=lambda cell: cell.name)
    return [top] + below


# GEOMETRY
# Each cell is taken with its whole tree below it, so a subcell counts as drawn where it is placed.
def drawn(layout, cell):
    regions = []
    for pairs in LAYERS.values():
        region = db.Region()
        for pair in pairs:
            index = layout.find_layer(*pair)
            if index is not None:
                region.insert(db.RecursiveShapeIterator(layout, cell, index))
        region.merge()
        if abs(layout.dbu - GRID) > 1e-9:
            region.transform(db.ICplxTrans(layout.dbu / GRID))
        regions.append(region)
    return regions


def placed(regions, orientation):
    turned = [region.transformed(orientation) for region in regions]
    box = db.Box()
    for region in turned:
        box += region.bbox()
    move = db.Trans(-box.left, -box.bottom)
    return [region.transformed(move) for region in turned]


def signature(regions):
    box = db.Box()
    for region in regions:
        box += region.bbox()
    sides = sorted((box.width(), box.height()))
    return tuple(sides) + tuple(region.area() for region in regions)


def empty(regions):
    return all(region.is_empty() for region in regions)


# CHECK
def check(path, name):
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    layout = read(path, "GDS file")
    ours = []
    for cell in own_cells(layout, path, name):
        regions = drawn(layout, cell)
        if empty(regions):
            print("note: cell %s holds no diffusion, poly or met1 and is not compared" % cell.name)
            continue
        ours.append((cell.name, regions, placed(regions, db.Trans())))
    if not ours:
        raise Failure("no cell of %s holds diffusion, poly or met1, so nothing was compared" % path, 2)
    wanted = {signature(regions) for _, regions, _ in ours}

    compared = 0
    matches = []
    for library in KIT:
        kit_path = os.path.join(root, "sky130A", "libs.ref", library, "gds", library + ".gds")
        kit = read(kit_path, "kit library")
        if kit.cells() == 0:
            raise Failure("kit library %s holds no cell" % kit_path, 2)
        blank = 0
        for kit_cell in kit.each_cell():
            regions = drawn(kit, kit_cell)
            if empty(regions):
                blank += 1
                continue
            compared += 1
            if signature(regions) not in wanted:
                continue

            # exact comparison
            for own_name, own_regions, own_placed in ours:
                if signature(own_regions) != signature(regions):
                    continue
                turns = []
                for orientation in ORIENTATIONS:
                    turned = placed(regions, orientation)
                    if all((mine ^ theirs).is_empty() for mine, theirs in zip(own_placed, turned)):
                        turns.append(orientation.to_s().split()[0].upper())
                if turns:
                    matches.append("%s equals kit cell %s (%s)" % (own_name, kit_cell.name, ", ".join(turns)))
                    print(matches[-1])
        print("kit %s: %d cells, %d without diffusion, poly or met1 left out" % (library, kit.cells(), blank))

    if compared == 0:
        raise Failure("no kit cell holds diffusion, poly or met1, so nothing was compared", 2)
    if matches:
        raise Failure("; ".join(matches))
    return "%d cells against %d kit cells" % (len(ours), compared)


if __name__ == "__main__":
    sys.exit(main("original", check))
