# ---------------------------------------------------------------------------
# tables.py   gm/ID tables of the sg13_hv devices
# ---------------------------------------------------------------------------

import hashlib
import itertools
import json
import math
import os
import shutil
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from seawall.kit import KIT, KitError, kit_version, model_files, ngspice_version, osdi_files, pdk_root, run_ngspice, spiceinit

FORMAT     = 1
LIBRARY    = "cornerMOShv.lib"
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")
PER_WIDTH  = ("id", "gm", "gds", "cgg")
TOLERANCE  = 1e-9

# surface potential of about 2 phi_F, so that VTH runs straight in sqrt(2 phi_F + VSB)
BODY_POTENTIAL = 0.85


class TableError(Exception):
    pass


class GridError(TableError):
    """A lookup outside the swept grid, with the axis and the value at fault."""

    def __init__(self, device, axis, value, low, high, unit):
        self.axis  = axis
        self.value = value
        super().__init__(f"{device}: {axis} = {value:.6g} {unit} is outside the table, "
                         f"which spans {low:.6g} {unit} to {high:.6g} {unit}")


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """Swept axes. Voltages of the pmos are magnitudes: VSG, VSD and VBS."""

    corners:      tuple = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
    temperatures: tuple = (-40.0, 27.0, 120.0)
    lengths:      dict  = field(default_factory=lambda: {
        "sg13_hv_nmos": (0.45e-6, 0.6e-6, 1e-6, 2e-6, 4e-6, 8e-6),
        "sg13_hv_pmos": (0.4e-6,  0.6e-6, 1e-6, 2e-6, 4e-6, 8e-6),
    })
    vgs_step:     float = 0.025
    vgs_stop:     float = 3.3
    vds:          tuple = (0.1, 0.2, 0.4, 0.8, 1.6, 3.3)
    vsb:          tuple = (0.0, 0.4, 0.8, 1.6, 2.4)
    width:        float = 10e-6

    def __post_init__(self):
        axes = {"temperatures": self.temperatures, "vds": self.vds, "vsb": self.vsb}
        axes.update({f"lengths.{device}": values for device, values in self.lengths.items()})
        for name, values in axes.items():
            if len(values) < 1 or any(b <= a for a, b in zip(values, values[1:])):
                raise TableError(f"grid: {name} must rise strictly, not {list(values)}")
        if not self.corners or len(set(self.corners)) != len(self.corners):
            raise TableError(f"grid: corners must be distinct, not {list(self.corners)}")
        if not (self.vgs_step > 0 and self.vgs_stop > 0 and self.width > 0):
            raise TableError("grid: vgs_step, vgs_stop and width must be positive")

    @property
    def devices(self):
        return tuple(sorted(self.lengths))

    @property
    def vgs(self):
        count = round(self.vgs_stop / self.vgs_step) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)

    def shape(self, device):
        return (len(self.corners), len(self.temperatures), len(self.lengths[device]),
                len(self.vsb), len(self.vds), len(self.vgs))

    def points(self):
        return sum(math.prod(self.shape(device)) for device in self.devices)

    def as_dict(self):
        record = asdict(self)
        record["lengths"] = {device: list(values) for device, values in sorted(self.lengths.items())}
        return json.loads(json.dumps(record))


SECTION_GRID = Grid()


# ---------------------------------------------------------------------------
# Manifest
# ---------------------------------------------------------------------------

def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def kit_manifest(grid):
    """What a table depends on: kit, models, simulator and grid."""
    root = pdk_root() / KIT
    models = [*model_files(LIBRARY), *osdi_files(), spiceinit()]
    return {
        "format":      FORMAT,
        "kit":         KIT,
        "kit_version": kit_version(),
        "simulator":   ngspice_version(),
        "model_files": {str(path.relative_to(root)): file_hash(path) for path in models},
        "grid":        grid.as_dict(),
    }


def read_manifest(directory):
    path = Path(directory) / "manifest.json"
    if not path.is_file():
        return None
    try:
        manifest = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: manifest cannot be read ({error})") from None
    if not isinstance(manifest, dict) or not isinstance(manifest.get("tables"), dict):
        raise TableError(f"{path}: manifest has no tables section")
    return manifest


def is_current(directory, grid):
    # a manifest that cannot be read is stale, so the build sweeps again
    try:
        manifest = read_manifest(directory)
    except TableError:
        return False
    if manifest is None:
        return False
    stored = {key: value for key, value in manifest.items() if key != "tables"}
    return stored == kit_manifest(grid)


