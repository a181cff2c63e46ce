# ---------------------------------------------------------------------------
# test_faults.py   planted faults reach the views they must
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import REPOSITORY, block_from_case, seawall
from test_instances import layout_devices, netlist_devices

FAULTS = REPOSITORY / "tests" / "faults"


def patched_source(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(REPOSITORY / "src", copy / "src")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "src"


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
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
