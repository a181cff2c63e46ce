# ---------------------------------------------------------------------------
# flow.py   stages from spec to views
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from seawall.checks import CheckError, cell_body, extracted_corners, read_json, run_checks
from seawall.extraction import ExtractionError, extract_cell
from seawall.instances import InstanceError, build_cells, read_sizing, write_instances
from seawall.kit import KitError, klayout_path
from seawall.lef import LefError, write_lef
from seawall.lvs import check_cells
from seawall.model_check import run_model_check
from seawall.netlist import NetlistError, write_lvs_netlists, write_netlists
from seawall.shunt_checks import run_checks as run_shunt_checks
from seawall.sizing import SizingError, write_sizing
from seawall.tables import TableError, build_tables, default_workers, load_tables, point_rate
from seawall.veriloga import CELL, ModelError, write_model
from seawall.working_point import write_nodesets

LAYOUT_SCRIPT = Path(__file__).parent / "layout" / "write.py"
LOG_TAIL      = 15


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

def tables_dir(build_dir, tables=None):
    return Path(tables) if tables is not None else Path(build_dir) / "tables"


def sweep(build_dir, tables=None, workers=None, force=False):
    """Builds the tables unless current; returns the folder and the sweep time."""
    directory = tables_dir(build_dir, tables)
    start = time.perf_counter()
    try:
        swept = build_tables(directory, workers=workers, force=force)
    except TableError as error:
        raise FlowError(f"tables: {error}") from None
    return directory, (time.perf_counter() - start if swept else None)


def plot(build_dir, tables=None, out=None):
    # matplotlib loads only for this stage
    from seawall.plot import write_plots

    directory = tables_dir(build_dir, tables)
    try:
        return write_plots(directory, Path(out) if out is not None else directory / "plots")
    except (TableError, OSError) as error:
        raise FlowError(f"plot-tables: {error}") from None


def rate(out):
    try:
        return point_rate(out)
    except (TableError, KitError) as error:
        raise FlowError(f"table-rate: {error}") from None


def size(spec, corners, build_dir, tables=None, workers=None):
    directory, _ = sweep(build_dir, tables, workers)
    try:
        return write_sizing(spec, corners, block_dir(build_dir, spec.name), load_tables(directory))
    except (SizingError, KitError, TableError) as error:
        raise FlowError(f"sizing: {error}") from None


def netlist(name, build_dir):
    out = block_dir(build_dir, name)

    # a refused sizing leaves no netlist, nodesets or LVS form of an earlier one
    for stale in [*out.glob("*.spice"), *out.glob("lvs/*.spice")]:
        if not stale.name.endswith(".kpex.spice"):
            stale.unlink()
    cells = cells_of(out, "netlist")
    try:
        written = write_netlists(cells, out, source=f"{name}/sizing.json")
        (out / "lvs").mkdir(exist_ok=True)
        return written + write_lvs_netlists(cells, out / "lvs", source=f"{name}/sizing.json")
    except NetlistError as error:
        raise FlowError(f"netlist: {error}") from None


def log_tail(text, count=LOG_TAIL):
    return "\n".join(text.rstrip().splitlines()[-count:]) or "(the log is empty)"


def run_klayout(cell, instances, gds, environment, out):
    """Runs write.py on one cell; returns the exit code and the log."""
    # The kit's PCell library writes its preprocessed modules to fixed names in the
    # temporary folder and removes them, so runs started together need a folder each.
    scratch = tempfile.mkdtemp(prefix=f"{cell.name}.klayout.", dir=out)
    try:
        result = subprocess.run(
            ["klayout", "-zz", "-r", str(LAYOUT_SCRIPT), "-rd", f"instances={instances}", "-rd", f"gds={gds}"],
            env=dict(environment, TMPDIR=scratch), capture_output=True, text=True)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return result.returncode, result.stdout + result.stderr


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
    for cell in (cell for cell in cells if cell.drawn):
        instances = out / f"{cell.name}.instances.json"
        gds = out / f"{cell.name}.gds"
        gds.unlink(missing_ok=True)
        code, log = run_klayout(cell, instances, gds, environment, out)
        (out / f"{cell.name}.layout.log").write_text(log)
        if code != 0 or not gds.is_file():
            raise FlowError(f"layout: klayout failed on {cell.name} with exit code {code}, "
                            f"last lines of {cell.name}.layout.log\n{log_tail(log)}")
        written.append(gds)
    return written


def abstract(name, build_dir):
    out = block_dir(build_dir, name)
    cells = cells_of(out, "lef")
    try:
        return [write_lef(out / f"{cell.name}.gds", cell.name, out / f"{cell.name}.lef")
                for cell in cells if cell.drawn]
    except LefError as error:
        raise FlowError(f"lef: {error}") from None


