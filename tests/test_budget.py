# ---------------------------------------------------------------------------
# test_budget.py   mismatch budget of VREF and its holds
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil

import pytest

from conftest import CASES
from seawall.budget import (
    MOVE_SIGMAS,
    RUN_SHARE,
    BudgetError,
    hold_line,
    hold_sum,
    largest_line,
    lines_to_run,
    moved_body,
    moves,
    read_budget,
    read_samples,
    unmatched_body,
)
from seawall.sizing import SizingError
from seawall.sizing.bandgap import mismatch_budget, mismatch_coefficients

FIGURES   = CASES / "budget_figures.json"
MOS       = CASES / "budget_moshv_mismatch.lib"
RESISTORS = CASES / "budget_resistors_mismatch.lib"
SAMPLES   = [CASES / f"budget_sample_{seed}.txt" for seed in (1, 2, 3)]

STAND_IN = {"nmos_delvto": 0.0071, "nmos_factuo": 0.0052, "nmos_dw": 3.1e-9, "nmos_dl": 3.3e-9,
            "pmos_delvto": 0.0047, "pmos_factuo": 0.0043, "pmos_dw": 3.5e-9, "pmos_dl": 3.7e-9}


@pytest.fixture(scope="module")
def budget():
    case = json.loads(FIGURES.read_text())
    return mismatch_budget(case["figures"], case["sizes"], mismatch_coefficients(MOS, RESISTORS))


def record(budget):
    return {"mismatch": json.loads(json.dumps(budget))}


def term_of(line, side, parameter):
    found = [term for term in line["terms"] if term["side"] == side and term["parameter"] == parameter]
    assert len(found) == 1, (side, parameter)
    return found[0]


# ---------------------------------------------------------------------------
# Kit coefficients
# ---------------------------------------------------------------------------

def test_stand_in_coefficients_reach_their_lines(budget):
    sinks = term_of(budget["lines"]["sinks"], "MN1", "sg13g2_hv_nmos_delvto_mm")
    pair = term_of(budget["lines"]["input"], "MI1", "sg13g2_hv_pmos_delvto_mm")
    mirror = term_of(budget["lines"]["mirrors"], "MP3", "sg13g2_hv_pmos_factuo_mm")
    divider = term_of(budget["lines"]["divider"], "R4", "smm_rsh of rppd")

    # the sinks are two 1.75 um by 4 um units a side, the pair 19.7 um by 2 um
    assert sinks["coefficient"] == STAND_IN["nmos_delvto"] and sinks["file"] == MOS.name
    assert sinks["sigma"] == pytest.approx(0.0071 / math.sqrt(7.0) / math.sqrt(2), rel=1e-9)
    assert pair["coefficient"] == STAND_IN["pmos_delvto"]
    assert pair["sigma"] == pytest.approx(0.0047 / math.sqrt(39.4), rel=1e-9)
    assert mirror["coefficient"] == STAND_IN["pmos_factuo"]
    assert divider["coefficient"] == 1.7 and divider["file"] == RESISTORS.name


def test_every_term_is_its_sigma_times_its_sensitivity(budget):
    for name, line in budget["lines"].items():
        for term in line["terms"]:
            assert term["value_v"] == pytest.approx(abs(term["sigma"] * term["sensitivity_v"]), rel=1e-12), name
    assert budget["sum_v"] == pytest.approx(math.sqrt(sum(line["value_v"] ** 2
                                                          for line in budget["lines"].values())))


@pytest.mark.parametrize("name", list(STAND_IN))
def test_missing_mos_coefficient_is_refused(tmp_path, name):
    parameter = f"sg13g2_hv_{name}_mm"
    path = tmp_path / MOS.name
    path.write_text(re.sub(rf"^\.param\s+{parameter}\b.*\n", "", MOS.read_text(), flags=re.M))
    with pytest.raises(SizingError, match=f"no parameter {parameter}$"):
        mismatch_coefficients(path, RESISTORS)


