# ---------------------------------------------------------------------------
# test_checks.py   ngspice checks of the sized bandgap
# ---------------------------------------------------------------------------

import json
import shutil

import pytest

from conftest import REPOSITORY, seawall
from seawall.checks import (CheckError, cell_body, read_json, check_symbolic, compare_operating_point, corner_holds,
                            read_results)

CURRENT = 1e-6
GM      = 2e-5

ABOVE_OUTSIDE = 1.1001
BELOW_OUTSIDE = 0.8999
ABOVE_INSIDE  = 1.0999
BELOW_INSIDE  = 0.9001

MARGINS      = [(ABOVE_OUTSIDE, False), (BELOW_OUTSIDE, False), (ABOVE_INSIDE, True), (BELOW_INSIDE, True)]
MARGIN_NAMES = ["10.01 % above", "10.01 % below", "9.99 % above", "9.99 % below"]

VREF   = 0.35
SUPPLY = 1e-5

VREF_MARGINS      = [(1.99e-3, True), (-1.99e-3, True), (2.01e-3, False), (-2.01e-3, False)]
VREF_MARGIN_NAMES = ["1.99 mV above", "1.99 mV below", "2.01 mV above", "2.01 mV below"]


@pytest.fixture(scope="module")
def sized(tmp_path_factory, tables_dir):
    build = tmp_path_factory.mktemp("checks") / "build"
    result = seawall("size", REPOSITORY / "specs" / "bandgap.py", "--build", build, "--tables", tables_dir)
    assert result.returncode == 0, result.stderr
    return build / "bandgap"


def netlisted_copy(block, build):
    """A copy of the sized block with its netlists and layouts."""
    shutil.copytree(block, build / "bandgap")
    for stage in ("netlist", "layout"):
        result = seawall(stage, "bandgap", "--build", build)
        assert result.returncode == 0, result.stderr
    return build / "bandgap"


@pytest.fixture(scope="module")
def checked(sized, tmp_path_factory):
    build = tmp_path_factory.mktemp("whole_run") / "build"
    block = netlisted_copy(sized, build)
    result = seawall("check", "bandgap", "--build", build)
    return block, result


# ---------------------------------------------------------------------------
# Operating point, one device at a time
# ---------------------------------------------------------------------------

def saturation(current=CURRENT, gm=GM):
    return {"M5": {"region": "saturation", "id_a": CURRENT, "gm_s": GM}}, {"m5_id": current, "m5_gm": gm}


@pytest.mark.parametrize("factor, passes", MARGINS, ids=MARGIN_NAMES)
def test_saturation_current(factor, passes):
    devices, simulated = saturation(current=CURRENT / factor)
    assert compare_operating_point(devices, simulated)[0]["passed"] is passes


@pytest.mark.parametrize("factor, passes", MARGINS, ids=MARGIN_NAMES)
def test_saturation_transconductance(factor, passes):
    devices, simulated = saturation(gm=GM / factor)
    assert compare_operating_point(devices, simulated)[0]["passed"] is passes


@pytest.mark.parametrize("factor, passes", MARGINS, ids=MARGIN_NAMES)
def test_triode_current_only(factor, passes):
    devices = {"MS1": {"region": "triode", "id_a": CURRENT, "gm_s": GM}}
    simulated = {"ms1_id": CURRENT / factor, "ms1_gm": 1e3}

    row = compare_operating_point(devices, simulated)[0]

    assert row["passed"] is passes
    assert "gm_s" not in row


@pytest.mark.parametrize("current, passes", [(0.99e-9, True), (1.01e-9, False)])
def test_off_device(current, passes):
    devices = {"MD_1": {"region": "off", "id_a": 0.0, "gm_s": 0.0}}
    assert compare_operating_point(devices, {"md_1_id": current, "md_1_gm": 0.0})[0]["passed"] is passes


def test_unknown_region():
    devices = {"M5": {"region": "subthreshold", "id_a": CURRENT, "gm_s": GM}}

    with pytest.raises(CheckError, match="M5"):
        compare_operating_point(devices, {"m5_id": CURRENT, "m5_gm": GM})


# ---------------------------------------------------------------------------
# Closed-loop corner row
# ---------------------------------------------------------------------------

