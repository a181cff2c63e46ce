# ---------------------------------------------------------------------------
# common.py   sizing that every block shares
# ---------------------------------------------------------------------------

import json
import math
import numbers
import os
import re
import tempfile
from collections.abc import Mapping
from pathlib import Path

from seawall.core import KELVIN
from seawall.kit import model_file
from seawall.tables import TableError

BOLTZMANN_OVER_Q = 8.617333262e-5
NMOS             = "sg13_hv_nmos"
PMOS             = "sg13_hv_pmos"
TYPICAL          = "tt"
TYPICAL_SECTION  = "mos_tt"
FINGER_WIDTH     = 10e-6
WIDTH_GRID       = 0.05e-6

# narrowest device, so that the 10 um tables still describe it
NARROWEST        = 1e-6
SATURATION_SPARE = 0.05
NOMINAL_VDS      = 0.8

# MIM density of the kit's cap_typ section, in F per square metre
MIM_DENSITY      = 1.5e-3
MIM_SIDE_MOST    = 40e-6


class SizingError(Exception):
    pass


class LookupFailure(SizingError):
    """A table lookup that failed, as opposed to a bound that was missed."""


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


def nearest_odd(value):
    lower = 2 * math.floor((value - 1) / 2) + 1
    return lower if value - lower <= lower + 2 - value else lower + 2


def on_grid(width):
    return round(max(WIDTH_GRID, round(width / WIDTH_GRID) * WIDTH_GRID), 12)


def fingers_for(width):
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def device(model, width, length, fingers=None):
    width = on_grid(width)
    return {"model": model, "w": width, "l": length, "fingers": fingers or fingers_for(width)}


def quoted(error):
    return SizingError(str(error))


def failed_lookup(error):
    return LookupFailure(str(error))


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def least_of(values):
    """Worst (least) entry of a mapping, the first of equals."""
    return min(values.items(), key=lambda item: item[1])


def greatest_of(values):
    """Worst (greatest) entry of a mapping, the first of equals."""
    return max(values.items(), key=lambda item: item[1])


def at_corners(values, corners, name, figure):
    """Entries of a mapping in the order of the expected corners, refusing a gap."""
    corners = tuple(corners)
    if not corners:
        raise SizingError(f"{name}: no corners are given at which to hold the {figure}")
    if not isinstance(values, Mapping) or not values:
        raise SizingError(f"{name}: no {figure} at any corner, where {' '.join(corners)} are expected")
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise SizingError(f"{name}: no {figure} at {' '.join(missing)}")
    unknown = [str(corner) for corner in values if corner not in corners]
    if unknown:
        raise SizingError(f"{name}: {figure} at {' '.join(unknown)}, which is not one of {' '.join(corners)}")
    return [(corner, values[corner]) for corner in corners]


