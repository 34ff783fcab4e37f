import argparse
import sys

import klayout.db as db

LAYERS = {"tap": (65, 44), "psdm": (94, 20), "li1": (67, 20), "met1": (68, 20)}
SLICE_NM = 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/ring_layers.py")
    parser.add_argument("gds")
    parser.add_argument("--ring-cell", default=None, help="default: the one cell whose name ends in _ring")
    parser.add_argument("--cut", choices=sorted(LAYERS), help="first remove a 0.1 um slice of this layer at x = 0")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    cells = [cell for cell in layout.each_cell()
             if cell.name == args.ring_cell or (args.ring_cell is None and cell.name.endswith("_ring"))]
    if len(cells) != 1:
        print(f"error: {len(cells)} ring cells found in {args.gds}", file=sys.stderr)
        return 1
    ring = cells[0]
    regions = {name: db.Region(ring.begin_shapes_rec(layout.layer(*number))).merged()
               for name, number in LAYERS.items()}

    if args.cut:
        box = regions[args.cut].bbox()
        cut = db.Box(-SLICE_NM // 2, box.bottom - 1, SLICE_NM // 2, box.top + 1)
        regions[args.cut] -= db.Region(cut)

    # each layer alone, then the merged reading that the plan's check describes
    regions["tap within psdm"] = regions["tap"] & regions["psdm"]
    regions["tap, psdm and met1 merged"] = (regions["tap"] + regions["psdm"] + regions["met1"]).merged()

    print(f"| {ring.name}{', ' + args.cut + ' cut' if args.cut else ''} | polygons | holes |")
    print("|---|---|---|")
    closed = True
    for name in ("tap within psdm", "li1", "met1", "tap, psdm and met1 merged"):
        holes = [polygon.holes() for polygon in regions[name].each()]
        print(f"| {name} | {len(holes)} | {', '.join(map(str, holes)) or '-'} |")
        closed &= holes == [1]
    return 0 if closed else 1


if __name__ == "__main__":
    sys.exit(main())
