# ---------------------------------------------------------------------------
# core.py   floorplan of the bandgap core
# ---------------------------------------------------------------------------

import pya

from drawing import (
    BAR_OVERHANG,
    Drawing,
    GATE_BAR_HIGH,
    GATE_BAR_LOW,
    MosGeometry,
    PAD_LOW,
    RAIL_HEIGHT,
    RESISTOR_GAP,
    RING_ACTIV,
    RING_MARGIN,
    RING_METAL,
    ROW_GAP,
    TAP_DROP,
    TAP_HEIGHT,
    TGO_MARGIN,
    TOP_BAR_HIGH,
    TRACK_HIGH,
    TRACK_LOW,
    UNIT_GAP_X,
    VIA,
    WIRE,
    pcell,
    new_layout,
    shapes_of,
    snap,
    um,
)

# ---------------------------------------------------------------------------
# Diode units
# ---------------------------------------------------------------------------

def diode_unit(layout, draw, params, dummy):
    # one cell a size, so that units of the pair and of M3 may differ
    size = "_".join(params[key].replace(".", "p") for key in ("w", "l", "ng"))
    name = f"{'diode_dummy' if dummy else 'diode_unit'}_{size}"
    existing = layout.cell(name)
    if existing is not None:
        return existing, MosGeometry(layout, existing)

    unit = layout.create_cell(name)
    device = pcell(layout, "nmosHV", params)
    unit.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0)))
    geometry = MosGeometry(layout, device)
    height = geometry.height

    # gate bar
    for finger in geometry.fingers:
        draw.box("GatPoly", finger.left, height, finger.right, height + GATE_BAR_HIGH, unit)
    first, last = geometry.fingers[0], geometry.fingers[-1]
    draw.box("GatPoly", first.left, height + GATE_BAR_LOW, last.right, height + GATE_BAR_HIGH, unit)
    for finger in geometry.fingers:
        draw.contact_row(finger.left + 0.07, finger.right - 0.07,
                         height + (GATE_BAR_LOW + GATE_BAR_HIGH) / 2, cell=unit)

    # top bar joins gate and drains, overhanging the end strips so that a via
    # on a drain strip at the edge of an odd finger count keeps its end cap
    left, right = geometry.strips[0].left - BAR_OVERHANG, geometry.strips[-1].right + BAR_OVERHANG
    draw.box("Metal1", left, height + GATE_BAR_LOW, right, height + TOP_BAR_HIGH, unit)

    for index, strip in enumerate(geometry.strips):
        is_source = index % 2 == 0
        if dummy or not is_source:
            draw.box("Metal1", strip.left, height - 0.1, strip.right, height + GATE_BAR_LOW + 0.1, unit)
        if dummy or is_source:
            draw.box("Metal1", strip.left, -TAP_DROP, strip.right, 0.1, unit)

    return unit, geometry


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

