#!/usr/bin/env python3
import sys

import klayout.db as db

from gdscheck import Failure, main, read, top_cell

# GDS LAYERS
DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
}

# Magic writes port labels on a tap onto the tap layer itself (65/44).
LABELS = {
    "poly": [(66, 5), (66, 16)],
    "tap": [(65, 5), (65, 44)],
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
}

INPUTS = ("inp", "inn")
GROUND = "vss"


def finding(text):
    print(text)


def where(box, dbu):
    return "(%.3f, %.3f; %.3f, %.3f)" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# INPUT
def load(path, name):
    layout = read(path)
    return layout, top_cell(layout, path, name)


# CONNECTIVITY
def extract(layout, cell):
    # Flattened first, so that a label anywhere in the tree names the net it sits on.
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {key: l2n.make_polygon_layer(layout.layer(*pair), key) for key, pair in DRAWN.items()}

    gate = drawn["poly"] & drawn["diff"]
    source_drain = drawn["diff"] - drawn["poly"]
    ptap = (drawn["tap"] & drawn["psdm"]) - drawn["nwell"]
    ntap = drawn["tap"] - ptap
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")

    conductors = {
        "poly": drawn["poly"],
        "source_drain": source_drain,
        "ptap": ptap,
        "ntap": ntap,
        "li1": drawn["li1"],
        "met1": drawn["met1"],
        "met2": drawn["met2"],
        "met3": drawn["met3"],
    }
    for region in conductors.values():
        l2n.connect(region)
    for cut in ("licon", "mcon", "via", "via2"):
        l2n.connect(drawn[cut])
    for below in ("poly", "source_drain", "ptap", "ntap"):
        l2n.connect(drawn["licon"], conductors[below])
    l2n.connect(drawn["licon"], drawn["li1"])
    l2n.connect(drawn["mcon"], drawn["li1"])
    l2n.connect(drawn["mcon"], drawn["met1"])
    l2n.connect(drawn["via"], drawn["met1"])
    l2n.connect(drawn["via"], drawn["met2"])
    l2n.connect(drawn["via2"], drawn["met2"])
    l2n.connect(drawn["via2"], drawn["met3"])

    texts = []
    for key, pairs in LABELS.items():
        target = ptap if key == "tap" else conductors[key]
        for pair in pairs:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            text_layer = l2n.make_text_layer(index, "text_%d_%d" % pair)
            l2n.connect(target, text_layer)
            if key == "tap":
                l2n.connect(ntap, text_layer)
            texts.append((key, pair, index, text_layer))

    l2n.extract_netlist()
    return l2n, drawn, gate, ptap, texts


def stray_labels(layout, cell, drawn, texts):
    dbu = layout.dbu
    for key, pair, index, _ in texts:
        conductor = drawn["tap"] if key == "tap" else drawn[key]
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            probe = db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
            if conductor.interacting(db.Region(probe)).is_empty():
                if text.string in INPUTS + (GROUND,):
                    finding("label %s on %d/%d at (%.3f, %.3f) touches no %s and is ignored"
                            % (text.string, pair[0], pair[1], text.x * dbu, text.y * dbu, key))


def named_nets(l2n, cell, texts):
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise Failure("extraction gave no circuit for cell %s" % cell.name, 2)
    names = {}
    for net in circuit.each_net():
        labels = set()
        for _, _, _, layer in texts:
            shapes = db.Shapes()
            l2n.shapes_of_net(net, layer, True, shapes)
            for shape in shapes.each(db.Shapes.STexts):
                labels.add(shape.text_string)
        if labels:
            names[net] = labels
    return names


# CHECK
def check(path, name):
    layout, cell = load(path, name)
    dbu = layout.dbu
    finding("cell %s of %s" % (cell.name, path))

    l2n, drawn, gate, ptap, texts = extract(layout, cell)
    stray_labels(layout, cell, drawn, texts)
    names = named_nets(l2n, cell, texts)

    nets = {label: [] for label in INPUTS + (GROUND,)}
    for net, labels in names.items():
        wanted = labels & set(nets)
        for label in wanted:
            nets[label].append(net)
        if len(wanted) > 1:
            raise Failure("one net carries the labels %s" % ", ".join(sorted(wanted)))
        if wanted and len(labels) > 1:
            finding("net %s also carries %s" % (sorted(wanted)[0], ", ".join(sorted(labels - wanted))))
    missing = [label for label in INPUTS + (GROUND,) if not nets[label]]
    if missing:
        raise Failure("no label %s on a conductor of cell %s" % (" or ".join(missing), cell.name), 2)
    for label in INPUTS + (GROUND,):
        if len(nets[label]) > 1:
            finding("label %s names %d separate nets" % (label, len(nets[label])))

    # input pair gates
    pair = []
    for label in INPUTS:
        poly = db.Region()
        for net in nets[label]:
            poly += l2n.shapes_of_net(net, drawn["poly"], True)
        gates = list((gate & poly).merged().each())
        finding("%d gate(s) on %s" % (len(gates), label))
        pair += [(label, polygon) for polygon in gates]
    missing = [label for label in INPUTS if not any(owner == label for owner, _ in pair)]
    if missing:
        raise Failure("no input-pair gate on %s (no poly of that net crosses diff)" % " or ".join(missing), 2)

    # rings
    ground_tap = db.Region()
    for net in nets[GROUND]:
        ground_tap += l2n.shapes_of_net(net, ptap, True)
    ground_tap.merge()
    other_tap = (ptap - ground_tap).merged()
    if ground_tap.is_empty():
        raise Failure("no p-tap on %s" % GROUND)

    best = None
    for polygon in ground_tap.each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            inside = [(label, gate_polygon) for label, gate_polygon in pair
                      if not db.Region(gate_polygon).inside(hole).is_empty()]
            finding("p-tap ring on %s at %s, hole %d holds %d of %d input-pair gates"
                    % (GROUND, where(polygon.bbox(), dbu), number + 1, len(inside), len(pair)))
            if best is None or len(inside) > len(best[1]):
                best = (polygon, inside)

    for polygon in other_tap.each():
        if polygon.holes() > 0:
            finding("closed p-tap ring at %s is not on %s" % (where(polygon.bbox(), dbu), GROUND))

    if best is None:
        raise Failure("the p-tap on %s forms no closed ring" % GROUND)
    polygon, inside = best
    if len(inside) < len(pair):
        for label, gate_polygon in pair:
            if (label, gate_polygon) not in inside:
                finding("gate on %s at %s is outside the best ring" % (label, where(gate_polygon.bbox(), dbu)))
        raise Failure("no closed p-tap ring on %s encloses all %d input-pair gates (the best holds %d)"
                      % (GROUND, len(pair), len(inside)))
    counts = ", ".join("%d on %s" % (sum(1 for owner, _ in pair if owner == label), label) for label in INPUTS)
    return "ring on %s at %s encloses all %d input-pair gates (%s)" % (GROUND, where(polygon.bbox(), dbu), len(pair), counts)


if __name__ == "__main__":
    sys.exit(main("guard_ring", check))
