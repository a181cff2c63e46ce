# ---------------------------------------------------------------------------
# test_shunt_sizing.py   shunt regulator sizing against hand figures
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, REPOSITORY, SIZING_CASE
from seawall.kit import model_file
from seawall.sizing import SizingError, write_sizing
from seawall.sizing.common import NMOS, PMOS
from seawall.sizing.shunt import (
    MOS_MISMATCH,
    RESISTOR_MISMATCH,
    ShuntSizing,
    check_budget,
    check_ceiling,
    check_clamp,
    check_phase_margins,
    check_zero,
    loop_gain,
    margin_of,
    mos_coefficients,
    rppd_coefficient,
    whole_divider,
)
from seawall.spec import Quantity, Target, load_design

SPEC        = REPOSITORY / "specs" / "shunt.py"
LIMITS      = REPOSITORY / "signoff" / "shunt.limits.toml"
SHUNT_CASE  = CASES / "shunt_sizing.json"

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_resbcs", "ff_hot_reswcs", "sf", "fs"]
GAIN    = 3.3 / 0.35


@pytest.fixture(scope="module")
def case():
    return json.loads(SHUNT_CASE.read_text())


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def test_divider_of_the_spec_is_59_over_7():
    assert whole_divider(GAIN) == (59, 7)


def test_divider_reaches_20_lower_units():
    assert whole_divider(21 / 20) == (1, 20)


@pytest.mark.parametrize("gain", [22 / 21, math.pi], ids=["21_units", "irrational"])
def test_divider_past_20_lower_units_is_refused(gain):
    with pytest.raises(SizingError, match=r"^divider: no whole count of units up to 20"):
        whole_divider(gain)


# ---------------------------------------------------------------------------
# Regulation budget
# ---------------------------------------------------------------------------

BUDGETS = {"static": 4e-3, "load": 5e-3, "offset": GAIN * 0.5e-3}
TOTAL   = 0.033
LINES   = {"static": 2.5e-3, "load": 1.7e-3, "offset": 4.5e-3, "divider": 2.8e-3, "sum": 25.4e-3}
STEP    = 1e-6


def test_budget_inside_passes():
    check_budget(LINES, BUDGETS, TOTAL)


@pytest.mark.parametrize("name", list(BUDGETS))
def test_line_just_inside_its_budget_passes(name):
    check_budget({**LINES, name: BUDGETS[name] - STEP}, BUDGETS, TOTAL)


@pytest.mark.parametrize("name", list(BUDGETS))
def test_line_just_past_its_budget_fails(name):
    with pytest.raises(SizingError, match=f"the {name} line is"):
        check_budget({**LINES, name: BUDGETS[name] + STEP}, BUDGETS, TOTAL)


def test_sum_just_inside_the_limit_passes():
    check_budget({**LINES, "sum": TOTAL - STEP}, BUDGETS, TOTAL)


def test_sum_just_past_the_limit_fails():
    with pytest.raises(SizingError, match="sum to 33.00 mV, above the limit of 33 mV"):
        check_budget({**LINES, "sum": TOTAL + STEP}, BUDGETS, TOTAL)


@pytest.mark.parametrize("name", [*BUDGETS, "sum"])
def test_nan_line_fails(name):
    with pytest.raises(SizingError, match=f"^{name}: budget line .* not a finite number"):
        check_budget({**LINES, name: float("nan")}, BUDGETS, TOTAL)


@pytest.mark.parametrize("name", [*BUDGETS, "sum"])
def test_missing_line_fails(name):
    lines = {key: value for key, value in LINES.items() if key != name}
    with pytest.raises(SizingError, match=f"^{name}: budget line .* is None"):
        check_budget(lines, BUDGETS, TOTAL)


# ---------------------------------------------------------------------------
# Phase margins
# ---------------------------------------------------------------------------

def margins(worst_first):
    table = {"ss_cold": {"1e+07p_1m": 44.2, "10p_1m": 91.4},
             "tt":      {"1e+07p_1m": 65.3, "10p_10m": 91.6},
             "ff_hot":  {"10p_1m": 88.0, "1e+07p_1m": 70.1}}
    if worst_first:
        return table
    return {corner: dict(reversed(points.items())) for corner, points in reversed(table.items())}


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_last"])
def test_least_margin_is_named(worst_first):
    with pytest.raises(SizingError, match=r"44\.2 deg at ss_cold 1e\+07p_1m, below 45 deg"):
        check_phase_margins(margins(worst_first), 45)
    check_phase_margins(margins(worst_first), 44)


