# ---------------------------------------------------------------------------
# datasheet.py   datasheet of a block from its sign-off run
# ---------------------------------------------------------------------------

import csv
import dataclasses
import hashlib
import math
import os
import re
import shutil
import statistics
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from fnmatch import fnmatch
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from seawall.checks import read_json
from seawall.kit import KIT, RESULT, pdk_root

SOFTWARE       = "seawall.datasheet"
FIGURE_SIZE    = (10.0, 4.4)
DPI            = 120
COLOURMAP      = "tab10"
LEGEND_COLUMNS = 7
AGREEMENT      = 1e-6
AGREEMENT_ZERO = 1e-12
SAME_WORST     = 1e-9
DIGEST         = re.compile(r"[0-9a-f]{64}")
TABLE_HEAD     = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD    = ["row", "where", "value", "unit", "netlist"]
LOOP_FIGURES   = ("loop_gain_db", "loop_unity_hz", "phase_margin_deg")
LARGEST_LINES  = 3
SAMPLES_WHERE  = re.compile(r"(.+), (\S+) of (\d+) samples")

# the blocks of the project, so that a project item of one block stays out of
# the datasheet of another
PROJECT_BLOCKS = ("bandgap", "shunt", "ota")


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Blocks described
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Curve:
    row: str
    name: str
    title: str
    axis: str
    scale: str
    change_unit: str
    change_factor: float


@dataclasses.dataclass(frozen=True)
class Block:
    title: str
    design: tuple
    ports: tuple
    curves: tuple
    resolutions: dict
    sample_row: str
    window_row: str
    loop_row: str


BANDGAP = Block(
    title="Bandgap reference",
    design=(
        "The cell bandgap is an all-MOS voltage reference for the 3.3 V domain of IHP SG13G2, the circuit "
        "of section 2.2 of *Design and preliminary results of a shunt voltage regulator for a HV-CMOS "
        "sensor in a 150 nm process* ported to the sg13_hv devices. Two diode-connected "
        "sg13_hv_nmos at a size ratio of 8 set a PTAT current of about 1 uA through R1, and the same "
        "current through R2 adds a PTAT voltage to the VGS of a third diode M3. Their sum VBG has zero "
        "slope near 0.8 V in this kit, so a ratio divider R3, R4 takes VREF from VBG. The units of M2 "
        "are drawn at 0.6 um against 1 um for M1, so that the threshold difference of the pair cancels "
        "most of the threshold spread of M3 over the process sections.",
        "A PMOS-input folded cascode holds the top of M1 and the top of R1 at one voltage by driving the "
        "gate line GATE of the cascoded PMOS mirrors, and CC from the gate line to VDD sets the dominant "
        "pole of the loop. A start-up pulls the gate line down until a copy of the M3 current shows that "
        "the core carries current. The sizing and the layout are described in the Bandgap sizing record.",
    ),
    ports=(
        ("VDD",  "supply", "positive supply, {supply}"),
        ("VSS",  "ground", "ground, the substrate guard ring and every dummy device"),
        ("VREF", "output", "reference voltage, {vref} at 27 C, taken from the divider with no buffer"),
    ),
    curves=(
        Curve(row="drift", name="vref_temperature", title="VREF against temperature",
              axis="temperature (C)", scale="temp-sweep", change_unit="mV", change_factor=1e3),
        Curve(row="line", name="vref_supply", title="VREF against supply",
              axis="VDD (V)", scale="v-sweep", change_unit="uV", change_factor=1e6),
    ),

    # Each figure is given to the step that its bench resolves, a power of ten
    # in the row's unit. The spans of the line bench are a few uV, and ngspice
    # holds node voltages to its vntol of 1 uV, so line keeps one more digit
    # than the other voltages. The sigma of 30 mismatch samples is known to
    # about 13 %, so mismatch keeps one digit less.
    resolutions={
        "vref":           (0.01,  "mV"),
        "drift":          (0.01,  "mV"),
        "line":           (0.001, "mV"),
        "psrr":           (0.1,   "dB"),
        "idd":            (0.01,  "uA"),
        "startup":        (0.01,  "us"),
        "psrr_1meg":      (0.1,   "dB"),
        "mismatch":       (0.1,   "mV"),
        "area":           (1,     "um2"),
        "digital_noise":  (0.01,  "mV"),
        "loop_overshoot": (0.1,   "%"),
    },
    sample_row="mismatch",
    window_row="vref",
    loop_row="loop_overshoot",
)

BLOCKS = {"bandgap": BANDGAP}


# ---------------------------------------------------------------------------
# Field access with the file named
# ---------------------------------------------------------------------------

def field(document, path, kind, wanted, *names):
    value = document
    for depth, name in enumerate(names):
        if not isinstance(value, dict):
            raise DatasheetError(f"{path}: {'.'.join(names[:depth]) or 'the file'} is not a table of fields")
        if name not in value:
            raise DatasheetError(f"{path}: field {'.'.join(names[:depth + 1])} is missing")
        value = value[name]
    if not kind(value):
        raise DatasheetError(f"{path}: field {'.'.join(names)} is {value!r}, not {wanted}")
    return value


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def is_text(value):
    return isinstance(value, str)


def is_table(value):
    return isinstance(value, dict)


def is_list(value):
    return isinstance(value, list)


def is_flag(value):
    return isinstance(value, bool)


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = None
    statistic: str = None

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    def margin(self, value):
        """The least distance inside either bound, as signoff judges a row."""
        bounds = [(1, self.minimum), (-1, self.maximum)]
        return min([sign * (value - bar) for sign, bar in bounds if bar is not None], default=0)


@dataclasses.dataclass
class Configuration:
    path: Path
    corners: list
    rows: list
    ports: dict


