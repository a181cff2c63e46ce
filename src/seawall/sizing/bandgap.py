# ---------------------------------------------------------------------------
# bandgap.py   bandgap sized from its equations and the tables
# ---------------------------------------------------------------------------

import math
import tempfile
from collections.abc import Mapping
from dataclasses import replace
from pathlib import Path

import numpy as np

from seawall.calibration import CalibrationError, calibrate
from seawall.core import KELVIN, Condition, CoreError, Diodes, slope_at, solve
from seawall.kit import KitError, run_ngspice
from seawall.sizing.common import (
    FINGER_WIDTH,
    MIM_DENSITY,
    NARROWEST,
    NMOS,
    PMOS,
    TYPICAL,
    DeviceLookups,
    LookupFailure,
    SizingError,
    at_corners,
    check_gain,
    check_inputs,
    check_output_range,
    check_saturation,
    device,
    failed_lookup,
    finite,
    greatest_of,
    least_of,
    lookup_failure,
    middle_of,
    mim_capacitor,
    mos_coefficients,
    nearest_odd,
    quoted,
    resistor_coefficients,
    saturation_voltage,
    save_sizing,
    thermal_voltage,
)
from seawall.symbolic import SymbolicError, evaluate, sensitivities
from seawall.tables import TableError

GM_ID_LEAST      = 20.0
MOST_FINGERS     = 48
CASCODE_RATIOS   = tuple(range(2, 17))
STACK_UNITS      = tuple(range(1, 9))
RELEASE_MOST     = 0.8
SLOPE_STEPS      = 40
DIODE_PASSES     = 4
DIVIDER_SEARCH   = 8
DIVIDER_SPAN     = 0.05

# Start-up switch and pull-up segment. The switch is long so that it starts
# the block without flooding the gate line, which at 3.6 V and -40 C drew
# 0.67 mA and stalled the transient solver when it was 1 um long.
SWITCH_WIDTH     = 1e-6
SWITCH_LENGTH    = 8e-6
PULL_UP_WIDTH    = 0.5e-6
PULL_UP_LENGTH   = 50e-6

# output cascodes, whose drains sit on GATE
OUTPUT_CASCODES  = ("MNC1", "MPC1")
BULK_FREQUENCY   = 1.0

# corners at which the symbolic model is written and held against ngspice
SYMBOLIC_CORNERS = ("tt", "ff_hot")

# crossings of process and resistor sections beside the locked corners
CROSSINGS = (
    Condition("ss_res_bcs", "ss", 27.0, 3.3, "bcs"),
    Condition("ff_res_wcs", "ff", 27.0, 3.3, "wcs"),
)


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def check_weak_inversion(gm_id, corners):
    """gm_id maps corner to device to gm/ID in per volt."""
    for corner, devices in at_corners(gm_id, corners, "diodes", "gm/ID"):
        if not isinstance(devices, Mapping) or not devices:
            raise SizingError(f"diodes: no gm/ID at {corner}")
        values = {name: finite(value, name, corner, "gm/ID") for name, value in devices.items()}
        name, value = least_of(values)
        if value <= GM_ID_LEAST:
            raise SizingError(f"{name}: gm/ID is {value:.2f} per volt at {corner}, "
                              f"not above the bound of {GM_ID_LEAST:g}")


def check_release(fractions, corners):
    """fractions maps corner to the release point as a fraction of the core current."""
    values = {corner: finite(value, "start-up", corner, "release fraction")
              for corner, value in at_corners(fractions, corners, "start-up", "release fraction")}
    corner, value = greatest_of(values)
    if value >= RELEASE_MOST:
        raise SizingError(f"start-up: releases at {value:.2f} of the core current at {corner}, "
                          f"not below the bound of {RELEASE_MOST:g}")


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

def diode_gm_id(table, condition, length, width, current):
    return table.diode(condition.section, condition.temperature, length, current / (width * 1e6))["gm_id"]


