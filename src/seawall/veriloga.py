# ---------------------------------------------------------------------------
# veriloga.py   Verilog-A model of the bandgap fitted to ngspice
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seawall.checks import CheckError, cell_body, read_results
from seawall.kit import KitError, run_ngspice

CELL                   = "bandgap"
MODEL_TYPE             = "bandgap_va"
DATA                   = "data.txt"
RESULTS                = "results.txt"
LIBRARIES              = (".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ")
GATE_BELOW_VDD         = 0.8

# The dc and ac decks tighten reltol to 1e-5, as the temperature bench does,
# so that the stopping error of Newton stays out of the fitted VREF. The tran
# decks keep the default of benches/bandgap/tran.sp.
OPERATING_POINT_RELTOL = 1e-5

# fit runs
FIT_SUPPLY             = 3.3
FIT_TEMPERATURE        = 25.0
TEMPERATURES           = (-45.0, 125.0, 10.0)
SUPPLIES               = (2.7, 3.6, 0.1)
LEVEL_SUPPLIES         = (0.0, 3.6, 0.01)
AC_FREQUENCIES         = (1.0, 10e3, 20)
START_SUPPLIES         = (2.7, 3.3, 3.6)

# The transistor-level start-up at 25 C and 3.6 V stops on a timestep too
# small, so the tran runs keep the 27 C of the benches.
START_TEMPERATURE      = 27.0

# start-up bench, as benches/bandgap/tran.sp
RAMP_S                 = 1e-6
TRAN                   = "tran 10n 100u 0 50n"
SETTLE_BAND            = 0.01
RISE_BAND              = 0.10
LEVEL_BAND             = 0.01

# polynomial orders in temperature and supply
VREF_ORDERS            = (5, 4)
IDD_ORDERS             = (4, 2)

# largest miss of the fit against its own runs
VREF_BOUND_V           = 10e-6
IDD_BOUND              = 0.005
PSRR_BOUND_DB          = 2.0
SETTLE_BOUND           = 0.05

# decimals of the written coefficients, in mV, uA, V and us
VREF_DECIMALS          = 5
IDD_DECIMALS           = 5
LEVEL_DECIMALS         = 3
START_DECIMALS         = 3
POLE_DIGITS            = 4

# the elapsed-time node rests this many time constants past the delay, where ready is 1 within 1e-13
FULL_TIME_CONSTANTS    = 30.0


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Devices under test
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    """The transistor-level netlist of the cell."""

    netlist: Path

    def lines(self, supply, nodeset=True):
        lines = [f".include {Path(self.netlist).resolve()}", f"XDUT vdd 0 vref {CELL}"]
        if nodeset:
            # the working operating point, away from the state without current
            lines.append(f".nodeset v(xdut.GATE)={supply - GATE_BELOW_VDD:g}")
        return lines

    def control(self):
        return []


