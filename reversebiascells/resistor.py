from dataclasses import dataclass

from . import kit
from .geometry import GRID_NM, Placed
from .magic import grid, paint

DEVICE = "res_xhigh_po_0p35"

# metal 1 of the pins, the body tap's diffusion and contacts, and the bar that joins an end to the body
PIN_HALF = 125
TAP_DIFFUSION = 410
TAP_CONTACT = 170
TAP_ENCLOSURE = 120
TAP_METAL_HALF = 115
LICON_TO_LI = 80
BAR = 300

# pin reaches this far past the end contact's centre into the generator's own metal 1
PIN_OVERLAP = 100

LABEL_HALF = 50


def _nm(device, key):
    try:
        return round(device.rule(key) * 1000)
    except KeyError:
        raise kit.KitError(f"{device.name} has no rule {key} in kit {kit.KIT_NAME}") from None


@dataclass(frozen=True)
class Shape:
    """A unit's cell in nm, with the outline's lower left corner at the origin."""
    width: int
    height: int
    centre_x: int
    centre_y: int
    half_width: int
    poly_half: int
    contact_y: int
    tap_x: int


def shape(unit):
    """Where the generator's resistor, its end contacts and the body tap lie in the unit's cell.

    The generator draws the resistor body shorter than L by twice its l_delta, and Magic's extraction
    adds the same back, so L is the length that the netlist and the extraction both give."""
    device = unit.device
    if device.name != DEVICE:
        raise ValueError(f"only {DEVICE} units are drawn, not {device.name}")
    half_body = unit.l_nm // 2 + _nm(device, "l_delta")
    if unit.l_nm % (2 * GRID_NM) or half_body <= 0:
        raise ValueError(f"l={unit.l} um of {device.name} must be a whole multiple of {2 * GRID_NM} nm "
                         f"and longer than the generator's end allowance")
    contact = half_body + _nm(device, "res_to_endcont")
    poly_half = contact + _nm(device, "end_contact_size") // 2 + _nm(device, "poly_surround")
    half_width = unit.w_nm // 2

    # The generator keeps its own guard ring this far from the resistor, so the body tap and the outline
    # keep the same room to the resistor's side and ends. Its draw procedure sets both figures for an
    # n-well ring and then for a substrate ring, and the kit reader keeps the later, substrate figures.
    side = _nm(device, "gresdiff_spacing")
    end = _nm(device, "gresdiff_end")

    tap_x = side + TAP_DIFFUSION // 2
    centre_x = side + TAP_DIFFUSION + side + half_width
    width = centre_x + half_width + side
    height = 2 * (poly_half + end)
    return Shape(width=width, height=height, centre_x=centre_x, centre_y=height // 2, half_width=half_width,
                 poly_half=poly_half, contact_y=contact, tap_x=tap_x)


def outline_nm(unit):
    drawn = shape(unit)
    return (0, 0, drawn.width, drawn.height)


def pins(placed):
    """Each distinct net of the unit with the centre of its label, in nm from the outline's lower left."""
    r0, r1, body = placed.terminals
    drawn = shape(placed.unit)
    found = {r0: (drawn.centre_x, drawn.height - LABEL_HALF), r1: (drawn.centre_x, LABEL_HALF)}
    found.setdefault(body, (drawn.tap_x, LABEL_HALF))
    return found


def tcl(placed, cell):
    """Magic Tcl lines that draw a placed res_xhigh_po_0p35 unit as its own cell, with its outline's lower
    left corner at the cell's origin. The kit's generator draws the resistor with no guard ring, a p-tap
    beside it ties its body, and r0, r1 and body come to metal 1 pins at the top and bottom edges.
    The lines expect Magic's internal snap, as the project's writers set it."""
    if not isinstance(placed, Placed) or placed.unit.kind != "resistor":
        raise ValueError(f"{placed!r} is not a placed resistor unit")
    unit = placed.unit
    r0, r1, body = placed.terminals
    if r0 == r1:
        raise ValueError(f"unit {placed.name} has both ends on {r0}")
    drawn = shape(unit)
    x, y = drawn.centre_x, drawn.centre_y
    top, bottom = y + drawn.contact_y, y - drawn.contact_y

    lines = [f"load {cell} -silent", "select top cell", "erase *", ""]

    lines.append("# resistor")
    x1, y1 = x - drawn.half_width, y - drawn.poly_half
    x2, y2 = x + drawn.half_width, y + drawn.poly_half
    lines.append(f"box values {grid(x1)} {grid(y1)} {grid(x1)} {grid(y1)}")
    lines.append(f"magic::gencell sky130::{unit.device.model} {placed.name} "
                 f"w {unit.w:g} l {unit.l:g} m 1 nx 1 guard 0")
    lines.append(f"select cell {placed.name}")
    expected = f"{grid(x1)} {grid(y1)} {grid(x2)} {grid(y2)}"
    lines.append(f"if {{[box values] ne {{{expected}}}}} {{error \"{placed.name} landed at [box values]\"}}")
    lines.append("")

    lines.append("# end pins")
    paint(lines, "m1", x - PIN_HALF, top - PIN_OVERLAP, x + PIN_HALF, drawn.height)
    paint(lines, "m1", x - PIN_HALF, 0, x + PIN_HALF, bottom + PIN_OVERLAP)
    lines.append("")

    lines.append("# body tap")
    tap = drawn.tap_x
    low, high = y - drawn.poly_half, y + drawn.poly_half
    contact_low, contact_high = low + TAP_ENCLOSURE, high - TAP_ENCLOSURE
    paint(lines, "psd", tap - TAP_DIFFUSION // 2, low, tap + TAP_DIFFUSION // 2, high)
    paint(lines, "li", tap - TAP_CONTACT // 2, contact_low - LICON_TO_LI, tap + TAP_CONTACT // 2,
           contact_high + LICON_TO_LI)
    paint(lines, "psc", tap - TAP_CONTACT // 2, contact_low, tap + TAP_CONTACT // 2, contact_high)
    paint(lines, "m1", tap - TAP_METAL_HALF, 0, tap + TAP_METAL_HALF, drawn.height)
    paint(lines, "mcon", tap - TAP_CONTACT // 2, contact_low, tap + TAP_CONTACT // 2, contact_high)

    # an end on the body net joins the tap along its own edge
    if r0 == body:
        paint(lines, "m1", tap - TAP_METAL_HALF, drawn.height - BAR, x + PIN_HALF, drawn.height)
    if r1 == body:
        paint(lines, "m1", tap - TAP_METAL_HALF, 0, x + PIN_HALF, BAR)
    lines.append("")

    lines.append("# pins")
    for index, (net, (label_x, label_y)) in enumerate(pins(placed).items(), 1):
        lines.append(f"box values {grid(label_x - LABEL_HALF)} {grid(label_y - LABEL_HALF)} "
                     f"{grid(label_x + LABEL_HALF)} {grid(label_y + LABEL_HALF)}")
        lines.append(f"label {net} c m1")
        lines.append(f"port make {index}")
        lines.append(f"port {net} class inout")
    lines.append("")

    lines.append("# outline")
    lines.append(f"property FIXED_BBOX {{0 0 {grid(drawn.width)} {grid(drawn.height)}}}")
    lines.append("")
    return lines