class CoreSizing:
    """Diodes, R1, R2 and the divider, solved at every corner on the tables."""

    def __init__(self, spec, table, corners, unit_sheet, divider_sheet):
        self.spec = spec
        self.table = table
        self.corners = corners
        self.names = tuple(corner.name for corner in corners)
        self.unit_sheet = unit_sheet
        self.divider_sheet = divider_sheet
        self.typical = next(corner for corner in corners if corner.name == TYPICAL)
        self.nominal = spec.temperature.typ

    def ptat(self, condition):
        return self.spec.branch_current.si * (condition.temperature + KELVIN) / (self.nominal + KELVIN)

    def at_temperature(self, condition, temperature):
        return replace(condition, name=f"{condition.name}_{temperature:g}", temperature=temperature)

    # -----------------------------------------------------------------------
    # Diodes
    # -----------------------------------------------------------------------

    def least_fingers(self, name, length, current_of, units, start):
        """Fewest fingers that keep a diode above the gm/ID bound at every corner."""
        for fingers in range(start, MOST_FINGERS + 1):
            width = fingers * FINGER_WIDTH * units
            try:
                least = min(diode_gm_id(self.table, corner, length, width, current_of(corner))
                            for corner in self.corners)
            except TableError as error:
                raise lookup_failure(name, length, error) from None
            if least > GM_ID_LEAST:
                return fingers, least
        return None, None

    def size_diodes(self, solved=None):
        """Diode widths at PTAT estimates of the currents, or at the currents of a solution."""
        spec = self.spec
        length = spec.diode_length.si
        share = spec.divider_share
        branch = (lambda corner: solved[corner.name]["branch_current_a"]) if solved else self.ptat
        ctat_current = ((lambda corner: solved[corner.name]["ctat_current_a"]) if solved else
                        (lambda corner: self.ptat(corner) - share * spec.branch_current.si))

        # pair unit, held for M1 alone and for the eight units of M2
        large, _ = self.least_fingers("M2", spec.large_length.si, branch, spec.diode_ratio, spec.diode_fingers)
        small, _ = self.least_fingers("M1", length, branch, 1, spec.diode_fingers)
        if large is None or small is None:
            raise SizingError(f"M1: no width up to {MOST_FINGERS} fingers keeps gm/ID above {GM_ID_LEAST:g} "
                              f"per volt at every corner")
        self.unit_fingers = max(large, small)

        # CTAT diode at the length whose VGS moves least over the process sections
        current = (1 - share) * spec.branch_current.si
        candidates = []
        for length_option in self.table.grid.lengths[NMOS]:
            # A failed lookup stops the sizing with the length at fault. Only a
            # length that misses the gm/ID bound at every finger count is passed over.
            fingers, least = self.least_fingers("M3", length_option, ctat_current, 1, 1)
            if fingers is None:
                continue
            width_um = fingers * FINGER_WIDTH * 1e6
            try:
                values = [self.table.diode(section, self.nominal, length_option, current / width_um)["vgs"]
                          for section in self.table.grid.corners]
            except TableError as error:
                raise lookup_failure("M3", length_option, error) from None
            candidates.append({"l": length_option, "fingers": fingers, "least_gm_id_per_v": least,
                               "spread_v": max(values) - min(values)})
        if not candidates:
            raise SizingError(f"M3: no length keeps gm/ID above {GM_ID_LEAST:g} per volt at every corner")
        chosen = min(candidates, key=lambda candidate: candidate["spread_v"])
        self.ctat_candidates = candidates
        self.diodes = Diodes(unit_width=self.unit_fingers * FINGER_WIDTH * 1e6, unit_length=length,
                             ratio=spec.diode_ratio, ctat_width=chosen["fingers"] * FINGER_WIDTH * 1e6,
                             ctat_length=chosen["l"], large_length=spec.large_length.si)
        self.ctat_fingers = chosen["fingers"]

    # -----------------------------------------------------------------------
    # Resistors
    # -----------------------------------------------------------------------

    def resistances(self, condition, r2_units, divider_units):
        unit = self.unit.at(condition.res, condition.temperature)
        return (self.spec.r1_segments * unit, r2_units * unit,
                divider_units * self.divider.at(condition.res, condition.temperature))

    def solve(self, condition, r2_units=None, divider_units=None):
        r2_units = self.r2_segments if r2_units is None else r2_units
        divider_units = self.divider_segments if divider_units is None else divider_units
        try:
            return solve(self.table, self.diodes, condition, *self.resistances(condition, r2_units, divider_units))
        except (CoreError, CalibrationError) as error:
            raise quoted(error) from None

    def over_temperature(self, condition, r2_units=None, divider_units=None):
        temperatures = self.table.grid.temperatures
        values = [self.solve(self.at_temperature(condition, temperature), r2_units, divider_units)["vbg_v"]
                  for temperature in temperatures]
        return slope_at(temperatures, values, self.nominal), dict(zip(temperatures, values))

    def size_r1(self):
        spec = self.spec
        current = spec.branch_current.si
        small = self.table.diode(self.typical.section, self.nominal, self.diodes.unit_length,
                                 current / self.diodes.unit_width)
        large = self.table.diode(self.typical.section, self.nominal, self.diodes.large_length,
                                 current / (spec.diode_ratio * self.diodes.unit_width))
        self.delta_vgs = small["vgs"] - large["vgs"]
        self.r1_equation = self.delta_vgs / current
        length = self.unit_sheet.length_for(self.r1_equation / spec.r1_segments, "typ", self.nominal)
        length = round(length / 0.01e-6) * 0.01e-6
        if length < 0.5e-6:
            raise SizingError(f"R1: unit segment of {length * 1e6:.2f} um is below the rppd minimum of 0.5 um")
        self.unit = self.unit_sheet.segment(length)

    def size_r2_and_divider(self):
        """R2 for zero dVBG/dT at 27 C with the divider load, the divider at its share of the current."""
        spec = self.spec
        self.divider = self.divider_sheet.segment(spec.divider_length.si)
        per_divider = self.divider.at("typ", self.nominal)

        # R2 is searched as a real count of units, then drawn as the nearest odd count
        vbg, r2_units = 0.8, 3.6 * spec.r1_segments
        for _ in range(4):
            divider_units = max(2, round(vbg / (spec.divider_share * spec.branch_current.si) / per_divider))
            slope = lambda units: self.over_temperature(self.typical, units, divider_units)[0]
            low, high = 0.5 * r2_units, 2.0 * r2_units
            f_low, f_high = slope(low), slope(high)
            for _ in range(SLOPE_STEPS):
                if f_high == f_low or abs(f_high) < 1e-9:
                    break
                low, high, f_low = high, high - f_high * (high - low) / (f_high - f_low), f_high
                f_high = slope(high)
            r2_units = high
            vbg = self.solve(self.typical, nearest_odd(r2_units), divider_units)["vbg_v"]

        self.r2_units_equation = r2_units
        self.r2_segments = nearest_odd(r2_units)
        self.divider_segments = divider_units

    # -----------------------------------------------------------------------
    # Divider ratio
    # -----------------------------------------------------------------------

    def centre_divider(self):
        """R3 and R4 counts that centre VREF on the middle of the corner extremes.

        One segment of a 300-segment divider moves VREF by about 2.5 mV, so
        totals a few segments either side are tried for the closest centre.
        The totals stay within DIVIDER_SPAN of the count at the divider's
        share, since a divider of long rhigh segments has so few that eight
        of them would move its current by a sixth.
        """
        at_row = [replace(corner, temperature=self.nominal) for corner in self.corners]
        best = None
        search = min(DIVIDER_SEARCH, math.floor(DIVIDER_SPAN * self.divider_segments))
        for total in range(self.divider_segments - search, self.divider_segments + search + 1):
            vbg = {condition.name: self.solve(condition, divider_units=total)["vbg_v"] for condition in at_row}
            middle = middle_of(vbg)
            lower = self.spec.vref.si / middle * total
            for r4 in (math.floor(lower), math.ceil(lower)):
                miss = abs(r4 / total * middle - self.spec.vref.si)
                if best is None or miss < best[0] - 1e-12:
                    best = (miss, total, r4, vbg)
        _, self.divider_segments, self.r4_segments, self.vbg_at = best
        self.r3_segments = self.divider_segments - self.r4_segments
        self.ratio = self.r4_segments / self.divider_segments
        self.vref_at = {name: self.ratio * value for name, value in self.vbg_at.items()}
        self.vref_crossings = {condition.name: self.ratio * self.solve(condition)["vbg_v"]
                               for condition in CROSSINGS}

    # -----------------------------------------------------------------------
    # Symbolic model
    # -----------------------------------------------------------------------

    def symbolic_parameters(self, condition):
        """Figures of the sympy model, expanded at the temperature of a corner."""
        temperatures = list(self.table.grid.temperatures)
        centre = condition.temperature

        def law(segment):
            values = [segment.at(condition.res, temperature) for temperature in temperatures]
            fit = np.polyfit(np.array(temperatures) - centre, values, 2)
            return fit[2], fit[1] / fit[2], fit[0] / fit[2]

        unit, r_tc1, r_tc2 = law(self.unit)
        per_divider, d_tc1, d_tc2 = law(self.divider)
        solved = self.solve(condition)
        diodes = self.diodes

        # slope factor over temperature at the branch current of t0, which q moves
        current = solved["branch_current_a"]
        factors = []
        for temperature in temperatures:
            small = self.table.diode(condition.section, temperature, diodes.unit_length, current / diodes.unit_width)
            large = self.table.diode(condition.section, temperature, diodes.large_length,
                                     current / (diodes.ratio * diodes.unit_width))
            factors.append((small["vgs"] - large["vgs"]) / (thermal_voltage(temperature) * math.log(diodes.ratio)))
        n0 = float(np.polyval(np.polyfit(np.array(temperatures) - centre, factors, 2), 0.0))
        n1 = slope_at(np.array(temperatures) - centre, factors, 0.0)

        # pair difference against the branch current
        small = self.table.diode(condition.section, centre, diodes.unit_length, current / diodes.unit_width)
        large = self.table.diode(condition.section, centre, diodes.large_length,
                                 current / (diodes.ratio * diodes.unit_width))
        pair = (1 / ((small["gm"] + small["gds"]) * diodes.unit_width)
                - 1 / ((large["gm"] + large["gds"]) * diodes.ratio * diodes.unit_width))

        # VGS3 at a fixed current over temperature, and its inverse conductance
        i3 = solved["ctat_current_a"]
        density = i3 / diodes.ctat_width
        vgs3 = [self.table.diode(condition.section, temperature, diodes.ctat_length, density)["vgs"]
                for temperature in temperatures]
        point = self.table.diode(condition.section, centre, diodes.ctat_length, density)
        conductance = (point["gm"] + point["gds"]) * diodes.ctat_width

        return {"ratio": diodes.ratio, "t0": centre,
                "r1": self.spec.r1_segments * unit, "r2": self.r2_segments * unit,
                "divider": self.divider_segments * per_divider,
                "r_tc1": r_tc1, "r_tc2": r_tc2, "d_tc1": d_tc1, "d_tc2": d_tc2,
                "n0": n0, "n1": n1, "q": pair, "i1": current, "v3": solved["vctat_v"], "s3": slope_at(temperatures, vgs3, centre),
                "g3": 1 / conductance, "i3": i3, "k": self.ratio}

    def run(self):
        # The currents at the corners follow from R1 and R2, which follow from
        # the diodes, so the widths are sized again at the solved currents.
        solved = None
        for _ in range(DIODE_PASSES):
            self.size_diodes(solved)
            self.size_r1()
            self.size_r2_and_divider()
            self.centre_divider()
            solved = {corner.name: self.solve(corner) for corner in self.corners}
            if all(min(item["gm_id_per_v"].values()) > GM_ID_LEAST for item in solved.values()):
                break
        self.solutions = solved
        check_weak_inversion({name: item["gm_id_per_v"] for name, item in solved.items()}, self.names)
        self.residual_slope, self.vbg_over_temperature = self.over_temperature(self.typical)
        return self


# ---------------------------------------------------------------------------
# Bulk current of the output cascodes
# ---------------------------------------------------------------------------

