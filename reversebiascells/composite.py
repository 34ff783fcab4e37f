import re
from dataclasses import replace
from pathlib import Path

from . import layout, magic, resistor, router, single, tub
from .geometry import GRID_NM, Geometry, Placed, Port, Unit, generated_by, write_text
from .primitives import RAILS, Primitive
from .xschem import PIN_SYMBOLS

# Blocks keep the kit's n-well spacing (nwell.2a) apart, the widest spacing that a block without a deep
# n-well needs at its edge, so that every block can be placed beside every other.
BLOCK_GAP = 1270

# Magic's GDS output grows the n+ and p+ implants 0.125 um past diffusion and tap, out of the boxes that the
# writers compute, so every block's box takes this margin.
IMPLANT_MARGIN = 125

# the net of a deep n-well tub's n-well ring
TUB_SUPPLY = RAILS["p"]

# Magic's port class of each port direction
PORT_CLASSES = {"input": "input", "output": "output", "inout": "inout", "supply": "inout"}


class Composite(Primitive):
    """A cell of parts and single devices, written as one subcircuit and one schematic, and laid out as blocks
    on a floorplan: each part and each single device a subcell."""

    def __init__(self, ports, directions=None):
        self.port_order = tuple(ports)
        directions = dict(directions or {})
        if not self.port_order:
            raise ValueError("a composite needs at least one port")
        repeated = sorted({name for name in self.port_order if self.port_order.count(name) > 1})
        if repeated:
            raise ValueError(f"ports repeat: {', '.join(repeated)}")
        unknown = sorted(set(directions) - set(self.port_order))
        if unknown:
            raise ValueError(f"directions given for names that are not ports: {', '.join(unknown)}")
        for name, direction in directions.items():
            if direction not in PIN_SYMBOLS:
                raise ValueError(f"port {name} has direction {direction!r}, not one of {', '.join(PIN_SYMBOLS)}")
        self.geometry = Geometry(ports=[Port(name, directions.get(name, "inout"), "")
                                        for name in self.port_order])
        self.parts = {}
        self.part_nets = {}
        self.places = {}
        self.cell_outline = None
        self.channels = []
        self.currents = {}
        self.keep_clear = []
        self.branches = {}
        self.least_tracks = {}
        self._next_row = 0
        self._single_row = None
        self._single_column = 0

    def add(self, part, prefix, nets):
        """Copy a part's units with 'X' + prefix in front of their names and their nets mapped.

        nets maps each port of the part, and any inner net, to a net of the composite.
        An inner net that is not mapped becomes prefix + its name."""
        if not re.fullmatch(r"\w+", prefix):
            raise ValueError(f"prefix {prefix!r} must be letters, digits or underscores")
        if prefix in self.parts:
            raise ValueError(f"a part with prefix {prefix!r} is already added")
        ports = set(part.port_order)
        inner = {net for placed in part.geometry.units for net in placed.nets} - ports
        unknown = sorted(set(nets) - ports - inner)
        if unknown:
            raise ValueError(f"part {prefix!r} has no net {', '.join(unknown)}")
        unmapped = sorted(ports - set(nets))
        if unmapped:
            raise ValueError(f"ports {', '.join(unmapped)} of part {prefix!r} are not mapped")

        def net(name):
            return nets.get(name, prefix + name)

        rows = sorted({placed.row for placed in part.geometry.units})
        first_column = min(placed.column for placed in part.geometry.units)
        units = []
        for placed in part.geometry.units:
            if not placed.name.startswith("X"):
                raise ValueError(f"unit {placed.name} of part {prefix!r} does not begin with X")
            units.append(replace(
                placed,
                name="X" + prefix + placed.name[1:],
                row=self._next_row + rows.index(placed.row),
                column=placed.column - first_column,
                drain=net(placed.drain) if placed.drain else "",
                gate=net(placed.gate) if placed.gate else "",
                source=net(placed.source) if placed.source else "",
                body=net(placed.body) if placed.body else "",
                terminals=tuple(net(name) for name in placed.terminals),
            ))
        self._append(units)
        self.parts[prefix] = part
        self.part_nets[prefix] = {name: net(name) for name in ports | inner}
        self._next_row += len(rows)
        self._single_row = None
        return units

    def device(self, name, unit, d, g, s, b):
        self._check_unit(name, unit, "mos", "device")
        return self._single(name, unit, drain=d, gate=g, source=s, body=b)

    def capacitor(self, name, unit, top, bottom):
        """A MIM unit with its top plate (c0, capm) on top and its bottom plate (c1, met3) on bottom."""
        self._check_unit(name, unit, "capacitor", "capacitor")
        return self._single(name, unit, terminals=(top, bottom))

    def resistor(self, name, unit, r0, r1, body):
        self._check_unit(name, unit, "resistor", "resistor")
        return self._single(name, unit, terminals=(r0, r1, body))

    def matched_groups(self):
        """The matched groups of the parts, each named by its part's prefix and its name in the part, as each
        part's groups match among themselves alone. Single devices match nothing."""
        return sorted(prefix + group for prefix, part in self.parts.items() for group in part.matched_groups())

    @property
    def drawn(self):
        return self.cell_outline is not None

    def outline(self, width_nm, height_nm):
        """The cell's outline, from (0, 0) to (width_nm, height_nm), which every block must lie inside."""
        self.cell_outline = (width_nm, height_nm)

    def place(self, name, x_nm, y_nm):
        """Put the lower-left corner of a part (by its prefix) or a single device (by its name) at (x_nm, y_nm).

        The corner is that of the block's box: a part's outline with its rings, or a device's cell with its straps
        and tap, each grown by the implant margin. A device in a deep n-well tub has its tub's outline as its box,
        and every other block keeps the tub's well clearances from it."""
        self.places[name] = (x_nm, y_nm)

    def channel(self, y_nm, height_nm):
        """A band across the whole outline from y_nm up, kept for routing tracks, which no block may overlap."""
        self.channels.append((y_nm, height_nm))

    def current(self, net, ma, block=None):
        """The DC current of a net at 100 C in mA, which sets the width of its routes. With block, the current
        of that block's pin of the net, which sets the width of the vertical wire from that pin alone, and may
        be zero for a pin that carries no DC current, such as a body's."""
        least = 0 if block is not None else None
        if (isinstance(ma, bool) or not isinstance(ma, (int, float)) or ma == float("inf")
                or not (ma > 0 or ma == least)):
            kind = "a positive number or zero" if block is not None else "a positive number"
            raise ValueError(f"the current of {net} must be {kind} of mA, not {ma!r}")
        self.currents[net if block is None else (net, block)] = ma

    def branch(self, net, name, blocks):
        """Route the pins of the port net on the given blocks (parts' prefixes or single devices' names) as a
        branch of their own, on tracks apart from the net's other pins, joined to them only beside the net's
        label, which is its port pin. The branch carries no label of its own, so the net stays one net, and
        current(name, ma) sets the width of its tracks."""
        if not re.fullmatch(r"\w+", name):
            raise ValueError(f"branch name {name!r} must be letters, digits or underscores")
        if name in self.branches:
            raise ValueError(f"a branch named {name} is already given")
        if name in self.port_order:
            raise ValueError(f"branch {name} has the name of a port")
        if net not in self.port_order:
            raise ValueError(f"branch {name} is of {net}, which is not a port; a branch meets its net at the port pin")
        blocks = list(blocks)
        if not blocks:
            raise ValueError(f"branch {name} names no block")
        repeated = sorted({block for block in blocks if blocks.count(block) > 1})
        if repeated:
            raise ValueError(f"branch {name} names {', '.join(repeated)} more than once")
        self.branches[name] = (net, tuple(blocks))

    def tracks(self, name, count):
        """The least count of tracks of a net or a branch, for a route whose drop and not its current sets its
        width."""
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"the track count of {name} must be a whole number of at least 1, not {count!r}")
        self.least_tracks[name] = count

    def route_current(self, block, net):
        """The current of the route that the pin of net on a block joins: its branch's if the block is in a branch
        of the net, or else the net's."""
        current = self.currents.get(net)
        for name, (owner, members) in self.branches.items():
            if owner == net and block in members:
                current = self.currents.get(name)
        return current

    def pin_current(self, block, net):
        """The current of the pin of net on a block, as the router takes it: the pin's own if one is given, or
        else its route's."""
        return self.currents.get((net, block), self.route_current(block, net))

    def wire_reach(self, block, net):
        """Half the width of metal 3 that the router's wire from the pin of net on a block keeps clear of other
        wires, with its junction to its tracks, as router.reach() gives it."""
        return router.reach(self.route_current(block, net), self.pin_current(block, net))

    def pin_cuts(self, block, net):
        """The via1 and via2 cuts with which the router lands on the pin of net on a block, set by the pin's
        current."""
        current = self.pin_current(block, net)
        return router.cuts_for(current, "v1"), router.cuts_for(current, "v2")

    def no_route(self, name):
        """Mark a block (a part's prefix or a single device's name) as one that no route may cross."""
        if name not in self.keep_clear:
            self.keep_clear.append(name)

    def check(self):
        if not self.geometry.units:
            raise ValueError("the composite holds no devices")
        names = [placed.name for placed in self.geometry.units]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"device names repeat: {', '.join(repeated)}")
        connected = {net for placed in self.geometry.units for net in placed.nets}
        connected |= {TUB_SUPPLY for placed in self.singles() if _in_tub(placed)}
        open_ports = [name for name in self.port_order if name not in connected]
        if open_ports:
            raise ValueError(f"ports connected to no device: {', '.join(open_ports)}")

    def write_xschem(self, path, command=None):
        self.check()
        return super().write_xschem(path, command)

    def write_spice(self, path, command=None):
        self.check()
        return super().write_spice(path, command)

    def write_magic(self, path, command=None):
        path = Path(path)
        return write_text(path, self.tcl(path.stem, command or "Composite.write_magic"))

    def outline_nm(self):
        if self.cell_outline is None:
            raise ValueError("the composite has no outline, so it is not drawn")
        return (0, 0) + tuple(self.cell_outline)

    def singles(self):
        return [placed for placed in self.geometry.units if placed.group == "single"]

    def blocks(self):
        """Each part and single device as (name, box in the cell), once the floorplan is checked."""
        self.check()
        if self.cell_outline is None:
            raise ValueError("the composite has no outline; give it one with outline(width_nm, height_nm)")
        width, height = self.cell_outline
        _check_grid("the outline", width, height)
        if width <= 0 or height <= 0:
            raise ValueError(f"the outline of {width} x {height} nm is empty")

        shapes = {prefix: block_box(part) for prefix, part in self.parts.items()}
        for placed in self.singles():
            shapes[placed.name] = single_box(placed)
        unknown = sorted(set(self.places) - set(shapes))
        if unknown:
            raise ValueError(f"places given for {', '.join(unknown)}, which are neither parts nor single devices")
        unplaced = [name for name in shapes if name not in self.places]
        if unplaced:
            raise ValueError(f"{', '.join(unplaced)} have no place on the floorplan")

        blocks = []
        for name, (left, bottom, right, top) in shapes.items():
            x, y = self.places[name]
            _check_grid(f"the place of {name}", x, y)
            box = (x, y, x + right - left, y + top - bottom)
            if box[0] < 0 or box[1] < 0 or box[2] > width or box[3] > height:
                raise ValueError(f"{name} at {box} nm lies outside the outline of {width} x {height} nm")
            blocks.append((name, box))

        tubs = {placed.name for placed in self.singles() if _in_tub(placed)}
        nets = {net for placed in self.geometry.units if placed.name not in tubs for net in placed.nets}
        if tubs and TUB_SUPPLY not in set(self.port_order) | nets:
            raise ValueError(f"the n-well rings of {', '.join(sorted(tubs))} are on {TUB_SUPPLY}, which is neither "
                             "a port nor a net of another device")
        for index, (name, box) in enumerate(blocks):
            for other, near in blocks[index + 1:]:
                gap = max(near[0] - box[2], box[0] - near[2], near[1] - box[3], box[1] - near[3])
                needed = _clearance(name in tubs, other in tubs)
                if gap < needed:
                    found = "overlap" if gap < 0 else f"lie {gap} nm apart"
                    rule = f"blocks keep {BLOCK_GAP} nm apart"
                    if name in tubs and other in tubs:
                        rule = f"deep n-well tubs keep {needed} nm apart"
                    elif name in tubs or other in tubs:
                        rule = f"a deep n-well tub keeps {needed} nm from other blocks"
                    raise ValueError(f"{name} at {box} nm and {other} at {near} nm {found}; {rule}")

        bands = []
        for y, band_height in self.channels:
            _check_grid("the channel", y, band_height)
            if band_height <= 0:
                raise ValueError(f"the channel at {y} nm has a height of {band_height} nm")
            if y < 0 or y + band_height > height:
                raise ValueError(f"the channel from {y} to {y + band_height} nm lies outside the outline of "
                                 f"{width} x {height} nm")
            for bottom, top in bands:
                if y < top and bottom < y + band_height:
                    raise ValueError(f"the channels from {bottom} to {top} nm and from {y} to {y + band_height} nm "
                                     "overlap")
            bands.append((y, y + band_height))
            for name, box in blocks:
                if box[1] < y + band_height and y < box[3]:
                    raise ValueError(f"{name} at {box} nm overlaps the channel from {y} to {y + band_height} nm")
        unknown = [name for name in self.keep_clear if name not in shapes]
        if unknown:
            raise ValueError(f"{', '.join(unknown)} are marked as blocks that no route may cross, but are not "
                             "blocks")
        if self.branches and not self.channels:
            raise ValueError(f"branches {', '.join(self.branches)} are given, but the floorplan has no channel to "
                             "route them in")
        self._check_branches(shapes)
        return blocks

    def _check_branches(self, shapes):
        """Each branch's blocks are blocks with a pin of its net, none in two branches of one net, and no branch
        has the name of a net."""
        block_nets = {prefix: set(nets.values()) for prefix, nets in self.part_nets.items()}
        for placed in self.singles():
            block_nets[placed.name] = set(placed.nets) | ({TUB_SUPPLY} if _in_tub(placed) else set())
        nets = {net for placed in self.geometry.units for net in placed.nets}
        taken = {}
        for name, (net, members) in self.branches.items():
            if name in nets:
                raise ValueError(f"branch {name} has the name of a net")
            unknown = [block for block in members if block not in shapes]
            if unknown:
                raise ValueError(f"branch {name} names {', '.join(unknown)}, which are neither parts nor single "
                                 "devices")
            lacking = [block for block in members if net not in block_nets[block]]
            if lacking:
                raise ValueError(f"branch {name} names {', '.join(lacking)}, which have no pin of {net}")
            for block in members:
                if taken.setdefault((net, block), name) != name:
                    raise ValueError(f"{block} is in both branches {taken[net, block]} and {name} of {net}")

    def tcl(self, cell, command):
        """Magic's Tcl for the cell: each part as a subcell drawn by its own writer, each single device as a
        cell of its own (a strapped cell on its rail, a deep n-well tub or a resistor unit), and every net labelled
        at one of its pins."""
        blocks = dict(self.blocks())
        subcells = {prefix: subcell_name(cell, prefix) for prefix in self.parts}
        repeated = sorted({name for name in subcells.values() if list(subcells.values()).count(name) > 1})
        if repeated:
            raise ValueError(f"parts would share the subcell names {', '.join(repeated)}")

        lines = [generated_by(command, "#"), ""]
        lines += ["drc off", "snap internal", "tech unlock *", ""]
        wires = self._wires(blocks)
        found = []
        for prefix, part in self.parts.items():
            lines.append(f"# part {prefix}")
            lines += magic.cell_lines(part, subcells[prefix])
            nets = self.part_nets[prefix]
            left, bottom, _, _ = block_box(part)
            x, y = blocks[prefix][:2]
            cuts = {net: self.pin_cuts(prefix, nets[net]) for net in nets}
            for net, px, py, layer, room, bounds in magic.landing_rooms(part.route(), block_box(part), cuts,
                                                                        wires[prefix]):
                room = (room[0] - left + x, room[1] - bottom + y, room[2] - left + x, room[3] - bottom + y)
                found.append(router.Pin(nets[net], prefix, px - left + x, py - bottom + y, layer, room, bounds))

        lines += [f"load {cell} -silent", "select top cell", "erase *", ""]
        lines.append("# parts")
        for prefix, part in self.parts.items():
            left, bottom, _, _ = block_box(part)
            x, y = blocks[prefix][:2]
            lines.append(f"getcell {subcells[prefix]} child {magic.grid(left)} {magic.grid(bottom)} "
                         f"parent {magic.grid(x)} {magic.grid(y)}")
        lines.append("")

        # each single device is a subcell of its own, drawn before the top cell is taken up again
        lines.append("# single devices")
        for placed in self.singles():
            subcell = f"{cell}_{placed.name}"
            if subcell in subcells.values():
                raise ValueError(f"single device {placed.name} would share the subcell name {subcell} with a part")
            left, bottom, _, _ = single_box(placed)
            x, y = blocks[placed.name][0] - left, blocks[placed.name][1] - bottom
            lines += single_tcl(placed, subcell)
            lines += [f"load {cell} -silent", f"getcell {subcell} child 0 0 parent {magic.grid(x)} {magic.grid(y)}",
                      ""]
            nets = {net for net, *_ in single_pins(placed, 0, 0)}
            cuts = {net: self.pin_cuts(placed.name, net) for net in nets}
            halves = {net: router.wire_half(self.pin_current(placed.name, net)) for net in nets}
            for net, px, py, layer, room, bounds, along in single_landings(placed, cuts, halves):
                room = (room[0] + x, room[1] + y, room[2] + x, room[3] + y)
                found.append(router.Pin(net, placed.name, px + x, py + y, layer, room, bounds, along))

        # Without a channel the cell is drawn unrouted, and nets that span blocks stay open.
        if self.channels:
            routing = router.route(found, blocks, [(y, y + h) for y, h in self.channels], self.port_order,
                                   self.currents, self.keep_clear, self.branches, self.least_tracks)
            width, height = self.cell_outline
            outside = [rect for rect in routing.rects
                       if rect[1] < 0 or rect[2] < 0 or rect[3] > width or rect[4] > height]
            if outside:
                raise ValueError(f"routes reach past the outline of {width} x {height} nm: {outside[0]}")
            lines.append("# routes")
            for layer, x1, y1, x2, y2 in routing.rects:
                magic.paint(lines, layer, x1, y1, x2, y2)
            lines.append("")

        # each net is labelled once, on its route or else at its first pin
        pins = dict(routing.labels) if self.channels else {}
        for pin in found:
            pins.setdefault(pin.net, (pin.x, pin.y, pin.layer))
        nets = {net for placed in self.geometry.units for net in placed.nets}
        nets = sorted(nets | {TUB_SUPPLY for placed in self.singles() if _in_tub(placed)})
        unlabelled = [net for net in nets if net not in pins]
        if unlabelled:
            raise ValueError(f"nets {', '.join(unlabelled)} of {cell} have no drawn metal to be labelled on")

        lines.append("# ports")
        directions = {port.name: port.direction for port in self.geometry.ports}
        for index, net in enumerate(self.port_order, 1):
            lines += _label(net, *pins[net])
            lines.append(f"port make {index}")
            lines.append(f"port {net} class {PORT_CLASSES[directions[net]]}")
            lines.append(f"port {net} use {magic.RAIL_USE.get(net, 'signal')}")
        lines.append("")

        # inner nets take their schematic names, which extraction and the benches read
        lines.append("# inner nets")
        for net in nets:
            if net not in self.port_order:
                lines += _label(net, *pins[net])
        lines.append("")
        lines += magic.footer(cell)
        return "\n".join(lines)

    def _wires(self, blocks):
        """For each part, the vertical wire of each of its nets that the router will draw, as the half width that
        wire_reach() gives and whether it runs up, so that the part's pins land clear of each other's wires. The
        router chooses a net's channel by the heights of its pins alone, so the pins' labels stand in for their
        landings."""
        labels = []
        for prefix, part in self.parts.items():
            left, bottom, _, _ = block_box(part)
            x, y = blocks[prefix][:2]
            labels += [router.Pin(self.part_nets[prefix][net], prefix, px - left + x, py - bottom + y, layer)
                       for net, px, py, layer in magic.pins(part.route())]
        for placed in self.singles():
            left, bottom, _, _ = single_box(placed)
            x, y = blocks[placed.name][0] - left, blocks[placed.name][1] - bottom
            labels += [router.Pin(net, placed.name, px, py, layer) for net, px, py, layer in single_pins(placed, x, y)]

        wires = {prefix: {} for prefix in self.parts}
        if not self.channels:
            return wires
        channels = [router.Channel(y, y + height) for y, height in sorted(self.channels)]
        reached, chosen = router.plan(labels, channels, self.port_order)
        for prefix in self.parts:
            for net, composite_net in self.part_nets[prefix].items():
                pin = reached.get(composite_net, {}).get(prefix)
                if composite_net in chosen and pin is not None:
                    up = channels[chosen[composite_net]].middle > pin.y
                    wires[prefix][net] = (self.wire_reach(prefix, composite_net), up)
        return wires

    def _check_unit(self, name, unit, kind, call):
        if not isinstance(unit, Unit) or unit.kind != kind:
            raise ValueError(f"{call}() takes a {kind} unit, not {unit!r}")
        if not re.fullmatch(r"X\w+", name):
            raise ValueError(f"device name {name!r} must be X and then letters, digits or underscores, "
                             "as every kit device is a subcircuit")

    def _single(self, name, unit, **nets):
        if self._single_row is None:
            self._single_row, self._single_column = self._next_row, 0
            self._next_row += 1
        placed = Placed(name=name, unit=unit, group="single", row=self._single_row,
                        column=self._single_column, x_nm=0, y_nm=0, **nets)
        self._append([placed])
        self._single_column += 1
        return placed

    def _append(self, units):
        names = {placed.name for placed in self.geometry.units}
        repeated = sorted({placed.name for placed in units if placed.name in names})
        if repeated:
            raise ValueError(f"device names repeat: {', '.join(repeated)}")
        self.geometry.units.extend(units)


