# ---------------------------------------------------------------------------
# pieces.py   placement pieces that any block can reuse
# ---------------------------------------------------------------------------

import pya

from drawing import MosGeometry, pcell, shapes_of, snap, um

# ---------------------------------------------------------------------------
# Rules of the pieces
# ---------------------------------------------------------------------------

VIA            = 0.19
LANDING        = 0.40
STUB           = 0.30
TRACK          = 0.30
TRACK_PITCH    = 0.80
COLUMN         = 0.40
COLUMN_PITCH   = 1.00
UNIT_GAP       = 0.80
GATE_EXTENSION = 0.90
GATE_CONTACT_Y = 0.50
STRIP_VIA_DROP = 0.30
TAP_HEIGHT     = 0.60
TAP_GAP        = 0.60
WELL_MARGIN    = 0.62
RING_WIDTH     = 0.80
RESISTOR_GAP   = 0.70
CONTACT        = 0.16


class Pin:
    """A point where a net may be taken up by a stub, on Metal1 unless said."""

    def __init__(self, net, x, y, layer="Metal1", owner=None):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)
        self.layer = layer
        self.owner = owner


# ---------------------------------------------------------------------------
# Vias and stubs
# ---------------------------------------------------------------------------

def via_stack(draw, x, y, low, high, cell=None):
    """Vias with square landings between two metals, in either order."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    start, end = sorted((metals.index(low), metals.index(high)))
    half = LANDING / 2
    for level in range(start, end):
        draw.box(vias[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, cell)
        draw.box(metals[level], x - half, y - half, x + half, y + half, cell)
        draw.box(metals[level + 1], x - half, y - half, x + half, y + half, cell)


def wire(draw, layer, x0, y0, x1, y1, width, cell=None):
    """A straight wire of a width between two points on one axis."""
    half = width / 2
    if abs(x0 - x1) < 1e-9:
        draw.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, cell)
    else:
        draw.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, cell)


# ---------------------------------------------------------------------------
# MOS units
# ---------------------------------------------------------------------------

class MosUnit:
    """One finger of an SG13_dev high-voltage MOS, with its gate brought up.

    The gate poly runs past the active area to a contact above it, the drain
    and source strips each get a via landing at their top end, and a dummy
    has all three joined on Metal1.
    """

    def __init__(self, layout, draw, kind, width, length, dummy=False):
        name = f"{kind}_{'dummy' if dummy else 'unit'}_{um(width)}_{um(length)}".replace(".", "p")
        self.cell = layout.create_cell(name)
        device = pcell(layout, "pmosHV" if kind == "pmos" else "nmosHV",
                       {"w": um(width), "l": um(length), "ng": "1"})
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0)))

        geometry = MosGeometry(layout, device)
        finger = geometry.fingers[0]
        self.width = geometry.width_x
        self.height = geometry.height
        self.gate_x = (finger.left + finger.right) / 2
        self.gate_y = self.height + GATE_CONTACT_Y
        self.source_x = (geometry.strips[0].left + geometry.strips[0].right) / 2
        self.drain_x = (geometry.strips[-1].left + geometry.strips[-1].right) / 2
        self.strip_y = self.height - STRIP_VIA_DROP
        self.top = self.height + GATE_EXTENSION
        self.draw_terminals(draw, finger, dummy)

    @staticmethod
    def get(layout, draw, kind, width, length, dummy=False):
        """One unit cell a size, kept on the drawing for the next row."""
        key = (kind, round(width, 9), round(length, 9), dummy)
        if key not in draw.units:
            draw.units[key] = MosUnit(layout, draw, kind, width, length, dummy)
        return draw.units[key]

    def draw_terminals(self, draw, finger, dummy):
        cell = self.cell
        top = self.top

        # gate extension and its contact
        draw.box("GatPoly", finger.left, self.height, finger.right, top, cell)
        draw.box("Cont", self.gate_x - CONTACT / 2, self.gate_y - CONTACT / 2,
                 self.gate_x + CONTACT / 2, self.gate_y + CONTACT / 2, cell)
        half = LANDING / 2
        draw.box("Metal1", self.gate_x - half, self.gate_y - half, self.gate_x + half, top - 0.05, cell)

        # landings at the top of the source and drain strips
        for x in (self.source_x, self.drain_x):
            draw.box("Metal1", x - half, self.strip_y - half, x + half, self.strip_y + half, cell)

        if dummy:
            draw.box("Metal1", self.source_x - half, top - 0.05 - 0.3, self.drain_x + half, top - 0.05, cell)
            for x in (self.source_x, self.drain_x):
                draw.box("Metal1", x - 0.08, self.strip_y, x + 0.08, top - 0.2, cell)

    def pins(self, x, y, nets, owner=None):
        """Pins of a placed unit: nets maps g, d and s to net names."""
        places = {"g": (self.gate_x, self.gate_y), "s": (self.source_x, self.strip_y),
                  "d": (self.drain_x, self.strip_y)}
        return [Pin(nets[terminal], x + px, y + py, owner=(owner, terminal))
                for terminal, (px, py) in places.items() if terminal in nets]


# ---------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------

class DeviceRow:
    """MOS units side by side with a dummy at each end and a bulk tap below.

    Each entry is (name, nets, width, length, dummy). Pins of the row are
    gathered for the channel above it, the tap pin last.
    """

    def __init__(self, layout, draw, kind, entries, x0, y0, bulk):
        self.pins = []
        x = x0
        tallest = 0.0
        units = []
        for name, nets, width, length, dummy in entries:
            unit = MosUnit.get(layout, draw, kind, width, length, dummy)
            units.append((name, nets, unit, x, dummy))
            x += unit.width + UNIT_GAP
            tallest = max(tallest, unit.top)
        self.left, self.right = x0, x - UNIT_GAP
        tap_top = y0 + TAP_HEIGHT
        self.bottom = y0
        self.y = tap_top + TAP_GAP
        self.top = self.y + tallest

        for name, nets, unit, ux, dummy in units:
            draw.place(unit.cell, ux, self.y)
            if dummy:
                # the dummy hangs on the bulk net through its own strip
                draw.box("Metal1", ux + unit.source_x - 0.08, tap_top - 0.1,
                         ux + unit.source_x + 0.08, self.y + unit.strip_y, draw.cell)
            else:
                self.pins += unit.pins(ux, self.y, nets, name)

        # bulk tap along the row
        tap = (self.left, y0, self.right, tap_top)
        if kind == "pmos":
            draw.ntap(*tap, metal=True)
        else:
            draw.ptap(*tap, metal=True)
        # the tap is taken up under the first dummy, which has no stubs of its own
        first = units[0][2]
        self.pins.append(Pin(bulk, self.left + first.gate_x, y0 + TAP_HEIGHT / 2))

        # wells and thick oxide over the whole row
        box = self.box
        for layer in (("NWell", "ThickGateOx") if kind == "pmos" else ("ThickGateOx",)):
            draw.box(layer, box.left, box.bottom, box.right, box.top)

    @property
    def box(self):
        return pya.DBox(self.left - WELL_MARGIN, self.bottom - WELL_MARGIN,
                        self.right + WELL_MARGIN, self.top + WELL_MARGIN)


# ---------------------------------------------------------------------------
# Resistor banks
# ---------------------------------------------------------------------------

class ResistorBank:
    """Unit segments in columns, chains strapped end to end, a dummy at each side.

    Each chain is (prefix, segments, start_net, end_net). Segment k of a chain
    runs from its bottom head to its top head when k is even and back down
    when it is odd, so neighbours are strapped alternately at top and bottom.
    """

    def __init__(self, layout, draw, model, width, length, chains, x0, y0, dummy_net):
        self.cell = pcell(layout, model, {"w": um(width), "l": um(length), "b": "0"})
        heads = sorted(shapes_of(layout, self.cell, "Metal1"), key=lambda b: b.bottom)
        low, high = heads[0], heads[-1]
        extent = self.cell.dbbox()
        self.pitch = extent.width() + RESISTOR_GAP
        self.pins = []
        self.y = y0 - extent.bottom
        self.bottom, self.top = y0, y0 + extent.height()
        self.left = x0

        columns = []
        columns.append(("dummy", None))
        for prefix, segments, start, end in chains:
            for index in range(segments):
                columns.append((prefix, (index, segments, start, end)))
        columns.append(("dummy", None))

        def head(x, end):
            box = high if end == "top" else low
            return pya.DBox(x + box.left, self.y + box.bottom, x + box.right, self.y + box.top)

        previous = None
        for column, (prefix, place) in enumerate(columns):
            x = x0 + column * self.pitch - extent.left
            draw.place(self.cell, x, self.y)
            top, bottom = head(x, "top"), head(x, "bottom")
            if place is None:
                # dummies shorted and tied down
                draw.box("Metal1", top.left, bottom.bottom, top.left + 0.16, top.top)
                self.pins.append(Pin(dummy_net, top.center().x, top.center().y))
                previous = None
                continue
            index, segments, start, end = place
            first_end, last_end = ("bottom", "top") if index % 2 == 0 else ("top", "bottom")
            if index == 0:
                box = head(x, first_end)
                self.pins.append(Pin(start, box.center().x, box.center().y))
            elif previous is not None:
                a, b = previous, head(x, first_end)
                draw.box("Metal1", a.left, a.bottom, b.right, b.top)
            if index == segments - 1:
                box = head(x, last_end)
                self.pins.append(Pin(end, box.center().x, box.center().y))
                previous = None
            else:
                previous = head(x, last_end)
        self.right = x0 + len(columns) * self.pitch - RESISTOR_GAP


# ---------------------------------------------------------------------------
# Channels and the bus
# ---------------------------------------------------------------------------

def widen(spans, net, value):
    """Stretch the span of a net's track or column to take in a value."""
    span = spans[net]
    span[0] = value if span[0] is None else min(span[0], value)
    span[1] = value if span[1] is None else max(span[1], value)


