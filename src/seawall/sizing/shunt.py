# ---------------------------------------------------------------------------
# shunt.py   shunt regulator module sized from its equations
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from seawall.calibration import CalibrationError, calibrate
from seawall.kit import KitError
from seawall.sizing.common import (
    MOS_MISMATCH,
    NMOS,
    PMOS,
    RESISTOR_MISMATCH,
    TYPICAL,
    DeviceLookups,
    SizingError,
    check_inputs,
    device,
    failed_lookup,
    finite,
    mim_capacitor,
    mos_coefficients,
    quoted,
    rppd_coefficient,
    saturation_voltage,
    save_sizing,
    thermal_voltage,
)
from seawall.tables import TableError

# longest R6 searched for a whole-unit divider, and how close the gain must land
MOST_LOWER_UNITS = 20
GAIN_TOLERANCE   = 1e-6

# bias, comparator and logic devices, which the spec does not size
UNIT_LENGTH      = 8e-6
BIAS_WIDTH       = 2e-6
SOURCE_WIDTH     = 1e-6
COMPARE_WIDTH    = 4e-6
COMPARE_LENGTH   = 2e-6
COMPARE_LOAD     = 2e-6
COMPARE_LOAD_L   = 4e-6
VALID_RATIO      = 32
LOGIC_WIDTH      = 2e-6
LOGIC_LENGTH     = 1e-6
PULL_UP_WIDTH    = 0.5e-6
PULL_UP_LENGTH   = 50e-6
TAIL_RATIOS      = range(4, 61)

# least ratio of the right-half-plane zero to the crossing of the divider path
ZERO_SPREAD      = 10.0

# drain of the NAND pull-down at its low level, a nodeset only
LOGIC_LOW        = 0.08

# frequency grid of the loop model, in Hz
MODEL_FREQUENCIES = np.logspace(-4, 11, 3001)

# points of the stability row: load capacitance in F, input current in A
LOADS    = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9, 1e-6, 10e-6)


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def whole_divider(gain):
    """Fewest lower units that make the gain a whole number of units."""
    for lower in range(1, MOST_LOWER_UNITS + 1):
        total = gain * lower
        if abs(total - round(total)) <= GAIN_TOLERANCE * total:
            return round(total) - lower, lower
    raise SizingError(f"divider: no whole count of units up to {MOST_LOWER_UNITS} below the tap gives a gain "
                      f"of {gain:.6g}")


def target_of(spec, row, bound):
    """A bound of one of the spec's targets, which the sizing cannot do without."""
    for target in spec.targets:
        if target.row == row and getattr(target, bound) is not None:
            return getattr(target, bound)
    raise SizingError(f"targets: the spec gives no {bound} for the row {row}, which the sizing holds")


def check_budget(lines, budgets, total):
    """Each regulation line within its budget and their sum within the limit, at VOUT in volts."""
    for name, budget in budgets.items():
        value = finite(lines.get(name), name, "the worst corner", "budget line")
        if value > budget:
            raise SizingError(f"regulation budget: the {name} line is {value * 1e3:.2f} mV, above its "
                              f"{budget * 1e3:g} mV")
    value = finite(lines.get("sum"), "sum", "the worst corner", "budget line")
    if value > total:
        raise SizingError(f"regulation budget: the lines sum to {value * 1e3:.2f} mV, above the limit of "
                          f"{total * 1e3:.3g} mV")


def check_phase_margins(margins, least):
    """margins maps corner to point to predicted phase margin in degrees."""
    worst = None
    for corner, points in margins.items():
        for point, value in points.items():
            value = finite(value, "loop", f"{corner} {point}", "phase margin")
            if worst is None or value < worst[0]:
                worst = (value, corner, point)
    if worst is None:
        raise SizingError("loop: no predicted phase margin")
    if worst[0] < least:
        raise SizingError(f"loop: predicted phase margin of {worst[0]:.1f} deg at {worst[1]} {worst[2]}, below "
                          f"{least:g} deg")


def check_zero(zeros, unities, spread):
    """The right-half-plane zero gm/CM at least spread times above the main loop's crossing at every corner."""
    for corner, zero in zeros.items():
        unity = unities[corner]
        if not zero >= spread * unity:
            raise SizingError(f"loop: the right-half-plane zero at {zero:.4g} Hz at {corner} is not {spread:g} times "
                              f"the main crossing at {unity:.4g} Hz")


