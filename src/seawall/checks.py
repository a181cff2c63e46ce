# ---------------------------------------------------------------------------
# checks.py   sized bandgap held against ngspice
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import tempfile
from pathlib import Path

from seawall.guard_ring import GuardRingError, check_guard_ring
from seawall.kit import KitError, run_ngspice
from seawall.lvs import check_cells
from seawall.symbolic import SymbolicError, evaluate

TOLERANCE          = 0.10
OFF_CURRENT        = 1e-9
SYMBOLIC_TOLERANCE = 2e-3
ROW_TEMPERATURE    = 27.0
RESULTS            = "results.txt"
GUARDED_CELLS      = ("bandgap_core", "bandgap")
CORNER_TOLERANCE   = 2e-3
CORNER_FIGURES     = ("predicted_vref_27c_v", "simulated_vref_27c_v", "predicted_vref_v",
                      "simulated_vref_v", "predicted_idd_a", "simulated_idd_a")
LINE               = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_json(path, what, error=CheckError):
    """The object of a JSON file, refused with the error class of the caller."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} is missing")
    try:
        document = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as reason:
        raise error(f"{path}: {what} cannot be read as JSON ({reason})") from None
    if not isinstance(document, dict):
        raise error(f"{path}: {what} does not hold an object")
    return document


def cell_body(path, cell):
    """Device lines of one subcircuit, to be placed at the top level of a deck."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: netlist is missing")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", cell]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"{path}: no single subcircuit {cell}")
    ports = lines[starts[0]].split()[2:]
    if ports != ["VDD", "VSS", "VREF"]:
        raise CheckError(f"{path}: {cell} has ports {' '.join(ports)}, not VDD VSS VREF")
    return lines[starts[0] + 1:ends[0]]


def read_results(path, names):
    """Every line of a results file as `name = number`, each expected name once."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: results file is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        try:
            name, value = match.group(1), float(match.group(2))
        except (AttributeError, ValueError):
            raise CheckError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if name in values:
            raise CheckError(f"{path}:{number}: {name} is given twice")
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{path}: no value for {', '.join(missing)}")
    return values


def corner_libraries(corner):
    missing = [key for key in ("process", "res", "cap") if not isinstance(corner.get(key), str)]
    if missing:
        raise CheckError(f"sizing.json: a corner has no {' or '.join(missing)} section")
    return [f".lib cornerMOShv.lib mos_{corner['process']}",
            f".lib cornerRES.lib res_{corner['res']}",
            f".lib cornerCAP.lib cap_{corner['cap']}"]


def run_deck(deck, run_dir, names):
    """Runs a deck that writes its figures to the results file, and reads them."""
    try:
        run_ngspice(deck, run_dir, ())
    except KitError as error:
        raise CheckError(str(error)) from None
    return read_results(Path(run_dir) / RESULTS, names)


def echo(name, vector):
    return f"echo \"{name} = $&{vector}\" >> {RESULTS}"


# ---------------------------------------------------------------------------
# Operating point at the typical corner
# ---------------------------------------------------------------------------

def key(name):
    return name.lower()


def operating_point_deck(body, point):
    lines = ["* seawall operating-point check of the bandgap",
             ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".temp {point['temperature_c']:g}", "", *body, "",
             f"VDD VDD 0 {point['vdd_v']:g}",
             "VGROUND VSS 0 0",
             "* the gate line is held where the sizing puts it, in place of the amplifier",
             f"VGATE GATE 0 {point['gate_v']:.6f}",
             "", ".control", "set num_threads=1", "op", f"shell rm -f {RESULTS}"]
    for name, device in sorted(point["devices"].items()):
        path = f"@n.x{key(name)}.n{device['model']}"
        lines += [f"let {key(name)}_id = abs({path}[ids])", f"let {key(name)}_gm = {path}[gm]",
                  echo(f"{key(name)}_id", f"{key(name)}_id"), echo(f"{key(name)}_gm", f"{key(name)}_gm")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def within(predicted, simulated):
    return abs(predicted - simulated) <= TOLERANCE * abs(simulated)


def compare_operating_point(devices, simulated):
    """Each predicted figure against ngspice: ID and gm in saturation, ID in triode, off below 1 nA."""
    rows = []
    for name, device in sorted(devices.items()):
        region = device.get("region")
        current = simulated[f"{key(name)}_id"]
        if region == "saturation":
            gm = simulated[f"{key(name)}_gm"]
            row = {"device": name, "region": region, "id_a": [device["id_a"], current],
                   "gm_s": [device["gm_s"], gm],
                   "passed": within(device["id_a"], current) and within(device["gm_s"], gm)}
        elif region == "triode":
            row = {"device": name, "region": region, "id_a": [device["id_a"], current],
                   "passed": within(device["id_a"], current)}
        elif region == "off":
            row = {"device": name, "region": region, "id_a": [0.0, current], "passed": current < OFF_CURRENT}
        else:
            raise CheckError(f"operating point of {name}: region {region!r} is not saturation, triode or off")
        rows.append(row)
    return rows


def check_operating_point(sizing, body, run_dir):
    point = sizing.get("operating_point")
    if not isinstance(point, dict) or not isinstance(point.get("devices"), dict) or not point["devices"]:
        raise CheckError("sizing.json: operating_point.devices is missing")
    names = [f"{key(name)}_{kind}" for name in point["devices"] for kind in ("id", "gm")]
    simulated = run_deck(operating_point_deck(body, point), run_dir, names)
    rows = compare_operating_point(point["devices"], simulated)
    return {"deck": str(Path(run_dir) / "deck.sp"), "tolerance": TOLERANCE, "devices": rows,
            "passed": all(row["passed"] for row in rows)}


# ---------------------------------------------------------------------------
# Closed loop at the corners
# ---------------------------------------------------------------------------

def closed_loop_deck(body, corner, options=()):
    """VREF at 27 C and at the corner's own temperature, the block starting itself."""
    return "\n".join([
        "* seawall closed-loop check of the bandgap",
        *corner_libraries(corner), "", *body, "",
        f"VDD VDD 0 {corner['vdd_v']:g}",
        "VGROUND VSS 0 0",
        f".nodeset v(GATE)={corner['gate_v']:.4f}",
        *options,
        "", ".control", "set num_threads=1", f"shell rm -f {RESULTS}",
        f"option temp={ROW_TEMPERATURE:g}", "op", "let vref_row = v(VREF)", echo("vref_row_v", "vref_row"),
        f"option temp={corner['temperature_c']:g}", "op", "let vref_own = v(VREF)",
        "let supply = -i(VDD)", echo("vref_v", "vref_own"), echo("idd_a", "supply"),
        ".endc", ".end", ""])