class Channel:
    """Metal3 tracks, one a net, above or below a band, fed by Metal2 stubs."""

    def __init__(self, draw, nets, y0):
        self.draw = draw
        self.nets = list(dict.fromkeys(nets))
        self.tracks = {net: y0 + (index + 0.5) * TRACK_PITCH for index, net in enumerate(self.nets)}
        self.height = len(self.nets) * TRACK_PITCH
        self.bottom, self.top = y0, y0 + self.height
        self.spans = {net: [None, None] for net in self.nets}

    def take(self, pin):
        """A stub from a pin to the track of its net."""
        y = self.tracks[pin.net]
        via_stack(self.draw, pin.x, pin.y, pin.layer, "Metal2")
        wire(self.draw, "Metal2", pin.x, pin.y, pin.x, y, STUB)
        via_stack(self.draw, pin.x, y, "Metal2", "Metal3")
        widen(self.spans, pin.net, pin.x)

    def draw_tracks(self, bus):
        for net, (low, high) in self.spans.items():
            if low is None:
                continue
            y = self.tracks[net]
            if net in bus.columns:
                high = max(high, bus.columns[net])
                low = min(low, bus.columns[net])
                via_stack(self.draw, bus.columns[net], y, "Metal3", "Metal4")
                widen(bus.spans, net, y)
            wire(self.draw, "Metal3", low, y, high, y, TRACK)


class Bus:
    """Vertical Metal4 columns, one a net, that join the tracks of every channel."""

    def __init__(self, draw, nets, x0):
        self.draw = draw
        self.columns = {net: x0 + (index + 0.5) * COLUMN_PITCH for index, net in enumerate(nets)}
        self.right = x0 + len(nets) * COLUMN_PITCH
        self.spans = {net: [None, None] for net in nets}

    def draw_columns(self, top):
        for net, (low, high) in self.spans.items():
            if low is None:
                continue
            wire(self.draw, "Metal4", self.columns[net], low, self.columns[net], top, COLUMN)
