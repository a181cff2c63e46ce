# ---------------------------------------------------------------------------
# test_tables.py   gm/ID tables against ngspice and their manifest
# ---------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import seawall
from seawall import tables as table_module
from seawall.kit import run_ngspice
from seawall.tables import (
    QUANTITIES,
    DeviceTable,
    Grid,
    GridError,
    TableError,
    build_tables,
    columns,
    load_tables,
    point_rate,
    read_sweep,
)

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

SMALL = Grid(corners=("mos_tt",), temperatures=(27.0,),
             lengths={NMOS: (1e-6, 2e-6), PMOS: (1e-6, 2e-6)},
             vds=(0.4, 0.8), vsb=(0.0, 0.4))


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory):
    directory = tmp_path_factory.mktemp("small")
    assert build_tables(directory, SMALL, workers=2)
    return directory


def copy_of(directory, tmp_path):
    target = tmp_path / "tables"
    shutil.copytree(directory, target)
    return target


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def operating_point(tmp_path, device, corner, temperature, length, vgs, vds, vsb, width, fingers):
    sign = -1 if device == PMOS else 1
    deck = "\n".join([
        f"* {device} alone",
        f".lib cornerMOShv.lib {corner}",
        f".temp {temperature:g}",
        f"VG g 0 {sign * vgs:g}",
        f"VD d 0 {sign * vds:g}",
        f"VB b 0 {-sign * vsb:g}",
        f"X1 d g 0 b {device} w={width * 1e6:g}u l={length * 1e6:g}u ng={fingers}",
        ".control",
        "set num_threads=1",
        "op",
        f"let drain = {-sign} * i(vd)",
        f"let gm = @n.x1.n{device}[gm]",
        f"let gds = @n.x1.n{device}[gds]",
        f"let cgg = @n.x1.n{device}[cgg]",
        "print drain gm gds cgg",
        ".endc",
        ".end",
        "",
    ])
    return run_ngspice(deck, tmp_path, ("drain", "gm", "gds", "cgg"))


@pytest.mark.parametrize("device, vgs", [(NMOS, 0.7), (PMOS, 0.9)])
def test_point_against_operating_point_at_another_width(tables, tmp_path, device, vgs):
    # swept at 10 um in one finger, checked at 20 um in two
    figures = tables[device].at("mos_ss", 120, 1e-6, vgs, 1.6, 0.4)
    simulated = operating_point(tmp_path, device, "mos_ss", 120, 1e-6, vgs, 1.6, 0.4, 20e-6, 2)

    assert figures["id"] * 20 == pytest.approx(simulated["drain"], rel=0.01)
    assert figures["gm"] * 20 == pytest.approx(simulated["gm"], rel=0.01)
    assert figures["gds"] * 20 == pytest.approx(simulated["gds"], rel=0.01)
    assert figures["cgg"] * 20 == pytest.approx(simulated["cgg"], rel=0.01)


# Off-grid points in every axis, with those that the interpolation meets worst
OFF_GRID = [
    (PMOS, "mos_sf",  27.0, 0.421e-6, 0.785, 3.209, 1.185),
    (PMOS, "mos_ff", -40.0, 7.158e-6, 1.200, 2.576, 1.296),
    (PMOS, "mos_tt", -40.0, 1.177e-6, 0.743, 2.018, 0.225),
    (PMOS, "mos_ff", -40.0, 1.308e-6, 1.980, 0.744, 2.258),
    (PMOS, "mos_ss",  90.0, 1.494e-6, 0.824, 2.366, 0.999),
    (NMOS, "mos_tt",  27.0, 0.662e-6, 0.746, 0.751, 0.967),
    (NMOS, "mos_tt", 120.0, 0.752e-6, 0.746, 0.119, 0.951),
    (NMOS, "mos_ff",  27.0, 1.958e-6, 1.693, 0.573, 1.807),
    (NMOS, "mos_fs",   0.0, 0.800e-6, 1.200, 2.000, 0.600),
    (NMOS, "mos_ss", -10.0, 3.000e-6, 0.900, 1.200, 0.200),
]