def corner_row(**changed):
    row = {"predicted_vref_27c_v": VREF,   "simulated_vref_27c_v": VREF,
           "predicted_vref_v":     VREF,   "simulated_vref_v":     VREF,
           "predicted_idd_a":      SUPPLY, "simulated_idd_a":      SUPPLY}
    return {**row, **changed}


@pytest.mark.parametrize("offset, passes", VREF_MARGINS, ids=VREF_MARGIN_NAMES)
@pytest.mark.parametrize("simulated", ["simulated_vref_27c_v", "simulated_vref_v"], ids=["27 C", "own temperature"])
def test_corner_vref(simulated, offset, passes):
    assert corner_holds(corner_row(**{simulated: VREF + offset})) is passes


# Predictions 0.9001 and 1.1001 times the simulated current tell a limit
# taken from the simulated value apart from one taken from the prediction.
@pytest.mark.parametrize("factor, passes", MARGINS, ids=MARGIN_NAMES)
def test_corner_supply_current(factor, passes):
    assert corner_holds(corner_row(predicted_idd_a=SUPPLY * factor)) is passes


@pytest.mark.parametrize("name", list(corner_row()))
def test_corner_missing_field(name):
    row = corner_row()
    del row[name]

    with pytest.raises(CheckError, match=f"no value for {name}"):
        corner_holds(row)


@pytest.mark.parametrize("value", ["0.35", None, float("nan"), True], ids=["text", "none", "nan", "boolean"])
@pytest.mark.parametrize("name", list(corner_row()))
def test_corner_garbled_field(name, value):
    with pytest.raises(CheckError, match=f"{name} is .* not a finite number"):
        corner_holds(corner_row(**{name: value}))


# ---------------------------------------------------------------------------
# Results file
# ---------------------------------------------------------------------------

NAMES = ("vref_row_v", "vref_v", "idd_a")


def results(tmp_path, text):
    path = tmp_path / "results.txt"
    path.write_text(text)
    return path


def test_good_results(tmp_path):
    path = results(tmp_path, "vref_row_v = 0.350203\nvref_v = 0.350203\n\nidd_a = 1.05506E-05\n")
    assert read_results(path, NAMES) == {"vref_row_v": 0.350203, "vref_v": 0.350203, "idd_a": 1.05506e-05}


def test_garbled_line(tmp_path):
    path = results(tmp_path, "vref_row_v = 0.350203\nvref_v 0.350203\nidd_a = 1.05506E-05\n")

    with pytest.raises(CheckError) as error:
        read_results(path, NAMES)

    assert f"{path}:2:" in str(error.value)


def test_missing_name(tmp_path):
    path = results(tmp_path, "vref_row_v = 0.350203\nidd_a = 1.05506E-05\n")

    with pytest.raises(CheckError, match="vref_v"):
        read_results(path, NAMES)


def test_name_given_twice(tmp_path):
    path = results(tmp_path, "vref_row_v = 0.350203\nvref_v = 0.35\nvref_v = 0.36\nidd_a = 1.05506E-05\n")

    with pytest.raises(CheckError, match="twice"):
        read_results(path, NAMES)