class CoreLayout:
    def __init__(self, description, layout=None):
        self.description = description
        self.layout = layout or new_layout()
        self.top = self.layout.create_cell(description["cell"])
        self.ports = {}
        self.taps = {}
        self.draw = Drawing(self.layout, self.top)
        self.instances = description["instances"]
        self.tgo = pya.DBox()
        self.content = pya.DBox()

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        box = cell.dbbox().moved(snap(x), snap(y))
        self.content += box
        return box

    def of_group(self, group):
        return [item for item in self.instances if item["group"] == group]

    # -----------------------------------------------------------------------
    # Diode rows
    # -----------------------------------------------------------------------

    def diode_params(self, item):
        return {"w": um(item["w"]), "l": um(item["l"]), "ng": str(item["fingers"])}

    def row_rail(self, x0, x1, y_origin):
        tap_top = y_origin - TAP_DROP
        self.draw.ptap(x0, tap_top - TAP_HEIGHT, x1, tap_top)
        rail = (tap_top - TAP_HEIGHT / 2 - RAIL_HEIGHT / 2, tap_top - TAP_HEIGHT / 2 + RAIL_HEIGHT / 2)
        self.draw.box("Metal1", x0, rail[0], x1, rail[1])
        self.tgo += pya.DBox(x0 - 0.1, tap_top - TAP_HEIGHT - 0.1, x1 + 0.1, tap_top)
        return rail

    def array_unit(self, item):
        return diode_unit(self.layout, self.draw, self.diode_params(item), dummy=item["role"] == "dummy")

    def draw_array(self):
        items = self.of_group("array")

        # The two sides of the pair may differ in length, so every place takes
        # the pitch of the widest unit and each unit keeps its own geometry.
        geometries = [self.array_unit(item)[1] for item in items]
        width = max(geometry.width_x for geometry in geometries)
        height = max(geometry.height for geometry in geometries)

        rows = 1 + max(item["row"] for item in items)
        columns = 1 + max(item["col"] for item in items)
        self.pitch_x = width + UNIT_GAP_X
        self.pitch_y = height + TOP_BAR_HIGH + ROW_GAP + TAP_DROP + TAP_HEIGHT + 0.05
        self.geometry = {}
        self.x0, self.y0 = 0.0, 0.0
        array_right = self.x0 + columns * self.pitch_x - UNIT_GAP_X

        self.rails = []
        for row in range(rows):
            y = self.y0 + row * self.pitch_y
            self.rails.append(self.row_rail(self.x0 - 0.3, array_right + 0.3, y))

        self.pads = {}
        for item in items:
            unit, geometry = self.array_unit(item)
            x = self.x0 + item["col"] * self.pitch_x
            y = self.y0 + item["row"] * self.pitch_y
            self.place(unit, x, y)
            self.tgo += pya.DBox(x, y, x + geometry.width_x, y + geometry.height)
            if item["role"] != "dummy":
                self.pads.setdefault(item["nets"]["d"], []).append((item, x, y))
                self.geometry[item["name"]] = geometry

        self.array_right = array_right

    def draw_ctat(self):
        items = sorted(self.of_group("ctat"), key=lambda item: item["col"])
        params = self.diode_params(items[0])
        active_unit, geometry = diode_unit(self.layout, self.draw, params, dummy=False)
        dummy_unit, _ = diode_unit(self.layout, self.draw, params, dummy=True)

        self.bar_x = self.array_right + 1.0
        x_start = self.bar_x + WIRE + 1.6
        y = self.y0 + items[0]["row"] * self.pitch_y
        columns = 1 + max(item["col"] for item in items)
        pitch = geometry.width_x + UNIT_GAP_X
        right = x_start + columns * pitch - UNIT_GAP_X
        self.ctat_rail = self.row_rail(x_start - 0.3, right + 0.3, y)

        for item in items:
            x = x_start + item["col"] * pitch
            self.place(dummy_unit if item["role"] == "dummy" else active_unit, x, y)
            self.tgo += pya.DBox(x, y, x + geometry.width_x, y + geometry.height)
            if item["role"] != "dummy":
                self.pads.setdefault(item["nets"]["d"], []).append((item, x, y))
        self.ctat_right = right
        self.ctat_unit = geometry

    # -----------------------------------------------------------------------
    # Resistor columns
    # -----------------------------------------------------------------------

    def draw_resistors(self):
        items = sorted(self.of_group("resistors"), key=lambda item: item["col"])
        width = items[0]["w"] * 1e6
        cell = pcell(self.layout, "rppd", {"w": um(items[0]["w"]), "l": um(items[0]["l"]), "b": "0"})
        heads = sorted(shapes_of(self.layout, cell, "Metal1"), key=lambda b: b.bottom)
        self.head_low, self.head_high = heads[0], heads[-1]
        extent = cell.dbbox()

        self.res_pitch = width + RESISTOR_GAP
        top_of_array = self.y0 - TAP_DROP - TAP_HEIGHT - 0.2
        self.res_y = top_of_array - 4.0 - extent.top
        self.res_x = self.x0
        self.res_columns = {}
        for item in items:
            x = self.res_x + item["col"] * self.res_pitch
            self.place(cell, x, self.res_y)
            self.res_columns[item["col"]] = (item, x)

    def head(self, column, end):
        _, x = self.res_columns[column]
        head = self.head_high if end == "top" else self.head_low
        return pya.DBox(head.left + x, head.bottom + self.res_y, head.right + x, head.top + self.res_y)

    def node_of(self, item, end):
        return item["nets"]["p"] if end == "top" else item["nets"]["n"]

    def strap_resistors(self):
        columns = sorted(self.res_columns)
        for left, right in zip(columns, columns[1:]):
            for end in ("top", "bottom"):
                left_item, _ = self.res_columns[left]
                right_item, _ = self.res_columns[right]
                net = self.node_of(left_item, end)
                if left_item["role"] == "dummy" or right_item["role"] == "dummy":
                    continue
                if net == self.node_of(right_item, end):
                    a, b = self.head(left, end), self.head(right, end)
                    self.draw.box("Metal1", a.left, a.bottom, b.right, b.top)

    # -----------------------------------------------------------------------
    # Guard ring
    # -----------------------------------------------------------------------

    def draw_ring(self):
        inner = self.content.enlarged(RING_MARGIN, RING_MARGIN)
        inner = pya.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
        a = RING_ACTIV
        m = (RING_METAL - RING_ACTIV) / 2
        left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
        self.draw.ptap(left - a, bottom - a, right + a, bottom)
        self.draw.ptap(left - a, top, right + a, top + a)
        self.draw.ptap(left - a, bottom + 0.4, left, top - 0.4)
        self.draw.ptap(right, bottom + 0.4, right + a, top - 0.4)
        # the side taps join the corner taps through Activ only, so their contacts stay clear
        self.draw.box("Activ", left - a, bottom - a, left, top + a)
        self.draw.box("Activ", right, bottom - a, right + a, top + a)
        self.draw.box("pSD", left - a - 0.1, bottom - a - 0.1, left + 0.1, top + a + 0.1)
        self.draw.box("pSD", right - 0.1, bottom - a - 0.1, right + a + 0.1, top + a + 0.1)
        self.draw.box("Metal1", left - a - m, bottom - a - m, right + a + m, bottom + m)
        self.draw.box("Metal1", left - a - m, top - m, right + a + m, top + a + m)
        self.draw.box("Metal1", left - a - m, bottom - a - m, left + m, top + a + m)
        self.draw.box("Metal1", right - m, bottom - a - m, right + a + m, top + a + m)
        self.ring_inner = inner
        self.outline = pya.DBox(left - a - m, bottom - a - m, right + a + m, top + a + m)

    # -----------------------------------------------------------------------
    # Routing
    # -----------------------------------------------------------------------

    def connect_rails(self):
        ring_left = self.ring_inner.left
        ring_right = self.ring_inner.right
        for low, high in self.rails:
            self.draw.box("Metal1", ring_left, low, self.x0, high)
        low, high = self.ctat_rail
        self.draw.box("Metal1", self.ctat_right, low, ring_right, high)

        for column, (item, x) in self.res_columns.items():
            if item["role"] != "dummy":
                continue
            for end in ("top", "bottom"):
                head = self.head(column, end)
                if column == min(self.res_columns):
                    self.draw.box("Metal1", ring_left, head.bottom, head.right, head.top)
                else:
                    self.draw.box("Metal1", head.left, head.bottom, ring_right, head.top)

    def unit_track(self, y, geometry):
        return y + geometry.height + TRACK_LOW, y + geometry.height + TRACK_HIGH

    def unit_via_x(self, x, geometry):
        drains = geometry.strips[1::2]
        return [x + (strip.left + strip.right) / 2 for strip in drains]

    def track_over_units(self, places, end_x, geometry):
        low, high = self.unit_track(places[0][1], geometry)
        start = min(x for x, _ in places)
        self.draw.box("Metal2", start, low, end_x + WIRE, high)
        for x, _ in places:
            for xc in self.unit_via_x(x, geometry):
                self.via_on_track(xc, (low + high) / 2)
        return high

    def route_pair_node(self, net):
        rows = {}
        for item, x, y in self.pads.get(net, []):
            rows.setdefault(item["row"], []).append((x, y, self.geometry[item["name"]]))
        top_track = None
        for row in sorted(rows):
            places = [(x, y) for x, y, _ in rows[row]]
            top_track = self.track_over_units(places, self.bar_x, rows[row][0][2])
        return top_track

    def via_on_track(self, xc, yc):
        self.draw.via("Via1", xc, yc)
        self.draw.box("Metal1", xc - 0.12, yc - VIA / 2 - 0.01, xc + 0.12, yc + VIA / 2 + 0.01)

    def route(self):
        core = self.description["nets"]
        pair_node, ctat_node = core["pair_node"], core["ctat_node"]
        small_side = core["small_side"]
        top_port, bottom_ports = core["ptat_top"], core["ctat_top"]

        top_head = self.head(min(self.res_columns), "top")
        head_mid = (top_head.bottom + top_head.top) / 2
        channel_c = head_mid + 1.2

        # large side of the pair to the first R1 segment
        top_track = self.route_pair_node(pair_node)
        r1_land = self.landing(pair_node)
        if top_track is not None:
            self.draw.box("Metal2", self.bar_x, channel_c - WIRE / 2, self.bar_x + WIRE, top_track)
            land_x = (r1_land.left + r1_land.right) / 2
            self.draw.box("Metal2", min(land_x - WIRE / 2, self.bar_x), channel_c - WIRE / 2,
                          max(land_x + WIRE / 2, self.bar_x + WIRE), channel_c + WIRE / 2)
        self.drop_to_head(r1_land, channel_c)

        # CTAT diode to the first R2 segment
        places = self.pads.get(ctat_node, [])
        r2_land = self.landing(ctat_node)
        if places:
            drop_x = self.ctat_right + 1.0
            high = self.track_over_units([(x, y) for _, x, y in places], drop_x, self.ctat_unit)
            self.draw.box("Metal2", drop_x, head_mid - WIRE / 2, drop_x + WIRE, high)

            # the drop runs on up to the top edge, where the whole block takes the
            # CTAT node for its start-up sense without a port of the core
            self.draw.box("Metal2", drop_x, high - WIRE, drop_x + WIRE, self.outline.top)
            self.taps = {ctat_node: ("Metal2", pya.DBox(drop_x, self.outline.top - 1.0,
                                                         drop_x + WIRE, self.outline.top))}
            land_x = (r2_land.left + r2_land.right) / 2
            self.draw.box("Metal2", min(land_x - WIRE / 2, drop_x), head_mid - WIRE / 2,
                          max(land_x + WIRE / 2, drop_x + WIRE), head_mid + WIRE / 2)
            self.via_on_head(r2_land)

        # small side of the pair up to its port
        for item, x, y in self.pads.get(small_side, []):
            geometry = self.geometry[item["name"]]
            xc = x + geometry.width_x / 2
            yc = y + geometry.height + (PAD_LOW + TOP_BAR_HIGH) / 2 - 0.05
            self.draw.via1_pad(xc, yc)
            self.draw.via2_pad(xc, yc)
            self.draw.box("Metal3", xc - WIRE / 2, yc, xc + WIRE / 2, self.outline.top)
            self.port(small_side, "Metal3", xc - WIRE / 2, self.outline.top - 1.0, xc + WIRE / 2, self.outline.top)

        # resistor ends down to their ports
        for net in (top_port, bottom_ports):
            head = self.landing(net, end="bottom")
            xc = (head.left + head.right) / 2
            self.via_on_head(head)
            self.draw.box("Metal2", xc - WIRE / 2, self.outline.bottom, xc + WIRE / 2, head.top)
            self.port(net, "Metal2", xc - WIRE / 2, self.outline.bottom, xc + WIRE / 2, self.outline.bottom + 1.0)

        # ground on the ring
        ring = self.outline
        self.port("VSS", "Metal1", ring.left, ring.bottom, ring.left + 4.0, ring.bottom + RING_METAL)

    def landing(self, net, end="top"):
        for column, (item, _) in sorted(self.res_columns.items()):
            if item["role"] != "dummy" and self.node_of(item, end) == net:
                return self.head(column, end)
        raise RuntimeError(f"no resistor segment ends on net {net}")

    def drop_to_head(self, head, y_from):
        xc = (head.left + head.right) / 2
        self.draw.box("Metal2", xc - WIRE / 2, head.bottom, xc + WIRE / 2, y_from + WIRE / 2)
        self.via_on_head(head)

    def via_on_head(self, head):
        xc, yc = (head.left + head.right) / 2, (head.bottom + head.top) / 2
        self.draw.via("Via1", xc, yc)
        self.draw.box("Metal2", xc - WIRE / 2, yc - WIRE / 2, xc + WIRE / 2, yc + WIRE / 2)

    def port(self, net, layer, x0, y0, x1, y1):
        self.ports[net] = (layer, pya.DBox(x0, y0, x1, y1))
        self.draw.box(layer, x0, y0, x1, y1)
        self.draw.box(layer + ".pin", x0, y0, x1, y1)
        self.draw.port_label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)

    # -----------------------------------------------------------------------
    # Whole cell
    # -----------------------------------------------------------------------

    def build(self):
        self.draw_array()
        self.draw_ctat()
        self.draw_resistors()
        self.strap_resistors()
        tgo = self.tgo.enlarged(TGO_MARGIN, TGO_MARGIN)
        self.draw.box("ThickGateOx", tgo.left, tgo.bottom, tgo.right, tgo.top)
        self.content += tgo
        self.content += pya.DBox(self.ctat_right + 1.0, self.content.bottom, self.ctat_right + 1.0 + WIRE, self.content.top)
        self.draw_ring()
        self.connect_rails()
        self.route()
        shift = pya.DTrans(-self.outline.left, -self.outline.bottom)
        self.top.transform(shift)
        self.ports = {net: (layer, box.transformed(shift)) for net, (layer, box) in self.ports.items()}
        self.taps = {net: (layer, box.transformed(shift)) for net, (layer, box) in self.taps.items()}
        self.outline = self.outline.transformed(shift)
        return self.layout


