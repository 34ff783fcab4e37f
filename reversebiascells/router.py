import math
from dataclasses import dataclass, field

from .geometry import GRID_NM
from .layout import PAD2, VIA, VIA2, VIA_PAD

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

# via2 region inset from the edges of the metal 2 and metal 3 that it joins (via2.4a, 45 nm)
VIA2_INSET = 50

# DC electromigration limits in mA per um of width, DCCURRENTDENSITY AVERAGE of met2 and met3 in
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef. The kit gives them at
# Tj = 90 C and holds no figure at 100 C, so the router applies the 90 C figure to currents at 100 C.
EM_LIMIT_MA_PER_UM = {"m2": 2.8, "m3": 6.8}

# the vias from each pin layer up to metal 3
PIN_VIAS = {"m1": ("v1", "v2"), "m2": ("v2",), "m3": ()}


@dataclass(frozen=True)
class Pin:
    net: str
    block: str
    x: int
    y: int
    layer: str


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


def wire_width(tracks):
    return tracks * PITCH - TRACK_GAP


def half_width(currents, net, block):
    """Half the width of the vertical wire from a block's pin of a net, set by the pin's own current where
    currents holds one under (net, block), and else by the net's."""
    return wire_width(tracks_for(currents.get((net, block), currents.get(net)), "m3")) // 2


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


def route(pins, blocks, channels, ports, currents, keep_clear, branches=None):
    """Give every net with pins in two or more blocks, and every port, its tracks in one channel.

    pins is a list of Pin in drawing order, blocks maps each block to its box, channels is a list of
    (bottom, top) bands, currents maps nets, branches, and (net, block) pairs for the pin of one block, to mA at
    100 C, and keep_clear names blocks that no route may cross. branches maps a branch's name to its port net and
    its blocks, whose pins of that net take tracks of their own, joined to the net's tracks only beside the net's
    label."""
    channels = [Channel(bottom, top) for bottom, top in sorted(channels)]
    if not channels:
        raise ValueError("the floorplan has no routing channel")
    branches = dict(branches or {})
    known = {pin.net for pin in pins}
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

    routing = Routing()
    wires = []
    for index, channel in enumerate(channels):
        next_track = 0
        for net in (net for net in nets if chosen[net] == index):
            # a net's branches take the tracks above its own
            spans = {}
            for name in (net, *sorted(name for name, (owner, _) in branches.items() if owner == net)):
                count = tracks_for(currents.get(name), "m2")
                if next_track + count > channel.capacity:
                    raise ValueError(f"channel {channel.bottom} to {channel.top} nm holds {channel.capacity} tracks, "
                                     f"too few for {name} and the nets below it")
                routing.tracks[name] = (index, tuple(range(next_track, next_track + count)))
                low = channel.bottom + TRACK_GAP + next_track * PITCH
                spans[name] = (low, low + wire_width(count))
                next_track += count
            if len(spans) > 1:
                wires += _branched(routing, net, spans, split, currents)
                continue

            low, high = spans[net]
            ends = sorted(reached[net].values(), key=lambda pin: (pin.x, pin.y, pin.block))
            halves = [half_width(currents, net, pin.block) for pin in ends]
            right = max(pin.x + half for pin, half in zip(ends, halves)) + LABEL_ROOM
            routing.add("m2", min(pin.x - half for pin, half in zip(ends, halves)), low, right, high)
            routing.labels[net] = (right - LABEL_ROOM // 2, _grid_middle(low, high), "m2")
            for pin, half in zip(ends, halves):
                wires.append((net, pin.block, _vertical(routing, pin, half, low, high)))

    # A branch counts as a net of its own here, so that no wire of it comes near its net's other wires.
    for name in keep_clear:
        for net, block, box in wires:
            if block != name and _overlap(box, blocks[name], 0):
                raise ValueError(f"the vertical wire of {net} from {block} crosses {name}, which no route may cross")
    for number, (net, block, box) in enumerate(wires):
        for other, other_block, near in wires[number + 1:]:
            if other != net and _overlap(box, near, WIRE_GAP):
                raise ValueError(f"the vertical wires of {net} from {block} and {other} from {other_block} touch")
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


def _branched(routing, net, spans, ends, currents):
    """A net with branches: its own pins on its tracks, labelled right of every wire of the net, and each branch
    on its tracks, tied up to the net's tracks right of the label, each tie right of the one before.

    The net's current reaches the label from the left and the branches' from the right, so the net and a branch
    share no metal. Branches share the net's tracks between the label and the tie nearer to it. Returns the
    vertical wires and ties as (route, block, box)."""
    names = list(spans)
    halves = {name: wire_width(tracks_for(currents.get(name), "m3")) // 2 for name in names}
    reach = max(pin.x + halves[name] for name in names for pin in ends.get(name, {}).values())
    ties, x = {}, reach + max(LABEL_ROOM, WIRE_GAP)
    for name in names[1:]:
        ties[name] = (x, x + 2 * halves[name])
        x += 2 * halves[name] + WIRE_GAP

    wires = []
    for name in names:
        low, high = spans[name]
        found = sorted(ends.get(name, {}).values(), key=lambda pin: (pin.x, pin.y, pin.block))
        left = min((pin.x - halves[name] for pin in found), default=reach)
        right = max(right for _, right in ties.values()) if name == net else ties[name][1]
        routing.add("m2", left, low, right, high)
        for pin in found:
            wires.append((name, pin.block, _vertical(routing, pin, halves[name], low, high)))
    routing.labels[net] = (reach + LABEL_ROOM // 2, _grid_middle(*spans[net]), "m2")

    for name, (left, right) in ties.items():
        bottom, top = min(spans[net][0], spans[name][0]), max(spans[net][1], spans[name][1])
        routing.add("m3", left, bottom, right, top)
        for low, high in (spans[net], spans[name]):
            routing.add("v2", left + VIA2_INSET, low + VIA2_INSET, right - VIA2_INSET, high - VIA2_INSET)
        wires.append((name, f"its tie to {net}", (left, bottom, right, top)))
    return wires


def _vertical(routing, pin, half, low, high):
    """A metal 3 wire from the pin to the net's tracks, with the pin's vias stacked at its foot and via2 where it
    meets the tracks. Returns the wire's box with its foot."""
    if pin.layer not in PIN_VIAS:
        raise ValueError(f"pin of {pin.net} in {pin.block} is on {pin.layer}, which the router does not reach")
    x, y = pin.x, pin.y
    foot = max(half, PAD2 // 2)
    vias = PIN_VIAS[pin.layer]
    # Metal 1 reaches past via1 above and below it, as a narrow diffusion stripe does not reach past its sides.
    if "v1" in vias:
        routing.add("m1", x - VIA // 2, y - VIA_PAD // 2, x + VIA // 2, y + VIA_PAD // 2)
        routing.add("v1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    if vias:
        routing.add("m2", x - PAD2 // 2, y - PAD2 // 2, x + PAD2 // 2, y + PAD2 // 2)
        routing.add("v2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    bottom, top = min(y - foot, low), max(y + foot, high)
    routing.add("m3", x - half, bottom, x + half, top)
    routing.add("v2", x - half + VIA2_INSET, low + VIA2_INSET, x + half - VIA2_INSET, high - VIA2_INSET)
    return (x - foot, bottom, x + foot, top)


def _grid_middle(low, high):
    return (low + high) // 2 // GRID_NM * GRID_NM


def _overlap(box, other, gap):
    return box[0] < other[2] + gap and other[0] < box[2] + gap and box[1] < other[3] + gap and other[1] < box[3] + gap
