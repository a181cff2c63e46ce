# ---------------------------------------------------------------------------
# test_spec.py   checks of the typed block specification
# ---------------------------------------------------------------------------

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from seawall.core import Condition
from seawall.spec import (
    BandgapSpec,
    Quantity,
    Range,
    SpecError,
    Target,
    check_corners,
    check_targets,
    load_corners,
    load_design,
    load_limits,
    load_spec,
)

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "specs" / "bandgap.py"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
CASES  = Path(__file__).resolve().parent / "cases"

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_resbcs", "ff_hot_reswcs", "sf", "fs"]


def run_seawall(*arguments, cwd):
    return subprocess.run(
        [sys.executable, "-m", "seawall.cli", *arguments],
        cwd=cwd,
        capture_output=True,
        text=True,
        timeout=120,
    )


def build_case(spec, build, cwd, limits=LIMITS):
    return run_seawall("build", str(spec), "--build", str(build), "--limits", str(limits), cwd=cwd)


@pytest.fixture
def good():
    return load_spec(SPEC, limits=LIMITS)


# ---------------------------------------------------------------------------
# Good spec
# ---------------------------------------------------------------------------

def test_good_spec_loads(good):
    assert good.name == "bandgap"
    assert good.kit == "ihp-sg13g2"
    assert good.supply == Range(2.7, 3.3, 3.6, "V")
    assert good.branch_current.si == pytest.approx(1e-6, abs=0)
    assert good.vref.si == pytest.approx(0.35)
    assert [target.row for target in good.targets] == [
        "vref", "drift", "line", "psrr", "idd", "startup",
    ]