@pytest.mark.parametrize("point", OFF_GRID, ids=lambda point: f"{point[0][-4:]}_{point[1]}_{point[2]:g}")
def test_interpolation_against_operating_point(tables, tmp_path, point):
    device, corner, temperature, length, vgs, vds, vsb = point
    figures = tables[device].at(corner, temperature, length, vgs, vds, vsb)
    simulated = operating_point(tmp_path, device, corner, temperature, length, vgs, vds, vsb, 10e-6, 1)

    assert figures["id"] * 10 == pytest.approx(simulated["drain"], rel=0.15)
    assert figures["gm"] * 10 == pytest.approx(simulated["gm"], rel=0.15)
    assert 0.5 < figures["gds"] * 10 / simulated["gds"] < 2.0


def test_grid_point_is_the_stored_value(tables_dir, tables):
    stored = np.load(tables_dir / f"{PMOS}.npz")
    grid = tables[PMOS].grid
    for c, t, l, b, d, g in ((1, 0, 2, 3, 4, 40), (4, 2, 5, 1, 0, 100)):
        figures = tables[PMOS].at(grid.corners[c], grid.temperatures[t], grid.lengths[PMOS][l],
                                  grid.vgs[g], grid.vds[d], grid.vsb[b])
        for quantity in ("id", "gm", "gds", "cgg", "vth"):
            assert figures[quantity] == pytest.approx(stored[quantity][c, t, l, b, d, g], rel=1e-9)


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("temperature", [-40.0, 120.0])
def test_gm_id_is_the_slope_of_log_current(tables, device, temperature):
    table = tables[device]
    curves = table.curves("mos_tt", temperature, 2e-6, 0.0, 0.8)
    slope = np.gradient(curves["log_id"], table.vgs)
    used = (np.exp(curves["log_id"]) > 1e-11) & (np.exp(curves["log_id"]) < 1e-5)

    assert used.sum() > 20
    assert np.allclose(curves["gm_id"][used], slope[used], rtol=0.03)


# ---------------------------------------------------------------------------
# Lookups at the edges of the grid
# ---------------------------------------------------------------------------

EDGES = [
    ("temperature", {"temperature": -40.0}, {"temperature": -40.01}),
    ("temperature", {"temperature": 120.0}, {"temperature": 120.01}),
    ("length",      {"length": 0.45e-6},    {"length": 0.449e-6}),
    ("length",      {"length": 8e-6},       {"length": 8.01e-6}),
    ("vsb",         {"vsb": 0.0},           {"vsb": -0.001}),
    ("vsb",         {"vsb": 2.4},           {"vsb": 2.401}),
    ("vds",         {"vds": 0.1},           {"vds": 0.099}),
    ("vds",         {"vds": 3.3},           {"vds": 3.301}),
    ("vgs",         {"vgs": 0.0},           {"vgs": -0.001}),
    ("vgs",         {"vgs": 3.3},           {"vgs": 3.301}),
]


@pytest.mark.parametrize("axis, inside, outside", EDGES, ids=[f"{edge[0]}_{i}" for i, edge in enumerate(EDGES)])
def test_lookup_just_outside_raises(tables, axis, inside, outside):
    bias = {"corner": "mos_tt", "temperature": 27.0, "length": 2e-6, "vgs": 1.0, "vds": 1.6, "vsb": 0.0}
    tables[NMOS].at(**dict(bias, **inside))

    with pytest.raises(GridError, match=f"{NMOS}: {axis} = ") as error:
        tables[NMOS].at(**dict(bias, **outside))
    assert error.value.axis == axis


def test_pmos_length_starts_at_its_own_minimum(tables):
    tables[PMOS].at("mos_tt", 27.0, 0.4e-6, 1.0, 1.6)
    with pytest.raises(GridError, match="length = 0.399 um"):
        tables[PMOS].at("mos_tt", 27.0, 0.399e-6, 1.0, 1.6)
    with pytest.raises(GridError, match="length = 0.4 um"):
        tables[NMOS].at("mos_tt", 27.0, 0.4e-6, 1.0, 1.6)