def bulk_deck(corner, cascodes):
    """Each cascode alone at its bias, with its drain driven at ac."""
    lines = [f"* seawall drain-to-bulk conductance of the output cascodes at {corner.name}",
             f".lib cornerMOShv.lib {corner.section}", f".temp {corner.temperature:g}", ""]
    reads = []
    for name, (model, item, figures) in cascodes.items():
        # the pmos sits with its bulk at ground and every voltage negated
        sign = -1 if model == PMOS else 1
        net = name.lower()
        lines += [f"VD_{net} D_{net} 0 dc {sign * (figures['vsb'] + figures['vds']):.6f} ac 1",
                  f"VG_{net} G_{net} 0 {sign * (figures['vsb'] + figures['vgs']):.6f}",
                  f"VS_{net} S_{net} 0 {sign * figures['vsb']:.6f}",
                  f"VB_{net} B_{net} 0 0",
                  f"X{name} D_{net} G_{net} S_{net} B_{net} {model} "
                  f"w={item['w'] * 1e6:.4f}u l={item['l'] * 1e6:.4f}u ng={item['fingers']}"]
        reads += [f"let {net}_bulk_s = real(i(VB_{net}))", f"print {net}_bulk_s"]
    return "\n".join([*lines, "", ".control", "set num_threads=1",
                      f"ac lin 1 {BULK_FREQUENCY:g} {BULK_FREQUENCY:g}", *reads, ".endc", ".end", ""])


def bulk_conductances(corner, cascodes, run_dir):
    """Conductance from the drain of each cascode to its bulk, in siemens."""
    names = {name: f"{name.lower()}_bulk_s" for name in cascodes}
    try:
        values = run_ngspice(bulk_deck(corner, cascodes), Path(run_dir) / f"bulk_{corner.name}", names.values())
    except KitError as error:
        raise quoted(error) from None
    for name, key in names.items():
        if values[key] < 0:
            raise SizingError(f"{name}: drain-to-bulk conductance of {values[key]:.3g} S at {corner.name} "
                              f"is below zero")
    return {name: values[key] for name, key in names.items()}


# ---------------------------------------------------------------------------
# Mirrors, amplifier, biases and start-up
# ---------------------------------------------------------------------------

class BlockSizing(DeviceLookups):
    """Every device around the core, biased at each corner from the tables."""

    def __init__(self, spec, tables, corners, core, pull_up_sheet, run_dir=None):
        super().__init__(tables, core.nominal)
        self.spec = spec
        self.corners = corners
        self.core = core
        self.pull_up_sheet = pull_up_sheet
        self.typical = core.typical
        self.run_dir = run_dir

    # -----------------------------------------------------------------------
    # Units
    # -----------------------------------------------------------------------

    def size_units(self):
        spec = self.spec
        current = spec.branch_current.si
        self.mirror = device(PMOS, self.width_at(self.pmos, spec.mirror_gm_id.si, spec.mirror_length.si, current),
                             spec.mirror_length.si)
        self.sink = device(NMOS, self.width_at(self.nmos, spec.sink_gm_id.si, spec.sink_length.si, current),
                           spec.sink_length.si)
        self.pair = device(PMOS, self.width_at(self.pmos, spec.pair_gm_id.si, spec.pair_length.si, current),
                           spec.pair_length.si)
        self.switch = device(NMOS, SWITCH_WIDTH, SWITCH_LENGTH)

    def size_cascode_biases(self):
        """Cascode gate diodes that keep every device saturated at every corner.

        The PMOS gate comes from a narrow diode of the mirror unit, the NMOS
        gate from a sink unit under a diode of several sink units, whose
        lower VGS brings the folding nodes down from one full VGS.
        """
        last = None
        for units in STACK_UNITS:
            self.stack = device(NMOS, units * self.sink["w"], self.sink["l"], units * self.sink["fingers"])
            for ratio in CASCODE_RATIOS:
                if self.mirror["w"] / ratio < NARROWEST:
                    break
                self.cascode_p = device(PMOS, self.mirror["w"] / ratio, self.mirror["l"], 1)
                # a failed lookup stops the search, since it is no miss of a bound
                try:
                    for corner in self.corners:
                        self.bias(corner)
                except LookupFailure:
                    raise
                except SizingError as error:
                    last = error
                    continue
                self.cascode_ratio, self.stack_units = ratio, units
                return
        raise SizingError(f"MBP, MNCB1: no cascode bias keeps the cascoded devices saturated at every corner, "
                          f"the last miss being {last}")

    # -----------------------------------------------------------------------
    # Bias at one corner
    # -----------------------------------------------------------------------

    def bias(self, corner, checked=True):
        """Node voltages and device figures at a corner, with the saturation checks."""
        solved = self.core.solutions[corner.name]
        current = solved["branch_current_a"]
        vdd = corner.vdd
        va, vbg = solved["va_v"], solved["vbg_v"]
        nodes = {"VA": va, "VB": va, "VBG": vbg, "NPAIR": solved["vpair_v"], "NCTAT": solved["vctat_v"]}
        devices = {}

        # PMOS cascode gate and the drop across the mirror devices
        vsd = 0.3
        for _ in range(6):
            vbn = self.diode_gate(self.nmos, corner, self.sink, current)
            vcp_drop = self.diode_gate(self.pmos, corner, self.cascode_p, current)
            vcp = vdd - vcp_drop
            vsg_cascode = self.gate_for(self.pmos, corner, self.mirror, current, vdd - vsd - va, vsd)
            vsd = vcp_drop - vsg_cascode
            if vsd <= 0.02:
                raise SizingError(f"MBP: leaves no drop across the mirror devices at {corner.name}")
        vsg = self.gate_for(self.pmos, corner, self.mirror, current, vsd)
        gate = vdd - vsg
        nodes.update({"GATE": gate, "VCP": vcp, "VBN": vbn})

        # NMOS cascode gate from two stacked sink units, so the sinks keep one VGS
        stack_low = self.diode_gate(self.nmos, corner, self.sink, current)
        try:
            stack_high = self.nmos.diode(corner.section, corner.temperature, self.stack["l"],
                                         current / (self.stack["w"] * 1e6), stack_low)["vgs"]
        except TableError as error:
            raise failed_lookup(error) from None
        vcn = stack_low + stack_high
        fold = 0.3
        for _ in range(6):
            vgs_cascode = self.gate_for(self.nmos, corner, self.sink, current, max(gate - fold, 0.1), fold)
            fold = vcn - vgs_cascode
            if fold <= 0.02:
                raise SizingError(f"MNCB: leaves no drop across the current sinks at {corner.name}")
        nodes.update({"VCN": vcn, "F1": fold, "F2": fold})

        # input pair, each side at the branch current
        vsg_pair = self.gate_for(self.pmos, corner, self.pair, current, 1.0)
        tail = va + vsg_pair
        vsg_pair = self.gate_for(self.pmos, corner, self.pair, current, max(tail - fold, 0.1))
        tail = va + vsg_pair
        nodes["TAIL"] = tail

        # load mirror, diode side at X2
        vsg_load = self.gate_for(self.pmos, corner, self.mirror, current, vsd)
        x2 = vdd - vsg_load
        nodes["X2"] = x2

        mirror, cascode = self.mirror, self.mirror
        devices["MP"] = self.figures(self.pmos, corner, mirror, vsg, vsd)
        devices["MPB1"] = self.figures(self.pmos, corner, mirror, vsg, vdd - vbn)
        for name, drain in (("MC1", va), ("MC2", va), ("MC3", vbg), ("MCT", tail), ("MPC1", gate),
                            ("MPC2", x2), ("MCB2", vcn)):
            devices[name] = self.figures(self.pmos, corner, cascode, vsg_cascode, vdd - vsd - drain, vsd)
        devices["MPL"] = self.figures(self.pmos, corner, mirror, vsg_load, vsd)
        devices["MBP"] = self.figures(self.pmos, corner, self.cascode_p, vcp_drop, vcp_drop)
        devices["MI"] = self.figures(self.pmos, corner, self.pair, vsg_pair, tail - fold)
        devices["MN"] = self.figures(self.nmos, corner, self.sink, vbn, fold)
        devices["MNB"] = self.figures(self.nmos, corner, self.sink, vbn, vbn)
        devices["MNS"] = self.figures(self.nmos, corner, self.sink, vbn, vcp)
        devices["MNC1"] = self.figures(self.nmos, corner, self.sink, vgs_cascode, gate - fold, fold)
        devices["MNC2"] = self.figures(self.nmos, corner, self.sink, vgs_cascode, x2 - fold, fold)
        devices["MNCB1"] = self.figures(self.nmos, corner, self.stack, stack_high, stack_high, stack_low)
        devices["MNCB2"] = self.figures(self.nmos, corner, self.sink, stack_low, stack_low)
        nodes["NCM"] = stack_low

        if checked:
            held = {name: (devices[name]["vds"], saturation_voltage(devices[name]["gm_id"]))
                    for name in ("MP", "MC1", "MC3", "MCT", "MPC2", "MCB2", "MI", "MN", "MNC2")}
            check_saturation({corner.name: held}, (corner.name,))
        return {"nodes": nodes, "devices": devices}

    # -----------------------------------------------------------------------
    # Amplifier figures
    # -----------------------------------------------------------------------

    def gate_bulk(self, corner, biased, run_dir):
        """Drain-to-bulk conductance of each output cascode at a corner."""
        units = {"MNC1": (NMOS, self.sink), "MPC1": (PMOS, self.mirror)}
        cascodes = {name: (*units[name], biased["devices"][name]) for name in OUTPUT_CASCODES}
        return bulk_conductances(corner, cascodes, run_dir)

    def gain(self, biased, bulk):
        """DC gain of the folded cascode from its small-signal figures and the bulk currents on GATE."""
        devices = biased["devices"]
        load, up = devices["MPL"], devices["MPC1"]
        sink, down, pair = devices["MN"], devices["MNC1"], devices["MI"]

        # The drain-to-bulk current of the cascodes, impact ionisation in MNC1
        # at the hot corners, leaves GATE without passing through them and is
        # not raised by their gain. The tables do not part it from ID, so each
        # cascode is run alone. It is counted in parallel on the upper side.
        cascoded = (1 + up["gm"] / up["gds"]) / load["gds"] + 1 / up["gds"]
        upward = 1 / (1 / cascoded + sum(bulk.values()))

        # the sinks are two units each
        below = 1 / (2 * sink["gds"] + pair["gds"])
        downward = (1 + down["gm"] / down["gds"]) * below + 1 / down["gds"]
        output = upward * downward / (upward + downward)
        return 20 * math.log10(pair["gm"] * output), output

    def output_range(self, biased, corner):
        devices, nodes = biased["devices"], biased["nodes"]
        low = nodes["F1"] + saturation_voltage(devices["MNC1"]["gm_id"])
        high = corner.vdd - devices["MPL"]["vds"] - saturation_voltage(devices["MPC1"]["gm_id"])
        return low, nodes["GATE"], high

    # -----------------------------------------------------------------------
    # Start-up and compensation
    # -----------------------------------------------------------------------

    def size_startup(self):
        spec = self.spec
        pull_up = spec.startup_current.si
        typical = self.core.solutions[TYPICAL]
        self.pull_up = self.pull_up_sheet.segment(PULL_UP_LENGTH)
        self.pull_up_segments = max(1, round(self.typical.vdd / pull_up / self.pull_up.at("typ", self.core.nominal)))

        # sense device: fingers of the M3 unit, so that it copies the M3 current
        per_finger = typical["ctat_current_a"] / self.core.ctat_fingers
        self.sense_fingers = max(1, round(pull_up / (spec.release_fraction * per_finger)))
        ctat_length = self.core.diodes.ctat_length
        self.sense = device(NMOS, self.sense_fingers * FINGER_WIDTH, ctat_length, self.sense_fingers)

        fractions = {}
        for corner in self.corners:
            solved = self.core.solutions[corner.name]
            threshold = self.nmos.at(corner.section, corner.temperature, SWITCH_LENGTH, 0.5, 1.0)["vth"]
            resistance = self.pull_up_segments * self.pull_up.at(corner.res, corner.temperature)
            sensed = solved["ctat_current_a"] * self.sense_fingers / self.core.ctat_fingers
            fractions[corner.name] = (corner.vdd - threshold) / resistance / sensed
        self.release = fractions
        check_release(fractions, self.core.names)

    def size_compensation(self):
        self.compensation = mim_capacitor(self.spec.compensation.si)

    # -----------------------------------------------------------------------
    # All corners
    # -----------------------------------------------------------------------

    def run(self):
        self.size_units()
        self.size_cascode_biases()

        # a sizing without a build folder runs its cascodes in a temporary one
        self.at_corner, gains, ranges = {}, {}, {}
        with tempfile.TemporaryDirectory(prefix="seawall_bulk_") as scratch:
            for corner in self.corners:
                biased = self.bias(corner)
                bulk = self.gate_bulk(corner, biased, self.run_dir or scratch)
                gains[corner.name], output = self.gain(biased, bulk)
                ranges[corner.name] = self.output_range(biased, corner)
                self.at_corner[corner.name] = {"biased": biased, "gain_db": gains[corner.name],
                                               "output_ohms": output, "output_range_v": ranges[corner.name]}
        check_output_range(ranges, self.core.names)
        check_gain(gains, self.spec.amplifier_gain.si, self.core.names)

        self.size_startup()
        self.size_compensation()
        return self