def check_corners(sizing, body, run_dir):
    corners = sizing.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise CheckError("sizing.json: corners are missing")
    rows = {}
    for name, corner in corners.items():
        values = run_deck(closed_loop_deck(body, corner), Path(run_dir) / name, ("vref_row_v", "vref_v", "idd_a"))
        rows[name] = {"predicted_vref_27c_v": corner.get("vref_27c_v"), "simulated_vref_27c_v": values["vref_row_v"],
                      "predicted_vref_v": corner.get("vref_v"), "simulated_vref_v": values["vref_v"],
                      "predicted_idd_a": corner.get("idd_a"), "simulated_idd_a": values["idd_a"]}
        try:
            rows[name]["passed"] = corner_holds(rows[name])
        except CheckError as error:
            raise CheckError(f"corner {name}: {error}") from None
    return rows


# ---------------------------------------------------------------------------
# Closed loop on the KLayout extraction
# ---------------------------------------------------------------------------

# The extracted block holds some 50,000 elements. KLU solves it, and a shunt
# of 1e15 ohm on every node keeps the long resistor chains from forcing a new
# pivot order at each step, as in the sign-off configuration.
EXTRACTED_OPTIONS = (".options klu rshunt=1e15",)


def extracted_corners(sizing, body, run_dir):
    """VREF and the supply current of an extracted netlist at every corner of the sizing."""
    corners = sizing.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise CheckError("sizing.json: corners are missing")
    rows = {}
    for name, corner in corners.items():
        try:
            deck = closed_loop_deck(body, corner, EXTRACTED_OPTIONS)
        except (KeyError, TypeError, ValueError, CheckError) as error:
            raise CheckError(f"sizing.json: corner {name} is malformed ({error!r})") from None
        values = run_deck(deck, Path(run_dir) / name, ("vref_row_v", "vref_v", "idd_a"))
        rows[name] = {"vref_27c_v": values["vref_row_v"], "vref_v": values["vref_v"], "idd_a": values["idd_a"]}
    return rows


