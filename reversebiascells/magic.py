import math
from pathlib import Path

from . import layout
from .geometry import GRID_NM, generated_by, write_text
from .router import WIRE_GAP

# the half width of the foot of a vertical wire of one track, the router's metal 2 pad
FOOT = layout.PAD2 // 2

RAIL_USE = {"VSS": "ground", "VDD": "power"}


def grid(value_nm):
    if value_nm % GRID_NM:
        raise ValueError(f"{value_nm} nm is off the {GRID_NM} nm grid")
    return value_nm // GRID_NM


def paint(lines, layer, x1, y1, x2, y2):
    lines.append(f"box values {grid(x1)} {grid(y1)} {grid(x2)} {grid(y2)}; paint {layer}")


def label_box(x, y):
    """Box values of the square that a label at (x, y) is drawn on."""
    return (f"box values {grid(x - layout.LABEL_HALF)} {grid(y - layout.LABEL_HALF)} "
            f"{grid(x + layout.LABEL_HALF)} {grid(y + layout.LABEL_HALF)}")


def pins(drawing):
    """Every net of a routed primitive as (net, x, y, layer), at the labels of its buses and its rail."""
    rail, rail_bottom, rail_top = drawing.rail
    return list(drawing.labels) + [(rail, 0, layout.grid_middle(rail_bottom, rail_top), "m1")]


def landings(drawing, wires=None):
    """Every net of a routed primitive as (net, x, y, layer) on its bus or its rail, where the router lands.

    The router lands on a pin with a via1 and a metal 2 pad, so each pin moves from its label along its bus to
    the nearest point where that pad keeps the metal 2 spacing (met2.2) to the primitive's own metal 2, or else
    to a via1 of the bus's own, which the router's via1 then covers exactly. wires gives, for each net that the
    router reaches, the half width of its vertical wire and whether it runs up. A routed pin keeps clear of the
    wire of every routed pin landed before it whose wire runs beside its own, and the rail's pin, which may
    land anywhere along the primitive, keeps clear of every pin landed before it, each by the feet of both wires
    and the metal 3 spacing."""
    return [found[:4] for found in landing_rooms(drawing, None, None, wires)]


def landing_rooms(drawing, box, cuts=None, wires=None):
    """The landings of a routed primitive as landings() gives them, each with the room that the primitive
    leaves for the router's landing inside box and what bounds that room: (net, x, y, layer, room, bounds).

    cuts maps nets to the count of via1 and via2 cuts that the router lands with, one of each unless given. A
    landing moves along its bus to the nearest point that keeps clear of the wires beside it, as landings()
    does, and where row_room() also finds room for its arrays. Where there is none, it keeps the place of a
    single pad and the room that land() finds there, which the router then refuses. A pin that is not on a bus
    has room for a single pad."""
    wires = wires or {}
    rail, rail_bottom, rail_top = drawing.rail
    left, _, right, _ = drawing.extent
    shapes = dict(drawing.buses)
    shapes[rail] = (left, rail_bottom, right, rail_top)
    metal2 = _Binned([rect[1:] for rect in drawing.rects if rect[0] == "m2"])
    vias = _Binned([rect[1:] for rect in drawing.rects if rect[0] == "v1"])
    half = layout.PAD2 // 2
    found = []
    landed = []
    for net, x, y, layer in pins(drawing):
        shape = shapes.get(net)

        # the wires already landed that this pin's wire runs beside
        wire, up = wires.get(net, (0, None))
        foot = max(wire, FOOT)
        span = _span(y, foot, up)
        if net == rail:
            taken = [(at, other_foot) for at, other_foot, _ in landed]
        elif span is None:
            taken = []
        else:
            taken = [(at, other_foot) for at, other_foot, other in landed
                     if other is not None and other[0] < span[1] + WIRE_GAP and span[0] < other[1] + WIRE_GAP]

        if shape is None or box is None:
            at = _land(net, x, y, shape, metal2, taken, vias, foot=foot)[0]
            found.append((net, at, y, layer, (at - half, y - half, at + half, y + half), "the pin lies on no bus"))
            landed.append((at, foot, span))
            continue
        count, column = (cuts or {}).get(net, (1, 1))
        reach = (count - 1) * layout.VIA_PITCH + layout.PAD2 // 2 + layout.MET2_SPACING

        def fit(at):
            return row_room(at, y, count, (column - 1) * layout.VIA2_PITCH + layout.PAD2, shape,
                            metal2.within(at - reach, at + reach), vias.within(at - reach, at + reach), box)

        try:
            at, free = _land(net, x, y, shape, metal2, taken, vias, fit, foot)
            found.append((net, at, y, layer, free, ""))
        except ValueError:
            at = _land(net, x, y, shape, metal2, taken, vias, foot=foot)[0]
            found.append((net, at, y, layer, *land(at, y, shape, metal2.rects, vias.rects, box, (count, column))))
        landed.append((at, foot, span))
    return found


