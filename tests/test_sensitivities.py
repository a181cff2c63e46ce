# ---------------------------------------------------------------------------
# test_sensitivities.py   VREF sensitivities against moved dc runs
# ---------------------------------------------------------------------------

import json
import re

import pytest

from seawall.checks import cell_body, closed_loop_deck, run_deck
from seawall.symbolic import evaluate, sensitivities

TYPICAL   = "tt"
TOLERANCE = 0.15
THRESHOLD = 1e-3
SHEET     = 0.02
OFFSET    = 1e-3


@pytest.fixture(scope="module")
def emitted(built_case):
    sizing = json.loads((built_case / "sizing.json").read_text())
    return sizing, cell_body(built_case / "bandgap.spice", "bandgap")


def vref(body, corner, folder):
    return run_deck(closed_loop_deck(body, corner), folder, ("vref_row_v", "vref_v", "idd_a"))["vref_row_v"]


def replaced(body, pattern, replacement, count=1):
    text = "\n".join(body)
    changed, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert found == count, pattern
    return changed.splitlines()


# ---------------------------------------------------------------------------
# Moved decks
# ---------------------------------------------------------------------------

# Each deck moves one quantity with an ideal element, which stays in the test.
def threshold_moved(body, sizing):
    body = replaced(body, r"^(XM3_1) NCTAT NCTAT ", r"\1 NCTAT G3MOVED ")
    return body + [f"VTHRESHOLD NCTAT G3MOVED {THRESHOLD:g}"]


def branch_sheet_moved(body, sizing):
    r1, r2 = (sizing["resistors"][name]["ohms"] * SHEET for name in ("R1", "R2"))
    body = replaced(body, r"^(XR1_\d+ R1_\d+) VB ", r"\1 VBMOVED ")
    body = replaced(body, r"^(XR2_\d+ R2_\d+) VBG ", r"\1 VBGMOVED ")
    return body + [f"RSHEET1 VBMOVED VB {r1:.6g}", f"RSHEET2 VBGMOVED VBG {r2:.6g}"]


def divider_sheet_moved(body, sizing):
    r3, r4 = (sizing["resistors"][name]["ohms"] * SHEET for name in ("R3", "R4"))
    body = replaced(body, r"^(XR3_1) VBG ", r"\1 VBGMOVED ")
    body = replaced(body, r"^(XR4_\d+ R4_\d+) VSS ", r"\1 R4MOVED ")
    return body + [f"RSHEET3 VBG VBGMOVED {r3:.6g}", f"RSHEET4 R4MOVED VSS {r4:.6g}"]


def offset_moved(body, sizing):
    # the amplifier then holds VA one offset above VB, which adds it across R1
    body = replaced(body, r"^(XMI1 F1) VA ", r"\1 VAMOVED ")
    return body + [f"VOFFSET VAMOVED VA {OFFSET:g}"]


MOVES = {
    "threshold_m3_v_per_v":     (threshold_moved,     THRESHOLD),
    "sheet_branch_v_per_unit":  (branch_sheet_moved,  SHEET),
    "sheet_divider_v_per_unit": (divider_sheet_moved, SHEET),
    "offset_v_per_v":           (offset_moved,        OFFSET),
}


@pytest.mark.parametrize("quantity", list(MOVES))
def test_sensitivity_against_a_moved_dc_run(emitted, tmp_path, quantity):
    sizing, body = emitted
    corner = sizing["corners"][TYPICAL]
    move, step = MOVES[quantity]
    predicted = sensitivities(sizing["symbolic"][TYPICAL]["parameters"])[quantity] * step

    measured = vref(move(body, sizing), corner, tmp_path / "moved") - vref(body, corner, tmp_path / "base")
    assert measured == pytest.approx(predicted, rel=TOLERANCE), (measured, predicted)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def test_sensitivities_against_finite_differences(emitted):
    sizing, _ = emitted
    parameters = sizing["symbolic"][TYPICAL]["parameters"]
    found = sensitivities(parameters)
    base = evaluate(parameters)["vref_v"]

    def moved(**changes):
        return (evaluate(dict(parameters, **changes))["vref_v"] - base)

    assert found["threshold_m3_v_per_v"] == pytest.approx(moved(v3=parameters["v3"] + 1e-6) / 1e-6, rel=1e-3)
    assert found["sheet_branch_v_per_unit"] == pytest.approx(
        moved(r1=parameters["r1"] * (1 + 1e-6), r2=parameters["r2"] * (1 + 1e-6)) / 1e-6, rel=1e-3)
    assert found["sheet_divider_v_per_unit"] == pytest.approx(
        moved(divider=parameters["divider"] * (1 + 1e-6)) / 1e-6, rel=1e-3)
    assert found["slope_factor_v_per_unit"] == pytest.approx(moved(n0=parameters["n0"] + 1e-6) / 1e-6, rel=1e-3)


def test_sizing_writes_the_sensitivities_of_the_model(emitted):
    sizing, _ = emitted
    written = sizing["sensitivities"]["per_quantity"]
    for quantity, value in sensitivities(sizing["symbolic"][TYPICAL]["parameters"]).items():
        assert written[quantity] == pytest.approx(value, rel=1e-6), quantity


def test_contributions_make_up_the_spread(emitted):
    spread = emitted[0]["sensitivities"]["spread"]
    assert spread["high"] == "ss_cold_resbcs" and spread["low"] == "ff_hot_reswcs"
    assert spread["model_v"] == pytest.approx(spread["predicted_v"], abs=0.5e-3)
    assert sum(spread["contributions_v"].values()) == pytest.approx(spread["model_v"], abs=1e-3)
    assert max(spread["contributions_v"], key=spread["contributions_v"].get) == "threshold_m3"
