# ---------------------------------------------------------------------------
# test_area.py   area table of the floorplan groups
# ---------------------------------------------------------------------------

import json
import subprocess

import klayout.db as db
import pytest

from seawall.area import BEGIN, END, AreaError, layout_commit, measure, render, replace_block

# a 100 um by 50 um cell, each group a box, wiring partly under the start-up and CC
OUTLINES = {
    "core":         [[0, 0, 40, 50]],
    "divider":      [[40, 0, 60, 20]],
    "rows":         [[40, 20, 60, 50]],
    "startup":      [[60, 0, 80, 10]],
    "compensation": [[60, 10, 80, 30]],
    "wiring":       [[70, 0, 100, 50]],
}


def write_gds(path, name="bandgap", width=100.0, height=50.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def write_outlines(path, groups=None, cell="bandgap"):
    path.write_text(json.dumps({"cell": cell, "gds": "bandgap.gds", "groups": groups or OUTLINES}))
    return path


@pytest.fixture
def case(tmp_path):
    return write_gds(tmp_path / "bandgap.gds"), write_outlines(tmp_path / "bandgap.groups.json")


def area_of(result, group):
    return next(row["area_um2"] for row in result["rows"] if row["group"] == group)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def test_areas_match_a_hand_calculation(case):
    result = measure(*case)
    assert result["total_um2"] == pytest.approx(5000)
    assert area_of(result, "core") == pytest.approx(2000)
    assert area_of(result, "divider") == pytest.approx(400)
    assert area_of(result, "rows") == pytest.approx(600)
    assert area_of(result, "startup") == pytest.approx(200)
    assert area_of(result, "compensation") == pytest.approx(400)

    # wiring loses the 10 um by 30 um under the start-up and CC, and x 60 to 70 above y 30 is empty
    assert area_of(result, "wiring") == pytest.approx(1200)
    assert area_of(result, "empty") == pytest.approx(200)
    assert sum(row["share"] for row in result["rows"]) == pytest.approx(1.0)


def test_a_shared_box_counts_once_under_the_earlier_group(tmp_path):
    gds = write_gds(tmp_path / "bandgap.gds")
    groups = dict(OUTLINES, core=[[0, 0, 40, 50], [70, 0, 100, 50]])
    result = measure(gds, write_outlines(tmp_path / "groups.json", groups))
    assert area_of(result, "core") == pytest.approx(3500)
    assert area_of(result, "wiring") == pytest.approx(0)

    groups = dict(OUTLINES, wiring=[[70, 0, 100, 50], [0, 0, 40, 50]])
    result = measure(gds, write_outlines(tmp_path / "groups.json", groups))
    assert area_of(result, "core") == pytest.approx(2000)
    assert area_of(result, "wiring") == pytest.approx(1200)


def test_a_box_just_past_the_cell_is_refused(tmp_path):
    gds = write_gds(tmp_path / "bandgap.gds")
    groups = dict(OUTLINES, wiring=[[70, 0, 100.01, 50]])
    with pytest.raises(AreaError, match=r"groups.wiring\[0\] lies outside cell bandgap"):
        measure(gds, write_outlines(tmp_path / "groups.json", groups))

    groups = dict(OUTLINES, wiring=[[70, 0, 100.0, 50]])
    assert measure(gds, write_outlines(tmp_path / "groups.json", groups))["total_um2"] == pytest.approx(5000)


# ---------------------------------------------------------------------------
# Inputs refused
# ---------------------------------------------------------------------------

@pytest.mark.parametrize(
    "groups, message",
    [
        ({key: value for key, value in OUTLINES.items() if key != "divider"}, "groups.divider holds no box"),
        (dict(OUTLINES, rows=[]), "groups.rows holds no box"),
        (dict(OUTLINES, rows=[[40, 20, 60]]), r"groups.rows\[0\] is not four finite numbers"),
        (dict(OUTLINES, rows=[[40, 20, 60, "50"]]), r"groups.rows\[0\] is not four finite numbers"),
        (dict(OUTLINES, rows=[[40, 20, 60, float("nan")]]), r"groups.rows\[0\] is not four finite numbers"),
        (dict(OUTLINES, rows=[[40, 20, 40, 50]]), r"groups.rows\[0\] has no area"),
        (dict(OUTLINES, ring=[[0, 0, 1, 1]]), "groups.ring is no area group"),
    ],
)
def test_bad_outlines_are_refused(tmp_path, groups, message):
    gds = write_gds(tmp_path / "bandgap.gds")
    path = tmp_path / "groups.json"
    path.write_text(json.dumps({"cell": "bandgap", "groups": groups}))
    with pytest.raises(AreaError, match=message):
        measure(gds, path)


def test_garbled_outlines_are_refused(tmp_path):
    gds = write_gds(tmp_path / "bandgap.gds")
    path = tmp_path / "groups.json"
    path.write_text('{"cell": "bandgap", "groups": {"core": [[0, 0, 40, 50]],')
    with pytest.raises(AreaError, match="not JSON"):
        measure(gds, path)


def test_missing_outlines_are_refused(tmp_path):
    gds = write_gds(tmp_path / "bandgap.gds")
    with pytest.raises(AreaError, match="no group outlines"):
        measure(gds, tmp_path / "groups.json")


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(AreaError, match="no GDS"):
        measure(tmp_path / "bandgap.gds", write_outlines(tmp_path / "groups.json"))


def test_outlines_of_another_cell_are_refused(tmp_path):
    gds = write_gds(tmp_path / "bandgap.gds", name="bandgap_core")
    with pytest.raises(AreaError, match="top cell is bandgap_core, not bandgap"):
        measure(gds, write_outlines(tmp_path / "groups.json"))


# ---------------------------------------------------------------------------
# Record block
# ---------------------------------------------------------------------------

def test_block_is_replaced_whole(case, tmp_path):
    record = tmp_path / "record.rst"
    record.write_text(f"1 Design\n========\n\n{BEGIN}\nold table\n{END}\n\nafter\n")
    replace_block(record, render(measure(*case), "abc1234"))
    text = record.read_text()
    assert "old table" not in text and text.endswith(f"{END}\n\nafter\n")
    assert "commit abc1234" in text and "     - 2,000" in text


def test_record_without_its_block_is_left_alone(case, tmp_path):
    record = tmp_path / "record.rst"
    record.write_text(f"1 Design\n\n{BEGIN}\nold table\n")
    with pytest.raises(AreaError, match="no single area block"):
        replace_block(record, render(measure(*case), "abc1234"))
    assert record.read_text() == f"1 Design\n\n{BEGIN}\nold table\n"


# ---------------------------------------------------------------------------
# Commit of the layout
# ---------------------------------------------------------------------------

def test_layout_of_another_commit_is_refused(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / "cell.lef").write_text("MACRO cell\n  SIZE 10 BY 5 ;\n")
    git("add", ".")
    git("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "views")
    built = tmp_path / "built.lef"

    built.write_text("MACRO cell\n  SIZE 10 BY 5 ;\n")
    assert layout_commit(tmp_path, None, built, "views/cell.lef")

    built.write_text("MACRO cell\n  SIZE 10 BY 6 ;\n")
    with pytest.raises(AreaError, match="differs from views/cell.lef"):
        layout_commit(tmp_path, None, built, "views/cell.lef")