def subcell_name(cell, prefix):
    """The name of the subcell that draws a part of a composite cell."""
    return f"{cell}_{prefix.rstrip('_') or prefix}"


def _check_grid(what, *values_nm):
    if any(value % GRID_NM for value in values_nm):
        raise ValueError(f"{what} {values_nm} nm is off the {GRID_NM} nm grid")


def _label(net, x, y, layer):
    """A label on a pad of its layer, so that it lies on paint of the top cell over the pin below it."""
    half = layout.LABEL_HALF
    return [f"box values {magic.grid(x - half)} {magic.grid(y - half)} {magic.grid(x + half)} {magic.grid(y + half)}",
            f"paint {layer}", f"label {net} c {layer}"]


def block_box(part):
    """A part's outline in its own coordinates, with its rings, their wells and the implant margin."""
    left, bottom, right, top = part.outline_nm()
    for ring in part.geometry.rings:
        for _, x1, y1, x2, y2 in layout.ring_rects(ring)[0]:
            left, bottom, right, top = min(left, x1), min(bottom, y1), max(right, x2), max(top, y2)
    return left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN, right + IMPLANT_MARGIN, top + IMPLANT_MARGIN


def _in_tub(placed):
    """Whether a single device is an NMOS device with its body on its source and off the rail, which is drawn
    in a deep n-well tub."""
    unit = placed.unit
    return (unit.kind == "mos" and unit.device.polarity == "n" and placed.body != RAILS["n"]
            and placed.body == placed.source)