def read_toml(path, root):
    path = Path(path)
    full = path if path.is_absolute() else Path(root) / path
    if not full.is_file():
        raise DatasheetError(f"{path}: file is missing")
    try:
        return tomllib.loads(full.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read as TOML ({error})") from None


def gathered(path, root, seen=()):
    """The entries of a configuration and of every file it includes, in order."""
    document = read_toml(path, root)
    includes = document.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise DatasheetError(f"{path}: field include is {includes!r}, not a path or a list of paths")
    entries = {"corner": [], "spec": [], "cell": []}
    for name in includes:
        if name in seen:
            raise DatasheetError(f"{path}: include {name} includes itself")
        for key, more in gathered(name, root, (*seen, str(path))).items():
            entries[key] += more
    for key in entries:
        more = document.get(key, [])
        if not isinstance(more, list) or not all(isinstance(entry, dict) for entry in more):
            raise DatasheetError(f"{path}: field {key} is not a list of [[{key}]] tables")
        entries[key] += more
    return entries


def read_configuration(path, root="."):
    entries = gathered(path, root)
    corners = []
    for entry in entries["corner"]:
        name = field(entry, path, is_text, "a name", "name")
        corners.append({"name": name,
                        "process": field(entry, path, is_text, "a process section", "process"),
                        "vdd": field(entry, path, is_number, "a number of volts", "vdd"),
                        "temp": field(entry, path, is_number, "a number of degrees", "temp"),
                        "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")})
    if not corners:
        raise DatasheetError(f"{path}: holds no [[corner]]")

    rows = []
    for entry in entries["spec"]:
        name = field(entry, path, is_text, "a name", "name")
        where = f"spec row {name}"
        for bound in ("min", "max"):
            if bound in entry and not is_number(entry[bound]):
                raise DatasheetError(f"{path}: field {bound} of the {where} is {entry[bound]!r}, not a number")
        samples = entry.get("samples")
        if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
            raise DatasheetError(f"{path}: field samples of the {where} is {samples!r}, not a count of two or more")
        rows.append(Row(name=name, figure=str(entry.get("figure", "")), unit=str(entry.get("unit", "")),
                        about=str(entry.get("about", "")) or name, minimum=entry.get("min"),
                        maximum=entry.get("max"), stretch=bool(entry.get("stretch", False)), samples=samples,
                        statistic=entry.get("statistic")))
    if not rows:
        raise DatasheetError(f"{path}: holds no [[spec]] row")

    ports = {}
    for entry in entries["cell"]:
        ports[field(entry, path, is_text, "a name", "name")] = str(entry.get("ports", "")).split()
    return Configuration(path=Path(path), corners=corners, rows=rows, ports=ports)


def typical_corner(configuration):
    for corner in configuration.corners:
        if corner["process"] == "tt" and corner["res"] == "typ" and corner["cap"] == "typ":
            return corner
    raise DatasheetError(f"{configuration.path}: no [[corner]] is typical in process, resistors and capacitors")


# ---------------------------------------------------------------------------
# Sign-off run
# ---------------------------------------------------------------------------

def read_report(path):
    report = read_json(path, "file", DatasheetError)
    field(report, path, is_text, "a version", "version")
    field(report, path, is_text, "a verdict", "verdict")
    field(report, path, is_flag, "true or false", "release")
    field(report, path, is_list, "a list of checks", "not_run")
    field(report, path, is_table, "a table of files", "inputs")
    checks = field(report, path, is_table, "a table of checks", "checks")
    for name in checks:
        field(report, path, is_text, "a status", "checks", name, "status")
        items = field(report, path, is_list, "a list of items", "checks", name, "items")
        for index, item in enumerate(items):
            for key in ("name", "status", "text"):
                if not isinstance(item, dict) or not isinstance(item.get(key), str):
                    raise DatasheetError(f"{path}: field checks.{name}.items[{index}].{key} is missing or not text")
        notes = field(report, path, is_list, "a list of notes", "checks", name, "notes")
        if not all(isinstance(note, str) for note in notes):
            raise DatasheetError(f"{path}: field checks.{name}.notes holds a note that is not text")
    return report


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path, configuration):
    """Each row of spec/table.md by the row name it stands for."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines or split_cells(lines[0][1]) != TABLE_HEAD:
        raise DatasheetError(f"{path}: the heading is not | {' | '.join(TABLE_HEAD)} |")
    by_about = {row.about: row for row in configuration.rows}
    table = {}
    for number, line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEAD):
            raise DatasheetError(f"{path}:{number}: has {len(cells)} cells, not {len(TABLE_HEAD)}")
        entry = dict(zip(TABLE_HEAD, cells))
        row = by_about.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"{path}:{number}: row {entry['Row']!r} is no [[spec]] row of {configuration.path}")
        if row.name in table:
            raise DatasheetError(f"{path}:{number}: row {entry['Row']!r} is given a second time")
        status = entry["Status"].removesuffix(" (stretch)")

        # worst value, which a row not measured leaves empty
        worst = None
        if entry["Worst"]:
            try:
                worst = float(entry["Worst"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: Worst {entry['Worst']!r} is not a number") from None
            if not math.isfinite(worst):
                raise DatasheetError(f"{path}:{number}: Worst {entry['Worst']!r} is not finite")
            if entry["Unit"] != row.unit:
                raise DatasheetError(f"{path}:{number}: unit {entry['Unit']!r} of row {row.name} is not {row.unit!r}")
        table[row.name] = {"status": status, "worst": worst, "where": entry["Where"]}
    return table


def read_values(path, configuration):
    """Each value of spec/values.csv as (value, where, netlist) by row name, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file is missing")
    rows = {row.name: row for row in configuration.rows}
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEAD:
            raise DatasheetError(f"{path}: the heading is not {','.join(VALUES_HEAD)}")
        for number, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_HEAD):
                raise DatasheetError(f"{path}:{number}: has {len(cells)} fields, not {len(VALUES_HEAD)}")
            name, where, text, unit, netlist = cells
            if name not in rows:
                raise DatasheetError(f"{path}:{number}: row {name!r} is no [[spec]] row of {configuration.path}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} of row {name} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text!r} of row {name} is not finite")
            if unit != rows[name].unit:
                raise DatasheetError(f"{path}:{number}: unit {unit!r} of row {name} is not {rows[name].unit!r}")
            values.setdefault(name, []).append((value, where, netlist))
    return values


def worst(row, values):
    """The value with the least margin to the row's limits, the first of equals."""
    return min(values, key=lambda entry: row.margin(entry[0]))


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def typical(row, values, corner, corners):
    """The worst value at the typical corner, or the one value of a row measured at no corner."""
    at_typical = [entry for entry in values if corner_of(entry[1]) == corner]
    if at_typical:
        return worst(row, at_typical)
    if len(values) == 1 and corner_of(values[0][1]) not in corners:
        return values[0]
    return None


# ---------------------------------------------------------------------------
# Own checks
# ---------------------------------------------------------------------------