def test_missing_results_file(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        read_results(tmp_path / "results.txt", NAMES)


@pytest.mark.parametrize("value", ["nan", "1e999"])
def test_unusable_number(tmp_path, value):
    path = results(tmp_path, f"vref_row_v = 0.350203\nvref_v = {value}\nidd_a = 1.05506E-05\n")

    with pytest.raises(CheckError, match=f"{path}:2:"):
        read_results(path, NAMES)


# ---------------------------------------------------------------------------
# Cell body of the netlist
# ---------------------------------------------------------------------------

CELL = ".subckt bandgap VDD VSS VREF\nXM1 VA VA VSS VSS sg13_hv_nmos w=50u l=1u ng=5\n.ends bandgap\n"


def test_single_cell_body(tmp_path):
    path = tmp_path / "bandgap.spice"
    path.write_text("* bandgap\n\n" + CELL)

    assert cell_body(path, "bandgap") == ["XM1 VA VA VSS VSS sg13_hv_nmos w=50u l=1u ng=5"]


@pytest.mark.parametrize("text", [
    "* bandgap\n.subckt bandgap_core VDD VSS VBG\n.ends bandgap_core\n",
    CELL + CELL,
    CELL.replace("VDD VSS VREF", "VDD VSS VBG"),
    CELL.replace("VDD VSS VREF", "VSS VDD VREF"),
], ids=["absent", "twice", "other ports", "ports reordered"])
def test_unusable_cell_body(tmp_path, text):
    path = tmp_path / "bandgap.spice"
    path.write_text(text)

    with pytest.raises(CheckError, match="bandgap"):
        cell_body(path, "bandgap")


# ---------------------------------------------------------------------------
# Symbolic model against a closed-loop row
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, passes", [(1.9e-3, True), (-1.9e-3, True), (2.1e-3, False), (-2.1e-3, False)])
def test_symbolic_tolerance(sized, offset, passes):
    entry = json.loads((sized / "sizing.json").read_text())["symbolic"]["tt"]
    sizing = {"symbolic": {"tt": entry}}
    rows = {"tt": {"simulated_vref_v": entry["vref_v"] + offset}}

    result = check_symbolic(sizing, rows)

    assert result["corners"]["tt"]["passed"] is passes
    assert result["passed"] is passes


def test_symbolic_corner_without_row(sized):
    entry = json.loads((sized / "sizing.json").read_text())["symbolic"]["tt"]

    with pytest.raises(CheckError, match="tt"):
        check_symbolic({"symbolic": {"tt": entry}}, {"ff_hot": {"simulated_vref_v": entry["vref_v"]}})


# ---------------------------------------------------------------------------
# Whole run through the command line
# ---------------------------------------------------------------------------

def test_whole_run(checked):
    block, result = checked
    assert result.returncode == 0, result.stderr

    checks = json.loads((block / "checks.json").read_text())

    assert checks["passed"] is True
    assert len(checks["operating_point"]["devices"]) == 42
    assert len(checks["corners"]) == 7
    assert all(row["passed"] for row in checks["corners"].values())
    assert sorted(checks["guard_ring"]["cells"]) == ["bandgap", "bandgap_core"]


def test_missing_layout_fails_the_guard_ring(sized, tmp_path):
    block = netlisted_copy(sized, tmp_path / "build")
    (block / "bandgap.gds").unlink()
    result = seawall("check", "bandgap", "--build", tmp_path / "build")

    assert result.returncode == 1
    assert "guard ring of bandgap:" in result.stdout and "bandgap.gds" in result.stdout
    assert json.loads((block / "checks.json").read_text())["passed"] is False


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_vref_at_27c_against_prediction(checked, corner):
    block, result = checked
    assert result.returncode == 0, result.stderr
    predicted = json.loads((block / "sizing.json").read_text())["corners"][corner]["vref_27c_v"]
    simulated = json.loads((block / "checks.json").read_text())["corners"][corner]["simulated_vref_27c_v"]

    assert simulated == pytest.approx(predicted, abs=2e-3)


def test_damaged_sizing(sized, tmp_path):
    block = netlisted_copy(sized, tmp_path / "build")
    sizing = block / "sizing.json"

    # cut off mid-file
    sizing.write_text(sizing.read_text()[:2000])

    result = seawall("check", "bandgap", "--build", tmp_path / "build")

    assert result.returncode != 0
    assert "sizing.json" in result.stderr
    assert not (block / "checks.json").exists()


# ---------------------------------------------------------------------------
# JSON reader shared with the datasheet
# ---------------------------------------------------------------------------

class ReaderError(Exception):
    pass


@pytest.mark.parametrize("text, message", [
    (None,        "report is missing"),
    ("{\"a\": ",  "report cannot be read as JSON"),
    ("[1, 2]",    "report does not hold an object"),
], ids=["missing", "garbled", "not_an_object"])
def test_reader_refuses_with_the_callers_error(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)

    with pytest.raises(ReaderError, match=message):
        read_json(path, "report", ReaderError)
    with pytest.raises(CheckError, match=message):
        read_json(path, "report")


def test_reader_returns_the_object(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "pass"}')

    assert read_json(path, "report", ReaderError) == {"verdict": "pass"}
