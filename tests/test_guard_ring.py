# ---------------------------------------------------------------------------
# test_guard_ring.py   ptap guard ring check on built and drawn layouts
# ---------------------------------------------------------------------------

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

import seawall.guard_ring as guard_ring
from conftest import REPOSITORY
from seawall.guard_ring import LAYERS, GuardRingError, check_guard_ring, main

TOP = "bandgap_core"


def layer(layout, name):
    return layout.layer(*LAYERS[name])


# ---------------------------------------------------------------------------
# Edited copies of the built core
# ---------------------------------------------------------------------------

def edited_core(built_case, tmp_path, edit):
    layout = db.Layout()
    layout.read(str(built_case / f"{TOP}.gds"))
    edit(layout, layout.cell(TOP))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def cut(layout, cell, name, box):
    shapes = cell.shapes(layer(layout, name))
    kept = db.Region(shapes) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)


def notches(ring):
    left, bottom, right, top = ring["outer"]
    inner_left, inner_bottom, inner_right, inner_top = ring["hole"]
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return {
        "bottom": (middle_x - 0.5, bottom - 0.5, middle_x + 0.5, inner_bottom + 0.5),
        "top":    (middle_x - 0.5, inner_top - 0.5, middle_x + 0.5, top + 0.5),
        "left":   (left - 0.5, middle_y - 0.5, inner_left + 0.5, middle_y + 0.5),
        "right":  (inner_right - 0.5, middle_y - 0.5, right + 0.5, middle_y + 0.5),
    }


def test_built_core_passes(built_case):
    result = check_guard_ring(built_case / f"{TOP}.gds", TOP)

    assert result["passed"] and result["net"] == "VSS" and result["cell"] == TOP
    assert result["instances"] >= 25
    hole = db.DBox(*result["ring"]["hole"])
    assert db.DBox(*result["array_box"]).inside(hole)
    assert result["ring"]["pieces"] > 1


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_a_notch_is_open(built_case, tmp_path, side):
    ring = check_guard_ring(built_case / f"{TOP}.gds", TOP)["ring"]
    path = edited_core(built_case, tmp_path, lambda layout, cell: cut(layout, cell, "Activ", notches(ring)[side]))

    with pytest.raises(GuardRingError, match="is not closed") as failure:
        check_guard_ring(path, TOP)
    assert str(path) in str(failure.value)


def test_sides_without_corner_joins_stay_apart(built_case, tmp_path):
    ring = check_guard_ring(built_case / f"{TOP}.gds", TOP)["ring"]
    left, bottom, right, top = ring["outer"]
    inner_left, _, inner_right, _ = ring["hole"]
    joins = {db.DBox(left, bottom, inner_left, top), db.DBox(inner_right, bottom, right, top)}

    def unjoin(layout, cell):
        shapes = cell.shapes(layer(layout, "Activ"))
        for shape in list(shapes.each()):
            if shape.dbbox() in joins:
                shapes.erase(shape)

    path = edited_core(built_case, tmp_path, unjoin)
    with pytest.raises(GuardRingError, match="no closed ptap ring around .* no single ptap polygon spans it"):
        check_guard_ring(path, TOP)


def relabel(layout, cell):
    shapes = cell.shapes(layer(layout, "Metal1.pin"))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == "VSS":
            shape.text_string = "GND"


def test_relabelled_ring_names_its_net(built_case, tmp_path):
    path = edited_core(built_case, tmp_path, relabel)

    with pytest.raises(GuardRingError, match="on net GND, not VSS"):
        check_guard_ring(path, TOP)


def test_ring_without_contacts_floats(built_case, tmp_path):
    ring = check_guard_ring(built_case / f"{TOP}.gds", TOP)["ring"]

    def lift(layout, cell):
        outer = db.Region(db.DBox(*ring["outer"]).to_itype(layout.dbu))
        frame = outer - db.Region(db.DBox(*ring["hole"]).to_itype(layout.dbu))
        shapes = cell.shapes(layer(layout, "Cont"))
        for shape in list(shapes.each()):
            if not frame.interacting(db.Region(shape.polygon)).is_empty():
                shapes.erase(shape)

    path = edited_core(built_case, tmp_path, lift)
    with pytest.raises(GuardRingError, match=r"on unnamed net \$\d+, not VSS"):
        check_guard_ring(path, TOP)


# ---------------------------------------------------------------------------
# Files that cannot be checked
# ---------------------------------------------------------------------------

def test_missing_layout(tmp_path):
    with pytest.raises(GuardRingError, match="missing.gds: layout is missing"):
        check_guard_ring(tmp_path / "missing.gds", TOP)


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(GuardRingError, match="garbled.gds: not a readable layout"):
        check_guard_ring(path, TOP)


def test_wrong_top_cell(built_case):
    with pytest.raises(GuardRingError, match="bandgap_core.gds: no cell bandgap_top"):
        check_guard_ring(built_case / f"{TOP}.gds", "bandgap_top")


# ---------------------------------------------------------------------------
# Small drawn layouts
# ---------------------------------------------------------------------------

UNIT  = 2.0
PITCH = 3.0
WIDTH = 0.6

BIG_ARRAY   = (0.0, 0.0, 3, 3)
SMALL_ARRAY = (20.0, 0.0, 1, 1)
AROUND_BIG  = (-2.0, -2.0, 10.0, 10.0)
AROUND_BOTH = (-2.0, -2.0, 24.0, 10.0)
OUTSIDE     = (-5.0, -5.0, 27.0, 13.0)