def read_checks(path):
    checks = read_json(path, "file", DatasheetError)
    devices = field(checks, path, is_list, "a list of devices", "operating_point", "devices")
    field(checks, path, is_number, "a fraction", "operating_point", "tolerance")
    for index, device in enumerate(devices):
        if not isinstance(device, dict) or not isinstance(device.get("passed"), bool):
            raise DatasheetError(f"{path}: field operating_point.devices[{index}].passed is missing")
    field(checks, path, is_flag, "true or false", "operating_point", "passed")
    for name in field(checks, path, is_table, "a table of corners", "corners"):
        for figure in ("predicted_vref_27c_v", "simulated_vref_27c_v", "predicted_idd_a", "simulated_idd_a"):
            field(checks, path, is_number, "a number", "corners", name, figure)
        field(checks, path, is_flag, "true or false", "corners", name, "passed")
    field(checks, path, is_number, "a number of volts", "symbolic_model", "tolerance_v")
    for name in field(checks, path, is_table, "a table of corners", "symbolic_model", "corners"):
        for figure in ("symbolic_vref_v", "simulated_vref_v"):
            field(checks, path, is_number, "a number", "symbolic_model", "corners", name, figure)
        field(checks, path, is_flag, "true or false", "symbolic_model", "corners", name, "passed")
    for group in ("guard_ring", "lvs"):
        for name, cell in field(checks, path, is_table, "a table of cells", group, "cells").items():
            field(checks, path, is_flag, "true or false", group, "cells", name, "passed")
            if not cell["passed"]:
                field(checks, path, is_text, "text", group, "cells", name, "error")
            elif group == "lvs":
                for figure in ("schematic_devices", "nets", "pins"):
                    field(checks, path, is_number, "a count", group, "cells", name, figure)
                field(checks, path, is_text, "a mode", group, "cells", name, "mode")

    # loop probe
    for name in field(checks, path, is_table, "a table of corners", "loop", "corners"):
        for side in ("predicted", "measured"):
            for figure in LOOP_FIGURES:
                field(checks, path, is_number, "a number", "loop", "corners", name, side, figure)
    field(checks, path, is_text, "a corner", "loop", "least_margin", "corner")
    field(checks, path, is_number, "a number of degrees", "loop", "least_margin", "phase_margin_deg")
    field(checks, path, is_number, "a number of degrees", "loop", "under_margin", "bound_deg")
    field(checks, path, is_text, "a corner", "loop", "held_corner")
    field(checks, path, is_number, "a fraction", "loop", "unity_tolerance")
    field(checks, path, is_number, "a number of degrees", "loop", "margin_tolerance_deg")
    field(checks, path, is_flag, "true or false", "loop", "passed")
    field(checks, path, is_flag, "true or false", "passed")
    return checks


def least_margin(corners, order):
    """Corner and value of the least measured phase margin, the first of equals in the order given."""
    return min(((name, corners[name]["measured"]["phase_margin_deg"]) for name in order), key=lambda item: item[1])


def same_loop(checks, checks_path, configuration, sizing, sizing_path):
    """The probe at every corner of the configuration, its least margin and its prediction of this sizing."""
    loop = checks["loop"]
    order = [corner["name"] for corner in configuration.corners]
    for name in order:
        field(checks, checks_path, is_table, "a table of figures", "loop", "corners", name)
    others = sorted(set(loop["corners"]) - set(order))
    if others:
        raise DatasheetError(f"{checks_path}: field loop.corners holds {', '.join(others)}, which "
                             f"{configuration.path} does not name as a [[corner]]")
    if loop["held_corner"] not in order:
        raise DatasheetError(f"{checks_path}: field loop.held_corner is {loop['held_corner']}, which "
                             f"{configuration.path} does not name as a [[corner]]")

    # the stored least against the corners
    corner, margin = least_margin(loop["corners"], order)
    named = loop["least_margin"]
    if named["corner"] not in order or not math.isclose(
            loop["corners"][named["corner"]]["measured"]["phase_margin_deg"], margin, rel_tol=SAME_WORST) \
            or not math.isclose(named["phase_margin_deg"], margin, rel_tol=SAME_WORST):
        raise DatasheetError(f"{checks_path}: field loop.least_margin gives {named['phase_margin_deg']:g} deg at "
                             f"{named['corner']}, and loop.corners give {margin:g} deg at {corner}")

    # prediction of the sizing beside the checks
    for name in order:
        for figure in LOOP_FIGURES:
            predicted = field(sizing, sizing_path, is_number, "a number", "corners", name, figure)
            held = loop["corners"][name]["predicted"][figure]
            if not math.isclose(predicted, held, rel_tol=SAME_WORST):
                raise DatasheetError(f"{checks_path}: field loop.corners.{name}.predicted.{figure} is {held:g}, "
                                     f"and {sizing_path} predicts {predicted:g}, so the two are not of one sizing")
    return corner, margin


# ---------------------------------------------------------------------------
# Mismatch budget of the sizing
# ---------------------------------------------------------------------------

def is_sigma(value):
    return is_number(value) and value >= 0


def read_sizing(path):
    """The sizing record, its mismatch budget whole and summed as its lines."""
    sizing = read_json(path, "file", DatasheetError)
    field(sizing, path, is_table, "a table of corners", "corners")
    field(sizing, path, is_text, "a corner", "mismatch", "corner")
    total = field(sizing, path, is_sigma, "a sigma of zero or more", "mismatch", "sum_v")
    lines = field(sizing, path, is_table, "a table of lines", "mismatch", "lines")
    if not lines:
        raise DatasheetError(f"{path}: field mismatch.lines holds no line")
    for name in lines:
        field(sizing, path, is_text, "a title", "mismatch", "lines", name, "title")
        field(sizing, path, is_sigma, "a sigma of zero or more", "mismatch", "lines", name, "value_v")
    summed = math.sqrt(sum(line["value_v"] ** 2 for line in lines.values()))
    if not math.isclose(summed, total, rel_tol=AGREEMENT, abs_tol=AGREEMENT_ZERO):
        raise DatasheetError(f"{path}: field mismatch.sum_v is {total:g} V, and the root sum of squares of "
                             f"mismatch.lines is {summed:g} V")
    return sizing


def largest_lines(lines, count=LARGEST_LINES):
    """The names of the largest lines of a budget, largest first, the first of equals first."""
    return sorted(lines, key=lambda name: -lines[name]["value_v"])[:count]


def same_views(checks, checks_path, report, report_path):
    """The device counts of the own LVS and of signoff's, which differ when the two are of other views."""
    cells = checks["lvs"]["cells"]
    if not cells:
        raise DatasheetError(f"{checks_path}: field lvs.cells holds no cell, so the own checks cannot be matched "
                             f"to the views of the run")
    if "lvs" not in report["checks"]:
        raise DatasheetError(f"{report_path}: holds no lvs check, so the own checks of {', '.join(cells)} cannot "
                             f"be matched to the views of the run")
    items = {item["name"]: item["text"] for item in report["checks"]["lvs"]["items"]}
    for cell, row in cells.items():
        match = re.match(r"(\d+) devices\b", items.get(cell, ""))
        if match is None:
            raise DatasheetError(f"{report_path}: the lvs check gives no device count for {cell}, so the own "
                                 f"checks of {cell} cannot be matched to the views of the run")
        if row["passed"] and int(match.group(1)) != row["schematic_devices"]:
            raise DatasheetError(f"{checks_path}: field lvs.cells.{cell}.schematic_devices is "
                                 f"{row['schematic_devices']}, and {report_path} matched {match.group(1)} "
                                 f"devices of {cell}, so the two are not of the same views")


# ---------------------------------------------------------------------------
# Pending list and commit
# ---------------------------------------------------------------------------