def check_ceiling(gates, ceilings, margin):
    """Shunt gate at the greatest current at least margin below the amplifier's ceiling at every corner."""
    for corner, gate in gates.items():
        ceiling = ceilings[corner]
        if gate > ceiling - margin:
            raise SizingError(f"shunt: VGS of {gate:.3f} V at {corner} is not {margin:g} V below the amplifier's "
                              f"ceiling of {ceiling:.3f} V")


def check_clamp(levels, ready, ceiling, margin):
    """levels maps corner to (clamp level at the least current, at the greatest), in volts."""
    for corner, (low, high) in levels.items():
        if low < ready[corner] + margin:
            raise SizingError(f"clamp: holds VOUT at {low:.3f} V at {corner}, not {margin:g} V above the ready "
                              f"level of {ready[corner]:.3f} V")
        if high > ceiling - margin:
            raise SizingError(f"clamp: holds VOUT at {high:.3f} V at {corner}, not {margin:g} V below "
                              f"{ceiling:g} V")


# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------

def loop_gain(point, frequencies):
    """Return ratio at the shunt gates of the two-node model, at each frequency in Hz.

    The error amplifier drives the gate line through its output conductance
    g1 with the gate capacitance c1 and the Miller capacitor cm to VOUT,
    whose node has g2 and the load. Broken at the shunt gates, both the
    divider path and the local path through cm are in the ratio.
    """
    s = 2j * math.pi * np.asarray(frequencies)
    gm1, gm2, beta = point["gm1"], point["gm2"], point["beta"]
    g1, g2, c1, cm, cl = point["g1"], point["g2"], point["c1"], point["cm"], point["cl"]
    forward = gm1 * beta + s * cm
    denominator = (g2 + s * (cl + cm)) * (g1 + s * (c1 + cm)) - s * cm * forward
    return gm2 * forward / denominator


def margin_of(ratio, frequencies):
    """DC gain in dB, the last unity crossing in Hz and the phase margin there in degrees."""
    magnitude = np.abs(ratio)
    phase = np.unwrap(np.angle(ratio)) * 180 / math.pi
    above = magnitude >= 1
    if not above[0]:
        raise SizingError("loop: the model's loop gain is below one at the lowest frequency")
    if above[-1]:
        raise SizingError("loop: the model's loop gain does not fall below one in its frequency range")
    index = int(np.flatnonzero(above)[-1])
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    unity = math.exp(math.log(frequencies[index]) + fraction * math.log(frequencies[index + 1] / frequencies[index]))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 20 * math.log10(magnitude[0]), unity, 180 + phase_at


# ---------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------

def point_name(load, current):
    return f"{load * 1e12:g}p_{current * 1e3:g}m"


