# ---------------------------------------------------------------------------
# model_check.py   compiled bandgap model held against its netlist
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

from seawall.checks import CheckError, cell_body, read_json
from seawall.veriloga import (CELL, Block, Model, ModelError, ac_deck, dc_deck, digest, grid, model_paths,
                              run_ac, run_all, run_sweep, run_tran, supply_name, tran_deck, write_atomic)

# conditions that the fit runs do not use
CHECK_TEMPERATURE = 27.0
CHECK_SUPPLIES    = (2.85, 3.45)
CHECK_SWEEP       = (-40.0, 120.0, 10.0)
PSRR_FREQUENCY    = 10e3

# limits of the miss, absolute for VREF and PSRR and relative to the block otherwise
VREF_LIMIT_V      = 1e-3
SLOPE_LIMIT       = 0.10
IDD_LIMIT         = 0.05
PSRR_LIMIT_DB     = 3.0
SETTLE_LIMIT      = 0.20

RESULT            = "model_check.json"


# ---------------------------------------------------------------------------
# Runs on one device under test
# ---------------------------------------------------------------------------

def check_jobs(dut, run_dir, supply):
    point = (supply, supply, 0.1)
    return [(supply_name("dc", supply), run_sweep,
             (dc_deck(dut, supply, CHECK_TEMPERATURE, point), run_dir / supply_name("dc", supply), grid(point))),
            (supply_name("temp", supply), run_sweep,
             (dc_deck(dut, supply, CHECK_TEMPERATURE, CHECK_SWEEP, "temp"), run_dir / supply_name("temp", supply),
              grid(CHECK_SWEEP))),
            (supply_name("ac", supply), run_ac,
             (ac_deck(dut, supply, CHECK_TEMPERATURE, (PSRR_FREQUENCY, PSRR_FREQUENCY, 1)),
              run_dir / supply_name("ac", supply))),
            (supply_name("tran", supply), run_tran,
             (tran_deck(dut, supply, CHECK_TEMPERATURE), run_dir / supply_name("tran", supply)))]


def measure(dut, run_dir, workers=1):
    """The figures of one device under test at each supply of the check."""
    run_dir = Path(run_dir)
    jobs = [job for supply in CHECK_SUPPLIES for job in check_jobs(dut, run_dir, supply)]
    try:
        runs = run_all(jobs, workers)
    except ModelError as error:
        raise CheckError(str(error)) from None

    figures = {}
    for supply in CHECK_SUPPLIES:
        point, sweep = runs[supply_name("dc", supply)], runs[supply_name("temp", supply)]
        span = sweep["scale"][-1] - sweep["scale"][0]
        gain = abs(runs[supply_name("ac", supply)]["gain"][0])
        if gain == 0:
            raise CheckError(f"{run_dir / supply_name('ac', supply)}: VREF does not follow VDD at all at "
                             f"{PSRR_FREQUENCY:g} Hz")
        figures[f"{supply:g}"] = {
            "vref_v":        float(point["vref_v"][0]),
            "idd_a":         float(point["idd_a"][0]),
            "slope_v_per_k": float((sweep["vref_v"][-1] - sweep["vref_v"][0]) / span),
            "idd_sweep_a":   [float(value) for value in sweep["idd_a"]],
            "psrr_db":       -20 * math.log10(gain),
            "settle_us":     runs[supply_name("tran", supply)]["settle_us"]}
    return figures


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def number(figures, side, supply, name):
    row = figures.get(supply)
    if not isinstance(row, dict):
        raise CheckError(f"{side} at {supply} V: no figures")
    if name not in row:
        raise CheckError(f"{side} at {supply} V: no value for {name}")
    values = row[name] if isinstance(row[name], list) else [row[name]]
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{side} at {supply} V: {name} is {row[name]!r}, not a finite number")
    return row[name]


def absolute(model, block):
    return abs(model - block)


def relative(model, block):
    return abs(model - block) / abs(block)