def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: row {parts[0]} gives no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def bears_on(key, block):
    parts = key.split(":")
    name = parts[0]
    if fnmatch(block, name) or name.startswith(f"{block}-"):
        return True
    others = [other for other in PROJECT_BLOCKS if other != block]
    return name == "seawall" and not any(part in others for part in parts[1:])


def git(root, *arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git cannot be run ({error})") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


def run_commit(named, report, report_path, root):
    """The commit of the run, whose committed files must be the ones that the run read."""
    inputs = report["inputs"]
    if not inputs:
        raise DatasheetError(f"{report_path}: field inputs is empty, so the run cannot be tied to a commit")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not DIGEST.fullmatch(digest):
            raise DatasheetError(f"{report_path}: field inputs.{name} is {digest!r}, not a SHA-256 digest")
    commit = git(root, "rev-parse", "--short", f"{named or 'HEAD'}^{{commit}}").strip()

    # A folder named in the inputs lists every file below it, so only the
    # named files are compared.
    listed = git(root, "ls-tree", "-r", "-z", "--name-only", commit, "--", *inputs).split("\0")
    tracked = set(listed) & set(inputs)
    if not tracked:
        raise DatasheetError(f"{report_path}: field inputs names no file tracked at commit {commit}, so the run "
                             f"cannot be tied to it")
    differing = []
    for name in sorted(tracked):
        blob = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=root, capture_output=True, check=True).stdout
        if hashlib.sha256(blob).hexdigest() != inputs[name]:
            differing.append(name)
    if differing:
        raise DatasheetError(f"{report_path}: field inputs holds {', '.join(differing)} other than at commit "
                             f"{commit}, so the run is not of that commit")
    return commit


# ---------------------------------------------------------------------------
# Mismatch samples of the run
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Samples:
    row: Row
    window: Row
    where: str
    values: list
    notes: list


STATISTICS = {"sigma":  statistics.stdev,
              "3sigma": lambda values: 3 * statistics.stdev(values)}
VOLTS      = {"V": 1.0, "mV": 1e-3, "uV": 1e-6}


def sample_logs(row, where, run):
    """The log of each sample's run, in the folders that signoff names after the corner and the sample."""
    match = SAMPLES_WHERE.fullmatch(where)
    if match is None or match.group(2) != row.statistic or int(match.group(3)) != row.samples:
        raise DatasheetError(f"{run / 'spec' / 'values.csv'}: row {row.name} is given at {where!r}, which does "
                             f"not name the {row.statistic} of its {row.samples} samples")
    folder = re.sub(r"[ =]", "_", match.group(1))
    return [run / "spec" / row.bench / f"{folder}_sample_{number}" / "run.log"
            for number in range(1, row.samples + 1)]


def sample_value(path, quantity):
    if not path.is_file():
        raise DatasheetError(f"{path}: file is missing")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        name, equals, _ = line.partition("=")
        if not equals or name.strip().lower() != quantity:
            continue
        match = RESULT.match(line)
        if match is None or not math.isfinite(float(match.group(2))):
            raise DatasheetError(f"{path}:{number}: cannot read {line.strip()!r} as a finite {quantity}")
        found.append(float(match.group(2)))
    if len(found) != 1:
        raise DatasheetError(f"{path}: prints {quantity} {len(found)} times, not once")
    return found[0]


def read_samples(block, configuration, values, run):
    """VREF of each mismatch sample from the logs of the run, which spec/values.csv does not list."""
    rows = {row.name: row for row in configuration.rows}
    for name in (block.sample_row, block.window_row):
        if name not in rows:
            raise DatasheetError(f"{configuration.path}: holds no row {name}, which the mismatch section of the "
                                 f"datasheet reads")
    row, window = rows[block.sample_row], rows[block.window_row]
    if row.samples is None:
        raise DatasheetError(f"{configuration.path}: row {row.name} gives no samples")
    if row.statistic not in STATISTICS:
        raise DatasheetError(f"{configuration.path}: row {row.name} takes the statistic {row.statistic!r}, and "
                             f"the datasheet holds only {' and '.join(STATISTICS)} against the samples")
    if row.unit not in VOLTS:
        raise DatasheetError(f"{configuration.path}: row {row.name} is in {row.unit or 'no unit'}, not in "
                             f"{', '.join(VOLTS)}, so its samples cannot be held to the budget in volts")
    if (window.figure, window.unit) != (row.figure, row.unit):
        raise DatasheetError(f"{configuration.path}: row {window.name} holds {window.figure} in {window.unit} and "
                             f"row {row.name} {row.figure} in {row.unit}, so the samples cannot be held to the "
                             f"window of {window.name}")
    if row.name not in values:
        return None

    # the samples, which must give the figure of the run
    values_path = Path(run) / "spec" / "values.csv"
    if len(values[row.name]) != 1:
        raise DatasheetError(f"{values_path}: holds {len(values[row.name])} values of row {row.name}, and the "
                             f"datasheet reads the samples of one")
    value, where, _ = values[row.name][0]
    logs = sample_logs(row, where, Path(run))
    found = [sample_value(log, row.quantity) for log in logs]
    figure = STATISTICS[row.statistic](found)
    if not math.isclose(figure, value, rel_tol=AGREEMENT, abs_tol=AGREEMENT_ZERO):
        raise DatasheetError(f"{values_path}: gives the {row.statistic} of row {row.name} as {value:.10g}, and "
                             f"the logs of its {row.samples} samples under {logs[0].parent.parent} give "
                             f"{figure:.10g}, so the folders are not of that run")
    return Samples(row=row, window=window, where=where, values=found,
                   notes=sorted({netlist_note(log) for log in logs}))


def inside_window(window, values):
    """The values that meet the limits of a row, a value on a limit among them."""
    return [value for value in values if window.margin(value) >= 0]


# ---------------------------------------------------------------------------
# Curves from the decks of the run
# ---------------------------------------------------------------------------

INCLUDE = re.compile(r"^(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", re.IGNORECASE)


def curve_deck(deck_path, data_name):
    """The run's deck with its includes made whole and the swept VREF written out."""
    lines, ends = [], 0
    for line in Path(deck_path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(3)).is_absolute():
            line = f"{match.group(1)}{(deck_path.parent / match.group(3)).resolve()}"
        if line.strip().lower() == ".endc":
            ends += 1
            lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {data_name} v(vref)"]
        lines.append(line)
    if ends != 1:
        raise DatasheetError(f"{deck_path}: holds {ends} .endc lines, not one control section")
    return "\n".join(lines) + "\n"


def netlist_note(deck_path):
    """The cell line of the run's cells.spice, such as 'bandgap, extracted by Magic'."""
    path = deck_path.parent / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: file is missing")
    with open(path, errors="replace") as stream:
        heading = [next(stream, "") for _ in range(2)]
    return heading[1][1:].strip() if heading[1].startswith("*") else "not named in its cells.spice"