# ---------------------------------------------------------------------------
# Predictions at the typical corner
# ---------------------------------------------------------------------------

# instance names of the whole block against the bias entry that describes them
SATURATED = (
    ("MP1", "MP"), ("MP2", "MP"), ("MP3", "MP"), ("MPT_1", "MP"), ("MPT_2", "MP"), ("MPB2", "MP"),
    ("MPB1", "MPB1"), ("MPL1", "MPL"), ("MPL2", "MPL"),
    ("MC1", "MC1"), ("MC2", "MC2"), ("MC3", "MC3"), ("MCT_1", "MCT"), ("MCT_2", "MCT"),
    ("MPC1", "MPC1"), ("MPC2", "MPC2"), ("MCB2", "MCB2"), ("MBP", "MBP"),
    ("MI1", "MI"), ("MI2", "MI"),
    ("MN1_1", "MN"), ("MN1_2", "MN"), ("MN2_1", "MN"), ("MN2_2", "MN"),
    ("MNC1", "MNC1"), ("MNC2", "MNC2"), ("MNB", "MNB"), ("MNS", "MNS"),
    ("MNCB1", "MNCB1"), ("MNCB2", "MNCB2"),
)


def predictions(core, block):
    """ID, gm and bias of every device at the typical corner."""
    corner = core.typical
    solved = core.solutions[TYPICAL]
    biased = block.at_corner[TYPICAL]["biased"]
    table = core.table
    nominal = corner.temperature
    entries = {}

    def entry(model, figures, region="saturation"):
        return {"model": model, "region": region, "id_a": figures["id"], "gm_s": figures["gm"],
                "vgs_v": figures["vgs"], "vds_v": figures["vds"], "vsb_v": figures.get("vsb", 0.0)}

    def diode(name, length, width_um, current):
        point = table.diode(corner.section, nominal, length, current / width_um)
        entries[name] = entry(NMOS, {"id": current, "gm": point["gm"] * width_um, "vgs": point["vgs"],
                                     "vds": point["vgs"]})

    diodes = core.diodes
    diode("M1", diodes.unit_length, diodes.unit_width, solved["branch_current_a"])
    for index in range(diodes.ratio):
        diode(f"M2_{index + 1}", diodes.large_length, diodes.unit_width, solved["branch_current_a"] / diodes.ratio)
    diode("M3_1", diodes.ctat_length, diodes.ctat_width, solved["ctat_current_a"])

    for name, key in SATURATED:
        figures = biased["devices"][key]
        entries[name] = entry(figures_model(key), figures)

    # the start-up sense device sits in triode and its switch is off
    pull_up = block.pull_up_segments * block.pull_up.at("typ", nominal)
    entries["MSD"] = {"model": NMOS, "region": "triode", "id_a": corner.vdd / pull_up,
                      "vgs_v": solved["vctat_v"]}
    entries["MSU"] = {"model": NMOS, "region": "off", "id_a": 0.0}
    return entries


def figures_model(key):
    return NMOS if key.startswith("MN") else PMOS


