# ---------------------------------------------------------------------------
# sizing.py   first-cut sizing of the bandgap core
# ---------------------------------------------------------------------------

import json
import math
import os
import tempfile
from pathlib import Path

import numpy as np

from seawall.kit import KitError, run_ngspice
from seawall.tables import TableError

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN           = 273.15
CORNER           = "mos_tt"
DIODE_MODEL      = "sg13_hv_nmos"
GM_ID_LEAST      = 20.0
RESISTOR_GRID    = 0.01e-6
CALIBRATION      = (10e-6, 50e-6)


class SizingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Diodes from the tables
# ---------------------------------------------------------------------------

def diode_figures(spec, table, corner=CORNER):
    """VGS, gm and the VGS slopes of the core diodes from the gm/ID table."""
    current = spec.branch_current.si
    share = spec.divider_share
    ratio = spec.diode_ratio
    width_um = spec.diode_width.si * 1e6
    length = spec.diode_length.si
    nominal = spec.temperature.typ
    t0 = nominal + KELVIN

    # PTAT branch current, divider current held at its value at 27 C
    def diodes(temperature):
        branch = current * (temperature + KELVIN) / t0
        ctat = branch - share * current
        densities = {"M1": branch / width_um, "M2": branch / (ratio * width_um),
                     "middle": branch / (math.sqrt(ratio) * width_um),
                     "M3": ctat / (spec.ctat_units * width_um)}
        try:
            return {name: table.diode(corner, temperature, length, density)
                    for name, density in densities.items()}
        except TableError as error:
            raise SizingError(str(error)) from None

    point = diodes(nominal)
    temperatures = table.grid.temperatures
    over_temperature = [diodes(temperature) for temperature in temperatures]

    def slope(name):
        degree = min(2, len(temperatures) - 1)
        if degree < 1:
            raise SizingError(f"{name}: the tables hold one temperature, so no VGS slope can be taken")
        fit = np.polyfit(temperatures, [figures[name]["vgs"] for figures in over_temperature], degree)
        return float(np.polyval(np.polyder(fit), nominal))

    return {
        "vgs1":       point["M1"]["vgs"],
        "vgs2":       point["M2"]["vgs"],
        "vgs3":       point["M3"]["vgs"],
        "gm1":        point["M1"]["gm"] * width_um,
        "gm2":        point["M2"]["gm"] * width_um * ratio,
        "gm_middle":  point["middle"]["gm"] * width_um,
        "gm3":        point["M3"]["gm"] * width_um * spec.ctat_units,
        "vgs1_slope": slope("M1"),
        "vgs3_slope": slope("M3"),
    }


# ---------------------------------------------------------------------------
# Unit resistor
# ---------------------------------------------------------------------------

def micron(value):
    return f"{value * 1e6:.4f}u"


def resistor_deck(spec, temperature):
    width = micron(spec.resistor_width.si)
    return "\n".join([
        "* seawall rppd calibration",
        ".lib cornerRES.lib res_typ",
        f".temp {temperature:g}",
        "",
        "IRA 0 short 1e-6",
        f"XRA short 0 0 rppd w={width} l={micron(CALIBRATION[0])} b=0",
        "IRB 0 long 1e-6",
        f"XRB long 0 0 rppd w={width} l={micron(CALIBRATION[1])} b=0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let r_short = v(short) / 1e-6",
        "let r_long = v(long) / 1e-6",
        "print r_short r_long",
        ".endc",
        ".end",
        "",
    ])


def resistor_figures(spec, run_dir):
    try:
        return run_ngspice(resistor_deck(spec, spec.temperature.typ), Path(run_dir) / "rppd",
                           ("r_short", "r_long"))
    except KitError as error:
        raise SizingError(str(error)) from None


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


def nearest_odd(value):
    lower = 2 * math.floor((value - 1) / 2) + 1
    return lower if value - lower <= lower + 2 - value else lower + 2