def test_gm_id_above_the_curve_raises(tables):
    table = tables[NMOS]
    low = table.density_at("mos_tt", 27.0, 2e-6, 20.0, 1.6)
    high = table.density_at("mos_tt", 27.0, 2e-6, 10.0, 1.6)

    assert low < high
    with pytest.raises(GridError, match="gm_id = 40"):
        table.density_at("mos_tt", 27.0, 2e-6, 40.0, 1.6)


def test_density_outside_the_diode_curve_raises(tables):
    table = tables[NMOS]
    point = table.diode("mos_tt", 27.0, 2e-6, 25e-9)

    assert point["id"] == pytest.approx(25e-9, rel=1e-9)
    with pytest.raises(GridError, match="density = 0.025 A/um"):
        table.diode("mos_tt", 27.0, 2e-6, 25e-3)


def test_unknown_corner_raises(tables):
    with pytest.raises(TableError, match="corner 'mos_nokit' is not one of"):
        tables[NMOS].at("mos_nokit", 27.0, 2e-6, 1.0, 1.6)


# ---------------------------------------------------------------------------
# Falling side of gm/ID
# ---------------------------------------------------------------------------

def synthetic_table(gm_id):
    grid = Grid(corners=("mos_tt",), temperatures=(27.0,), lengths={NMOS: (1e-6,)},
                vds=(1.0,), vsb=(0.0,), vgs_step=0.5, vgs_stop=3.0)
    shape = grid.shape(NMOS)
    current = np.exp(np.arange(len(grid.vgs))).reshape(shape) * 1e-9
    arrays = {"id": current, "gm": np.array(gm_id).reshape(shape) * current,
              "gds": current * 0.01, "cgg": np.ones(shape) * 1e-15, "vth": np.ones(shape) * 0.5}
    return DeviceTable(NMOS, grid, arrays)


@pytest.mark.parametrize("gm_id", [
    [31, 12, 28, 26, 20, 12, 6],
    [25, 12, 28, 26, 20, 12, 6],
], ids=["false_peak_higher", "false_peak_lower"])
def test_falling_side_is_taken_back_from_the_top(gm_id):
    # a leakage peak at low VGS, above or below the true one, is no turning point
    table = synthetic_table(gm_id)

    assert table.density_at("mos_tt", 27.0, 1e-6, 20.0, 1.0) == pytest.approx(np.exp(4) * 1e-9, rel=1e-9)
    with pytest.raises(GridError, match="gm_id = 29 per V is outside the table, which spans 6 per V to 28 per V"):
        table.density_at("mos_tt", 27.0, 1e-6, 29.0, 1.0)


# ---------------------------------------------------------------------------
# Manifest and rebuilds
# ---------------------------------------------------------------------------

def kit_copy(tmp_path, change=None, drop=None):
    """A kit of links to the real one, with one model file changed or gone."""
    source = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    root = tmp_path / "pdk"
    kit = root / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (kit / "CHANGELOG.md").symlink_to(os.path.join(source, "CHANGELOG.md"))
    (kit / "libs.tech" / "ngspice" / ".spiceinit").symlink_to(
        os.path.join(source, "libs.tech", "ngspice", ".spiceinit"))
    (kit / "libs.tech" / "ngspice" / "osdi").symlink_to(os.path.join(source, "libs.tech", "ngspice", "osdi"))
    for name in os.listdir(os.path.join(source, "libs.tech", "ngspice", "models")):
        original = os.path.join(source, "libs.tech", "ngspice", "models", name)
        if name == drop:
            continue
        if name == change:
            shutil.copy(original, models / name)
            with open(models / name, "a") as stream:
                stream.write("* changed copy\n")
        else:
            (models / name).symlink_to(original)
    return root


def test_current_tables_are_reused(small_tables, tmp_path):
    directory = copy_of(small_tables, tmp_path)
    assert not build_tables(directory, SMALL, workers=2)


