import argparse
import sys

from wurlay.cell import write_cell
from wurlay.spec import SpecError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurlay")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write a primitive's GDS, SPICE netlist and record")
    cell.add_argument("spec")
    cell.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    try:
        paths = write_cell(args.spec, args.build)
    except SpecError as error:
        print(f"wurlay: {args.spec}: {error}", file=sys.stderr)
        return 2
    for path in paths.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