def _span(y, foot, up):
    """The heights that a vertical wire from a pin at y covers, or None for a pin that is not routed."""
    if up is None:
        return None
    return (y - foot, math.inf) if up else (-math.inf, y + foot)


class _Binned:
    """Rectangles filed by the stretches of x that they cross, to find those near a point quickly."""

    STEP = 2000

    def __init__(self, rects):
        self.rects = list(rects)
        self.bins = {}
        for index, rect in enumerate(self.rects):
            for number in range(rect[0] // self.STEP, rect[2] // self.STEP + 1):
                self.bins.setdefault(number, []).append(index)

    def within(self, x1, x2):
        """The rectangles that reach into the stretch from x1 to x2, in the order given."""
        found = {index for number in range(x1 // self.STEP, x2 // self.STEP + 1) for index in self.bins.get(number, ())}
        return [self.rects[index] for index in sorted(found)
                if self.rects[index][0] <= x2 and x1 <= self.rects[index][2]]


def landing(net, x, y, shape, metal2, taken=(), vias=(), foot=None):
    """The x nearest to x on the shape where the router's metal 2 pad at (x, y) clears all of metal2, or sits
    on a via1 of the shape's own, centred at (x, y) and of the router's size, clearing the metal 2 of other nets.
    A vertical wire of half width foot there must also keep the metal 3 spacing from the wire of each (x, foot)
    in taken."""
    return _land(net, x, y, shape, _Binned(metal2), taken, _Binned(vias), foot=foot)[0]


def _land(net, x, y, shape, metal2, taken=(), vias=(), fit=None, foot=None):
    """landing() on metal2 and vias filed by _Binned, and where fit is given the nearest x at which fit also
    finds room. Returns the x and what fit found there."""
    reach = layout.PAD2 // 2 + layout.MET2_SPACING
    foot = FOOT if foot is None else foot

    def near(at, rect):
        x1, y1, x2, y2 = rect
        return x1 < at + reach and at - reach < x2 and y1 < y + reach and y - reach < y2

    own = {}
    if shape is not None:
        own = {at: [rect for rect in metal2.rects if _touch(rect, via)]
               for at, via in _own_vias(y, shape, vias.rects).items()}

    def clear(at):
        if any(abs(at - other) < foot + other_foot + WIRE_GAP for other, other_foot in taken):
            return False
        return not any(near(at, rect) and rect not in own.get(at, ()) for rect in metal2.within(at - reach, at + reach))

    if shape is None:
        if not clear(x):
            raise ValueError(f"the pin of {net} at {x}, {y} nm lies too near the cell's own metal 2")
        return x, None
    low, high = shape[0] + layout.PAD2 // 2, shape[2] - layout.PAD2 // 2
    for at in sorted({*range(low, high + 1, GRID_NM), *own}, key=lambda at: (abs(at - x), at)):
        if clear(at):
            free = fit(at) if fit else None
            if fit is None or free is not None:
                return at, free
    if fit is not None:
        raise ValueError(f"the bus of {net} has no room for the router's via arrays clear of the cell's metal 2")
    raise ValueError(f"the bus of {net} has no room for a landing pad clear of the cell's metal 2")


def land(x, y, strap, metal2, vias, box, cuts=(1, 1)):
    """The room that a block leaves for the router's landing at (x, y) on a strap of metal 1, with cuts giving
    its count of via1 and via2 cuts, and what bounds that room, as the router's Pin takes them.

    metal2 and vias are the block's metal 2 and via1. Where row_room() finds room for the arrays, the room holds
    the row exactly and nothing bounds it. Where it does not, the room holds the longest row with fewer via1
    cuts that row_room() finds, or else the room that room() finds, so that the router refuses it, and bounds
    gives the room that is clear of all of metal2 and what bounds it."""
    count, column = cuts
    length = (column - 1) * layout.VIA2_PITCH + layout.PAD2
    free = row_room(x, y, count, length, strap, metal2, vias, box)
    if free is not None:
        return free, ""
    own = [via for via in vias if via == (x - layout.VIA // 2, y - layout.VIA // 2, x + layout.VIA // 2,
                                         y + layout.VIA // 2)]
    clear, bounds = room(x, y, strap, [rect for rect in metal2 if not any(_touch(rect, via) for via in own)], box)
    fewer = (row_room(x, y, fewer, length, strap, metal2, vias, box) for fewer in range(count - 1, 0, -1))
    free = next((found for found in fewer if found is not None), clear)
    return free, f"{clear[2] - clear[0]} nm of the strap clear of the block's metal 2, from {bounds}"


def slide(x, y, strap, metal2, vias, box, cuts=(1, 1), foot=FOOT, taken=(), moved=False):
    """The landing on a strap of metal 1 as land() gives it, moved along the strap where land() refuses it at
    x, or where moved is set: the x nearest to x where row_room() finds room for the arrays and a vertical wire
    of half width foot keeps the metal 3 spacing from the wire of each (x, foot) in taken, with that room.
    Where there is none, the landing stays at x with what land() found. Returns (x, room, bounds)."""
    free, bounds = land(x, y, strap, metal2, vias, box, cuts)
    if not bounds and not moved:
        return x, free, bounds
    count, column = cuts
    length = (column - 1) * layout.VIA2_PITCH + layout.PAD2
    reach = (count - 1) * layout.VIA_PITCH + layout.PAD2 // 2 + layout.MET2_SPACING
    metal2, vias = _Binned(metal2), _Binned(vias)
    low, high = max(strap[0], box[0] + layout.PAD2 // 2), min(strap[2], box[2] - layout.PAD2 // 2)
    for at in sorted(range(low - low % GRID_NM, high + 1, GRID_NM), key=lambda at: (abs(at - x), at)):
        if any(abs(at - other) < foot + other_foot + WIRE_GAP for other, other_foot in taken):
            continue
        room = row_room(at, y, count, length, strap, metal2.within(at - reach, at + reach),
                        vias.within(at - reach, at + reach), box)
        if room is not None:
            return at, room, ""
    return x, free, bounds


def _own_vias(y, shape, vias):
    """The via1 cuts of the router's size centred on the height y inside the shape, by their x."""
    return {(via[0] + via[2]) // 2: via for via in vias
            if via[2] - via[0] == layout.VIA and via[3] - via[1] == layout.VIA and (via[1] + via[3]) // 2 == y
            and shape[0] <= via[0] and via[2] <= shape[2] and shape[1] <= via[1] and via[3] <= shape[3]}


def row_room(x, y, count, length, strap, metal2, vias, box):
    """The room for a landing at (x, y) on a strap of metal 1, for a row of count via1 cuts along the strap that
    holds the pad at x and a column of length nm across it at x, inside box. Returns None where they do not fit.

    The row lies as near to its middle at x as it can, clear of metal2 by the metal 2 spacing, except that a
    cut may sit on a via1 of the strap's own, whose metal 2 the row then covers. The room's ends along the
    strap are the row's, so the router draws the row there. Across the strap the room reaches as far as the
    column keeps clear of metal2, and stays off the side of the strap's own metal 2 that the row covers."""
    half, gap = layout.PAD2 // 2, layout.MET2_SPACING
    over = (layout.PAD2 - layout.VIA) // 2
    span = (count - 1) * layout.VIA_PITCH
    own = {at: [rect for rect in metal2 if _touch(rect, via)] for at, via in _own_vias(y, strap, vias).items()}
    band = [rect for rect in metal2 if rect[1] < y + half + gap and y - half - gap < rect[3]]

    # The row's first cut lies where the row holds the pad at x, on the strap and inside box. Of those places,
    # the rows clear of all of band lie in the gaps that band leaves, and each row on a via of its own has a
    # cut on that via. The row nearest to its middle at x is the best place of each gap, or one of those.
    low = max(x - span, max(strap[0] - over, box[0]) + half)
    high = min(x, min(strap[2] + over, box[2]) - half - span)
    middle = x - span // 2
    places = [at - index * layout.VIA_PITCH for at in own for index in range(count)]
    start = low
    for before, after in sorted((rect[0] - gap - half - span, rect[2] + gap + half) for rect in band):
        if start <= min(before, high):
            places.append(min(max(middle, start), before, high))
        start = max(start, after)
    if start <= high:
        places.append(min(max(middle, start), high))
    for first in sorted({at for at in places if low <= at <= high}, key=lambda at: (abs(at - middle), at)):
        left, right = first - half, first + span + half
        covered = [rect for at in range(first, first + span + 1, layout.VIA_PITCH) for rect in own.get(at, ())]
        if all(rect in covered or rect[2] + gap <= left or right + gap <= rect[0] for rect in band):
            break
    else:
        return None

    bottom, top = box[1], box[3]
    for rect in metal2:
        if not (rect[0] < x + half + gap and x - half - gap < rect[2]):
            continue
        if rect in covered:
            if rect[0] < x - half or x + half < rect[2]:
                bottom = max(bottom, y - half) if rect[1] < y - half else bottom
                top = min(top, y + half) if rect[3] > y + half else top
        elif rect[3] <= y:
            bottom = max(bottom, rect[3] + gap)
        else:
            top = min(top, rect[1] - gap)
    if top - bottom < length or y - half < bottom or top < y + half:
        return None
    return left, bottom, right, top


def room(x, y, strap, metal2, box):
    """The largest room that a block leaves for a landing at (x, y) on a strap of metal 1, and what bounds it
    along the strap: from one end of the strap to the other, as far as a metal 2 pad of the landing's height
    keeps the metal 2 spacing to metal2, and up and down the pin's x as far as a pad of the landing's width
    does, both inside box. Metal 2 over the pin leaves no room at all."""
    half, gap = layout.PAD2 // 2, layout.MET2_SPACING

    # the landing's metal 1 stays on the strap, and its metal 2 reaches past the ends of its via1 cuts
    over = (layout.PAD2 - layout.VIA) // 2
    left, right = (strap[0] - over, "the end of the strap"), (strap[2] + over, "the end of the strap")
    left, right = max(left, (box[0], "the block's edge")), min(right, (box[2], "the block's edge"))
    bottom, top = box[1], box[3]
    for x1, y1, x2, y2 in metal2:
        along, across = y1 < y + half + gap and y - half - gap < y2, x1 < x + half + gap and x - half - gap < x2
        if along and across:
            return (x, y, x, y), f"the block's metal 2 at {x1}, {y1} nm over the pin"
        if along and x2 <= x:
            left = max(left, (x2 + gap, f"the block's metal 2 at {x2} nm"))
        elif along:
            right = min(right, (x1 - gap, f"the block's metal 2 at {x1} nm"))
        if across:
            bottom, top = (max(bottom, y2 + gap), top) if y2 <= y else (bottom, min(top, y1 - gap))
    return (left[0], bottom, right[0], top), f"{left[1]} on the left to {right[1]} on the right"


def stripe_room(x, y, stripe, metal2, box):
    """The room that a block leaves for the router's landing at (x, y) on a stripe of metal 1 that runs up and
    down, and what bounds it: one pad wide, and along the stripe as far as the landing's metal 1 stays on it
    and its metal 2 keeps the metal 2 spacing to metal2 inside box. The room always holds the pad at the pin,
    which may reach past the end of the stripe."""
    half, gap = layout.PAD2 // 2, layout.MET2_SPACING
    over = (layout.PAD2 - layout.VIA_PAD) // 2
    bottom, top = max(stripe[1] - over, box[1]), min(stripe[3] + over, box[3])
    for x1, y1, x2, y2 in metal2:
        if x1 < x + half + gap and x - half - gap < x2:
            bottom, top = (max(bottom, y2 + gap), top) if y2 <= y else (bottom, min(top, y1 - gap))
    bottom, top = min(bottom, y - half), max(top, y + half)
    return (x - half, bottom, x + half, top), "the ends of the stripe of metal 1 under the pin, the block's edge " \
                                              "and its metal 2"


def _touch(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def gencell(lines, placed, x1, y1):
    """A MOS unit from the kit's generator with its cell box's lower-left corner at (x1, y1)."""
    unit = placed.unit
    shape = layout.unit_shape(unit)
    parameters = f"w {unit.w:g} l {unit.l:g} nf {unit.nf} m 1 guard 0 topc 1 botc 1 full_metal 1"
    expected = f"{grid(x1)} {grid(y1)} {grid(x1 + 2 * shape.half_x)} {grid(y1 + 2 * shape.half_y)}"
    lines.append(f"box values {grid(x1)} {grid(y1)} {grid(x1)} {grid(y1)}")
    lines.append(f"magic::gencell sky130::{unit.device.model} {placed.name} {parameters}")
    lines.append(f"select cell {placed.name}")
    lines.append(f"if {{[box values] ne {{{expected}}}}} {{error \"{placed.name} landed at [box values]\"}}")


def tcl(obj, cell, command):
    lines = [generated_by(command, "#"), ""]
    lines += ["drc off", "snap internal", "tech unlock *", ""]
    lines += cell_lines(obj, cell)
    lines += footer(cell)
    return "\n".join(lines)


def footer(cell):
    # the start-up cell has no name and cannot be written
    return [
        "select top cell",
        'writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]',
        f"gds write {cell}.gds",
        "quit -noprompt",
        "",
    ]


def cell_lines(obj, cell):
    """The Tcl that draws a primitive as cell, with its rings as subcells, from loading them to its labels."""
    geometry = obj.geometry
    drawing = obj.route()
    rail, rail_bottom, rail_top = drawing.rail
    rail_left, _, rail_right, _ = drawing.extent

    lines = []
    for ring in geometry.rings:
        ring_cell = f"{cell}_{ring.name}"
        rects, outer = layout.ring_rects(ring)
        rail_left = min(rail_left, ring.inner_nm[0] - ring.band_nm // 2)
        rail_right = max(rail_right, ring.inner_nm[2] + ring.band_nm // 2)
        lines += ["# guard ring " + ring.name, f"load {ring_cell} -silent", "select top cell", "erase *"]
        for layer, x1, y1, x2, y2 in rects:
            paint(lines, layer, x1, y1, x2, y2)
        lines.append("")

    lines += [f"load {cell} -silent", "select top cell", "erase *", ""]
    for ring in geometry.rings:
        lines.append(f"getcell {cell}_{ring.name} child 0 0 parent 0 0")
    lines.append("")

    lines.append("# units")
    for placed in geometry.units:
        unit = placed.unit
        if unit.kind == "mos":
            shape = layout.unit_shape(unit)
            gencell(lines, placed, placed.x_nm - shape.half_x, placed.y_nm - shape.half_y)
            continue
        shape = layout.capacitor_shape(unit)
        x1, y1 = placed.x_nm + shape.left, placed.y_nm - shape.half_y
        x2, y2 = placed.x_nm + shape.right, placed.y_nm + shape.half_y
        expected = f"{grid(x1)} {grid(y1)} {grid(x2)} {grid(y2)}"
        lines.append(f"box values {grid(x1)} {grid(y1)} {grid(x1)} {grid(y1)}")
        lines.append(f"magic::gencell sky130::{unit.device.model} {placed.name} w {unit.w:g} l {unit.l:g} nx 1 ny 1")
        lines.append(f"select cell {placed.name}")
        lines.append(f"if {{[box values] ne {{{expected}}}}} {{error \"{placed.name} landed at [box values]\"}}")
    lines.append("")

    lines.append("# straps")
    for layer, x1, y1, x2, y2 in drawing.rects:
        paint(lines, layer, x1, y1, x2, y2)
    paint(lines, "m1", rail_left, rail_bottom, rail_right, rail_top)
    lines.append("")

    lines.append("# ports")
    labels = pins(drawing)
    ports = [label for label in labels if label[0] in obj.port_order]
    unlabelled = [name for name in obj.port_order if name not in {label[0] for label in ports}]
    if unlabelled:
        raise ValueError(f"ports {', '.join(unlabelled)} of {cell} have no drawn metal to be labelled on")
    directions = {port.name: port.direction for port in geometry.ports}
    for index, (net, x, y, layer) in enumerate(sorted(ports, key=lambda item: obj.port_order.index(item[0])), 1):
        lines.append(label_box(x, y))
        lines.append(f"label {net} c {layer}")
        lines.append(f"port make {index}")
        lines.append(f"port {net} class {directions[net]}")
        lines.append(f"port {net} use {RAIL_USE[rail] if net == rail else 'signal'}")
    lines.append("")

    # inner nets take their schematic names, which extraction and the layout check read
    inner = sorted(label for label in labels if label[0] not in obj.port_order)
    if inner:
        lines.append("# inner nets")
        for net, x, y, layer in inner:
            lines.append(label_box(x, y))
            lines.append(f"label {net} c {layer}")
        lines.append("")
    return lines


def write(obj, path, command):
    path = Path(path)
    return write_text(path, tcl(obj, path.stem, command))