# ---------------------------------------------------------------------------
# Loop gain at each corner
# ---------------------------------------------------------------------------

# gates on the gate line and on the load mirror, against the bias entry of each
GATE_LINE_GATES  = (("MP1", "MP"), ("MP2", "MP"), ("MP3", "MP"), ("MPT_1", "MP"), ("MPT_2", "MP"),
                    ("MPB1", "MPB1"), ("MPB2", "MP"))
LOAD_GATES       = (("MPL1", "MPL"), ("MPL2", "MPL"))
GATE_LINE_DRAINS = ("MNC1", "MPC1", "MSU")
LOAD_DRAINS      = ("MNC2", "MPC2")
DRAIN_FREQUENCY  = 1.0
UNITY_DECADES    = 30
UNITY_STEPS      = 100

# Area factor of cmim in each capacitor section. The sidewall term of
# cmim_core stays at 40 aF per um in every section.
MIM_SECTIONS     = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
MIM_EDGE         = 40e-12

LOOP_OUTPUTS     = ("loop_gain_db", "loop_unity_hz", "phase_margin_deg")
LOOP_FIGURES     = ("pair_gm_s", "mirror_gm_s", "load_gm_s", "r1_ohms", "m1_ohms", "m2_ohms",
                    "output_ohms", "gate_line_f", "load_node_f")


def compensation_at(compensation, section):
    """CC in farads at a capacitor section of the kit."""
    if section not in MIM_SECTIONS:
        raise SizingError(f"CC: capacitor section {section!r} is not one of {' '.join(MIM_SECTIONS)}")
    width, length = compensation["w"], compensation["l"]
    unit = MIM_DENSITY * MIM_SECTIONS[section] * width * length + MIM_EDGE * 2 * (width + length)
    return compensation["units"] * unit


def gate_capacitance(table, corner, item, figures):
    try:
        point = table.at(corner.section, corner.temperature, item["l"], figures["vgs"], figures["vds"],
                         figures.get("vsb", 0.0))
    except TableError as error:
        raise failed_lookup(error) from None
    return point["cgg"] * item["w"] * 1e6


def gate_line_capacitance(table, corner, biased, mirror, compensation, drains):
    """CC, the PMOS gates and the drains on the gate line, in farads."""
    gates = sum(gate_capacitance(table, corner, mirror, biased["devices"][key]) for _, key in GATE_LINE_GATES)
    drain = sum(drains[name] for name in GATE_LINE_DRAINS)
    cc = compensation_at(compensation, corner.cap)
    return {"cc_f": cc, "gates_f": gates, "drains_f": drain, "total_f": cc + gates + drain}


def load_node_capacitance(table, corner, biased, mirror, drains):
    """Gates of the load mirror and the drains on its diode side, in farads."""
    gates = sum(gate_capacitance(table, corner, mirror, biased["devices"][key]) for _, key in LOAD_GATES)
    drain = sum(drains[name] for name in LOAD_DRAINS)
    return {"gates_f": gates, "drains_f": drain, "total_f": gates + drain}


def drain_deck(corner, drains):
    """Each device alone at its bias, with its drain driven at ac."""
    lines = [f"* seawall drain capacitance of the loop devices at {corner.name}",
             f".lib cornerMOShv.lib {corner.section}", f".temp {corner.temperature:g}", ""]
    reads = []
    for name, (model, item, figures) in drains.items():
        # the pmos sits with its bulk at ground and every voltage negated
        sign = -1 if model == PMOS else 1
        net = name.lower()
        vsb = figures.get("vsb", 0.0)
        lines += [f"VD_{net} D_{net} 0 dc {sign * (vsb + figures['vds']):.6f} ac 1",
                  f"VG_{net} G_{net} 0 {sign * (vsb + figures['vgs']):.6f}",
                  f"VS_{net} S_{net} 0 {sign * vsb:.6f}",
                  f"VB_{net} B_{net} 0 0",
                  f"X{name} D_{net} G_{net} S_{net} B_{net} {model} "
                  f"w={item['w'] * 1e6:.4f}u l={item['l'] * 1e6:.4f}u ng={item['fingers']}"]
        reads += [f"let {net}_drain_f = -imag(i(VD_{net})) / (2 * pi * {DRAIN_FREQUENCY:g})", f"print {net}_drain_f"]
    return "\n".join([*lines, "", ".control", "set num_threads=1",
                      f"ac lin 1 {DRAIN_FREQUENCY:g} {DRAIN_FREQUENCY:g}", *reads, ".endc", ".end", ""])


def drain_capacitances(corner, drains, run_dir):
    """Capacitance of each drain to its other terminals, in farads."""
    names = {name: f"{name.lower()}_drain_f" for name in drains}
    try:
        values = run_ngspice(drain_deck(corner, drains), Path(run_dir) / f"drain_{corner.name}", names.values())
    except KitError as error:
        raise quoted(error) from None
    for name, key in names.items():
        if values[key] <= 0:
            raise SizingError(f"{name}: drain capacitance of {values[key]:.3g} F at {corner.name} is not above zero")
    return {name: values[key] for name, key in names.items()}


def loop_drains(block, biased):
    devices = biased["devices"]
    # the start-up switch is off once the core carries its current
    switch = {"vgs": 0.0, "vds": biased["nodes"]["GATE"], "vsb": 0.0}
    return {"MNC1": (NMOS, block.sink, devices["MNC1"]), "MPC1": (PMOS, block.mirror, devices["MPC1"]),
            "MSU":  (NMOS, block.switch, switch),
            "MNC2": (NMOS, block.sink, devices["MNC2"]), "MPC2": (PMOS, block.mirror, devices["MPC2"])}


def diode_resistances(core, corner):
    """1/gm of M1 and of the eight units of M2 together, each with its gds, in ohms."""
    current = core.solutions[corner.name]["branch_current_a"]
    diodes = core.diodes
    try:
        small = core.table.diode(corner.section, corner.temperature, diodes.unit_length,
                                 current / diodes.unit_width)
        large = core.table.diode(corner.section, corner.temperature, diodes.large_length,
                                 current / (diodes.ratio * diodes.unit_width))
    except TableError as error:
        raise failed_lookup(error) from None
    return (1 / ((small["gm"] + small["gds"]) * diodes.unit_width),
            1 / ((large["gm"] + large["gds"]) * diodes.ratio * diodes.unit_width))


def two_pole_loop(figures, corner):
    """DC gain, unity-gain frequency and phase margin of the loop from its two poles and zero.

    Both inputs of the amplifier see the mirror current, VB through R1 and M2
    and VA through M1, so the loop takes the difference. Only the VB path
    passes the load mirror, whose pole therefore turns the difference into a
    right-half-plane zero above it.
    """
    values = {name: finite(figures.get(name), "loop", corner, name) for name in LOOP_FIGURES}
    low = [name for name, value in values.items() if value <= 0]
    if low:
        raise SizingError(f"loop: {' '.join(low)} at {corner} not above zero")

    net = values["r1_ohms"] + values["m2_ohms"] - values["m1_ohms"]
    if net <= 0:
        raise SizingError(f"loop: net loop resistance R1 + 1/gm2 - 1/gm1 is {net:.4g} ohm at {corner}, "
                          f"so the loop is positive")
    gain = values["pair_gm_s"] * values["mirror_gm_s"] * net * values["output_ohms"]
    if gain <= 1:
        raise SizingError(f"loop: DC loop gain of {gain:.3g} at {corner} is not above one")
    dominant = 1 / (2 * math.pi * values["output_ohms"] * values["gate_line_f"])
    load = values["load_gm_s"] / (2 * math.pi * values["load_node_f"])
    zero = load * net / values["m1_ohms"]

    def magnitude(frequency):
        return gain * abs(1 - 1j * frequency / zero) / abs((1 + 1j * frequency / dominant)
                                                           * (1 + 1j * frequency / load))

    # unity bracketed by decades from the dominant pole, then bisected on a log scale
    below, above = dominant * 1e-6, dominant
    for _ in range(UNITY_DECADES):
        if magnitude(above) < 1:
            break
        below, above = above, 10 * above
    else:
        raise SizingError(f"loop: no unity-gain frequency within {UNITY_DECADES} decades above "
                          f"{dominant:.3g} Hz at {corner}")
    for _ in range(UNITY_STEPS):
        middle = math.sqrt(below * above)
        below, above = (middle, above) if magnitude(middle) >= 1 else (below, middle)
    unity = math.sqrt(below * above)

    lag = math.atan(unity / dominant) + math.atan(unity / load) + math.atan(unity / zero)
    return {"loop_gain_db": 20 * math.log10(gain), "loop_unity_hz": unity,
            "phase_margin_deg": 180 - math.degrees(lag), "net_loop_ohms": net,
            "dominant_pole_hz": dominant, "load_pole_hz": load, "zero_hz": zero}