@pytest.mark.parametrize("name", ["smm_rsh", "smm_w", "smm_l"])
def test_missing_rppd_coefficient_is_refused(tmp_path, name):
    # rhigh keeps its own line, which must not stand in for rppd's
    path = tmp_path / RESISTORS.name
    text = RESISTORS.read_text()
    rppd = text.index(".subckt rppd")
    path.write_text(text[:rppd] + re.sub(rf"^\+{name}=.*\n", "", text[rppd:], flags=re.M))
    with pytest.raises(SizingError, match=f"rppd has no {name}$"):
        mismatch_coefficients(MOS, path)


# ---------------------------------------------------------------------------
# Budget record
# ---------------------------------------------------------------------------

def test_record_reads_back(budget):
    lines, total = read_budget(record(budget))
    assert total == pytest.approx(budget["sum_v"], rel=1e-12)
    assert sum(line["share"] for line in lines.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("field", ["sensitivity_v", "sigma", "parameter", "file"])
def test_term_without_a_field_is_refused(budget, field):
    sizing = record(budget)
    del sizing["mismatch"]["lines"]["sinks"]["terms"][0][field]
    with pytest.raises(BudgetError, match=rf"mismatch\.lines\.sinks\.terms\[0\] has no {field}$"):
        read_budget(sizing)


def test_garbled_sensitivity_is_refused(budget):
    sizing = record(budget)
    sizing["mismatch"]["lines"]["input"]["terms"][1]["sensitivity_v"] = "2.45"
    with pytest.raises(BudgetError, match=r"input\.terms\[1\]\.sensitivity_v is '2\.45'"):
        read_budget(sizing)


def test_line_that_is_not_the_sum_of_its_terms_is_refused(budget):
    sizing = record(budget)
    sizing["mismatch"]["lines"]["pair"]["value_v"] *= 1.01
    with pytest.raises(BudgetError, match=r"mismatch\.lines\.pair\.value_v"):
        read_budget(sizing)


def test_largest_line_in_either_order():
    small, large = {"value_v": 2.5e-3}, {"value_v": 6.5e-3}
    assert largest_line({"pair": small, "sinks": large}) == "sinks"
    assert largest_line({"sinks": large, "pair": small}) == "sinks"


def test_lines_to_run_by_their_share():
    lines = {"above": {"share": RUN_SHARE * 1.001}, "below": {"share": RUN_SHARE * 0.999}}
    assert lines_to_run(lines) == (["above"], ["below"])


# ---------------------------------------------------------------------------
# Holds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize(
    "ratio, passed",
    [
        (1.1999, True),
        (1.2001, False),
        (0.8001, True),
        (0.7999, False),
    ],
    ids=["high_inside", "high_past", "low_inside", "low_past"],
)
def test_sum_against_the_sample_sigma(ratio, passed):
    sigma = 7.9e-3
    assert hold_sum(ratio * sigma, sigma)["passed"] is passed


def test_sample_sigma_at_085_of_the_budget_passes():
    total = 7.92e-3
    assert hold_sum(total, 0.85 * total)["passed"] is True


@pytest.mark.parametrize(
    "ratio, passed",
    [
        (1.1999, True),
        (1.2001, False),
        (0.8001, True),
        (0.7999, False),
    ],
    ids=["high_inside", "high_past", "low_inside", "low_past"],
)
def test_line_against_its_moved_runs(ratio, passed):
    line = 2.5e-3
    step = ratio * line * MOVE_SIGMAS
    assert hold_line(line, 0.35 + step, 0.35 - step)["passed"] is passed


def test_moved_run_that_gave_no_number_is_refused():
    with pytest.raises(BudgetError, match="lowered run gave VREF of nan"):
        hold_line(2.5e-3, 0.36, math.nan)


# ---------------------------------------------------------------------------
# Moved decks
# ---------------------------------------------------------------------------

BODY = ["XMN1_1 F1 VBN VSS VSS sg13_hv_nmos w=1.75u l=4u ng=1",
        "XMN2_1 F2 VBN VSS VSS sg13_hv_nmos w=1.75u l=4u ng=1",
        "XR1_1 NPAIR R1_1 VSS rppd w=1u l=20u b=0",
        "XCC_1 GATE VDD cap_cmim w=33.35u l=33.35u"]


