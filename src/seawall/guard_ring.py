# ---------------------------------------------------------------------------
# guard_ring.py   closed ptap ring on VSS around the diode array
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":      (1, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "NWell":      (31, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Metal4.pin": (50, 2),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "Metal5.pin": (67, 2),
}

CONDUCTORS  = ("ptap", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
PINS        = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin", "Metal3": "Metal3.pin",
               "Metal4": "Metal4.pin", "Metal5": "Metal5.pin"}
DIODE_CELLS = ("diode_unit_", "diode_dummy_")
GROUND      = "VSS"


class GuardRingError(Exception):
    pass


def microns(box, dbu):
    return [round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]


def shown(box, dbu):
    return "(" + ", ".join(f"{value:g}" for value in microns(box, dbu)) + ")"


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_layout(path, cell_name):
    if not path.is_file():
        raise GuardRingError(f"{path}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = " ".join(str(error).split())
        raise GuardRingError(f"{path}: not a readable layout ({reason})") from None
    top = layout.cell(cell_name)
    if top is None:
        raise GuardRingError(f"{path}: no cell {cell_name}")
    return layout, top


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


# ---------------------------------------------------------------------------
# Diode array
# ---------------------------------------------------------------------------

def diode_array(top):
    box = db.Box()
    count = 0
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(DIODE_CELLS):
            box += cell.bbox().transformed(iterator.trans() * iterator.inst_trans())
            count += 1
        iterator.next()
    return box, count


# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

def enclosing_holes(ptap, array_box):
    array = db.Region(array_box)
    found = []
    for polygon in ptap.each_merged():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (array - db.Region(hole)).is_empty():
                found.append((polygon, hole))
    return found


def open_ring(path, cell, ptap, array_box, dbu):
    array = f"the diode array {shown(array_box, dbu)} in {cell}"
    if ptap.is_empty():
        return GuardRingError(f"{path}: no ptap ring around {array}, the cell has no ptap")

    merged = list(ptap.each_merged())
    spanning = [polygon.bbox() for polygon in merged if array_box.inside(polygon.bbox())]
    if spanning:
        return GuardRingError(f"{path}: the ptap ring {shown(spanning[0], dbu)} around {array} is not closed")

    closed = sorted(polygon.bbox() for polygon in merged if polygon.holes())
    if closed:
        rings = ", ".join(shown(box, dbu) for box in closed)
        which = f"the closed ring {rings} leaves" if len(closed) == 1 else f"the closed rings {rings} leave"
        return GuardRingError(f"{path}: no closed ptap ring holds the whole of {array}, {which} part of it outside")
    return GuardRingError(f"{path}: no closed ptap ring around {array}, no single ptap polygon spans it")


def inner_point(polygon):
    # Probe at the centre of a convex piece, since the centre of a ring's
    # bounding box lies in its hole.
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


# ---------------------------------------------------------------------------
# Net of the ring
# ---------------------------------------------------------------------------

def ring_net(layout, top, ring):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    layers["ptap"] = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    extractor.register(layers["ptap"], "ptap")

    # conducting stack
    stack = [layers[name] for name in CONDUCTORS]
    for layer in stack:
        extractor.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)

    # pin labels
    for metal, pin in PINS.items():
        extractor.connect(layers[pin])
        extractor.connect(layers[metal], layers[pin])

    extractor.extract_netlist()
    net = extractor.probe_net(layers["ptap"], inner_point(ring))
    if net is None:
        return None, None
    return net.name or None, net.expanded_name()


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check_guard_ring(gds_path, top_cell):
    path = Path(gds_path)
    layout, top = read_layout(path, top_cell)
    dbu = layout.dbu

    array_box, instances = diode_array(top)
    if instances == 0:
        raise GuardRingError(f"{path}: no {DIODE_CELLS[0]} or {DIODE_CELLS[1]} instance under {top_cell}")

    # an empty box lies inside every hole, so diode cells that draw nothing are refused
    if array_box.empty():
        raise GuardRingError(f"{path}: no diode cell under {top_cell} draws a shape")

    ptap = (flat(layout, top, "Activ") & flat(layout, top, "pSD")) - flat(layout, top, "NWell")
    ptap.merge()
    holes = enclosing_holes(ptap, array_box)
    if not holes:
        raise open_ring(path, top_cell, ptap, array_box, dbu)

    # A second ring further out is allowed, but the one nearest the array
    # is the guard ring and must be the one on ground.
    ring, hole = min(holes, key=lambda found: found[1].area())

    drawn = flat(layout, top, "Activ")
    drawn.merged_semantics = False
    pieces = drawn.overlapping(db.Region(ring)).count()

    name, expanded = ring_net(layout, top, ring)
    where = f"the ptap ring {shown(ring.bbox(), dbu)} around the diode array in {top_cell}"
    if expanded is None:
        raise GuardRingError(f"{path}: {where} lies on no extracted net")
    if name is None:
        raise GuardRingError(f"{path}: {where} is on unnamed net {expanded}, not {GROUND}")
    if name != GROUND:
        raise GuardRingError(f"{path}: {where} is on net {name}, not {GROUND}")

    return {
        "file":      str(path),
        "cell":      top_cell,
        "array_box": microns(array_box, dbu),
        "instances": instances,
        "ring":      {"outer": microns(ring.bbox(), dbu), "hole": microns(hole.bbox(), dbu), "pieces": pieces},
        "net":       name,
        "passed":    True,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seawall.guard_ring",
                                     description="Check the closed ptap ring on VSS around the diode array.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("top", help="top cell of the block")
    arguments = parser.parse_args(argv)

    try:
        result = check_guard_ring(arguments.gds, arguments.top)
    except GuardRingError as error:
        print(f"guard ring: FAIL {error}", file=sys.stderr)
        return 1

    print(f"guard ring: pass, {result['cell']} ring {tuple(result['ring']['outer'])} on {result['net']} "
          f"closes around {result['instances']} diode cells in {tuple(result['array_box'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
