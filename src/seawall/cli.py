# ---------------------------------------------------------------------------
# cli.py   command line of the seawall sizer
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from seawall.spec import SpecError, load_design
from seawall.tables import SECTION_GRID, default_workers

STAGES = ("build", "size", "check-spec")
VIEWS  = ("netlist", "layout", "lef")

DATASHEET_DEFAULTS = {"build": Path("build"), "config": None, "checks": None,
                      "pending": Path("signoff/pending"), "commit": None, "out": Path("doc/datasheets")}


def worker_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"workers must be a whole number, not {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"workers must be at least 1, not {value}")
    return value


def datasheet_command(args):
    """The command as the datasheet quotes it, without the worker count that cannot change it."""
    words = ["seawall", "datasheet", args.block, "--run", args.run.as_posix()]
    for name, default in DATASHEET_DEFAULTS.items():
        value = getattr(args, "build_dir" if name == "build" else name)
        if value != default:
            words += [f"--{name}", value.as_posix() if isinstance(value, Path) else str(value)]
    return " ".join(words)


def lvs_summary(result):
    lines = []
    for cell, row in result["cells"].items():
        if row["passed"]:
            lines.append(f"KLayout LVS of {cell}: match in {row['mode']} mode, {row['schematic_devices']} devices, "
                         f"{row['nets']} nets and {row['pins']} pins, {row['seconds']:.1f} s")
        else:
            lines.append(row["error"])
    return lines


def shunt_summary(result):
    point = result["operating_point"]
    missed = [f"{row['device']} at {row['iin_a'] * 1e3:g} mA" for row in point["devices"] if not row["passed"]]
    lines = [f"operating point: {len(point['devices']) - len(missed)} of {len(point['devices'])} device points "
             f"within {point['tolerance']:.0%}" + (f", missed by {', '.join(missed)}" if missed else "")]
    for name, row in result["loop"]["points"].items():
        verdict = "holds" if row["passed"] else "misses"
        lines.append(f"loop at {name}: phase margin {row['measured']['phase_margin_deg']:.1f} deg against "
                     f"{row['predicted']['phase_margin_deg']:.1f} deg predicted, unity at "
                     f"{row['measured']['unity_hz']:.4g} Hz against {row['predicted']['unity_hz']:.4g} Hz, {verdict}")
    load = result["load_line"]
    verdict = "holds" if load["passed"] else "misses"
    lines.append(f"load line from 1 mA to 10 mA: {load['swept_v'] * 1e3:.3f} mV swept against "
                 f"{load['predicted_v'] * 1e3:.3f} mV from the loop gain, {verdict}")
    lines.append("checks passed" if result["passed"] else "checks failed")
    return "\n".join(lines)


def loop_summary(loop):
    lines = []
    width = max((len(name) for name in loop["corners"]), default=0)
    for name, row in loop["corners"].items():
        measured, predicted = row["measured"], row["predicted"]
        lines.append(f"loop at {name:{width}}: {measured['loop_gain_db']:6.2f} dB, unity at "
                     f"{measured['loop_unity_hz'] / 1e3:6.1f} kHz, phase margin "
                     f"{measured['phase_margin_deg']:5.1f} deg, predicted {predicted['loop_gain_db']:6.2f} dB, "
                     f"{predicted['loop_unity_hz'] / 1e3:6.1f} kHz, {predicted['phase_margin_deg']:5.1f} deg")
    least = loop["least_margin"]
    verdict = "holds" if loop["passed"] else "misses"
    lines.append(f"loop prediction at {loop['held_corner']} {verdict} within {loop['unity_tolerance']:.0%} of "
                 f"the unity crossing and {loop['margin_tolerance_deg']:g} deg of the margin, least margin "
                 f"{least['phase_margin_deg']:.1f} deg at {least['corner']}")
    return lines


def summary(result):
    if result.get("cell") == "shunt":
        return shunt_summary(result)
    point = result["operating_point"]
    missed = [row["device"] for row in point["devices"] if not row["passed"]]
    lines = [f"operating point: {len(point['devices']) - len(missed)} of {len(point['devices'])} devices "
             f"within {point['tolerance']:.0%}" + (f", missed by {' '.join(missed)}" if missed else "")]
    width = max((len(name) for name in result["corners"]), default=0)
    for name, row in result["corners"].items():
        lines.append(f"{name:{width}} VREF at 27 C predicted {row['predicted_vref_27c_v'] * 1e3:7.2f} mV, "
                     f"simulated {row['simulated_vref_27c_v'] * 1e3:7.2f} mV")
    for name, row in result["symbolic_model"]["corners"].items():
        verdict = "holds" if row["passed"] else "misses"
        lines.append(f"symbolic model at {name}: {row['symbolic_vref_v'] * 1e3:.2f} mV against "
                     f"{row['simulated_vref_v'] * 1e3:.2f} mV, {verdict}")
    lines += loop_summary(result["loop"])
    for cell, row in result["guard_ring"]["cells"].items():
        lines.append(f"guard ring of {cell}: " + ("closed on VSS around the diode array" if row["passed"]
                                                   else row["error"]))
    lines += lvs_summary(result["lvs"])
    lines.append("checks passed" if result["passed"] else "checks failed")
    return "\n".join(lines)


