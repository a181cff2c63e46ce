# ---------------------------------------------------------------------------
# lvs.py   KLayout LVS of each laid-out cell with the kit's deck
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from seawall.kit import KitError, klayout_path

MODES      = {"bandgap_core": "deep", "bandgap": "deep"}
MATCHED    = "Congratulations! Netlists match."
MISMATCHED = "ERROR : Netlists don't match"
DEVICE     = re.compile(r"^[MRC]\S+\s")


class LvsError(Exception):
    pass


def deck_script():
    try:
        script = klayout_path() / "tech" / "lvs" / "run_lvs.py"
    except KitError as error:
        raise LvsError(str(error)) from None
    if not script.is_file():
        raise LvsError(f"{script}: the kit's LVS runner is missing")
    return script


# ---------------------------------------------------------------------------
# One run of the deck
# ---------------------------------------------------------------------------

def run_deck(cell, gds, netlist, run_dir, script=None):
    """Runs the kit's run_lvs.py on one cell; returns its exit code, output and time."""
    for path, what in ((gds, "layout"), (netlist, "LVS netlist")):
        if not Path(path).is_file():
            raise LvsError(f"LVS of {cell}: the {what} {path} is missing")
    if shutil.which("klayout") is None:
        raise LvsError(f"LVS of {cell}: klayout is not on PATH")
    mode = MODES.get(cell)
    if mode is None:
        raise LvsError(f"LVS of {cell}: no run mode is set for this cell")

    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(script or deck_script()), f"--layout={gds}", f"--netlist={netlist}",
               f"--run_dir={run_dir}", f"--topcell={cell}", f"--run_mode={mode}"]
    start = time.perf_counter()
    result = subprocess.run(command, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.perf_counter() - start
    (run_dir / "run_lvs.out").write_text(result.stdout + result.stderr)
    return result.returncode, seconds


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

def log_verdict(path, cell):
    """True for a match, False for a mismatch, from the deck's own log."""
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"LVS of {cell}: the log {path} is missing")
    text = path.read_text(errors="replace")
    matched, mismatched = MATCHED in text, MISMATCHED in text
    if matched == mismatched:
        raise LvsError(f"LVS of {cell}: the log {path} holds "
                       f"{'both verdicts' if matched else 'no verdict'}")
    return matched


def schematic_devices(netlist):
    return sum(1 for line in Path(netlist).read_text().splitlines() if DEVICE.match(line))


def database_verdict(path, cell):
    """Match status and matched counts of the top circuit, from the .lvsdb."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise LvsError(f"LVS of {cell}: the database {path} is missing")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise LvsError(f"LVS of {cell}: the database {path} cannot be read ({error})") from None
    reference = database.reference
    xref = database.xref()
    if database.netlist() is None or reference is None or xref is None:
        raise LvsError(f"LVS of {cell}: the database {path} holds no comparison")

    pairs = list(xref.each_circuit_pair())
    top = [pair for pair in pairs
           if pair.first() is not None and pair.first().name == cell
           and pair.second() is not None and pair.second().name.lower() == cell.lower()]
    if len(top) != 1:
        raise LvsError(f"LVS of {cell}: the database {path} pairs no layout circuit {cell} with the schematic")
    top = top[0]

    def matched(items):
        items = list(items)
        return sum(1 for item in items if item.status() == db.NetlistCrossReference.Match), len(items)

    devices, device_pairs = matched(xref.each_device_pair(top))
    nets, net_pairs = matched(xref.each_net_pair(top))
    pins, pin_pairs = matched(xref.each_pin_pair(top))
    return {"circuits_matched": all(pair.status() == db.NetlistCrossReference.Match for pair in pairs),
            "combined_devices": [devices, device_pairs], "nets": [nets, net_pairs], "pins": [pins, pin_pairs]}


def check_cell(cell, gds, netlist, run_dir, script=None):
    """The verdict of one cell, a match only when the log and the database both say so."""
    code, seconds = run_deck(cell, gds, netlist, run_dir, script)
    stem = Path(gds).stem
    run_dir = Path(run_dir)
    log_match = log_verdict(run_dir / f"{stem}.log", cell)
    database = database_verdict(run_dir / f"{stem}.lvsdb", cell)
    devices, device_pairs = database["combined_devices"]
    nets, net_pairs = database["nets"]
    pins, pin_pairs = database["pins"]
    passed = (code == 0 and log_match and database["circuits_matched"] and devices == device_pairs
              and nets == net_pairs and pins == pin_pairs and pins > 0)
    row = {"mode": MODES[cell], "seconds": round(seconds, 1), "exit_code": code,
           "schematic_devices": schematic_devices(netlist), "combined_devices": devices, "nets": nets,
           "pins": pins, "log": str(run_dir / f"{stem}.log"), "passed": passed}
    if code != 0:
        row["error"] = f"LVS of {cell}: run_lvs.py exited with {code}, see {run_dir / 'run_lvs.out'}"
    elif not passed:
        source = "the database" if log_match else "the deck's log"
        row["error"] = (f"LVS of {cell}: {source} reports that the netlists do not match, with {devices} of "
                        f"{device_pairs} combined devices, {nets} of {net_pairs} nets and {pins} of "
                        f"{pin_pairs} pins matched")
    return row


def check_cells(block_dir, cells, script=None):
    block_dir = Path(block_dir)
    rows = {}
    for cell in cells:
        try:
            rows[cell] = check_cell(cell, block_dir / f"{cell}.gds", block_dir / "lvs" / f"{cell}.lvs.spice",
                                    block_dir / "lvs" / cell, script)
        except LvsError as error:
            rows[cell] = {"error": str(error), "passed": False}
    return {"deck": "the kit's run_lvs.py", "cells": rows,
            "passed": bool(rows) and all(row["passed"] for row in rows.values())}