def test_good_spec_finds_its_limits_from_the_repository_root():
    result = run_seawall("check-spec", str(SPEC), cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "bandgap: spec is valid" in result.stdout


def test_spec_module_is_not_left_in_sys_modules(good):
    assert not [name for name in sys.modules if name.startswith("seawall_spec_")]


# ---------------------------------------------------------------------------
# Refused specs on the command line
# ---------------------------------------------------------------------------

BAD_CASES = [
    pytest.param("spec_missing_field.py",    "diode_ratio",    id="missing_field"),
    pytest.param("spec_wrong_unit.py",       "branch_current", id="wrong_unit"),
    pytest.param("spec_supply_reversed.py",  "supply",         id="supply_min_above_max"),
    pytest.param("spec_vref_loose_min.py",   "targets.vref",   id="looser_at_min"),
    pytest.param("spec_idd_loose_max.py",    "targets.idd",    id="looser_at_max"),
    pytest.param("spec_vref_just_below.py",  "targets.vref",   id="just_past_limit"),
    pytest.param("spec_vref_dropped_min.py", "targets.vref",   id="dropped_bound"),
    pytest.param("spec_unknown_kit.py",      "kit",            id="unknown_kit"),
]


@pytest.mark.parametrize("case, field", BAD_CASES)
def test_bad_spec_is_refused_and_builds_nothing(case, field, tmp_path):
    build = tmp_path / "build"
    result = build_case(CASES / case, build, cwd=tmp_path)

    assert result.returncode != 0
    assert f" {field}: " in result.stderr
    assert not build.exists()


@pytest.mark.parametrize("case, field", BAD_CASES)
def test_bad_spec_names_its_field(case, field):
    with pytest.raises(SpecError) as caught:
        load_spec(CASES / case, limits=LIMITS)
    assert caught.value.field == field
    assert field in str(caught.value)


def test_garbled_limits_are_refused(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kind = "analog"\n[[spec]\nname = "vref\n')
    build = tmp_path / "build"
    result = build_case(SPEC, build, cwd=tmp_path, limits=limits)

    assert result.returncode != 0
    assert " limits: " in result.stderr
    assert "not valid TOML" in result.stderr
    assert not build.exists()


# ---------------------------------------------------------------------------
# Quantities and ranges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize(
    "value, unit, si",
    [
        (1,   "uA",   1e-6),
        (2,   "mA",   2e-3),
        (350, "mV",   0.35),
        (40,  "um",   40e-6),
        (180, "nm",   180e-9),
        (2,   "kohm", 2e3),
        (1,   "Mohm", 1e6),
        (50,  "us",   50e-6),
        (27,  "C",    27),
        (50,  "dB",   50),
        (900, "um2",  900),
        (12,  "1/V",  12),
        (5,   "pF",   5e-12),
        (30,  "fF",   30e-15),
    ],
)
def test_quantity_gives_base_units(value, unit, si):
    assert Quantity(value, unit).si == pytest.approx(si, rel=1e-12, abs=0)


def test_quantity_knows_its_dimension():
    assert Quantity(1, "nA").dimension == "current"
    assert Quantity(1, "uV").dimension == "voltage"
    assert Quantity(1, "ohm").dimension == "resistance"
    assert Quantity(1, "1/V").dimension == "efficiency"
    assert Quantity(1, "fF").dimension == "capacitance"


def test_quantity_refuses_an_unknown_unit():
    with pytest.raises(SpecError, match="uF"):
        Quantity(1, "uF").si


def test_range_gives_base_units():
    assert Range(2700, 3300, 3600, "mV").si == pytest.approx((2.7, 3.3, 3.6))


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def test_missing_field_is_a_spec_error():
    with pytest.raises(SpecError) as caught:
        BandgapSpec()
    assert caught.value.field == "name"


@pytest.mark.parametrize(
    "field, value",
    [
        ("name",             "../bandgap"),
        ("topology",         "folded_cascode"),
        ("temperature",      Range(-40, 150, 120, "C")),
        ("temperature",      Range(-40, 27, 120, "V")),
        ("supply",           (2.7, 3.3, 3.6)),
        ("targets",          [Target("vref", "mV", min=330, max=370)]),
        ("diode_ratio",      1),
        ("diode_ratio",      8.0),
        ("branch_current",   Quantity(-1, "uA")),
        ("branch_current",   1e-6),
        ("diode_width",      Quantity("40", "um")),
        ("diode_fingers",    0),
        ("ctat_units",       True),
        ("divider_share",    0.5),
        ("divider_share",    0),
        ("vref",             Quantity(350, "mA")),
        ("resistor_width",   Quantity(1, "ohm")),
        ("r1_segments",      6),
        ("divider_model",    "nokit_resistor"),
        ("divider_model",    "cmim"),
        ("divider_width",    Quantity(0.5, "uA")),
        ("mirror_gm_id",     Quantity(12, "um")),
        ("pair_gm_id",       Quantity(-1, "1/V")),
        ("amplifier_gain",   56),
        ("compensation",     Quantity(5, "uA")),
        ("startup_current",  Quantity(0, "uA")),
        ("release_fraction", 1.0),
        ("release_fraction", 0),
        ("release_fraction", "0.4"),
    ],
)
def test_bad_field_is_refused(good, field, value):
    with pytest.raises(SpecError) as caught:
        replace(good, **{field: value})
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{field}: ")


@pytest.mark.parametrize(
    "targets, field",
    [
        ((Target("vref", "mV"),),                                           "targets.vref"),
        ((Target("vref", "mV", min=370, max=330),),                         "targets.vref"),
        ((Target("vref", "mV", min=330), Target("vref", "mV", max=370)),    "targets.vref"),
        ((Target("", "mV", max=5),),                                        "targets[0]"),
    ],
)
def test_bad_target_is_refused(good, targets, field):
    with pytest.raises(SpecError) as caught:
        replace(good, targets=targets)
    assert caught.value.field == field


# ---------------------------------------------------------------------------
# Targets against the lock
# ---------------------------------------------------------------------------

@pytest.fixture
def limits():
    return load_limits(LIMITS)


def test_target_equal_to_the_lock_is_accepted(good, limits):
    spec = replace(good, targets=(Target("vref", "mV", min=330.0, max=370.0),))
    check_targets(spec, limits)


def test_tighter_target_is_accepted(good, limits):
    spec = replace(
        good,
        targets=(
            Target("vref",      "mV", min=340, max=360),
            Target("idd",       "uA",          max=20),
            Target("psrr_1meg", "dB", min=35),
        ),
    )
    check_targets(spec, limits)


@pytest.mark.parametrize(
    "target, wording",
    [
        (Target("vref",    "V",  min=0.33, max=0.37), "differs from the locked unit mV"),
        (Target("noise",   "mV",           max=1),    "names no row"),
        (Target("psrr",    "dB", min=49.99),          "looser than the locked row"),
        (Target("startup", "us",           max=50.01), "looser than the locked row"),
    ],
)
def test_target_off_the_lock_is_refused(good, limits, target, wording):
    spec = replace(good, targets=(target,))
    with pytest.raises(SpecError, match=wording) as caught:
        check_targets(spec, limits)
    assert caught.value.field == f"targets.{target.row}"


def test_kit_must_match_the_lock(good, limits):
    with pytest.raises(SpecError) as caught:
        check_targets(good, {**limits, "kit": "nokit"})
    assert caught.value.field == "kit"


# ---------------------------------------------------------------------------
# Locked corners
# ---------------------------------------------------------------------------

def with_cold_corner(limits, **changes):
    rows = [dict(row) for row in limits["corner"]]
    rows[1].update(changes)
    return {**limits, "corner": rows}


def test_locked_corners_load(limits):
    corners = load_corners(limits)

    assert [corner.name for corner in corners] == CORNERS
    assert corners[1] == Condition("ss_cold", "ss", -40.0, 2.7, res="wcs", cap="wcs")
    assert corners[3] == Condition("ss_cold_resbcs", "ss", -40.0, 2.7, res="bcs", cap="wcs")
    assert corners[0].res == "typ"


def test_limits_without_corners_are_refused(limits):
    document = {key: value for key, value in limits.items() if key != "corner"}
    with pytest.raises(SpecError, match=r"no \[\[corner\]\] rows") as caught:
        load_corners(document)
    assert caught.value.field == "limits"


@pytest.mark.parametrize(
    "changes, wording",
    [
        ({"process": "xx"},   "(ss_cold) has process 'xx'"),
        ({"res": "nominal"},  "(ss_cold) has res 'nominal'"),
        ({"vdd": "2.7"},      "(ss_cold) vdd must be a finite number"),
        ({"name": "tt"},      "(tt) repeats the name of an earlier corner"),
        ({"resistor": "wcs"}, "(ss_cold) has unknown keys resistor"),
    ],
)
def test_bad_corner_is_refused(limits, changes, wording):
    with pytest.raises(SpecError) as caught:
        load_corners(with_cold_corner(limits, **changes))
    assert caught.value.field == "limits"
    assert wording in caught.value.message


@pytest.mark.parametrize(
    "changes, field, wording",
    [
        ({"vdd": 2.69},  "supply",      "corner ss_cold runs at 2.69 V, outside 2.7 V to 3.6 V"),
        ({"temp": -41},  "temperature", "corner ss_cold runs at -41 C, outside -40 C to 120 C"),
    ],
)
def test_corner_outside_the_spec_is_refused(good, limits, changes, field, wording):
    corners = load_corners(with_cold_corner(limits, **changes))
    check_corners(good, load_corners(limits))

    with pytest.raises(SpecError) as caught:
        check_corners(good, corners)
    assert caught.value.field == field
    assert wording in caught.value.message


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def write_module(folder, text):
    path = folder / "candidate.py"
    path.write_text(text)
    return path


def test_missing_spec_file_is_refused(tmp_path):
    with pytest.raises(SpecError, match="is not a file") as caught:
        load_spec(tmp_path / "absent.py", limits=LIMITS)
    assert caught.value.field == "spec"


def test_module_that_raises_is_refused(tmp_path):
    path = write_module(tmp_path, "raise RuntimeError('broken bench')\n")
    with pytest.raises(SpecError, match="RuntimeError: broken bench") as caught:
        load_spec(path, limits=LIMITS)
    assert caught.value.field == "spec"


def test_module_with_a_syntax_error_is_refused(tmp_path):
    path = write_module(tmp_path, "SPEC = (\n")
    with pytest.raises(SpecError, match="SyntaxError") as caught:
        load_spec(path, limits=LIMITS)
    assert caught.value.field == "spec"


def test_module_without_spec_is_refused(tmp_path):
    path = write_module(tmp_path, "TARGETS = ()\n")
    with pytest.raises(SpecError) as caught:
        load_spec(path, limits=LIMITS)
    assert caught.value.field == "SPEC"


def test_spec_of_the_wrong_type_is_refused(tmp_path):
    path = write_module(tmp_path, "SPEC = {'name': 'bandgap'}\n")
    with pytest.raises(SpecError, match="BandgapSpec") as caught:
        load_spec(path, limits=LIMITS)
    assert caught.value.field == "SPEC"


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(SpecError, match="cannot read") as caught:
        load_spec(SPEC, limits=tmp_path / "absent.limits.toml")
    assert caught.value.field == "limits"


def test_default_limits_are_found_from_the_working_directory(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SpecError, match="bandgap.limits.toml") as caught:
        load_spec(SPEC)
    assert caught.value.field == "limits"


def test_limits_without_rows_are_refused(tmp_path):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "analog"\nkit  = "ihp-sg13g2"\n')
    with pytest.raises(SpecError, match="no \\[\\[spec\\]\\] rows") as caught:
        load_spec(SPEC, limits=limits)
    assert caught.value.field == "limits"


def test_design_loads_with_its_corners(good):
    spec, corners = load_design(SPEC, LIMITS)

    assert spec == good
    assert [corner.name for corner in corners] == CORNERS