class ShuntSizing(DeviceLookups):
    """Divider, shunt device, error amplifier, bias and start-up at every corner."""

    def __init__(self, spec, tables, corners, reference, sheets, coefficients):
        super().__init__(tables, spec.temperature.typ)
        self.spec = spec
        self.corners = corners
        self.reference = reference
        self.sheets = sheets
        self.coefficients = coefficients
        self.typical = next(corner for corner in corners if corner.name == TYPICAL)
        self.gain = spec.vout.si / spec.vref.si
        self.least, _, self.greatest = spec.input_current.si
        self.loads = spec.load.si
        self.bias_cache = {}

    # -----------------------------------------------------------------------
    # Reference
    # -----------------------------------------------------------------------

    def vref(self, corner):
        entry = self.reference["corners"].get(corner.name)
        if not isinstance(entry, dict):
            raise SizingError(f"reference: the bandgap sizing has no corner {corner.name}")
        return finite(entry.get("vref_v"), "reference", corner.name, "VREF")

    def reference_current(self, corner):
        entry = self.reference["corners"][corner.name]
        return finite(entry.get("idd_a"), "reference", corner.name, "supply current")

    def vout(self, corner):
        return self.gain * self.vref(corner)

    # -----------------------------------------------------------------------
    # Divider
    # -----------------------------------------------------------------------

    def size_divider(self):
        spec = self.spec
        self.upper_units, self.lower_units = whole_divider(self.gain)
        self.total_units = self.upper_units + self.lower_units
        self.divider = self.sheets["divider"].segment(spec.divider_length.si)
        self.ready_units = round(self.total_units * spec.vref.si / spec.ready_level.si)
        if not self.lower_units < self.ready_units < self.total_units:
            raise SizingError(f"ready tap: {self.ready_units} units above VSS do not lie inside R5 "
                              f"({self.lower_units} to {self.total_units} units)")
        self.beta = self.lower_units / self.total_units

    def divider_ohms(self, corner):
        return self.total_units * self.divider.at(corner.res, corner.temperature)

    # -----------------------------------------------------------------------
    # Bias
    # -----------------------------------------------------------------------

    def size_bias(self):
        spec = self.spec
        self.pull_up = self.sheets["pull_up"].segment(PULL_UP_LENGTH)
        self.bias_diode = device(NMOS, BIAS_WIDTH, UNIT_LENGTH, 1)
        self.source_unit = device(PMOS, SOURCE_WIDTH, UNIT_LENGTH, 1)
        typical = self.typical
        gate = self.diode_gate(self.nmos, typical, self.bias_diode, spec.bias_current.si)
        ohms = (self.vout(typical) - gate) / spec.bias_current.si
        self.bias_segments = max(1, round(ohms / self.pull_up.at("typ", self.nominal)))

        # hold leg, its diode a bias unit
        gate = self.diode_gate(self.nmos, typical, self.bias_diode, spec.hold_current.si)
        ohms = (self.vout(typical) - gate) / spec.hold_current.si
        self.hold_segments = max(1, round(ohms / self.pull_up.at("typ", self.nominal)))

    def solved_current(self, corner, segments, voltage):
        """Current of a pull-up chain into a bias diode, solved at a corner."""
        ohms = segments * self.pull_up.at(corner.res, corner.temperature)
        current = voltage / ohms
        for _ in range(12):
            gate = self.diode_gate(self.nmos, corner, self.bias_diode, current)
            current = max((voltage - gate) / ohms, 1e-12)
        return current

    def bias_current(self, corner):
        if corner.name not in self.bias_cache:
            self.bias_cache[corner.name] = self.solved_current(corner, self.bias_segments, self.vout(corner))
        return self.bias_cache[corner.name]

    # -----------------------------------------------------------------------
    # Shunt device
    # -----------------------------------------------------------------------

    def shunt_vds(self, corner):
        # the tables stop at 3.3 V, within 1.2 % of every corner's set point
        return min(self.vout(corner), self.nmos.grid.vds[-1])

    def size_shunt(self, quiescent):
        spec = self.spec
        length = spec.shunt_length.si
        current = self.least - quiescent
        try:
            density = self.nmos.density_at(self.typical.section, self.nominal, length, spec.shunt_gm_id.si,
                                           self.shunt_vds(self.typical))
        except TableError as error:
            raise failed_lookup(error) from None
        width = current / density * 1e-6
        self.shunt_units = max(1, math.ceil(width / spec.shunt_unit_width.si - 1e-9))
        self.shunt_unit = device(NMOS, spec.shunt_unit_width.si, length, spec.shunt_unit_fingers)
        self.shunt = dict(self.shunt_unit, w=self.shunt_unit["w"] * self.shunt_units)

    def shunt_point(self, corner, current):
        vds = self.shunt_vds(corner)
        gate = self.gate_for(self.nmos, corner, self.shunt, current, vds)
        figures = self.figures(self.nmos, corner, self.shunt, gate, vds)
        try:
            point = self.nmos.at(corner.section, corner.temperature, self.shunt["l"], gate, vds)
        except TableError as error:
            raise failed_lookup(error) from None
        figures["cgg"] = point["cgg"] * self.shunt["w"] * 1e6
        return figures

    # -----------------------------------------------------------------------
    # Error amplifier
    # -----------------------------------------------------------------------

    def size_amplifier_units(self):
        spec = self.spec
        self.pair = device(PMOS, spec.pair_width.si, spec.pair_length.si)
        self.mirror = device(NMOS, spec.load_width.si, spec.load_length.si)
        self.compensation = mim_capacitor(spec.compensation.si)

    def amplifier(self, corner, tail, gate):
        """Pair and load figures at a tail current with the output at a gate voltage."""
        vref = self.vref(corner)
        vout = self.vout(corner)
        half = tail / 2

        # the pair's n-well sits on VOUT, so its VSG carries the body effect
        node = vref + 0.5
        for _ in range(8):
            vsb = max(0.0, min(vout - node, self.pmos.grid.vsb[-1]))
            vsg = self.gate_for(self.pmos, corner, self.pair, half, max(node - gate, 0.1), vsb)
            node = vref + vsg
        balance = self.diode_gate(self.nmos, corner, self.mirror, half)
        vsb = max(0.0, min(vout - node, self.pmos.grid.vsb[-1]))
        pair = self.figures(self.pmos, corner, self.pair, vsg, max(node - gate, 0.1), vsb)
        sink = self.figures(self.nmos, corner, self.mirror, balance, max(gate, 0.1))
        diode = self.figures(self.nmos, corner, self.mirror, balance, balance)
        ceiling = node - saturation_voltage(pair["gm_id"])
        return {"tail_v": node, "balance_v": balance, "ceiling_v": ceiling, "pair": pair, "sink": sink,
                "diode": diode, "gain": pair["gm"] / (pair["gds"] + sink["gds"]),
                "output_siemens": pair["gds"] + sink["gds"]}

    def tail_current(self, corner, ratio):
        return self.bias_current(corner) / ratio

    # -----------------------------------------------------------------------
    # Loop at one point
    # -----------------------------------------------------------------------

    def loop_point(self, corner, ratio, load, current):
        shunt = self.shunt_point(corner, current - self.quiescent(corner, ratio))
        amplifier = self.amplifier(corner, self.tail_current(corner, ratio), shunt["vgs"])
        vout = self.vout(corner)
        g2 = (shunt["gds"] + 1 / self.divider_ohms(corner)
              + 1 / (self.hold_segments * self.pull_up.at(corner.res, corner.temperature)))
        point = {"gm1": amplifier["pair"]["gm"], "gm2": shunt["gm"], "beta": self.beta,
                 "g1": amplifier["output_siemens"], "g2": g2, "c1": shunt["cgg"],
                 "cm": self.compensation["farads"], "cl": load}
        gain_db, unity, margin = margin_of(loop_gain(point, MODEL_FREQUENCIES), MODEL_FREQUENCIES)
        return {"model": point, "loop_gain_db": gain_db, "unity_hz": unity, "phase_margin_deg": margin,
                "rhp_zero_hz": shunt["gm"] / (2 * math.pi * self.compensation["farads"]),
                "main_unity_hz": point["gm1"] * self.beta / (2 * math.pi * self.compensation["farads"]),
                "open_loop_ohms": 1 / g2, "vout_v": vout}

    def size_tail(self):
        """Least tail current ratio that keeps the 10 uF, 1 mA end at its phase margin at every corner."""
        wanted = 90 - math.degrees(math.atan(self.spec.unity_fraction))

        def worst(ratio):
            margins = {corner.name: self.loop_point(corner, ratio, self.loads[2], self.least)["phase_margin_deg"]
                       for corner in self.corners}
            name = min(margins, key=margins.get)
            return margins[name], name

        # the margin rises as the ratio lowers the tail current, so the least ratio is bisected
        low, high = TAIL_RATIOS[0], TAIL_RATIOS[-1]
        margin, name = worst(high)
        if margin < wanted:
            raise SizingError(f"amplifier: no tail ratio up to {high} gives {wanted:.1f} deg at "
                              f"{point_name(self.loads[2], self.least)}, the last {margin:.1f} deg at {name}")
        if worst(low)[0] >= wanted:
            high = low
        while high - low > 1:
            middle = (low + high) // 2
            if worst(middle)[0] >= wanted:
                high = middle
            else:
                low = middle
        self.tail_ratio = high
        self.design_margin = wanted

    # -----------------------------------------------------------------------
    # Quiescent current of the module
    # -----------------------------------------------------------------------

    def quiescent(self, corner, ratio):
        """Every current drawn from VOUT but the shunt's, in amperes."""
        vout = self.vout(corner)
        bias = self.bias_current(corner)

        # the amplifier's tail and the tails of the two ready comparators
        sources = bias / ratio * 3
        drive = min(vout, self.pmos.grid.vgs_stop)
        pull_up = self.figures(self.pmos, corner, self.source_unit, drive, drive - LOGIC_LOW)["id"]
        hold = vout / (self.hold_segments * self.pull_up.at(corner.res, corner.temperature))
        return (self.reference_current(corner) + vout / self.divider_ohms(corner) + 2 * bias + sources
                + pull_up + hold)

    # -----------------------------------------------------------------------
    # Start-up clamp and ready levels
    # -----------------------------------------------------------------------

    def stack_voltage(self, corner, current, bottom):
        clamp = device(NMOS, self.spec.clamp_width.si, self.spec.clamp_length.si, 1)
        level = bottom
        for _ in range(self.spec.clamp_diodes):
            vsb = min(level, self.nmos.grid.vsb[-1])
            try:
                level += self.nmos.diode(corner.section, corner.temperature, clamp["l"],
                                         current / (clamp["w"] * 1e6), vsb)["vgs"]
            except TableError as error:
                raise failed_lookup(error) from None
        return level

    def clamp_level(self, corner, current, ratio):
        """VOUT at which the stack carries the hold current into the gate line, the shunt sinking the rest."""
        level = 2.5
        for _ in range(15):
            hold = self.solved_current(corner, self.hold_segments, level)
            quiescent = self.quiescent(corner, ratio)
            gate = self.shunt_point(corner, max(current - quiescent, 1e-6))["vgs"]
            level = 0.5 * level + 0.5 * self.stack_voltage(corner, hold, gate)
        return level

    def ready_levels(self, corner):
        vref = self.vref(corner)
        return {"vout_v": vref * self.total_units / self.ready_units,
                "vref_v": thermal_voltage(corner.temperature) * self.slope_factor(corner) * math.log(VALID_RATIO)}

    def slope_factor(self, corner):
        # subthreshold slope of the reference-valid pair from its gm/ID in weak inversion
        unit = device(PMOS, COMPARE_WIDTH, COMPARE_LENGTH, 1)
        tail = self.bias_current(corner) / self.tail_ratio
        vsg = self.gate_for(self.pmos, corner, unit, tail / 2, 1.0)
        gm_id = self.figures(self.pmos, corner, unit, vsg, 1.0)["gm_id"]
        return 1 / (gm_id * thermal_voltage(corner.temperature))

    # -----------------------------------------------------------------------
    # Regulation budget
    # -----------------------------------------------------------------------

    def offset_sigma(self):
        """Input offset sigma of the pair and its load at tt, in volts."""
        corner = self.typical
        tail = self.tail_current(corner, self.tail_ratio)
        gate = self.shunt_point(corner, self.least - self.quiescent(corner, self.tail_ratio))["vgs"]
        amplifier = self.amplifier(corner, tail, gate)
        pair, sink = amplifier["pair"], amplifier["diode"]
        coefficients = self.coefficients["mos"]
        area_p = self.pair["w"] * self.pair["l"] * 1e12
        area_n = self.mirror["w"] * self.mirror["l"] * 1e12
        threshold = (coefficients["pmos_delvto"]["value"] ** 2 / area_p
                     + (sink["gm"] / pair["gm"]) ** 2 * coefficients["nmos_delvto"]["value"] ** 2 / area_n)
        mobility = (tail / 2 / pair["gm"]) ** 2 * (coefficients["pmos_factuo"]["value"] ** 2 / area_p
                                                  + coefficients["nmos_factuo"]["value"] ** 2 / area_n)
        return math.sqrt(2 * (threshold + mobility))

    def divider_sigma(self):
        """Relative sigma of the divider gain from the sheet mismatch of its units."""
        area = self.spec.divider_width.si * self.spec.divider_length.si * 1e12
        unit = self.coefficients["rppd"]["value"] / 100 / math.sqrt(area)
        upper = self.upper_units / self.total_units
        return upper * unit * math.sqrt(1 / self.upper_units + 1 / self.lower_units)

    def budget(self):
        spec = self.spec
        static, load = {}, {}
        for corner in self.corners:
            deviations = []
            for current in (self.least, self.greatest):
                shunt = self.shunt_point(corner, current - self.quiescent(corner, self.tail_ratio))
                amplifier = self.amplifier(corner, self.tail_current(corner, self.tail_ratio), shunt["vgs"])
                deviations.append(self.gain * (shunt["vgs"] - amplifier["balance_v"]) / amplifier["gain"])
            static[corner.name] = abs(deviations[0])
            load[corner.name] = abs(deviations[1] - deviations[0])
        offset = self.offset_sigma()
        divider = self.divider_sigma()
        lines = {"static": max(static.values()), "load": max(load.values()),
                 "offset": self.gain * offset, "divider": spec.vout.si * divider}
        lines["sum"] = (lines["static"] + lines["load"]
                        + spec.random_sigmas * math.hypot(lines["offset"], lines["divider"]))
        return {"lines_v": lines, "static_v": static, "load_v": load, "offset_input_v": offset,
                "divider_gain_sigma": divider, "random_sigmas": spec.random_sigmas}

    # -----------------------------------------------------------------------
    # All corners
    # -----------------------------------------------------------------------

    def run(self):
        spec = self.spec
        self.size_divider()
        self.size_bias()
        self.size_amplifier_units()

        # the shunt width depends on the quiescent current, which depends on the tail
        self.tail_ratio = 40
        self.size_shunt(self.quiescent(self.typical, self.tail_ratio))
        for _ in range(3):
            self.size_tail()
            self.size_shunt(self.quiescent(self.typical, self.tail_ratio))

        # the amplifier's gain and ceiling at both ends of the current range
        gains, gates, ceilings = {}, {}, {}
        self.at_corner = {}
        for corner in self.corners:
            ends = {}
            for current in (self.least, self.greatest):
                shunt = self.shunt_point(corner, current - self.quiescent(corner, self.tail_ratio))
                amplifier = self.amplifier(corner, self.tail_current(corner, self.tail_ratio), shunt["vgs"])
                ends[current] = {"shunt": shunt, "amplifier": amplifier}
            gains[corner.name] = min(end["amplifier"]["gain"] for end in ends.values())
            gates[corner.name] = ends[self.greatest]["shunt"]["vgs"]
            ceilings[corner.name] = ends[self.greatest]["amplifier"]["ceiling_v"]
            self.at_corner[corner.name] = ends
        worst = min(gains, key=gains.get)
        if gains[worst] < spec.amplifier_gain:
            raise SizingError(f"amplifier: DC gain of {gains[worst]:.0f} at {worst}, below {spec.amplifier_gain:g}")
        check_ceiling(gates, ceilings, spec.gate_margin.si)
        self.gains = gains

        # phase margin at every point of the stability row
        self.loops = {corner.name: {point_name(load, current): self.loop_point(corner, self.tail_ratio, load, current)
                                    for load in LOADS for current in (self.least, self.greatest)}
                      for corner in self.corners}
        stability = target_of(spec, "stability", "min")
        check_phase_margins({name: {point: entry["phase_margin_deg"] for point, entry in points.items()}
                             for name, points in self.loops.items()}, stability)

        # right-half-plane zero at the 10 pF, 10 mA end
        end = point_name(self.loads[0], self.greatest)
        check_zero({name: points[end]["rhp_zero_hz"] for name, points in self.loops.items()},
                   {name: points[end]["main_unity_hz"] for name, points in self.loops.items()}, ZERO_SPREAD)

        # regulation budget
        self.regulation = self.budget()
        regulation = target_of(spec, "regulation", "max")
        budgets = {"static": spec.static_budget.si, "load": spec.load_budget.si,
                   "offset": self.gain * spec.offset_budget.si}
        check_budget(self.regulation["lines_v"], budgets, regulation / 100 * spec.vout.si)

        # start-up clamp against the ready level and the supply ceiling
        self.ready = {corner.name: self.ready_levels(corner) for corner in self.corners}
        self.clamp = {corner.name: (self.clamp_level(corner, self.least, self.tail_ratio),
                                    self.clamp_level(corner, self.greatest, self.tail_ratio))
                      for corner in self.corners}
        check_clamp(self.clamp, {name: entry["vout_v"] for name, entry in self.ready.items()},
                    spec.supply.max, spec.clamp_margin.si)
        return self


