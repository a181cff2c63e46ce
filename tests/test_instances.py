# ---------------------------------------------------------------------------
# test_instances.py   instance writer, netlist and layout agree
# ---------------------------------------------------------------------------

import json
from collections import Counter

import klayout.db as db
import pytest

from conftest import SIZING_CASE, block_from_case, seawall
from seawall.instances import InstanceError, build_cells, read_sizing

DEVICE_CELLS = {"nmosHV": "sg13_hv_nmos", "rppd": "rppd"}


def netlist_devices(path):
    models = Counter()
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = [word for word in line.split() if "=" not in word]
            models[words[-1]] += 1
    return models


def layout_devices(path, top_name):
    layout = db.Layout()
    layout.read(str(path))
    models = Counter()

    def walk(cell):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            base = child.name.split("$")[0]
            if base in DEVICE_CELLS:
                models[DEVICE_CELLS[base]] += instance.size()
            else:
                walk(child)

    walk(layout.cell(top_name))
    return models


# ---------------------------------------------------------------------------
# Agreement of the views
# ---------------------------------------------------------------------------

def test_same_device_count_in_netlist_and_layout(built_case):
    in_netlist = netlist_devices(built_case / "bandgap_core.spice")
    in_layout = layout_devices(built_case / "bandgap_core.gds", "bandgap_core")
    sizing = json.loads(SIZING_CASE.read_text())
    segments = sizing["resistors"]["R1"]["segments"] + sizing["resistors"]["R2"]["segments"]

    assert in_netlist == in_layout
    assert in_netlist["sg13_hv_nmos"] == 1 + 8 + 16 + 1 + 2
    assert in_netlist["rppd"] == segments + 2


def test_pair_array_is_common_centroid():
    cell = build_cells(read_sizing(SIZING_CASE))[0]
    places = {item.name: (item.row, item.col) for item in cell.instances if item.group == "array"}
    large = [place for name, place in places.items() if name.startswith("M2_")]

    assert places["M1"] == (2, 2)
    assert sum(row for row, _ in large) / len(large) == 2
    assert sum(col for _, col in large) / len(large) == 2
    assert len(set(places.values())) == len(places) == 25


def test_resistor_chains_run_between_their_ports():
    cell = build_cells(read_sizing(SIZING_CASE))[0]
    for prefix, start, end in (("R1", "NPAIR", "VB"), ("R2", "NCTAT", "VBG")):
        chain = [item for item in cell.instances if item.role == prefix]
        ends = Counter(net for item in chain for net in (item.nets["p"], item.nets["n"]))
        assert [net for net, seen in ends.items() if seen == 1] == [start, end]


# ---------------------------------------------------------------------------
# Whole bandgap
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def block():
    cells = build_cells(read_sizing(SIZING_CASE))
    return {cell.name: cell for cell in cells}


def terminals(cell):
    joined = Counter()
    for item in cell.instances:
        for net in item.nets.values():
            joined[net] += 1
    return joined


def test_bandgap_holds_the_core_and_its_surroundings(block):
    core = {item.name for item in block["bandgap_core"].instances}
    whole = block["bandgap"]
    names = [item.name for item in whole.instances]
    models = Counter(item.model for item in whole.instances)
    sizing = json.loads(SIZING_CASE.read_text())
    resistors = sizing["resistors"]

    assert whole.ports == ["VDD", "VSS", "VREF"]
    assert whole.drawn
    assert core <= set(names)
    assert len(names) == len(set(names))
    # mirrors, tail, pair, load, biases and row dummies; core, sinks, cascodes, biases, start-up and row dummies
    assert models["sg13_hv_pmos"] == 6 + 4 + 2 + 4 + 4 + 8
    assert models["sg13_hv_nmos"] == 28 + 4 + 2 + 4 + 2 + 4
    assert models["cap_cmim"] == sizing["capacitors"]["CC"]["units"]
    assert models["rppd"] == resistors["R1"]["segments"] + resistors["R2"]["segments"] + 2
    # the case's rhigh divider of 53 segments is drawn in one bank beside the pull-up
    assert models["rhigh"] == (resistors["RSU"]["segments"] + 2
                               + resistors["R3"]["segments"] + resistors["R4"]["segments"] + 2)


@pytest.mark.parametrize("upper, lower, banks", [(34, 24, 1), (45, 45, 1), (46, 45, 2), (184, 139, 4)])
def test_rhigh_divider_takes_one_dummy_pair_a_bank(upper, lower, banks):
    sizing = json.loads(SIZING_CASE.read_text())
    sizing["resistors"]["divider_unit"]["model"] = "rhigh"
    sizing["resistors"]["R3"]["segments"], sizing["resistors"]["R4"]["segments"] = upper, lower
    whole = build_cells(sizing)[1]
    divider = [item for item in whole.instances if item.group == "divider"]
    dummies = [item for item in divider if item.role == "dummy"]

    assert {item.model for item in divider} == {"rhigh"}
    assert len(divider) == upper + lower + 2 * banks
    assert sorted(item.name for item in dummies) == sorted(f"RD4_{index}" for index in range(1, 2 * banks + 1))