def _kind(placed):
    """How a single device is drawn: a strapped cell on its rail, a tub, or a resistor unit."""
    unit = placed.unit
    if unit.kind == "resistor":
        return "resistor"
    if unit.kind != "mos":
        raise ValueError(f"{placed.name}: single {unit.kind} units are not drawn yet")
    rail = RAILS[unit.device.polarity]
    if placed.body == rail:
        return "single"
    if _in_tub(placed):
        return "tub"
    if placed.body == placed.source:
        raise ValueError(f"device {placed.name} has its body on its source {placed.source}, not on its rail {rail}; "
                         "only an NMOS device is drawn in a deep n-well tub")
    raise ValueError(f"device {placed.name} has its body on {placed.body}, neither its rail {rail} nor its source "
                     f"{placed.source}; only a device on its rail and an NMOS device with its body on its source, "
                     "in a deep n-well tub, are drawn")


def _clearance(first_is_tub, second_is_tub):
    """The least gap between two blocks' boxes. A tub's box is its outline, the n-well ring's outer edge, and
    the deep n-well of another tub lies inside that tub's outline."""
    if first_is_tub and second_is_tub:
        return max(BLOCK_GAP, tub.NWELL_CLEARANCE, tub.DNWELL_CLEARANCE - tub.DNWELL_INSIDE)
    if first_is_tub or second_is_tub:
        return max(BLOCK_GAP, tub.NWELL_CLEARANCE)
    return BLOCK_GAP


