import os

import klayout.db as db


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def write(layout, directory, name):
    path = os.path.join(directory, name + ".gds")
    layout.write(path)
    print(path)
