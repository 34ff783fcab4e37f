from dataclasses import dataclass

from . import layout, magic
from .geometry import Placed, is_drain_stripe
from .primitives import RAILS

# Magic's full rules give LU.2 (n-diffusion to a p-tap) and LU.3 (p-diffusion to an n-tap) as 15 um, but
# check them by growing each tap's contact by 14.915 um, so that is the reach allowed here.
LATCHUP = 14915

# room left and right of the generator cell, where every strap ends at the cell's edge
MARGIN = 300

# Each net's pin has a column of its own in the side margins, two on each side, a routing track's pitch
# apart, so that the router's vertical wires from the pins never touch.
PIN_PITCH = 700
PIN_COLUMNS = 2

# A finger too wide for one tap strap takes a second above its drain bus. A metal 2 riser in the cell's right
# margin, this far from the generator cell, joins the two straps.
RISER = 300

# the tap strap's diffusion, its contact inset from the diffusion's ends, and its local interconnect reach
TAP_DIFFUSION = 410
TAP_INSET = 120
LICON_TO_LI = 80

# Magic's tap diffusion and contact of the body's tap, and the n-well overlap of an n-tap (diff/tap.10)
TAPS = {"n": ("psd", "psc"), "p": ("nsd", "nsc")}
WELL_OVERLAP = 180


@dataclass(frozen=True)
class Shape:
    """A single device's cell in nm, with the outline's lower left corner at the origin."""
    width: int
    height: int
    centre_x: int
    centre_y: int
    tap_y: int
    source_low: int
    gate_low: int
    drain_low: int
    reach: int
    top_tap_y: int = None


def _check(placed):
    if not isinstance(placed, Placed) or placed.unit.kind != "mos":
        raise ValueError(f"{placed!r} is not a placed MOS unit")
    rail = RAILS[placed.unit.device.polarity]
    if placed.body != rail:
        raise ValueError(f"device {placed.name} has its body on {placed.body}, not {rail}; only a body on the "
                         "rail is drawn")
    terminals = dict(zip(("drain", "gate", "source", "body"), placed.nets))
    for first, second in (("drain", "source"), ("gate", "source"), ("gate", "body"), ("drain", "body")):
        if terminals[first] == terminals[second]:
            raise ValueError(f"device {placed.name} has its {first} and {second} on one net; only a diode "
                             "(drain on gate) and a source on the body are drawn")


