# ---------------------------------------------------------------------------
# test_netlist.py   netlist form and byte-identical views
# ---------------------------------------------------------------------------

import re

from conftest import REPOSITORY, seawall


def test_byte_identical_under_hash_seeds(tmp_path, tables_dir):
    spec = REPOSITORY / "specs" / "bandgap.py"
    for seed in (1, 2):
        result = seawall("build", spec, "--build", tmp_path / f"seed{seed}", "--tables", tables_dir,
                         hash_seed=seed)
        assert result.returncode == 0, result.stderr

    for name in ("bandgap_core.spice", "bandgap_core.lef", "bandgap.spice", "bandgap.lef"):
        first = (tmp_path / "seed1" / "bandgap" / name).read_bytes()
        second = (tmp_path / "seed2" / "bandgap" / name).read_bytes()
        assert first == second, name


def test_committed_views_match_the_case(built_case):
    for name in ("bandgap_core.spice", "bandgap_core.lef", "bandgap.spice", "bandgap.lef"):
        committed = (REPOSITORY / "views" / "bandgap" / name).read_text()
        assert (built_case / name).read_text() == committed, name


def test_units_repeated_and_no_multiplier(built_case):
    netlists = sorted(built_case.glob("*.spice"))

    assert {"bandgap_core.spice", "bandgap.spice"} <= {path.name for path in netlists}
    for path in netlists:
        assert not re.search(r"\bm\s*=", path.read_text()), path.name
    text = (built_case / "bandgap_core.spice").read_text()
    assert [f"XM2_{index}" for index in range(1, 9)] == re.findall(r"^XM2_\d+", text, re.MULTILINE)


def test_one_subcircuit_with_kit_devices(built_case):
    lines = (built_case / "bandgap_core.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]

    assert [line for line in lines if line.startswith(".subckt")] == [".subckt bandgap_core VA VB VBG VSS"]
    assert lines.count(".ends bandgap_core") == 1
    assert {line.split()[-4] for line in devices} == {"sg13_hv_nmos", "rppd"}
    assert "Written by seawall.netlist" in lines[1]