def predict_loops(core, block):
    """The two-pole loop at every corner, with the drains run alone at each corner's bias."""
    loops = {}
    with tempfile.TemporaryDirectory(prefix="seawall_drain_") as scratch:
        for corner in block.corners:
            entry = block.at_corner[corner.name]
            biased, devices = entry["biased"], entry["biased"]["devices"]
            drains = drain_capacitances(corner, loop_drains(block, biased), block.run_dir or scratch)
            gate_line = gate_line_capacitance(block.pmos, corner, biased, block.mirror, block.compensation, drains)
            load_node = load_node_capacitance(block.pmos, corner, biased, block.mirror, drains)
            m1, m2 = diode_resistances(core, corner)
            figures = {"pair_gm_s":   devices["MI"]["gm"],
                       "mirror_gm_s": devices["MP"]["gm"],
                       "load_gm_s":   devices["MPL"]["gm"],
                       "r1_ohms":     core.solutions[corner.name]["r1_ohms"],
                       "m1_ohms":     m1,
                       "m2_ohms":     m2,
                       "output_ohms": entry["output_ohms"],
                       "gate_line_f": gate_line["total_f"],
                       "load_node_f": load_node["total_f"]}
            loops[corner.name] = {**two_pole_loop(figures, corner.name), "figures": figures,
                                  "gate_line": gate_line, "load_node": load_node, "drains_f": drains}
    return loops


# ---------------------------------------------------------------------------
# sizing.json
# ---------------------------------------------------------------------------

def size_block(spec, tables, corners, sheets, run_dir=None):
    """Every device of the bandgap, with its predictions."""
    core = CoreSizing(spec, tables[NMOS], corners, sheets["unit"], sheets["divider"]).run()
    block = BlockSizing(spec, tables, corners, core, sheets["pull_up"], run_dir).run()
    loops = predict_loops(core, block)
    typical = core.solutions[TYPICAL]
    nominal = core.nominal
    unit_ohms = core.unit.at("typ", nominal)
    divider_ohms = core.divider.at("typ", nominal)
    ut = thermal_voltage(nominal)

    def unit(item):
        return {"model": item["model"], "w": item["w"], "l": item["l"], "fingers": item["fingers"]}

    corners_out = {}
    for corner in corners:
        solved = core.solutions[corner.name]
        biased = block.at_corner[corner.name]
        low, gate, high = biased["output_range_v"]
        idd = 10 * solved["branch_current_a"] + (corner.vdd / (block.pull_up_segments *
                                                              block.pull_up.at(corner.res, corner.temperature)))
        corners_out[corner.name] = {
            "process":           corner.process,
            "temperature_c":     corner.temperature,
            "vdd_v":             corner.vdd,
            "res":               corner.res,
            "cap":               corner.cap,
            "vref_27c_v":        core.vref_at[corner.name],
            "vbg_v":             solved["vbg_v"],
            "vref_v":            core.ratio * solved["vbg_v"],
            "branch_current_a":  solved["branch_current_a"],
            "ctat_current_a":    solved["ctat_current_a"],
            "gm_id_per_v":       solved["gm_id_per_v"],
            "gate_v":            gate,
            "output_range_v":    [low, high],
            "gain_db":           biased["gain_db"],
            "release_fraction":  block.release[corner.name],
            "idd_a":             idd,
            "nodes_v":           biased["biased"]["nodes"],
            "loop_gain_db":      loops[corner.name]["loop_gain_db"],
            "loop_unity_hz":     loops[corner.name]["loop_unity_hz"],
            "phase_margin_deg":  loops[corner.name]["phase_margin_deg"],
            "loop":              {name: value for name, value in loops[corner.name].items()
                                  if name not in LOOP_OUTPUTS},
        }

    return {
        "core": {
            "corner":             TYPICAL,
            "temperature_c":      nominal,
            "va_v":               typical["va_v"],
            "vpair_v":            typical["vpair_v"],
            "vctat_v":            typical["vctat_v"],
            "delta_vgs_v":        core.delta_vgs,
            "slope_factor":       core.delta_vgs / (ut * math.log(spec.diode_ratio)),
            "thermal_voltage_v":  ut,
            "r1_ohms_equation":   core.r1_equation,
            "r2_units_equation":  core.r2_units_equation,
            "ctat_candidates":    core.ctat_candidates,
            "vbg_over_temperature_v": {f"{key:g}": value for key, value in core.vbg_over_temperature.items()},
            "vbg_slope_v_per_k":  core.residual_slope,
        },
        "devices": {
            "diode_unit":  {"model": NMOS, "w": core.unit_fingers * FINGER_WIDTH, "l": spec.diode_length.si,
                            "fingers": core.unit_fingers},
            "large_unit":  {"model": NMOS, "w": core.unit_fingers * FINGER_WIDTH, "l": spec.large_length.si,
                            "fingers": core.unit_fingers},
            "ctat_unit":   {"model": NMOS, "w": core.ctat_fingers * FINGER_WIDTH, "l": core.diodes.ctat_length,
                            "fingers": core.ctat_fingers},
            "M1":          {"units": 1},
            "M2":          {"units": spec.diode_ratio},
            "M3":          {"units": 1},
            "mirror_unit": unit(block.mirror),
            "sink_unit":   unit(block.sink),
            "pair":        unit(block.pair),
            "cascode_p":   unit(block.cascode_p),
            "stack":       unit(block.stack),
            "sense":       unit(block.sense),
            "switch":      unit(block.switch),
        },
        "resistors": {
            "unit":         {"model": "rppd", "w": spec.resistor_width.si, "l": core.unit.length, "ohms": unit_ohms},
            "R1":           {"segments": spec.r1_segments, "ohms": spec.r1_segments * unit_ohms,
                             "ohms_equation": core.r1_equation},
            "R2":           {"segments": core.r2_segments, "ohms": core.r2_segments * unit_ohms,
                             "ohms_equation": core.r2_units_equation * unit_ohms},
            "divider_unit": {"model": spec.divider_model, "w": spec.divider_width.si, "l": core.divider.length,
                             "ohms": divider_ohms},
            "R3":           {"segments": core.r3_segments, "ohms": core.r3_segments * divider_ohms},
            "R4":           {"segments": core.r4_segments, "ohms": core.r4_segments * divider_ohms},
            "pull_up_unit": {"model": "rhigh", "w": PULL_UP_WIDTH, "l": PULL_UP_LENGTH,
                             "ohms": block.pull_up.at("typ", nominal)},
            "RSU":          {"segments": block.pull_up_segments,
                             "ohms": block.pull_up_segments * block.pull_up.at("typ", nominal)},
        },
        "capacitors": {"CC": block.compensation},
        "predicted": {
            "branch_current_a":  typical["branch_current_a"],
            "ctat_current_a":    typical["ctat_current_a"],
            "divider_current_a": typical["divider_current_a"],
            "r2_over_r1":        core.r2_segments / spec.r1_segments,
            "vbg_v":             typical["vbg_v"],
            "divider_ratio":     core.ratio,
            "vref_v":            core.ratio * typical["vbg_v"],
            "vref_span_v":       max(core.vref_at.values()) - min(core.vref_at.values()),
            "vref_centre_v":     (max(core.vref_at.values()) + min(core.vref_at.values())) / 2,
            "loop_unity_hz":     (block.at_corner[TYPICAL]["biased"]["devices"]["MI"]["gm"]
                                  * block.at_corner[TYPICAL]["biased"]["devices"]["MP"]["gm"]
                                  * spec.r1_segments * unit_ohms / (2 * math.pi * block.compensation["farads"])),
            "cascode_ratio":     block.cascode_ratio,
            "sense_fingers":     block.sense_fingers,
        },
        "corners": corners_out,
        "crossings": {condition.name: {"process": condition.process, "res": condition.res,
                                       "temperature_c": condition.temperature, "vref_v": value}
                      for condition, value in zip(CROSSINGS, core.vref_crossings.values())},
        "sensitivities": spread_entry(core),
        "mismatch":      mismatch_entry(core, block),
        "symbolic": {name: symbolic_entry(core.symbolic_parameters(condition))
                     for name, condition in ((corner.name, corner) for corner in corners)
                     if name in SYMBOLIC_CORNERS},
        "operating_point": {
            "corner":        TYPICAL,
            "temperature_c": nominal,
            "vdd_v":         core.typical.vdd,
            "gate_v":        block.at_corner[TYPICAL]["biased"]["nodes"]["GATE"],
            "devices":       predictions(core, block),
        },
    }


