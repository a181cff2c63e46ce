# ---------------------------------------------------------------------------
# test_sensitivities.py   VREF sensitivities, their moved dc runs and spread shares
# ---------------------------------------------------------------------------

import json
import math
import re
from types import SimpleNamespace

import pytest

from conftest import SIZING_CASE
from seawall.checks import cell_body, closed_loop_deck, run_deck
from seawall.sizing import SizingError
from seawall.sizing.bandgap import spread_entry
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
    assert spread["high"] == "tt" and spread["low"] == "ss_cold_resbcs"
    assert spread["model_v"] == pytest.approx(spread["predicted_v"], abs=0.5e-3)
    assert sum(spread["contributions_v"].values()) == pytest.approx(spread["model_v"], abs=1e-3)
    assert max(spread["contributions_v"], key=spread["contributions_v"].get) == "slope_factor"
    assert min(spread["contributions_v"], key=spread["contributions_v"].get) == "threshold_m3"


# ---------------------------------------------------------------------------
# Shares of the spread
# ---------------------------------------------------------------------------

SHARE_BAND = 0.2
HIGH       = "ss_cold_resbcs"
LOW        = "ff_hot_reswcs"


def unchanged(step):
    return step


# Each share with its sensitivity, its step and the step in the sensitivity's
# unit. The sheet steps are ratios of the high corner to the low one, and the
# logarithm is their relative step taken alike from either end.
SHARES = {
    "threshold_m3":  ("threshold_m3_v_per_v",     "threshold_m3_v", unchanged),
    "sheet_branch":  ("sheet_branch_v_per_unit",  "sheet_ratio",    math.log),
    "sheet_divider": ("sheet_divider_v_per_unit", "divider_ratio",  math.log),
    "slope_factor":  ("slope_factor_v_per_unit",  "slope_factor",   unchanged),
}


def number(mapping, field, where):
    if not isinstance(mapping, dict) or field not in mapping:
        raise ValueError(f"{where} has no field {field}")
    value = mapping[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}.{field} is {value!r}, not a finite number")
    return value


def expected_shares(spread, per_quantity):
    """Each share's sensitivity times its step, in volts."""
    expected = {}
    for share, (quantity, field, in_unit) in SHARES.items():
        step = number(spread.get("steps"), field, "spread.steps")
        if in_unit is math.log and step <= 0:
            raise ValueError(f"spread.steps.{field} is {step!r}, not a ratio above zero")
        expected[share] = number(per_quantity, quantity, "per_quantity") * in_unit(step)
    return expected


def shares_off(spread, per_quantity):
    """Shares that lie outside the band around their sensitivity times their step."""
    expected = expected_shares(spread, per_quantity)
    shares = spread.get("contributions_v")
    if not isinstance(shares, dict):
        raise ValueError("spread has no field contributions_v")
    unknown = sorted(set(shares) - set(SHARES))
    if unknown:
        raise ValueError(f"spread.contributions_v holds {', '.join(unknown)}, which no sensitivity drives")
    off = {}
    for share, value in expected.items():
        found = number(shares, share, "spread.contributions_v")
        if abs(found - value) > SHARE_BAND * abs(value):
            off[share] = (found, value)
    return off


class SpreadCore:
    """The figures of a core that spread_entry reads, with one parameter set a corner."""

    def __init__(self, parameters, order):
        self.nominal = 27.0
        self.parameters = parameters
        self.corners = [SimpleNamespace(name=name) for name in order]
        self.vref_at = {name: evaluate(values)["vref_v"] for name, values in parameters.items()}

    def at_temperature(self, corner, temperature):
        return corner

    def symbolic_parameters(self, corner):
        return dict(self.parameters[corner.name])


def committed_case():
    return json.loads(SIZING_CASE.read_text())


