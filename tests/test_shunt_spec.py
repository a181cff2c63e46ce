# ---------------------------------------------------------------------------
# test_shunt_spec.py   checks of the shunt regulator module's spec
# ---------------------------------------------------------------------------

from dataclasses import fields, replace

import pytest

from conftest import CASES, REPOSITORY, seawall
from seawall.spec import (
    Quantity,
    Range,
    ShuntSpec,
    SpecError,
    Target,
    check_targets,
    load_design,
    load_limits,
    load_spec,
)

SPEC   = REPOSITORY / "specs" / "shunt.py"
LIMITS = REPOSITORY / "signoff" / "shunt.limits.toml"

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_resbcs", "ff_hot_reswcs", "sf", "fs"]


@pytest.fixture(scope="module")
def good():
    return load_spec(SPEC, limits=LIMITS)


@pytest.fixture(scope="module")
def limits():
    return load_limits(LIMITS)


# ---------------------------------------------------------------------------
# Real spec
# ---------------------------------------------------------------------------

def test_real_spec_loads_against_the_lock(good):
    spec, corners = load_design(SPEC, LIMITS)

    assert isinstance(spec, ShuntSpec)
    assert spec == good
    assert [corner.name for corner in corners] == CORNERS
    assert spec.vref.si == 0.35
    assert spec.reference == "bandgap"


def test_real_targets_sit_at_the_lock(good, limits):
    check_targets(good, limits)
    assert {target.row for target in good.targets} == {row["name"] for row in limits["spec"]}


# ---------------------------------------------------------------------------
# Refused fields
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("missing", [item.name for item in fields(ShuntSpec)])
def test_missing_field_is_named(good, missing):
    given = {item.name: getattr(good, item.name) for item in fields(ShuntSpec) if item.name != missing}
    with pytest.raises(SpecError) as caught:
        ShuntSpec(**given)
    assert caught.value.field == missing
    assert str(caught.value) == f"{missing}: is missing"


@pytest.mark.parametrize(
    "field, value",
    [
        ("vout",           Quantity(3.3, "mA")),
        ("vref",           Quantity(3.3, "V")),
        ("vref",           Quantity(3400, "mV")),
        ("ready_level",    Quantity(350, "mV")),
        ("ready_level",    Quantity(0.2, "V")),
        ("ready_level",    Quantity(3.3, "V")),
        ("ready_level",    Quantity(3.5, "V")),
        ("topology",       "all_mos_bandgap"),
        ("topology",       "shunt"),
        ("reference",      "../bandgap"),
        ("reference",      "blocks/bandgap"),
        ("input_current",  Range(10, 5, 1, "mA")),
        ("input_current",  Range(0, 1, 10, "mA")),
        ("load",           Range(10, 10, 10_000_000, "uA")),
        ("unity_fraction", 0),
        ("unity_fraction", 1),
        ("unity_fraction", 1.0),
        ("random_sigmas",  0.5),
        ("amplifier_gain", 1),
        ("clamp_diodes",   0),
        ("shunt_gm_id",    Quantity(22, "um")),
    ],
)
def test_bad_field_is_refused(good, field, value):
    with pytest.raises(SpecError) as caught:
        replace(good, **{field: value})
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{field}: ")


def test_ready_level_is_held_in_volts_across_units(good):
    spec = replace(good, ready_level=Quantity(1550, "mV"), vref=Quantity(0.35, "V"))
    assert spec.ready_level.si == pytest.approx(1.55)


# ---------------------------------------------------------------------------
# Targets against the lock
# ---------------------------------------------------------------------------

REGULATION = Target("regulation",          "%",   max=1)
MISMATCH   = Target("regulation_mismatch", "%",   max=1)
STABILITY  = Target("stability",           "deg", min=45)


@pytest.mark.parametrize(
    "targets, field",
    [
        ((Target("regulation", "%", max=1.1), MISMATCH, STABILITY),            "targets.regulation"),
        ((REGULATION, MISMATCH, Target("stability", "deg", min=44)),           "targets.stability"),
        ((REGULATION, Target("regulation_mismatch", "%", max=1.1), STABILITY), "targets.regulation_mismatch"),
        ((REGULATION, MISMATCH, Target("stability", "deg", max=90)),           "targets.stability"),
        ((REGULATION, MISMATCH, Target("stability", "dB", min=45)),            "targets.stability"),
    ],
)
def test_looser_target_is_refused(good, limits, targets, field):
    with pytest.raises(SpecError, match="locked") as caught:
        check_targets(replace(good, targets=targets), limits)
    assert caught.value.field == field


def test_tighter_target_is_accepted(good, limits):
    targets = (Target("regulation", "%", max=0.9), MISMATCH, Target("stability", "deg", min=50))
    check_targets(replace(good, targets=targets), limits)


# ---------------------------------------------------------------------------
# Looser case file through the loader
# ---------------------------------------------------------------------------

LOOSE_CASE = CASES / "spec_shunt_loose_stability.py"


def test_loose_case_is_refused_by_the_loader():
    with pytest.raises(SpecError, match="looser than the locked row") as caught:
        load_spec(LOOSE_CASE, limits=LIMITS)
    assert caught.value.field == "targets.stability"
    assert caught.value.source == LOOSE_CASE


def test_loose_case_is_refused_on_the_command_line(tmp_path):
    build = tmp_path / "build"
    result = seawall("check-spec", LOOSE_CASE, "--limits", LIMITS, "--build", build, cwd=tmp_path)

    assert result.returncode == 2
    assert " targets.stability: " in result.stderr
    assert not build.exists()