def model_summary(record):
    fit, misses = record["fit"], record["fit"]["misses"]
    condition = f"{record['temperature_c']:g} C and {record['supply_v']:g} V"
    return "\n".join([
        f"VREF at {condition} {fit['vref_mv']['constant']:.3f} mV, fitted within {misses['vref_v'] * 1e6:.2f} uV",
        f"supply current at {condition} {fit['idd_ua']['constant']:.3f} uA, fitted within {misses['idd']:.3%}",
        f"PSRR {fit['psrr']['low_frequency_db']:.2f} dB at low frequency with its first pole at "
        f"{fit['psrr']['pole_hz']:g} Hz, fitted within {misses['psrr_db']:.2f} dB",
        f"start level {fit['start']['level_v']:.3f} V, then a delay of {fit['start']['delay_us'][0]:.3f} us and a "
        f"time constant of {fit['start']['time_constant_us'][0]:.3f} us at {record['supply_v']:g} V, settling "
        f"fitted within {misses['settle']:.1%}",
        f"{record['netlist'].split('/')[0]}/bandgap.va and bandgap.osdi written"])


DISPLAY = {"vref_v":        (1e3, "mV", 3),
           "slope_v_per_k": (1e6, "uV/K", 3),
           "idd_a":         (1e6, "uA", 3),
           "idd_sweep_a":   (1e6, "uA", 3),
           "psrr_db":       (1.0, "dB", 2),
           "settle_us":     (1.0, "us", 2)}