def test_changed_model_hash_forces_rebuild(small_tables, tmp_path, monkeypatch):
    directory = copy_of(small_tables, tmp_path)
    before = json.loads((directory / "manifest.json").read_text())
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, change="sg13g2_moshv_parm.lib")))

    assert build_tables(directory, SMALL, workers=2)
    after = json.loads((directory / "manifest.json").read_text())
    name = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
    assert after["model_files"][name] != before["model_files"][name]
    assert not build_tables(directory, SMALL, workers=2)


def test_changed_grid_forces_rebuild(small_tables, tmp_path):
    directory = copy_of(small_tables, tmp_path)
    grid = Grid(corners=SMALL.corners, temperatures=SMALL.temperatures, lengths=SMALL.lengths,
                vds=SMALL.vds, vsb=(0.0, 0.8))

    assert build_tables(directory, grid, workers=2)
    assert load_tables(directory)[NMOS].grid.vsb == (0.0, 0.8)


def test_missing_kit_file_fails_and_leaves_no_table(small_tables, tmp_path, monkeypatch):
    directory = copy_of(small_tables, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, drop="sg13g2_moshv_mod.lib")))

    with pytest.raises(TableError, match="sg13g2_moshv_mod.lib: model file is missing"):
        build_tables(directory, SMALL, workers=2)


def test_missing_kit_fails_on_the_command_line(tmp_path):
    result = seawall("tables", "--build", tmp_path / "build", PDK_ROOT=str(tmp_path / "nothing"))

    assert result.returncode == 1
    assert "process kit ihp-sg13g2 is missing" in result.stderr
    assert not (tmp_path / "build").exists()


def test_crashed_run_fails_and_removes_the_stale_manifest(small_tables, tmp_path):
    directory = copy_of(small_tables, tmp_path)
    grid = Grid(corners=("mos_nokit",), temperatures=(27.0,), lengths=SMALL.lengths, vds=(0.4,), vsb=(0.0,))

    with pytest.raises(TableError, match="mos_nokit_27"):
        build_tables(directory, grid, workers=2)
    assert not (directory / "manifest.json").exists()
    with pytest.raises(TableError, match="no manifest.json"):
        load_tables(directory)


@pytest.mark.parametrize("workers", [0, -1])
def test_worker_count_below_one_refused(tmp_path, workers):
    with pytest.raises(TableError, match=f"workers: {workers} is not a positive count"):
        build_tables(tmp_path, SMALL, workers=workers)


def test_worker_count_refused_on_the_command_line(tmp_path):
    result = seawall("tables", "--build", tmp_path, "--workers", "0")

    assert result.returncode == 2
    assert "workers must be at least 1" in result.stderr


@pytest.mark.parametrize("axis, grid", [
    ("temperatures", dict(temperatures=(120.0, 27.0))),
    ("vsb",          dict(vsb=(0.0, 0.0))),
    ("lengths.sg13_hv_nmos", dict(lengths={NMOS: (2e-6, 1e-6)})),
])
def test_unordered_grid_refused(axis, grid):
    with pytest.raises(TableError, match=f"grid: {axis} must rise strictly"):
        Grid(**grid)


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------

def test_truncated_table_fails(small_tables, tmp_path):
    directory = copy_of(small_tables, tmp_path)
    path = directory / f"{NMOS}.npz"
    path.write_bytes(path.read_bytes()[:1000])

    with pytest.raises(TableError, match="does not match its manifest"):
        load_tables(directory)


def test_garbled_table_with_matching_hash_fails(small_tables, tmp_path):
    directory = copy_of(small_tables, tmp_path)
    path = directory / f"{PMOS}.npz"
    path.write_bytes(b"not a table")
    manifest = json.loads((directory / "manifest.json").read_text())
    manifest["tables"][path.name] = hashlib.sha256(b"not a table").hexdigest()
    (directory / "manifest.json").write_text(json.dumps(manifest))

    with pytest.raises(TableError, match="table file cannot be read"):
        load_tables(directory)