# ---------------------------------------------------------------------------
# Predictions at the typical corner
# ---------------------------------------------------------------------------

def saturated(model, figures):
    return {"model": model, "region": "saturation", "id_a": figures["id"], "gm_s": figures["gm"],
            "vgs_v": figures["vgs"], "vds_v": figures["vds"]}


def off(model):
    return {"model": model, "region": "off", "id_a": 0.0}


def predictions(sizing, current):
    """ID and gm of the analog devices at tt, 27 C, at one input current."""
    corner = sizing.typical
    ratio = sizing.tail_ratio
    vout = sizing.vout(corner)
    bias = sizing.bias_current(corner)
    tail = bias / ratio
    shunt_current = current - sizing.quiescent(corner, ratio)
    shunt = sizing.shunt_point(corner, shunt_current)
    amplifier = sizing.amplifier(corner, tail, shunt["vgs"])
    nb = sizing.diode_gate(sizing.nmos, corner, sizing.bias_diode, bias)
    source = sizing.source_unit
    reference = dict(source, w=source["w"] * ratio, fingers=ratio)
    vsg = sizing.diode_gate(sizing.pmos, corner, reference, bias)
    unit_shunt = sizing.figures(sizing.nmos, corner, sizing.shunt_unit, shunt["vgs"], sizing.shunt_vds(corner))
    return {
        "MB1":   saturated(NMOS, sizing.figures(sizing.nmos, corner, sizing.bias_diode, nb, nb)),
        "MB2":   saturated(NMOS, sizing.figures(sizing.nmos, corner, sizing.bias_diode, nb, vout - vsg)),
        "MB3":   saturated(PMOS, sizing.figures(sizing.pmos, corner, reference, vsg, vsg)),
        "MPT":   saturated(PMOS, sizing.figures(sizing.pmos, corner, source, vsg, vout - amplifier["tail_v"])),
        "MEA1":  saturated(PMOS, amplifier["pair"]),
        "MEA2":  saturated(PMOS, amplifier["pair"]),
        "MEN1":  saturated(NMOS, amplifier["diode"]),
        "MEN2":  saturated(NMOS, amplifier["sink"]),
        "MSH_1": saturated(NMOS, unit_shunt),
        "MH":    off(NMOS),
        "MCS":   off(NMOS),
    }


