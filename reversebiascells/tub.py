from dataclasses import dataclass

from . import layout
from .geometry import Geometry, Placed
from .magic import grid, paint
from .router import PITCH

# Room between the device's straps and the inner edge of the n-well ring. The kit keeps n-diffusion
# 0.34 um and p-tap 0.13 um from an n-well.
WELL_MARGIN = 600

# The n-well ring must cover the deep n-well's edge from 0.4 um outside to 1.03 um inside it (nwell.5a, 7),
# so the ring is wider than its tap needs.
NWELL_BAND = 1600
DNWELL_INSIDE = 400
TAP_BAND = 600

# another cell's n-well keeps 4.5 um from this deep n-well (nwell.7) and its deep n-well 6.3 um (dnwell.3),
# measured here from the outline, which is the n-well ring's outer edge
NWELL_CLEARANCE = 4500 - DNWELL_INSIDE
DNWELL_CLEARANCE = 6300 - DNWELL_INSIDE

TAP_HALF = 240

# The drain, gate and source pins lie in columns of their own over the n-well ring's left side and the margin
# inside it, a routing pitch apart, so that the router's vertical wires from the pins never touch.
PIN_PITCH = PITCH


@dataclass(frozen=True)
class Tub:
    cell: str
    lines: list
    outline: tuple
    pins: list
    x_nm: int
    y_nm: int

    def placement(self):
        """The line that places the tub cell in the edited cell with its device at the unit's position."""
        return f"getcell {self.cell} child 0 0 parent {grid(self.x_nm)} {grid(self.y_nm)}"