def test_garbled_manifest_fails_to_load_and_is_swept_again(small_tables, tmp_path):
    directory = copy_of(small_tables, tmp_path)
    (directory / "manifest.json").write_text('{"format": 1, "tables": ')

    with pytest.raises(TableError, match="manifest cannot be read"):
        load_tables(directory)
    assert build_tables(directory, SMALL, workers=2)
    load_tables(directory)


def sweep_lines():
    names = columns(NMOS, 2)
    rows = [" ".join(["{:.6e}".format(vgs)] + ["-1e-6", "1e-5", "1e-7", "1e-15", "0.6"] * 2)
            for vgs in SMALL.vgs]
    return ["v-sweep " + " ".join(names), *rows]


def test_sweep_file_reads(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(sweep_lines()) + "\n")
    block = read_sweep(path, SMALL, NMOS)

    assert block.shape == (2, len(QUANTITIES), len(SMALL.vgs))
    assert block[0, 0, 0] == 1e-6


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1],                                 "rows where the grid has"),
    (lambda lines: lines[:5] + ["0.1 0.2 nan"] + lines[6:],    "row does not hold 11 finite numbers"),
    (lambda lines: lines[:5] + ["0.1 0.2 x3"] + lines[6:],     ":6: cannot read '0.1 0.2 x3'"),
    (lambda lines: ["index " + lines[0]] + lines[1:],          ":1: header is not the expected columns"),
    (lambda lines: [lines[0]] + [line.replace("-1e-6", "1e-6") for line in lines[1:]],
     "drain current is not positive"),
])
def test_damaged_sweep_file_fails(tmp_path, damage, message):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(damage(sweep_lines())) + "\n")

    with pytest.raises(TableError, match=message):
        read_sweep(path, SMALL, NMOS)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(TableError, match="ngspice wrote no sweep file"):
        read_sweep(tmp_path / "sweep.txt", SMALL, NMOS)


# ---------------------------------------------------------------------------
# Point rate
# ---------------------------------------------------------------------------

def stub_runs(monkeypatch, readings):
    """Stub ngspice runs timed by a scripted clock, one reading a call."""
    swept, single = [], []
    clock = iter(readings)
    monkeypatch.setattr(table_module, "time", SimpleNamespace(perf_counter=lambda: next(clock)))
    monkeypatch.setattr(table_module, "run_deck", lambda grid, *arguments: swept.append(grid))
    monkeypatch.setattr(table_module, "run_ngspice", lambda deck, run_dir, expected: single.append(deck))
    return swept, single


@pytest.mark.parametrize("count, readings, swept_rate, single_rate", [
    (40,  (10.0, 10.5, 20.0, 24.0), 266.0, 10.0),
    (7,   (0.0, 2.0, 5.0, 5.25),    66.5,  28.0),
    (133, (1.0, 1.25, 3.0, 10.0),   532.0, 19.0),
], ids=["default", "few", "every_gate_voltage"])
def test_point_rate_against_a_scripted_clock(tmp_path, monkeypatch, count, readings, swept_rate, single_rate):
    swept, single = stub_runs(monkeypatch, readings)
    rate = point_rate(tmp_path, count=count)

    # 0 V to 3.3 V in 25 mV steps at one length, VDS and VSB
    assert len(swept) == 1
    assert swept[0].points() == 133
    assert len(single) == count
    gates = [line for deck in single for line in deck.splitlines() if line.startswith("VG ")]
    assert gates == [f"VG gate 0 {0.025 * index:g}" for index in range(count)]
    assert rate == {"swept_points": 133, "swept_s": readings[1] - readings[0], "swept_rate": swept_rate,
                    "single_points": count, "single_s": readings[3] - readings[2], "single_rate": single_rate}


@pytest.mark.parametrize("count", [0, 134])
def test_point_rate_count_outside_the_sweep_refused(tmp_path, monkeypatch, count):
    swept, single = stub_runs(monkeypatch, ())

    with pytest.raises(TableError, match=f"count: {count} is not between 1 and the 133 swept gate voltages"):
        point_rate(tmp_path, count=count)
    assert swept == single == []
