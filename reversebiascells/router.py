import math
from dataclasses import dataclass, field

from .geometry import GRID_NM
from .layout import MET2_SPACING, PAD2, VIA, VIA2, VIA2_PITCH, VIA_PAD, VIA_PITCH

# Horizontal tracks are metal 2 and vertical wires metal 3, both 400 nm wide at a 700 nm pitch. The width holds
# a via2 with the kit's metal 2 overlap on every side, and the 300 nm gap keeps clear of metal 2's wide-metal
# spacing (met2.3a, 280 nm) once adjacent tracks are joined into a wide wire.
TRACK = 400
TRACK_GAP = 300
PITCH = TRACK + TRACK_GAP

# Each net's wire runs on past its last via, so that its label lies on metal 2 clear of the via. Magic would
# move a label drawn over a via onto the via.
LABEL_ROOM = 300

# metal 3 spacing (met3.2)
WIRE_GAP = 300

# DC electromigration limits in mA per um of width, DCCURRENTDENSITY AVERAGE of met2 and met3 in
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef. The kit gives them at
# Tj = 90 C and holds no figure at 100 C, so the router applies the 90 C figure to currents at 100 C.
EM_LIMIT_MA_PER_UM = {"m2": 2.8, "m3": 6.8}

# DC limits of one cut in mA, DCCURRENTDENSITY AVERAGE of LAYER via (via1) and LAYER via2 in the same file,
# also given at Tj = 90 C and applied at 100 C.
CUT_LIMIT_MA = {"v1": 0.29, "v2": 0.48}

# the vias from each pin layer up to metal 3
PIN_VIAS = {"m1": ("v1", "v2"), "m2": ("v2",), "m3": ()}

UNBOUNDED = (-math.inf, -math.inf, math.inf, math.inf)


@dataclass(frozen=True)
class Pin:
    """A net's pin on a block, where the router lands. room is the box that the block leaves free for the
    landing's metal: metal 1 and metal 2 along the pin's strap at its height, and metal 2 along its wire at its
    x, each between the box's edges. Without a room the landing is not bounded. bounds says what bounds the
    room, for the router's refusal. along is the direction of the strap, x for a bus or a bar, y for a stripe
    that runs up and down, whose via1 then take the room between the box's bottom and top."""
    net: str
    block: str
    x: int
    y: int
    layer: str
    room: tuple = None
    bounds: str = ""
    along: str = "x"


@dataclass(frozen=True)
class Channel:
    bottom: int
    top: int

    @property
    def middle(self):
        return (self.bottom + self.top) / 2

    @property
    def capacity(self):
        return (self.top - self.bottom - TRACK_GAP) // PITCH


@dataclass
class Routing:
    """Each routed net's channel (by index) and tracks (counted from the channel's bottom), the place of its
    label as (x, y, layer), and the rectangles that draw the routes as (layer, x1, y1, x2, y2)."""
    tracks: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    rects: list = field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def tracks_for(current_ma, layer):
    """Whole tracks of one layer that carry current_ma within the kit's limit; a net without a current takes
    one."""
    if current_ma is None:
        return 1
    per_track = EM_LIMIT_MA_PER_UM[layer] * TRACK / 1000
    return max(1, math.ceil(round(current_ma / per_track, 9)))


def cuts_for(current_ma, via):
    """Cuts of via1 or via2 that carry current_ma within the kit's limit a cut; a net without a current takes
    one."""
    if current_ma is None:
        return 1
    return max(1, math.ceil(round(current_ma / CUT_LIMIT_MA[via], 9)))


def wire_width(tracks):
    return tracks * PITCH - TRACK_GAP


def pin_current(currents, name, pin):
    """The current of a pin on the route name, a net or a branch: the pin's own where currents holds one under
    (net, block), and else the route's."""
    return currents.get((pin.net, pin.block), currents.get(name))


