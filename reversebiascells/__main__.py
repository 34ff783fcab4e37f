import argparse
import sys

from .kit import KitError


def views(cells, names, root, command):
    for name in names:
        if name not in cells:
            raise ValueError(f"no cell named {name}; cells are {', '.join(sorted(cells))}")
    for name in names:
        obj = cells[name]()
        if obj.drawn:
            obj.write_magic(f"{root}/lay/{name}.tcl", command)
        obj.write_xschem(f"{root}/sch/{name}.sch", command)
        obj.write_spice(f"{root}/netlist/{name}.spice", command)
        print(f"views of {name} written")


def main(cells, prog, argv=None):
    """The views command for a set of cells, shared by the library and the channel."""
    parser = argparse.ArgumentParser(prog=prog)
    commands = parser.add_subparsers(dest="command", required=True)
    views_parser = commands.add_parser("views", help="write lay/, sch/ and netlist/ for the cells")
    views_parser.add_argument("cells", nargs="*")
    views_parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        views(cells, args.cells or sorted(cells), args.root, f"{prog} views")
    except (KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from .cells import CELLS

    sys.exit(main(CELLS, "python -m reversebiascells"))
