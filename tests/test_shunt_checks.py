# ---------------------------------------------------------------------------
# test_shunt_checks.py   own checks of the shunt module and their inputs
# ---------------------------------------------------------------------------

import json
import math
import shutil
import subprocess

import pytest

from conftest import CASES, REPOSITORY, seawall
from seawall.checks import CheckError
from seawall.instances import build_cells
from seawall.shunt_checks import (
    LOAD_TOLERANCE,
    MARGIN_TOLERANCE,
    UNITY_TOLERANCE,
    load_holds,
    loop_holds,
    predicted_load_line,
)
from seawall.working_point import class_corners, nodeset_text, probed_nets

SHUNT_CASE = CASES / "shunt_sizing.json"
FAULTS     = REPOSITORY / "tests" / "faults"


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SHUNT_CASE.read_text())


# ---------------------------------------------------------------------------
# Loop against the model
# ---------------------------------------------------------------------------

MEASURED = {"phase_margin_deg": 60.0, "unity_hz": 1000.0}


def test_loop_within_both_tolerances_holds():
    predicted = {"phase_margin_deg": 60.0 + 0.99 * MARGIN_TOLERANCE, "unity_hz": 1000.0 * (1 + 0.99 * UNITY_TOLERANCE)}
    assert loop_holds(predicted, MEASURED)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_margin_just_past_its_tolerance_fails(sign):
    predicted = {"phase_margin_deg": 60.0 + sign * 1.01 * MARGIN_TOLERANCE, "unity_hz": 1000.0}
    assert not loop_holds(predicted, MEASURED)
    assert not loop_holds(predicted, MEASURED, unity_held=False)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_unity_just_past_its_tolerance_fails_only_where_held(sign):
    predicted = {"phase_margin_deg": 60.0, "unity_hz": 1000.0 * (1 + sign * 1.01 * UNITY_TOLERANCE)}
    assert not loop_holds(predicted, MEASURED)
    assert loop_holds(predicted, MEASURED, unity_held=False)


@pytest.mark.parametrize("value", [None, float("nan"), "60", True], ids=["missing", "nan", "text", "boolean"])
def test_loop_with_a_garbled_figure_fails(value):
    with pytest.raises(CheckError, match="phase_margin_deg"):
        loop_holds({"phase_margin_deg": value, "unity_hz": 1000.0}, MEASURED)


# ---------------------------------------------------------------------------
# Load line from the loop gain
# ---------------------------------------------------------------------------

def test_load_line_against_a_hand_integral():
    # Rol / (1 + T) falls from 0.2 ohm at 1 mA to 0.05 ohm at 10 mA, a power of -0.602 of the
    # current, whose integral over 1 to 10 mA is 0.2 * 1e-3 * (10^0.398 - 1) / 0.398
    gain = 10 ** (60 / 20)
    ends = ((1e-3, 0.2 * (1 + gain), 60.0), (10e-3, 0.05 * (1 + gain), 60.0))
    exponent = math.log10(0.2 / 0.05)
    hand = 0.2 * 1e-3 * (10 ** (1 - exponent) - 1) / (1 - exponent)
    assert predicted_load_line(ends) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.7539e-3, rel=1e-3)


def test_load_line_with_resistance_falling_as_the_current():
    ends = ((1e-3, 1001.0, 60.0), (10e-3, 100.1, 60.0))
    assert predicted_load_line(ends) == pytest.approx(1e-3 * math.log(10), rel=1e-6)


def test_load_line_sees_the_loop_gain():
    low = ((1e-3, 1000.0, 60.0), (10e-3, 300.0, 60.0))
    high = ((1e-3, 1000.0, 66.0206), (10e-3, 300.0, 66.0206))
    assert predicted_load_line(high) == pytest.approx(predicted_load_line(low) / 2, rel=2e-3)