def test_margin_just_below_the_bound_fails():
    with pytest.raises(SizingError, match="at tt 10p_1m"):
        check_phase_margins({"tt": {"10p_1m": 44.999}, "ff_hot": {"10p_1m": 80.0}}, 45)


def test_margin_just_above_the_bound_passes():
    check_phase_margins({"tt": {"10p_1m": 45.001}, "ff_hot": {"10p_1m": 80.0}}, 45)


@pytest.mark.parametrize("table", [{}, {"tt": {}}], ids=["no_corner", "no_point"])
def test_no_margin_fails(table):
    with pytest.raises(SizingError, match="no predicted phase margin"):
        check_phase_margins(table, 45)


def test_nan_margin_fails():
    with pytest.raises(SizingError, match="phase margin at tt 10p_1m is nan"):
        check_phase_margins({"ff_hot": {"10p_1m": 80.0}, "tt": {"10p_1m": float("nan")}}, 45)


# ---------------------------------------------------------------------------
# Gate ceiling and clamp
# ---------------------------------------------------------------------------

MARGIN   = 0.1
CEILINGS = {"tt": 1.457, "ff_hot": 1.30}
READY    = {"tt": 1.54, "ff_hot": 1.52}
SUPPLY   = 3.6


def ordered(values, first):
    return {first: values[first], **{key: value for key, value in values.items() if key != first}}


def gates(offset):
    return {"tt": 0.72, "ff_hot": CEILINGS["ff_hot"] - MARGIN + offset}


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
def test_gate_just_inside_the_ceiling_passes(first):
    check_ceiling(ordered(gates(-STEP), first), CEILINGS, MARGIN)


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
def test_gate_just_past_the_ceiling_fails(first):
    with pytest.raises(SizingError, match=r"^shunt: VGS of 1\.200 V at ff_hot"):
        check_ceiling(ordered(gates(STEP), first), CEILINGS, MARGIN)


def clamp_levels(low=0.0, high=0.0):
    return {"tt": (2.51, 2.75), "ff_hot": (READY["ff_hot"] + MARGIN + low, SUPPLY - MARGIN + high)}


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
@pytest.mark.parametrize("low, high", [(STEP, -STEP)], ids=["inside"])
def test_clamp_just_inside_passes(first, low, high):
    check_clamp(ordered(clamp_levels(low, high), first), READY, SUPPLY, MARGIN)


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
@pytest.mark.parametrize(
    "low, high, wording",
    [
        (-STEP, -STEP, "above the ready level of 1.520 V"),
        (STEP,  STEP,  "below 3.6 V"),
    ],
    ids=["below_ready", "above_supply"],
)
def test_clamp_just_past_fails(first, low, high, wording):
    with pytest.raises(SizingError, match=f"^clamp: holds VOUT at .* V at ff_hot, not 0.1 V {wording}"):
        check_clamp(ordered(clamp_levels(low, high), first), READY, SUPPLY, MARGIN)


# ---------------------------------------------------------------------------
# Right-half-plane zero
# ---------------------------------------------------------------------------

UNITIES = {"tt": 170.0, "ff_hot": 260.0}
SPREAD  = 10.0


def zeros(offset):
    return {"tt": 8.8e8, "ff_hot": SPREAD * UNITIES["ff_hot"] * (1 + offset)}


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
def test_zero_just_inside_the_spread_passes(first):
    check_zero(ordered(zeros(1e-3), first), UNITIES, SPREAD)


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
def test_zero_just_past_the_spread_fails(first):
    with pytest.raises(SizingError, match=r"^loop: the right-half-plane zero at 2597 Hz at ff_hot is not 10 times"):
        check_zero(ordered(zeros(-1e-3), first), UNITIES, SPREAD)


@pytest.mark.parametrize("table", ["zeros", "unities"])
def test_nan_zero_or_crossing_fails(table):
    values = {"zeros": zeros(1e-3), "unities": dict(UNITIES)}
    values[table]["ff_hot"] = float("nan")
    with pytest.raises(SizingError, match="at ff_hot"):
        check_zero(values["zeros"], values["unities"], SPREAD)