def size_core(spec, op, resistors):
    current = spec.branch_current.si
    ratio = spec.diode_ratio
    share = spec.divider_share
    nominal = spec.temperature.typ
    t0 = nominal + KELVIN
    ut = thermal_voltage(nominal)

    # weak inversion of every diode
    gm_id = {"M1": op["gm1"] / current, "M2": op["gm2"] / current,
             "M3": op["gm3"] / (current * (1 - share))}
    for device, value in gm_id.items():
        if value < GM_ID_LEAST:
            raise SizingError(f"{device}: gm/ID is {value:.1f} per volt at {CORNER}, {nominal:g} C, "
                              f"below the bound of {GM_ID_LEAST:g}")

    # PTAT term from the diode ratio
    inverse = (1 / gm_id["M1"] + 4 * current / op["gm_middle"] / math.sqrt(ratio) + 1 / gm_id["M2"]) / 6
    slope_factor = inverse / ut
    ptat = slope_factor * ut * math.log(ratio)
    r1 = ptat / current

    # CTAT term and zero slope at 27 C
    vgs3 = op["vgs3"]
    ctat_slope = op["vgs3_slope"]
    vgs1_slope = op["vgs1_slope"]
    if ctat_slope >= 0:
        raise SizingError(f"M3: VGS slope is {ctat_slope * 1e3:+.3f} mV/K, a CTAT term must fall with temperature")
    r2 = -ctat_slope * t0 / current

    # unit resistor from two rppd runs
    r_short, r_long = resistors["r_short"], resistors["r_long"]
    per_metre = (r_long - r_short) / (CALIBRATION[1] - CALIBRATION[0])
    heads = r_short - per_metre * CALIBRATION[0]
    segments_r1 = spec.r1_segments
    unit_target = r1 / segments_r1
    unit_length = round((unit_target - heads) / per_metre / RESISTOR_GRID) * RESISTOR_GRID
    if unit_length < 0.5e-6:
        raise SizingError(f"R1: unit segment of {unit_length * 1e6:.2f} um is below the rppd minimum of 0.5 um")
    unit_ohms = heads + per_metre * unit_length
    segments_r2 = nearest_odd(r2 / unit_ohms)
    r1_drawn = segments_r1 * unit_ohms
    r2_drawn = segments_r2 * unit_ohms

    # node equation at VBG with the divider load
    vbg_ideal = vgs3 + r2 * current * (1 - share)
    divider = vbg_ideal / (share * current)
    branch = ptat / r1_drawn
    vbg = (vgs3 + r2_drawn * branch) / (1 + r2_drawn / divider)
    ctat_current = branch - vbg / divider
    k = spec.vref.si / vbg
    r4 = k * divider
    r3 = divider - r4
    residual_slope = (ctat_slope + r2_drawn * branch / t0) / (1 + r2_drawn / divider)

    return {
        "tables": {
            "corner":            CORNER,
            "temperature_c":     nominal,
            "vgs1_v":            op["vgs1"],
            "vgs2_v":            op["vgs2"],
            "vgs3_v":            vgs3,
            "vgs1_slope_v_per_k": vgs1_slope,
            "vgs3_slope_v_per_k": ctat_slope,
            "gm_id_per_v":       gm_id,
            "slope_factor":      slope_factor,
            "thermal_voltage_v": ut,
            "delta_vgs_table_v": op["vgs1"] - op["vgs2"],
            "delta_vgs_eq_v":    ptat,
        },
        "devices": {
            "diode_unit": {"model": DIODE_MODEL, "w": spec.diode_width.si,
                           "l": spec.diode_length.si, "fingers": spec.diode_fingers},
            "M1": {"units": 1},
            "M2": {"units": ratio},
            "M3": {"units": spec.ctat_units},
        },
        "resistors": {
            "unit": {"model": "rppd", "w": spec.resistor_width.si, "l": unit_length, "ohms": unit_ohms,
                     "ohms_per_metre": per_metre, "head_ohms": heads},
            "R1": {"segments": segments_r1, "ohms": r1_drawn, "ohms_equation": r1},
            "R2": {"segments": segments_r2, "ohms": r2_drawn, "ohms_equation": r2},
            "R3": {"ohms": r3},
            "R4": {"ohms": r4},
        },
        "predicted": {
            "branch_current_a":   branch,
            "ctat_current_a":     ctat_current,
            "divider_current_a":  vbg / divider,
            "r2_over_r1":         r2_drawn / r1_drawn,
            "vbg_v":              vbg,
            "vbg_slope_v_per_k":  residual_slope,
            "divider_ratio":      k,
            "vref_v":             k * vbg,
        },
    }


# ---------------------------------------------------------------------------
# sizing.json
# ---------------------------------------------------------------------------

def write_sizing(spec, out_dir, tables):
    out_dir = Path(out_dir)
    table = tables.get(DIODE_MODEL)
    if table is None:
        raise SizingError(f"the tables hold no {DIODE_MODEL}")
    figures = diode_figures(spec, table)

    out_dir.mkdir(parents=True, exist_ok=True)
    resistors = resistor_figures(spec, out_dir / "runs")
    result = {"block": spec.name, "kit": spec.kit, "topology": spec.topology,
              "generator": f"seawall.sizing, first cut from the gm/ID tables at {CORNER}"}
    result.update(size_core(spec, figures, resistors))

    path = out_dir / "sizing.json"
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=".sizing.")
    with os.fdopen(handle, "w") as stream:
        json.dump(result, stream, indent=1, sort_keys=True)
        stream.write("\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path