@dataclass(frozen=True)
class Model:
    """The compiled Verilog-A model, wrapped in a subcircuit of the cell's name."""

    osdi: Path

    def lines(self, supply, nodeset=True):
        return [f".subckt {CELL} VDD VSS VREF", f"NVA VDD VSS VREF {MODEL_TYPE}", f".ends {CELL}",
                f".model {MODEL_TYPE} {CELL}", f"XDUT vdd 0 vref {CELL}"]

    def control(self):
        return [f"pre_osdi {Path(self.osdi).resolve()}"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def sweep_text(sweep):
    start, stop, step = sweep
    return f"{start:g} {stop:g} {step:g}"


def count(sweep):
    start, stop, step = sweep
    return int(round((stop - start) / step)) + 1


def grid(sweep):
    start, _, step = sweep
    return np.array([start + index * step for index in range(count(sweep))])


def deck(title, dut, supply, analysis, source=None, nodeset=True, tight=True):
    source = source or f"VDD vdd 0 dc {supply:g}"
    options = [f"option reltol={OPERATING_POINT_RELTOL:g}"] if tight else []
    return "\n".join([f"* seawall {title}", *LIBRARIES, "", source, *dut.lines(supply, nodeset), "",
                      ".control", *dut.control(), "set num_threads=1", *options, "set wr_singlescale",
                      "set wr_vecnames", *analysis, ".endc", ".end", ""])


def dc_deck(dut, supply, temperature, sweep, name="VDD", nodeset=True):
    """VREF and the supply current over a dc sweep of temperature or supply."""
    variable = "temp" if name == "temp" else "VDD"
    analysis = [f"option temp={temperature:g}", f"dc {variable} {sweep_text(sweep)}", "let supply = -i(vdd)",
                f"wrdata {DATA} v(vref) supply"]
    return deck(f"dc sweep of {variable}", dut, supply, analysis, nodeset=nodeset)


def ac_deck(dut, supply, temperature, frequencies):
    start, stop, points = frequencies
    sweep = f"dec {points} {start:g} {stop:g}" if start != stop else f"lin 1 {start:g} {stop:g}"
    analysis = [f"option temp={temperature:g}", f"ac {sweep}", "let gain_real = real(v(vref))",
                "let gain_imag = imag(v(vref))", f"wrdata {DATA} gain_real gain_imag"]
    return deck("supply rejection", dut, supply, analysis, source=f"VDD vdd 0 dc {supply:g} ac 1")


def settled(name, band):
    """The tran.sp rule, the sample after the last one outside the band or the stop time."""
    return [f"let outside = abs(v(vref) - $working) gt ({band:g} * $working)",
            "let last = vecmax(outside * index)",
            "if last < final", "  let next = last + 1", f"  let {name} = time[$&next] * 1e6",
            "else", f"  let {name} = time[$&final] * 1e6", "end",
            f"echo \"{name} = $&{name}\" >> {RESULTS}"]


def tran_deck(dut, supply, temperature):
    source = f"VDD vdd 0 dc {supply:g} pwl(0 0 {RAMP_S:g} {supply:g})"
    analysis = [f"option temp={temperature:g}", f"shell rm -f {RESULTS}", "op", "let working = v(vref)",
                "set working = $&working", TRAN, "let index = vector(length(time))", "let final = length(time) - 1",
                *settled("settle_us", SETTLE_BAND), *settled("rise_us", RISE_BAND)]
    return deck("start-up", dut, supply, analysis, source=source, tight=False)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read_data(path, names):
    """The columns of a wrdata file, the scale first, each named as asked."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: ngspice wrote no data")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][1:] != list(names):
        heading = " ".join(lines[0]) if lines else "nothing"
        raise ModelError(f"{path}: the columns are {heading!r}, not a scale and {' '.join(names)}")
    if len(lines) < 2:
        raise ModelError(f"{path}: no rows of data")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a row of data is not a list of numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) + 1:
        raise ModelError(f"{path}: a row of data does not hold {len(names) + 1} numbers")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: the data hold a value that is not finite")
    return rows


def run(text, run_dir):
    """One deck in a clean folder of its own."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    try:
        run_ngspice(text, run_dir, ())
    except KitError as error:
        raise ModelError(str(error)) from None
    return run_dir


def run_sweep(text, run_dir, expected):
    rows = read_data(run(text, run_dir) / DATA, ("v(vref)", "supply"))
    step = abs(expected[1] - expected[0]) if len(expected) > 1 else 1.0
    if len(rows) != len(expected) or not np.allclose(rows[:, 0], expected, rtol=0, atol=1e-6 * step):
        raise ModelError(f"{run_dir}: the sweep holds {len(rows)} points, not the {len(expected)} asked for")
    return {"scale": rows[:, 0], "vref_v": rows[:, 1], "idd_a": rows[:, 2]}


def run_ac(text, run_dir):
    rows = read_data(run(text, run_dir) / DATA, ("gain_real", "gain_imag"))
    return {"frequency_hz": rows[:, 0], "gain": rows[:, 1] + 1j * rows[:, 2]}


def run_tran(text, run_dir):
    run_dir = run(text, run_dir)
    try:
        values = read_results(run_dir / RESULTS, ("settle_us", "rise_us"))
    except CheckError as error:
        raise ModelError(str(error)) from None
    return {"settle_us": values["settle_us"], "rise_us": values["rise_us"]}


def run_all(jobs, workers):
    """Runs (name, function, arguments) jobs, each ngspice with one thread, and keeps their order."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(function, *arguments) for name, function, arguments in jobs}
        return {name: future.result() for name, future in futures.items()}


def supply_name(kind, supply):
    return f"{kind}_{supply:.2f}".replace(".", "v")


# ---------------------------------------------------------------------------
# Fit runs
# ---------------------------------------------------------------------------

TEMPERATURE_RUN = supply_name("temp", FIT_SUPPLY)
LINE_RUN        = f"line_{FIT_TEMPERATURE:g}c"
AC_RUN          = supply_name("ac", FIT_SUPPLY)
LEVEL_RUN       = f"level_{FIT_TEMPERATURE:g}c"
START_RUNS      = {supply: supply_name("tran", supply) for supply in START_SUPPLIES}

FIT_RUNS = {
    TEMPERATURE_RUN: f"dc temp {sweep_text(TEMPERATURES)} at {FIT_SUPPLY:g} V",
    LINE_RUN:        f"dc VDD {sweep_text(SUPPLIES)} at {FIT_TEMPERATURE:g} C",
    AC_RUN:          f"ac dec {AC_FREQUENCIES[2]} {AC_FREQUENCIES[0]:g} {AC_FREQUENCIES[1]:g} "
                     f"at {FIT_SUPPLY:g} V and {FIT_TEMPERATURE:g} C",
    LEVEL_RUN:       f"dc VDD {sweep_text(LEVEL_SUPPLIES)} at {FIT_TEMPERATURE:g} C",
    **{name: f"{TRAN}, VDD ramped from 0 V to {supply:g} V in {RAMP_S * 1e6:g} us at {START_TEMPERATURE:g} C"
       for supply, name in START_RUNS.items()},
}


def fit_runs(block, run_dir, workers=1):
    run_dir = Path(run_dir)
    jobs = [(TEMPERATURE_RUN, run_sweep, (dc_deck(block, FIT_SUPPLY, FIT_TEMPERATURE, TEMPERATURES, "temp"),
                                          run_dir / TEMPERATURE_RUN, grid(TEMPERATURES))),
            (LINE_RUN, run_sweep, (dc_deck(block, SUPPLIES[0], FIT_TEMPERATURE, SUPPLIES),
                                   run_dir / LINE_RUN, grid(SUPPLIES))),
            (AC_RUN, run_ac, (ac_deck(block, FIT_SUPPLY, FIT_TEMPERATURE, AC_FREQUENCIES), run_dir / AC_RUN)),
            (LEVEL_RUN, run_sweep, (dc_deck(block, LEVEL_SUPPLIES[1], FIT_TEMPERATURE, LEVEL_SUPPLIES,
                                            nodeset=False), run_dir / LEVEL_RUN, grid(LEVEL_SUPPLIES)))]
    jobs += [(name, run_tran, (tran_deck(block, supply, START_TEMPERATURE), run_dir / name))
             for supply, name in START_RUNS.items()]
    return run_all(jobs, workers)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def rounded(value, decimals):
    # adding zero turns a rounded -0.0 into 0.0, so the text never shows -0
    return round(float(value), decimals) + 0.0


def significant(value, digits):
    if value == 0 or not math.isfinite(value):
        return value
    return rounded(value, digits - 1 - int(math.floor(math.log10(abs(value)))))


def temperature_variable(celsius):
    return (np.asarray(celsius, dtype=float) - FIT_TEMPERATURE) / 100.0


def supply_variable(volts):
    return np.asarray(volts, dtype=float) - FIT_SUPPLY


def polynomial(terms, x, y):
    """A constant and power series in x and in y, as the model evaluates them."""
    value = np.full(np.broadcast(x, y).shape, terms["constant"], dtype=float)
    for power, coefficient in enumerate(terms["temperature"], start=1):
        value = value + coefficient * np.asarray(x) ** power
    for power, coefficient in enumerate(terms["supply"], start=1):
        value = value + coefficient * np.asarray(y) ** power
    return value


def fit_surface(points, values, orders, decimals, fixed_slope=None):
    """Least squares of a constant and powers of x and y over both sweeps, rounded."""
    x, y = points
    temperature_order, supply_order = orders
    first = 1 if fixed_slope is None else 2
    columns = [np.ones_like(x)] + [x ** power for power in range(1, temperature_order + 1)]
    columns += [y ** power for power in range(first, supply_order + 1)]
    target = values - (0.0 if fixed_slope is None else fixed_slope * y)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
    supply = list(solution[1 + temperature_order:])
    if fixed_slope is not None:
        supply = [fixed_slope] + supply
    return {"constant": rounded(solution[0], decimals),
            "temperature": [rounded(value, decimals) for value in solution[1:1 + temperature_order]],
            "supply": [rounded(value, decimals) for value in supply]}


def sweep_points(runs):
    temperature, line = runs[TEMPERATURE_RUN], runs[LINE_RUN]
    x = np.concatenate([temperature_variable(temperature["scale"]), np.zeros(len(line["scale"]))])
    y = np.concatenate([np.zeros(len(temperature["scale"])), supply_variable(line["scale"])])
    return x, y


def sweep_values(runs, name, scale):
    return np.concatenate([runs[TEMPERATURE_RUN][name], runs[LINE_RUN][name]]) * scale


def fit_psrr(ac):
    """Low-frequency gain from VDD to VREF and the pole of a one-pole PSRR, least squares in power."""
    frequency, gain = ac["frequency_hz"], ac["gain"]
    low = float(gain[0].real)
    if low == 0:
        raise ModelError("PSRR: the gain from VDD to VREF at the lowest frequency is zero")
    rise = np.abs(gain / low) ** 2 - 1.0
    inverse = float(np.sum(rise * frequency ** 2) / np.sum(frequency ** 4))
    if not inverse > 0:
        raise ModelError("PSRR: the rejection does not fall with frequency below "
                         f"{frequency[-1]:g} Hz, so it has no first pole to fit")
    return low, significant(1.0 / math.sqrt(inverse), POLE_DIGITS)


def psrr_miss(ac, low, pole):
    frequency, gain = ac["frequency_hz"], ac["gain"]
    fitted = 20 * np.log10(abs(low) * np.sqrt(1 + (frequency / pole) ** 2))
    return float(np.max(np.abs(20 * np.log10(np.abs(gain)) - fitted)))


def start_level(level):
    """The lowest supply from which VREF stays within 1 % of its value at the fit supply."""
    supplies, vref = level["scale"], level["vref_v"]
    working = float(np.interp(FIT_SUPPLY, supplies, vref))
    outside = np.flatnonzero(np.abs(vref - working) > LEVEL_BAND * abs(working))
    if len(outside) and outside[-1] >= len(supplies) - 1:
        raise ModelError(f"start-up: VREF is not within {LEVEL_BAND:.0%} of {working * 1e3:.2f} mV "
                         f"at {supplies[-1]:g} V in the level run")
    return rounded(supplies[outside[-1] + 1] if len(outside) else supplies[0], LEVEL_DECIMALS)


def crossing_us(level, supply):
    return level / supply * RAMP_S * 1e6


def start_times(level, delay, constant, supply):
    """Rise into 10 % and settling into 1 % of the model after the ramp crosses the level."""
    start = crossing_us(level, supply) + delay
    return start + constant * math.log(1 / RISE_BAND), start + constant * math.log(1 / SETTLE_BAND)


def fit_start(runs, level):
    supplies = np.array(START_SUPPLIES)
    settle = np.array([runs[START_RUNS[supply]]["settle_us"] for supply in START_SUPPLIES])
    rise = np.array([runs[START_RUNS[supply]]["rise_us"] for supply in START_SUPPLIES])
    constants = (settle - rise) / math.log(RISE_BAND / SETTLE_BAND)
    if not np.all(constants > 0):
        raise ModelError("start-up: VREF does not settle into 1 % after it rises into 10 % in every tran run")
    delays = settle - constants * math.log(1 / SETTLE_BAND) - crossing_us(level, supplies)
    matrix = np.column_stack([np.ones_like(supplies), supply_variable(supplies)])
    delay, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    constant, *_ = np.linalg.lstsq(matrix, constants, rcond=None)
    return ([rounded(value, START_DECIMALS) for value in delay],
            [rounded(value, START_DECIMALS) for value in constant])


def line_at(terms, supply):
    y = supply - FIT_SUPPLY
    return terms[0] + terms[1] * y


def settle_miss(runs, start):
    misses = []
    for supply in START_SUPPLIES:
        _, settle = start_times(start["level_v"], line_at(start["delay_us"], supply),
                                line_at(start["time_constant_us"], supply), supply)
        measured = runs[START_RUNS[supply]]["settle_us"]
        misses.append(abs(settle - measured) / measured)
    return float(np.max(misses))


def fit_model(runs):
    """Every figure of the model from the fit runs, refused when it misses its runs."""
    points = sweep_points(runs)
    low, pole = fit_psrr(runs[AC_RUN])
    slope = rounded(low * 1e3, VREF_DECIMALS)
    vref = fit_surface(points, sweep_values(runs, "vref_v", 1e3), VREF_ORDERS, VREF_DECIMALS, fixed_slope=slope)
    idd = fit_surface(points, sweep_values(runs, "idd_a", 1e6), IDD_ORDERS, IDD_DECIMALS)
    level = start_level(runs[LEVEL_RUN])
    delay, constant = fit_start(runs, level)

    fit = {"vref_mv": vref, "idd_ua": idd,
           "psrr": {"low_frequency_db": round(-20 * math.log10(abs(slope * 1e-3)), 2), "pole_hz": pole},
           "start": {"level_v": level, "delay_us": delay, "time_constant_us": constant}}
    fit["misses"] = fit_misses(runs, fit)
    refuse_misses(fit["misses"])
    return fit


def fit_misses(runs, fit):
    x, y = sweep_points(runs)
    vref = sweep_values(runs, "vref_v", 1.0)
    idd = sweep_values(runs, "idd_a", 1.0)
    slope = fit["vref_mv"]["supply"][0] * 1e-3
    return {"vref_v": float(np.max(np.abs(polynomial(fit["vref_mv"], x, y) * 1e-3 - vref))),
            "idd": float(np.max(np.abs(polynomial(fit["idd_ua"], x, y) * 1e-6 - idd) / np.abs(idd))),
            "psrr_db": psrr_miss(runs[AC_RUN], slope, fit["psrr"]["pole_hz"]),
            "settle": settle_miss(runs, fit["start"])}


MISS_BOUNDS = {"vref_v":  ("VREF",              VREF_BOUND_V,  lambda value: f"{value * 1e6:.2f} uV"),
               "idd":     ("supply current",    IDD_BOUND,     lambda value: f"{value:.2%}"),
               "psrr_db": ("PSRR",              PSRR_BOUND_DB, lambda value: f"{value:.2f} dB"),
               "settle":  ("start-up settling", SETTLE_BOUND,  lambda value: f"{value:.1%}")}


def refuse_misses(misses):
    for name, (figure, bound, text) in MISS_BOUNDS.items():
        if not misses[name] <= bound:
            raise ModelError(f"{figure}: the fit misses its own runs by {text(misses[name])}, "
                             f"more than the bound of {text(bound)}")


# ---------------------------------------------------------------------------
# Verilog-A text
# ---------------------------------------------------------------------------

def horner(coefficients, variable, decimals):
    """A power series without its constant, written in Horner form."""
    text = ""
    for coefficient in reversed(coefficients):
        number = f"{coefficient:.{decimals}f}"
        text = number if not text else f"{number} + {variable} * ({text})"
    return text


def surface(terms, decimals, indent):
    return (f"{terms['constant']:.{decimals}f}\n"
            f"{indent}+ x * ({horner(terms['temperature'], 'x', decimals)})\n"
            f"{indent}+ y * ({horner(terms['supply'], 'y', decimals)})")


def model_text(fit, source, netlist_digest):
    vref, idd, psrr, start = fit["vref_mv"], fit["idd_ua"], fit["psrr"], fit["start"]
    misses = fit["misses"]
    runs = "\n".join(f"//   {name:11} {text}" for name, text in FIT_RUNS.items())
    indent = " " * 16
    return f"""// bandgap.va
// Generated by seawall.veriloga from ngspice runs of {source}/{CELL}.spice
// (sha256 {netlist_digest[:16]}) at mos_tt, res_typ and cap_typ. Do not edit.
//
// Runs, each deck under {source}/model/NAME/deck.sp
{runs}
//
// VREF and the supply current are fitted over {TEMPERATURE_RUN} and {LINE_RUN}, with
// the slope against supply at {FIT_SUPPLY:g} V taken from the low-frequency gain of
// {AC_RUN}. The PSRR pole is fitted to {AC_RUN} up to {AC_FREQUENCIES[1] / 1e3:g} kHz. The start level
// comes from {LEVEL_RUN}, and the delay and time constant after it, linear in
// VDD, from the tran runs.
//
// Largest miss of the fit against its own runs
//   VREF                {misses['vref_v'] * 1e6:.2f} uV, bound {VREF_BOUND_V * 1e6:g} uV
//   supply current      {misses['idd']:.3%}, bound {IDD_BOUND:.1%}
//   PSRR                {misses['psrr_db']:.2f} dB, bound {PSRR_BOUND_DB:g} dB
//   start-up settling   {misses['settle']:.2%}, bound {SETTLE_BOUND:.0%}
//
// PSRR at low frequency {psrr['low_frequency_db']:.2f} dB with its first pole at {psrr['pole_hz']:g} Hz.

`include "constants.vams"
`include "disciplines.vams"

module {CELL}(VDD, VSS, VREF);
    inout VDD, VSS, VREF;
    electrical VDD, VSS, VREF;
    electrical elapsed;

    localparam real psrr_pole_hz       = {psrr['pole_hz']:g};
    localparam real start_level_v      = {start['level_v']:.{LEVEL_DECIMALS}f};
    localparam real level_width_v      = 0.01;
    localparam real delay_us           = {start['delay_us'][0]:.{START_DECIMALS}f};
    localparam real delay_per_volt     = {start['delay_us'][1]:.{START_DECIMALS}f};
    localparam real time_constant_us   = {start['time_constant_us'][0]:.{START_DECIMALS}f};
    localparam real constant_per_volt  = {start['time_constant_us'][1]:.{START_DECIMALS}f};
    localparam real line_slope         = {vref['supply'][0] * 1e-3:.{VREF_DECIMALS + 3}f};

    real x, y, on, delay, time_constant, full, ready, vref_mv, idd_ua;

    analog begin
        x = ($temperature - `P_CELSIUS0 - {FIT_TEMPERATURE:g}) / 100.0;
        y = V(VDD, VSS) - {FIT_SUPPLY:g};

        // VREF and supply current
        vref_mv = {surface(vref, VREF_DECIMALS, indent)};
        idd_ua  = {surface(idd, IDD_DECIMALS, indent)};

        // start-up after VDD crosses the start level
        on            = 1.0 / (1.0 + limexp(-(V(VDD, VSS) - start_level_v) / level_width_v));
        delay         = delay_us + delay_per_volt * y;
        time_constant = time_constant_us + constant_per_volt * y;
        full          = delay + {FULL_TIME_CONSTANTS:g} * time_constant;

        // The node elapsed counts microseconds as volts. It charges at 1 V/us
        // while VDD is above the start level, comes to rest at full, so that
        // an operating point finds the block started, and is discharged
        // below the level.
        I(elapsed) <+ 1e-12 * ddt(V(elapsed));
        I(elapsed) <+ -1e-6 * on * (1.0 - limexp((V(elapsed) - full) / time_constant));
        I(elapsed) <+ 1e-5 * (1.0 - on) * V(elapsed);

        if (V(elapsed) > delay)
            ready = 1.0 - exp(-(V(elapsed) - delay) / time_constant);
        else
            ready = 0.0;

        // the supply term of vref_mv sets the PSRR at low frequency, and this ddt term its pole
        V(VREF, VSS) <+ 1e-3 * ready * vref_mv + line_slope / (2.0 * `M_PI * psrr_pole_hz) * ddt(V(VDD, VSS));
        I(VDD, VSS)  <+ 1e-6 * on * idd_ua;
    end
endmodule
"""


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_atomic(path, data):
    """Writes beside the target and moves it in whole."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "wb") as stream:
        stream.write(data if isinstance(data, bytes) else data.encode())
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path


# ---------------------------------------------------------------------------
# OpenVAF
# ---------------------------------------------------------------------------

OPENVAF = "openvaf"


def openvaf_command():
    command = shutil.which(OPENVAF)
    if command is None:
        raise ModelError("openvaf is not on PATH, so the Verilog-A model cannot be compiled")
    return command


def compile_model(va, osdi):
    """Compiles the model for a generic x86-64, since openvaf targets the build machine's CPU by default."""
    command = openvaf_command()
    va, osdi = Path(va), Path(osdi)
    handle, temporary = tempfile.mkstemp(dir=osdi.parent, prefix=f".{osdi.name}.")
    os.close(handle)
    try:
        result = subprocess.run([command, "--target_cpu", "generic", "-o", temporary, str(va)],
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or os.path.getsize(temporary) == 0:
            tail = "\n".join(log.strip().splitlines()[-10:])
            raise ModelError(f"{va}: openvaf exited with {result.returncode}\n{tail}")
        os.chmod(temporary, 0o755)
        os.replace(temporary, osdi)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return osdi


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

def model_paths(block_dir):
    block_dir = Path(block_dir)
    return {"va": block_dir / f"{CELL}.va", "osdi": block_dir / f"{CELL}.osdi", "record": block_dir / "model.json"}


def write_model(block_dir, workers=1):
    """Fits the model to the block, writes bandgap.va and model.json, and compiles bandgap.osdi."""
    block_dir = Path(block_dir)
    paths = model_paths(block_dir)

    # a refused fit leaves no model behind, not even an earlier one
    for path in paths.values():
        path.unlink(missing_ok=True)
    openvaf_command()
    netlist = block_dir / f"{CELL}.spice"
    try:
        cell_body(netlist, CELL)
    except CheckError as error:
        raise ModelError(str(error)) from None

    runs = fit_runs(Block(netlist), block_dir / "model", workers)
    fit = fit_model(runs)
    text = model_text(fit, block_dir.name, digest(netlist))

    staged = block_dir / "model" / f"{CELL}.va"
    staged.write_text(text)
    osdi = compile_model(staged, block_dir / "model" / f"{CELL}.osdi")
    record = {"generator": "seawall.veriloga", "netlist": f"{block_dir.name}/{CELL}.spice",
              "netlist_sha256": digest(netlist), "va_sha256": digest(staged), "osdi_sha256": digest(osdi),
              "runs": FIT_RUNS, "temperature_c": FIT_TEMPERATURE, "supply_v": FIT_SUPPLY, "fit": fit}
    write_atomic(paths["va"], text)
    os.replace(osdi, paths["osdi"])
    write_atomic(paths["record"], json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record