def test_moves_step_the_line_by_ten_sigmas(budget):
    line = budget["lines"]["sinks"]
    steps = moves(line["terms"], line["value_v"], MOVE_SIGMAS)
    sides = {(term["side"], term["quantity"]): term["sensitivity_v"] for term in line["terms"]}
    per_device = {(device, term["quantity"]): term["side"] for term in line["terms"] for device in term["devices"]}

    # each side's devices move alike, so one of them carries the side's step
    moved = {}
    for (device, quantity), step in steps.items():
        moved[(per_device[(device, quantity)], quantity)] = step
    assert sum(sides[key] * step for key, step in moved.items()) == pytest.approx(MOVE_SIGMAS * line["value_v"])


def test_moved_body_shifts_gates_widths_and_lengths():
    body = moved_body(BODY, {("MN1_1", "threshold"): 0.02, ("MN2_1", "current"): -0.1,
                             ("R1_1", "resistance"): 0.05})
    assert body[0] == "XMN1_1 F1 VBN_SHIFT_MN1_1 VSS VSS sg13_hv_nmos w=1.75u l=4u ng=1"
    assert body[1] == "XMN2_1 F2 VBN VSS VSS sg13_hv_nmos w=1.575u l=4u ng=1"
    assert body[2] == "XR1_1 NPAIR R1_1 VSS rppd w=1u l=21u b=0"
    assert body[4] == "VSHIFT_MN1_1 VBN_SHIFT_MN1_1 VBN 0.02"


def test_moved_body_refuses_a_device_it_cannot_find():
    with pytest.raises(BudgetError, match="0 instances XMN3_1"):
        moved_body(BODY, {("MN3_1", "threshold"): 0.02})


def test_sinks_alone_keep_their_mismatch():
    body = unmatched_body(BODY, {"MN1_1", "MN2_1"})
    assert body[:2] == BODY[:2]
    assert body[2] == BODY[2] + " mm_ok=0"
    assert body[3] == BODY[3]


# ---------------------------------------------------------------------------
# Sample runs
# ---------------------------------------------------------------------------

def sample_runs(tmp_path):
    """The three sample logs laid out as signoff leaves them."""
    folder = tmp_path / "samples"
    for seed, case in enumerate(SAMPLES, start=1):
        run = folder / f"tt_temp_27_sample_{seed}"
        run.mkdir(parents=True)
        shutil.copy(case, run / "run.log")
    return folder


def test_samples_read_in_seed_order(tmp_path):
    found = read_samples(sample_runs(tmp_path), 3)
    assert found == pytest.approx([0.35438625824, 0.35025237153, 0.35640459787], rel=1e-12)


def samples_copy(tmp_path, change):
    folder = sample_runs(tmp_path)
    log = folder / "tt_temp_27_sample_2" / "run.log"
    text = log.read_text()
    changed = change(text)
    assert changed != text
    log.write_text(changed)
    return folder


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("vref_mv = 3.5025237153e+02", "vref_mv = 3.50252.37e+02"),
         r"sample_2/run.log: line 4 gives vref_mv as '3\.50252\.37e\+02', not a number"),
        (lambda text: text.replace("vref_mv = 3.5025237153e+02\n", ""),
         r"sample_2/run.log: 0 lines give vref_mv"),
        (lambda text: text + "vref_mv = 3.5025237153e+02\n",
         r"sample_2/run.log: 2 lines give vref_mv"),
    ],
    ids=["garbled_number", "no_value", "twice"],
)
def test_garbled_run_output_is_refused(tmp_path, change, message):
    with pytest.raises(BudgetError, match=message):
        read_samples(samples_copy(tmp_path, change), 3)


def test_missing_sample_is_refused(tmp_path):
    folder = sample_runs(tmp_path)
    shutil.rmtree(folder / "tt_temp_27_sample_3")
    with pytest.raises(BudgetError, match="no run for sample 3 of 3"):
        read_samples(folder, 3)
    (folder / "tt_temp_27_sample_3").mkdir()
    with pytest.raises(BudgetError, match="sample_3/run.log: run log is missing"):
        read_samples(folder, 3)
