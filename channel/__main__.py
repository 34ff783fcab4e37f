import argparse
import sys

from reversebiascells.kit import KitError

from . import CELLS

VIEWS_COMMAND = "python -m channel views"


def views(args):
    for name in args.cells or sorted(CELLS):
        if name not in CELLS:
            raise ValueError(f"no cell named {name}; cells are {', '.join(sorted(CELLS))}")
        cell = CELLS[name]()
        cell.write_xschem(f"{args.root}/sch/{name}.sch", VIEWS_COMMAND)
        cell.write_spice(f"{args.root}/netlist/{name}.spice", VIEWS_COMMAND)
        print(f"views of {name} written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m channel")
    commands = parser.add_subparsers(dest="command", required=True)
    views_parser = commands.add_parser("views", help="write sch/ and netlist/ of the channel's cells")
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
