# ---------------------------------------------------------------------------
# sizing.py   first-cut sizing of the bandgap core
# ---------------------------------------------------------------------------

import json
import math
import os
import tempfile
from pathlib import Path

from seawall.kit import KitError, run_ngspice

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN           = 273.15
SLOPE_STEP_K     = 10.0
GM_ID_LEAST      = 20.0
RESISTOR_GRID    = 0.01e-6
CALIBRATION      = (10e-6, 50e-6)


class SizingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------

def micron(value):
    return f"{value * 1e6:.4f}u"


def operating_point_deck(spec, temperature, currents):
    width, length = spec.diode_width.si, spec.diode_length.si
    fingers, ratio, ctat = spec.diode_fingers, spec.diode_ratio, spec.ctat_units
    resistor_width = spec.resistor_width.si

    def diode(name, node, units):
        return (f"X{name} {node} {node} 0 0 sg13_hv_nmos "
                f"w={micron(units * width)} l={micron(length)} ng={units * fingers}")

    return "\n".join([
        "* seawall first-cut operating points",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        f".temp {temperature:g}",
        "",
        f"I1 0 small {currents['branch']:.6e}",
        diode("M1", "small", 1),
        f"I2 0 large {currents['branch']:.6e}",
        diode("M2", "large", ratio),
        f"IM 0 middle {currents['branch'] / math.sqrt(ratio):.6e}",
        diode("MM", "middle", 1),
        f"I3 0 ctat {currents['ctat']:.6e}",
        diode("M3", "ctat", ctat),
        "",
        f"IRA 0 short 1e-6",
        f"XRA short 0 0 rppd w={micron(resistor_width)} l={micron(CALIBRATION[0])} b=0",
        f"IRB 0 long 1e-6",
        f"XRB long 0 0 rppd w={micron(resistor_width)} l={micron(CALIBRATION[1])} b=0",
        "",
        ".control",
        "op",
        "let vgs1 = v(small)",
        "let vgs2 = v(large)",
        "let vgs3 = v(ctat)",
        "let gm1 = @n.xm1.nsg13_hv_nmos[gm]",
        "let gm2 = @n.xm2.nsg13_hv_nmos[gm]",
        "let gm_middle = @n.xmm.nsg13_hv_nmos[gm]",
        "let gm3 = @n.xm3.nsg13_hv_nmos[gm]",
        "let r_short = v(short) / 1e-6",
        "let r_long = v(long) / 1e-6",
        "print vgs1 vgs2 vgs3 gm1 gm2 gm_middle gm3 r_short r_long",
        ".endc",
        ".end",
        "",
    ])


OP_NAMES = ("vgs1", "vgs2", "vgs3", "gm1", "gm2", "gm_middle", "gm3", "r_short", "r_long")


def operating_points(spec, run_dir):
    current = spec.branch_current.si
    share = spec.divider_share
    nominal = spec.temperature.typ
    t0 = nominal + KELVIN

    points = {}
    for label, temperature in (("nominal", nominal),
                               ("cold", nominal - SLOPE_STEP_K),
                               ("hot", nominal + SLOPE_STEP_K)):
        # PTAT branch current, divider current held at its value at 27 C
        branch = current * (temperature + KELVIN) / t0
        currents = {"branch": branch, "ctat": branch - share * current}
        deck = operating_point_deck(spec, temperature, currents)
        try:
            points[label] = run_ngspice(deck, Path(run_dir) / f"op_{label}", OP_NAMES)
        except KitError as error:
            raise SizingError(str(error)) from None
    return points


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


def nearest_odd(value):
    lower = 2 * math.floor((value - 1) / 2) + 1
    return lower if value - lower <= lower + 2 - value else lower + 2


def size_core(spec, points):
    current = spec.branch_current.si
    ratio = spec.diode_ratio
    share = spec.divider_share
    nominal = spec.temperature.typ
    t0 = nominal + KELVIN
    ut = thermal_voltage(nominal)
    op = points["nominal"]

    # weak inversion of every diode
    gm_id = {"M1": op["gm1"] / current, "M2": op["gm2"] / current,
             "M3": op["gm3"] / (current * (1 - share))}
    for device, value in gm_id.items():
        if value < GM_ID_LEAST:
            raise SizingError(f"{device}: gm/ID is {value:.1f} per volt at tt, 27 C, "
                              f"below the bound of {GM_ID_LEAST:g}")

    # PTAT term from the diode ratio
    inverse = (1 / gm_id["M1"] + 4 * current / op["gm_middle"] / math.sqrt(ratio) + 1 / gm_id["M2"]) / 6
    slope_factor = inverse / ut
    ptat = slope_factor * ut * math.log(ratio)
    r1 = ptat / current

    # CTAT term and zero slope at 27 C
    vgs3 = op["vgs3"]
    ctat_slope = (points["hot"]["vgs3"] - points["cold"]["vgs3"]) / (2 * SLOPE_STEP_K)
    vgs1_slope = (points["hot"]["vgs1"] - points["cold"]["vgs1"]) / (2 * SLOPE_STEP_K)
    if ctat_slope >= 0:
        raise SizingError(f"M3: VGS slope is {ctat_slope * 1e3:+.3f} mV/K, a CTAT term must fall with temperature")
    r2 = -ctat_slope * t0 / current

    # unit resistor from two rppd runs
    r_short, r_long = op["r_short"], op["r_long"]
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
        "operating_point": {
            "corner":            "tt",
            "temperature_c":     nominal,
            "vgs1_v":            op["vgs1"],
            "vgs2_v":            op["vgs2"],
            "vgs3_v":            vgs3,
            "vgs1_slope_v_per_k": vgs1_slope,
            "vgs3_slope_v_per_k": ctat_slope,
            "gm_id_per_v":       gm_id,
            "slope_factor":      slope_factor,
            "thermal_voltage_v": ut,
            "delta_vgs_op_v":    op["vgs1"] - op["vgs2"],
            "delta_vgs_eq_v":    ptat,
        },
        "devices": {
            "diode_unit": {"model": "sg13_hv_nmos", "w": spec.diode_width.si,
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

def write_sizing(spec, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    points = operating_points(spec, out_dir / "runs")
    result = {"block": spec.name, "kit": spec.kit, "topology": spec.topology,
              "generator": "seawall.sizing, first cut from ngspice operating points at tt"}
    result.update(size_core(spec, points))

    path = out_dir / "sizing.json"
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=".sizing.")
    with os.fdopen(handle, "w") as stream:
        json.dump(result, stream, indent=1, sort_keys=True)
        stream.write("\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path