def tub(placed, cell, rail="VSS", supply="VDD"):
    """A MOS unit drawn as its own cell in an isolated p-well inside a deep n-well.

    The device sits at the cell's origin. Its drain, gate and source straps come out on metal 1 to the left
    edge, crossing the n-well ring over its local interconnect, and each has its pin in a column of its own
    near that edge. The ring's metal 1 on the right side is the supply pin. The outline and the pins are given in the coordinates of the parent, where the device sits at
    the placed unit's position.

    A unit of several fingers shorter than the kit's min_allc has its gate contacts alternating between top
    and bottom, and is strapped by route_interleaved. Every other unit is strapped by route_row."""
    if not isinstance(placed, Placed) or placed.unit.kind != "mos" or placed.unit.device.polarity != "n":
        raise ValueError(f"{placed!r} is not a placed NMOS unit")
    if placed.body == rail:
        raise ValueError(f"unit {placed.name} has its body on {rail}, so it needs no tub")
    if placed.body != placed.source:
        raise ValueError(f"unit {placed.name}: only a body on its source is drawn, not {placed.body} "
                         f"with source {placed.source}")
    if supply in placed.nets:
        raise ValueError(f"unit {placed.name} has a terminal on {supply}, which holds the tub")

    local = Placed(placed.name, placed.unit, placed.group, 0, 0, 0, 0, placed.drain, placed.gate,
                   placed.source, placed.body)
    if layout.staggered(placed.unit):
        drawing = layout.route_interleaved(local, placed.source)
        shape = layout.interleaved_shape(placed.unit)
    else:
        drawing = layout.route_row(Geometry(units=[local]), placed.source)
        shape = layout.unit_shape(placed.unit)
    _, rail_bottom, rail_top = drawing.rail
    left, bottom, right, top = drawing.extent
    rail_middle = layout.grid_middle(rail_bottom, rail_top)

    # p-well tap under the source rail, which the body shares
    tap = (left, rail_middle - TAP_HALF, right, rail_middle + TAP_HALF)
    bottom = min(bottom, tap[1])

    inner = (left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    outer = (inner[0] - NWELL_BAND, inner[1] - NWELL_BAND, inner[2] + NWELL_BAND, inner[3] + NWELL_BAND)
    deep = tuple(edge + step for edge, step in zip(outer, (DNWELL_INSIDE, DNWELL_INSIDE,
                                                           -DNWELL_INSIDE, -DNWELL_INSIDE)))

    lines = [f"load {cell} -silent", "select top cell", "erase *", ""]

    lines.append("# device")
    x1, y1 = -shape.half_x, -shape.half_y
    unit = placed.unit
    parameters = f"w {unit.w:g} l {unit.l:g} nf {unit.nf} m 1 guard 0 topc 1 botc 1 full_metal 1"
    lines.append(f"box values {grid(x1)} {grid(y1)} {grid(x1)} {grid(y1)}")
    lines.append(f"magic::gencell sky130::{unit.device.model} {placed.name} {parameters}")
    lines.append(f"select cell {placed.name}")
    expected = f"{grid(x1)} {grid(y1)} {grid(x1 + 2 * shape.half_x)} {grid(y1 + 2 * shape.half_y)}"
    lines.append(f"if {{[box values] ne {{{expected}}}}} {{error \"{placed.name} landed at [box values]\"}}")
    lines.append("")

    # Magic keeps one well type at a point, so the p-well goes down before the n-well ring over its edge
    lines.append("# wells")
    paint(lines, "dnwell", *deep)
    paint(lines, "pwell", *inner)
    for side in _sides(inner, outer):
        paint(lines, "nwell", *side)
    lines.append("")

    lines.append("# n-well ring tap")
    half_band = NWELL_BAND // 2
    middle = (inner[0] - half_band, inner[1] - half_band, inner[2] + half_band, inner[3] + half_band)
    tap_inner = tuple(edge + step for edge, step in zip(middle, (TAP_BAND // 2, TAP_BAND // 2,
                                                                 -TAP_BAND // 2, -TAP_BAND // 2)))
    tap_outer = tuple(edge + step for edge, step in zip(middle, (-TAP_BAND // 2, -TAP_BAND // 2,
                                                                 TAP_BAND // 2, TAP_BAND // 2)))
    for side in _sides(tap_inner, tap_outer):
        paint(lines, "nsd", *side)
        paint(lines, "li", *side)
    half = layout.CONTACT // 2
    cuts = [
        (middle[0] - half, middle[1] - half, middle[0] + half, middle[3] + half),
        (middle[2] - half, middle[1] - half, middle[2] + half, middle[3] + half),
        (middle[0] - half, middle[1] - half, middle[2] + half, middle[1] + half),
        (middle[0] - half, middle[3] - half, middle[2] + half, middle[3] + half),
    ]
    for cut in cuts:
        paint(lines, "nsc", *cut)

    # only the right side carries metal 1, so the straps cross the other sides on metal 1 over bare li
    supply_metal = (tap_inner[2], tap_outer[1], tap_outer[2], tap_outer[3])
    paint(lines, "m1", *supply_metal)
    paint(lines, "mcon", *cuts[1])
    lines.append("")

    lines.append("# p-well tap")
    paint(lines, "psd", *tap)
    paint(lines, "li", *tap)
    contact = (tap[0] + layout.CONTACT, rail_middle - half, tap[2] - layout.CONTACT, rail_middle + half)
    paint(lines, "psc", *contact)
    paint(lines, "mcon", *contact)
    lines.append("")

    # straps out to the left edge
    lines.append("# straps")
    for rect in drawing.rects:
        paint(lines, *rect)
    pins = []
    buses = dict(drawing.buses)
    buses[placed.source] = (left, rail_bottom, right, rail_top)
    for column, net in enumerate((placed.drain, placed.gate, placed.source)):
        _, low, end, high = buses[net]
        paint(lines, "m1", outer[0], low, end, high)
        pins.append((net, outer[0] + PIN_PITCH // 2 + column * PIN_PITCH, layout.grid_middle(low, high)))
    pins.append((supply, layout.grid_middle(supply_metal[0], supply_metal[2]), 0))
    lines.append("")

    lines.append("# pins")
    for index, (net, x, y) in enumerate(pins, 1):
        lines.append(f"box values {grid(x - layout.LABEL_HALF)} {grid(y - layout.LABEL_HALF)} "
                     f"{grid(x + layout.LABEL_HALF)} {grid(y + layout.LABEL_HALF)}")
        lines.append(f"label {net} c m1")
        lines.append(f"port make {index}")
        lines.append(f"port {net} use {'power' if net == supply else 'signal'}")
    lines.append("")

    shift = (placed.x_nm, placed.y_nm)
    outline = (outer[0] + shift[0], outer[1] + shift[1], outer[2] + shift[0], outer[3] + shift[1])
    moved = [(net, x + shift[0], y + shift[1]) for net, x, y in pins]
    return Tub(cell=cell, lines=lines, outline=outline, pins=moved, x_nm=placed.x_nm, y_nm=placed.y_nm)


def _sides(inner, outer):
    """The four sides of the band between two nested boxes, the left and right sides full height."""
    return [
        (outer[0], outer[1], inner[0], outer[3]),
        (inner[2], outer[1], outer[2], outer[3]),
        (inner[0], outer[1], inner[2], inner[1]),
        (inner[0], inner[3], inner[2], outer[3]),
    ]