def reach(route_ma, pin_ma):
    """Half the width of metal 3 that the vertical wire from a pin keeps clear of other wires, for a pin of
    current pin_ma on a route of current route_ma. It holds the wire and the junction with the route's tracks,
    which widens to one side where the tracks are too narrow for its via2 cuts and is counted on both here."""
    half = wire_half(pin_ma)
    rows = wire_width(tracks_for(route_ma, "m2")) // VIA2_PITCH
    return max(half, -(-cuts_for(pin_ma, "v2") // rows) * VIA2_PITCH - half)


def half_width(currents, net, block):
    """Half the width of the vertical wire from a block's pin of a net, set by the pin's own current where
    currents holds one under (net, block), and else by the net's."""
    return wire_half(currents.get((net, block), currents.get(net)))


def wire_half(current_ma):
    """Half the width of a vertical wire that carries current_ma."""
    return wire_width(tracks_for(current_ma, "m3")) // 2


def plan(pins, channels, ports):
    """The pin of each net in each block that the router reaches, the first drawn, and the channel (by index in
    channels, a sorted list of Channel) of each net that is routed: every net with pins in two or more blocks,
    and every port. A net takes the channel nearest its pins, the lower one on a tie."""
    reached = {}
    for pin in pins:
        reached.setdefault(pin.net, {}).setdefault(pin.block, pin)
    missing = sorted(set(ports) - set(reached))
    if missing:
        raise ValueError(f"ports {', '.join(missing)} have no pin to route")
    chosen = {}
    for net in sorted(net for net, found in reached.items() if len(found) > 1 or net in ports):
        ends = reached[net].values()
        chosen[net] = min(range(len(channels)),
                          key=lambda index: (sum(abs(pin.y - channels[index].middle) for pin in ends), index))
    return reached, chosen


def route(pins, blocks, channels, ports, currents, keep_clear, branches=None, least_tracks=None):
    """Give every net with pins in two or more blocks, and every port, its tracks in one channel.

    pins is a list of Pin in drawing order, blocks maps each block to its box, channels is a list of
    (bottom, top) bands, currents maps nets, branches, and (net, block) pairs for the pin of one block, to mA at
    100 C, and keep_clear names blocks that no route may cross. branches maps a branch's name to its port net and
    its blocks, whose pins of that net take tracks of their own, joined to the net's tracks only beside the net's
    label. least_tracks maps nets and branches to a least count of tracks, for a route whose drop and not its
    current sets its width.

    The current of a net, or of a branch, sets the width of its tracks and the count of via2 cuts in each
    branch's tie. The current of a pin, its own where currents holds one and else its route's, sets the width of
    its vertical wire and the count of via1 and via2 cuts at the pin and where its wire meets the tracks."""
    channels = [Channel(bottom, top) for bottom, top in sorted(channels)]
    if not channels:
        raise ValueError("the floorplan has no routing channel")
    branches = dict(branches or {})
    least_tracks = dict(least_tracks or {})
    known = {pin.net for pin in pins}
    unknown = sorted(set(least_tracks) - known - set(branches))
    if unknown:
        raise ValueError(f"track counts given for {', '.join(unknown)}, which are neither nets nor branches of the cell")
    unknown = sorted({key for key in currents if isinstance(key, str)} - known - set(branches))
    if unknown:
        raise ValueError(f"currents given for {', '.join(unknown)}, which are not nets of the cell")
    pinned = {(pin.net, pin.block) for pin in pins}
    unknown = sorted(f"{net} of {block}" for key in currents if not isinstance(key, str)
                     for net, block in [key] if (net, block) not in pinned)
    if unknown:
        raise ValueError(f"currents given for {', '.join(unknown)}, which the block has no pin of")
    for name in keep_clear:
        if name not in blocks:
            raise ValueError(f"{name} is marked as a block that no route may cross, but it is not a block")

    reached, chosen = plan(pins, channels, ports)
    nets = sorted(chosen)
    split = _split(reached, branches, ports, known)

    # a net's branches take the tracks above its own
    routing = Routing()
    spans, groups = {}, {}
    for index, channel in enumerate(channels):
        next_track = 0
        for net in (net for net in nets if chosen[net] == index):
            groups[net] = [net, *sorted(name for name, (owner, _) in branches.items() if owner == net)]
            for name in groups[net]:
                count = max(tracks_for(currents.get(name), "m2"), least_tracks.get(name, 1))
                if next_track + count > channel.capacity:
                    raise ValueError(f"channel {channel.bottom} to {channel.top} nm holds {channel.capacity} tracks, "
                                     f"too few for {name} and the nets below it")
                routing.tracks[name] = (index, tuple(range(next_track, next_track + count)))
                low = channel.bottom + TRACK_GAP + next_track * PITCH
                spans[name] = (low, low + wire_width(count))
                next_track += count

    # the vertical wires with their landings on the pins
    halves = {name: wire_half(currents.get(name)) for name in spans}
    ends = {name: sorted(split.get(name, {}).values(), key=lambda pin: (pin.x, pin.y, pin.block)) for name in spans}
    wires, pads = [], []
    for name in spans:
        for pin in ends[name]:
            flow = pin_current(currents, name, pin)
            box, drawn = _landing(routing, name, pin, wire_half(flow), *spans[name], flow)
            wires.append((name, pin.block, box))
            pads += [(name, pin.block, pad) for pad in drawn]

    # the via2 arrays where the wires meet their tracks, widened on metal 3 to one side where the tracks are too
    # narrow for them. Wires of one route that meet at one x share the cuts of the largest current among them.
    junctions = {}
    for name in spans:
        for x in sorted({pin.x for pin in ends[name]}):
            pin = max((pin for pin in ends[name] if pin.x == x), key=lambda pin: pin_current(currents, name, pin) or 0)
            flow = pin_current(currents, name, pin)
            junctions[name, x] = _junction(name, pin, wire_half(flow), spans[name], flow, wires)
            box = junctions[name, x][0]
            if box[2] - box[0] > 2 * wire_half(flow):
                wires.append((name, pin.block, box))

    for net, names in groups.items():
        wires += _tracks(routing, net, names, spans, halves, ends, junctions, currents)

    # A branch counts as a net of its own here, so that no wire of it comes near its net's other wires.
    for name in keep_clear:
        for net, block, box in wires:
            if block != name and _overlap(box, blocks[name], 0):
                raise ValueError(f"the vertical wire of {net} from {block} crosses {name}, which no route may cross")
    for number, (net, block, box) in enumerate(wires):
        for other, other_block, near in wires[number + 1:]:
            if other != net and _overlap(box, near, WIRE_GAP):
                raise ValueError(f"the vertical wires of {net} from {block} and {other} from {other_block} touch")
    for number, (net, block, box) in enumerate(pads):
        for other, other_block, near in pads[number + 1:]:
            if other != net and _overlap(box, near, MET2_SPACING):
                raise ValueError(f"the landings of {net} on {block} and {other} on {other_block} lie closer than "
                                 f"the metal 2 spacing of {MET2_SPACING} nm")
    return routing


def _split(reached, branches, ports, nets):
    """The pins of each net and each branch by block, with a branch's blocks taken out of its net."""
    ends = {net: dict(found) for net, found in reached.items()}
    for name, (net, members) in sorted(branches.items()):
        if name in nets:
            raise ValueError(f"branch {name} has the name of a net")
        if net not in ports:
            raise ValueError(f"branch {name} is of {net}, which is not a port")
        lacking = [block for block in members if block not in reached.get(net, {})]
        if lacking:
            raise ValueError(f"{', '.join(lacking)} in branch {name} have no pin of {net}")
        taken = [block for block in members if block not in ends[net]]
        if taken:
            raise ValueError(f"{', '.join(taken)} in branch {name} are in another branch of {net}")
        ends[name] = {block: ends[net].pop(block) for block in members}
    return ends


def _tracks(routing, net, names, spans, halves, ends, junctions, currents):
    """The tracks of a net and of its branches, its label right of every wire of the net, and each branch tied up
    to the net's tracks right of the label, each tie right of the one before.

    The net's current reaches the label from the left and the branches' from the right, so the net and a branch
    share no metal. Branches share the net's tracks between the label and the tie nearer to it. Returns the ties
    as (route, block, box)."""
    boxes = {name: [junctions[name, pin.x][0] for pin in ends[name]] for name in names}
    reach = max(box[2] for name in names for box in boxes[name])
    ties, x = {}, reach + max(LABEL_ROOM, WIRE_GAP)
    for name in names[1:]:
        count = cuts_for(currents.get(name), "v2")
        rows = min(high - low for low, high in (spans[net], spans[name])) // VIA2_PITCH
        width = max(2 * halves[name], -(-count // rows) * VIA2_PITCH)
        ties[name] = (x, x + width)
        x += width + WIRE_GAP

    for name in names:
        low, high = spans[name]
        left = min((box[0] for box in boxes[name]), default=reach)
        right = ties[name][1] if name in ties else max((end for _, end in ties.values()), default=reach + LABEL_ROOM)
        routing.add("m2", left, low, right, high)
        for x in sorted({pin.x for pin in ends[name]}):
            (start, _, end, _), cuts, half = junctions[name, x]
            if end - start > 2 * half:
                routing.add("m3", start, low, end, high)
            for cut in cuts:
                _cut(routing, "v2", *cut)

        # Metal 3 of one route closer than its spacing on a track is filled across, as Magic's spacing rule
        # does not ask whether the two sides are one net.
        spread = sorted({junctions[name, pin.x][0] for pin in ends[name]})
        for before, after in zip(spread, spread[1:]):
            if before[2] < after[0] < before[2] + WIRE_GAP:
                routing.add("m3", before[2], low, after[0], high)
    routing.labels[net] = (reach + LABEL_ROOM // 2, _grid_middle(*spans[net]), "m2")

    wires = []
    for name, (left, right) in ties.items():
        bottom, top = min(spans[net][0], spans[name][0]), max(spans[net][1], spans[name][1])
        routing.add("m3", left, bottom, right, top)
        count = cuts_for(currents.get(name), "v2")
        for low, high in (spans[net], spans[name]):
            for cut in _array((left, low, right, high), count):
                _cut(routing, "v2", *cut)
        wires.append((name, f"its tie to {net}", (left, bottom, right, top)))
    return wires


def _landing(routing, name, pin, half, low, high, current):
    """A metal 3 wire from the pin to its tracks, with the pin's vias stacked at its foot: an array of via1 cuts
    along the pin's strap, and a column of via2 cuts up the wire from the pin towards the tracks. A row of via1
    along a strap in x lies as near to the middle of the pin as the room allows, and a column along a strap in
    y runs, as the via2 column does, from the pin towards the tracks as far as the room allows. Returns the
    wire's box with its foot, and the landing's metal 2."""
    if pin.layer not in PIN_VIAS:
        raise ValueError(f"pin of {pin.net} in {pin.block} is on {pin.layer}, which the router does not reach")
    x, y = pin.x, pin.y
    left, bottom, right, top = pin.room or UNBOUNDED
    foot = max(half, PAD2 // 2)
    vias = PIN_VIAS[pin.layer]
    wire = [min(y - foot, low), max(y + foot, high)]
    pads = []
    flow = "" if current is None else f" for {current:g} mA"
    bounded = f" ({pin.bounds})" if pin.bounds else ""
    if vias and not (left <= x - PAD2 // 2 and x + PAD2 // 2 <= right and bottom <= y - PAD2 // 2
                     and y + PAD2 // 2 <= top):
        raise ValueError(f"the pin of {name} on {pin.block} at {x}, {y} nm has no room for a landing pad")

    def start(length):
        """The lower end of a column of length nm from the pin towards the tracks, inside the room."""
        wanted = y - PAD2 // 2 if low > y else y + PAD2 // 2 - length
        return min(max(wanted, bottom), top - length)

    # Metal 1 reaches past a single via1 above and below it, as a narrow diffusion stripe does not reach past its
    # sides. A row of via1 reaches past its end cuts instead and stays as near to a narrow bus as the kit's
    # enclosure allows, because the generators' metal 1 under the bus is not in the block's drawing.
    if "v1" in vias:
        count = cuts_for(current, "v1")
        length = (count - 1) * VIA_PITCH + PAD2
        free = right - left if pin.along == "x" else top - bottom
        if free < length:
            raise ValueError(f"{count} via1 cuts{flow} on {name} at its pin on {pin.block} need {length} nm of "
                             f"metal 2 along the pin's strap, but the block leaves {free} nm{bounded}")
        if pin.along == "x":
            middle = min(max(x, left + length // 2), right - length // 2)
            first = middle - (count - 1) * VIA_PITCH // 2
            last = first + (count - 1) * VIA_PITCH
            if count == 1:
                routing.add("m1", first - VIA // 2, y - VIA_PAD // 2, last + VIA // 2, y + VIA_PAD // 2)
            else:
                routing.add("m1", first - VIA_PAD // 2, y - VIA // 2, last + VIA_PAD // 2, y + VIA // 2)
            cuts = [(first + index * VIA_PITCH, y) for index in range(count)]
            pads.append((middle - length // 2, y - PAD2 // 2, middle + length // 2, y + PAD2 // 2))
        else:
            first = start(length) + PAD2 // 2
            routing.add("m1", x - VIA // 2, first - VIA_PAD // 2, x + VIA // 2,
                        first + (count - 1) * VIA_PITCH + VIA_PAD // 2)
            cuts = [(x, first + index * VIA_PITCH) for index in range(count)]
            pads.append((x - PAD2 // 2, first - PAD2 // 2, x + PAD2 // 2, first - PAD2 // 2 + length))
        for cut in cuts:
            _cut(routing, "v1", *cut)
        routing.add("m2", *pads[-1])
    if vias:
        count = cuts_for(current, "v2")
        length = (count - 1) * VIA2_PITCH + PAD2
        if top - bottom < length:
            raise ValueError(f"{count} via2 cuts{flow} on {name} at its pin on {pin.block} need {length} nm of "
                             f"metal 2 along the wire, but the block leaves {top - bottom} nm")
        lowest = start(length)
        column = (x - PAD2 // 2, lowest, x + PAD2 // 2, lowest + length)
        if not any(_inside(column, pad) for pad in pads):
            pads.append(column)
            routing.add("m2", *column)
        for index in range(count):
            _cut(routing, "v2", x, lowest + PAD2 // 2 + index * VIA2_PITCH)
        wire = [min(wire[0], lowest), max(wire[1], lowest + length)]

    routing.add("m3", x - half, wire[0], x + half, wire[1])
    return (x - foot, wire[0], x + foot, wire[1]), pads


def _junction(name, pin, half, span, current, wires):
    """The box of metal 3 where a wire meets its tracks, its via2 cuts and the wire's half width. A box wider
    than the wire reaches out to the right of it, or else to the left, on the first side clear of every other
    route's wire."""
    low, high = span
    count = cuts_for(current, "v2")
    rows = (high - low) // VIA2_PITCH
    width = max(2 * half, -(-count // rows) * VIA2_PITCH)
    sides = [(pin.x - half, low, pin.x - half + width, high), (pin.x + half - width, low, pin.x + half, high)]
    if width == 2 * half:
        return sides[0], _array(sides[0], count), half
    for box in sides:
        if not any(other != name and _overlap(box, near, WIRE_GAP) for other, _, near in wires):
            return box, _array(box, count), half
    flow = "" if current is None else f" for {current:g} mA"
    raise ValueError(f"{count} via2 cuts{flow} where {name} from {pin.block} meets its tracks need {width} nm of "
                     f"metal 3 across {high - low} nm of track, but other wires lie within {WIRE_GAP} nm on both "
                     "sides")


def _array(box, count):
    """Centres of count via2 cuts on the kit's pitch in the middle of the box, filling its rows first."""
    left, low, right, high = box
    rows, columns = (high - low) // VIA2_PITCH, (right - left) // VIA2_PITCH
    if rows * columns < count:
        raise ValueError(f"{count} via2 cuts do not fit in {right - left} x {high - low} nm")
    columns = -(-count // rows)
    rows = -(-count // columns)
    x = (left + right) // 2 - (columns - 1) * VIA2_PITCH // 2
    y = (low + high) // 2 - (rows - 1) * VIA2_PITCH // 2
    return [(x + column * VIA2_PITCH, y + row * VIA2_PITCH)
            for row, column in (divmod(index, columns) for index in range(count))]


def _cut(routing, via, x, y):
    half = (VIA if via == "v1" else VIA2) // 2
    routing.add(via, x - half, y - half, x + half, y + half)


def _inside(box, other):
    return other[0] <= box[0] and other[1] <= box[1] and box[2] <= other[2] and box[3] <= other[3]


def _grid_middle(low, high):
    return (low + high) // 2 // GRID_NM * GRID_NM


def _overlap(box, other, gap):
    return box[0] < other[2] + gap and other[0] < box[2] + gap and box[1] < other[3] + gap and other[1] < box[3] + gap
