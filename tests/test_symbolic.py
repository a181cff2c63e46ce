# ---------------------------------------------------------------------------
# test_symbolic.py   symbolic VREF model against hand arithmetic
# ---------------------------------------------------------------------------

import json
import math

import pytest

from conftest import REPOSITORY, seawall
from seawall.symbolic import SymbolicError, evaluate

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

FLAT = {
    "ratio":   8,
    "t0":      27.0,
    "r1":      72e3,
    "r2":      294e3,
    "divider": 7.6e6,
    "r_tc1":   0.0,
    "r_tc2":   0.0,
    "d_tc1":   0.0,
    "d_tc2":   0.0,
    "n0":      1.35,
    "n1":      0.0,
    "q":       0.0,
    "i1":      1e-6,
    "v3":      0.50,
    "s3":      0.0,
    "g3":      0.0,
    "i3":      0.9e-6,
    "k":       0.458,
}

# every temperature coefficient set, each to its own value
SLOPED = dict(FLAT,
              divider=1.9e6,
              r_tc1=1.6e-3,
              r_tc2=4.0e-6,
              d_tc1=-0.7e-3,
              d_tc2=9.0e-6,
              n1=2.4e-3,
              q=2.5e3,
              s3=-1.3e-3,
              g3=45e3)


@pytest.fixture(scope="module")
def sizing(tmp_path_factory, tables_dir):
    build = tmp_path_factory.mktemp("symbolic") / "build"
    result = seawall("size", REPOSITORY / "specs" / "bandgap.py", "--build", build, "--tables", tables_dir)
    assert result.returncode == 0, result.stderr
    return json.loads((build / "bandgap" / "sizing.json").read_text())


# ---------------------------------------------------------------------------
# Hand arithmetic
# ---------------------------------------------------------------------------

def test_vbg_at_one_point():
    model = evaluate(FLAT)

    # with no M3 transconductance the node equation gives
    # VBG (1 + R2/D) = VGS3 + R2 I, the divider taking its share of I
    thermal = BOLTZMANN_OVER_Q * 300.15
    branch = 1.35 * thermal * math.log(8) / 72e3
    vbg = (0.50 + 294e3 * branch) / (1 + 294e3 / 7.6e6)

    assert model["vbg_v"] == pytest.approx(vbg, rel=1e-9, abs=0)
    assert model["vref_v"] == pytest.approx(0.458 * vbg, rel=1e-9, abs=0)


def test_pair_term_at_one_point():
    model = evaluate(dict(FLAT, q=3e3))

    # the pair difference rises by 3 kOhm times the current above 1 uA
    thermal = BOLTZMANN_OVER_Q * 300.15
    branch = (1.35 * thermal * math.log(8) - 3e3 * 1e-6) / (72e3 - 3e3)
    vbg = (0.50 + 294e3 * branch) / (1 + 294e3 / 7.6e6)

    assert model["vbg_v"] == pytest.approx(vbg, rel=1e-9, abs=0)


def test_slope_of_vref():
    parameters = dict(FLAT, s3=-1.2e-3)
    model = evaluate(parameters)

    # slope by hand
    load = 1 + 294e3 / 7.6e6
    ptat = 294e3 * 1.35 * BOLTZMANN_OVER_Q * math.log(8) / 72e3
    slope = (-1.2e-3 + ptat) / load

    assert model["slope_v_per_k"] == pytest.approx(0.458 * slope, rel=1e-9, abs=0)


# ---------------------------------------------------------------------------
# Closed form with every temperature coefficient
# ---------------------------------------------------------------------------