def _tub(placed, cell):
    """A tub device drawn at its cell's origin, its ring on the supply and its p-well apart from the rail."""
    return tub.tub(replace(placed, x_nm=0, y_nm=0), cell, rail=RAILS["n"], supply=TUB_SUPPLY)


def single_box(placed):
    """A single device's cell with the implant margin, in the coordinates of its cell. A tub's box is its
    outline, as its implants lie inside its n-well ring."""
    kind = _kind(placed)
    if kind == "tub":
        return _tub(placed, placed.name).outline
    if kind == "resistor":
        _, _, right, top = resistor.outline_nm(placed.unit)
    else:
        _, _, right, top = single.outline_nm(placed)
    return -IMPLANT_MARGIN, -IMPLANT_MARGIN, right + IMPLANT_MARGIN, top + IMPLANT_MARGIN


def tub_pins(placed):
    """A tub device's pins as (net, x, y), in nm from its box's lower left corner."""
    drawn = _tub(placed, placed.name)
    left, bottom = drawn.outline[:2]
    return [(net, x - left, y - bottom) for net, x, y in drawn.pins]


def single_tcl(placed, cell):
    """Magic Tcl lines that draw a single device as its own cell."""
    kind = _kind(placed)
    if kind == "tub":
        return _tub(placed, cell).lines
    if kind == "resistor":
        return resistor.tcl(placed, cell)
    return single.tcl(placed, cell)