def test_zero_without_its_crossing_fails():
    with pytest.raises(KeyError, match="ff_hot"):
        check_zero(zeros(1e-3), {"tt": UNITIES["tt"]}, SPREAD)


# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------

POINT = {"gm1": 2e-7, "gm2": 0.02, "beta": 7 / 66, "g1": 8.5e-11, "g2": 5e-4,
         "c1": 2e-12, "cm": 20e-12, "cl": 10e-12}

# the frequency grid of the checks below, the lowest point read as DC
FREQUENCIES = np.logspace(-2, 9, 4001)


def test_loop_gain_at_dc_is_the_product_of_the_stages():
    p = POINT
    expected = p["gm2"] * p["gm1"] * p["beta"] / (p["g1"] * p["g2"])
    ratio = loop_gain(p, [0.0])[0]
    assert ratio.real == pytest.approx(expected, rel=1e-9)
    assert ratio.imag == 0


def test_loop_gain_far_above_the_poles_falls_with_cm():
    # Far above both poles the ratio is gm2 cm / (s C) with C the series sum
    # of the loops. Keeping cm near cl and c1 makes the cm squared term large.
    p = POINT
    frequency = 1e12
    series = (p["cl"] + p["cm"]) * (p["c1"] + p["cm"]) - p["cm"] ** 2
    expected = p["gm2"] * p["cm"] / (2 * math.pi * frequency * series)
    ratio = loop_gain(p, [frequency])[0]
    assert abs(ratio) == pytest.approx(expected, rel=0.01)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-90, abs=1)


def test_margin_of_one_pole():
    gain, pole = 1000.0, 1e3
    ratio = gain / (1 + 1j * FREQUENCIES / pole)
    dc_db, unity, margin = margin_of(ratio, FREQUENCIES)

    assert dc_db == pytest.approx(60, abs=1e-3)
    assert unity == pytest.approx(gain * pole, rel=1e-3)
    assert margin == pytest.approx(90, abs=1)


def test_margin_of_two_equal_poles():
    # |T| = 1 where 1 + (f/fp)^2 = 100, so f = fp sqrt(99) = 9950 Hz, and
    # the margin there is 180 - 2 atan(sqrt(99)) = 180 - 168.52 = 11.48 deg.
    gain, pole = 100.0, 1e3
    ratio = gain / (1 + 1j * FREQUENCIES / pole) ** 2
    dc_db, unity, margin = margin_of(ratio, FREQUENCIES)

    assert dc_db == pytest.approx(40, abs=1e-3)
    assert unity == pytest.approx(9950, rel=1e-3)
    assert margin == pytest.approx(11.48, abs=0.01)


def test_margin_below_one_at_dc_is_refused():
    with pytest.raises(SizingError, match="below one at the lowest frequency"):
        margin_of(0.5 / (1 + 1j * FREQUENCIES / 1e3), FREQUENCIES)


def test_margin_that_never_falls_below_one_is_refused():
    with pytest.raises(SizingError, match="does not fall below one"):
        margin_of(1e8 / (1 + 1j * FREQUENCIES / 1e3), FREQUENCIES)


# ---------------------------------------------------------------------------
# Kit mismatch coefficients
# ---------------------------------------------------------------------------

MOS_VALUES = {"nmos_delvto": 0.007, "nmos_factuo": 0.005, "pmos_delvto": 0.0045, "pmos_factuo": 0.004}
RPPD_LINE  = "+smm_rsh=1.5 "


def test_kit_gives_the_mos_coefficients():
    found = mos_coefficients()
    assert {name: entry["value"] for name, entry in found.items()} == MOS_VALUES
    assert found["nmos_delvto"]["parameter"] == "sg13g2_hv_nmos_delvto_mm"
    assert {entry["file"] for entry in found.values()} == {MOS_MISMATCH}


def test_kit_gives_the_rppd_sheet_mismatch():
    assert rppd_coefficient() == {"value": 1.5, "file": RESISTOR_MISMATCH, "parameter": "smm_rsh of rppd"}


def kit_copy(tmp_path, name, change):
    text = model_file(name).read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / name
    path.write_text(changed)
    return path


