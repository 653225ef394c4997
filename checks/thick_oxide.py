#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db

    from gdscheck import Failure, main, read, top_cell
except ImportError as error:
    print("thick_oxide: FAIL no klayout module in %s (%s)" % (sys.executable, error))
    sys.exit(2)

# THICK-OXIDE RULES OF sky130A.lydrc
# Names as the deck writes them. A rule the deck reports more than once (hvdifftap.21 for
# diff and for tap) is one category, and hvnwel.9 is spelt that way in the deck. The vhvi,
# hv.* and uhvi rules belong to the very- and ultra-high-voltage layers and are left out.
RULES = [
    "hvi.1",  # HVI width
    "hvi.2",  # HVI spacing
    "hvi.4",  # HVI must not overlap the tunnel implant
    "hvnwell.8",  # nwell under HVI to other nwell
    "hvnwel.9",  # HV nwell marker (areaid.hl) outside HVI
    "hvdifftap.14",  # diff width inside HVI
    "hvdifftap.14a",  # p+ diff resistor width inside HVI
    "hvdifftap.15a",  # diff spacing inside HVI
    "hvdifftap.15b",  # n+ to p+ diff spacing inside HVI
    "hvdifftap.16",  # tap abutting diff inside HVI
    "hvdifftap.17",  # HV nwell enclosure of p+ diff
    "hvdifftap.18",  # HV nwell to n+ diff
    "hvdifftap.19",  # HV nwell enclosure of n+ tap
    "hvdifftap.20",  # HV nwell to p+ tap
    "hvdifftap.21",  # diff or tap straddling the HVI edge
    "hvdifftap.22",  # HVI enclosure of diff or tap
    "hvdifftap.23",  # HVI to thin-oxide diff or tap outside it
    "hvdifftap.24",  # thick-oxide n+ diff to nwell
    "hvdifftap.25",  # thick-oxide n+ diff spacing across a p-tap
    "hvpoly.13",  # gate length inside HVI
    "hvpoly.14",  # poly straddling the HVI edge
    "hvntm.1",  # HV n-tip implant width
    "hvntm.2",  # HV n-tip implant spacing
    "hvntm.3",  # hvntm enclosure of thick-oxide n+ diff in nwell
    "hvntm.4",  # hvntm to thin-oxide n+ diff
    "hvntm.5",  # hvntm to thin-oxide p+ diff
    "hvntm.6a",  # hvntm to thin-oxide p+ tap
    "hvntm.9",  # hvntm over areaid.ce
    "hvi_OFFGRID",  # HVI vertex off the 5 nm grid
    "hvi_angle",  # HVI edge not at 45 degree steps
    "hvntm_OFFGRID",  # hvntm vertex off the 5 nm grid
    "hvntm_angle",  # hvntm edge not at 45 degree steps
]

HVI = (75, 20)
DECK = os.path.join("sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")
FEOL_SWITCH = re.compile(r"^FEOL(\s*)=(\s*)(false|true)\b", re.MULTILINE)
TIMEOUT = 900  # s, the built cell takes about 10 s


# INPUT
def holds_hvi(layout, cell):
    index = layout.find_layer(*HVI)
    if index is None:
        return False
    return not db.Region(db.RecursiveShapeIterator(layout, cell, index)).is_empty()


# The deck always takes the top cell of its input, so the named cell is written out with
# its tree into a file of its own.
def cell_only(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(path, options)


# The deck has FEOL switched off in its text and takes no variable for it, so a copy
# with the switch on is run from the temporary folder.
def deck_copy(root, folder):
    path = os.path.join(root, DECK)
    if not os.path.isfile(path):
        raise Failure("no KLayout deck at %s" % path, 2)
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    text, switched = FEOL_SWITCH.subn(r"FEOL\1=\2true", text)
    if switched != 1:
        raise Failure("deck %s has %d lines that set FEOL, expected exactly 1" % (path, switched), 2)
    copy = os.path.join(folder, os.path.basename(path))
    with open(copy, "w", encoding="utf-8") as stream:
        stream.write(text)
    return path, copy


# DECK RUN
def run_deck(deck, gds, report, log):
    program = shutil.which("klayout")
    if program is None:
        raise Failure("no klayout program on PATH", 2)
    limit = float(os.environ.get("THICK_OXIDE_TIMEOUT", TIMEOUT))
    command = [program, "-b", "-r", deck, "-rd", "input=" + gds, "-rd", "report=" + report]
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=limit).returncode
        except subprocess.TimeoutExpired:
            raise Failure("deck did not finish within %g s" % limit, 2)
    if status != 0:
        with open(log, errors="replace") as stream:
            lines = [line.rstrip() for line in stream if line.strip()]
        for line in lines[-5:]:
            print("klayout: %s" % line)
        raise Failure("deck stopped with exit status %d" % status, 2)
    return time.monotonic() - start


# REPORT
def unquote(name):
    if len(name) >= 2 and name[0] == name[-1] == "'":
        return re.sub(r"\\(.)", r"\1", name[1:-1])
    return name


def read_report(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Failure("deck wrote no report at %s" % path, 2)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Failure("report %s is not XML (%s)" % (path, error), 2)
    if root.tag != "report-database":
        raise Failure("report %s is not a KLayout report database" % path, 2)

    categories = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            categories[name.strip()] = (category.findtext("description") or "").strip()
    counts = {}
    for item in root.iterfind("items/item"):
        name = unquote((item.findtext("category") or "").strip())
        counts[name] = counts.get(name, 0) + 1
    return (root.findtext("top-cell") or "").strip(), categories, counts


# VERDICT
def judge(report, cell_name, thick):
    top, categories, counts = report
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        raise Failure("report lacks %d thick-oxide rules (%s), so the deck did not run them"
                      % (len(missing), ", ".join(missing)), 2)
    if cell_name is not None and top != cell_name:
        raise Failure("report is for cell %s, not %s" % (top or "(none)", cell_name), 2)

    others = sum(count for rule, count in counts.items() if rule not in RULES)
    if others:
        print("note: %d items in other rules of the deck, not judged here" % others)
    failed = [rule for rule in RULES if counts.get(rule, 0)]
    for rule in failed:
        print("%s: %d (%s)" % (rule, counts[rule], categories[rule]))
    if failed:
        flagged = ", ".join("%s %d" % (rule, counts[rule]) for rule in failed)
        raise Failure("%s breaks %d thick-oxide rule%s (%s)"
                      % (top, len(failed), "" if len(failed) == 1 else "s", flagged))
    if not thick:
        print("%s holds no HVI (75/20)" % top)
        return "no thick oxide in %s" % top
    return "%d thick-oxide rules clean in %s" % (len(RULES), top)


# CHECK
def check(path, name):
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    layout = read(path, "GDS file")
    cell = top_cell(layout, path, name)
    thick = holds_hvi(layout, cell)

    with tempfile.TemporaryDirectory(prefix="thick_oxide_") as folder:
        original, deck = deck_copy(root, folder)
        gds = os.path.join(folder, cell.name + ".gds")
        report = os.path.join(folder, cell.name + ".lyrdb")
        cell_only(layout, cell, gds)
        seconds = run_deck(deck, gds, report, os.path.join(folder, "klayout.log"))
        print("deck %s with FEOL on ran in %.1f s" % (original, seconds))
        return judge(read_report(report), cell.name, thick)


if __name__ == "__main__":
    sys.exit(main("thick_oxide", check))