# ---------------------------------------------------------------------------
# Sensitivities of VREF and the make-up of its spread
# ---------------------------------------------------------------------------

def spread_entry(core):
    """dVREF per quantity at tt, and the share of each in the spread of VREF at 27 C."""
    row = core.nominal
    at_row = {corner.name: core.symbolic_parameters(core.at_temperature(corner, row)) for corner in core.corners}
    try:
        per_quantity = sensitivities(at_row[TYPICAL])
        vref = {name: evaluate(parameters)["vref_v"] for name, parameters in at_row.items()}
    except SymbolicError as error:
        raise quoted(error) from None
    high, low = max(vref, key=vref.get), min(vref, key=vref.get)
    top, bottom = at_row[high], at_row[low]

    # Each group of the low corner is set to that of the high corner alone. The
    # threshold of M3 is its VGS at the low corner's current, so that the
    # current's own share stays with the resistors.
    threshold = top["v3"] + top["g3"] * (bottom["i3"] - top["i3"])
    sheet = top["r1"] / bottom["r1"]
    moved = {
        "threshold_m3":  {"v3": threshold},
        "sheet_branch":  {"r1": bottom["r1"] * sheet, "r2": bottom["r2"] * sheet},
        "sheet_divider": {"divider": top["divider"]},
        "slope_factor":  {"n0": top["n0"]},
    }
    try:
        contributions = {name: evaluate({**bottom, **changes})["vref_v"] - vref[low]
                         for name, changes in moved.items()}
    except SymbolicError as error:
        raise quoted(error) from None
    return {"corner": TYPICAL, "temperature_c": row, "per_quantity": per_quantity,
            "spread": {"high": high, "low": low, "model_v": vref[high] - vref[low],
                       "predicted_v": core.vref_at[high] - core.vref_at[low],
                       "contributions_v": contributions,
                       "steps": {"threshold_m3_v": threshold - bottom["v3"], "sheet_ratio": sheet,
                                 "divider_ratio": top["divider"] / bottom["divider"],
                                 "slope_factor": top["n0"] - bottom["n0"]}}}


def symbolic_entry(parameters):
    try:
        model = evaluate(parameters)
    except SymbolicError as error:
        raise quoted(error) from None
    return {"parameters": parameters, **model}


def calibrate_sheets(spec, run_dir):
    try:
        return {"unit":    calibrate("rppd", spec.resistor_width.si, run_dir),
                "divider": calibrate(spec.divider_model, spec.divider_width.si, run_dir),
                "pull_up": calibrate("rhigh", PULL_UP_WIDTH, run_dir)}
    except CalibrationError as error:
        raise quoted(error) from None


def write_sizing(spec, corners, out_dir, tables):
    out_dir = Path(out_dir)
    check_inputs(tables, corners)

    sheets = calibrate_sheets(spec, out_dir / "runs")
    result = {"block": spec.name, "kit": spec.kit, "topology": spec.topology,
              "generator": "seawall.sizing from the gm/ID tables at the locked corners"}
    result.update(size_block(spec, tables, corners, sheets, out_dir / "runs"))
    return save_sizing(result, out_dir)


# ---------------------------------------------------------------------------
# Mismatch budget of VREF
# ---------------------------------------------------------------------------

MOS_MISMATCH_NAMES = ("delvto", "factuo", "dw", "dl")
RESISTOR_MISMATCH  = ("smm_rsh", "smm_w", "smm_l")
RESISTOR_MODELS    = ("rppd", "rhigh")
SENSITIVITY_SOURCE = "small-signal equations of the closed loop at tt, from the sizing's own figures"

# Each line is a group of sides, and a side is a set of like instances that
# the kit draws apart but that carry one sensitivity between them.
MISMATCH_GROUPS = (
    ("sinks",    "amplifier sinks MN1 and MN2", (("MN1", NMOS), ("MN2", NMOS))),
    ("pair",     "M1 against M2",               (("M1", NMOS), ("M2", NMOS))),
    ("input",    "input pair MI1 and MI2",      (("MI1", PMOS), ("MI2", PMOS))),
    ("loads",    "amplifier loads MPL1, MPL2",  (("MPL1", PMOS), ("MPL2", PMOS))),
    ("mirrors",  "mirrors MP1 to MP3",          (("MP1", PMOS), ("MP2", PMOS), ("MP3", PMOS))),
    ("ctat",     "M3",                          (("M3", NMOS),)),
    ("branch",   "R1 against R2",               (("R1", "resistor"), ("R2", "resistor"))),
    ("divider",  "R3 against R4",               (("R3", "resistor"), ("R4", "resistor"))),
    ("startup",  "start-up MSU and MSD",        (("MSU", NMOS), ("MSD", NMOS))),
)


def mismatch_coefficients(mos_path=None, resistor_path=None):
    """The kit's mismatch coefficients that the budget reads, each with its file and parameter."""
    try:
        return {"mos": mos_coefficients(mos_path, MOS_MISMATCH_NAMES),
                **{model: resistor_coefficients(model, RESISTOR_MISMATCH, resistor_path)
                   for model in RESISTOR_MODELS}}
    except KitError as error:
        raise quoted(error) from None


def side_sensitivities(figures):
    """dVREF per unit of relative current of each MOS side, and of relative resistance of each resistor.

    The amplifier holds VA + u = VB, where u is its input offset, and an
    offset reaches VREF through the net loop resistance R1 + 1/g2 - 1/g1 and
    the impedance at VBG, R2 + 1/g3 in parallel with the divider.
    """
    current, ctat, vbg, ratio = (figures[name] for name in ("branch_current_a", "ctat_current_a", "vbg_v", "ratio"))
    r1, r2, r3, r4 = (figures[name] for name in ("r1_ohms", "r2_ohms", "r3_ohms", "r4_ohms"))
    m1, m2, m3 = (figures[name] for name in ("m1_ohms", "m2_ohms", "m3_ohms"))
    divider = r3 + r4
    ctat_branch = r2 + m3
    at_vbg = ctat_branch * divider / (ctat_branch + divider)
    to_ctat = divider / (ctat_branch + divider)
    net = r1 + m2 - m1
    if net <= 0:
        raise SizingError(f"mismatch: net loop resistance R1 + 1/g2 - 1/g1 is {net:.4g} ohm, not above zero")
    offset = ratio * at_vbg / net
    referred = offset / figures["pair_gm_s"]
    sink, load, pair = figures["sink_current_a"], figures["load_current_a"], figures["pair_current_a"]
    return {
        "MI1":  -referred * pair,          "MI2":  referred * pair,
        "MN1":  referred * sink,           "MN2":  -referred * sink,
        "MPL1": -referred * load,          "MPL2": referred * load,
        "M1":   -offset * current * m1,    "M2":   offset * current * m2,
        "MP1":  offset * current * m1,     "MP2":  -offset * current * (r1 + m2),
        "MP3":  ratio * at_vbg * current,
        "M3":   -ratio * to_ctat * ctat * m3,
        "R1":   -offset * current * r1,
        "R2":   ratio * to_ctat * ctat * r2,
        "R3":   vbg * (-ratio * (1 - ratio) + ratio * at_vbg * r3 / divider ** 2),
        "R4":   vbg * (ratio * (1 - ratio) + ratio * at_vbg * r4 / divider ** 2),
        "MSU":  0.0,                       "MSD":  0.0,
    }, {"offset_v_per_v": offset, "net_loop_ohms": net, "vbg_ohms": at_vbg}


