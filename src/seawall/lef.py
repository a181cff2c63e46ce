# ---------------------------------------------------------------------------
# lef.py   LEF abstract of a block from its GDS
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

METALS = {
    "Metal1": (8, 0, 2),
    "Metal2": (10, 0, 2),
    "Metal3": (30, 0, 2),
    "Metal4": (50, 0, 2),
    "Metal5": (67, 0, 2),
    "TopMetal1": (126, 0, 2),
}

# OBS gaps below this are closed so the abstract stays short; covering a
# little empty space in a block is harmless to a router.
OBS_CLOSE_UM = 0.3


class LefError(Exception):
    pass


def coordinate(value):
    return f"{value:.3f}"


def rectangles(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def read_pins(layout, top):
    pins = {}
    for name, (number, _, pin_datatype) in METALS.items():
        index = layout.find_layer(number, pin_datatype)
        if index is None:
            continue
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        boxes = [shape.box for shape in top.shapes(index).each() if shape.is_box()]
        for text in texts:
            point = text.text_trans.disp
            holders = [box for box in boxes if box.contains(point)]
            if not holders:
                raise LefError(f"label {text.text_string} on {name} lies on no pin shape")
            for box in holders:
                pins.setdefault(text.text_string, []).append((name, box))
    return pins


def abstract(gds, cell_name, ground=("VSS",), power=("VDD",)):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: not a readable layout ({error})") from None
    top = layout.cell(cell_name)
    if top is None:
        raise LefError(f"{gds}: no cell {cell_name}")
    dbu = layout.dbu
    bbox = top.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise LefError(f"{gds}: cell {cell_name} does not start at the origin")

    pins = read_pins(layout, top)
    if not pins:
        raise LefError(f"{gds}: cell {cell_name} has no labelled pins")

    lines = [
        f"# {cell_name}.lef",
        f"# Written by seawall.lef from {gds.name}. Do not edit.",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {coordinate(bbox.width() * dbu)} BY {coordinate(bbox.height() * dbu)} ;",
        "  SYMMETRY X Y ;",
    ]

    # pins
    pin_region = {name: db.Region() for name in METALS}
    for net in sorted(pins):
        use = "GROUND" if net in ground else "POWER" if net in power else "SIGNAL"
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for layer, box in sorted(pins[net], key=lambda item: (item[0], item[1].left, item[1].bottom)):
            pin_region[layer].insert(box)
            lines += [f"      LAYER {layer} ;",
                      "        RECT " + " ".join(coordinate(v * dbu) for v in (box.left, box.bottom, box.right, box.top)) + " ;"]
        lines += ["    END", f"  END {net}"]

    # obstructions
    close = int(round(OBS_CLOSE_UM / dbu / 2))
    lines.append("  OBS")
    for layer, (number, datatype, _) in METALS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        if metal.is_empty():
            continue
        covered = metal.sized(close).sized(-close) - pin_region[layer]
        boxes = rectangles(covered)
        if boxes:
            lines.append(f"    LAYER {layer} ;")
            lines += ["      RECT " + " ".join(coordinate(v * dbu) for v in box) + " ;" for box in boxes]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell_name, out_path):
    text = abstract(gds, cell_name)
    Path(out_path).write_text(text)
    return Path(out_path)