def shape(placed):
    """Where the device, its gate bars, its buses and its tap straps lie in its cell.

    From the bottom up the cell holds the tap strap, the source bus, the device between its lower and upper
    gate bars, the drain bus, and a second tap strap if the first lies too far from the top of the diffusion.
    reach is the farthest that any point of the diffusion lies from the nearest tap contact."""
    _check(placed)
    unit = placed.unit
    drawn = layout.unit_shape(unit)
    well = WELL_OVERLAP if unit.device.polarity == "p" else 0
    tap_y = well + TAP_DIFFUSION // 2
    source_low = tap_y + layout.GATE_PAD_HALF + layout.BUS_GAP
    centre_y = source_low + layout.BUS + layout.BUS_GAP + layout.GATE_PAD_HALF + drawn.gate_y
    gate_low = centre_y + drawn.gate_y - layout.GATE_PAD_HALF
    drain_low = gate_low + 2 * layout.GATE_PAD_HALF + layout.BUS_GAP
    height = max(drain_low + layout.BUS, centre_y + drawn.half_y)
    side = PIN_COLUMNS * PIN_PITCH
    width = 2 * (side + drawn.half_x)

    # the taps' contacts run the whole width of the device, so only the diffusion's height counts
    low, high = centre_y - unit.w_nm // 2, centre_y + unit.w_nm // 2
    reach = high - (tap_y + layout.CONTACT // 2)
    top_tap_y = None
    if reach > LATCHUP:
        top_tap_y = drain_low + layout.BUS + layout.BUS_GAP + layout.GATE_PAD_HALF
        contact = top_tap_y - layout.CONTACT // 2
        reach = min(reach, contact - low, -(-(contact - (tap_y + layout.CONTACT // 2)) // 2))
        height = top_tap_y + TAP_DIFFUSION // 2 + well
        width += 2 * MARGIN
    if reach > LATCHUP:
        raise ValueError(f"device {placed.name}: its diffusion reaches {reach} nm from its tap straps' contacts, "
                         f"past the {LATCHUP} nm of the kit's latch-up rules (LU.2, LU.3)")
    return Shape(width=width, height=height, centre_x=side + drawn.half_x, centre_y=centre_y, tap_y=tap_y,
                 source_low=source_low, gate_low=gate_low, drain_low=drain_low, reach=reach, top_tap_y=top_tap_y)


def outline_nm(placed):
    drawn = shape(placed)
    return (0, 0, drawn.width, drawn.height)


def pins(placed):
    """Each distinct net of the device as (net, x, y, layer) on its strap, in nm from the outline's lower left,
    in a pin column of its own: drain and gate in the left margin, source and body in the right one. Every
    strap runs from the cell's left edge to its right edge."""
    drawn = shape(placed)
    columns = [PIN_PITCH // 2 + column * PIN_PITCH for column in range(PIN_COLUMNS)]
    columns += [drawn.width - x for x in columns]
    strap_y = {
        placed.drain: drawn.drain_low + layout.BUS // 2,
        placed.gate: drawn.gate_low + layout.GATE_PAD_HALF,
        placed.source: drawn.source_low + layout.BUS // 2,
        placed.body: drawn.tap_y,
    }
    found = []
    for net in dict.fromkeys((placed.drain, placed.gate, placed.source, placed.body)):
        found.append((net, columns[len(found)], strap_y[net], "m1"))
    return found


def tcl(placed, cell):
    """Magic Tcl lines that draw a single MOS device as its own cell, with its outline's lower left corner at
    the cell's origin. The kit's generator draws the device with guard 0, its drain stripes go up on metal 2
    to a drain bus and its source stripes down to a source bus, its gate contacts are joined by metal 1 bars,
    and a tap strap on its body lies under the source bus, with a second over the drain bus for a wide finger.
    Each strap ends at both side edges of the cell.
    The lines expect Magic's internal snap, as the project's writers set it."""
    drawn = shape(placed)
    unit = placed.unit
    device = layout.unit_shape(unit)
    x0, y0 = drawn.centre_x, drawn.centre_y
    half_w = unit.w_nm // 2
    right = drawn.width
    polarity = unit.device.polarity

    lines = [f"load {cell} -silent", "select top cell", "erase *", ""]
    lines.append("# device")
    magic.gencell(lines, placed, x0 - device.half_x, y0 - device.half_y)
    lines.append("")

    lines.append("# drain and source stripes")
    for index, offset in enumerate(device.stripes):
        x = x0 + offset
        left, strap_right = x - layout.VIA // 2, x + layout.VIA // 2
        if is_drain_stripe(index, unit.nf):
            _via1(lines, x, y0 + half_w - layout.VIA_PAD, y0 + half_w)
            magic.paint(lines, "m2", left, y0 + half_w, strap_right, drawn.drain_low + layout.BUS)
            _cut(lines, x, drawn.drain_low + layout.BUS // 2)
        else:
            _via1(lines, x, y0 - half_w, y0 - half_w + layout.VIA_PAD)
            magic.paint(lines, "m2", left, drawn.source_low, strap_right, y0 - half_w)
            _cut(lines, x, drawn.source_low + layout.BUS // 2)
    lines.append("")

    lines.append("# gate bars")
    half = max(device.gate_half_x, layout.MIN_PAD_HALF)
    magic.paint(lines, "m1", 0, drawn.gate_low, right, drawn.gate_low + 2 * layout.GATE_PAD_HALF)
    magic.paint(lines, "m1", x0 + device.gates[0] - half, y0 - device.gate_y - layout.GATE_PAD_HALF,
                x0 + device.gates[-1] + half, y0 - device.gate_y + layout.GATE_PAD_HALF)
    lines.append("")

    lines.append("# buses")
    magic.paint(lines, "m1", 0, drawn.drain_low, right, drawn.drain_low + layout.BUS)
    magic.paint(lines, "m1", 0, drawn.source_low, right, drawn.source_low + layout.BUS)
    if placed.drain == placed.gate:
        magic.paint(lines, "m1", 0, drawn.gate_low, right, drawn.drain_low)
    lines.append("")

    lines.append("# tap straps")
    if polarity == "p":
        magic.paint(lines, "nwell", 0, 0, right, drawn.height)
    tap_left, tap_right = x0 - device.half_x, x0 + device.half_x
    _tap(lines, polarity, tap_left, tap_right, right, drawn.tap_y)
    if placed.source == placed.body:
        magic.paint(lines, "m1", 0, drawn.tap_y, right, drawn.source_low + layout.BUS)
    if drawn.top_tap_y is not None:
        _tap(lines, polarity, tap_left, tap_right, right, drawn.top_tap_y)
        riser = tap_right + RISER
        for y in (drawn.tap_y, drawn.top_tap_y):
            _via1(lines, riser, y - layout.VIA_PAD // 2, y + layout.VIA_PAD // 2)
        magic.paint(lines, "m2", riser - layout.VIA // 2, drawn.tap_y, riser + layout.VIA // 2, drawn.top_tap_y)
    lines.append("")

    lines.append("# pins")
    for index, (net, x, y, layer) in enumerate(pins(placed), 1):
        lines.append(magic.label_box(x, y))
        lines.append(f"label {net} c {layer}")
        lines.append(f"port make {index}")
        lines.append(f"port {net} class inout")
    lines.append("")

    lines.append("# outline")
    lines.append(f"property FIXED_BBOX {{0 0 {magic.grid(drawn.width)} {magic.grid(drawn.height)}}}")
    lines.append("")
    return lines


def _tap(lines, polarity, left, right, width, y):
    """A tap strap of the body's tap diffusion from left to right, with its contacts, and metal 1 over it from
    the cell's left edge to its right edge."""
    diffusion, contact = TAPS[polarity]
    cut_low, cut_high = y - layout.CONTACT // 2, y + layout.CONTACT // 2
    magic.paint(lines, diffusion, left, y - TAP_DIFFUSION // 2, right, y + TAP_DIFFUSION // 2)
    magic.paint(lines, "li", left + TAP_INSET - LICON_TO_LI, cut_low, right - TAP_INSET + LICON_TO_LI, cut_high)
    magic.paint(lines, contact, left + TAP_INSET, cut_low, right - TAP_INSET, cut_high)
    magic.paint(lines, "m1", 0, y - layout.GATE_PAD_HALF, width, y + layout.GATE_PAD_HALF)
    magic.paint(lines, "mcon", left + TAP_INSET, cut_low, right - TAP_INSET, cut_high)


def _via1(lines, x, y1, y2):
    magic.paint(lines, "m1", x - layout.VIA // 2, y1, x + layout.VIA // 2, y2)
    magic.paint(lines, "m2", x - layout.VIA // 2, y1, x + layout.VIA // 2, y2)
    _cut(lines, x, (y1 + y2) // 2)


def _cut(lines, x, y):
    magic.paint(lines, "v1", x - layout.VIA // 2, y - layout.VIA // 2, x + layout.VIA // 2, y + layout.VIA // 2)
