# ---------------------------------------------------------------------------
# block.py   floorplan of the whole bandgap
# ---------------------------------------------------------------------------

import pya

from core import CoreLayout
from drawing import Drawing, new_layout
from pieces import (
    COLUMN,
    RING_WIDTH,
    TRACK,
    WELL_MARGIN,
    Bus,
    Channel,
    DeviceRow,
    Pin,
    ResistorBank,
    via_stack,
    widen,
    wire,
)

CORE_GROUPS   = ("array", "ctat", "resistors")

# Bus order: nets that follow the supply, VSS as a shield, the ground side,
# and last the high-impedance nodes, which a parallel run beside VDD would
# couple to the supply at a few femtofarads.
SUPPLY_SIDE   = ("VDD", "VCP", "D1", "D2", "D3", "DT", "DB2", "PL1", "PL2", "X2", "GATE", "TAIL")
SENSITIVE     = ("VA", "VB", "NCTAT", "VBG", "VREF")
BAND_GAP      = 1.2
COLUMN_GAP    = 4.0
WELL_SPACE    = 2.0
CAP_GAP       = 3.0
CAP_HEAD      = 4.5
CAP_STRAP     = 0.8
PORTS         = ("VDD", "VSS", "VREF")
PROBES        = ("GATE", "VBG", "VA", "VB")

# rows of the left column, each a list of (instance, fingers) in drawn order
MIRROR_ORDER  = ("MP1", "MP2", "MP3", "MPT_1", "MPT_2", "MPB1", "MPB2")
CASCODE_ORDER = ("MC1", "MC2", "MC3", "MCT_1", "MCT_2", "MCB2", "MPC1", "MPC2")
LOAD_ORDER    = ("MPL1", "MPL2", "MBP")
SINK_ORDER    = ("MN1_1", "MN2_1", "MNB", "MNC1", "MNCB2", "MNCB1", "MNC2", "MNS", "MN2_2", "MN1_2", "MSU")
PAIR_ORDER    = ("MI1", "MI2")


def interleaved(names, fingers):
    """Fingers of several devices mirrored about the middle of the row, ABC...CBA."""
    halves = [[], []]
    for name in names:
        count = fingers[name]
        for index in range(count):
            halves[index % 2].append((name, index))
    return halves[0] + halves[1][::-1]


def shielded(nets):
    """Nets in bus order, the supply side first and the sensitive nodes last."""
    def rank(net):
        if net in SUPPLY_SIDE:
            return (0, SUPPLY_SIDE.index(net), net)
        if net == "VSS":
            return (1, 0, net)
        if net in SENSITIVE or net.startswith("DIVIDER_"):
            return (3, SENSITIVE.index(net) if net in SENSITIVE else -1, net)
        return (2, 0, net)
    return sorted(nets, key=rank)