def read_curve(path, scale):
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if not lines or lines[0].split() != [scale, "v(vref)"]:
        raise DatasheetError(f"{path}: holds no columns {scale} and v(vref)")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            x, y = (float(word) for word in line.split())
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        points.append((x, y))
    if len(points) < 2:
        raise DatasheetError(f"{path}: holds fewer than two points")
    return points


def rerun(deck_path, run_dir, spice_dir, row, expected, scale):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "curve.txt").unlink(missing_ok=True)
    (run_dir / "deck.sp").write_text(curve_deck(deck_path, "curve.txt"))
    # the run's own start-up file, so that the models load as signoff loaded them
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spice_dir).resolve()), PDK=KIT,
                       PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.splitlines()):
        raise DatasheetError(f"{deck_path}: the run again in {run_dir} failed, see its ngspice.log")

    printed = [float(match.group(2)) for match in map(RESULT.match, result.stdout.splitlines())
               if match and match.group(1).lower() == row.quantity]
    if len(printed) != 1 or not math.isclose(printed[0], expected, rel_tol=AGREEMENT, abs_tol=AGREEMENT_ZERO):
        found = ", ".join(f"{value:.10g}" for value in printed) or "nothing"
        raise DatasheetError(f"{deck_path}: the run again printed {row.quantity} = {found} against "
                             f"{expected:.10g} in spec/values.csv, so the folder is not of that run")
    return read_curve(run_dir / "curve.txt", scale)


def run_curves(block, configuration, values, run, scratch, workers):
    """{curve name: {corner: points}} and the netlist notes, for each curve whose row was measured."""
    rows = {row.name: row for row in configuration.rows}

    # decks of the measured corners
    jobs, notes = {}, {}
    for curve in block.curves:
        row = rows.get(curve.row)
        if row is None or curve.row not in values:
            continue
        for value, where, _ in values[curve.row]:
            deck = Path(run) / "spec" / row.bench / where / "run.sp"
            if not deck.is_file():
                raise DatasheetError(f"{deck}: file is missing, so the {row.bench} bench at {where} "
                                     f"cannot be run again")
            notes.setdefault(curve.name, set()).add(netlist_note(deck))
            jobs[(curve.name, where)] = (deck, Path(scratch) / row.bench / where, Path(run) / "spice",
                                         row, value, curve.scale)
    if jobs and not (Path(run) / "spice" / ".spiceinit").is_file():
        raise DatasheetError(f"{Path(run) / 'spice' / '.spiceinit'}: file is missing")
    if jobs and shutil.which("ngspice") is None:
        raise DatasheetError("ngspice is not on PATH, so the curves cannot be drawn")

    # runs
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = {key: pool.submit(rerun, *job) for key, job in jobs.items()}
        curves = {}
        for (name, where), future in done.items():
            curves.setdefault(name, {})[where] = future.result()
    return curves, {name: sorted(found) for name, found in notes.items()}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def draw(curve, points, footer):
    colourmap = matplotlib.colormaps[COLOURMAP]
    figure, (level, change) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.2, top=0.8, wspace=0.28)

    # one colour a corner
    for index, (corner, curve_points) in enumerate(points.items()):
        x = [point[0] for point in curve_points]
        y = [point[1] for point in curve_points]
        colour = colourmap(index % colourmap.N)
        level.plot(x, [value * 1e3 for value in y], color=colour, linewidth=1.3, label=corner)
        change.plot(x, [(value - y[0]) * curve.change_factor for value in y], color=colour, linewidth=1.3)

    # axes
    level.set_ylabel("VREF (mV)")
    level.set_title("VREF", fontsize=10)
    change.set_ylabel(f"change of VREF ({curve.change_unit})")
    change.set_title("change from the first point of the sweep", fontsize=10)
    for axes in (level, change):
        axes.set_xlabel(curve.axis)
        axes.grid(True, color="0.85", linewidth=0.6)

    # legend and source
    figure.legend(loc="upper center", bbox_to_anchor=(0.5, 0.93), ncol=min(len(points), LEGEND_COLUMNS),
                  frameon=False, fontsize=9)
    figure.suptitle(curve.title, y=0.98, fontsize=12)
    figure.text(0.01, 0.015, footer, fontsize=7, color="0.35")
    return figure


def render_figure(curve, points, footer, path):
    # The default style keeps a local matplotlibrc from changing size or crop, and
    # without a Software entry the bytes depend on the curves alone.
    with plt.style.context("default"):
        figure = draw(curve, points, footer)
        try:
            figure.savefig(path, format="png", dpi=DPI, metadata={"Software": None})
        finally:
            plt.close(figure)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def resolution(row, block):
    """The step to which the block's datasheet gives the figures of a row."""
    if row.name not in block.resolutions:
        raise DatasheetError(f"row {row.name} has no resolution in the datasheet of the {block.title.lower()}, "
                             f"so its figures cannot be given")
    step, unit = block.resolutions[row.name]
    if unit != row.unit:
        raise DatasheetError(f"row {row.name} is in {row.unit or 'no unit'}, and the datasheet of the "
                             f"{block.title.lower()} resolves it in {unit}")
    return step


def quantity(value, step, unit):
    exponent = round(math.log10(step))

    # adding zero turns a negative zero after rounding into zero
    rounded = round(value, -exponent) + 0.0
    return f"{rounded:,.{max(0, -exponent)}f} {unit}".strip()


def bound(value, unit):
    return f"{value:,g} {unit}".strip()


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{bound(row.minimum, row.unit)} to {bound(row.maximum, row.unit)}"
    if row.maximum is not None:
        return f"at most {bound(row.maximum, row.unit)}"
    if row.minimum is not None:
        return f"at least {bound(row.minimum, row.unit)}"
    return "no limit"


def where_text(where):
    where = re.sub(r"\btemp=([-+\d.e]+)", r"at \1 C", where)
    return re.sub(r"\bvdd=([-+\d.e]+)", r"at \1 V", where)


def table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def verdict(passed):
    return "holds" if passed else "misses"


def reason_not_measured(row, report):
    spec = report["checks"].get("spec")
    if spec is None:
        return "the run left the spec check out"
    for item in spec["items"]:
        if item["name"] == row.name:
            return item["text"]
    prefix = f"stretch row {row.name}, "
    for note in spec["notes"]:
        if note.startswith(prefix):
            return note[len(prefix):]
    return "the report holds no value for it"


@dataclasses.dataclass
class Sheet:
    block: str
    description: Block
    configuration: Configuration
    report: dict
    table: dict
    values: dict
    checks: dict
    pending: list
    pending_path: str
    run: str
    commit: str = ""
    command: str = ""
    sizing: dict = dataclasses.field(default_factory=dict)
    least: tuple = ()
    curves: dict = dataclasses.field(default_factory=dict)
    notes: dict = dataclasses.field(default_factory=dict)
    samples: Samples = None


