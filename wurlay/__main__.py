import argparse
import runpy
import sys
from pathlib import Path

from wurlay import router
from wurlay.cell import write_cell
from wurlay.spec import SpecError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurlay")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write a primitive's GDS, SPICE netlist and record")
    cell.add_argument("spec")
    cell.add_argument("--build", default="build")
    route = commands.add_parser("route", help="place built cells by a script and route them from its net list")
    route.add_argument("script", help="a Python file whose placements(build_dir) gives the placed cells; "
                                      "its net list is the TOML file of the same name")
    route.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    source = args.spec if args.command == "cell" else args.script
    try:
        if args.command == "cell":
            paths = write_cell(args.spec, args.build)
        else:
            script = Path(args.script)
            placements = runpy.run_path(str(script))["placements"](args.build)
            paths = router.build(script.stem, placements, script.with_suffix(".toml"), args.build)
    except SpecError as error:
        print(f"wurlay: {source}: {error}", file=sys.stderr)
        return 2
    for path in paths.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