def place_array(layout, cell, x, y, columns, rows):
    unit = layout.cell("diode_unit_small") or layout.create_cell("diode_unit_small")
    if unit.is_empty():
        unit.shapes(layer(layout, "Activ")).insert(db.DBox(0, 0, UNIT, UNIT))
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y),
                                 db.DVector(PITCH, 0), db.DVector(0, PITCH), columns, rows))


def draw_ring(layout, cell, inner, net):
    left, bottom, right, top = inner
    sides = [
        db.DBox(left - WIDTH, bottom - WIDTH, right + WIDTH, bottom),
        db.DBox(left - WIDTH, top, right + WIDTH, top + WIDTH),
        db.DBox(left - WIDTH, bottom - WIDTH, left, top + WIDTH),
        db.DBox(right, bottom - WIDTH, right + WIDTH, top + WIDTH),
    ]
    for side in sides:
        cell.shapes(layer(layout, "Activ")).insert(side)
        cell.shapes(layer(layout, "pSD")).insert(side.enlarged(0.1, 0.1))
        cell.shapes(layer(layout, "Metal1")).insert(side)
        centre = side.center()
        cell.shapes(layer(layout, "Cont")).insert(db.DBox(centre.x - 0.08, centre.y - 0.08,
                                                         centre.x + 0.08, centre.y + 0.08))
    if net is not None:
        pin = db.DBox(left, bottom - WIDTH, left + 1.0, bottom)
        cell.shapes(layer(layout, "Metal1.pin")).insert(pin)
        cell.shapes(layer(layout, "Metal1.pin")).insert(db.DText(net, db.DTrans(pin.center().to_v())))


def drawn(path, arrays, rings):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small_core")
    for array in arrays:
        place_array(layout, top, *array)
    for inner, net in rings:
        draw_ring(layout, top, inner, net)
    layout.write(str(path))
    return path


# KLayout hands merged nested rings out innermost first whatever the drawing
# order, so the found holes are also presented outermost first.
@pytest.fixture(params=["inner first", "outer first"])
def found_order(request, monkeypatch):
    if request.param == "outer first":
        enclosing_holes = guard_ring.enclosing_holes

        def outer_first(ptap, array_box):
            return sorted(enclosing_holes(ptap, array_box), key=lambda found: found[1].area(), reverse=True)

        monkeypatch.setattr(guard_ring, "enclosing_holes", outer_first)
    return request.param


@pytest.mark.parametrize("order", [1, -1])
def test_inner_ring_is_the_guard_ring(tmp_path, order, found_order):
    rings = [(AROUND_BOTH, "VSS"), (OUTSIDE, None)][::order]
    result = check_guard_ring(drawn(tmp_path / "two.gds", [BIG_ARRAY, SMALL_ARRAY], rings), "small_core")

    assert result["ring"]["hole"] == list(AROUND_BOTH)
    assert result["array_box"] == [0.0, 0.0, 22.0, 8.0]
    assert result["instances"] == 10
    assert result["ring"]["pieces"] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_floating_inner_ring_fails_under_a_grounded_one(tmp_path, order, found_order):
    rings = [(AROUND_BOTH, None), (OUTSIDE, "VSS")][::order]
    path = drawn(tmp_path / "two.gds", [BIG_ARRAY, SMALL_ARRAY], rings)

    with pytest.raises(GuardRingError, match=r"ring \(-2.6, -2.6, 24.6, 10.6\) .* unnamed net"):
        check_guard_ring(path, "small_core")


@pytest.mark.parametrize("order", [1, -1])
def test_ring_must_hold_every_array(tmp_path, order):
    arrays = [BIG_ARRAY, SMALL_ARRAY][::order]
    path = drawn(tmp_path / "two.gds", arrays, [(AROUND_BIG, "VSS")])

    with pytest.raises(GuardRingError, match="no closed ptap ring holds the whole of the diode array"):
        check_guard_ring(path, "small_core")


def test_empty_diode_cells_far_from_the_ring(tmp_path):
    path = drawn(tmp_path / "far.gds", [], [(AROUND_BIG, "VSS")])
    layout = db.Layout()
    layout.read(str(path))
    unit = layout.create_cell("diode_unit_empty")
    layout.cell("small_core").insert(db.DCellInstArray(unit.cell_index(), db.DTrans(100.0, 100.0)))
    layout.write(str(path))

    with pytest.raises(GuardRingError, match="no diode cell under small_core draws a shape"):
        check_guard_ring(path, "small_core")


def test_no_diode_array(tmp_path):
    path = drawn(tmp_path / "empty.gds", [], [(AROUND_BIG, "VSS")])
    with pytest.raises(GuardRingError, match="no diode_unit_ or diode_dummy_ instance"):
        check_guard_ring(path, "small_core")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_main_prints_one_line(tmp_path, capsys):
    good = drawn(tmp_path / "good.gds", [BIG_ARRAY], [(AROUND_BIG, "VSS")])
    assert main([str(good), "small_core"]) == 0
    assert capsys.readouterr().out.count("\n") == 1

    assert main([str(tmp_path / "missing.gds"), "small_core"]) != 0
    assert capsys.readouterr().err.count("\n") == 1


def test_module_fails_without_traceback(tmp_path):
    run = subprocess.run([sys.executable, "-m", "seawall.guard_ring", str(tmp_path / "missing.gds"), TOP],
                         cwd=REPOSITORY, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(REPOSITORY / "src")))

    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    assert run.stderr.strip().endswith("layout is missing")