def spec_rows(sheet, stretch):
    corner = typical_corner(sheet.configuration)["name"]
    corners = {entry["name"] for entry in sheet.configuration.corners}
    rows = []
    for row in sheet.configuration.rows:
        if row.stretch != stretch:
            continue
        found = sheet.values.get(row.name)
        if not found:
            rows.append([row.name, row.about, limit_text(row), "not measured", "not measured", "none",
                         "not measured"])
            continue
        step = resolution(row, sheet.description)
        worst_value, worst_where, _ = worst(row, found)
        middle = typical(row, found, corner, corners)
        rows.append([row.name, row.about, limit_text(row),
                     quantity(middle[0], step, row.unit) if middle else f"not at {corner}",
                     quantity(worst_value, step, row.unit), where_text(worst_where),
                     sheet.table[row.name]["status"]])
    return rows


def check_rows(sheet):
    checks, order = sheet.checks, [corner["name"] for corner in sheet.configuration.corners]
    point = checks["operating_point"]
    held = sum(device["passed"] for device in point["devices"])
    rows = [["operating point at mos_tt, 27 C and 3.3 V",
             f"{held} of {len(point['devices'])} devices within {point['tolerance'] * 100:g} % of ngspice in ID and gm",
             verdict(point["passed"])]]
    corners = sorted(checks["corners"].items(), key=lambda item: (item[0] not in order, order.index(item[0])
                                                                  if item[0] in order else 0, item[0]))
    for name, row in corners:
        rows.append([f"closed loop at {name}",
                     f"VREF at 27 C predicted {row['predicted_vref_27c_v'] * 1e3:.2f} mV and simulated "
                     f"{row['simulated_vref_27c_v'] * 1e3:.2f} mV, IDD predicted {row['predicted_idd_a'] * 1e6:.2f} uA "
                     f"and simulated {row['simulated_idd_a'] * 1e6:.2f} uA", verdict(row["passed"])])
    model = checks["symbolic_model"]
    for name, row in model["corners"].items():
        rows.append([f"symbolic model at {name}",
                     f"{row['symbolic_vref_v'] * 1e3:.2f} mV against {row['simulated_vref_v'] * 1e3:.2f} mV "
                     f"simulated, within {model['tolerance_v'] * 1e3:g} mV required", verdict(row["passed"])])
    loop = checks["loop"]
    held = loop["corners"][loop["held_corner"]]
    rows.append([f"loop probe at {loop['held_corner']} against the prediction",
                 f"unity gain at {held['measured']['loop_unity_hz'] / 1e3:.1f} kHz against "
                 f"{held['predicted']['loop_unity_hz'] / 1e3:.1f} kHz predicted, phase margin "
                 f"{held['measured']['phase_margin_deg']:.1f} deg against {held['predicted']['phase_margin_deg']:.1f} "
                 f"deg", verdict(loop["passed"])])
    for name, row in checks["guard_ring"]["cells"].items():
        rows.append([f"guard ring of {name}",
                     "a closed ptap ring on VSS around the diode array" if row["passed"] else row["error"],
                     verdict(row["passed"])])
    for name, row in checks["lvs"]["cells"].items():
        text = (f"match in {row['mode']} mode, {row['schematic_devices']} devices, {row['nets']} nets and "
                f"{row['pins']} pins" if row["passed"] else row["error"])
        rows.append([f"KLayout LVS of {name}", text, verdict(row["passed"])])
    return rows


def loop_rows(sheet):
    loop = sheet.checks["loop"]["corners"]
    rows = []
    for corner in sheet.configuration.corners:
        measured, predicted = loop[corner["name"]]["measured"], loop[corner["name"]]["predicted"]
        rows.append([corner["name"],
                     f"{measured['loop_gain_db']:.1f} dB", f"{predicted['loop_gain_db']:.1f} dB",
                     f"{measured['loop_unity_hz'] / 1e3:.1f} kHz", f"{predicted['loop_unity_hz'] / 1e3:.1f} kHz",
                     f"{measured['phase_margin_deg']:.1f} deg", f"{predicted['phase_margin_deg']:.1f} deg"])
    return rows


def loop_text(sheet):
    loop, rows = sheet.checks["loop"], {row.name: row for row in sheet.configuration.rows}
    corner, margin = sheet.least
    bound = loop["under_margin"]["bound_deg"]
    under = [point["name"] for point in sheet.configuration.corners
             if loop["corners"][point["name"]]["measured"]["phase_margin_deg"] < bound]
    text = [f"The least phase margin is {margin:.1f} deg, at {corner}.",
            f"The phase margin falls below {bound:g} deg at {', '.join(under)}." if under
            else f"No corner falls below {bound:g} deg.",
            f"The prediction is held at {loop['held_corner']}, where its unity-gain frequency must lie within "
            f"{loop['unity_tolerance'] * 100:g} % of the probe and its phase margin within "
            f"{loop['margin_tolerance_deg']:g} deg, and it {verdict(loop['passed'])}."]
    overshoot = rows.get(sheet.description.loop_row)
    if overshoot is not None:
        section = 4 if overshoot.stretch else 3
        text.append(f"The extracted netlist offers the probe no branch to break, so the row {overshoot.name} of "
                    f"section {section} holds the extracted block to the overshoot of VB - VA after a current step "
                    f"into the gate line.")
    return " ".join(text)


def budget_rows(sheet):
    mismatch = sheet.sizing["mismatch"]
    lines, total = mismatch["lines"], mismatch["sum_v"]
    rows = []
    for name in largest_lines(lines):
        share = lines[name]["value_v"] ** 2 / total ** 2 if total else 0.0
        rows.append([name, lines[name]["title"], f"{lines[name]['value_v'] * 1e3:.2f} mV", f"{share * 100:.1f} %"])
    return rows


def sample_rows(sheet):
    samples, mismatch = sheet.samples, sheet.sizing["mismatch"]
    row, window = samples.row, samples.window
    step = resolution(window, sheet.description)
    sigma = statistics.stdev(samples.values)
    inside = inside_window(window, samples.values)
    count = len(samples.values)
    return [
        [f"predicted sigma of VREF at {mismatch['corner']}", f"{mismatch['sum_v'] * 1e3:.2f} mV"],
        [f"sigma of the {count} samples", quantity(sigma, resolution(row, sheet.description), row.unit)],
        ["sigma of the samples over the prediction",
         f"{sigma * VOLTS[row.unit] / mismatch['sum_v']:.2f}" if mismatch["sum_v"] else "no prediction"],
        ["mean of the samples", quantity(statistics.fmean(samples.values), step, row.unit)],
        ["lowest and highest sample", f"{quantity(min(samples.values), step, row.unit)} and "
                                      f"{quantity(max(samples.values), step, row.unit)}"],
        [f"samples within {limit_text(window)}, the limits of row {window.name}",
         f"{len(inside)} of {count}, {len(inside) / count * 100:.1f} %"],
    ]