def mos_terms(side, model, size, sensitivity, gm_id, coefficients):
    """Threshold, mobility, width and length terms of one MOS side."""
    kind = "nmos" if model == NMOS else "pmos"
    units = len(size["instances"])
    area_um2 = size["w"] * size["l"] * 1e12
    # a gate shift of v moves the drain current by gm v, up in an nmos and down in a pmos
    gate = sensitivity * gm_id * (1 if model == NMOS else -1)
    spreads = {"delvto": ("threshold", 1 / math.sqrt(area_um2), gate),
               "factuo": ("current", 1 / math.sqrt(area_um2), sensitivity),
               "dw":     ("current", 1 / size["w"], sensitivity),
               "dl":     ("current", 1 / size["l"], sensitivity)}
    terms = []
    for name, (quantity, scale, slope) in spreads.items():
        entry = coefficients["mos"][f"{kind}_{name}"]
        sigma = entry["value"] * scale / math.sqrt(units)
        terms.append({"side": side, "devices": size["instances"], "quantity": quantity, "file": entry["file"],
                      "parameter": entry["parameter"], "coefficient": entry["value"], "sigma": sigma,
                      "sensitivity_v": slope, "value_v": abs(sigma * slope)})
    return terms


def resistor_terms(side, size, sensitivity, coefficients):
    """Sheet, width and length terms of one resistor side, each as a relative change of its resistance."""
    model = size.get("model")
    if model not in coefficients:
        raise SizingError(f"mismatch: {side} is drawn in {model!r}, for which the kit gives no coefficients")
    units = len(size["instances"])
    width_um, length_um = size["w"] * 1e6, size["l"] * 1e6
    spreads = {"smm_rsh": 0.01 / math.sqrt(width_um * length_um),
               "smm_w":   1 / (math.sqrt(length_um) * width_um),
               "smm_l":   1 / (math.sqrt(width_um) * length_um)}
    terms = []
    for name, scale in spreads.items():
        entry = coefficients[model][name]
        sigma = entry["value"] * scale / math.sqrt(units)
        terms.append({"side": side, "devices": size["instances"], "quantity": "resistance", "file": entry["file"],
                      "parameter": entry["parameter"], "coefficient": entry["value"], "sigma": sigma,
                      "sensitivity_v": sensitivity, "value_v": abs(sigma * sensitivity)})
    return terms


def mismatch_budget(figures, sizes, coefficients):
    """Sigma of VREF by device group, each line the root sum of squares of its terms."""
    slopes, loop = side_sensitivities(figures)
    lines = {}
    for name, title, sides in MISMATCH_GROUPS:
        terms = []
        for side, model in sides:
            if side not in sizes:
                raise SizingError(f"mismatch: {title} has no size for {side}")
            if model == "resistor":
                terms += resistor_terms(side, sizes[side], slopes[side], coefficients)
            else:
                terms += mos_terms(side, model, sizes[side], slopes[side], figures["gm_id"][side], coefficients)
        value = math.sqrt(sum(term["value_v"] ** 2 for term in terms))
        lines[name] = {"title": title, "terms": terms, "value_v": value}
    total = math.sqrt(sum(line["value_v"] ** 2 for line in lines.values()))
    for line in lines.values():
        line["share"] = line["value_v"] ** 2 / total ** 2
    largest = max(lines, key=lambda name: lines[name]["value_v"])
    return {"corner": TYPICAL, "sensitivities_from": SENSITIVITY_SOURCE, "loop": loop, "figures": figures,
            "sizes": sizes, "lines": lines, "sum_v": total, "largest": largest}


def mismatch_sizes(core, block):
    """Instances of each side and the size of one of them, widths and lengths in metres."""
    spec, diodes = core.spec, core.diodes

    def side(prefix, count, item):
        names = [prefix] if count is None else [f"{prefix}_{index}" for index in range(1, count + 1)]
        return {"instances": names, "w": item["w"], "l": item["l"], **({"model": item["model"]} if "model" in item else {})}

    unit = {"w": diodes.unit_width * 1e-6, "l": diodes.unit_length}
    large = {"w": diodes.unit_width * 1e-6, "l": diodes.large_length}
    ctat = {"w": diodes.ctat_width * 1e-6, "l": diodes.ctat_length}
    resistor = {"w": spec.resistor_width.si, "l": core.unit.length, "model": "rppd"}
    divider = {"w": spec.divider_width.si, "l": core.divider.length, "model": spec.divider_model}
    return {
        "MN1": side("MN1", 2, block.sink),   "MN2": side("MN2", 2, block.sink),
        "M1":  side("M1", None, unit),       "M2":  side("M2", diodes.ratio, large),
        "MI1": side("MI1", None, block.pair), "MI2": side("MI2", None, block.pair),
        "MPL1": side("MPL1", None, block.mirror), "MPL2": side("MPL2", None, block.mirror),
        "MP1": side("MP1", None, block.mirror), "MP2": side("MP2", None, block.mirror),
        "MP3": side("MP3", None, block.mirror),
        "M3":  side("M3", 1, ctat),
        "R1":  side("R1", spec.r1_segments, resistor), "R2": side("R2", core.r2_segments, resistor),
        "R3":  side("R3", core.r3_segments, divider), "R4": side("R4", core.r4_segments, divider),
        "MSU": side("MSU", None, block.switch), "MSD": side("MSD", None, block.sense),
    }


def mismatch_figures(core, block):
    """Currents, resistances and gm/ID at tt that the sensitivities take."""
    corner = core.typical
    solved = core.solutions[TYPICAL]
    devices = block.at_corner[TYPICAL]["biased"]["devices"]
    diodes = core.diodes
    current, ctat = solved["branch_current_a"], solved["ctat_current_a"]

    def diode(length, width_um, through):
        try:
            point = core.table.diode(corner.section, corner.temperature, length, through / width_um)
        except TableError as error:
            raise lookup_failure("mismatch", length, error) from None
        return 1 / ((point["gm"] + point["gds"]) * width_um), point["gm"] * width_um / through

    m1_ohms, m1_gm_id = diode(diodes.unit_length, diodes.unit_width, current)
    m2_ohms, m2_gm_id = diode(diodes.large_length, diodes.ratio * diodes.unit_width, current)
    m3_ohms, m3_gm_id = diode(diodes.ctat_length, diodes.ctat_width, ctat)
    r1, r2, _ = core.resistances(corner, core.r2_segments, core.divider_segments)
    per_divider = core.divider.at(corner.res, corner.temperature)

    def gm_id(name):
        return devices[name]["gm"] / devices[name]["id"]

    # the sinks are two units a side
    return {
        "branch_current_a": current, "ctat_current_a": ctat, "vbg_v": solved["vbg_v"], "ratio": core.ratio,
        "r1_ohms": r1, "r2_ohms": r2, "r3_ohms": core.r3_segments * per_divider,
        "r4_ohms": core.r4_segments * per_divider,
        "m1_ohms": m1_ohms, "m2_ohms": m2_ohms, "m3_ohms": m3_ohms,
        "pair_gm_s": devices["MI"]["gm"], "pair_current_a": devices["MI"]["id"],
        "sink_current_a": 2 * devices["MN"]["id"], "load_current_a": devices["MPL"]["id"],
        "gm_id": {"MN1": gm_id("MN"), "MN2": gm_id("MN"), "M1": m1_gm_id, "M2": m2_gm_id,
                  "MI1": gm_id("MI"), "MI2": gm_id("MI"), "MPL1": gm_id("MPL"), "MPL2": gm_id("MPL"),
                  "MP1": gm_id("MP"), "MP2": gm_id("MP"), "MP3": gm_id("MP"), "M3": m3_gm_id,
                  "MSU": 0.0, "MSD": 0.0},
    }


def mismatch_entry(core, block, coefficients=None):
    coefficients = coefficients or mismatch_coefficients()
    return mismatch_budget(mismatch_figures(core, block), mismatch_sizes(core, block), coefficients)
