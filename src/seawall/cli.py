# ---------------------------------------------------------------------------
# cli.py   command line of the seawall sizer
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from seawall.spec import SpecError, load_spec

STAGES = ("build", "size", "check-spec")
VIEWS  = ("netlist", "layout", "lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seawall")
    commands = parser.add_subparsers(dest="command", required=True)

    for command, text in (("build", "size a block and write all its views"),
                          ("size", "size a block and write sizing.json"),
                          ("check-spec", "validate a spec and write nothing")):
        stage = commands.add_parser(command, help=text)
        stage.add_argument("spec", type=Path)
        stage.add_argument("--limits", type=Path, default=None)
        stage.add_argument("--build", type=Path, default=Path("build"), dest="build_dir")

    for command in VIEWS:
        stage = commands.add_parser(command, help=f"write the {command} views from sizing.json")
        stage.add_argument("block")
        stage.add_argument("--build", type=Path, default=Path("build"), dest="build_dir")

    args = parser.parse_args(argv)

    from seawall import flow

    try:
        if args.command in STAGES:
            # the spec is read whole before anything is written
            spec = load_spec(args.spec, limits=args.limits)
            if args.command == "check-spec":
                print(f"{spec.name}: spec is valid")
            elif args.command == "size":
                print(flow.size(spec, args.build_dir))
            else:
                flow.build_block(spec, args.build_dir)
        elif args.command == "netlist":
            flow.netlist(args.block, args.build_dir)
        elif args.command == "layout":
            flow.layout(args.block, args.build_dir)
        else:
            flow.abstract(args.block, args.build_dir)
    except SpecError as error:
        print(f"seawall: {error}", file=sys.stderr)
        return 2
    except flow.FlowError as error:
        print(f"seawall: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
