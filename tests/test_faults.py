# ---------------------------------------------------------------------------
# test_faults.py   planted faults reach the views they must
# ---------------------------------------------------------------------------

import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import REPOSITORY, block_from_case, seawall
from seawall.kit import run_ngspice
from test_instances import layout_devices, netlist_devices

FAULTS = REPOSITORY / "tests" / "faults"


def patched_source(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(REPOSITORY / "src", copy / "src")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "src"


@pytest.mark.parametrize("patch", sorted(FAULTS.rglob("*.patch")), ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_diode_ratio_one_reaches_netlist_and_layout(tmp_path):
    source = patched_source(tmp_path, FAULTS / "diode_ratio_one.patch")
    build = tmp_path / "build"
    block = block_from_case(build)
    for stage in ("netlist", "layout"):
        result = seawall(stage, "bandgap", "--build", build, source=source)
        assert result.returncode == 0, result.stderr

    netlist = (block / "bandgap_core.spice").read_text()
    in_netlist = netlist_devices(block / "bandgap_core.spice")

    assert [line.split()[0] for line in netlist.splitlines() if line.startswith("XM2_")] == ["XM2_1"]
    assert in_netlist == layout_devices(block / "bandgap_core.gds", "bandgap_core")
    assert in_netlist["sg13_hv_nmos"] == 1 + 1 + 16 + 1 + 2


# ---------------------------------------------------------------------------
# Start-up switch dropped, run through the tran bench
# ---------------------------------------------------------------------------

TRAN_BENCH = REPOSITORY / "benches" / "bandgap" / "tran.sp"
STOP_US    = 100.0


def tran_at_tt(netlist, run_dir):
    """The tran bench deck at tt, 27 C and 3.3 V, with the models and cell that signoff would supply."""
    bench = TRAN_BENCH.read_text().splitlines()
    deck = "\n".join([bench[0],
                      ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                      ".temp 27", ".param vdd=3.3", f".include {netlist}", *bench[1:], ""])
    return run_ngspice(deck, run_dir, ("settle_us",))["settle_us"]


@pytest.mark.parametrize("patch, settles", [(None, True), ("startup_switch_dropped.patch", False)],
                         ids=["clean", "startup_switch_dropped"])
def test_tran_bench_sees_a_missing_startup_switch(tmp_path, patch, settles):
    source = patched_source(tmp_path, FAULTS / patch) if patch else REPOSITORY / "src"
    build = tmp_path / "build"
    block = block_from_case(build)
    result = seawall("netlist", "bandgap", "--build", build, source=source)
    assert result.returncode == 0, result.stderr

    netlist = (block / "bandgap.spice").read_text()
    settle = tran_at_tt(block / "bandgap.spice", tmp_path / "tran")

    assert ("XMSU " in netlist) == settles
    if settles:
        assert settle < 50
    else:
        assert settle == pytest.approx(STOP_US, rel=1e-6)


# ---------------------------------------------------------------------------
# Start-up device cut in the layout only
# ---------------------------------------------------------------------------

def metal2_area(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(10, 0)))
    return region.merged().area() * layout.dbu ** 2


def test_startup_device_open_reaches_the_layout_only(tmp_path):
    clean, faulted = tmp_path / "clean", tmp_path / "faulted"
    source = patched_source(tmp_path, FAULTS / "startup_device_open.patch")
    for build, sources in ((clean, REPOSITORY / "src"), (faulted, source)):
        block_from_case(build)
        for stage in ("netlist", "layout"):
            result = seawall(stage, "bandgap", "--build", build, source=sources)
            assert result.returncode == 0, result.stderr

    netlists = [(build / "bandgap" / "bandgap.spice").read_text() for build in (clean, faulted)]
    lost = metal2_area(clean / "bandgap" / "bandgap.gds") - metal2_area(faulted / "bandgap" / "bandgap.gds")

    assert netlists[0] == netlists[1]
    assert "XMSU " in netlists[1]
    # one stub of 0.3 um from the drain of MSU to its track, a few um long
    assert 0.5 < lost < 10
