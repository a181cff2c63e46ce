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
])
def test_bad_sizing_value_refused(field, value, words):
    sizing = json.loads(SIZING_CASE.read_text())
    sizing[field[0]][field[1]][field[2]] = value

    with pytest.raises(InstanceError, match=words):
        build_cells(sizing)
