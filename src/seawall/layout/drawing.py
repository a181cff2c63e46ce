# ---------------------------------------------------------------------------
# drawing.py   layers, rules and shapes of SG13G2 layouts
# ---------------------------------------------------------------------------

import pya

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":         (1, 0),
    "GatPoly":       (5, 0),
    "Cont":          (6, 0),
    "nSD":           (7, 0),
    "Metal1":        (8, 0),
    "Metal1.pin":    (8, 2),
    "Metal1.text":   (8, 25),
    "pSD":           (14, 0),
    "Via1":          (19, 0),
    "Metal2":        (10, 0),
    "Metal2.pin":    (10, 2),
    "Metal2.text":   (10, 25),
    "Via2":          (29, 0),
    "Metal3":        (30, 0),
    "Metal3.pin":    (30, 2),
    "Metal3.text":   (30, 25),
    "NWell":         (31, 0),
    "ThickGateOx":   (44, 0),
    "Via3":          (49, 0),
    "Metal4":        (50, 0),
    "Metal4.pin":    (50, 2),
    "Metal4.text":   (50, 25),
    "Via4":          (66, 0),
    "Metal5":        (67, 0),
    "TopVia1":       (125, 0),
    "TopMetal1":     (126, 0),
}

GRID           = 0.005
CONTACT        = 0.16
CONTACT_PITCH  = 0.40
VIA            = 0.19
VIA_PAD        = 0.45
WIRE           = 0.40
RAIL_HEIGHT    = 0.60
TAP_HEIGHT     = 0.50
TAP_DROP       = 0.75
GATE_BAR_LOW   = 0.30
GATE_BAR_HIGH  = 0.62
TOP_BAR_HIGH   = 1.40
BAR_OVERHANG   = 0.10
TRACK_LOW      = 0.35
TRACK_HIGH     = 0.65
PAD_LOW        = 0.90
UNIT_GAP_X     = 0.60
ROW_GAP        = 0.50
RESISTOR_GAP   = 1.00
RING_ACTIV     = 0.60
RING_METAL     = 0.80
RING_MARGIN    = 2.00
TGO_MARGIN     = 0.60


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def um(value):
    return f"{snap(value * 1e6):g}u"


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.units = {}
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1, cell=None):
        target = cell or self.cell
        target.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def port_label(self, metal, text, x, y):
        """A port name on the pin and the text datatype of its metal.

        The kit's LVS deck takes port names only from the text datatype, and
        a label there on an internal net would make that net a port.
        """
        self.label(metal + ".pin", text, x, y)
        self.label(metal + ".text", text, x, y)

    def contact_row(self, low, high, across, vertical=False, cell=None):
        count = max(1, int((high - low - CONTACT) / CONTACT_PITCH) + 1)
        start = (low + high) / 2 - (count - 1) * CONTACT_PITCH / 2
        for index in range(count):
            along = start + index * CONTACT_PITCH
            x, y = (across, along) if vertical else (along, across)
            self.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2, cell)

    def via(self, layer, xc, yc):
        self.box(layer, xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)

    def via1_pad(self, xc, yc):
        self.via("Via1", xc, yc)
        self.box("Metal1", xc - VIA_PAD / 2, yc - VIA_PAD / 2, xc + VIA_PAD / 2, yc + VIA_PAD / 2)
        self.box("Metal2", xc - VIA_PAD / 2, yc - VIA_PAD / 2, xc + VIA_PAD / 2, yc + VIA_PAD / 2)

    def via2_pad(self, xc, yc):
        self.via("Via2", xc, yc)
        self.box("Metal2", xc - VIA_PAD / 2, yc - VIA_PAD / 2, xc + VIA_PAD / 2, yc + VIA_PAD / 2)
        self.box("Metal3", xc - VIA_PAD / 2, yc - VIA_PAD / 2, xc + VIA_PAD / 2, yc + VIA_PAD / 2)

    def ptap(self, x0, y0, x1, y1, metal=False):
        self.tap("pSD", x0, y0, x1, y1, metal)

    def ntap(self, x0, y0, x1, y1, metal=False):
        self.tap("nSD", x0, y0, x1, y1, metal)

    def tap(self, implant, x0, y0, x1, y1, metal):
        self.box("Activ", x0, y0, x1, y1)
        self.box(implant, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        if x1 - x0 >= y1 - y0:
            self.contact_row(x0 + 0.07, x1 - 0.07, (y0 + y1) / 2)
        else:
            self.contact_row(y0 + 0.07, y1 - 0.07, (x0 + x1) / 2, vertical=True)
        if metal:
            self.box("Metal1", x0, y0, x1, y1)

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell.dbbox().moved(snap(x), snap(y))


# ---------------------------------------------------------------------------
# PCell geometry
# ---------------------------------------------------------------------------

def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def shapes_of(layout, cell, layer):
    index = layout.layer(*LAYERS[layer])
    boxes = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon():
            boxes.append(shape.dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class MosGeometry:
    def __init__(self, layout, cell):
        active = max(shapes_of(layout, cell, "Activ"), key=lambda b: b.area())
        self.width_x = active.right
        self.height = active.top
        self.strips = sorted((b for b in shapes_of(layout, cell, "Metal1")
                              if b.height() > 0.5 * self.height), key=lambda b: b.left)
        self.fingers = sorted((b for b in shapes_of(layout, cell, "GatPoly")
                               if b.height() > self.height), key=lambda b: b.left)


