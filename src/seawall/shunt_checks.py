# ---------------------------------------------------------------------------
# shunt_checks.py   sized shunt module held against ngspice
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from seawall.checks import (
    RESULTS,
    TOLERANCE,
    CheckError,
    compare_operating_point,
    corner_libraries,
    echo,
    key,
    read_json,
    run_deck,
    write_checks,
)
from seawall.kit import KitError, run_ngspice

CELL             = "shunt"
BENCHES          = Path(__file__).resolve().parents[2] / "benches" / "shunt"
NODESETS         = "shunt.nodesets.spice"
MARGIN_TOLERANCE = 10.0
UNITY_TOLERANCE  = 0.20
LOAD_TOLERANCE   = 0.20

# Loop points held against the two-node model, the ends of the stability row.
# At 10 pF and 10 mA the crossing lies near 1 GHz, where the drain junction of
# the shunt device adds to the load and the model leaves it out, so there the
# margin alone is held and the crossing is recorded.
LOOP_POINTS = (("10u", 10e-6, 1e-3, True), ("10p", 10e-12, 10e-3, False))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def typical_header(sizing, parameters):
    corner = sizing["corners"]["tt"]
    lines = [*corner_libraries(corner), f".temp {corner['temperature_c']:g}", f".param vdd={corner['vdd_v']:g}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return lines


def bench_deck(name, sizing, block_dir, parameters):
    """A bench of benches/shunt at tt with the models, parameters and cells that signoff would supply."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise CheckError(f"{path}: bench is missing")
    text = path.read_text().splitlines()
    body = [re.sub(r"\$ROOT/build/shunt/", f"{Path(block_dir).resolve()}/", line) for line in text[1:]]
    return "\n".join([text[0], *typical_header(sizing, parameters), ".options klu rshunt=1e15",
                      f".include {(Path(block_dir) / f'{CELL}.spice').resolve()}", *body, ""])


def operating_point_deck(sizing, block_dir, point):
    devices = point["devices"]
    lines = ["* seawall operating-point check of the shunt module",
             *typical_header(sizing, {"iin": f"{point['iin_a']:g}"}),
             f".include {(Path(block_dir) / f'{CELL}.spice').resolve()}",
             f".include {(Path(block_dir) / NODESETS).resolve()}",
             "IIN 0 vout dc {iin}", "XDUT vout 0 gdrv gsh shunt", "VJOIN gdrv gsh 0",
             ".options klu rshunt=1e15 reltol=1e-5",
             "", ".control", "set num_threads=1", f"shell rm -f {RESULTS}", "op"]
    for name, device in sorted(devices.items()):
        path = f"@n.xdut.x{key(name)}.n{device['model']}"
        lines += [f"let {key(name)}_id = abs({path}[ids])", f"let {key(name)}_gm = {path}[gm]",
                  echo(f"{key(name)}_id", f"{key(name)}_id"), echo(f"{key(name)}_gm", f"{key(name)}_gm")]
    lines += ["let supply = v(vout)", echo("vout_v", "supply"), ".endc", ".end", ""]
    return "\n".join(lines)


def run_bench(deck, run_dir, names):
    try:
        return run_ngspice(deck, run_dir, names)
    except KitError as error:
        raise CheckError(str(error)) from None


# ---------------------------------------------------------------------------
# Operating point at the typical corner
# ---------------------------------------------------------------------------

def check_operating_point(sizing, block_dir, run_dir):
    entry = sizing.get("operating_point")
    points = entry.get("points") if isinstance(entry, dict) else None
    if not isinstance(points, list) or not points:
        raise CheckError("sizing.json: operating_point.points is missing")
    rows = []
    for point in points:
        devices = point.get("devices")
        if not isinstance(devices, dict) or not devices:
            raise CheckError(f"sizing.json: operating point at {point.get('iin_a')} A has no devices")
        names = [f"{key(name)}_{kind}" for name in devices for kind in ("id", "gm")]
        simulated = run_deck(operating_point_deck(sizing, block_dir, point),
                             Path(run_dir) / f"{point['iin_a'] * 1e3:g}mA", names)
        for row in compare_operating_point(devices, simulated):
            rows.append({**row, "iin_a": point["iin_a"]})
    return {"tolerance": TOLERANCE, "devices": rows, "passed": all(row["passed"] for row in rows)}


# ---------------------------------------------------------------------------
# Loop against the two-node model
# ---------------------------------------------------------------------------

def loop_holds(predicted, measured, unity_held=True):
    """Phase margin within 10 deg and, where held, the unity crossing within 20 % of the model."""
    for name in ("phase_margin_deg", "unity_hz"):
        for source, values in (("predicted", predicted), ("measured", measured)):
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"loop: the {source} {name} is {value!r}, not a finite number")
    margin = abs(predicted["phase_margin_deg"] - measured["phase_margin_deg"]) <= MARGIN_TOLERANCE
    unity = abs(predicted["unity_hz"] - measured["unity_hz"]) <= UNITY_TOLERANCE * measured["unity_hz"]
    return margin and (unity or not unity_held)


def check_loop(sizing, block_dir, run_dir):
    predicted = sizing["corners"]["tt"]["loop"]
    rows = {}
    for load_name, load, current, unity_held in LOOP_POINTS:
        point = f"{load * 1e12:g}p_{current * 1e3:g}m"
        if point not in predicted:
            raise CheckError(f"sizing.json: no predicted loop at {point}")
        deck = bench_deck("loop", sizing, block_dir, {"cload": load_name, "iin": f"{current * 1e3:g}m"})
        measured = run_bench(deck, Path(run_dir) / point, ("loop_gain_db", "unity_hz", "phase_margin_deg"))
        rows[point] = {"predicted": {name: predicted[point][name] for name in
                                     ("loop_gain_db", "unity_hz", "phase_margin_deg", "open_loop_ohms")},
                       "measured": measured, "unity_held": unity_held,
                       "passed": loop_holds(predicted[point], measured, unity_held)}
    return {"margin_tolerance_deg": MARGIN_TOLERANCE, "unity_tolerance": UNITY_TOLERANCE, "points": rows,
            "passed": all(row["passed"] for row in rows.values())}


# ---------------------------------------------------------------------------
# Regulation predicted by the loop gain
# ---------------------------------------------------------------------------

def predicted_load_line(ends):
    """Change of VOUT over the current range from the closed-loop resistance at its two ends.

    ends is ((current, open-loop ohms, loop gain in dB), ...) for the least
    and the greatest current. The closed-loop resistance Rol / (1 + T) is
    taken as a power of the current between the two ends and integrated.
    """
    (low, low_ohms, low_db), (high, high_ohms, high_db) = ends
    if not 0 < low < high:
        raise CheckError(f"load line: currents {low} A and {high} A are not rising and above zero")
    closed = []
    for ohms, gain_db in ((low_ohms, low_db), (high_ohms, high_db)):
        for value, what in ((ohms, "open-loop resistance"), (gain_db, "loop gain")):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"load line: the {what} is {value!r}, not a finite number")
        if ohms <= 0:
            raise CheckError(f"load line: the open-loop resistance of {ohms} ohm is not above zero")
        closed.append(ohms / (1 + 10 ** (gain_db / 20)))
    exponent = math.log(closed[0] / closed[1]) / math.log(high / low)
    span = high / low
    if abs(1 - exponent) < 1e-9:
        return closed[0] * low * math.log(span)
    return closed[0] * low * (span ** (1 - exponent) - 1) / (1 - exponent)


def load_holds(predicted, measured):
    return abs(predicted - measured) <= LOAD_TOLERANCE * abs(measured)


def check_load_line(sizing, block_dir, run_dir, loop):
    least, greatest = (point["iin_a"] for point in sizing["operating_point"]["points"])
    ends = []
    for current in (least, greatest):
        rows = [row for name, row in loop["points"].items() if name.endswith(f"_{current * 1e3:g}m")]
        if not rows:
            raise CheckError(f"load line: no loop run at {current * 1e3:g} mA")
        ends.append((current, rows[0]["predicted"]["open_loop_ohms"], rows[0]["measured"]["loop_gain_db"]))
    predicted = predicted_load_line(ends)
    swept = run_bench(bench_deck("reg", sizing, block_dir, {}), Path(run_dir) / "reg",
                      ("regulation_pct", "load_line_mv", "vref_change_mv"))
    measured = swept["load_line_mv"] * 1e-3
    return {"predicted_v": predicted, "swept_v": measured, "regulation_pct": swept["regulation_pct"],
            "vref_change_v": swept["vref_change_mv"] * 1e-3, "tolerance": LOAD_TOLERANCE,
            "passed": load_holds(predicted, measured)}


# ---------------------------------------------------------------------------
# checks.json
# ---------------------------------------------------------------------------

def run_checks(block_dir):
    block_dir = Path(block_dir)
    (block_dir / "checks.json").unlink(missing_ok=True)
    sizing = read_json(block_dir / "sizing.json", "sizing file")
    for name in (f"{CELL}.spice", NODESETS):
        if not (block_dir / name).is_file():
            raise CheckError(f"{block_dir / name}: is missing")
    runs = block_dir / "checks"
    try:
        operating_point = check_operating_point(sizing, block_dir, runs / "operating_point")
        loop = check_loop(sizing, block_dir, runs / "loop")
        load_line = check_load_line(sizing, block_dir, runs, loop)
    except (KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{block_dir / 'sizing.json'}: a figure is missing or malformed ({error!r})") from None
    result = {"cell": CELL, "generator": "seawall.shunt_checks against ngspice",
              "operating_point": operating_point, "loop": loop, "load_line": load_line,
              "passed": operating_point["passed"] and loop["passed"] and load_line["passed"]}
    return write_checks(block_dir, result)
