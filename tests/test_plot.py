# ---------------------------------------------------------------------------
# test_plot.py   gm/ID charts drawn from a small table
# ---------------------------------------------------------------------------

import re

import pytest
from PIL import Image

from seawall.plot import PlotError, write_plots
from seawall.tables import Grid, TableError, build_tables

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PIXELS        = (1200, 576)
DEVICES       = ("sg13_hv_nmos", "sg13_hv_pmos")

SMALL_GRID = Grid(
    corners=("mos_tt",),
    temperatures=(-40.0, 27.0, 120.0),
    lengths={"sg13_hv_nmos": (0.45e-6, 2e-6, 8e-6), "sg13_hv_pmos": (0.4e-6, 2e-6, 8e-6)},
    vds=(0.4, 0.8),
    vsb=(0.0,),
)


@pytest.fixture(scope="module")
def small_tables_dir(tmp_path_factory):
    directory = tmp_path_factory.mktemp("tables")
    build_tables(directory, SMALL_GRID, workers=2)
    return directory


@pytest.fixture(scope="module")
def charts(small_tables_dir, tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("charts")
    return out_dir, write_plots(small_tables_dir, out_dir)


# ---------------------------------------------------------------------------
# Charts written
# ---------------------------------------------------------------------------

def test_one_chart_per_device(charts):
    out_dir, paths = charts

    assert paths == [out_dir / f"gm_id_{device}.png" for device in DEVICES]
    assert sorted(path.name for path in out_dir.iterdir()) == [path.name for path in paths]


def test_charts_are_png_with_size_and_generator(charts):
    _, paths = charts
    for path in paths:
        assert path.read_bytes()[:8] == PNG_SIGNATURE
        with Image.open(path) as image:
            assert image.size == PIXELS
            assert image.info["Software"] == "seawall.plot"


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_folder_without_tables_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    out_dir = tmp_path / "charts"

    with pytest.raises(TableError, match=re.escape(str(empty))):
        write_plots(empty, out_dir)
    assert not list(tmp_path.rglob("*.png"))


def test_out_dir_that_is_a_file_fails(small_tables_dir, tmp_path):
    blocker = tmp_path / "charts"
    blocker.write_text("not a folder\n")

    with pytest.raises(PlotError, match=re.escape(str(blocker))):
        write_plots(small_tables_dir, blocker)
    assert blocker.read_text() == "not a folder\n"