def finite(value, name, corner, figure):
    """A figure as a float, refusing NaN, infinity and anything not a number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizingError(f"{name}: {figure} at {corner} is {value}, not a finite number")
    return float(value)


def check_gain(gains, bound, corners, name="amplifier"):
    """gains maps corner to DC gain in dB."""
    if isinstance(bound, bool) or not isinstance(bound, numbers.Real) or not math.isfinite(bound):
        raise SizingError(f"{name}: DC gain bound of {bound} dB is not a finite number")
    values = {corner: finite(value, name, corner, "DC gain")
              for corner, value in at_corners(gains, corners, name, "DC gain")}
    corner, value = least_of(values)
    if value < bound:
        raise SizingError(f"{name}: DC gain is {value:.2f} dB at {corner}, below the bound of {bound:g} dB")


def check_output_range(ranges, corners, name="amplifier"):
    """ranges maps corner to (least output, gate line, greatest output) in volts."""
    for corner, entry in at_corners(ranges, corners, name, "output range"):
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise SizingError(f"{name}: output range at {corner} is {entry}, "
                              f"not a least output, gate line and greatest output")
        low, gate, high = (finite(value, name, corner, figure)
                           for value, figure in zip(entry, ("least output", "gate line", "greatest output")))
        if not low <= gate <= high:
            raise SizingError(f"{name}: output range {low:.3f} V to {high:.3f} V misses the gate line "
                              f"at {gate:.3f} V at {corner}")


def check_saturation(figures, corners):
    """figures maps corner to device to (VDS, saturation voltage) in volts."""
    for corner, devices in at_corners(figures, corners, "saturated devices", "VDS"):
        if not isinstance(devices, Mapping) or not devices:
            raise SizingError(f"saturated devices: no VDS at {corner}")
        for name, entry in devices.items():
            if not isinstance(entry, (tuple, list)) or len(entry) != 2:
                raise SizingError(f"{name}: bias at {corner} is {entry}, not a VDS and a saturation voltage")
            vds = finite(entry[0], name, corner, "VDS")
            vdsat = finite(entry[1], name, corner, "saturation voltage")
            if vds < vdsat + SATURATION_SPARE:
                raise SizingError(f"{name}: VDS of {vds:.3f} V at {corner} is below its saturation voltage "
                                  f"{vdsat:.3f} V plus {SATURATION_SPARE:g} V")


def check_inputs(tables, corners):
    """Both device tables and the typical corner present."""
    missing = [kind for kind in (NMOS, PMOS) if kind not in tables]
    if missing:
        raise SizingError(f"the tables hold no {', '.join(missing)}")
    if not any(corner.name == TYPICAL for corner in corners):
        raise SizingError(f"the corners hold no {TYPICAL}")


def lookup_failure(name, length, error):
    """A failed table lookup as a refusal naming the length and the axis at fault."""
    axis = getattr(error, "axis", None)
    where = f" on its {axis} axis" if axis else ""
    return SizingError(f"{name}: the table lookup at L = {length * 1e6:g} um fails{where} ({error})")


def middle_of(values):
    """Middle of the greatest and least entries of a mapping."""
    return (max(values.values()) + min(values.values())) / 2


def saturation_voltage(gm_id):
    return 2.0 / gm_id


# ---------------------------------------------------------------------------
# Device lookups
# ---------------------------------------------------------------------------

class DeviceLookups:
    """Figures, gates and widths of devices from the NMOS and PMOS tables."""

    def __init__(self, tables, nominal):
        self.nmos = tables[NMOS]
        self.pmos = tables[PMOS]
        self.nominal = nominal

    def figures(self, table, corner, item, vgs, vds, vsb=0.0, units=1):
        """Totals of one device at a bias, from the per-um table."""
        try:
            point = table.at(corner.section, corner.temperature, item["l"], vgs, vds, vsb)
        except TableError as error:
            raise failed_lookup(error) from None
        width_um = item["w"] * 1e6 * units
        return {"vgs": vgs, "vds": vds, "vsb": vsb, "id": point["id"] * width_um,
                "gm": point["gm"] * width_um, "gds": point["gds"] * width_um, "gm_id": point["gm_id"]}

    def gate_for(self, table, corner, item, current, vds, vsb=0.0):
        density = current / (item["w"] * 1e6)
        try:
            return table.vgs_at(corner.section, corner.temperature, item["l"], density, vds, vsb)
        except TableError as error:
            raise failed_lookup(error) from None

    def diode_gate(self, table, corner, item, current):
        try:
            return table.diode(corner.section, corner.temperature, item["l"], current / (item["w"] * 1e6))["vgs"]
        except TableError as error:
            raise failed_lookup(error) from None

    def width_at(self, table, gm_id, length, current):
        try:
            density = table.density_at(TYPICAL_SECTION, self.nominal, length, gm_id, NOMINAL_VDS)
        except TableError as error:
            raise failed_lookup(error) from None
        return current / density * 1e-6


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

def mim_capacitor(capacitance):
    """MIM units of one square side, as few as hold the capacitance."""
    units = max(1, math.ceil(capacitance / (MIM_DENSITY * MIM_SIDE_MOST ** 2) - 1e-9))
    side = on_grid(math.sqrt(capacitance / (units * MIM_DENSITY)))
    return {"model": "cap_cmim", "w": side, "l": side, "units": units,
            "farads": units * MIM_DENSITY * side * side}


# ---------------------------------------------------------------------------
# Kit mismatch coefficients
# ---------------------------------------------------------------------------

MOS_MISMATCH      = "sg13g2_moshv_mismatch.lib"
RESISTOR_MISMATCH = "resistors_mod_mismatch.lib"
MOS_KINDS         = ("nmos", "pmos")
MOS_PARAMETERS    = ("delvto", "factuo")


def mos_coefficients(path=None, names=MOS_PARAMETERS):
    """Coefficients of the hv devices, delvto in V um, factuo in um, dw and dl in m."""
    path = Path(path) if path else model_file(MOS_MISMATCH)
    text = path.read_text()
    found = {}
    for kind in MOS_KINDS:
        for name in names:
            parameter = f"sg13g2_hv_{kind}_{name}_mm"
            match = re.search(rf"^\.param\s+{parameter}\s*=\s*(\S+)", text, re.M)
            if match is None:
                raise SizingError(f"{path.name}: no parameter {parameter}")
            found[f"{kind}_{name}"] = {"value": coefficient(match.group(1), path, parameter), "file": path.name,
                                       "parameter": parameter}
    return found


def coefficient(text, path, parameter):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{path.name}: {parameter} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{path.name}: {parameter} is {text!r}, not a positive number")
    return value


def resistor_coefficients(model, names, path=None):
    """Mismatch parameters of one resistor subcircuit, smm_rsh in per cent um, smm_w and smm_l in um^1.5."""
    path = Path(path) if path else model_file(RESISTOR_MISMATCH)
    text = path.read_text()
    start = text.find(f".subckt {model}")
    end = text.find(f".ends {model}", start)
    if start < 0 or end < 0:
        raise SizingError(f"{path.name}: no subcircuit {model}")
    found = {}
    for name in names:
        match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text[start:end], re.M)
        if match is None:
            raise SizingError(f"{path.name}: {model} has no {name}")
        parameter = f"{name} of {model}"
        found[name] = {"value": coefficient(match.group(1), path, parameter), "file": path.name,
                       "parameter": parameter}
    return found


def rppd_coefficient(path=None):
    """Relative sheet mismatch of rppd, in per cent um, from its subcircuit."""
    return resistor_coefficients("rppd", ("smm_rsh",), path)["smm_rsh"]


# ---------------------------------------------------------------------------
# sizing.json
# ---------------------------------------------------------------------------

def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.9g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def save_sizing(result, out_dir):
    """Write a sizing dict to sizing.json in out_dir, replacing it whole."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "sizing.json"
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=".sizing.")
    with os.fdopen(handle, "w") as stream:
        json.dump(rounded(result), stream, indent=1, sort_keys=True)
        stream.write("\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path