def model_check_summary(result):
    lines = []
    for row in result["rows"]:
        scale, unit, decimals = DISPLAY[row["figure"]]
        if row["relative"]:
            miss = f"{row['miss']:.2%} against {row['limit']:.0%}"
        else:
            miss = f"{row['miss'] * scale:.{decimals}f} {unit} against {row['limit'] * scale:g} {unit}"
        verdict = "holds" if row["passed"] else "misses"
        lines.append(f"{row['text']}: worst at {row['supply_v']:g} V, model {row['model'] * scale:.{decimals}f} "
                     f"{unit}, block {row['block'] * scale:.{decimals}f} {unit}, miss {miss}, {verdict}")
    lines.append("model check passed" if result["passed"] else "model check failed")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seawall")
    commands = parser.add_subparsers(dest="command", required=True)

    def table_options(stage):
        stage.add_argument("--build", type=Path, default=Path("build"), dest="build_dir")
        stage.add_argument("--tables", type=Path, default=None, help="table folder, BUILD/tables by default")
        stage.add_argument("--workers", type=worker_count, default=None, help="ngspice runs at once, one a core by default")

    for command, text in (("build", "size a block and write all its views"),
                          ("size", "size a block and write sizing.json"),
                          ("check-spec", "validate a spec and write nothing")):
        stage = commands.add_parser(command, help=text)
        stage.add_argument("spec", type=Path)
        stage.add_argument("--limits", type=Path, default=None)
        table_options(stage)

    def block_stage(command, text):
        stage = commands.add_parser(command, help=text)
        stage.add_argument("block")
        stage.add_argument("--build", type=Path, default=Path("build"), dest="build_dir")
        return stage

    for command in VIEWS:
        block_stage(command, f"write the {command} views from sizing.json")
    block_stage("lvs", "match each laid-out cell to its netlist with the kit's KLayout deck")
    stage = block_stage("nodesets", "write the nodesets of the working point from the module's own start")
    stage.add_argument("--workers", type=worker_count, default=None, help="ngspice runs at once, one a core by default")
    stage = block_stage("extract", "extract R and C of each laid-out cell with klayout-pex")
    stage.add_argument("--kpex", type=Path, default=Path(".kpex/bin/kpex"), help="the kpex command")
    stage.add_argument("--cell", action="append", dest="cells", help="a laid-out cell, every one by default")
    block_stage("kpex-corners", "VREF and IDD of the KLayout extraction at every corner")
    stage = block_stage("area", "area of each floorplan group, measured on the GDS")
    stage.add_argument("--record", type=Path, default=None, help="sizing record whose area block is written")
    stage.add_argument("--commit", default=None, help="the commit of the layout, HEAD by default")
    block_stage("check", "hold the sized block against ngspice and write checks.json")
    stage = block_stage("model", "fit the Verilog-A model to the block and compile it with openvaf")
    stage.add_argument("--workers", type=worker_count, default=1, help="ngspice runs at once")
    stage = block_stage("model-check", "hold the compiled model against the block in ngspice")
    stage.add_argument("--workers", type=worker_count, default=1, help="ngspice runs at once")

    stage = block_stage("datasheet", "write the datasheet of a block from its sign-off run")
    stage.add_argument("--run", type=Path, required=True, help="the folder of the signoff run")
    stage.add_argument("--config", type=Path, default=None, help="signoff/BLOCK.toml by default")
    stage.add_argument("--checks", type=Path, default=None, help="BUILD/BLOCK/checks.json by default")
    stage.add_argument("--pending", type=Path, default=DATASHEET_DEFAULTS["pending"])
    stage.add_argument("--commit", default=None, help="the commit of the run, HEAD by default")
    stage.add_argument("--out", type=Path, default=DATASHEET_DEFAULTS["out"], help="folder of the datasheet")
    stage.add_argument("--workers", type=worker_count, default=None, help="ngspice runs at once, one a core by default")

    stage = block_stage("record", "write the generated tables of the sizing record from a sign-off run")
    stage.add_argument("--run", type=Path, required=True, help="the folder of the signoff run")
    stage.add_argument("--commit", default=None, help="the commit of the run, HEAD by default")
    stage.add_argument("--config", type=Path, default=None, help="signoff/BLOCK.toml by default")
    stage.add_argument("--doc", type=Path, default=None, help="doc/BLOCK.rst by default")

    stage = commands.add_parser("tables", help="sweep the gm/ID tables unless they are current")
    table_options(stage)
    stage.add_argument("--force", action="store_true", help="sweep even when the tables are current")

    stage = commands.add_parser("plot-tables", help="draw gm/ID and gm/gds of both devices as PNG")
    table_options(stage)
    stage.add_argument("--out", type=Path, default=None, help="PNG folder, TABLES/plots by default")

    stage = commands.add_parser("table-rate", help="time a swept deck against one ngspice run a point")
    stage.add_argument("--out", type=Path, default=Path("build/rate"))

    args = parser.parse_args(argv)

    from seawall import flow

    try:
        if args.command in STAGES:
            # the spec is read whole before anything is written
            spec, corners = load_design(args.spec, limits=args.limits)
            if args.command == "check-spec":
                print(f"{spec.name}: spec is valid")
            elif args.command == "size":
                print(flow.size(spec, corners, args.build_dir, args.tables, args.workers))
            else:
                flow.build_block(spec, corners, args.build_dir, args.tables, args.workers)
        elif args.command == "netlist":
            flow.netlist(args.block, args.build_dir)
        elif args.command == "layout":
            flow.layout(args.block, args.build_dir)
        elif args.command == "lef":
            flow.abstract(args.block, args.build_dir)
        elif args.command == "nodesets":
            print(flow.nodesets(args.block, args.build_dir, args.workers))
        elif args.command == "lvs":
            result = flow.lvs(args.block, args.build_dir)
            print("\n".join(lvs_summary(result)))
            if not result["passed"]:
                return 1
        elif args.command == "extract":
            for cell, row in flow.extract(args.block, args.build_dir, args.kpex, args.cells).items():
                print(f"{cell}: {row['X']} devices, {row['R']} resistors and {row['C']} capacitors of "
                      f"{row['capacitance_f'] * 1e15:.0f} fF in {row['seconds']:.0f} s, {row['netlist']}")
        elif args.command == "kpex-corners":
            rows = flow.extracted_rows(args.block, args.build_dir)
            width = max(len(name) for name in rows)
            for name, row in rows.items():
                print(f"{name:{width}} on the KLayout extraction: VREF at 27 C {row['vref_27c_v'] * 1e3:7.2f} mV, "
                      f"VREF {row['vref_v'] * 1e3:7.2f} mV, IDD {row['idd_a'] * 1e6:6.2f} uA")
        elif args.command == "area":
            text, record = flow.area(args.block, args.build_dir, args.commit, args.record)
            print(text if record is None else record, end="" if record is None else "\n")
        elif args.command == "datasheet":
            for path in flow.datasheet(args, datasheet_command(args)):
                print(path)
        elif args.command == "record":
            document, commit = flow.record(args)
            print(f"{document}: written from the sign-off run of commit {commit}")
        elif args.command == "check":
            result = flow.check(args.block, args.build_dir)
            print(summary(result))
            if not result["passed"]:
                return 1
        elif args.command == "model":
            print(model_summary(flow.model(args.block, args.build_dir, args.workers)))
        elif args.command == "model-check":
            result = flow.model_check(args.block, args.build_dir, args.workers)
            print(model_check_summary(result))
            if not result["passed"]:
                return 1
        elif args.command == "tables":
            workers = args.workers or default_workers()
            directory, seconds = flow.sweep(args.build_dir, args.tables, workers, args.force)
            if seconds is None:
                print(f"{directory}: current, not swept again")
            else:
                print(f"{directory}: {SECTION_GRID.points()} points swept in {seconds:.1f} s "
                      f"with {workers} workers")
        elif args.command == "plot-tables":
            for path in flow.plot(args.build_dir, args.tables, args.out):
                print(path)
        else:
            result = flow.rate(args.out)
            for label, key in (("swept deck", "swept"), ("single runs", "single")):
                print(f"{label:12} {result[key + '_points']:4d} points in {result[key + '_s']:6.2f} s, "
                      f"{result[key + '_rate']:8.1f} points/s")
    except SpecError as error:
        print(f"seawall: {error}", file=sys.stderr)
        return 2
    except flow.FlowError as error:
        print(f"seawall: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
