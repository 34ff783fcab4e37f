from dataclasses import dataclass, field

from .geometry import GRID_NM, Geometry, is_drain_stripe

CONTACT = 170
VIA = 260
VIA_PAD = 320
GATE_PAD_HALF = 115
BUS = 400
BUS_GAP = 300
UNIT_GAP = 500
RING_CLEARANCE = 600
RING_BAND = 600
WELL_SURROUND = 180
MIN_PAD_HALF = 200

# half the side of the box that a label is drawn on
LABEL_HALF = 50

# room on a switch bus beside its first via, so that its label stays off the via
LABEL_ROOM = 300

# Magic's tap diffusion and tap contact of each ring
TAP_LAYERS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}

# Magic's full rules keep metal 3 that faces a MIM cap 1.34 um from it (capm.11), and metal 3 and metal 4
# 0.4 um from metal wider than 3 um (met3.3d, met4.5b)
MIM_CLEARANCE = 1340
WIDE_GAP = 400

# bottom-plate wire on metal 3, top-plate bus and VSS frame on metal 4, and the stubs that join the plates to them
DROP = 600
JOG = 600
JOG_REACH = 1000
PLATE_BUS = 1000
FRAME = 800
STUB_HALF = 1000
STUB_OVERLAP = 300

# stacked vias: via2 and via3 contacts, and the metal 2 and metal 3 pads between them
VIA2 = 280
VIA3 = 320
PAD2 = 400
PAD3 = 500

# metal 2 spacing (met2.2)
MET2_SPACING = 140

# Cuts of an array sit on the kit's via pitch, the cut and its spacing: via1 0.15 um at 0.17 um (via.1a, via.2)
# and via2 0.2 um at 0.2 um (via2.1a, via2.2). Magic draws each cut as a contact of VIA or VIA2 with its
# border, so neighbouring contacts stay 60 and 120 nm apart.
VIA_PITCH = 320
VIA2_PITCH = 400

# The via columns along a source stripe end this far inside their metal, more than the kit's end overlaps
# of metal 1 past via1 (via.5a) and of metal 2 past via2 (via2.4a).
STRAP_INSET = 100


def nm(key, device):
    return round(device.rule(key) * 1000)


@dataclass(frozen=True)
class UnitShape:
    half_x: int
    half_y: int
    stripes: tuple
    gates: tuple
    gate_y: int
    gate_half_x: int
    top_gates: tuple
    bottom_gates: tuple


