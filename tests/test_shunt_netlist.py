# ---------------------------------------------------------------------------
# test_shunt_netlist.py   netlist of the shunt regulator module
# ---------------------------------------------------------------------------

import json
import re

import pytest

from conftest import CASES, REPOSITORY, block_from_case, seawall

SHUNT_CASE  = CASES / "shunt_sizing.json"
KIT_MODELS  = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim"}


def shunt_build(build, sizing=None):
    block = build / "shunt"
    block.mkdir(parents=True, exist_ok=True)
    text = SHUNT_CASE.read_text() if sizing is None else json.dumps(sizing)
    (block / "sizing.json").write_text(text)
    return block


def netlist_of(build, hash_seed=None):
    result = seawall("netlist", "shunt", "--build", build, hash_seed=hash_seed)
    assert result.returncode == 0, result.stderr
    return (build / "shunt" / "shunt.spice").read_text()


def subcircuit_body(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}", start)]


@pytest.fixture(scope="module")
def case():
    return json.loads(SHUNT_CASE.read_text())


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    build = tmp_path_factory.mktemp("shunt") / "build"
    shunt_build(build)
    return netlist_of(build)


# ---------------------------------------------------------------------------
# Form of shunt.spice
# ---------------------------------------------------------------------------

def test_bandgap_comes_before_the_module(netlist):
    lines = netlist.splitlines()
    subcircuits = [line for line in lines if line.startswith(".subckt")]

    assert subcircuits == [".subckt bandgap VDD VSS VREF", ".subckt shunt VOUT VSS GDRV GSH"]
    assert lines.index(".ends bandgap") < lines.index(".subckt shunt VOUT VSS GDRV GSH")
    assert "XBG VOUT VSS VREF bandgap" in subcircuit_body(netlist, "shunt").splitlines()


def test_divider_units_are_repeated(netlist, case):
    body = subcircuit_body(netlist, "shunt")
    upper = case["resistors"]["R5"]["segments"]
    lower = case["resistors"]["R6"]["segments"]

    assert (upper, lower) == (59, 7)
    assert re.findall(r"^XR5_\d+", body, re.M) == [f"XR5_{index}" for index in range(1, upper + 1)]
    assert re.findall(r"^XR6_\d+", body, re.M) == [f"XR6_{index}" for index in range(1, lower + 1)]


def test_ready_tap_sits_where_the_case_puts_it(netlist, case):
    # R5 runs from VOUT down to FB, so the tap counts its units up from FB
    upper = case["resistors"]["R5"]["segments"]
    tap = case["resistors"]["R5"]["ready_tap"]
    above, below = f"XR5_{upper - tap}", f"XR5_{upper - tap + 1}"
    assert (above, below) == ("XR5_51", "XR5_52")
    assert tap + case["resistors"]["R6"]["segments"] == case["predicted"]["ready_units"]

    resistors = {line.split()[0]: line.split()[1:3] for line in netlist.splitlines() if line.startswith("XR5_")}
    assert resistors[above][1] == "TAPH"
    assert resistors[below][0] == "TAPH"
    assert [name for name, nets in resistors.items() if "TAPH" in nets] == [above, below]


def test_no_multiplier(netlist):
    assert not re.search(r"\bm\s*=", netlist)


def test_only_kit_models_and_the_bandgap(netlist):
    models = set()
    for line in netlist.splitlines():
        if line.startswith("X"):
            models.add([word for word in line.split() if "=" not in word][-1])
    assert models == KIT_MODELS | {"bandgap"}


def test_same_bytes_under_hash_seeds(tmp_path):
    texts = []
    for seed in (1, 2):
        build = tmp_path / f"seed{seed}"
        shunt_build(build)
        netlist_of(build, hash_seed=seed)
        texts.append((build / "shunt" / "shunt.spice").read_bytes())
    assert texts[0] == texts[1]


# ---------------------------------------------------------------------------
# Refused sizings
# ---------------------------------------------------------------------------

def without_reference(sizing):
    sizing["reference"].pop("sizing")


def without_reference_block(sizing):
    sizing.pop("reference")


def tap_at(value):
    def change(sizing):
        sizing["resistors"]["R5"]["ready_tap"] = value
    return change


REFUSALS = [
    pytest.param(without_reference,       "reference.sizing",       id="no_reference"),
    pytest.param(without_reference_block, "reference.sizing",       id="no_reference_block"),
    pytest.param(tap_at(59),              "resistors.R5.ready_tap", id="tap_at_the_top"),
    pytest.param(tap_at(70),              "resistors.R5.ready_tap", id="tap_past_R5"),
    pytest.param(tap_at(0),               "resistors.R5.ready_tap", id="tap_at_FB"),
]


def broken(case, change):
    sizing = json.loads(json.dumps(case))
    change(sizing)
    return sizing


@pytest.mark.parametrize("change, field", REFUSALS)
def test_refused_sizing_writes_no_netlist(tmp_path, case, change, field):
    block = shunt_build(tmp_path, broken(case, change))
    result = seawall("netlist", "shunt", "--build", tmp_path)

    assert result.returncode == 1
    assert f"field {field} " in result.stderr
    assert not (block / "shunt.spice").exists()


def test_refused_sizing_leaves_no_stale_netlist(tmp_path, case):
    block = shunt_build(tmp_path)
    netlist_of(tmp_path)
    shunt_build(tmp_path, broken(case, tap_at(59)))
    result = seawall("netlist", "shunt", "--build", tmp_path)

    assert result.returncode == 1
    assert not (block / "shunt.spice").exists()


# ---------------------------------------------------------------------------
# Bandgap views beside the shunt's code path
# ---------------------------------------------------------------------------

def test_bandgap_case_still_gives_the_committed_views(tmp_path):
    block = block_from_case(tmp_path)
    result = seawall("netlist", "bandgap", "--build", tmp_path)
    assert result.returncode == 0, result.stderr

    for name in ("bandgap_core.spice", "bandgap.spice"):
        assert (block / name).read_bytes() == (REPOSITORY / "views" / "bandgap" / name).read_bytes(), name


def test_bandgap_inside_the_module_is_the_committed_one(netlist, case):
    assert case["reference"]["sizing"] == json.loads((CASES / "bandgap_sizing.json").read_text())
    committed = (REPOSITORY / "views" / "bandgap" / "bandgap.spice").read_text()
    assert subcircuit_body(netlist, "bandgap") == subcircuit_body(committed, "bandgap")
