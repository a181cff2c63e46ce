# ---------------------------------------------------------------------------
# symbolic.py   VREF and its slope as sympy expressions
# ---------------------------------------------------------------------------

import functools
import math

import sympy

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN           = 273.15

# symbol names of the model, each a figure that the sizing writes
PARAMETERS = (
    "ratio",          # diode ratio N
    "t0",             # expansion temperature in C
    "r1", "r2",       # R1 and R2 at t0
    "divider",        # R3 plus R4 at t0
    "r_tc1", "r_tc2", # temperature coefficients of the core unit, per K and per K squared
    "d_tc1", "d_tc2", # the same of the divider unit
    "n0", "n1",       # slope factor at t0 and its slope per K, at the current i1
    "q",              # d(VGS1 - VGS2)/dI of the pair at i1
    "i1",             # branch current at t0
    "v3",             # VGS3 at t0 and i3
    "s3",             # dVGS3/dT at that current
    "g3",             # dVGS3/dI3, the inverse gm of M3
    "i3",             # M3 current at t0
    "k",              # R4 over R3 plus R4
)


POSITIVE = ("ratio", "r1", "r2", "divider", "n0", "i1", "i3", "k")


class SymbolicError(Exception):
    pass


@functools.lru_cache(maxsize=1)
def model():
    """VREF(T) and dVREF/dT with the divider load in the node equation at VBG.

    VGS3 is expanded to first order in temperature and in the M3 current
    around t0, and each resistor follows its own quadratic temperature law.
    """
    names = {name: sympy.Symbol(name, real=True) for name in PARAMETERS}
    temperature = sympy.Symbol("T", real=True)
    p = names
    step = temperature - p["t0"]

    thermal = BOLTZMANN_OVER_Q * (temperature + KELVIN)
    r1 = p["r1"] * (1 + p["r_tc1"] * step + p["r_tc2"] * step ** 2)
    r2 = p["r2"] * (1 + p["r_tc1"] * step + p["r_tc2"] * step ** 2)
    divider = p["divider"] * (1 + p["d_tc1"] * step + p["d_tc2"] * step ** 2)

    # The pair difference moves with the branch current when the two sides
    # differ in slope factor, so it is taken to first order in I around i1.
    branch = ((p["n0"] + p["n1"] * step) * thermal * sympy.log(p["ratio"]) - p["q"] * p["i1"]) / (r1 - p["q"])

    # node equation at VBG: I = I3 + VBG / (R3 + R4), with VBG = VGS3(I3) + I3 R2
    # the equation is linear in I3, so its two coefficients give the solution
    i3 = sympy.Symbol("I3", real=True)
    vgs3 = p["v3"] + p["s3"] * step + p["g3"] * (i3 - p["i3"])
    balance = i3 + (vgs3 + i3 * r2) / divider - branch
    if sympy.diff(balance, i3, 2) != 0:
        raise SymbolicError("the node equation at VBG is not linear in I3")
    solved = -balance.subs(i3, 0) / sympy.diff(balance, i3)
    vbg = (vgs3 + i3 * r2).subs(i3, solved)
    vref = p["k"] * vbg
    return temperature, names, vbg, vref, sympy.diff(vref, temperature)


def evaluate(parameters, temperature=None):
    """VBG, VREF and dVREF/dT at a temperature, t0 when none is given."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise SymbolicError(f"the model misses {', '.join(missing)}")
    for name in PARAMETERS:
        if not finite(parameters[name]):
            raise SymbolicError(f"parameter {name} is not a finite number")
    if temperature is not None and not finite(temperature):
        raise SymbolicError("the temperature is not a finite number")

    # bounds of the figures
    for name in POSITIVE:
        if parameters[name] <= 0:
            raise SymbolicError(f"parameter {name} must be above zero, not {parameters[name]:g}")
    if parameters["g3"] < 0:
        raise SymbolicError(f"parameter g3 must not be below zero, not {parameters['g3']:g}")
    if parameters["ratio"] <= 1:
        raise SymbolicError(f"parameter ratio must be above 1, not {parameters['ratio']:g}")
    if parameters["k"] >= 1:
        raise SymbolicError(f"parameter k must be below 1, not {parameters['k']:g}")
    if parameters["t0"] <= -KELVIN:
        raise SymbolicError(f"parameter t0 must lie above {-KELVIN:g} C, not {parameters['t0']:g}")
    celsius = parameters["t0"] if temperature is None else temperature
    if celsius <= -KELVIN:
        raise SymbolicError(f"the temperature must lie above {-KELVIN:g} C, not {celsius:g}")

    # laws at the temperature asked
    step = celsius - parameters["t0"]
    p = parameters
    laws = (("r_tc1 and r_tc2", "R1 and R2",        1 + p["r_tc1"] * step + p["r_tc2"] * step ** 2),
            ("d_tc1 and d_tc2", "the divider",      1 + p["d_tc1"] * step + p["d_tc2"] * step ** 2),
            ("n0 and n1",       "the slope factor", p["n0"] + p["n1"] * step))
    for coefficients, figure, value in laws:
        if value <= 0:
            raise SymbolicError(f"parameters {coefficients} do not keep {figure} above zero at {celsius:g} C")
    if p["r1"] * laws[0][2] <= p["q"]:
        raise SymbolicError(f"parameter q of {p['q']:g} ohm leaves no positive loop resistance with R1 at {celsius:g} C")

    symbol, names, vbg, vref, slope = model()
    values = {names[name]: parameters[name] for name in PARAMETERS}
    values[symbol] = celsius
    return {"vbg_v": float(vbg.evalf(subs=values)), "vref_v": float(vref.evalf(subs=values)),
            "slope_v_per_k": float(slope.evalf(subs=values))}


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# ---------------------------------------------------------------------------
# Sensitivities of VREF
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=1)
def sensitivity_model():
    """Partial derivatives of VREF at t0, each scaled to the quantity that moves."""
    temperature, names, _, vref, _ = model()
    p = names
    at_t0 = {temperature: p["t0"]}
    thermal = BOLTZMANN_OVER_Q * (p["t0"] + KELVIN)
    slope_factor = sympy.diff(vref, p["n0"]).subs(at_t0)
    return {
        "threshold_m3_v_per_v":    sympy.diff(vref, p["v3"]).subs(at_t0),
        "sheet_branch_v_per_unit": (p["r1"] * sympy.diff(vref, p["r1"]) + p["r2"] * sympy.diff(vref, p["r2"])).subs(at_t0),
        "sheet_divider_v_per_unit": (p["divider"] * sympy.diff(vref, p["divider"])).subs(at_t0),
        "slope_factor_v_per_unit": slope_factor,
        # an offset that adds to the voltage across R1 acts as a slope factor
        # raised by the offset over UT ln N
        "offset_v_per_v":          slope_factor / (thermal * sympy.log(p["ratio"])),
    }


def sensitivities(parameters):
    """dVREF against the threshold of M3, the rppd sheet, the slope factor and the offset, at t0."""
    evaluate(parameters)
    names = model()[1]
    values = {names[name]: parameters[name] for name in PARAMETERS}
    return {key: float(expression.evalf(subs=values)) for key, expression in sensitivity_model().items()}