def gate_contact_y(unit):
    """Distance in y from the centre of a MOS unit to the centres of its gate contacts."""
    device = unit.device
    g2pc = nm("gate_to_polycont", device)
    poly_surround = nm("poly_surround", device)

    # the generator moves the poly contact out for a short gate
    poly_contact_min = CONTACT + 2 * poly_surround
    if unit.l_nm < poly_contact_min:
        grow = nm("diff_poly_space", device) - (g2pc - poly_contact_min // 2)
        if grow > 0:
            g2pc += grow
    return unit.w_nm // 2 + g2pc


def unit_half_y(unit):
    """Half the height of a MOS unit's cell box."""
    gate_y = gate_contact_y(unit)
    half_y = gate_y + CONTACT // 2 + nm("poly_surround", unit.device)

    # A pfet generator also draws an n-well over the diffusion and the gate up to the centres of its
    # gate contacts, grown by the kit's well surround, and the unit's cell box takes in that well.
    if unit.device.polarity == "p":
        half_y = max(half_y, gate_y + nm("sub_surround", unit.device))
    return half_y


def staggered(unit):
    """Whether Magic's generator alternates a MOS unit's gate contacts between its top and its bottom.

    Below min_allc two neighbouring poly contacts do not fit side by side, so each finger gets one contact, the
    leftmost finger at the bottom."""
    return unit.kind == "mos" and unit.nf > 1 and unit.l_nm < nm("min_allc", unit.device)


def unit_shape(unit):
    if staggered(unit):
        raise ValueError(f"l={unit.l} um with nf={unit.nf} needs staggered gate contacts, which only "
                         "interleaved_shape and route_interleaved draw")
    return _shape(unit)


def interleaved_shape(unit):
    """The shape of a MOS unit whose gate contacts alternate between its top and its bottom."""
    if not staggered(unit):
        raise ValueError(f"l={unit.l} um with nf={unit.nf} has a gate contact at both ends of every finger")
    return _shape(unit)


def _shape(unit):
    device = unit.device
    l, w, nf = unit.l_nm, unit.w_nm, unit.nf
    g2dc = nm("gate_to_diffcont", device)
    diff_surround = nm("diff_surround", device)
    poly_surround = nm("poly_surround", device)

    # Several fingers of a gate shorter than min_effl take the pitch of a min_effl gate, whose half Magic
    # rounds up to its grid. Only a unit with staggered gate contacts is that short.
    drawn = l
    if staggered(unit) and l < nm("min_effl", device):
        drawn = 2 * GRID_NM * -(-nm("min_effl", device) // (2 * GRID_NM))

    finger = drawn + 2 * (g2dc + CONTACT // 2 + diff_surround)
    pitch = finger - (2 * diff_surround + CONTACT)
    width = (nf - 1) * pitch + finger
    stripes = tuple(-nf * pitch // 2 + j * pitch for j in range(nf + 1))
    gates = tuple(-(nf - 1) * pitch // 2 + i * pitch for i in range(nf))
    contact_length = max(l - 2 * poly_surround, CONTACT)
    half_x = width // 2
    if device.polarity == "p":
        half_x += nm("sub_surround", device)
    top_gates, bottom_gates = (gates[1::2], gates[0::2]) if staggered(unit) else (gates, gates)
    return UnitShape(
        half_x=half_x,
        half_y=unit_half_y(unit),
        stripes=stripes,
        gates=gates,
        gate_y=gate_contact_y(unit),
        gate_half_x=contact_length // 2 + 60,
        top_gates=top_gates,
        bottom_gates=bottom_gates,
    )


def grid_middle(low, high):
    """The grid point at or below the middle of low and high."""
    return (low + high) // (2 * GRID_NM) * GRID_NM


def row_pitch(unit):
    return 2 * unit_shape(unit).half_x + UNIT_GAP


@dataclass
class Drawing:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)
    extent: tuple = (0, 0, 0, 0)

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x, y1, y2):
        self.add("m1", x - VIA // 2, y1, x + VIA // 2, y2)
        self.add("m2", x - VIA // 2, y1, x + VIA // 2, y2)
        middle = (y1 + y2) // 2
        self.add("v1", x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2)


def route_row(geometry, rail):
    """Straps for one row of MOS units: sources and dummies down to the rail,
    gates along a bar above the units, drains up to one bus per net."""
    units = geometry.units
    passive = sorted({placed.unit.device.name for placed in units if placed.unit.kind != "mos"})
    if passive:
        raise ValueError(f"{', '.join(passive)} units are not drawn yet; only rows of MOS units are laid out")
    shapes = {placed.name: unit_shape(placed.unit) for placed in units}
    half_y = max(shape.half_y for shape in shapes.values())
    w_half = max(placed.unit.w_nm // 2 for placed in units)
    gate_y = max(shape.gate_y for shape in shapes.values())
    drawing = Drawing()

    gate_bar_low = gate_y - GATE_PAD_HALF
    rail_top = -gate_y - GATE_PAD_HALF - BUS_GAP
    rail_bottom = rail_top - BUS

    active = [placed for placed in units if not placed.is_dummy]
    gate_nets = sorted({placed.gate for placed in active})
    if len(gate_nets) != 1 or gate_nets[0] == rail:
        raise ValueError("a row is routed with one shared gate net")
    gate_net = gate_nets[0]
    drain_nets = []
    for placed in active:
        if placed.source != rail:
            raise ValueError(f"unit {placed.name}: only sources on {rail} are routed")
        if placed.drain not in drain_nets and placed.drain not in (gate_net, rail):
            drain_nets.append(placed.drain)

    bus_low = {gate_net: gate_bar_low}
    next_low = gate_bar_low + VIA_PAD + BUS_GAP
    for net in drain_nets:
        bus_low[net] = next_low
        next_low += BUS + BUS_GAP
    top = next_low - BUS_GAP

    spans = {}
    for placed in units:
        shape = shapes[placed.name]
        x0, y0 = placed.x_nm, placed.y_nm
        nf = placed.unit.nf
        hw = placed.unit.w_nm // 2
        for index, offset in enumerate(shape.stripes):
            x = x0 + offset
            net = placed.drain if is_drain_stripe(index, nf) else placed.source
            if placed.is_dummy or net == rail:
                drawing.via1(x, y0 - hw, y0 - hw + VIA_PAD)
                drawing.add("m2", x - VIA // 2, y0 - hw + VIA_PAD, x + VIA // 2, rail_bottom)
                drawing.add("v1", x - VIA // 2, rail_bottom + (BUS - VIA) // 2,
                            x + VIA // 2, rail_bottom + (BUS + VIA) // 2)
                continue
            drawing.via1(x, y0 + hw - VIA_PAD, y0 + hw)
            low = bus_low[net]
            if net == gate_net:
                drawing.via1(x, low, low + VIA_PAD)
                drawing.add("m2", x - VIA // 2, y0 + hw, x + VIA // 2, low)
            else:
                drawing.add("m2", x - VIA // 2, y0 + hw, x + VIA // 2, low + BUS)
                drawing.add("v1", x - VIA // 2, low + (BUS - VIA) // 2, x + VIA // 2, low + (BUS + VIA) // 2)
            span = spans.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

        # the gate contacts that join no strap are widened to meet the metal 1 minimum area
        side = -1 if not placed.is_dummy else 1
        half = max(shape.gate_half_x, MIN_PAD_HALF)
        drawing.add("m1", x0 + shape.gates[0] - half, y0 + side * shape.gate_y - GATE_PAD_HALF,
                    x0 + shape.gates[-1] + half, y0 + side * shape.gate_y + GATE_PAD_HALF)

        if placed.is_dummy:
            for offset in shape.gates:
                x = x0 + offset
                drawing.add("m1", x - shape.gate_half_x, y0 - shape.gate_y, x + shape.gate_half_x, rail_top)
        else:
            for offset in shape.gates:
                span = spans.setdefault(gate_net, [x0 + offset, x0 + offset])
                span[0] = min(span[0], x0 + offset - shape.gate_half_x)
                span[1] = max(span[1], x0 + offset + shape.gate_half_x)

    for net, (left, right) in spans.items():
        low = bus_low[net]
        height = 2 * GATE_PAD_HALF if net == gate_net else BUS
        drawing.add("m1", left - VIA // 2, low, right + VIA // 2, low + height)
        drawing.buses[net] = (left - VIA // 2, low, right + VIA // 2, low + height)
        drawing.labels.append((net, grid_middle(left, right), grid_middle(low, low + height), "m1"))

    left = min(placed.x_nm - shapes[placed.name].half_x for placed in units)
    right = max(placed.x_nm + shapes[placed.name].half_x for placed in units)
    bottom = min(rail_bottom, -half_y)
    drawing.extent = (left, bottom, right, max(top, half_y, w_half))
    drawing.rail = (rail, rail_bottom, rail_top)
    return drawing


# A device of a row of unmatched devices takes its gate up on a metal 2 riser right of its last diffusion
# stripe, a metal 2 spacing clear of that stripe and of the next device's first.
RISER_STEP = VIA + MET2_SPACING

# Each bus of such a row ends in a pin column of its own right of the row, a routing pitch from the next.
PIN_PITCH = 700


def row_risers(units):
    """The x of each unit's gate riser in a row of unmatched MOS units, by unit name."""
    return {placed.name: placed.x_nm + unit_shape(placed.unit).stripes[-1] + RISER_STEP for placed in units}


def route_device_row(units, rail):
    """Straps for one row of unmatched MOS units of one polarity, each with its own nets, their upper gate
    contacts at one height.

    Stripes on the rail go down on metal 2 to the rail under the row. Every other stripe goes up on metal 2 to
    a metal 1 bus of its net above the row, one bus for each net, stacked in the order in which the nets first
    appear from the left. A metal 1 bar joins each unit's upper gate contacts and runs right to the unit's gate
    riser, which goes up on metal 2 to the bus of its gate net. Each bus runs right past the row to a pin column
    of its own, clear of all metal 2, where its label lies."""
    shapes = {placed.name: unit_shape(placed.unit) for placed in units}
    tops = {placed.y_nm + shapes[placed.name].gate_y for placed in units}
    if len(tops) != 1:
        raise ValueError("the units of a row must have their upper gate contacts at one height")
    gate_y = tops.pop()
    bottom_gate = min(placed.y_nm - shapes[placed.name].gate_y for placed in units)
    risers = row_risers(units)
    drawing = Drawing()

    bar_low = gate_y - GATE_PAD_HALF
    rail_top = bottom_gate - GATE_PAD_HALF - BUS_GAP
    rail_bottom = rail_top - BUS

    # one bus for each net off the rail, from the bottom up in order of appearance
    nets = []
    for placed in units:
        stripes = [placed.drain if is_drain_stripe(index, placed.unit.nf) else placed.source
                   for index in range(placed.unit.nf + 1)]
        for net in [placed.gate, *stripes]:
            if net != rail and net not in nets:
                nets.append(net)
    bus_low = {net: bar_low + VIA_PAD + BUS_GAP + index * (BUS + BUS_GAP) for index, net in enumerate(nets)}
    reach = {}

    def up(net, x, low):
        drawing.add("m2", x - VIA // 2, low, x + VIA // 2, bus_low[net] + BUS)
        drawing.add("v1", x - VIA // 2, bus_low[net] + (BUS - VIA) // 2, x + VIA // 2, bus_low[net] + (BUS + VIA) // 2)
        reach[net] = min(reach.get(net, x), x)

    for placed in units:
        if placed.gate == rail:
            raise ValueError(f"unit {placed.name}: a gate on the rail {rail} is not routed")
        shape = shapes[placed.name]
        x0, y0 = placed.x_nm, placed.y_nm
        hw = placed.unit.w_nm // 2
        for index, offset in enumerate(shape.stripes):
            x = x0 + offset
            net = placed.drain if is_drain_stripe(index, placed.unit.nf) else placed.source
            if net == rail:
                drawing.via1(x, y0 - hw, y0 - hw + VIA_PAD)
                drawing.add("m2", x - VIA // 2, y0 - hw + VIA_PAD, x + VIA // 2, rail_bottom)
                drawing.add("v1", x - VIA // 2, rail_bottom + (BUS - VIA) // 2,
                            x + VIA // 2, rail_bottom + (BUS + VIA) // 2)
            else:
                drawing.via1(x, y0 + hw - VIA_PAD, y0 + hw)
                up(net, x, y0 + hw)

        # the upper gate bar out to the riser, and the lower contacts joined to meet the metal 1 minimum area
        half = max(shape.gate_half_x, MIN_PAD_HALF)
        riser = risers[placed.name]
        drawing.add("m1", x0 + shape.gates[0] - half, bar_low, riser + VIA // 2, bar_low + 2 * GATE_PAD_HALF)
        drawing.via1(riser, bar_low, bar_low + VIA_PAD)
        up(placed.gate, riser, bar_low + VIA_PAD)
        drawing.add("m1", x0 + shape.gates[0] - half, y0 - shape.gate_y - GATE_PAD_HALF,
                    x0 + shape.gates[-1] + half, y0 - shape.gate_y + GATE_PAD_HALF)

    # the pin columns start a pad's half and the metal 2 spacing right of the row's last metal 2
    metal2 = max(rect[3] for rect in drawing.rects if rect[0] == "m2")
    first = round_up(metal2 + MET2_SPACING + PAD2 // 2)
    for index, net in enumerate(nets):
        column = first + index * PIN_PITCH
        low = bus_low[net]
        bus = (reach[net] - VIA // 2, low, column + PIN_PITCH // 2, low + BUS)
        drawing.add("m1", *bus)
        drawing.buses[net] = bus
        drawing.labels.append((net, column, grid_middle(low, low + BUS), "m1"))

    left = min(placed.x_nm - shapes[placed.name].half_x for placed in units)
    right = max([placed.x_nm + shapes[placed.name].half_x for placed in units]
                + [bus[2] for bus in drawing.buses.values()])
    bottom = min([rail_bottom] + [placed.y_nm - shapes[placed.name].half_y for placed in units])
    top = max([bus[3] for bus in drawing.buses.values()] + [placed.y_nm + shapes[placed.name].half_y
                                                             for placed in units])
    drawing.extent = (left, bottom, right, top)
    drawing.rail = (rail, rail_bottom, rail_top)
    return drawing


def strap_sources(drawing, units, rail):
    """A metal 3 strap over a routed row, joined to every stripe on the rail along its whole height.

    Each such stripe takes a via1 column to a metal 2 stripe over it and a via2 column to the strap, so that
    every unit's sources reach the strap through the same short path. The strap keeps the wide-metal spacing
    below the feet of the router's wires from the gate bar, and so stays clear of every pin above the row."""
    shapes = {placed.name: unit_shape(placed.unit) for placed in units}
    gate_y = max(shapes[placed.name].gate_y for placed in units)
    low = min(placed.y_nm - placed.unit.w_nm // 2 for placed in units)
    high = (max(placed.y_nm for placed in units) + gate_y - PAD2 // 2 - WIDE_GAP) // GRID_NM * GRID_NM
    columns = []
    for placed in units:
        half_w = placed.unit.w_nm // 2
        for index, offset in enumerate(shapes[placed.name].stripes):
            if placed.is_dummy or (placed.source == rail and not is_drain_stripe(index, placed.unit.nf)):
                x = placed.x_nm + offset
                columns.append(x)
                bottom, top = placed.y_nm - half_w, min(placed.y_nm + half_w, high)
                drawing.add("m1", x - VIA // 2, bottom, x + VIA // 2, top)
                drawing.add("v1", x - VIA // 2, bottom + STRAP_INSET, x + VIA // 2, top - STRAP_INSET)
                drawing.add("m2", x - PAD2 // 2, bottom, x + PAD2 // 2, top)
                drawing.add("v2", x - VIA2 // 2, bottom + STRAP_INSET, x + VIA2 // 2, top - STRAP_INSET)
    if not columns:
        raise ValueError(f"the row has no stripe on {rail} to strap")
    strap = (min(columns) - PAD2 // 2, low, max(columns) + PAD2 // 2, high)
    drawing.add("m3", *strap)
    left, bottom, right, top = drawing.extent
    drawing.extent = (min(left, strap[0]), bottom, max(right, strap[2]), top)
    return drawing


def route_interleaved(placed, rail):
    """Straps for one MOS unit whose gate contacts alternate between its top and its bottom.

    A gate bar on metal 1 runs over each row of contacts, and a link right of the unit joins the two bars.
    The drains go up on metal 2 over the top bar to their bus, and the sources down over the bottom bar to the
    rail."""
    unit = placed.unit
    if unit.kind != "mos" or not staggered(unit):
        raise ValueError(f"unit {placed.name} has no staggered gate contacts; route it with route_row")
    if placed.source != rail:
        raise ValueError(f"unit {placed.name}: only a source on {rail} is routed")
    if len({placed.drain, placed.gate, rail}) != 3:
        raise ValueError(f"unit {placed.name}: drain {placed.drain}, gate {placed.gate} and source {rail} "
                         "must be three nets")
    shape = interleaved_shape(unit)
    x0, y0 = placed.x_nm, placed.y_nm
    hw = unit.w_nm // 2
    drawing = Drawing()

    top_low = y0 + shape.gate_y - GATE_PAD_HALF
    bottom_high = y0 - shape.gate_y + GATE_PAD_HALF
    drain_low = top_low + VIA_PAD + BUS_GAP
    rail_top = bottom_high - 2 * GATE_PAD_HALF - BUS_GAP
    rail_bottom = rail_top - BUS
    link_left = x0 + shape.half_x + BUS_GAP
    link_right = link_left + BUS

    # drains up to their bus, sources down to the rail
    drains = []
    for index, offset in enumerate(shape.stripes):
        x = x0 + offset
        if is_drain_stripe(index, unit.nf):
            drawing.via1(x, y0 + hw - VIA_PAD, y0 + hw)
            drawing.add("m2", x - VIA // 2, y0 + hw, x + VIA // 2, drain_low + BUS)
            drawing.add("v1", x - VIA // 2, drain_low + (BUS - VIA) // 2,
                        x + VIA // 2, drain_low + (BUS + VIA) // 2)
            drains.append(x)
        else:
            drawing.via1(x, y0 - hw, y0 - hw + VIA_PAD)
            drawing.add("m2", x - VIA // 2, y0 - hw + VIA_PAD, x + VIA // 2, rail_bottom)
            drawing.add("v1", x - VIA // 2, rail_bottom + (BUS - VIA) // 2,
                        x + VIA // 2, rail_bottom + (BUS + VIA) // 2)
    drain_bus = (drains[0] - VIA // 2, drain_low, drains[-1] + VIA // 2, drain_low + BUS)
    drawing.add("m1", *drain_bus)

    # gate bars over the top and the bottom contacts, joined right of the unit
    top_bar = (x0 + shape.top_gates[0] - shape.gate_half_x, top_low, link_right, top_low + 2 * GATE_PAD_HALF)
    bottom_bar = (x0 + shape.bottom_gates[0] - shape.gate_half_x, bottom_high - 2 * GATE_PAD_HALF,
                  link_right, bottom_high)
    drawing.add("m1", *top_bar)
    drawing.add("m1", *bottom_bar)
    drawing.add("m1", link_left, bottom_bar[1], link_right, top_bar[3])

    drawing.buses = {placed.drain: drain_bus, placed.gate: top_bar}
    for net, (left, low, right, high) in drawing.buses.items():
        drawing.labels.append((net, grid_middle(left, right), grid_middle(low, high), "m1"))
    keep_labels_off_vias(drawing)
    drawing.extent = (x0 - shape.half_x, min(rail_bottom, y0 - shape.half_y), link_right,
                      max(drain_bus[3], y0 + shape.half_y))
    drawing.rail = (rail, rail_bottom, rail_top)
    return drawing


def route_switched_row(array, switches, rail, output):
    """A row of MOS units routed by route_row, with one-finger switch units in a row of their own beside it.

    Each switch's drain goes up to an output bus above the row's drain buses, and its source up to the row's
    drain bus of that net, which is extended over the switch. Each gate goes from its bottom contact down
    across the rail to a bus of its net below the rail."""
    drawing = route_row(Geometry(units=list(array)), rail)
    _, rail_bottom, rail_top = drawing.rail
    row_left, _, row_right, _ = drawing.extent
    lowest_bus = min(low for _, low, _, _ in drawing.buses.values())
    gate_nets = {placed.gate for placed in array if not placed.is_dummy}
    output_low = max(high for _, _, _, high in drawing.buses.values()) + BUS_GAP
    gate_low = rail_bottom - BUS_GAP - BUS

    spans = {}

    def widen(net, x):
        span = spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    for placed in switches:
        if placed.unit.kind != "mos" or placed.unit.nf != 1:
            raise ValueError(f"switch {placed.name}: only one-finger MOS switch units are routed")
        if placed.drain != output:
            raise ValueError(f"switch {placed.name}: its drain {placed.drain} is not the output {output}")
        if placed.source not in drawing.buses or placed.source in gate_nets:
            raise ValueError(f"switch {placed.name}: its source {placed.source} is not a drain bus of the row")
        if placed.gate in drawing.buses or placed.gate in (rail, output):
            raise ValueError(f"switch {placed.name}: its gate {placed.gate} is already a net of the row")
        shape = unit_shape(placed.unit)
        x0, y0 = placed.x_nm, placed.y_nm
        hw = placed.unit.w_nm // 2
        if row_left < x0 + shape.half_x + UNIT_GAP and x0 - shape.half_x - UNIT_GAP < row_right:
            raise ValueError(f"switch {placed.name} lies over the row, whose straps would cross it")
        if y0 - shape.half_y - BUS_GAP < rail_top or y0 + shape.half_y + BUS_GAP > lowest_bus:
            raise ValueError(f"switch {placed.name} does not fit between the row's rail and its buses")

        # drain and source up to their buses
        for index, offset in enumerate(shape.stripes):
            x = x0 + offset
            net = placed.drain if is_drain_stripe(index, 1) else placed.source
            low = output_low if net == output else drawing.buses[net][1]
            drawing.via1(x, y0 + hw - VIA_PAD, y0 + hw)
            drawing.add("m2", x - VIA // 2, y0 + hw, x + VIA // 2, low + BUS)
            drawing.add("v1", x - VIA // 2, low + (BUS - VIA) // 2, x + VIA // 2, low + (BUS + VIA) // 2)
            widen(net, x)

        # gate down from its bottom contact, and the top contact widened to the metal 1 minimum area
        x = x0 + shape.gates[0]
        contact_top = y0 - shape.gate_y + GATE_PAD_HALF
        drawing.via1(x, contact_top - VIA_PAD, contact_top)
        drawing.add("m2", x - VIA // 2, contact_top - VIA_PAD, x + VIA // 2, gate_low)
        drawing.add("v1", x - VIA // 2, gate_low + (BUS - VIA) // 2, x + VIA // 2, gate_low + (BUS + VIA) // 2)
        widen(placed.gate, x)
        half = max(shape.gate_half_x, MIN_PAD_HALF)
        drawing.add("m1", x - half, y0 + shape.gate_y - GATE_PAD_HALF, x + half, y0 + shape.gate_y + GATE_PAD_HALF)

    # the row's drain buses extended over the switches
    for net, (left, right) in spans.items():
        if net in drawing.buses:
            bus_left, low, bus_right, high = drawing.buses[net]
            bus = (min(bus_left, left - VIA // 2), low, max(bus_right, right + VIA // 2), high)
            drawing.add("m1", *bus)
            drawing.buses[net] = bus

    # the output bus and the gate buses, each with room for its label left of its first via
    added = {net: (left - VIA // 2 - LABEL_ROOM, right + VIA // 2) for net, (left, right) in spans.items()
             if net not in drawing.buses}

    # The gate buses share one track below the rail, so the switches of each gate net must sit side by side.
    track = sorted((left, right, net) for net, (left, right) in added.items() if net != output)
    for (_, right, net), (left, _, following) in zip(track, track[1:]):
        if left - right < BUS_GAP:
            raise ValueError(f"the switches of gate nets {net} and {following} are interleaved or too close, "
                             "so their buses below the rail would touch")
    for net, (left, right) in added.items():
        low = output_low if net == output else gate_low
        drawing.add("m1", left, low, right, low + BUS)
        drawing.buses[net] = (left, low, right, low + BUS)
        drawing.labels.append((net, grid_middle(left, right), grid_middle(low, low + BUS), "m1"))
    keep_labels_off_vias(drawing)

    left, bottom, right, top = drawing.extent
    for placed in switches:
        half_x = unit_shape(placed.unit).half_x
        left, right = min(left, placed.x_nm - half_x), max(right, placed.x_nm + half_x)
    for bus_left, _, bus_right, _ in drawing.buses.values():
        left, right = min(left, bus_left), max(right, bus_right)
    drawing.extent = (left, min(bottom, gate_low), right, max(top, output_low + BUS))
    return drawing


def keep_labels_off_vias(drawing):
    """Move each bus label that lies on a via to the middle of the longest stretch of its bus between vias.

    Magic moves a label drawn over a via onto the via, and writes it to the GDS as a label of metal 2."""
    vias = [rect[1:] for rect in drawing.rects if rect[0] == "v1"]

    def touches(x1, y1, x2, y2, via):
        return x1 <= via[2] and via[0] <= x2 and y1 <= via[3] and via[1] <= y2

    for index, (net, x, y, layer) in enumerate(drawing.labels):
        box = (x - LABEL_HALF, y - LABEL_HALF, x + LABEL_HALF, y + LABEL_HALF)
        if not any(touches(*box, via) for via in vias):
            continue
        left, low, right, high = drawing.buses[net]
        stretches = [(left + LABEL_HALF, right - LABEL_HALF)]
        for via in sorted(via for via in vias if touches(left, y - LABEL_HALF, right, y + LABEL_HALF, via)):
            blocked = (via[0] - LABEL_HALF - GRID_NM, via[2] + LABEL_HALF + GRID_NM)
            stretches = [piece for start, end in stretches
                         for piece in ((start, min(end, blocked[0])), (max(start, blocked[1]), end))
                         if piece[1] >= piece[0]]
        if not stretches:
            raise ValueError(f"the bus of {net} has no room for its label between its vias")
        start, end = max(stretches, key=lambda piece: piece[1] - piece[0])
        moved = grid_middle(start, end)
        if moved < start:
            moved += GRID_NM
        drawing.labels[index] = (net, moved, y, layer)


@dataclass(frozen=True)
class CapacitorShape:
    """A MIM unit as Magic's generator draws it, about the centre of its cap layer. The bottom plate on metal 3
    reaches out to the right to its contact column, and the top plate on metal 4 covers the cap contact."""
    half_w: int
    half_l: int
    surround: int
    left: int
    right: int
    half_y: int
    plate_half_x: int
    plate_half_y: int
    contact_x: int


def capacitor_sides(unit):
    """Width and height of a MIM unit's cell box, and its bottom plate's surround of the cap."""
    device = unit.device
    surround = nm("bot_surround", device)
    width = (unit.w_nm + 2 * surround + nm("end_spacing", device) + nm("contact_size", device) // 2
             + nm("end_surround", device))
    return width, unit.l_nm + 2 * surround, surround


def capacitor_shape(unit):
    if unit.w_nm % (2 * GRID_NM) or unit.l_nm % (2 * GRID_NM):
        raise ValueError(f"a MIM unit of {unit.w} x {unit.l} um is drawn about its centre, so its sides must be "
                         f"whole multiples of {2 * GRID_NM} nm")
    device = unit.device
    width, height, surround = capacitor_sides(unit)
    half_w, half_l = unit.w_nm // 2, unit.l_nm // 2
    plate = nm("top_surround", device) - nm("cap_surround", device)
    return CapacitorShape(
        half_w=half_w,
        half_l=half_l,
        surround=surround,
        left=-half_w - surround,
        right=width - half_w - surround,
        half_y=height // 2,
        plate_half_x=half_w + plate,
        plate_half_y=half_l + plate,
        contact_x=half_w + surround + nm("end_spacing", device),
    )


def round_up(value_nm, step=2 * GRID_NM):
    return -(-value_nm // step) * step


def capacitor_pitch(unit):
    """Unit pitch in x and y of a MIM array.

    Each gap in x takes a bottom-plate wire beside the unit on its left, clear of the cap on its right, and
    each gap in y either the top-plate bus or the bend of a bottom-plate wire."""
    width, height, surround = capacitor_sides(unit)
    gap_x = WIDE_GAP + DROP + MIM_CLEARANCE - surround
    gap_y = max(2 * WIDE_GAP + PLATE_BUS, JOG + MIM_CLEARANCE - surround)
    return round_up(width + gap_x), round_up(height + gap_y)


@dataclass(frozen=True)
class BankLevels:
    rail: tuple
    plate_buses: tuple
    switch_y: int


def capacitor_bank_levels(capacitor, array_bottom, count, switch):
    """Heights under a MIM array: the rail, one bottom-plate bus for each of count nets, and the switch row.

    The rail's stacked vias keep their metal 3 pad clear of the bottom row's caps."""
    _, _, surround = capacitor_sides(capacitor)
    rail_top = (array_bottom + surround - MIM_CLEARANCE - (PAD3 - BUS) // 2) // GRID_NM * GRID_NM
    rail_bottom = rail_top - BUS
    buses = tuple(rail_bottom - BUS_GAP - BUS - index * (BUS + BUS_GAP) for index in range(count))
    return BankLevels(rail=(rail_bottom, rail_top), plate_buses=buses,
                      switch_y=buses[-1] - BUS_GAP - unit_half_y(switch))


def stacked_via(drawing, x, y, layer):
    """Vias from metal 1 up to layer, metal 3 or metal 4, at (x, y), with metal pads between them."""
    drawing.add("m2", x - PAD2 // 2, y - PAD2 // 2, x + PAD2 // 2, y + PAD2 // 2)
    drawing.add("v1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    drawing.add("v2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    if layer == "m4":
        drawing.add("m3", x - PAD3 // 2, y - PAD3 // 2, x + PAD3 // 2, y + PAD3 // 2)
        drawing.add("v3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)


def route_capacitor_bank(capacitors, switches, rail, top, plate_nets, gate_nets):
    """A MIM array with one ring of dummy units, and a row of one-finger switches under it.

    The active units sit in the middle row. Their top plates go up on metal 4 to the bus of net top in the gap
    above the row. Each bottom plate bends into the gap at its right and runs down it on metal 3, past the
    bottom row of dummies, to the bus of its net under the array. The dummies have both plates joined on
    metal 4 and tied to a metal 4 frame around the array, which vias join to the rail below the bottom row.
    Under the rail lie the bottom-plate buses and the switch row. Each switch's drain goes up to the bus of its
    net, its source up across the buses to the rail, and its gate down to a bus of its gate net."""
    drawing = Drawing()
    shapes = {placed.name: capacitor_shape(placed.unit) for placed in capacitors}
    rows = sorted({placed.row for placed in capacitors})
    if len(rows) != 3:
        raise ValueError(f"a MIM array is drawn with one ring of dummy units, so three rows, not {len(rows)}")
    first_column = min(placed.column for placed in capacitors)
    last_column = max(placed.column for placed in capacitors)
    active = [placed for placed in capacitors if not placed.is_dummy]
    for placed in capacitors:
        if placed.row == rows[1] and placed.is_dummy == (first_column < placed.column < last_column):
            raise ValueError(f"unit {placed.name}: the middle row holds the active units between one dummy unit "
                             "at each end")
        if not placed.is_dummy and (placed.terminals[0] != top or placed.terminals[1] not in plate_nets):
            raise ValueError(f"unit {placed.name}: its plates {', '.join(placed.terminals)} are not {top} and "
                             f"one of {', '.join(plate_nets)}")
        if placed.is_dummy and set(placed.terminals) != {rail}:
            raise ValueError(f"dummy unit {placed.name} does not have both plates on {rail}")

    def box(placed):
        shape = shapes[placed.name]
        return (placed.x_nm + shape.left, placed.y_nm - shape.half_y,
                placed.x_nm + shape.right, placed.y_nm + shape.half_y)

    left = min(box(placed)[0] for placed in capacitors)
    bottom = min(box(placed)[1] for placed in capacitors)
    right = max(box(placed)[2] for placed in capacitors)
    ceiling = max(box(placed)[3] for placed in capacitors)

    # top plates up to their bus, which must clear the row above
    bus_low = max(box(placed)[3] for placed in active) + WIDE_GAP
    bus_high = bus_low + PLATE_BUS
    above = min(box(placed)[1] for placed in capacitors if placed.row == rows[2])
    if bus_high + WIDE_GAP > above:
        raise ValueError(f"the bus of {top} does not fit between the active units and the row above them")
    for placed in active:
        shape = shapes[placed.name]
        drawing.add("m4", placed.x_nm - STUB_HALF, placed.y_nm + shape.plate_half_y - STUB_OVERLAP,
                    placed.x_nm + STUB_HALF, bus_low)
    bus = (min(placed.x_nm for placed in active) - STUB_HALF, bus_low,
           max(placed.x_nm for placed in active) + STUB_HALF, bus_high)
    drawing.add("m4", *bus)

    levels = capacitor_bank_levels(capacitors[0].unit, bottom, len(plate_nets), switches[0].unit)
    rail_bottom, rail_top = levels.rail
    plate_low = dict(zip(plate_nets, levels.plate_buses))
    spans = {}

    def widen(net, x):
        span = spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    # bottom plates bent into the gap at their right and down to their buses
    for placed in active:
        shape = shapes[placed.name]
        net = placed.terminals[1]
        x, plate_bottom = placed.x_nm, placed.y_nm - shape.half_y
        drop_left = x + shape.right + WIDE_GAP
        drop_right = drop_left + DROP
        drawing.add("m3", x + shape.right - JOG_REACH, plate_bottom - JOG, drop_right,
                    plate_bottom + shape.surround // 2)
        drawing.add("m3", drop_left, plate_low[net], drop_right, plate_bottom - JOG)
        middle = grid_middle(drop_left, drop_right)
        stacked_via(drawing, middle, plate_low[net] + BUS // 2, "m3")
        widen(net, middle)

    # the metal 4 frame around the array, its bottom side over the rail and joined to it at both ends
    side_left = (left - WIDE_GAP - FRAME, left - WIDE_GAP)
    side_right = (right + WIDE_GAP, right + WIDE_GAP + FRAME)
    frame_top = (ceiling + WIDE_GAP, ceiling + WIDE_GAP + FRAME)
    drawing.add("m4", side_left[0], rail_bottom, side_left[1], bus_low - WIDE_GAP)
    drawing.add("m4", side_left[0], bus_high + WIDE_GAP, side_left[1], frame_top[1])
    drawing.add("m4", side_right[0], rail_bottom, side_right[1], frame_top[1])
    drawing.add("m4", side_left[0], frame_top[0], side_right[1], frame_top[1])
    drawing.add("m4", side_left[0], rail_bottom, side_right[1], bottom - WIDE_GAP)
    for side in (side_left, side_right):
        stacked_via(drawing, grid_middle(*side), grid_middle(rail_bottom, rail_top), "m4")

    # The top plates' bus leaves through a gap in the frame's left side and comes down to metal 3 there, since
    # the router reaches metal 3 at most. Its pin then lies outside the frame, and no route crosses the array.
    # The pin stands on the metal 3 a pad's width left of the via3, since Magic would move a label drawn over
    # the via onto it.
    via_x = side_left[0] - WIDE_GAP - PAD3 // 2
    exit_x = via_x - PAD3
    exit_y = grid_middle(bus_low, bus_high)
    drawing.add("m4", via_x - PAD3 // 2, bus_low, bus[0], bus_high)
    drawing.add("m3", exit_x - PAD3 // 2, exit_y - PAD3 // 2, via_x + PAD3 // 2, exit_y + PAD3 // 2)
    drawing.add("v3", via_x - VIA3 // 2, exit_y - VIA3 // 2, via_x + VIA3 // 2, exit_y + VIA3 // 2)
    drawing.labels.append((top, exit_x, exit_y, "m3"))

    # each dummy's top plate joined to its bottom plate's contact column, and tied to the nearest side
    for placed in capacitors:
        if not placed.is_dummy:
            continue
        shape = shapes[placed.name]
        x, y = placed.x_nm, placed.y_nm
        drawing.add("m4", x + shape.plate_half_x - STUB_OVERLAP, y - STUB_HALF, x + shape.contact_x, y + STUB_HALF)
        if placed.row == rows[2]:
            drawing.add("m4", x - STUB_HALF, y + shape.plate_half_y - STUB_OVERLAP, x + STUB_HALF, frame_top[0])
        elif placed.row == rows[0]:
            drawing.add("m4", x - STUB_HALF, bottom - WIDE_GAP, x + STUB_HALF, y - shape.plate_half_y + STUB_OVERLAP)
        elif placed.column == first_column:
            drawing.add("m4", side_left[1], y - STUB_HALF, x - shape.plate_half_x + STUB_OVERLAP, y + STUB_HALF)
        else:
            drawing.add("m4", x + shape.contact_x, y - STUB_HALF, side_right[0], y + STUB_HALF)

    # switches: drains up to their buses, sources up to the rail, gates down from their bottom contacts
    lowest_bus = min(plate_low.values())
    gate_top = min(placed.y_nm - unit_half_y(placed.unit) for placed in switches)
    gate_reach = {}
    for placed in switches:
        if placed.unit.kind != "mos" or placed.unit.nf != 1:
            raise ValueError(f"switch {placed.name}: only one-finger MOS switch units are routed")
        if placed.drain not in plate_nets or placed.source != rail or placed.gate not in gate_nets:
            raise ValueError(f"switch {placed.name}: drain {placed.drain}, gate {placed.gate} and source "
                             f"{placed.source} are not a bottom-plate net, a gate net and {rail}")
        shape = unit_shape(placed.unit)
        x0, y0 = placed.x_nm, placed.y_nm
        hw = placed.unit.w_nm // 2
        if y0 + shape.half_y + BUS_GAP > lowest_bus:
            raise ValueError(f"switch {placed.name} does not fit under the bottom-plate buses")
        for index, offset in enumerate(shape.stripes):
            x = x0 + offset
            if is_drain_stripe(index, 1):
                low = plate_low[placed.drain]
                widen(placed.drain, x)
            else:
                low = rail_bottom
            drawing.via1(x, y0 + hw - VIA_PAD, y0 + hw)
            drawing.add("m2", x - VIA // 2, y0 + hw, x + VIA // 2, low + BUS)
            drawing.add("v1", x - VIA // 2, low + (BUS - VIA) // 2, x + VIA // 2, low + (BUS + VIA) // 2)
        x = x0 + shape.gates[0]
        gate_reach.setdefault(placed.gate, []).append((x, y0 - shape.gate_y + GATE_PAD_HALF))
        half = max(shape.gate_half_x, MIN_PAD_HALF)
        drawing.add("m1", x - half, y0 + shape.gate_y - GATE_PAD_HALF, x + half, y0 + shape.gate_y + GATE_PAD_HALF)

    gate_low = {net: gate_top - BUS_GAP - BUS - index * (BUS + BUS_GAP) for index, net in enumerate(gate_nets)}
    for net, contacts in gate_reach.items():
        for x, contact_top in contacts:
            drawing.via1(x, contact_top - VIA_PAD, contact_top)
            drawing.add("m2", x - VIA // 2, contact_top - VIA_PAD, x + VIA // 2, gate_low[net])
            drawing.add("v1", x - VIA // 2, gate_low[net] + (BUS - VIA) // 2, x + VIA // 2,
                        gate_low[net] + (BUS + VIA) // 2)
            widen(net, x)

    # the buses, the gate buses with room for their labels left of their first via
    for net, (start, end) in spans.items():
        low = plate_low.get(net, gate_low.get(net))
        room = LABEL_ROOM if net in gate_low else 0
        bus = (start - VIA // 2 - room, low, end + VIA // 2, low + BUS)
        drawing.add("m1", *bus)
        drawing.buses[net] = bus
        drawing.labels.append((net, grid_middle(bus[0], bus[2]), grid_middle(low, low + BUS), "m1"))
    keep_labels_off_vias(drawing)

    extent_left = min([exit_x - PAD3 // 2] + [bus[0] for bus in drawing.buses.values()])
    extent_right = max([side_right[1]] + [bus[2] for bus in drawing.buses.values()])
    extent_bottom = min(gate_low.values())
    for placed in switches:
        half_x = unit_shape(placed.unit).half_x
        extent_left, extent_right = min(extent_left, placed.x_nm - half_x), max(extent_right, placed.x_nm + half_x)
    drawing.extent = (extent_left, extent_bottom, extent_right, frame_top[1])
    drawing.rail = (rail, rail_bottom, rail_top)
    return drawing


def ring_rects(ring):
    if ring.tap not in TAP_LAYERS:
        raise ValueError(f"ring {ring.name}: tap {ring.tap!r} is not one of {', '.join(TAP_LAYERS)}")
    diffusion, contact = TAP_LAYERS[ring.tap]
    left, bottom, right, top = ring.inner_nm
    band = ring.band_nm
    outer = (left - band, bottom - band, right + band, top + band)
    rects = []

    # One n-well under the ring and everything inside it, so that the units' wells merge with the ring's.
    # It reaches past the tap by the kit's n-well overlap of n-tap (diff/tap.10).
    if ring.tap == "ntap":
        rects.append(("nwell", outer[0] - WELL_SURROUND, outer[1] - WELL_SURROUND,
                      outer[2] + WELL_SURROUND, outer[3] + WELL_SURROUND))

    sides = [
        (outer[0], outer[1], left, outer[3]),
        (right, outer[1], outer[2], outer[3]),
        (left, outer[1], right, bottom),
        (left, top, right, outer[3]),
    ]
    for x1, y1, x2, y2 in sides:
        for layer in (diffusion, "li", "m1"):
            rects.append((layer, x1, y1, x2, y2))
    middle = band // 2
    cuts = [
        (left - middle - CONTACT // 2, outer[1] + middle - CONTACT // 2,
         left - middle + CONTACT // 2, outer[3] - middle + CONTACT // 2),
        (right + middle - CONTACT // 2, outer[1] + middle - CONTACT // 2,
         right + middle + CONTACT // 2, outer[3] - middle + CONTACT // 2),
        (outer[0] + middle - CONTACT // 2, bottom - middle - CONTACT // 2,
         outer[2] - middle + CONTACT // 2, bottom - middle + CONTACT // 2),
        (outer[0] + middle - CONTACT // 2, top + middle - CONTACT // 2,
         outer[2] - middle + CONTACT // 2, top + middle + CONTACT // 2),
    ]
    for x1, y1, x2, y2 in cuts:
        rects.append((contact, x1, y1, x2, y2))
        rects.append(("mcon", x1, y1, x2, y2))
    return rects, outer