LIMITS = (
    ("vref_v",        "VREF at 27 C",                       VREF_LIMIT_V,  absolute),
    ("slope_v_per_k", "slope from -40 C to 120 C",          SLOPE_LIMIT,   relative),
    ("idd_a",         "supply current at 27 C",             IDD_LIMIT,     relative),
    ("idd_sweep_a",   "supply current from -40 C to 120 C", IDD_LIMIT,     relative),
    ("psrr_db",       "PSRR at 10 kHz",                     PSRR_LIMIT_DB, absolute),
    ("settle_us",     "settling time",                      SETTLE_LIMIT,  relative),
)


def paired(model, block, supply, name):
    """The model's and the block's values of one figure at one supply, point by point."""
    model_values = number(model, "model", supply, name)
    block_values = number(block, "block", supply, name)
    if not isinstance(model_values, list) and not isinstance(block_values, list):
        return [(model_values, block_values)]
    if not isinstance(model_values, list) or not isinstance(block_values, list) or (
            len(model_values) != len(block_values)):
        raise CheckError(f"{name} at {supply} V: the model and the block hold different points")
    return list(zip(model_values, block_values))


def compare(model, block):
    """The worst miss of each figure over the supplies and points of the check, against its limit."""
    if not isinstance(model, dict) or not isinstance(block, dict) or not block:
        raise CheckError("the figures of the model and of the block must be tables by supply")
    if sorted(model) != sorted(block):
        raise CheckError(f"the model was run at {', '.join(sorted(model))} V and the block at "
                         f"{', '.join(sorted(block))} V")

    rows = []
    for name, text, limit, miss in LIMITS:
        worst = None
        for supply in sorted(block):
            pairs = paired(model, block, supply, name)
            for index, (model_value, block_value) in enumerate(pairs):
                if miss is relative and block_value == 0:
                    raise CheckError(f"block at {supply} V: {name} is zero, so a relative miss has no meaning")
                value = miss(model_value, block_value)
                if worst is None or value > worst["miss"]:
                    worst = {"supply_v": float(supply), "model": model_value, "block": block_value, "miss": value}
                    if len(pairs) > 1:
                        worst["point"] = index
        rows.append({"figure": name, "text": text, "limit": limit, "relative": miss is relative, **worst,
                     "passed": worst["miss"] <= limit})
    return rows


# ---------------------------------------------------------------------------
# model_check.json
# ---------------------------------------------------------------------------

def compiled_model(block_dir):
    """The .osdi, held to be the one that seawall model compiled from bandgap.va."""
    paths = model_paths(block_dir)
    record = read_json(paths["record"], "model record")
    for kind in ("va", "osdi"):
        path = paths[kind]
        if not path.is_file():
            raise CheckError(f"{path}: the {kind} file of the model is missing, run seawall model first")
        if digest(path) != record.get(f"{kind}_sha256"):
            raise CheckError(f"{path}: not the file that seawall model wrote, run seawall model again")
    return paths["osdi"]


def run_model_check(block_dir, workers=1):
    block_dir = Path(block_dir)
    result_path = block_dir / RESULT

    # a failed run leaves no verdict behind, not even an earlier one
    result_path.unlink(missing_ok=True)
    osdi = compiled_model(block_dir)
    netlist = block_dir / f"{CELL}.spice"
    cell_body(netlist, CELL)

    runs = block_dir / "model_check"
    model = measure(Model(osdi), runs / "model", workers)
    block = measure(Block(netlist), runs / "block", workers)
    rows = compare(model, block)

    result = {"generator": "seawall.model_check against ngspice", "model": f"{block_dir.name}/{osdi.name}",
              "netlist": f"{block_dir.name}/{netlist.name}", "temperature_c": CHECK_TEMPERATURE,
              "supplies_v": list(CHECK_SUPPLIES), "figures": {"model": model, "block": block}, "rows": rows,
              "passed": all(row["passed"] for row in rows)}
    write_atomic(result_path, json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result
