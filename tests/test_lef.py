# ---------------------------------------------------------------------------
# test_lef.py   LEF abstract against its layout
# ---------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from seawall.lef import LefError, abstract


def pins_of(text):
    return dict(re.findall(r"PIN (\w+)\n    DIRECTION INOUT ;\n    USE (\w+) ;", text))


def test_pins_and_size(built_case):
    text = (built_case / "bandgap_core.lef").read_text()
    layout = db.Layout()
    layout.read(str(built_case / "bandgap_core.gds"))
    box = layout.cell("bandgap_core").dbbox()

    assert pins_of(text) == {"VA": "SIGNAL", "VB": "SIGNAL", "VBG": "SIGNAL", "VSS": "GROUND"}
    assert f"SIZE {box.width():.3f} BY {box.height():.3f} ;" in text
    assert "CLASS BLOCK ;" in text
    assert "LAYER Metal1 ;" in text.split("  OBS")[1]


def small_layout(path, label_at=(0.5, 0.5), offset=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    metal, pin = layout.layer(8, 0), layout.layer(8, 2)
    top.shapes(metal).insert(db.DBox(offset, offset, offset + 4, offset + 1))
    top.shapes(pin).insert(db.DBox(offset, offset, offset + 1, offset + 1))
    if label_at is not None:
        top.shapes(pin).insert(db.DText("VSS", db.DTrans(offset + label_at[0], offset + label_at[1])))
    layout.write(str(path))
    return path


def test_small_abstract_covers_metal(tmp_path):
    text = abstract(small_layout(tmp_path / "small.gds"), "small")

    assert "RECT 0.000 0.000 1.000 1.000 ;" in text.split("  OBS")[0]
    assert "RECT 1.000 0.000 4.000 1.000 ;" in text.split("  OBS")[1]


def test_label_off_its_pin_fails(tmp_path):
    with pytest.raises(LefError, match="lies on no pin shape"):
        abstract(small_layout(tmp_path / "small.gds", label_at=(3.0, 0.5)), "small")


def test_unlabelled_layout_fails(tmp_path):
    with pytest.raises(LefError, match="no labelled pins"):
        abstract(small_layout(tmp_path / "small.gds", label_at=None), "small")


def test_layout_off_origin_fails(tmp_path):
    with pytest.raises(LefError, match="does not start at the origin"):
        abstract(small_layout(tmp_path / "small.gds", offset=2.0), "small")


def test_missing_layout_and_cell_fail(tmp_path):
    with pytest.raises(LefError, match="layout is missing"):
        abstract(tmp_path / "none.gds", "small")
    with pytest.raises(LefError, match="no cell other"):
        abstract(small_layout(tmp_path / "small.gds"), "other")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    with pytest.raises(LefError, match="not a readable layout"):
        abstract(path, "small")