def save_arrays(name, contents):
    with open(name, "wb") as stream:
        np.savez(stream, **contents)


def write_atomic(path, writer):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        writer(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


# ---------------------------------------------------------------------------
# Sweep decks
# ---------------------------------------------------------------------------

def instance(device):
    return f"n{device}"


def columns(device, count):
    names = []
    for index in range(count):
        names.append(f"i(vd{index})")
        names += [f"@n.x{index}.{instance(device)}[{quantity}]" for quantity in QUANTITIES[1:]]
    return names


def sweep_file(vsb_index, vds_index):
    return f"sweep_b{vsb_index}_d{vds_index}.txt"


def sweep_deck(grid, device, corner, temperature):
    # the pmos is swept with its source at ground and every voltage negated
    sign = -1 if device.endswith("pmos") else 1
    lengths = grid.lengths[device]
    names = columns(device, len(lengths))

    lines = [
        f"* seawall table sweep of {device} at {corner}, {temperature:g} C",
        f".lib {LIBRARY} {corner}",
        f".temp {temperature:g}",
        "",
        "VG gate 0 0",
        "VB bulk 0 0",
    ]
    for index, length in enumerate(lengths):
        lines += [f"VD{index} drain{index} 0 0",
                  f"X{index} drain{index} gate 0 bulk {device} "
                  f"w={grid.width * 1e6:.4f}u l={length * 1e6:.4f}u ng=1"]

    lines += ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "option numdgt=9", "save " + " ".join(names)]
    for vsb_index, vsb in enumerate(grid.vsb):
        lines.append(f"alter VB dc = {-sign * vsb:g}")
        for vds_index, vds in enumerate(grid.vds):
            lines += [f"alter VD{index} dc = {sign * vds:g}" for index in range(len(lengths))]
            lines += [f"dc VG 0 {sign * grid.vgs[-1]:g} {sign * grid.vgs_step:g}",
                      f"wrdata {sweep_file(vsb_index, vds_index)} " + " ".join(names),
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, grid, device):
    """Reads one swept file, failing on any line that is not a full row."""
    sign = -1 if device.endswith("pmos") else 1
    count = len(grid.lengths[device])
    names = columns(device, count)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep file")

    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["v-sweep", *names]:
        raise TableError(f"{path}:1: header is not the expected columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != 1 + len(names) or not all(map(math.isfinite, values)):
            raise TableError(f"{path}:{number}: row does not hold {1 + len(names)} finite numbers")
        rows.append(values)
    if len(rows) != len(grid.vgs):
        raise TableError(f"{path}: {len(rows)} rows where the grid has {len(grid.vgs)} gate voltages")

    data = np.array(rows)
    if np.max(np.abs(sign * data[:, 0] - grid.vgs)) > 1e-6:
        raise TableError(f"{path}: swept gate voltages are not those of the grid")

    # drain current leaves the nmos drain source and enters the pmos one
    block = data[:, 1:].reshape(len(grid.vgs), count, len(QUANTITIES))
    block = np.moveaxis(block, 0, -1)
    block[:, 0, :] *= -sign
    if np.any(block[:, 0, :] <= 0):
        raise TableError(f"{path}: drain current is not positive at every point")
    if np.any(block[:, 2, :] <= 0):
        raise TableError(f"{path}: output conductance is not positive at every point")
    return block


def run_deck(grid, device, corner, temperature, run_dir):
    """One deck in its own folder; returns (quantity, length, vsb, vds, vgs)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_ngspice(sweep_deck(grid, device, corner, temperature), run_dir, ())
    sweeps = [[read_sweep(run_dir / sweep_file(b, d), grid, device) for d in range(len(grid.vds))]
              for b in range(len(grid.vsb))]

    # the deck and its log stay, the sweep files are the bulk and now read
    for path in run_dir.glob("sweep_*.txt"):
        path.unlink()
    return np.array(sweeps).transpose(3, 2, 0, 1, 4)


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def default_workers():
    return len(os.sched_getaffinity(0))


def build_tables(directory, grid=SECTION_GRID, workers=None, force=False):
    """Sweeps every device, corner and temperature; returns True when it swept."""
    directory = Path(directory)
    if workers is None:
        workers = default_workers()
    if workers < 1:
        raise TableError(f"workers: {workers} is not a positive count")
    try:
        manifest = kit_manifest(grid)
        if not force and is_current(directory, grid):
            return False
    except KitError as error:
        raise TableError(str(error)) from None

    # a stale manifest goes first, so that a failed sweep leaves no usable table
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "manifest.json").unlink(missing_ok=True)

    jobs = [(device, c, t) for device in grid.devices
            for c in range(len(grid.corners)) for t in range(len(grid.temperatures))]
    arrays = {device: np.empty((len(QUANTITIES), *grid.shape(device))) for device in grid.devices}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for device, c, t in jobs:
            corner, temperature = grid.corners[c], grid.temperatures[t]
            run_dir = directory / "runs" / f"{device}_{corner}_{temperature:g}"
            futures[pool.submit(run_deck, grid, device, corner, temperature, run_dir)] = (device, c, t)
        try:
            for future in as_completed(futures):
                device, c, t = futures[future]
                arrays[device][:, c, t] = future.result()
        except (TableError, KitError, OSError) as error:
            pool.shutdown(cancel_futures=True)
            raise TableError(str(error)) from None

    tables = {}
    for device in grid.devices:
        path = directory / f"{device}.npz"
        per_um = arrays[device].copy()
        for index, quantity in enumerate(QUANTITIES):
            if quantity in PER_WIDTH:
                per_um[index] /= grid.width * 1e6
        contents = {quantity: per_um[index] for index, quantity in enumerate(QUANTITIES)}
        write_atomic(path, lambda name: save_arrays(name, contents))
        tables[path.name] = file_hash(path)

    manifest["tables"] = tables
    write_atomic(directory / "manifest.json",
                 lambda name: Path(name).write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n"))
    return True


# ---------------------------------------------------------------------------
# Load
# ---------------------------------------------------------------------------

def grid_of(manifest, path):
    try:
        record = dict(manifest["grid"])
        record["lengths"] = {device: tuple(values) for device, values in record["lengths"].items()}
        for key in ("corners", "temperatures", "vds", "vsb"):
            record[key] = tuple(record[key])
        return Grid(**record)
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: manifest grid cannot be read ({error})") from None


def load_tables(directory):
    """Every device table of a folder, checked against its manifest."""
    directory = Path(directory)
    manifest = read_manifest(directory)
    if manifest is None:
        raise TableError(f"{directory}: no manifest.json, the tables are not built")
    grid = grid_of(manifest, directory / "manifest.json")

    tables = {}
    for device in grid.devices:
        path = directory / f"{device}.npz"
        if not path.is_file():
            raise TableError(f"{path}: table file is missing")
        if manifest["tables"].get(path.name) != file_hash(path):
            raise TableError(f"{path}: table file does not match its manifest, remove {directory} to rebuild")
        try:
            with np.load(path) as stored:
                arrays = {quantity: np.array(stored[quantity]) for quantity in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError) as error:
            raise TableError(f"{path}: table file cannot be read ({error})") from None
        for quantity, array in arrays.items():
            if array.shape != grid.shape(device) or not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {quantity} is not a finite array of shape {grid.shape(device)}")
        tables[device] = DeviceTable(device, grid, arrays)
    return tables


def ensure_tables(directory, grid=SECTION_GRID, workers=None):
    build_tables(directory, grid, workers)
    return load_tables(directory)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def body(vsb):
    """VSB axis position in which VTH is nearly straight."""
    return np.sqrt(BODY_POTENTIAL + np.asarray(vsb))


def weights(device, axis, grid_values, value, unit, scale=1.0, transform=None):
    """Neighbours and weights of a value on one axis, refusing one outside it."""
    values = np.asarray(grid_values, dtype=float)
    low, high = values[0], values[-1]
    margin = TOLERANCE * max(abs(low), abs(high))
    if not low - margin <= value <= high + margin:
        raise GridError(device, axis, value * scale, low * scale, high * scale, unit)
    if len(values) == 1:
        return [(0, 1.0)]
    position = transform(values) if transform else values
    point = transform(value) if transform else value
    index = int(np.clip(np.searchsorted(values, value) - 1, 0, len(values) - 2))
    fraction = float(np.clip((point - position[index]) / (position[index + 1] - position[index]), 0.0, 1.0))
    return [(index, 1.0 - fraction), (index + 1, fraction)]


class DeviceTable:
    """Per-um figures of one device, interpolated inside the swept grid.

    Drain current and gds are interpolated as logarithms and gm as gm/ID,
    which keeps weak inversion exact between grid points. VSB is placed by
    the body effect and length by its logarithm.
    """

    def __init__(self, device, grid, arrays):
        self.device = device
        self.grid   = grid
        self.vgs    = grid.vgs
        self.diodes = {}
        self.space  = {
            "log_id": np.log(arrays["id"]),
            "gm_id":  arrays["gm"] / arrays["id"],
            "log_gds": np.log(arrays["gds"]),
            "cgg":    arrays["cgg"],
            "vth":    arrays["vth"],
        }

    def corner_index(self, corner):
        if corner not in self.grid.corners:
            raise TableError(f"{self.device}: corner {corner!r} is not one of {' '.join(self.grid.corners)}")
        return self.grid.corners.index(corner)

    def curves(self, corner, temperature, length, vsb, vds=None):
        """Curves against VGS, at one VDS or at every VDS of the grid."""
        c = self.corner_index(corner)
        axes = [
            weights(self.device, "temperature", self.grid.temperatures, temperature, "C"),
            weights(self.device, "length", self.grid.lengths[self.device], length, "um", 1e6, np.log),
            weights(self.device, "vsb", self.grid.vsb, vsb, "V", transform=body),
        ]
        if vds is not None:
            axes.append(weights(self.device, "vds", self.grid.vds, vds, "V"))
        picks = [(tuple(index for index, _ in combination), math.prod(weight for _, weight in combination))
                 for combination in itertools.product(*axes)]
        return self.blend(c, picks)

    def blend(self, c, picks):
        """Weighted sum of neighbouring curves taken at equal overdrive.

        Each neighbour is read at VGS plus its own VTH less the blended VTH.
        A straight sum at equal VGS mixes weak and moderate inversion where
        VTH differs between neighbours, which put ID out by half near VTH.
        """
        thresholds = [self.space["vth"][(c, *index)] for index, _ in picks]
        target = sum(weight * vth for (_, weight), vth in zip(picks, thresholds))
        result = {}
        for name, array in self.space.items():
            total = 0.0
            for (index, weight), vth in zip(picks, thresholds):
                total = total + weight * self.shifted(array[(c, *index)], vth - target)
            result[name] = total
        return result

    def shifted(self, curve, offset):
        if curve.ndim == 1:
            return np.interp(self.vgs + offset, self.vgs, curve)
        return np.array([self.shifted(row, shift) for row, shift in zip(curve, offset)])

    def figures(self, curves, vgs):
        self.check_vgs(vgs)
        values = {name: float(np.interp(vgs, self.vgs, curve)) for name, curve in curves.items()}
        current = math.exp(values["log_id"])
        return {"vgs": vgs, "id": current, "gm": values["gm_id"] * current,
                "gds": math.exp(values["log_gds"]), "cgg": values["cgg"], "vth": values["vth"],
                "gm_id": values["gm_id"]}

    def check_vgs(self, vgs):
        weights(self.device, "vgs", self.vgs, vgs, "V")

    # -----------------------------------------------------------------------
    # Queries
    # -----------------------------------------------------------------------

    def at(self, corner, temperature, length, vgs, vds, vsb=0.0):
        """ID, gm, gds and cgg per um, gm/ID and vth at one bias point."""
        return self.figures(self.curves(corner, temperature, length, vsb, vds), vgs)

    def diode_curve(self, corner, temperature, length, vsb=0.0):
        """Curves along VDS = VGS, kept for the next lookup at the same bias."""
        key = (corner, float(temperature), float(length), float(vsb))
        if key not in self.diodes:
            per_vds = self.curves(corner, temperature, length, vsb)
            vds = np.asarray(self.grid.vds)
            inside = (self.vgs >= vds[0]) & (self.vgs <= vds[-1])
            columns = np.flatnonzero(inside)
            diagonal = {name: np.array([np.interp(self.vgs[g], vds, curve[:, g]) for g in columns])
                        for name, curve in per_vds.items()}
            self.diodes[key] = (self.vgs[inside], diagonal)
        return self.diodes[key]

    def diode(self, corner, temperature, length, density, vsb=0.0):
        """Bias point of a diode-connected device (VDS = VGS) at a current per um."""
        vgs, diagonal = self.diode_curve(corner, temperature, length, vsb)
        gate = self.invert(diagonal["log_id"], vgs, density)
        point = {name: float(np.interp(gate, vgs, curve)) for name, curve in diagonal.items()}
        current = math.exp(point["log_id"])
        return {"vgs": gate, "vds": gate, "id": current, "gm": point["gm_id"] * current,
                "gds": math.exp(point["log_gds"]), "cgg": point["cgg"], "vth": point["vth"],
                "gm_id": point["gm_id"]}

    def vgs_at(self, corner, temperature, length, density, vds, vsb=0.0):
        """Gate voltage that draws a current per um at a fixed VDS."""
        curves = self.curves(corner, temperature, length, vsb, vds)
        return self.invert(curves["log_id"], self.vgs, density)

    def density_at(self, corner, temperature, length, gm_id, vds, vsb=0.0):
        """Current per um at a gm/ID, on the falling side of the gm/ID curve."""
        curves = self.curves(corner, temperature, length, vsb, vds)

        # Leakage puts false peaks into gm/ID at femtoamperes, so the falling
        # side is taken back from the top of the VGS sweep, not from the peak.
        rising = np.flatnonzero(np.diff(curves["gm_id"]) >= 0)
        top = int(rising[-1]) + 1 if rising.size else 0
        falling = curves["gm_id"][top:]
        if not falling[-1] - TOLERANCE <= gm_id <= falling[0] + TOLERANCE:
            raise GridError(self.device, "gm_id", gm_id, falling[-1], falling[0], "per V")
        gate = float(np.interp(gm_id, falling[::-1], self.vgs[top:][::-1]))
        return math.exp(float(np.interp(gate, self.vgs, curves["log_id"])))

    def invert(self, log_id, vgs, density):
        # gate leakage near VGS = 0 can make ID fall, so the rising part is taken back from the top
        falling = np.flatnonzero(np.diff(log_id) <= 0)
        start = int(falling[-1]) + 1 if falling.size else 0
        log_id, vgs = log_id[start:], vgs[start:]
        if len(log_id) < 2:
            raise TableError(f"{self.device}: drain current does not rise with VGS, so it cannot be inverted")
        if not density > 0:
            raise GridError(self.device, "density", density, math.exp(log_id[0]), math.exp(log_id[-1]), "A/um")
        target = math.log(density)
        if not log_id[0] <= target <= log_id[-1]:
            raise GridError(self.device, "density", density, math.exp(log_id[0]), math.exp(log_id[-1]), "A/um")
        return float(np.interp(target, log_id, vgs))


# ---------------------------------------------------------------------------
# Point rate
# ---------------------------------------------------------------------------

def point_deck(device, corner, temperature, length, vgs, vds, vsb, width):
    sign = -1 if device.endswith("pmos") else 1
    return "\n".join([
        f"* seawall single point of {device}",
        f".lib {LIBRARY} {corner}",
        f".temp {temperature:g}",
        f"VG gate 0 {sign * vgs:g}",
        f"VD drain 0 {sign * vds:g}",
        f"VB bulk 0 {-sign * vsb:g}",
        f"X0 drain gate 0 bulk {device} w={width * 1e6:.4f}u l={length * 1e6:.4f}u ng=1",
        ".control",
        "set num_threads=1",
        "op",
        f"let drain_current = {-sign}*i(vd)",
        f"let transconductance = @n.x0.{instance(device)}[gm]",
        "print drain_current transconductance",
        ".endc",
        ".end",
        "",
    ])


def point_rate(directory, device="sg13_hv_nmos", corner="mos_tt", temperature=27.0,
               length=2e-6, vds=0.8, vsb=0.0, count=40):
    """Points a second of one swept deck against one ngspice run a point."""
    directory = Path(directory)
    grid = Grid(corners=(corner,), temperatures=(temperature,), lengths={device: (length,)},
                vds=(vds,), vsb=(vsb,))
    if not 1 <= count <= len(grid.vgs):
        raise TableError(f"count: {count} is not between 1 and the {len(grid.vgs)} swept gate voltages")

    start = time.perf_counter()
    run_deck(grid, device, corner, temperature, directory / "swept")
    swept = time.perf_counter() - start

    start = time.perf_counter()
    for index, vgs in enumerate(grid.vgs[:count]):
        deck = point_deck(device, corner, temperature, length, vgs, vds, vsb, grid.width)
        run_ngspice(deck, directory / "single" / f"point{index}", ("drain_current", "transconductance"))
    single = time.perf_counter() - start
    return {"swept_points": len(grid.vgs), "swept_s": swept, "swept_rate": len(grid.vgs) / swept,
            "single_points": count, "single_s": single, "single_rate": count / single}