def signoff_rows(report):
    rows = []
    for name, check in report["checks"].items():
        items = check["items"]
        missed = [f"{item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
        passed = len(items) - len(missed)

        # a check with no items, such as one not applicable, says why in its first note
        if not items:
            missed = check["notes"][:1]
        rows.append([name, check["status"], f"{passed} of {len(items)}", " and ".join(missed) or "none"])
    return rows


def netlists_text(sheet):
    schematic = [name for name, found in sheet.values.items() if any(entry[2] != "layout" for entry in found)]
    if not schematic:
        return "The run measured every row on the netlist extracted from the layout."
    return (f"The run measured the rows {', '.join(schematic)} on the schematic and the others on the netlist "
            f"extracted from the layout.")


def run_command(configuration, report):
    command = f"signoff run {configuration.path.as_posix()}"
    return command + " --release" * report["release"]


def render(sheet):
    description, configuration, report = sheet.description, sheet.configuration, sheet.report
    corners = configuration.corners
    typical_point = typical_corner(configuration)
    supply = f"{min(c['vdd'] for c in corners):g} V to {max(c['vdd'] for c in corners):g} V at the corners"
    limits = {row.name: limit_text(row) for row in configuration.rows}
    binding = [row for row in configuration.rows if not row.stretch]
    stretch = [row for row in configuration.rows if row.stretch]
    unmeasured = [row for row in configuration.rows if row.name not in sheet.values]
    pending = [(key, reason) for key, reason in sheet.pending if bears_on(key, sheet.block)]

    lines = ["<!--", f"{sheet.block}.md   datasheet of the {description.title.lower()}", "-->", "",
             f"# {description.title} datasheet", "",
             f"This datasheet is generated by `{sheet.command}` from the sign-off run in {sheet.run} at commit "
             f"{sheet.commit}, which `{run_command(configuration, report)}` made and judged "
             f"{report['verdict'].upper()}. It is written again from each run and is not edited.", ""]

    # design and ports
    lines += ["## 1 Design", ""]
    for paragraph in description.design:
        lines += [paragraph, ""]
    lines += ["## 2 Ports", "", f"The ports of the cell {sheet.block} are listed in the table below.", ""]
    ports = configuration.ports.get(sheet.block)
    if ports is not None and ports != [port[0] for port in description.ports]:
        raise DatasheetError(f"{configuration.path}: the cell {sheet.block} has the ports {' '.join(ports)}, "
                             f"and the datasheet describes {' '.join(port[0] for port in description.ports)}")
    try:
        functions = [text.format(supply=supply, **limits) for _, _, text in description.ports]
    except KeyError as error:
        raise DatasheetError(f"{configuration.path}: holds no row {error.args[0]}, which the ports of "
                             f"{sheet.block} name") from None
    lines += table(["Port", "Kind", "Function"],
                   [[name, kind, function] for (name, kind, _), function in zip(description.ports, functions)])
    lines += [""]

    # specification
    lines += ["## 3 Specification", "",
              f"The rows are held at the corners of the table below, of which {typical_point['name']} is "
              f"the typical one. {netlists_text(sheet)}", ""]
    lines += table(["Corner", "Process", "Resistors", "Capacitors", "VDD", "Temperature"],
                   [[c["name"], c["process"], c["res"], c["cap"], f"{c['vdd']:g} V", f"{c['temp']:g} C"]
                    for c in corners])
    heading = ["Row", "Quantity", "Limit", f"Typical ({typical_point['name']})", "Worst", "Corner of the worst",
               "Status"]
    lines += ["", f"The {len(binding)} binding rows are given in the table below with their limits, their value "
              f"at {typical_point['name']}, and their worst value over the corners with the corner where it "
              f"falls.", ""]
    lines += table(heading, spec_rows(sheet, False))
    lines += ["", "## 4 Stretch rows", "",
              f"The {len(stretch)} stretch rows are measured in the same run and gate nothing. They are given "
              f"in the table below.", ""]
    lines += table(heading, spec_rows(sheet, True))
    lines += [""]

    # curves
    lines += ["## 5 VREF against temperature and supply", ""]
    rows = {row.name: row for row in configuration.rows}
    for curve in description.curves:
        points = sheet.curves.get(curve.name)
        if not points:
            lines += [f"{curve.title} is not drawn, because the run did not measure the row {curve.row}.", ""]
            continue
        bench = rows[curve.row].bench
        lines += [f"The figure below shows {curve.title} at the {len(points)} corners where the run measured "
                  f"the row {curve.row}. Each curve is a new ngspice run of the deck that the run left for its "
                  f"{bench} bench at that corner, with its models, options and netlist, which the run's "
                  f"cells.spice names as {' and '.join(sheet.notes[curve.name])}. Each of these runs must print "
                  f"the figure of the row that the run printed at its corner, or no datasheet is written. The "
                  f"right-hand chart shows the change of VREF from the first point of the sweep.", "",
                  f"![{curve.title}]({sheet.block}_{curve.name}.png)", ""]

    # loop
    lines += ["## 6 Loop", "",
              "`make check` breaks the loop at the amplifier output and measures it on the schematic with a Tian "
              "probe at every corner. The table below gives its loop gain at the lowest frequency, its unity-gain "
              "frequency and its phase margin, each beside the figure that the sizing predicts from its two-pole "
              "model.", ""]
    lines += table(["Corner", "Loop gain", "Predicted", "Unity gain", "Predicted", "Phase margin", "Predicted"],
                   loop_rows(sheet))
    lines += ["", loop_text(sheet), ""]

    # mismatch
    mismatch = sheet.sizing["mismatch"]
    lines += ["## 7 Mismatch", "",
              f"The sizing predicts the sigma of VREF at {mismatch['corner']} as a budget of "
              f"{len(mismatch['lines'])} lines, one a device group, each the kit's mismatch coefficient for the "
              f"group's devices and size times the sensitivity of VREF to the group. Their root sum of squares is "
              f"{mismatch['sum_v'] * 1e3:.2f} mV, and the {LARGEST_LINES} largest lines are given in the table "
              f"below with their share of the variance.", ""]
    lines += table(["Line", "Devices", "Sigma of VREF", "Share"], budget_rows(sheet))
    lines += [""]
    samples = sheet.samples
    if samples is None:
        lines += [f"The run did not measure the row {sheet.description.sample_row}, so no sample of VREF is "
                  f"given.", ""]
    else:
        lines += [f"The run gives the {samples.row.statistic} of the row {samples.row.name} over "
                  f"{len(samples.values)} samples at {where_text(samples.where.split(',')[0])} in spec/values.csv, "
                  f"and not the samples, so VREF of each sample is read from the log that the run left for it "
                  f"under spec/{samples.row.bench}, on the netlist that its cells.spice names as "
                  f"{' and '.join(samples.notes)}. The {samples.row.statistic} of those values must be the figure "
                  f"of the run, or no datasheet is written. They are given in the table below beside the "
                  f"prediction.", ""]
        lines += table(["Figure", "Value"], sample_rows(sheet))
        lines += [""]

    # own checks
    lines += ["## 8 Own checks", "",
              f"`make check` holds the sized block against ngspice and its layouts against their guard ring "
              f"and their netlists, and writes checks.json, which judged the whole "
              f"{'passed' if sheet.checks['passed'] else 'failed'}. Its checks are given in the table below.", ""]
    lines += table(["Check", "Result", "Verdict"], check_rows(sheet))
    lines += [""]

    # sign-off checks and what was not run
    lines += ["## 9 Sign-off checks", "",
              f"The run judged the checks of the table below and ended {report['verdict'].upper()}.", ""]
    lines += table(["Check", "Status", "Items passed", "Items not passed"], signoff_rows(report))
    lines += ["", "## 10 Not run or open", ""]
    if unmeasured:
        lines += ["The run gave no value for the rows of the table below.", ""]
        lines += table(["Row", "Reason"], [[row.name, reason_not_measured(row, report)] for row in unmeasured])
        lines += [""]
    else:
        lines += ["The run measured every row of the specification.", ""]
    if report["not_run"]:
        lines += [f"The run left out the checks {', '.join(map(str, report['not_run']))}.", ""]
    lines += [f"The items of {sheet.pending_path} that bear on the block are given in the table below, each "
              f"with its reason. The block's own rows and every project item that names no other block are "
              f"among them.", ""]
    lines += table(["Item", "Reason"], pending or [["none", "the list holds no item of the block"]])
    lines += [""]

    # run
    lines += ["## 11 Run", "", "The run that the datasheet is made from is given in the table below.", ""]
    lines += table(["Field", "Value"],
                   [["commit", sheet.commit], ["command", f"`{run_command(configuration, report)}`"],
                    ["verdict", report["verdict"].upper()], ["signoff version", report["version"]],
                    ["run folder", sheet.run], ["datasheet command", f"`{sheet.command}`"]])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def spare(out_dir, name):
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=f".{name}.")
    os.close(handle)
    return Path(temporary)