@pytest.mark.parametrize("name", list(MOS_VALUES))
def test_mos_file_without_a_parameter_is_refused(tmp_path, name):
    parameter = f"sg13g2_hv_{name}_mm"
    path = kit_copy(tmp_path, MOS_MISMATCH, lambda text: re.sub(rf"^\.param\s+{parameter}\b.*\n", "", text,
                                                                flags=re.M))
    with pytest.raises(SizingError, match=f"no parameter {parameter}$"):
        mos_coefficients(path)


def test_mos_file_with_a_garbled_value_is_refused(tmp_path):
    path = kit_copy(tmp_path, MOS_MISMATCH, lambda text: text.replace("delvto_mm  = 0.007", "delvto_mm  = 0.0o7"))
    with pytest.raises(SizingError, match="sg13g2_hv_nmos_delvto_mm"):
        mos_coefficients(path)


def test_rppd_without_its_own_line_is_refused(tmp_path):
    # rsil and rhigh keep their smm_rsh, which must not stand in for rppd's
    text = model_file(RESISTOR_MISMATCH).read_text()
    assert text.count(RPPD_LINE) == 1
    path = kit_copy(tmp_path, RESISTOR_MISMATCH, lambda text: re.sub(r"^\+smm_rsh=1\.5 .*\n", "", text, flags=re.M))
    with pytest.raises(SizingError, match="rppd has no smm_rsh"):
        rppd_coefficient(path)


@pytest.mark.parametrize(
    "garbled",
    [
        "+smm_rsh=one ",
        "+smm_rsh=1.5.0 ",
    ],
    ids=["word", "two_points"],
)
def test_rppd_with_a_garbled_value_is_refused(tmp_path, garbled):
    path = kit_copy(tmp_path, RESISTOR_MISMATCH, lambda text: text.replace(RPPD_LINE, garbled))
    with pytest.raises(SizingError, match="smm_rsh"):
        rppd_coefficient(path)


# ---------------------------------------------------------------------------
# Mismatch sigmas
# ---------------------------------------------------------------------------

def coefficient_table():
    return {"mos": {name: {"value": value} for name, value in MOS_VALUES.items()}, "rppd": {"value": 1.5}}


def test_divider_sigma_by_hand():
    stand_in = SimpleNamespace(
        spec=SimpleNamespace(divider_width=Quantity(2, "um"), divider_length=Quantity(20, "um")),
        coefficients=coefficient_table(), upper_units=59, lower_units=7, total_units=66)
    unit = 1.5 / 100 / math.sqrt(2 * 20)
    expected = (59 / 66) * unit * math.sqrt(1 / 59 + 1 / 7)

    assert ShuntSizing.divider_sigma(stand_in) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(8.4755e-4, rel=1e-4)


def test_offset_sigma_by_hand():
    tail, pair_gm, load_gm = 20e-9, 2.0e-7, 1.9e-7
    stand_in = SimpleNamespace(
        typical="tt", tail_ratio=37, least=1e-3, coefficients=coefficient_table(),
        pair={"w": 60e-6, "l": 8e-6}, mirror={"w": 80e-6, "l": 8e-6},
        tail_current=lambda corner, ratio: tail,
        quiescent=lambda corner, ratio: 0.2e-3,
        shunt_point=lambda corner, current: {"vgs": 0.57},
        amplifier=lambda corner, current, gate: {"pair": {"gm": pair_gm}, "diode": {"gm": load_gm}})
    threshold = 0.0045**2 / 480 + (load_gm / pair_gm) ** 2 * 0.007**2 / 640
    mobility = (tail / 2 / pair_gm) ** 2 * (0.004**2 / 480 + 0.005**2 / 640)

    assert ShuntSizing.offset_sigma(stand_in) == pytest.approx(math.sqrt(2 * (threshold + mobility)), rel=1e-12)


