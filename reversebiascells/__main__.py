import argparse
import sys

from .cells import CELLS
from .kit import KitError

VIEWS_COMMAND = "python -m reversebiascells views"


def views(args):
    names = args.cells or sorted(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"no cell named {name}; cells are {', '.join(sorted(CELLS))}")
    for name in names:
        obj = CELLS[name]()
        obj.write_magic(f"{args.root}/lay/{name}.tcl", VIEWS_COMMAND)
        obj.write_xschem(f"{args.root}/sch/{name}.sch", VIEWS_COMMAND)
        obj.write_spice(f"{args.root}/netlist/{name}.spice", VIEWS_COMMAND)
        print(f"views of {name} written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reversebiascells")
    commands = parser.add_subparsers(dest="command", required=True)
    views_parser = commands.add_parser("views", help="write lay/, sch/ and netlist/ for the cells")
    views_parser.add_argument("cells", nargs="*")
    views_parser.add_argument("--root", default=".")
    views_parser.set_defaults(run=views)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