def agree(run, configuration, spec_table, values):
    """spec/table.md and spec/values.csv must give each row alike, as two files of one run do."""
    table_path, values_path = run / "spec" / "table.md", run / "spec" / "values.csv"
    for row in configuration.rows:
        listed = spec_table.get(row.name)
        if row.name in values and (listed is None or listed["worst"] is None):
            raise DatasheetError(f"{table_path}: gives no worst value of row {row.name}, which {values_path} holds")
        if row.name not in values and listed is not None and listed["worst"] is not None:
            raise DatasheetError(f"{values_path}: holds no value of row {row.name}, which {table_path} gives")
        if row.name in values:
            value, where, _ = worst(row, values[row.name])
            if listed["where"] != where or not math.isclose(float(f"{value:.5g}"), listed["worst"],
                                                            rel_tol=SAME_WORST):
                raise DatasheetError(f"{table_path}: gives the worst of row {row.name} as {listed['worst']:g} at "
                                     f"{listed['where']}, and {values_path} gives {value:.5g} at {where}")


def read_sheet(block, run, configuration_path=None, checks_path=None, pending_path="signoff/pending", root=".",
               sizing_path=None):
    """Everything the datasheet says but the commit, the curves and the samples, checked for agreement.

    The sizing record is read from beside the checks unless it is named, since
    `make check` writes both into the block's build folder.
    """
    if block not in BLOCKS:
        raise DatasheetError(f"no datasheet is described for {block}, only for {', '.join(BLOCKS)}")
    run = Path(run)
    configuration = read_configuration(Path(configuration_path or f"signoff/{block}.toml"), root)
    checks_path = Path(checks_path or f"build/{block}/checks.json")
    sizing_path = Path(sizing_path or checks_path.parent / "sizing.json")

    # resolution of each row
    for row in configuration.rows:
        try:
            resolution(row, BLOCKS[block])
        except DatasheetError as error:
            raise DatasheetError(f"{configuration.path}: {error}") from None

    # files of the run
    report = read_report(run / "report.json")
    spec_table = read_table(run / "spec" / "table.md", configuration)
    values = read_values(run / "spec" / "values.csv", configuration)
    agree(run, configuration, spec_table, values)

    # own checks
    checks = read_checks(checks_path)
    same_views(checks, checks_path, report, run / "report.json")

    # sizing record
    sizing = read_sizing(sizing_path)
    least = same_loop(checks, checks_path, configuration, sizing, sizing_path)
    return Sheet(block=block, description=BLOCKS[block], configuration=configuration, report=report,
                 table=spec_table, values=values, checks=checks, pending=read_pending(pending_path),
                 pending_path=Path(pending_path).as_posix(), run=run.as_posix(), sizing=sizing, least=least)


def write_datasheet(block, run, out_dir, scratch, command, configuration_path=None, checks_path=None,
                    pending_path="signoff/pending", commit=None, workers=1, root=".", sizing_path=None):
    """Reads the run whole, runs the curves, and only then moves the datasheet and its figures in."""
    sheet = read_sheet(block, run, configuration_path, checks_path, pending_path, root, sizing_path)
    sheet.samples = read_samples(sheet.description, sheet.configuration, sheet.values, run)

    # commit, curves and text
    sheet.command = command
    sheet.commit = run_commit(commit, sheet.report, Path(run) / "report.json", root)
    sheet.curves, sheet.notes = run_curves(sheet.description, sheet.configuration, sheet.values, run, scratch,
                                           workers)
    text = render(sheet)

    # output folder
    out_dir = Path(out_dir)
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise DatasheetError(f"{out_dir}: folder cannot be made ({error})") from None

    # written beside their targets and moved in only when all are whole
    targets, staged = {}, {}
    try:
        markdown = out_dir / f"{block}.md"
        staged[markdown] = spare(out_dir, markdown.name)
        staged[markdown].write_text(text)
        for curve in sheet.description.curves:
            path = out_dir / f"{block}_{curve.name}.png"
            targets[path] = curve.name in sheet.curves
            if targets[path]:
                staged[path] = spare(out_dir, path.name)
                footer = (f"{SOFTWARE} from the sign-off run at commit {sheet.commit}, "
                          f"{' and '.join(sheet.notes[curve.name])}")
                render_figure(curve, sheet.curves[curve.name], footer, staged[path])
        for path, temporary in staged.items():
            os.chmod(temporary, 0o644)
            os.replace(temporary, path)
        for path, drawn in targets.items():
            if not drawn:
                path.unlink(missing_ok=True)
    finally:
        for temporary in staged.values():
            temporary.unlink(missing_ok=True)
    return [markdown, *(path for path, drawn in targets.items() if drawn)]
