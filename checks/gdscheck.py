import argparse
import os
import sys

import klayout.db as db


class Failure(Exception):
    def __init__(self, reason, status=1):
        super().__init__(reason)
        self.reason = reason
        self.status = status


# INPUT
def read(path, what="GDS file"):
    if not os.path.exists(path):
        raise Failure("no %s at %s" % (what, path), 2)
    if not os.path.isfile(path):
        raise Failure("%s is not a file" % path, 2)

    # KLayout would also take OASIS, CIF or DXF, so the GDS header record is checked first.
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise Failure("%s does not start with a GDS header record" % path, 2)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("cannot read %s as GDS (%s)" % (path, str(error).splitlines()[0]), 2)
    return layout


def top_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise Failure("no cell %s in %s" % (name, path), 2)
        return cell
    tops = list(layout.top_cells())
    if len(tops) == 0:
        raise Failure("%s holds no cell" % path, 2)
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise Failure("%s has %d top cells (%s), name one with --cell" % (path, len(tops), names), 2)
    return tops[0]


# VERDICT
# Exit 0 on a pass, the failure's status on a failure (1 for the layout, 2 for input
# that cannot be judged) and 3 on a crash. The last line always carries the verdict.
class Arguments(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stdout)
        print("%s: FAIL %s" % (self.prog.replace(".py", ""), message))
        sys.exit(2)


def main(name, check):
    parser = Arguments(prog="%s.py" % name)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    try:
        result = check(arguments.gds, arguments.cell)
    except Failure as failure:
        print("%s: FAIL %s" % (name, failure.reason))
        return failure.status
    except Exception as error:
        print("%s: FAIL check stopped: %s: %s" % (name, type(error).__name__, error))
        return 3
    print("%s: PASS %s" % (name, result))
    return 0