def corner_figure(row, name):
    if name not in row:
        raise CheckError(f"corner row: no value for {name}")
    value = row[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"corner row: {name} is {value!r}, not a finite number")
    return value


def corner_holds(row):
    """Predicted VREF within 2 mV of the closed loop at 27 C and at the corner, IDD within 10 %."""
    if not isinstance(row, dict):
        raise CheckError(f"corner row: {row!r} is not a table of figures")
    figures = {name: corner_figure(row, name) for name in CORNER_FIGURES}

    vref_27c = abs(figures["predicted_vref_27c_v"] - figures["simulated_vref_27c_v"]) <= CORNER_TOLERANCE
    vref_own = abs(figures["predicted_vref_v"] - figures["simulated_vref_v"]) <= CORNER_TOLERANCE
    supply   = within(figures["predicted_idd_a"], figures["simulated_idd_a"])
    return vref_27c and vref_own and supply


def check_symbolic(sizing, corner_rows):
    entries = sizing.get("symbolic")
    if not isinstance(entries, dict) or not entries:
        raise CheckError("sizing.json: symbolic model is missing")
    rows = {}
    for name, entry in entries.items():
        if name not in corner_rows:
            raise CheckError(f"symbolic model at {name}: no closed-loop run at that corner")
        try:
            model = evaluate(entry.get("parameters", {}))
        except SymbolicError as error:
            raise CheckError(f"symbolic model at {name}: {error}") from None
        simulated = corner_rows[name]["simulated_vref_v"]
        rows[name] = {"symbolic_vref_v": model["vref_v"], "simulated_vref_v": simulated,
                      "slope_v_per_k": model["slope_v_per_k"],
                      "passed": abs(model["vref_v"] - simulated) <= SYMBOLIC_TOLERANCE}
    return {"tolerance_v": SYMBOLIC_TOLERANCE, "corners": rows,
            "passed": all(row["passed"] for row in rows.values())}


# ---------------------------------------------------------------------------
# checks.json
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Guard ring of each laid-out cell
# ---------------------------------------------------------------------------

def check_guard_rings(block_dir, cells):
    rows = {}
    for cell in cells:
        try:
            rows[cell] = {**check_guard_ring(Path(block_dir) / f"{cell}.gds", cell), "passed": True}
        except GuardRingError as error:
            rows[cell] = {"error": str(error), "passed": False}
    return {"cells": rows, "passed": all(row["passed"] for row in rows.values())}


def run_checks(block_dir, cell="bandgap"):
    block_dir = Path(block_dir)

    # a failed run leaves no verdict behind, not even an earlier one
    (block_dir / "checks.json").unlink(missing_ok=True)
    sizing = read_json(block_dir / "sizing.json", "sizing file")
    body = cell_body(block_dir / f"{cell}.spice", cell)
    runs = block_dir / "checks"

    # the loop check builds on the helpers of this module
    from seawall.loop import check_loop

    try:
        operating_point = check_operating_point(sizing, body, runs / "operating_point")
        corners = check_corners(sizing, body, runs / "corners")
        symbolic = check_symbolic(sizing, corners)
        loop = check_loop(sizing, body, runs / "loop")
        rings = check_guard_rings(block_dir, GUARDED_CELLS)
        lvs = check_cells(block_dir, GUARDED_CELLS)
    except (KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{block_dir / 'sizing.json'}: a figure is missing or malformed ({error!r})") from None
    result = {"cell": cell, "generator": "seawall.checks against ngspice",
              "operating_point": operating_point, "corners": corners, "symbolic_model": symbolic,
              "loop": loop, "guard_ring": rings, "lvs": lvs,
              "passed": (operating_point["passed"] and symbolic["passed"] and loop["passed"] and rings["passed"]
                         and lvs["passed"]
                         and all(row["passed"] for row in corners.values()))}

    return write_checks(block_dir, result)


def write_checks(block_dir, result):
    """checks.json of a block, replaced whole."""
    handle, temporary = tempfile.mkstemp(dir=block_dir, prefix=".checks.")
    with os.fdopen(handle, "w") as stream:
        json.dump(result, stream, indent=1, sort_keys=True)
        stream.write("\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, Path(block_dir) / "checks.json")
    return result