def corner_parameters():
    """tt of the committed case, and two corners half its spread steps either side."""
    case = committed_case()
    typical = case["symbolic"][TYPICAL]["parameters"]
    steps = case["sensitivities"]["spread"]["steps"]

    def moved(side):
        parameters = dict(typical)
        parameters["v3"] += side * steps["threshold_m3_v"] / 2
        for name in ("r1", "r2"):
            parameters[name] *= steps["sheet_ratio"] ** (side / 2)
        parameters["divider"] *= steps["divider_ratio"] ** (side / 2)
        parameters["n0"] += side * steps["slope_factor"] / 2
        return parameters

    return {TYPICAL: typical, HIGH: moved(1), LOW: moved(-1)}


def spread_of(factors):
    """A spread whose shares are their expected figures times the factors given."""
    spread = json.loads(json.dumps(committed_case()["sensitivities"]))
    expected = expected_shares(spread["spread"], spread["per_quantity"])
    spread["spread"]["contributions_v"] = {share: value * factors.get(share, 1.0)
                                          for share, value in expected.items()}
    return spread


def test_committed_shares_follow_their_sensitivities():
    entry = committed_case()["sensitivities"]
    assert shares_off(entry["spread"], entry["per_quantity"]) == {}


@pytest.mark.parametrize("order", [(TYPICAL, HIGH, LOW), (LOW, HIGH, TYPICAL)], ids=["listed", "reversed"])
def test_spread_entry_shares_follow_their_sensitivities(order):
    entry = spread_entry(SpreadCore(corner_parameters(), order))
    spread = entry["spread"]

    assert (spread["high"], spread["low"]) == (HIGH, LOW)
    assert spread["model_v"] > 0
    assert shares_off(spread, entry["per_quantity"]) == {}


@pytest.mark.parametrize("share", list(SHARES))
@pytest.mark.parametrize("factor, off", [(1.199, False), (1.201, True), (0.801, False), (0.799, True),
                                         (-1.0, True)], ids=["above_inside", "above_past", "below_inside",
                                                             "below_past", "sign_flipped"])
def test_share_band_edges(share, factor, off):
    entry = spread_of({share: factor})
    assert set(shares_off(entry["spread"], entry["per_quantity"])) == ({share} if off else set())


def test_share_check_names_both_of_two_swapped_shares():
    entry = spread_of({})
    shares = entry["spread"]["contributions_v"]
    shares["sheet_branch"], shares["sheet_divider"] = shares["sheet_divider"], shares["sheet_branch"]
    assert set(shares_off(entry["spread"], entry["per_quantity"])) == {"sheet_branch", "sheet_divider"}


@pytest.mark.parametrize("where, field, value, message", [
    ("steps",           "sheet_ratio",          None,         r"spread.steps has no field sheet_ratio"),
    ("steps",           "divider_ratio",        0.0,          r"spread.steps.divider_ratio is 0.0, not a ratio"),
    ("steps",           "slope_factor",         "-0.27",      r"spread.steps.slope_factor is '-0.27', not a finite"),
    ("per_quantity",    "threshold_m3_v_per_v", None,         r"per_quantity has no field threshold_m3_v_per_v"),
    ("per_quantity",    "sheet_branch_v_per_unit", math.nan,  r"per_quantity.sheet_branch_v_per_unit is nan"),
    ("contributions_v", "slope_factor",         None,         r"spread.contributions_v has no field slope_factor"),
    ("contributions_v", "sheet_divider",        True,         r"spread.contributions_v.sheet_divider is True"),
    ("contributions_v", "offset",               1e-3,         r"spread.contributions_v holds offset, which no"),
])
def test_share_check_refuses_a_missing_or_garbled_field(where, field, value, message):
    entry = spread_of({})
    mapping = entry["per_quantity"] if where == "per_quantity" else entry["spread"][where]
    if value is None:
        del mapping[field]
    else:
        mapping[field] = value
    with pytest.raises(ValueError, match=message):
        shares_off(entry["spread"], entry["per_quantity"])


def test_spread_entry_refuses_a_corner_without_its_slope_factor():
    core = SpreadCore(corner_parameters(), (TYPICAL, HIGH, LOW))
    del core.parameters[LOW]["n0"]
    with pytest.raises(SizingError, match="misses n0"):
        spread_entry(core)
