# ---------------------------------------------------------------------------
# instances.py   sizing to the instance list of each cell
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

GRID = 5e-9


class InstanceError(Exception):
    pass


@dataclass
class Instance:
    name:    str
    device:  str
    model:   str
    w:       float
    l:       float
    fingers: int
    nets:    dict
    group:   str
    role:    str
    row:     int = 0
    col:     int = 0

    def as_dict(self):
        return asdict(self)


@dataclass
class Cell:
    name:      str
    ports:     list
    nets:      dict
    instances: list = field(default_factory=list)
    drawn:     bool = True
    subcells:  list = field(default_factory=list)

    def as_dict(self):
        return {
            "cell":      self.name,
            "ports":     self.ports,
            "nets":      self.nets,
            "instances": [item.as_dict() for item in self.instances],
        }


def on_grid(value):
    return round(round(value / GRID) * GRID, 12)


# ---------------------------------------------------------------------------
# Reading sizing.json
# ---------------------------------------------------------------------------

def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise InstanceError(f"{path}: sizing file is missing")
    try:
        sizing = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InstanceError(f"{path}: sizing file is not valid JSON ({error})") from None
    if not isinstance(sizing, dict):
        raise InstanceError(f"{path}: sizing file does not hold an object")
    return sizing


def number(sizing, *keys, positive=True):
    value = sizing
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise InstanceError(f"sizing.json: field {'.'.join(keys)} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InstanceError(f"sizing.json: field {'.'.join(keys)} is not a number")
    if positive and value <= 0:
        raise InstanceError(f"sizing.json: field {'.'.join(keys)} must be positive")
    return value


def count(sizing, *keys):
    value = number(sizing, *keys)
    if int(value) != value:
        raise InstanceError(f"sizing.json: field {'.'.join(keys)} is not a whole number")
    return int(value)


# ---------------------------------------------------------------------------
# Bandgap core
# ---------------------------------------------------------------------------

def diode(name, unit, net, group, role, row=0, col=0):
    return Instance(
        name=name, device="nmos", model="sg13_hv_nmos",
        w=unit["w"], l=unit["l"], fingers=unit["fingers"],
        nets={"d": net, "g": net, "s": "VSS", "b": "VSS"},
        group=group, role=role, row=row, col=col)


def segment(name, unit, plus, minus, role, col):
    return Instance(
        name=name, device="rppd", model="rppd",
        w=unit["w"], l=unit["l"], fingers=1,
        nets={"p": plus, "n": minus, "b": "VSS"},
        group="resistors", role=role, col=col)


def centroid_order(units):
    """Array places of the large side, the centre left for the small side."""
    places = [(row, col) for row in range(1, 4) for col in range(1, 4) if (row, col) != (2, 2)]
    return places[:units]


def resistor_chain(prefix, unit, segments, start_net, end_net, first_col, step):
    chain = []
    node = start_net
    for index in range(segments):
        last = index == segments - 1
        following = end_net if last else f"{prefix}_{index + 1}"
        col = first_col + index * step
        # odd segments run top to bottom, even ones bottom to top
        if index % 2 == 0:
            top, bottom = node, following
        else:
            top, bottom = following, node
        chain.append(segment(f"{prefix}_{index + 1}", unit, top, bottom, prefix, col))
        node = following
    return chain


def unit_of(sizing, name):
    return {
        "w":       on_grid(number(sizing, "devices", name, "w")),
        "l":       on_grid(number(sizing, "devices", name, "l")),
        "fingers": count(sizing, "devices", name, "fingers"),
    }


def bandgap_core(sizing):
    diode_unit = unit_of(sizing, "diode_unit")
    large_unit = unit_of(sizing, "large_unit")
    ctat_unit = unit_of(sizing, "ctat_unit")
    ratio = count(sizing, "devices", "M2", "units")
    ctat_units = count(sizing, "devices", "M3", "units")
    resistor_unit = {
        "w": on_grid(number(sizing, "resistors", "unit", "w")),
        "l": on_grid(number(sizing, "resistors", "unit", "l")),
    }
    r1 = count(sizing, "resistors", "R1", "segments")
    r2 = count(sizing, "resistors", "R2", "segments")
    if ratio > 8:
        raise InstanceError(f"sizing.json: field devices.M2.units is {ratio}, the 3 x 3 array holds 8")
    for name, segments in (("R1", r1), ("R2", r2)):
        if segments % 2 == 0:
            raise InstanceError(f"sizing.json: field resistors.{name}.segments is even ({segments})")

    nets = {
        "small_side": "VA",
        "pair_node":  "NPAIR",
        "ptat_top":   "VB",
        "ctat_top":   "VBG",
        "ctat_node":  "NCTAT",
    }
    cell = Cell("bandgap_core", ["VA", "VB", "VBG", "VSS"], nets)

    # pair array with its dummy ring
    cell.instances.append(diode("M1", diode_unit, "VA", "array", "small", row=2, col=2))
    for index, (row, col) in enumerate(centroid_order(ratio)):
        cell.instances.append(diode(f"M2_{index + 1}", large_unit, "NPAIR", "array", "large", row, col))
    ring = [(row, col) for row in range(5) for col in range(5) if row in (0, 4) or col in (0, 4)]
    for index, (row, col) in enumerate(ring):
        cell.instances.append(diode(f"MD_{index + 1}", large_unit, "VSS", "array", "dummy", row, col))

    # CTAT diode between two dummies
    cell.instances.append(diode("MD3_1", ctat_unit, "VSS", "ctat", "dummy", row=2, col=0))
    for index in range(ctat_units):
        cell.instances.append(diode(f"M3_{index + 1}", ctat_unit, "NCTAT", "ctat", "ctat", row=2, col=index + 1))
    cell.instances.append(diode("MD3_2", ctat_unit, "VSS", "ctat", "dummy", row=2, col=ctat_units + 1))

    # resistor columns, R1 then R2, each read from its inner end
    cell.instances.append(segment("RD_1", resistor_unit, "VSS", "VSS", "dummy", 0))
    cell.instances += resistor_chain("R1", resistor_unit, r1, "NPAIR", "VB", first_col=r1, step=-1)
    cell.instances += resistor_chain("R2", resistor_unit, r2, "NCTAT", "VBG", first_col=r1 + r2, step=-1)
    cell.instances.append(segment("RD_2", resistor_unit, "VSS", "VSS", "dummy", r1 + r2 + 1))
    return cell


# ---------------------------------------------------------------------------
# Whole bandgap
# ---------------------------------------------------------------------------

# dummy pairs of the device rows: prefix, device, unit, bulk net and group
ROW_DUMMIES = (
    ("MDS", "nmos", "sink",   "VSS",  "amplifier"),
    ("MDE", "nmos", "sense",  "VSS",  "startup"),
    ("MDI", "pmos", "pair",   "TAIL", "amplifier"),
    ("MDP", "pmos", "mirror", "VDD",  "mirrors"),
    ("MDC", "pmos", "mirror", "VDD",  "mirrors"),
    ("MDL", "pmos", "mirror", "VDD",  "amplifier"),
)

# the divider is drawn in banks of at most this many segments, each with a
# dummy segment at both sides
DIVIDER_BANK_SEGMENTS = 90

def mos(name, kind, unit, drain, gate, source, bulk, group, role):
    return Instance(
        name=name, device=kind, model=f"sg13_hv_{kind}",
        w=unit["w"], l=unit["l"], fingers=unit["fingers"],
        nets={"d": drain, "g": gate, "s": source, "b": bulk},
        group=group, role=role)


def chain(prefix, unit, segments, start_net, end_net, group):
    """Segments in series from one net to another, with a dummy at each end."""
    links = []
    node = start_net
    for index in range(segments):
        following = end_net if index == segments - 1 else f"{prefix}_{index + 1}"
        links.append(Instance(name=f"{prefix}_{index + 1}", device=unit["device"], model=unit["device"],
                              w=unit["w"], l=unit["l"], fingers=1,
                              nets={"p": node, "n": following, "b": "VSS"}, group=group, role=prefix))
        node = following
    return links


def resistor_unit(sizing, name):
    unit = {"w": on_grid(number(sizing, "resistors", name, "w")),
            "l": on_grid(number(sizing, "resistors", name, "l"))}
    model = sizing["resistors"][name].get("model")
    if model not in ("rppd", "rhigh"):
        raise InstanceError(f"sizing.json: field resistors.{name}.model is {model!r}, not rppd or rhigh")
    unit["device"] = model
    return unit


def bandgap_block(sizing):
    mirror = unit_of(sizing, "mirror_unit")
    sink = unit_of(sizing, "sink_unit")
    pair = unit_of(sizing, "pair")
    cascode_p = unit_of(sizing, "cascode_p")
    stack = unit_of(sizing, "stack")
    sense = unit_of(sizing, "sense")
    switch = unit_of(sizing, "switch")

    core = bandgap_core(sizing)
    nets = {"supply": "VDD", "ground": "VSS", "output": "VREF", "gate_line": "GATE", "bandgap": "VBG", **core.nets}
    cell = Cell("bandgap", ["VDD", "VSS", "VREF"], nets)

    # core, as drawn in bandgap_core
    cell.instances += core.instances

    # cascoded mirrors into VA, VB and VBG
    for index, drain in ((1, "VA"), (2, "VB"), (3, "VBG")):
        cell.instances += [mos(f"MP{index}", "pmos", mirror, f"D{index}", "GATE", "VDD", "VDD", "mirrors", "mirror"),
                           mos(f"MC{index}", "pmos", mirror, drain, "VCP", f"D{index}", "VDD", "mirrors", "cascode")]

    # folded cascode amplifier, output on the PMOS cascode side at GATE
    for index in (1, 2):
        cell.instances += [mos(f"MPT_{index}", "pmos", mirror, "DT", "GATE", "VDD", "VDD", "amplifier", "tail"),
                           mos(f"MCT_{index}", "pmos", mirror, "TAIL", "VCP", "DT", "VDD", "amplifier", "tail")]
    cell.instances += [mos("MI1", "pmos", pair, "F1", "VA", "TAIL", "TAIL", "amplifier", "pair"),
                       mos("MI2", "pmos", pair, "F2", "VB", "TAIL", "TAIL", "amplifier", "pair")]
    for side in (1, 2):
        for index in (1, 2):
            cell.instances.append(mos(f"MN{side}_{index}", "nmos", sink, f"F{side}", "VBN", "VSS", "VSS",
                                      "amplifier", "sink"))
    cell.instances += [mos("MNC1", "nmos", sink, "GATE", "VCN", "F1", "VSS", "amplifier", "cascode"),
                       mos("MNC2", "nmos", sink, "X2", "VCN", "F2", "VSS", "amplifier", "cascode"),
                       mos("MPL1", "pmos", mirror, "PL1", "X2", "VDD", "VDD", "amplifier", "load"),
                       mos("MPC1", "pmos", mirror, "GATE", "VCP", "PL1", "VDD", "amplifier", "cascode"),
                       mos("MPL2", "pmos", mirror, "PL2", "X2", "VDD", "VDD", "amplifier", "load"),
                       mos("MPC2", "pmos", mirror, "X2", "VCP", "PL2", "VDD", "amplifier", "cascode")]

    # bias legs
    cell.instances += [mos("MPB1", "pmos", mirror, "VBN", "GATE", "VDD", "VDD", "bias", "leg"),
                       mos("MNB", "nmos", sink, "VBN", "VBN", "VSS", "VSS", "bias", "diode"),
                       mos("MPB2", "pmos", mirror, "DB2", "GATE", "VDD", "VDD", "bias", "leg"),
                       mos("MCB2", "pmos", mirror, "VCN", "VCP", "DB2", "VDD", "bias", "cascode"),
                       mos("MNCB1", "nmos", stack, "VCN", "VCN", "NCM", "VSS", "bias", "diode"),
                       mos("MNCB2", "nmos", sink, "NCM", "NCM", "VSS", "VSS", "bias", "diode"),
                       mos("MNS", "nmos", sink, "VCP", "VBN", "VSS", "VSS", "bias", "leg"),
                       mos("MBP", "pmos", cascode_p, "VCP", "VCP", "VDD", "VDD", "bias", "diode")]

    # start-up: pull-up, sense copy of M3 and the switch on the gate line
    pull_up = resistor_unit(sizing, "pull_up_unit")
    cell.instances += chain("RSU", pull_up, count(sizing, "resistors", "RSU", "segments"), "VDD", "K", "startup")
    cell.instances += [mos("MSD", "nmos", sense, "K", "NCTAT", "VSS", "VSS", "startup", "sense"),
                       mos("MSU", "nmos", switch, "GATE", "K", "VSS", "VSS", "startup", "switch")]

    # compensation from the gate line to VDD, top plate on the gate line
    capacitor = sizing.get("capacitors", {}).get("CC")
    if not isinstance(capacitor, dict):
        raise InstanceError("sizing.json: field capacitors.CC is missing")
    side_w = on_grid(number(sizing, "capacitors", "CC", "w"))
    side_l = on_grid(number(sizing, "capacitors", "CC", "l"))
    for index in range(count(sizing, "capacitors", "CC", "units")):
        cell.instances.append(Instance(name=f"CC_{index + 1}", device="cmim", model="cap_cmim",
                                       w=side_w, l=side_l, fingers=1, nets={"p": "GATE", "n": "VDD"},
                                       group="compensation", role="cc"))

    # output divider
    divider = resistor_unit(sizing, "divider_unit")
    upper, lower = count(sizing, "resistors", "R3", "segments"), count(sizing, "resistors", "R4", "segments")
    cell.instances += chain("R3", divider, upper, "VBG", "VREF", "divider")
    cell.instances += chain("R4", divider, lower, "VREF", "VSS", "divider")
    banks = -(-(upper + lower) // DIVIDER_BANK_SEGMENTS)

    # dummies at both ends of every row and bank, each shorted to its bulk net
    units = {"sink": sink, "sense": sense, "pair": pair, "mirror": mirror}
    for prefix, kind, unit, bulk, group in ROW_DUMMIES:
        single = dict(units[unit], w=on_grid(units[unit]["w"] / units[unit]["fingers"]), fingers=1)
        for index in (1, 2):
            cell.instances.append(mos(f"{prefix}_{index}", kind, single, bulk, bulk, bulk, bulk, group, "dummy"))
    for prefix, unit, banks, group in ((("RD4", divider, banks, "divider"),
                                        ("RDSU", pull_up, 1, "startup"))):
        for index in range(2 * banks):
            cell.instances.append(Instance(name=f"{prefix}_{index + 1}", device=unit["device"],
                                           model=unit["device"], w=unit["w"], l=unit["l"], fingers=1,
                                           nets={"p": "VSS", "n": "VSS", "b": "VSS"}, group=group,
                                           role="dummy"))
    return cell


# ---------------------------------------------------------------------------
# Shunt regulator module
# ---------------------------------------------------------------------------

def tapped_chain(prefix, unit, segments, start_net, end_net, taps, group):
    """Segments in series from one net to another, with named nets after some of them."""
    links = chain(prefix, unit, segments, start_net, end_net, group)
    renamed = {f"{prefix}_{index}": name for index, name in taps.items()}
    for link in links:
        link.nets = {terminal: renamed.get(net, net) for terminal, net in link.nets.items()}
    return links


def shunt_module(sizing):
    reference = sizing.get("reference")
    if not isinstance(reference, dict) or not isinstance(reference.get("sizing"), dict):
        raise InstanceError("sizing.json: field reference.sizing is missing")
    bandgap = bandgap_block(reference["sizing"])
    bandgap.drawn = False

    shunt = unit_of(sizing, "shunt_unit")
    pair = unit_of(sizing, "pair")
    load = unit_of(sizing, "load")
    diode = unit_of(sizing, "bias_diode")
    source = unit_of(sizing, "source_unit")
    reference_unit = unit_of(sizing, "reference")
    clamp = unit_of(sizing, "clamp")
    compare = unit_of(sizing, "compare_pair")
    compare_load = unit_of(sizing, "compare_load")
    logic_n = unit_of(sizing, "logic_n")
    logic_p = unit_of(sizing, "logic_p")
    ratio = count(sizing, "devices", "valid_ratio")

    nets = {"output": "VOUT", "ground": "VSS", "drive": "GDRV", "gates": "GSH", "reference": "VREF",
            "feedback": "FB", "ready_tap": "TAPH", "not_ready": "NRDY", "ready": "RDY"}
    cell = Cell("shunt", ["VOUT", "VSS", "GDRV", "GSH"], nets, subcells=[bandgap])

    # bandgap supplied from VOUT
    cell.instances.append(Instance(name="BG", device="cell", model=bandgap.name, w=0.0, l=0.0, fingers=1,
                                   nets={"VDD": "VOUT", "VSS": "VSS", "VREF": "VREF"},
                                   group="reference", role="bandgap"))

    # feedback divider, the ready tap inside R5
    divider = resistor_unit(sizing, "divider_unit")
    upper = count(sizing, "resistors", "R5", "segments")
    lower = count(sizing, "resistors", "R6", "segments")
    tap = count(sizing, "resistors", "R5", "ready_tap")
    if not 0 < tap < upper:
        raise InstanceError(f"sizing.json: field resistors.R5.ready_tap is {tap}, not inside R5's {upper} segments")
    cell.instances += tapped_chain("R5", divider, upper, "VOUT", "FB", {upper - tap: "TAPH"}, "divider")
    cell.instances += chain("R6", divider, lower, "FB", "VSS", "divider")

    # bias from a pull-up chain into a diode, mirrored to a PMOS reference
    pull_up = resistor_unit(sizing, "pull_up_unit")
    cell.instances += chain("RB", pull_up, count(sizing, "resistors", "RB", "segments"), "VOUT", "NB", "bias")
    cell.instances += [mos("MB1", "nmos", diode, "NB", "NB", "VSS", "VSS", "bias", "diode"),
                       mos("MB2", "nmos", diode, "PB", "NB", "VSS", "VSS", "bias", "leg"),
                       mos("MB3", "pmos", reference_unit, "PB", "PB", "VOUT", "VOUT", "bias", "diode")]

    # error amplifier, the pair in the n-well on VOUT
    cell.instances += [mos("MPT", "pmos", source, "TAIL", "PB", "VOUT", "VOUT", "amplifier", "tail"),
                       mos("MEA1", "pmos", pair, "X", "FB", "TAIL", "VOUT", "amplifier", "pair"),
                       mos("MEA2", "pmos", pair, "GDRV", "VREF", "TAIL", "VOUT", "amplifier", "pair"),
                       mos("MEN1", "nmos", load, "X", "X", "VSS", "VSS", "amplifier", "load"),
                       mos("MEN2", "nmos", load, "GDRV", "X", "VSS", "VSS", "amplifier", "load")]

    # ready once VOUT is above its level, the tap then above VREF
    cell.instances += [mos("MPC", "pmos", source, "CT", "PB", "VOUT", "VOUT", "ready", "tail"),
                       mos("MR1", "pmos", compare, "RO", "VREF", "CT", "VOUT", "ready", "pair"),
                       mos("MR2", "pmos", compare, "Y", "TAPH", "CT", "VOUT", "ready", "pair"),
                       mos("MRN1", "nmos", compare_load, "Y", "Y", "VSS", "VSS", "ready", "load"),
                       mos("MRN2", "nmos", compare_load, "RO", "Y", "VSS", "VSS", "ready", "load")]

    # and once VREF is above n UT ln(ratio), from a wider VREF side and a wider sink
    wide = dict(compare, w=on_grid(compare["w"] * 2), fingers=2)
    sink = dict(compare_load, w=on_grid(compare_load["w"] * ratio / 4), fingers=max(1, ratio // 8))
    narrow = dict(compare_load, w=on_grid(compare_load["w"] / 2))
    cell.instances += [mos("MPC2", "pmos", source, "CQ", "PB", "VOUT", "VOUT", "ready", "tail"),
                       mos("MQ1", "pmos", wide, "Z", "VREF", "CQ", "VOUT", "ready", "pair"),
                       mos("MQ2", "pmos", compare, "RO1", "VSS", "CQ", "VOUT", "ready", "pair"),
                       mos("MQN1", "nmos", narrow, "Z", "Z", "VSS", "VSS", "ready", "load"),
                       mos("MQN2", "nmos", sink, "RO1", "Z", "VSS", "VSS", "ready", "load")]

    # both conditions pull NRDY low, and RDY is its inverse
    pull = dict(source)
    cell.instances += [mos("MPU", "pmos", pull, "NRDY", "VSS", "VOUT", "VOUT", "ready", "pull_up"),
                       mos("MIN", "nmos", logic_n, "NRDY", "RO", "NS", "VSS", "ready", "logic"),
                       mos("MIN1", "nmos", logic_n, "NS", "RO1", "VSS", "VSS", "ready", "logic"),
                       mos("MIP2", "pmos", logic_p, "RDY", "NRDY", "VOUT", "VOUT", "ready", "logic"),
                       mos("MIN2", "nmos", dict(logic_n, w=logic_p["w"]), "RDY", "NRDY", "VSS", "VSS",
                           "ready", "logic")]

    # hold: a copy of the RH current pulls the gate line low until RDY shorts its diode
    cell.instances += chain("RH", pull_up, count(sizing, "resistors", "RH", "segments"), "VOUT", "HB", "startup")
    cell.instances += [mos("MHD", "nmos", diode, "HB", "HB", "VSS", "VSS", "startup", "diode"),
                       mos("MHK", "nmos", logic_n, "HB", "RDY", "VSS", "VSS", "startup", "switch"),
                       mos("MH", "nmos", diode, "GDRV", "HB", "VSS", "VSS", "startup", "hold")]

    # clamp: diodes from VOUT into the gate line until ready
    stack = "VOUT"
    for index in range(1, count(sizing, "devices", "clamp_diodes") + 1):
        below = f"C{index}"
        cell.instances.append(mos(f"MD{index}", "nmos", clamp, stack, stack, below, "VSS", "startup", "clamp"))
        stack = below
    cell.instances.append(mos("MCS", "nmos", logic_n, stack, "NRDY", "GDRV", "VSS", "startup", "switch"))

    # Miller capacitor, top plate on the gate line
    side_w = on_grid(number(sizing, "capacitors", "CM", "w"))
    side_l = on_grid(number(sizing, "capacitors", "CM", "l"))
    for index in range(count(sizing, "capacitors", "CM", "units")):
        cell.instances.append(Instance(name=f"CM_{index + 1}", device="cmim", model="cap_cmim",
                                       w=side_w, l=side_l, fingers=1, nets={"p": "GDRV", "n": "VOUT"},
                                       group="compensation", role="cm"))

    # shunt device, its gates on their own port
    for index in range(count(sizing, "devices", "MSH", "units")):
        cell.instances.append(mos(f"MSH_{index + 1}", "nmos", shunt, "VOUT", "GSH", "VSS", "VSS", "shunt", "shunt"))
    cell.drawn = False
    return cell


def build_cells(sizing):
    if sizing.get("topology") == "shunt_regulator":
        return [shunt_module(sizing)]
    return [bandgap_core(sizing), bandgap_block(sizing)]


def write_instances(cells, out_dir):
    written = []
    for cell in cells:
        path = Path(out_dir) / f"{cell.name}.instances.json"
        path.write_text(json.dumps(cell.as_dict(), indent=1, sort_keys=True) + "\n")
        written.append((cell, path))
    return written