# ---------------------------------------------------------------------------
# Nodesets of the working point
# ---------------------------------------------------------------------------

def working_nodes(sizing, corner):
    """Node voltages of the regulating module at one corner, as first guesses for ngspice."""
    ratio = sizing.tail_ratio
    vout = sizing.vout(corner)
    end = sizing.at_corner[corner.name][sizing.least]
    nodes = {"VOUT": vout, "GDRV": end["shunt"]["vgs"], "NRDY": LOGIC_LOW, "RDY": vout, "HB": 0.0,
             "X": end["amplifier"]["balance_v"], "TAIL": end["amplifier"]["tail_v"], "FB": sizing.vref(corner)}
    unit = device(PMOS, COMPARE_WIDTH, COMPARE_LENGTH, 1)
    tail = sizing.bias_current(corner) / ratio
    for name, gate in (("RO", sizing.vref(corner)), ("RO1", 0.0)):
        vsb = max(0.0, vout - gate - 1.2)
        nodes[name] = gate + sizing.gate_for(sizing.pmos, corner, unit, tail / 2, 1.0, min(vsb, 2.4))
    return nodes


# ---------------------------------------------------------------------------
# sizing.json
# ---------------------------------------------------------------------------

def size_module(spec, tables, corners, reference, sheets, coefficients):
    sizing = ShuntSizing(spec, tables, corners, reference, sheets, coefficients).run()
    nominal = spec.temperature.typ
    typical = sizing.typical
    divider_ohms = sizing.divider.at("typ", nominal)
    pull_up_ohms = sizing.pull_up.at("typ", nominal)

    def unit(item):
        return {"model": item["model"], "w": item["w"], "l": item["l"], "fingers": item["fingers"]}

    ratio = sizing.tail_ratio
    reference_unit = dict(sizing.source_unit, w=sizing.source_unit["w"] * ratio, fingers=ratio)
    corners_out = {}
    for corner in corners:
        ends = sizing.at_corner[corner.name]
        corners_out[corner.name] = {
            "process":        corner.process,
            "temperature_c":  corner.temperature,
            "vdd_v":          corner.vdd,
            "res":            corner.res,
            "cap":            corner.cap,
            "vref_v":         sizing.vref(corner),
            "vout_v":         sizing.vout(corner),
            "bias_current_a": sizing.bias_current(corner),
            "tail_current_a": sizing.tail_current(corner, ratio),
            "quiescent_a":    sizing.quiescent(corner, ratio),
            "gain":           sizing.gains[corner.name],
            "ends": {f"{current * 1e3:g}m": {"gate_v": end["shunt"]["vgs"], "shunt_gm_s": end["shunt"]["gm"],
                                             "shunt_gds_s": end["shunt"]["gds"], "gate_cap_f": end["shunt"]["cgg"],
                                             "gain": end["amplifier"]["gain"],
                                             "balance_v": end["amplifier"]["balance_v"],
                                             "ceiling_v": end["amplifier"]["ceiling_v"],
                                             "tail_v": end["amplifier"]["tail_v"]}
                     for current, end in ends.items()},
            "loop": {point: {key: entry[key] for key in ("loop_gain_db", "unity_hz", "phase_margin_deg",
                                                         "rhp_zero_hz", "main_unity_hz", "open_loop_ohms")}
                     for point, entry in sizing.loops[corner.name].items()},
            "ready": sizing.ready[corner.name],
            "clamp_v": list(sizing.clamp[corner.name]),
            "nodes_v": working_nodes(sizing, corner),
        }

    return {
        "reference": {"block": spec.reference, "sizing": reference},
        "gain": sizing.gain,
        "devices": {
            "shunt_unit":   unit(sizing.shunt_unit),
            "MSH":          {"units": sizing.shunt_units},
            "pair":         unit(sizing.pair),
            "load":         unit(sizing.mirror),
            "bias_diode":   unit(sizing.bias_diode),
            "source_unit":  unit(sizing.source_unit),
            "reference":    unit(reference_unit),
            "clamp":        unit(device(NMOS, spec.clamp_width.si, spec.clamp_length.si, 1)),
            "compare_pair": unit(device(PMOS, COMPARE_WIDTH, COMPARE_LENGTH, 1)),
            "compare_load": unit(device(NMOS, COMPARE_LOAD, COMPARE_LOAD_L, 1)),
            "logic_n":      unit(device(NMOS, LOGIC_WIDTH, LOGIC_LENGTH, 1)),
            "logic_p":      unit(device(PMOS, SOURCE_WIDTH, LOGIC_LENGTH, 1)),
            "valid_ratio":  VALID_RATIO,
            "clamp_diodes": spec.clamp_diodes,
        },
        "resistors": {
            "divider_unit": {"model": "rppd", "w": spec.divider_width.si, "l": sizing.divider.length,
                             "ohms": divider_ohms},
            "R5":           {"segments": sizing.upper_units, "ready_tap": sizing.ready_units - sizing.lower_units},
            "R6":           {"segments": sizing.lower_units},
            "pull_up_unit": {"model": "rhigh", "w": PULL_UP_WIDTH, "l": PULL_UP_LENGTH, "ohms": pull_up_ohms},
            "RB":           {"segments": sizing.bias_segments, "ohms": sizing.bias_segments * pull_up_ohms},
            "RH":           {"segments": sizing.hold_segments, "ohms": sizing.hold_segments * pull_up_ohms},
        },
        "capacitors": {"CM": sizing.compensation},
        "predicted": {
            "tail_ratio":          ratio,
            "design_margin_deg":   sizing.design_margin,
            "ready_units":         sizing.ready_units,
            "regulation":          sizing.regulation,
            "offset_coefficients": sizing.coefficients,
        },
        "corners": corners_out,
        "operating_point": {
            "corner":        TYPICAL,
            "temperature_c": nominal,
            "points": [{"iin_a": current, "devices": predictions(sizing, current)}
                       for current in (sizing.least, sizing.greatest)],
        },
    }


def read_reference(out_dir, name):
    path = Path(out_dir).parent / name / "sizing.json"
    if not path.is_file():
        raise SizingError(f"reference: {path} is missing, so the {name} must be sized first")
    try:
        reference = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"reference: {path} cannot be read ({error})") from None
    if not isinstance(reference, dict) or not isinstance(reference.get("corners"), dict):
        raise SizingError(f"reference: {path} holds no corners")
    return reference


def write_sizing(spec, corners, out_dir, tables):
    out_dir = Path(out_dir)
    check_inputs(tables, corners)

    reference = read_reference(out_dir, spec.reference)
    try:
        sheets = {"divider": calibrate("rppd", spec.divider_width.si, out_dir / "runs"),
                  "pull_up": calibrate("rhigh", PULL_UP_WIDTH, out_dir / "runs")}
        coefficients = {"mos": mos_coefficients(), "rppd": rppd_coefficient()}
    except (CalibrationError, KitError) as error:
        raise quoted(error) from None
    result = {"block": spec.name, "kit": spec.kit, "topology": spec.topology,
              "generator": "seawall.sizing.shunt from the gm/ID tables at the locked corners"}
    result.update(size_module(spec, tables, corners, reference, sheets, coefficients))
    return save_sizing(result, out_dir)
