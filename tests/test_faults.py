# ---------------------------------------------------------------------------
# test_faults.py   planted faults reach the views they must
# ---------------------------------------------------------------------------

import shutil
import subprocess
import tomllib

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


def deck_at_tt(bench, netlist):
    """A bench deck at tt, 27 C and 3.3 V, with the models and cell that signoff would supply."""
    lines = bench.read_text().splitlines()
    return "\n".join([lines[0],
                      ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                      ".temp 27", ".param vdd=3.3", f".include {netlist}", *lines[1:], ""])


def tran_at_tt(netlist, run_dir):
    return run_ngspice(deck_at_tt(TRAN_BENCH, netlist), run_dir, ("settle_us",))["settle_us"]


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


# ---------------------------------------------------------------------------
# Capacitor on the load mirror, run through the step bench
# ---------------------------------------------------------------------------

STEP_BENCH    = REPOSITORY / "benches" / "bandgap" / "step.sp"
CONFIGURATION = REPOSITORY / "signoff" / "bandgap.toml"


def overshoot_bound():
    rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "loop_overshoot")


def mim_units(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bandgap")
    return sum(instance.size() for instance in top.each_inst()
               if layout.cell(instance.cell_index).name.split("$")[0] == "cmim")


def test_loop_mirror_capacitor_reaches_netlist_and_layout(tmp_path):
    source = patched_source(tmp_path, FAULTS / "loop_mirror_capacitor.patch")
    build = tmp_path / "build"
    block = block_from_case(build)
    for stage in ("netlist", "layout"):
        result = seawall(stage, "bandgap", "--build", build, source=source)
        assert result.returncode == 0, result.stderr

    lines = [line.split() for line in (block / "bandgap.spice").read_text().splitlines()]
    compensation = [words for words in lines if words and words[0].startswith("XCC_")]
    added = [words for words in lines if words and words[0].startswith("XCX_")]

    assert [words[1:3] for words in added] == [["X2", "VDD"]] * 2
    assert all(words[3:] == compensation[0][3:] for words in added)
    assert mim_units(block / "bandgap.gds") == len(compensation) + len(added)


@pytest.mark.parametrize("patch, fails", [(None, False), ("loop_mirror_capacitor.patch", True)],
                         ids=["clean", "loop_mirror_capacitor"])
def test_step_bench_sees_a_capacitor_on_the_load_mirror(tmp_path, patch, fails):
    source = patched_source(tmp_path, FAULTS / patch) if patch else REPOSITORY / "src"
    build = tmp_path / "build"
    block = block_from_case(build)
    result = seawall("netlist", "bandgap", "--build", build, source=source)
    assert result.returncode == 0, result.stderr

    deck = deck_at_tt(STEP_BENCH, block / "bandgap.spice")
    overshoot = run_ngspice(deck, tmp_path / "step", ("overshoot_pct",))["overshoot_pct"]

    # about 34 % with the fault at tt and none without it
    if fails:
        assert overshoot > overshoot_bound() + 3
    else:
        assert overshoot < 1
