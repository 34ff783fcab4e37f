import argparse
import sys

from .kit import KitError
from .tools import ToolError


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


def check(cells, names, root):
    from .check import check_cell

    for name in names:
        if name not in cells:
            raise ValueError(f"no cell named {name}; cells are {', '.join(sorted(cells))}")
    if not names:
        names = [name for name in sorted(cells) if cells[name]().drawn]
        if not names:
            raise ValueError(f"none of the cells {', '.join(sorted(cells))} is drawn, so there is nothing to check")
    failures = []
    for name in names:
        failures += check_cell(cells[name](), name, root)
    for failure in failures:
        print(failure)
    if not failures:
        print(f"layout check passed: {', '.join(names)}")
    return 1 if failures else 0


def study(cells, kind, name, root):
    from .study import gradient

    if name not in cells:
        raise ValueError(f"no cell named {name}; cells are {', '.join(sorted(cells))}")
    return gradient(cells[name](), name, root)


def main(cells, prog, argv=None):
    """The command line for a set of cells, shared by the library and the channel."""
    parser = argparse.ArgumentParser(prog=prog)
    commands = parser.add_subparsers(dest="command", required=True)
    views_parser = commands.add_parser("views", help="write lay/, sch/ and netlist/ for the cells")
    views_parser.add_argument("cells", nargs="*")
    views_parser.add_argument("--root", default=".")
    check_parser = commands.add_parser("check", help="judge the drawn layout of cells, or of every drawn cell: "
                                                     "centroids, dummies, rings")
    check_parser.add_argument("cells", nargs="*")
    check_parser.add_argument("--root", default=".")
    study_parser = commands.add_parser("study", help="a study of a drawn cell")
    study_parser.add_argument("kind", choices=["gradient"])
    study_parser.add_argument("cell")
    study_parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            views(cells, args.cells or sorted(cells), args.root, f"{prog} views")
            return 0
        if args.command == "check":
            return check(cells, args.cells, args.root)
        return study(cells, args.kind, args.cell, args.root)
    except (KitError, ToolError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    from .cells import CELLS

    sys.exit(main(CELLS, "python -m reversebiascells"))