def hand_model(parameters, celsius):
    """VBG and dVBG/dT from the closed form of the node equation."""
    p = parameters
    step = celsius - p["t0"]
    kelvin = celsius + 273.15

    # resistors and their slopes
    core = 1 + p["r_tc1"] * step + p["r_tc2"] * step ** 2
    core_slope = p["r_tc1"] + 2 * p["r_tc2"] * step
    load = 1 + p["d_tc1"] * step + p["d_tc2"] * step ** 2
    load_slope = p["d_tc1"] + 2 * p["d_tc2"] * step
    r1, r2, divider = p["r1"] * core, p["r2"] * core, p["divider"] * load
    r1_slope, r2_slope, divider_slope = p["r1"] * core_slope, p["r2"] * core_slope, p["divider"] * load_slope

    # PTAT branch current, I R1 = n UT ln N + q (I - i1)
    factor = p["n0"] + p["n1"] * step
    upper = factor * BOLTZMANN_OVER_Q * kelvin * math.log(p["ratio"]) - p["q"] * p["i1"]
    upper_slope = (p["n1"] * kelvin + factor) * BOLTZMANN_OVER_Q * math.log(p["ratio"])
    branch = upper / (r1 - p["q"])
    branch_slope = (upper_slope - branch * r1_slope) / (r1 - p["q"])

    # I = I3 + (offset + I3 (g3 + R2)) / D, solved for I3
    offset = p["v3"] + p["s3"] * step - p["g3"] * p["i3"]
    upper = branch * divider - offset
    lower = divider + p["g3"] + r2
    upper_slope = branch_slope * divider + branch * divider_slope - p["s3"]
    lower_slope = divider_slope + r2_slope
    i3 = upper / lower
    i3_slope = (upper_slope * lower - upper * lower_slope) / lower ** 2

    vbg = offset + i3 * (p["g3"] + r2)
    return vbg, p["s3"] + i3_slope * (p["g3"] + r2) + i3 * r2_slope


@pytest.mark.parametrize("celsius", [27.0, 115.0, -40.0], ids=["t0", "hot", "cold"])
def test_hand_slope_matches_its_difference(celsius):
    step = 1e-3
    above, _ = hand_model(SLOPED, celsius + step)
    below, _ = hand_model(SLOPED, celsius - step)

    assert hand_model(SLOPED, celsius)[1] == pytest.approx((above - below) / (2 * step), rel=1e-6, abs=0)


@pytest.mark.parametrize("celsius", [27.0, 115.0, -40.0], ids=["t0", "hot", "cold"])
def test_sloped_model_at_one_point(celsius):
    model = evaluate(SLOPED, celsius)
    vbg, slope = hand_model(SLOPED, celsius)

    assert model["vbg_v"] == pytest.approx(vbg, rel=1e-9, abs=0)
    assert model["vref_v"] == pytest.approx(0.458 * vbg, rel=1e-9, abs=0)
    assert model["slope_v_per_k"] == pytest.approx(0.458 * slope, rel=1e-9, abs=0)


# ---------------------------------------------------------------------------
# Refused parameters
# ---------------------------------------------------------------------------

def test_missing_parameter_is_named():
    parameters = {name: value for name, value in FLAT.items() if name != "divider"}

    with pytest.raises(SymbolicError, match="divider"):
        evaluate(parameters)


@pytest.mark.parametrize("value", [math.nan, math.inf, True], ids=["nan", "inf", "bool"])
def test_unusable_parameter_is_named(value):
    with pytest.raises(SymbolicError, match="n0"):
        evaluate(dict(FLAT, n0=value))


@pytest.mark.parametrize("value", [math.nan, -math.inf, True, "27"], ids=["nan", "inf", "bool", "text"])
def test_unusable_temperature_is_refused(value):
    with pytest.raises(SymbolicError, match="temperature is not a finite number"):
        evaluate(FLAT, value)


@pytest.mark.parametrize("name", ["r1", "r2", "divider", "n0", "i1", "i3", "k"])
@pytest.mark.parametrize("value", [0.0, -1e-12], ids=["zero", "negative"])
def test_positive_parameter_at_its_bound(name, value):
    with pytest.raises(SymbolicError, match=f"parameter {name} must be above zero"):
        evaluate(dict(FLAT, **{name: value}))


@pytest.mark.parametrize("name", ["r1", "r2", "divider", "n0", "i1", "i3", "k"])
def test_small_positive_parameter_passes(name):
    model = evaluate(dict(FLAT, **{name: 1e-12}))

    assert all(math.isfinite(value) for value in model.values())


@pytest.mark.parametrize("value", [0.0, -1e-12], ids=["zero", "negative"])
def test_ratio_at_zero_is_named(value):
    with pytest.raises(SymbolicError, match="parameter ratio must be above zero"):
        evaluate(dict(FLAT, ratio=value))


@pytest.mark.parametrize("value, refused", [(1, True), (1 - 1e-12, True), (1 + 1e-9, False)],
                         ids=["one", "below", "above"])