def test_case_offset_follows_from_its_operating_point(case):
    # The written input offset against the pair (MEA1) and load diode (MEN1)
    # of the written tt operating point at 1 mA, the tail current of tt and
    # the device areas in um^2, with the kit's coefficients of the case.
    devices = case["devices"]
    point = case["operating_point"]["points"][0]
    assert point["iin_a"] == 0.001
    pair_gm, load_gm = point["devices"]["MEA1"]["gm_s"], point["devices"]["MEN1"]["gm_s"]
    tail = case["corners"]["tt"]["tail_current_a"]
    area_p = devices["pair"]["w"] * devices["pair"]["l"] * 1e12
    area_n = devices["load"]["w"] * devices["load"]["l"] * 1e12
    k = {name: entry["value"] for name, entry in case["predicted"]["offset_coefficients"]["mos"].items()}
    assert k == MOS_VALUES

    threshold = k["pmos_delvto"] ** 2 / area_p + (load_gm / pair_gm) ** 2 * k["nmos_delvto"] ** 2 / area_n
    mobility = (tail / 2 / pair_gm) ** 2 * (k["pmos_factuo"] ** 2 / area_p + k["nmos_factuo"] ** 2 / area_n)
    regulation = case["predicted"]["regulation"]
    assert regulation["offset_input_v"] == pytest.approx(math.sqrt(2 * (threshold + mobility)), rel=1e-6)


def test_case_budget_lines_add_up(case):
    regulation = case["predicted"]["regulation"]
    lines = regulation["lines_v"]
    random = math.hypot(lines["offset"], lines["divider"])

    assert lines["offset"] == pytest.approx(case["gain"] * regulation["offset_input_v"], rel=1e-6)
    assert lines["divider"] == pytest.approx(3.3 * regulation["divider_gain_sigma"], rel=1e-6)
    assert lines["sum"] == pytest.approx(lines["static"] + lines["load"] + 4 * random, rel=1e-6)


# ---------------------------------------------------------------------------
# End to end
# ---------------------------------------------------------------------------

# sizing from the swept tables, about 20 s with the sweep
END_TO_END = pytest.mark.slow

@pytest.fixture(scope="module")
def design():
    return load_design(SPEC, LIMITS)


def with_reference(build):
    (build / "bandgap").mkdir(parents=True)
    shutil.copy(SIZING_CASE, build / "bandgap" / "sizing.json")
    return build


@pytest.fixture(scope="module")
def sized(design, tables, tmp_path_factory):
    build = with_reference(tmp_path_factory.mktemp("shunt") / "build")
    write_sizing(*design, build / "shunt", tables)
    return json.loads((build / "shunt" / "sizing.json").read_text())


def test_bandgap_case_serves_as_the_reference():
    corners = json.loads(SIZING_CASE.read_text())["corners"]
    assert sorted(corners) == sorted(CORNERS)
    for entry in corners.values():
        assert math.isfinite(entry["vref_v"]) and entry["idd_a"] > 0


@END_TO_END
def test_sizing_sets_the_divider(sized):
    assert sized["resistors"]["R5"]["segments"] == 59
    assert sized["resistors"]["R6"]["segments"] == 7


@END_TO_END
def test_sizing_holds_the_margin_everywhere(sized):
    assert sorted(sized["corners"]) == sorted(CORNERS)
    for corner, entry in sized["corners"].items():
        assert len(entry["loop"]) == 14, corner
        for point, loop in entry["loop"].items():
            assert loop["phase_margin_deg"] >= 45, f"{corner} {point}"


@END_TO_END
def test_sizing_keeps_the_budget(sized):
    assert sized["predicted"]["regulation"]["lines_v"]["sum"] < 0.033


@END_TO_END
def test_sizing_describes_every_device(sized):
    points = sized["operating_point"]["points"]
    assert [point["iin_a"] for point in points] == [0.001, 0.01]
    for point in points:
        for name, device in point["devices"].items():
            assert device["model"] in (NMOS, PMOS), name
            assert device["region"] in ("saturation", "off"), name
            assert math.isfinite(device["id_a"]), name


def test_sizing_without_the_bandgap_writes_nothing(design, tmp_path):
    with pytest.raises(SizingError, match=r"bandgap/sizing\.json is missing"):
        write_sizing(*design, tmp_path / "shunt", {NMOS: None, PMOS: None})
    assert list(tmp_path.iterdir()) == []


@END_TO_END
def test_spec_without_the_stability_row_is_refused(design, tables, tmp_path):
    spec, corners = design
    spec = replace(spec, targets=tuple(target for target in spec.targets if target.row != "stability"))
    assert Target("stability", "deg", min=45) not in spec.targets
    with pytest.raises(SizingError, match="stability"):
        write_sizing(spec, corners, with_reference(tmp_path) / "shunt", tables)