@pytest.mark.parametrize("ends", [((10e-3, 100.0, 60.0), (1e-3, 100.0, 60.0)),
                                  ((1e-3, -100.0, 60.0), (10e-3, 100.0, 60.0)),
                                  ((1e-3, 100.0, float("nan")), (10e-3, 100.0, 60.0))],
                         ids=["falling_current", "negative_resistance", "nan_gain"])
def test_load_line_refuses_bad_ends(ends):
    with pytest.raises(CheckError, match="load line"):
        predicted_load_line(ends)


@pytest.mark.parametrize("factor, holds", [(1 + 0.99 * LOAD_TOLERANCE, True), (1 - 0.99 * LOAD_TOLERANCE, True),
                                           (1 + 1.01 * LOAD_TOLERANCE, False), (1 - 1.01 * LOAD_TOLERANCE, False),
                                           (2.0, False), (0.5, False)],
                         ids=["inside_above", "inside_below", "past_above", "past_below", "double", "half"])
def test_load_line_tolerance(factor, holds):
    assert load_holds(0.6e-3 * factor, 0.6e-3) == holds


# ---------------------------------------------------------------------------
# Nodesets of the working point
# ---------------------------------------------------------------------------

def test_classes_take_tt_and_the_first_cold_and_hot_corner(sizing):
    assert class_corners(sizing) == {"low": "ss_cold", "typical": "tt", "high": "ff_hot"}


def test_a_missing_class_is_refused(sizing):
    corners = {name: corner for name, corner in sizing["corners"].items() if corner["vdd_v"] != 3.6}
    with pytest.raises(CheckError, match="3.6 V"):
        class_corners({**sizing, "corners": corners})


def test_probed_nets_are_the_transistor_nets(sizing):
    nets = probed_nets(build_cells(sizing)[0])
    assert {"vout", "gdrv", "gsh", "xdut.nrdy", "xdut.rdy", "xdut.xbg.gate", "xdut.xbg.va"} <= set(nets)
    assert not [net for net in nets if net.startswith("xdut.r5_") or net.endswith(".vss") or net == "xdut.xbg.vdd"]


def test_nodeset_text_picks_class_and_current():
    values = {(tag, current): {"vout": value + (0.001 if current > 2e-3 else 0)}
              for (tag, value) in (("low", 3.28), ("typical", 3.31), ("high", 3.34)) for current in (1e-3, 10e-3)}
    text = nodeset_text(values, {"low": "ss_cold", "typical": "tt", "high": "ff_hot"}, (1e-3, 10e-3))
    assert ".param ns_vout = {iin < 0.00316228 ? (vdd < 3 ? 3.28 : vdd > 3.45 ? 3.34 : 3.31) : " \
           "(vdd < 3 ? 3.281 : vdd > 3.45 ? 3.341 : 3.311)}" in text
    assert ".nodeset v(vout)={ns_vout}" in text
    assert "Do not edit." in text


# ---------------------------------------------------------------------------
# Planted fault
# ---------------------------------------------------------------------------

def test_divider_resistor_halved_reaches_the_netlist(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(REPOSITORY / "src", copy / "src")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i",
                             str(FAULTS / "divider_resistor_halved.patch")], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    lengths = {}
    for label, source in (("clean", REPOSITORY / "src"), ("faulted", copy / "src")):
        build = tmp_path / label
        (build / "shunt").mkdir(parents=True)
        shutil.copy(SHUNT_CASE, build / "shunt" / "sizing.json")
        run = seawall("netlist", "shunt", "--build", build, source=source)
        assert run.returncode == 0, run.stderr
        lines = (build / "shunt" / "shunt.spice").read_text().splitlines()
        lengths[label] = {prefix: sorted({part for line in lines if line.startswith(prefix)
                                          for part in line.split() if part.startswith("l=")})
                          for prefix in ("XR5_", "XR6_")}

    assert lengths["clean"] == {"XR5_": ["l=20u"], "XR6_": ["l=20u"]}
    assert lengths["faulted"] == {"XR5_": ["l=10u"], "XR6_": ["l=20u"]}