class BandgapLayout:
    def __init__(self, description):
        self.description = description
        self.layout = new_layout()
        self.top = self.layout.create_cell(description["cell"])
        self.draw = Drawing(self.layout, self.top)
        self.instances = {item["name"]: item for item in description["instances"]}
        self.channels = []
        self.groups = {}

    def outline(self, group, box):
        """Record a drawn box under its area group."""
        self.groups.setdefault(group, []).append(pya.DBox(box.left, box.bottom, box.right, box.top))

    # -----------------------------------------------------------------------
    # Pieces of the left column
    # -----------------------------------------------------------------------

    def core(self, y):
        items = [item for item in self.description["instances"] if item["group"] in CORE_GROUPS]
        nets = {key: self.description["nets"][key]
                for key in ("small_side", "pair_node", "ptat_top", "ctat_top", "ctat_node")}
        core = CoreLayout({"cell": "bandgap_core", "nets": nets, "instances": items}, self.layout)
        core.build()
        self.draw.place(core.top, 0, y)
        outline = core.outline.moved(0, y)
        pins = []
        for net, (layer, box) in [*core.ports.items(), *core.taps.items()]:
            box = box.moved(0, y)
            pins.append(Pin(net, box.center().x, box.center().y, layer))
        return outline, pins

    def units_of(self, order, interleave=True):
        fingers = {name: self.instances[name]["fingers"] for name in order}
        sequence = interleaved(order, fingers) if interleave else [
            (name, index) for name in order for index in range(fingers[name])]
        entries = []
        for name, index in sequence:
            item = self.instances[name]
            entries.append((f"{name}.{index}", item["nets"], item["w"] / item["fingers"], item["l"], False))
        return entries

    def dummies(self, prefix, device, nets):
        """The dummy pair of a row or bank from the instance list, as the floorplan draws it."""
        pair = []
        for index in (1, 2):
            item = self.instances.get(f"{prefix}_{index}")
            if item is None:
                raise RuntimeError(f"the instance list has no dummy {prefix}_{index}")
            if item["device"] != device or item["role"] != "dummy" or set(item["nets"].values()) != {nets}:
                raise RuntimeError(f"dummy {prefix}_{index} is not a {device} with every terminal on {nets}")
            pair.append(item)
        return pair

    def row(self, kind, order, y, bulk, dummy, interleave=True, x0=0.0):
        entries = self.units_of(order, interleave)
        ends = [(item["name"], {}, item["w"], item["l"], True) for item in self.dummies(dummy, kind, bulk)]
        return DeviceRow(self.layout, self.draw, kind, [ends[0], *entries, ends[1]], x0, y, bulk)

    # -----------------------------------------------------------------------
    # Bands
    # -----------------------------------------------------------------------

    def band(self, pins, y, extra=()):
        """A channel above a band, its tracks ending at the bus."""
        channel = Channel(self.draw, [*(pin.net for pin in pins), *extra], y)
        channel.pins = list(pins)
        self.channels.append(channel)
        return channel.top + BAND_GAP

    def left_column(self):
        y = 0.0

        # core, with the channel of its lower ports below it
        lower = Channel(self.draw, ["VB", "VBG", "VSS"], y)
        y = lower.top + BAND_GAP
        outline, pins = self.core(y)
        self.outline("core", outline)
        lower.pins = [pin for pin in pins if pin.net in ("VB", "VBG", "VSS")]
        self.channels.append(lower)
        right = outline.right
        y = self.band([pin for pin in pins if pin.net in ("VA", "NCTAT")], outline.top + BAND_GAP)

        # NMOS rows: sinks, cascodes, biases and the start-up switch
        sinks = self.row("nmos", SINK_ORDER, y, "VSS", "MDS", interleave=False)
        self.outline("rows", sinks.box)
        y = self.band(sinks.pins, sinks.box.top + BAND_GAP, extra=("VDD",))
        below_ring = self.channels[-1]

        # PMOS rows inside one n-well ring on VDD
        ring_bottom = y
        y += RING_WIDTH + WELL_SPACE
        inside = RING_WIDTH + WELL_SPACE
        mirrors = self.row("pmos", MIRROR_ORDER, y, "VDD", "MDP", x0=inside)
        y = self.band(mirrors.pins, mirrors.box.top + BAND_GAP)

        # the short load row stands beside the cascodes and shares their channel
        cascodes = self.row("pmos", CASCODE_ORDER, y, "VDD", "MDC", x0=inside)
        loads = self.row("pmos", LOAD_ORDER, y, "VDD", "MDL", x0=cascodes.box.right + WELL_SPACE + WELL_MARGIN)
        rows = [mirrors, cascodes, loads]
        y = self.band(cascodes.pins + loads.pins, max(cascodes.box.top, loads.box.top) + BAND_GAP)
        ring_right = max(row.box.right for row in rows) + WELL_SPACE + RING_WIDTH
        ring = pya.DBox(0, ring_bottom, ring_right, y + WELL_SPACE + RING_WIDTH)
        self.ntap_ring(ring)
        self.outline("rows", ring)
        self.ring = ring

        # the ring reaches VDD on the track just below it, clear of the sinks' stubs
        below_ring.pins.append(Pin("VDD", ring.right - RING_WIDTH / 2, ring.bottom + RING_WIDTH / 2))
        y = ring.top + BAND_GAP
        return max(right, ring.right), y

    def ntap_ring(self, box):
        """n-well ring with its tap on VDD around the PMOS rows."""
        width = RING_WIDTH
        inner = box.enlarged(-width, -width)
        for part in (pya.DBox(box.left, box.bottom, box.right, inner.bottom),
                     pya.DBox(box.left, inner.top, box.right, box.top),
                     pya.DBox(box.left, inner.bottom, inner.left, inner.top),
                     pya.DBox(inner.right, inner.bottom, box.right, inner.top)):
            self.draw.ntap(part.left + 0.2, part.bottom + 0.2, part.right - 0.2, part.top - 0.2, metal=True)
            self.draw.box("NWell", part.left - 0.4, part.bottom - 0.4, part.right + 0.4, part.top + 0.4)

    # -----------------------------------------------------------------------
    # Pieces of the right column
    # -----------------------------------------------------------------------

    def divider_chains(self):
        """The chain from VBG through VREF to VSS, cut into rows at spare junctions."""
        r3 = sum(1 for name in self.instances if name.startswith("R3_"))
        r4 = sum(1 for name in self.instances if name.startswith("R4_"))
        total = r3 + r4
        banks = self.divider_banks()
        per_row = -(-total // banks)

        cuts = sorted(set(range(per_row, total, per_row)) - {r3})
        names = {0: "VBG", r3: "VREF", total: "VSS"}
        names.update({cut: f"DIVIDER_{index + 1}" for index, cut in enumerate(cuts)})
        points = sorted(names)
        rows = [[] for _ in range(banks)]
        for start, end in zip(points, points[1:]):
            rows[min(start // per_row, banks - 1)].append(
                (f"R{start}", end - start, names[start], names[end]))
        if not all(rows):
            raise RuntimeError(f"the divider of {total} segments leaves a bank of the {banks} empty")
        return rows

    def divider_banks(self):
        """One bank for each pair of divider dummies in the instance list."""
        dummies = sorted(name for name, item in self.instances.items()
                         if name.startswith("RD4_") and item["role"] == "dummy")
        if not dummies or len(dummies) % 2:
            counted = f"{len(dummies)} divider dumm{'y' if len(dummies) == 1 else 'ies'}"
            raise RuntimeError(f"the instance list holds {counted}, not pairs of them")
        return len(dummies) // 2

    def bank_dummies(self, prefix, bank, unit):
        """The dummy pair of one bank, checked against the unit that the bank draws."""
        pair = [self.instances.get(f"{prefix}_{2 * bank + index}") for index in (1, 2)]
        for index, item in enumerate(pair, start=2 * bank + 1):
            if item is None:
                raise RuntimeError(f"the instance list has no dummy {prefix}_{index}")
            if (item["device"], item["w"], item["l"]) != (unit["device"], unit["w"], unit["l"]) \
                    or set(item["nets"].values()) != {"VSS"}:
                raise RuntimeError(f"dummy {prefix}_{index} is not a {unit['device']} segment shorted to VSS")

    def right_column(self, x0):
        y = 0.0
        divider = self.instances["R3_1"]
        for index, chains in enumerate(self.divider_chains()):
            self.bank_dummies("RD4", index, divider)
            bank = ResistorBank(self.layout, self.draw, divider["device"], divider["w"], divider["l"],
                                chains, x0, y, "VSS")
            self.outline("divider", pya.DBox(bank.left, bank.bottom, bank.right, bank.top))
            y = self.band(bank.pins, bank.top + BAND_GAP)

        pull_up = self.instances["RSU_1"]
        segments = sum(1 for name in self.instances if name.startswith("RSU_"))
        self.bank_dummies("RDSU", 0, pull_up)
        bank = ResistorBank(self.layout, self.draw, "rhigh", pull_up["w"], pull_up["l"],
                            [("RSU", segments, "VDD", "K")], x0, y, "VSS")
        self.outline("startup", pya.DBox(bank.left, bank.bottom, bank.right, bank.top))
        y = self.band(bank.pins, bank.top + BAND_GAP)

        # start-up sense, then the input pair in its own well, tied to the tail
        sense = self.row("nmos", ("MSD",), y, "VSS", "MDE", interleave=False, x0=x0)
        self.outline("startup", sense.box)
        y = self.band(sense.pins, sense.box.top + BAND_GAP)
        pair = self.row("pmos", PAIR_ORDER, y + WELL_SPACE, "TAIL", "MDI", x0=x0)
        self.outline("rows", pair.box)
        y = self.band(pair.pins, pair.box.top + WELL_SPACE)
        return y

    def capacitors(self, units, inside, bus):
        """MIM units in a row at the top of a box.

        Each plate reaches its bus column on Metal5, so the units may stand
        over other circuitry.
        """
        side = units[0]["w"] * 1e6
        cell = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
        extent = cell.dbbox()
        x = inside.left
        y = inside.top - CAP_HEAD - extent.height()
        if y < inside.bottom or x + len(units) * (extent.width() + CAP_GAP) - CAP_GAP > inside.right:
            raise RuntimeError(f"{len(units)} MIM units of {side:g} um do not fit in their box")

        plates = {}
        for item in units:
            origin_x, origin_y = x - extent.left, y - extent.bottom
            self.draw.place(cell, origin_x, origin_y)
            self.outline("compensation", extent.moved(origin_x, origin_y))

            # bottom plate taken at its lower edge, outside the MIM
            plates.setdefault(item["nets"]["n"], []).append((origin_x + side / 4, origin_y - 0.3))

            # top plate brought out upward on TopMetal1 to a Metal5 island
            centre = origin_x + side / 2
            top = origin_y + side
            self.draw.box("TopMetal1", centre - 1.0, top - 2.0, centre + 1.0, top + 4.0)
            self.draw.box("TopVia1", centre - 0.21, top + 2.79, centre + 0.21, top + 3.21)
            self.draw.box("Metal5", centre - 0.4, top + 2.6, centre + 0.4, top + 3.4)
            plates.setdefault(item["nets"]["p"], []).append((centre, top + 3.0))
            x += extent.width() + CAP_GAP

        # one Metal5 strap a net, along its plates and out to its column of the bus
        for net, points in plates.items():
            level = points[0][1]
            column = bus.columns[net]
            ends = [point_x for point_x, _ in points] + [column]
            wire(self.draw, "Metal5", min(ends), level, max(ends), level, CAP_STRAP)
            via_stack(self.draw, column, level, "Metal4", "Metal5")
            widen(bus.spans, net, level)

    # -----------------------------------------------------------------------
    # Whole cell
    # -----------------------------------------------------------------------

    def right_nets(self):
        """Nets of the divider, the pull-up, the sense and the pair."""
        nets = {"VDD", "VSS", "K", "NCTAT", "TAIL", "F1", "F2", "VA", "VB"}
        nets.update(name for row in self.divider_chains() for chain in row for name in chain[2:])
        return shielded(nets)

    def bridges(self, left, right, y):
        """Tracks above both columns that join a net's two bus columns."""
        shared = shielded(net for net in left.columns if net in right.columns)
        channel = Channel(self.draw, shared, y)
        columns = [bus.columns[net] for bus in (left, right) for net in shared]
        self.outline("wiring", pya.DBox(min(columns), channel.bottom, max(columns), channel.top))
        for net in shared:
            track = channel.tracks[net]
            via_stack(self.draw, left.columns[net], track, "Metal3", "Metal4")
            via_stack(self.draw, right.columns[net], track, "Metal3", "Metal4")
            wire(self.draw, "Metal3", left.columns[net], track, right.columns[net], track, TRACK)
            widen(left.spans, net, track)
            widen(right.spans, net, track)
        return channel.top

    def build(self):
        left_right, left_top = self.left_column()
        left_channels = list(self.channels)
        left_nets = shielded({pin.net for channel in left_channels for pin in channel.pins} | {"VREF"})
        left = Bus(self.draw, left_nets, left_right + COLUMN_GAP)

        # CC over the PMOS rows, whose gates and sources sit on its two nets
        compensation = [item for item in self.description["instances"] if item["device"] == "cmim"]
        inside = self.ring.enlarged(-RING_WIDTH - WELL_SPACE, -RING_WIDTH - WELL_SPACE)
        self.capacitors(compensation, inside, left)
        right = Bus(self.draw, self.right_nets(), left.right + COLUMN_GAP)
        right_top = self.right_column(right.right + COLUMN_GAP)

        # every stub, then the tracks out to the bus of their column
        for channel in self.channels:
            for pin in channel.pins:
                channel.take(pin)
            bus = left if channel in left_channels else right
            channel.draw_tracks(bus)
            ends = [value for net, span in channel.spans.items() if span[0] is not None
                    for value in (*span, bus.columns.get(net, span[0]))]
            if ends:
                self.outline("wiring", pya.DBox(min(ends), channel.bottom, max(ends), channel.top))
        top = self.bridges(left, right, max(left_top, right_top)) + 2.0

        # ports and probes at the top of the left bus
        for bus in (left, right):
            bus.draw_columns(top)
            drawn = [bus.columns[net] for net, span in bus.spans.items() if span[0] is not None]
            self.outline("wiring", pya.DBox(min(drawn) - COLUMN / 2, 0.0, max(drawn) + COLUMN / 2, top))
        for net in PORTS:
            x = left.columns[net]
            self.draw.box("Metal4.pin", x - 0.2, top - 1.0, x + 0.2, top)
            self.draw.port_label("Metal4", net, x, top - 0.5)
        for net in PROBES:
            self.draw.label("Metal4", net, left.columns[net], top - 0.5)

        extent = self.top.dbbox()
        self.top.transform(pya.DTrans(-extent.left, -extent.bottom))
        self.groups = {group: [box.moved(-extent.left, -extent.bottom) for box in boxes]
                       for group, boxes in self.groups.items()}
        return self.layout