def test_no_net_of_the_bandgap_floats(block):
    joined = terminals(block["bandgap"])
    single = sorted(net for net, seen in joined.items() if seen < 2)

    assert single == []
    assert {"VDD", "VSS", "VREF", "GATE", "VBG"} <= set(joined)


def test_gate_line_reaches_every_mirror_gate(block):
    whole = block["bandgap"]
    gates = {item.name for item in whole.instances if item.nets.get("g") == "GATE"}
    drains = {item.name for item in whole.instances if item.nets.get("d") == "GATE"}
    plates = {item.name for item in whole.instances if item.device == "cmim"}

    assert gates == {"MP1", "MP2", "MP3", "MPT_1", "MPT_2", "MPB1", "MPB2"}
    assert drains == {"MNC1", "MPC1", "MSU"}
    assert all(item.nets == {"p": "GATE", "n": "VDD"} for item in whole.instances if item.name in plates)


def test_input_pair_sits_in_its_own_well(block):
    pair = {item.name: item.nets for item in block["bandgap"].instances if item.role == "pair"}

    assert pair["MI1"]["g"] == "VA" and pair["MI2"]["g"] == "VB"
    assert all(nets["b"] == nets["s"] == "TAIL" for nets in pair.values())


def test_divider_runs_from_vbg_through_vref_to_ground(block):
    whole = block["bandgap"]
    for prefix, start, end in (("R3", "VBG", "VREF"), ("R4", "VREF", "VSS"), ("RSU", "VDD", "K")):
        chain = [item for item in whole.instances if item.role == prefix]
        ends = Counter(net for item in chain for net in (item.nets["p"], item.nets["n"]))
        assert [net for net, seen in ends.items() if seen == 1] == [start, end]


def test_bandgap_is_laid_out_around_its_core(built_case):
    layout = db.Layout()
    layout.read(str(built_case / "bandgap.gds"))
    top = layout.top_cell()
    children = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    labels = set()
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        labels.update(shape.text_string for shape in shapes.each() if shape.is_text())

    assert top.name == "bandgap"
    assert "bandgap_core" in children
    assert {"VDD", "VSS", "VREF", "GATE", "VBG", "VA", "VB"} <= labels
    assert "PIN VREF" in (built_case / "bandgap.lef").read_text()


# ---------------------------------------------------------------------------
# Bad sizing files
# ---------------------------------------------------------------------------

def test_missing_sizing_fails(tmp_path):
    result = seawall("netlist", "bandgap", "--build", tmp_path)

    assert result.returncode != 0
    assert "sizing file is missing" in result.stderr
    assert not list(tmp_path.rglob("*.spice"))


def test_garbled_sizing_fails(tmp_path):
    block = tmp_path / "bandgap"
    block.mkdir()
    (block / "sizing.json").write_text('{"devices": {"diode_unit": ')

    result = seawall("netlist", "bandgap", "--build", tmp_path)

    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not list(tmp_path.rglob("*.spice"))


def test_truncated_sizing_names_the_field(tmp_path):
    sizing = json.loads(SIZING_CASE.read_text())
    del sizing["resistors"]["R2"]["segments"]
    block = block_from_case(tmp_path)
    (block / "sizing.json").write_text(json.dumps(sizing))

    result = seawall("layout", "bandgap", "--build", tmp_path)

    assert result.returncode != 0
    assert "resistors.R2.segments" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("field, value, words", [
    (("resistors", "R1", "segments"), 12,   "is even"),
    (("devices", "M2", "units"),      9,    "holds 8"),
    (("devices", "diode_unit", "l"),  "2u", "not a number"),
    (("devices", "diode_unit", "w"),  -4e-5, "must be positive"),
    (("resistors", "pull_up_unit", "model"), "rsil", "not rppd or rhigh"),
    (("capacitors", "CC", "units"),   1.5,  "not a whole number"),
])
def test_bad_sizing_value_refused(field, value, words):
    sizing = json.loads(SIZING_CASE.read_text())
    sizing[field[0]][field[1]][field[2]] = value

    with pytest.raises(InstanceError, match=words):
        build_cells(sizing)


# ---------------------------------------------------------------------------
# Dummies of the whole cell
# ---------------------------------------------------------------------------

def test_every_drawn_dummy_stands_in_the_whole_cell():
    whole = build_cells(json.loads(SIZING_CASE.read_text()))[1]
    dummies = {item.name: item for item in whole.instances if item.role == "dummy"}
    rows = {f"{prefix}_{index}" for prefix in ("MDS", "MDE", "MDI", "MDP", "MDC", "MDL") for index in (1, 2)}
    banks = {"RD4_1", "RD4_2", "RDSU_1", "RDSU_2"}
    core = {item.name for item in build_cells(json.loads(SIZING_CASE.read_text()))[0].instances
            if item.role == "dummy"}
    assert set(dummies) == rows | banks | core
    for name in rows | banks:
        assert len(set(dummies[name].nets.values())) == 1, name
    assert dummies["MDI_1"].nets["b"] == "TAIL"
    assert dummies["RDSU_1"].device == "rhigh"
    assert dummies["MDE_1"].w == pytest.approx(10e-6)
