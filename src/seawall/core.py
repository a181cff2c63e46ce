# ---------------------------------------------------------------------------
# core.py   bandgap core solved on the gm/ID tables
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from seawall.tables import TableError

KELVIN     = 273.15
STEPS      = 80
CURRENT_HI = 1e-4


class CoreError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    """One operating point of the block: section, temperature, supply and resistor section."""

    name:        str
    process:     str
    temperature: float
    vdd:         float
    res:         str = "typ"
    cap:         str = "typ"

    @property
    def section(self):
        return f"mos_{self.process}"


@dataclass(frozen=True)
class Diodes:
    """Drawn core diodes: widths in um, lengths in metres."""

    unit_width:   float
    unit_length:  float
    ratio:        int
    ctat_width:   float
    ctat_length:  float
    large_length: float


def bisect(function, low, high, what):
    """Root of a function that changes sign once between two currents, on a log scale."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise CoreError(f"{what}: no solution between {low:.3g} A and {high:.3g} A")
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high, f_high = middle, f_middle
        else:
            low, f_low = middle, f_middle
    return math.sqrt(low * high)


# ---------------------------------------------------------------------------
# Solution at one condition
# ---------------------------------------------------------------------------

def solve(table, diodes, condition, r1, r2, divider):
    """Branch currents and node voltages with equal mirror currents.

    The branch current I makes the pair difference equal to I R1, and the
    third branch splits I between M3 with R2 and the divider.
    """
    corner, temperature = condition.section, condition.temperature

    def small(current):
        return table.diode(corner, temperature, diodes.unit_length, current / diodes.unit_width)

    def large(current):
        return table.diode(corner, temperature, diodes.large_length, current / (diodes.ratio * diodes.unit_width))

    def ctat(current):
        return table.diode(corner, temperature, diodes.ctat_length, current / diodes.ctat_width)

    # the search starts where the diode curves start, above the junction leakage
    def least(length, width):
        _, curve = table.diode_curve(corner, temperature, length)
        return math.exp(curve["log_id"][0]) * width * (1 + 1e-6)

    low = max(least(diodes.large_length, diodes.ratio * diodes.unit_width),
              least(diodes.ctat_length, diodes.ctat_width))
    try:
        branch = bisect(lambda i: small(i)["vgs"] - large(i)["vgs"] - i * r1,
                        low, CURRENT_HI, f"{condition.name}: branch current")
        ctat_current = bisect(lambda i: i + (ctat(i)["vgs"] + i * r2) / divider - branch,
                              low, branch, f"{condition.name}: M3 current")
    except TableError as error:
        raise CoreError(str(error)) from None

    vbg = ctat(ctat_current)["vgs"] + ctat_current * r2
    return {
        "branch_current_a":  branch,
        "ctat_current_a":    ctat_current,
        "divider_current_a": vbg / divider,
        "va_v":              small(branch)["vgs"],
        "vpair_v":           large(branch)["vgs"],
        "vctat_v":           ctat(ctat_current)["vgs"],
        "vbg_v":             vbg,
        "gm_id_per_v":       {"M1": small(branch)["gm_id"], "M2": large(branch)["gm_id"],
                              "M3": ctat(ctat_current)["gm_id"]},
        "r1_ohms":           r1,
        "r2_ohms":           r2,
        "divider_ohms":      divider,
    }


# ---------------------------------------------------------------------------
# Temperature slope
# ---------------------------------------------------------------------------

def slope_at(temperatures, values, temperature):
    """Slope at a temperature of the parabola through three or more points."""
    degree = min(2, len(temperatures) - 1)
    if degree < 1:
        raise CoreError("a slope needs at least two temperatures")
    fit = np.polyfit(temperatures, values, degree)
    return float(np.polyval(np.polyder(fit), temperature))