def single_pins(placed, x, y):
    """The pins of a single device's cell placed with its origin at (x, y), as (net, x, y, layer)."""
    kind = _kind(placed)
    if kind == "tub":
        found = [(net, px, py, "m1") for net, px, py in _tub(placed, placed.name).pins]
    elif kind == "resistor":
        found = _resistor_pins(placed)
    else:
        found = single.pins(placed)
    return [(net, x + px, y + py, layer) for net, px, py, layer in found]


def single_landings(placed, cuts=None, halves=None):
    """The pins of a single device's cell as router.Pin takes them, in the coordinates of its cell: (net, x, y,
    layer, room, bounds, along). The room that the cell leaves for the router's landing and what bounds it come
    from the metal that the cell's Tcl paints, as magic.slide() finds them for the cuts given for each net, one
    via1 and one via2 unless given. The metal 1 under a pin is its strap.

    A pin whose arrays do not fit at its label moves along its strap to the nearest room for them, and these pins
    are landed first. A pin that then lies too near the wire of a pin that moved moves too. Each keeps the metal
    3 spacing from the wires of the pins landed before it, with the half widths that halves gives for each net.

    A strap taller than it is wide, such as a tub's n-well ring or a resistor's pin stripes, takes its via1
    along its length, as magic.stripe_room() gives the room. A resistor's pins lie at the cell's edges, and
    their single pads reach past it."""
    kind = _kind(placed)
    box = single_box(placed)
    painted = _painted(single_tcl(placed, placed.name))
    metal2 = [rect for layer, *rect in painted if layer == "m2"]
    vias = [rect for layer, *rect in painted if layer == "v1"]
    half = layout.PAD2 // 2
    pins = single_pins(placed, 0, 0)

    straps = []
    for net, x, y, layer in pins:
        under = [rect for layer, *rect in painted
                 if layer == "m1" and rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]]
        strap = None
        if under:
            strap = (min(rect[0] for rect in under), min(rect[1] for rect in under),
                     max(rect[2] for rect in under), max(rect[3] for rect in under))
            if kind == "resistor":
                strap = max(under, key=lambda rect: (rect[3] - rect[1], rect))
        straps.append(strap)

    # the bars whose arrays do not fit at their labels land first
    def bar(index):
        strap = straps[index]
        return strap is not None and strap[3] - strap[1] <= strap[2] - strap[0]

    def cut(index):
        return (cuts or {}).get(pins[index][0], (1, 1))

    refused = {index for index in range(len(pins)) if bar(index)
               and magic.land(*pins[index][1:3], straps[index], metal2, vias, box, cut(index))[1]}
    found, landed, moved = {}, [], []
    for index in sorted(range(len(pins)), key=lambda index: (index not in refused, index)):
        net, x, y, layer = pins[index]
        foot = max((halves or {}).get(net, 0), magic.FOOT)
        if straps[index] is None:
            found[index] = (net, x, y, layer, (x - half, y - half, x + half, y + half), "the pin lies on no strap", "x")
        elif not bar(index):
            found[index] = (net, x, y, layer, *magic.stripe_room(x, y, straps[index], metal2, box), "y")
        else:
            near = any(abs(x - other) < foot + other_foot + router.WIRE_GAP for other, other_foot in moved)
            must = index in refused or near
            at, free, bounds = magic.slide(x, y, straps[index], metal2, vias, box, cut(index), foot,
                                           landed if must else (), must)
            found[index] = (net, at, y, layer, free, bounds, "x")
            if at != x:
                moved.append((at, foot))
        landed.append((found[index][1], foot))
    return [found[index] for index in range(len(pins))]


def _painted(lines):
    """The rectangles that Tcl lines paint as (layer, x1, y1, x2, y2) in nm."""
    found = re.findall(r"^box values (-?\d+) (-?\d+) (-?\d+) (-?\d+); paint (\w+)$", "\n".join(lines), re.M)
    return [(layer, *(int(value) * GRID_NM for value in box)) for *box, layer in found]


def _resistor_pins(placed):
    """The ends' pins of a resistor unit, and its body's pin on the tap strap, which runs the cell's height
    beside the resistor. Both ends lie on the resistor's axis, so a net on an end that is also the body is
    reached from the tap, whose column keeps its wire clear of the other end's."""
    r0, r1, body = placed.terminals
    drawn = resistor.shape(placed.unit)
    found = {body: (drawn.tap_x, resistor.LABEL_HALF)}
    found.setdefault(r0, (drawn.centre_x, drawn.height - resistor.LABEL_HALF))
    found.setdefault(r1, (drawn.centre_x, resistor.LABEL_HALF))
    return [(net, px, py, "m1") for net, (px, py) in found.items()]
