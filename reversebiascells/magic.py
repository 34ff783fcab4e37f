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
    wires = wires or {}
    rail, rail_bottom, rail_top = drawing.rail
    left, _, right, _ = drawing.extent
    shapes = dict(drawing.buses)
    shapes[rail] = (left, rail_bottom, right, rail_top)
    metal2 = [rect[1:] for rect in drawing.rects if rect[0] == "m2"]
    vias = [rect[1:] for rect in drawing.rects if rect[0] == "v1"]
    found = []
    landed = []
    for net, x, y, layer in pins(drawing):
        half, up = wires.get(net, (0, None))
        foot = max(half, FOOT)
        span = _span(y, foot, up)
        if net == rail:
            taken = [(at, other_foot) for at, other_foot, _ in landed]
        elif span is None:
            taken = []
        else:
            taken = [(at, other_foot) for at, other_foot, other in landed
                     if other is not None and other[0] < span[1] + WIRE_GAP and span[0] < other[1] + WIRE_GAP]
        at = landing(net, x, y, shapes.get(net), metal2, taken, vias, foot)
        found.append((net, at, y, layer))
        landed.append((at, foot, span))
    return found


def _span(y, foot, up):
    """The heights that a vertical wire from a pin at y covers, or None for a pin that is not routed."""
    if up is None:
        return None
    return (y - foot, math.inf) if up else (-math.inf, y + foot)


def landing(net, x, y, shape, metal2, taken=(), vias=(), foot=None):
    """The x nearest to x on the shape where the router's metal 2 pad at (x, y) clears all of metal2, or sits
    on a via1 of the shape's own, centred at (x, y) and of the router's size, clearing the metal 2 of other nets.
    A vertical wire of half width foot there must also keep the metal 3 spacing from the wire of each (x, foot)
    in taken."""
    reach = layout.PAD2 // 2 + layout.MET2_SPACING
    foot = FOOT if foot is None else foot

    def near(at, rect):
        x1, y1, x2, y2 = rect
        return x1 < at + reach and at - reach < x2 and y1 < y + reach and y - reach < y2

    own = {}
    if shape is not None:
        for via in vias:
            if (via[2] - via[0] == layout.VIA and via[3] - via[1] == layout.VIA and (via[1] + via[3]) // 2 == y
                    and shape[0] <= via[0] and via[2] <= shape[2] and shape[1] <= via[1] and via[3] <= shape[3]):
                own[(via[0] + via[2]) // 2] = [rect for rect in metal2 if _touch(rect, via)]

    def clear(at):
        if any(abs(at - other) < foot + other_foot + WIRE_GAP for other, other_foot in taken):
            return False
        return not any(near(at, rect) and rect not in own.get(at, ()) for rect in metal2)

    if shape is None:
        if not clear(x):
            raise ValueError(f"the pin of {net} at {x}, {y} nm lies too near the cell's own metal 2")
        return x
    low, high = shape[0] + layout.PAD2 // 2, shape[2] - layout.PAD2 // 2
    for at in sorted({*range(low, high + 1, GRID_NM), *own}, key=lambda at: (abs(at - x), at)):
        if clear(at):
            return at
    raise ValueError(f"the bus of {net} has no room for a landing pad clear of the cell's metal 2")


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