def lvs(name, build_dir):
    out = block_dir(build_dir, name)
    cells = cells_of(out, "lvs")
    return check_cells(out, [cell.name for cell in cells if cell.drawn])


def extract(name, build_dir, kpex, only=None):
    out = block_dir(build_dir, name)
    drawn = [cell for cell in cells_of(out, "extract") if cell.drawn]
    unknown = sorted(set(only or ()) - {cell.name for cell in drawn})
    if unknown:
        raise FlowError(f"extract: {', '.join(unknown)} is no laid-out cell of {name}")
    try:
        return {cell.name: extract_cell(kpex, cell.name, cell.ports, out)
                for cell in drawn if not only or cell.name in only}
    except ExtractionError as error:
        raise FlowError(f"extract: {error}") from None


def extracted_rows(name, build_dir):
    out = block_dir(build_dir, name)
    result = out / "kpex_corners.json"
    result.unlink(missing_ok=True)
    try:
        sizing = read_json(out / "sizing.json", "sizing file")
        body = cell_body(out / f"{name}.kpex.spice", name)
        rows = extracted_corners(sizing, body, out / "kpex_corners")
    except CheckError as error:
        raise FlowError(f"kpex-corners: {error}") from None
    result.write_text(json.dumps({"netlist": f"{name}.kpex.spice", "corners": rows}, indent=1, sort_keys=True) + "\n")
    return rows


def area(name, build_dir, commit=None, record=None):
    from seawall.area import AreaError, layout_commit, measure, render, replace_block

    out = block_dir(build_dir, name)
    try:
        named = layout_commit(Path.cwd(), commit, out / f"{name}.lef", f"views/{name}/{name}.lef")
        text = render(measure(out / f"{name}.gds", out / f"{name}.groups.json"), named)
        return text, None if record is None else replace_block(record, text)
    except AreaError as error:
        raise FlowError(f"area: {error}") from None


def datasheet(args, command):
    # matplotlib loads only for this stage
    from seawall.datasheet import DatasheetError, write_datasheet

    out = block_dir(args.build_dir, args.block)
    try:
        return write_datasheet(args.block, args.run, args.out, out / "datasheet", command,
                               configuration_path=args.config, checks_path=args.checks or out / "checks.json",
                               pending_path=args.pending, commit=args.commit,
                               workers=args.workers or default_workers())
    except DatasheetError as error:
        raise FlowError(f"datasheet: {error}") from None


def record(args):
    # matplotlib loads with the datasheet's readers, only for this stage
    from seawall.datasheet import DatasheetError
    from seawall.record import RECORDED, write_record

    if args.block not in RECORDED:
        raise FlowError(f"record: a sizing record is generated for {', '.join(RECORDED)} only, not for {args.block}")
    document = args.doc or Path("doc") / f"{args.block}.rst"
    try:
        commit = write_record(document, args.run, args.build_dir, args.config or Path(f"signoff/{args.block}.toml"),
                              args.commit)
    except DatasheetError as error:
        raise FlowError(f"record: {error}") from None
    except OSError as error:
        raise FlowError(f"record: {document} cannot be written ({error})") from None
    return document, commit


def check(name, build_dir):
    out = block_dir(build_dir, name)
    try:
        if read_json(out / "sizing.json", "sizing file").get("topology") == "shunt_regulator":
            return run_shunt_checks(out)
        return run_checks(out)
    except CheckError as error:
        raise FlowError(f"check: {error}") from None


def model_block(name, stage):
    if name != CELL:
        raise FlowError(f"{stage}: a Verilog-A model is written for {CELL} only, not for {name}")


def model(name, build_dir, workers=1):
    model_block(name, "model")
    try:
        return write_model(block_dir(build_dir, name), workers)
    except (ModelError, KitError) as error:
        raise FlowError(f"model: {error}") from None


def model_check(name, build_dir, workers=1):
    model_block(name, "model-check")
    try:
        return run_model_check(block_dir(build_dir, name), workers)
    except (CheckError, ModelError, KitError) as error:
        raise FlowError(f"model-check: {error}") from None


def nodesets(name, build_dir, workers=None):
    out = block_dir(build_dir, name)
    cells = [cell for cell in cells_of(out, "nodesets") if cell.subcells]
    if not cells:
        raise FlowError(f"nodesets: {name} has no cell that instantiates another")
    try:
        sizing = read_json(out / "sizing.json", "sizing file")
        body = [f".include {(out / f'{cells[0].name}.spice').resolve()}"]
        return write_nodesets(out, cells[0], sizing, body, workers or default_workers())
    except (CheckError, KeyError, TypeError) as error:
        raise FlowError(f"nodesets: {error}") from None


def build_block(spec, corners, build_dir, tables=None, workers=None):
    size(spec, corners, build_dir, tables, workers)
    netlist(spec.name, build_dir)
    layout(spec.name, build_dir)
    abstract(spec.name, build_dir)
