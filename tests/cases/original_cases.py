#!/usr/bin/env python3
import os
import sys

import klayout.db as db

from gds_shapes import box, write

KIT_CELL = "sky130_fd_sc_hd__inv_1"
DIFF, POLY, MET1, MET2 = (65, 20), (66, 20), (68, 20), (69, 20)
LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_pr"]


def kit_library(root, library):
    return os.path.join(root, "sky130A", "libs.ref", library, "gds", library + ".gds")


# KIT CELL COPY
# The kit cell is read again for every case, so that one case never sees the edits of another.
def copy(name):
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    kit = db.Layout()
    kit.read(kit_library(root, "sky130_fd_sc_hd"))
    source = kit.cell(KIT_CELL)
    if source is None:
        raise SystemExit("no cell %s in the kit" % KIT_CELL)
    source.flatten(True)

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    cell.copy_shapes(source)
    return layout, cell


def merged(cell, layer):
    return db.Region(cell.shapes(cell.layout().layer(*layer))).merged()


def remove_one(cell, layer):
    shapes = cell.shapes(cell.layout().layer(*layer))
    before = merged(cell, layer)
    shapes.erase(next(shapes.each()))
    if (merged(cell, layer) ^ before).is_empty():
        raise SystemExit("removing a %d/%d shape left %s unchanged" % (layer + (cell.name,)))


def move_one(cell, layer, step):
    shapes = cell.shapes(cell.layout().layer(*layer))
    before = merged(cell, layer)
    shape = next(shapes.each())
    shapes.transform(shape, db.Trans(step, 0))
    if (merged(cell, layer) ^ before).is_empty():
        raise SystemExit("moving a %d/%d shape left %s unchanged" % (layer + (cell.name,)))


# CASES
def main():
    directory = sys.argv[1] if len(sys.argv) > 1 else "build/tests/original"
    os.makedirs(directory, exist_ok=True)

    layout, _ = copy("own_inverter")
    write(layout, directory, "original_copy")

    # turned by 90 degrees, mirrored and moved (M45)
    layout, cell = copy("own_inverter")
    cell.transform(db.Trans(1, True, 12345, -6789))
    write(layout, directory, "original_copy_turned")

    layout, cell = copy("own_inverter")
    remove_one(cell, MET1)
    write(layout, directory, "original_copy_less_met1")

    layout, cell = copy("own_inverter")
    move_one(cell, POLY, 5)
    write(layout, directory, "original_copy_poly_moved")

    # copy as a subcell of our own block
    layout, inverter = copy("own_inverter")
    block = layout.create_cell("own_block")
    block.insert(db.CellInstArray(inverter.cell_index(), db.Trans(3000, 1000)))
    box(block, DIFF, 0.0, 0.0, 2.0, 1.0)
    box(block, POLY, 0.8, -0.2, 1.0, 1.2)
    box(block, MET1, 0.0, 4.0, 6.0, 4.5)
    strap = layout.create_cell("own_strap")
    box(strap, MET2, 0.0, 0.0, 6.0, 0.5)
    block.insert(db.CellInstArray(strap.cell_index(), db.Trans(0, 5000)))
    write(layout, directory, "original_nested")

    layout = db.Layout()
    cell = layout.create_cell("own_blank")
    box(cell, MET2, 0.0, 0.0, 6.0, 0.5)
    write(layout, directory, "original_blank")

    path = os.path.join(directory, "original_garbled.gds")
    with open(path, "w") as stream:
        stream.write("ota_degen_core is not written here\n")
    print(path)

    # KIT FOLDERS
    # nokit holds no library at all, and empty_libraries holds libraries without a single cell.
    os.makedirs(os.path.join(directory, "nokit"), exist_ok=True)
    for library in LIBRARIES:
        path = kit_library(os.path.join(directory, "empty_libraries"), library)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        db.Layout().write(path)
        print(path)


if __name__ == "__main__":
    main()
