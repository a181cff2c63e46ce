# ---------------------------------------------------------------------------
# flow.py   stages from spec to views
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from seawall.instances import InstanceError, build_cells, read_sizing, write_instances
from seawall.kit import KitError, klayout_path
from seawall.lef import LefError, write_lef
from seawall.netlist import NetlistError, write_netlists
from seawall.sizing import SizingError, write_sizing

LAYOUT_SCRIPT = Path(__file__).with_name("layout.py")


class FlowError(Exception):
    pass


def block_dir(build_dir, name):
    return Path(build_dir) / name


def cells_of(out, stage):
    try:
        cells = build_cells(read_sizing(out / "sizing.json"))
    except InstanceError as error:
        raise FlowError(f"{stage}: {error}") from None
    return cells


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def size(spec, build_dir):
    try:
        return write_sizing(spec, block_dir(build_dir, spec.name))
    except (SizingError, KitError) as error:
        raise FlowError(f"sizing: {error}") from None


def netlist(name, build_dir):
    out = block_dir(build_dir, name)
    cells = cells_of(out, "netlist")
    try:
        return write_netlists(cells, out, source=f"{name}/sizing.json")
    except NetlistError as error:
        raise FlowError(f"netlist: {error}") from None


def layout(name, build_dir):
    out = block_dir(build_dir, name)
    cells = cells_of(out, "layout")
    write_instances(cells, out)
    if shutil.which("klayout") is None:
        raise FlowError("layout: klayout is not on PATH")
    try:
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    except KitError as error:
        raise FlowError(f"layout: {error}") from None

    written = []
    for cell in cells:
        instances = out / f"{cell.name}.instances.json"
        gds = out / f"{cell.name}.gds"
        gds.unlink(missing_ok=True)
        result = subprocess.run(
            ["klayout", "-zz", "-r", str(LAYOUT_SCRIPT), "-rd", f"instances={instances}", "-rd", f"gds={gds}"],
            env=environment, capture_output=True, text=True)
        (out / f"{cell.name}.layout.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not gds.is_file():
            raise FlowError(f"layout: klayout failed on {cell.name}, see {cell.name}.layout.log")
        written.append(gds)
    return written


def abstract(name, build_dir):
    out = block_dir(build_dir, name)
    cells = cells_of(out, "lef")
    try:
        return [write_lef(out / f"{cell.name}.gds", cell.name, out / f"{cell.name}.lef") for cell in cells]
    except LefError as error:
        raise FlowError(f"lef: {error}") from None


def build_block(spec, build_dir):
    size(spec, build_dir)
    netlist(spec.name, build_dir)
    layout(spec.name, build_dir)
    abstract(spec.name, build_dir)