def test_ratio_bound(value, refused):
    if refused:
        with pytest.raises(SymbolicError, match="parameter ratio must be above 1,"):
            evaluate(dict(FLAT, ratio=value))
    else:
        assert evaluate(dict(FLAT, ratio=value))["vbg_v"] > 0


@pytest.mark.parametrize("value, refused", [(1, True), (1 + 1e-12, True), (1 - 1e-12, False)],
                         ids=["one", "above", "below"])
def test_k_bound(value, refused):
    if refused:
        with pytest.raises(SymbolicError, match="parameter k must be below 1,"):
            evaluate(dict(FLAT, k=value))
    else:
        assert evaluate(dict(FLAT, k=value))["vref_v"] > 0


@pytest.mark.parametrize("value, refused", [(-1e-12, True), (0.0, False)], ids=["negative", "zero"])
def test_g3_bound(value, refused):
    if refused:
        with pytest.raises(SymbolicError, match="parameter g3 must not be below zero"):
            evaluate(dict(FLAT, g3=value))
    else:
        assert evaluate(dict(FLAT, g3=value))["vbg_v"] > 0


# R1 at 127 C is 1.2 times its value at t0 under SLOPED
@pytest.mark.parametrize("scale, refused", [(1.0, True), (1 - 1e-9, False)], ids=["equal", "below"])
def test_pair_term_leaves_a_loop_resistance(scale, refused):
    core = 1 + SLOPED["r_tc1"] * 100 + SLOPED["r_tc2"] * 100 ** 2
    parameters = dict(SLOPED, q=SLOPED["r1"] * core * scale)

    if refused:
        with pytest.raises(SymbolicError, match="parameter q of .* leaves no positive loop resistance"):
            evaluate(parameters, 127.0)
    else:
        assert math.isfinite(evaluate(parameters, 127.0)["vbg_v"])


@pytest.mark.parametrize("value, refused", [(-273.15, True), (-273.14, False)], ids=["zero", "above"])
def test_temperature_above_absolute_zero(value, refused):
    if refused:
        with pytest.raises(SymbolicError, match="temperature must lie above -273.15 C"):
            evaluate(FLAT, value)
        with pytest.raises(SymbolicError, match="parameter t0 must lie above -273.15 C"):
            evaluate(dict(FLAT, t0=value))
    else:
        assert evaluate(FLAT, value)["vbg_v"] > 0
        assert evaluate(dict(FLAT, t0=value))["vbg_v"] > 0


# each law falls to zero 100 K above t0, or stays just above it
@pytest.mark.parametrize("name, laws, zero", [
    ("r_tc1", "r_tc1 and r_tc2", -1e-2),
    ("r_tc2", "r_tc1 and r_tc2", -1e-4),
    ("d_tc1", "d_tc1 and d_tc2", -1e-2),
    ("d_tc2", "d_tc1 and d_tc2", -1e-4),
    ("n1",    "n0 and n1",       -1.35e-2),
], ids=["r_tc1", "r_tc2", "d_tc1", "d_tc2", "n1"])
@pytest.mark.parametrize("scale, refused", [(1.0, True), (0.999, False)], ids=["zero", "inside"])
def test_law_above_zero_at_the_temperature(name, laws, zero, scale, refused):
    parameters = dict(FLAT, **{name: zero * scale})

    if refused:
        with pytest.raises(SymbolicError, match=f"parameters {laws} do not keep"):
            evaluate(parameters, 127.0)
    else:
        assert math.isfinite(evaluate(parameters, 127.0)["slope_v_per_k"])
    assert evaluate(parameters)["vbg_v"] > 0


# ---------------------------------------------------------------------------
# The project's own sizing
# ---------------------------------------------------------------------------

def test_model_repeats_the_sizing(sizing):
    assert sizing["symbolic"]

    for name, entry in sizing["symbolic"].items():
        model = evaluate(entry["parameters"])

        assert entry["parameters"]["t0"] == sizing["corners"][name]["temperature_c"], name
        assert model["vref_v"] == pytest.approx(entry["vref_v"], rel=1e-8), name
        assert model["vref_v"] == pytest.approx(sizing["corners"][name]["vref_v"], abs=1e-6), name
