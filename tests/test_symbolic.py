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
    "v3":      0.50,
    "s3":      0.0,
    "g3":      0.0,
    "i3":      0.9e-6,
    "k":       0.458,
}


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


def test_slope_of_vref():
    parameters = dict(FLAT, s3=-1.2e-3)
    model = evaluate(parameters)

    # slope by hand
    load = 1 + 294e3 / 7.6e6
    ptat = 294e3 * 1.35 * BOLTZMANN_OVER_Q * math.log(8) / 72e3
    slope = (-1.2e-3 + ptat) / load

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
