import math
import re
from dataclasses import replace
from fractions import Fraction

from . import layout, magic, spice, xschem
from .geometry import SIZE_STEP_NM, Geometry, Placed, Port, Ring, Unit, capacitor_unit, unit

PATTERNS = ("ABBA", "ABAB")

# the rail of a MOS row by device polarity, and the polarity and net that each ring tap suits
RAILS = {"n": "VSS", "p": "VDD"}
TAPS = {"ptap": ("n", "VSS"), "ntap": ("p", "VDD")}


def _counts(ratio):
    try:
        a, b = (int(part) for part in ratio.split(":"))
    except (AttributeError, ValueError):
        raise ValueError(f"ratio {ratio!r} is not of the form 'A:B' with whole numbers") from None
    if a < 1 or b < 1:
        raise ValueError(f"ratio {ratio!r} needs at least one unit on each side")
    return a, b


def _spread(first, second, slots):
    """Fill slots with labels in proportion, each label kept as evenly spaced as the counts allow."""
    counts = {first[0]: first[1], second[0]: second[1]}
    placed = {label: 0 for label in counts}
    order = []
    for _ in range(slots):
        label = min(counts, key=lambda name: (Fraction(placed[name], counts[name]) if counts[name] else 2,
                                              name != second[0]))
        placed[label] += 1
        order.append(label)
    return order


def expand(ratio, pattern):
    """Row order of groups A and B for a ratio, with centroids that coincide."""
    if pattern not in PATTERNS:
        raise ValueError(f"pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    a, b = _counts(ratio)

    if pattern == "ABAB":
        order = _spread(("A", a), ("B", b), a + b)
        if not centred(order):
            raise ValueError(f"ratio {ratio} cannot be placed with coinciding centroids by pattern ABAB")
        return order

    # with both counts odd no row is mirror-symmetric, so each group is placed twice
    if a % 2 and b % 2:
        a, b = 2 * a, 2 * b
    middle = []
    if a % 2:
        middle, a = ["A"], a - 1
    elif b % 2:
        middle, b = ["B"], b - 1
    outward = _spread(("A", a // 2), ("B", b // 2), (a + b) // 2)
    order = list(reversed(outward)) + middle + outward
    if not centred(order):
        raise ValueError(f"ratio {ratio} cannot be placed with coinciding centroids by pattern ABBA")
    return order


def centred(order):
    positions = {}
    for index, label in enumerate(order):
        positions.setdefault(label, []).append(index)
    centre = Fraction(len(order) - 1, 2)
    return all(Fraction(sum(found), len(found)) == centre for found in positions.values())


def binary_order(bits, centroid=True):
    """Row order of bits 0 to bits-1 with 2^k units of bit k; common-centroid puts bit 0 in the middle."""
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a whole number of at least 1, not {bits}")
    bits = int(bits)
    if not centroid:
        return [bit for bit in range(bits) for _ in range(2 ** bit)]

    # each half holds half of every bit above 0, each unit in the middle of its share of the half
    slots = []
    for bit in range(1, bits):
        count = 2 ** (bit - 1)
        slots += [(Fraction(2 * index + 1, 2 * count), bit) for index in range(count)]
    half = [bit for _, bit in sorted(slots)]
    return list(reversed(half)) + [0] + half


def _check_mos(unit, role):
    if not isinstance(unit, Unit) or unit.kind != "mos":
        raise ValueError(f"{role} must be a MOS unit from reversebiascells.unit(), not {unit!r}")


def _check_dummies(dummies):
    if int(dummies) != dummies or dummies < 0:
        raise ValueError(f"dummies must be zero or a positive whole number, not {dummies}")
    return int(dummies)


class Primitive:
    rail = "VSS"
    drawn = True
    port_order = ()

    # whether the layout check must find matched groups in the drawn cell
    grouped = True

    def write_magic(self, path, command=None):
        return magic.write(self, path, command or f"{type(self).__name__}.write_magic")

    def write_xschem(self, path, command=None):
        return xschem.write(self, path, command or f"{type(self).__name__}.write_xschem")

    def write_spice(self, path, command=None):
        return spice.write(self, path, command or f"{type(self).__name__}.write_spice")

    def route(self):
        """Straps, buses and labels of the cell as drawn, without its rings."""
        return layout.route_row(self.geometry, self.rail)

    def outline_nm(self):
        return self.route().extent

    def matched_groups(self):
        """The groups whose centroids must coincide: every group but the dummies."""
        return sorted({placed.group for placed in self.geometry.units if not placed.is_dummy})


class Mirror(Primitive):
    """Groups A and B of one unit in a row, common-centroid, with dummies at the row's ends.

    With source_strap, a metal 3 strap over the row joins every source stripe along its height, so that the
    units' sources differ only by the strap's small resistance and not by the rail's. The strap meets the
    rail's pin only where the router's wire from that pin rises through the row to a channel above it."""

    def __init__(self, device, w, l, ratio="1:1", pattern="ABBA", dummies=1, nf=1, diode=True, pdk_root=None,
                 source_strap=False):
        dummies = _check_dummies(dummies)
        self.source_strap = bool(source_strap)
        self.unit = unit(device, w, l, nf, pdk_root)
        self.rail = RAILS[self.unit.device.polarity]
        self.ratio = ratio
        self.pattern = pattern
        self.dummies = dummies
        self.order = ["D"] * self.dummies + expand(ratio, pattern) + ["D"] * self.dummies

        # a mirror under cascodes takes its gate from above the A cascode, so A is no diode
        if diode:
            nets = {"A": ("IN", "IN"), "B": ("OUT", "IN")}
            self.port_order = ("IN", "OUT", self.rail)
        else:
            self.port_order = ("G", "DA", "DB", self.rail)
            nets = {"A": ("DA", "G"), "B": ("DB", "G")}
        nets["D"] = (self.rail, self.rail)
        self.geometry = Geometry(ports=[Port(name, "inout", "m1") for name in self.port_order])

        pitch = layout.row_pitch(self.unit)
        count = len(self.order)
        numbers = {}
        for column, group in enumerate(self.order):
            numbers[group] = numbers.get(group, 0) + 1
            x = (2 * column - (count - 1)) * pitch // 2
            self.geometry.units.append(Placed(
                name=f"X{group}{numbers[group]}",
                unit=self.unit,
                group=group,
                row=0,
                column=column,
                x_nm=x,
                y_nm=0,
                drain=nets[group][0],
                gate=nets[group][1],
                source=self.rail,
                body=self.rail,
            ))

    def route(self):
        drawing = layout.route_row(self.geometry, self.rail)
        if self.source_strap:
            layout.strap_sources(drawing, self.geometry.units, self.rail)
        return drawing


class UnitArray(Primitive):
    """Binary-weighted groups of one MOS unit in one row, drains per bit, gates and sources shared."""

    def __init__(self, unit, bits=4, centroid=True, dummies=1):
        _check_mos(unit, "the unit of a UnitArray")
        dummies = _check_dummies(dummies)
        bits_order = binary_order(bits, centroid)
        self.unit = unit
        self.bits = int(bits)
        self.centroid = bool(centroid)
        self.dummies = dummies
        self.order = ["D"] * dummies + [f"bit{bit}" for bit in bits_order] + ["D"] * dummies
        self.port_order = tuple(f"D{bit}" for bit in range(self.bits)) + ("G", self.rail)
        self.geometry = Geometry(ports=[Port(name, "inout", "m1") for name in self.port_order])

        pitch = layout.row_pitch(unit)
        count = len(self.order)
        numbers = {}
        for column, group in enumerate(self.order):
            numbers[group] = numbers.get(group, 0) + 1
            if group == "D":
                name, drain, gate = f"XD{numbers[group]}", self.rail, self.rail
            else:
                bit = int(group[3:])
                name, drain, gate = f"XU{bit}_{numbers[group]}", f"D{bit}", "G"
            self.geometry.units.append(Placed(
                name=name,
                unit=unit,
                group=group,
                row=0,
                column=column,
                x_nm=(2 * column - (count - 1)) * pitch // 2,
                y_nm=0,
                drain=drain,
                gate=gate,
                source=self.rail,
                body=self.rail,
            ))


class SwitchedArray(Primitive):
    """A UnitArray whose bit groups sink onto one output net, bit k through 2^k switch units in parallel.

    Each switch is built of one-finger units, because Magic's generator interleaves the gate contacts of
    several fingers shorter than 0.26 um, which the library's straps do not draw."""

    def __init__(self, array, switch, output="IN", bias="BIAS"):
        if not isinstance(array, UnitArray):
            raise ValueError(f"a SwitchedArray switches a UnitArray, not {array!r}")
        _check_mos(switch, "the switch of a SwitchedArray")
        if switch.device.polarity != array.unit.device.polarity:
            raise ValueError(f"the switch {switch.device.name} and the array's unit {array.unit.device.name} "
                             "must be of one polarity")
        if switch.nf != 1:
            raise ValueError(f"a switch unit has one finger, not nf={switch.nf}")
        self.array = array
        self.switch = switch
        self.bits = array.bits
        self.dummies = array.dummies
        self.rail = array.rail
        self.output = output
        self.port_order = (output, bias) + tuple(f"X{bit}" for bit in range(self.bits)) + (self.rail,)
        inner = tuple(f"U{bit}" for bit in range(self.bits))
        names = self.port_order + inner
        if len(set(names)) != len(names):
            raise ValueError(f"output {output!r} and bias {bias!r} must differ from each other and from "
                             f"{', '.join(names[2:])}")
        self.geometry = Geometry(ports=[Port(name, "inout", "m1") for name in self.port_order])

        # the array's drains become the inner nets U0, U1 and so on, its gates the bias
        nets = {f"D{bit}": f"U{bit}" for bit in range(self.bits)} | {"G": bias, self.rail: self.rail}
        for placed in array.geometry.units:
            self.geometry.units.append(replace(placed, drain=nets[placed.drain], gate=nets[placed.gate]))

        # switch units in one row to the right of the last dummy, at the array's y, bit 0 first
        last = max(array.geometry.units, key=lambda placed: placed.x_nm)
        pitch = layout.row_pitch(switch)
        first = (last.x_nm + layout.unit_shape(array.unit).half_x + layout.UNIT_GAP
                 + layout.unit_shape(switch).half_x)
        column = 0
        for bit in range(self.bits):
            for number in range(1, 2 ** bit + 1):
                self.geometry.units.append(Placed(
                    name=f"XS{bit}_{number}",
                    unit=switch,
                    group=f"switch{bit}",
                    row=1,
                    column=column,
                    x_nm=first + column * pitch,
                    y_nm=last.y_nm,
                    drain=output,
                    gate=f"X{bit}",
                    source=f"U{bit}",
                    body=self.rail,
                ))
                column += 1

    def matched_groups(self):
        return [f"bit{bit}" for bit in range(self.bits)]

    def route(self):
        """The array's row as a UnitArray draws it, and the switches' row beside it with its own straps."""
        switches = [placed for placed in self.geometry.units if placed.group.startswith("switch")]
        array = [placed for placed in self.geometry.units if not placed.group.startswith("switch")]
        return layout.route_switched_row(array, switches, self.rail, self.output)


# default CapBank switch, one per MIM unit, in width per fF of the unit
SWITCH_DEVICE = "nfet_01v8_lvt"
SWITCH_LENGTH = 0.15
SWITCH_WIDTH_PER_FF = 0.07
SWITCH_WIDTH_MIN = 1.0
SWITCH_FINGER_MAX = 5.0


def default_switch(capacitor, pdk_root=None):
    """The nfet_01v8_lvt switch of one MIM unit, its width in proportion to the unit's capacitance.

    The kit's narrow-width effect raises the on-resistance per width of narrow fingers, so no switch is
    narrower than 1 um.
    """
    width = max(SWITCH_WIDTH_MIN, SWITCH_WIDTH_PER_FF * capacitor.capacitance_fF)
    fingers = math.ceil(width / SWITCH_FINGER_MAX - 1e-9)
    finger = math.ceil(round(width / fingers * 1000, 6) / SIZE_STEP_NM) * SIZE_STEP_NM / 1000
    return unit(SWITCH_DEVICE, finger, SWITCH_LENGTH, fingers, pdk_root)


class CapBank(Primitive):
    """Binary-weighted MIM groups on TOP, each unit's bottom plate switched to VSS by its own NMOS.

    Every MIM unit has its own switch, so bit k is 2^k units and 2^k switches in parallel and every bit has
    the same bottom-plate pole, 1/(2 pi Ron C) of one unit. The default switch is nfet_01v8_lvt at
    L = 0.15 um with 0.07 um of width per fF of the unit, at least 1 um wide and in fingers of at most 5 um,
    so a 100 fF unit gets 7 um in two fingers. At ss with high MIM capacitance, 100 C and 1.08 V on the
    gate, its on-resistance puts the pole of the largest group at 4.8 GHz for 100 fF units, and at 4.0 GHz
    for 14.28 fF units, the largest whose switch stays at the 1 um floor, where the pole is lowest.
    """

    def __init__(self, device, unit_fF=None, *, switch=None, bits=3, w=None, l=None, dummies=1, pdk_root=None):
        if isinstance(device, Unit):
            if device.kind != "capacitor" or unit_fF is not None or w is not None or l is not None:
                raise ValueError("a CapBank takes a MIM unit, or a kit name with unit_fF or w and l")
            self.unit = device
        else:
            self.unit = capacitor_unit(device, w, l, unit_fF, pdk_root)
        if switch is None:
            switch = default_switch(self.unit, pdk_root)
        _check_mos(switch, "the switch of a CapBank")
        if switch.device.polarity != "n":
            raise ValueError(f"the switch of a CapBank pulls to {self.rail}, so it must be an NMOS unit, "
                             f"not {switch.device.name}")
        dummies = _check_dummies(dummies)
        bits_order = binary_order(bits)
        self.switch = switch
        self.bits = int(bits)
        self.dummies = dummies
        self.port_order = ("TOP",) + tuple(f"C{bit}" for bit in range(self.bits)) + (self.rail,)
        self.geometry = Geometry(ports=[Port(name, "inout", "m1") for name in self.port_order])

        # MIM array with a border of dummies
        pitch_x, pitch_y = layout.capacitor_pitch(self.unit)
        columns = len(bits_order) + 2 * dummies
        rows = 1 + 2 * dummies
        numbers = {}
        for row in range(rows):
            for column in range(columns):
                inside = row == dummies and dummies <= column < columns - dummies
                group = f"bit{bits_order[column - dummies]}" if inside else "D"
                numbers[group] = numbers.get(group, 0) + 1
                if inside:
                    bit = bits_order[column - dummies]
                    name, terminals = f"XC{bit}_{numbers[group]}", ("TOP", f"BOT{bit}")
                else:
                    name, terminals = f"XCD{numbers[group]}", (self.rail, self.rail)
                self.geometry.units.append(Placed(
                    name=name,
                    unit=self.unit,
                    group=group,
                    row=1 + row,
                    column=column,
                    x_nm=(2 * column - (columns - 1)) * pitch_x // 2,
                    y_nm=(row - dummies) * pitch_y,
                    terminals=terminals,
                ))

        # Each switch sits in the row under the array's bottom-plate buses, below its own unit, so every bottom
        # plate has the same short wire and each bit's switches share the array centre. The row takes the MIM
        # pitch, which also places multi-finger switches at L = 0.15 um that the MOS row drawing cannot shape yet.
        _, height, _ = layout.capacitor_sides(self.unit)
        levels = layout.capacitor_bank_levels(self.unit, -dummies * pitch_y - height // 2, self.bits, switch)
        above = {}
        for placed in self.geometry.units:
            if not placed.is_dummy:
                above.setdefault(placed.group, []).append(placed.x_nm)
        column = 0
        for bit in range(self.bits):
            for number, x_nm in enumerate(above[f"bit{bit}"], 1):
                self.geometry.units.append(Placed(
                    name=f"XS{bit}_{number}",
                    unit=switch,
                    group=f"switch{bit}",
                    row=0,
                    column=column,
                    x_nm=x_nm,
                    y_nm=levels.switch_y,
                    drain=f"BOT{bit}",
                    gate=f"C{bit}",
                    source=self.rail,
                    body=self.rail,
                ))
                column += 1

    def matched_groups(self):
        return [f"bit{bit}" for bit in range(self.bits)]

    def route(self):
        """The MIM array with its border of dummies, and the switch row under it with its own straps."""
        capacitors = [placed for placed in self.geometry.units if placed.unit.kind == "capacitor"]
        switches = [placed for placed in self.geometry.units if placed.unit.kind == "mos"]
        return layout.route_capacitor_bank(capacitors, switches, self.rail, "TOP",
                                           [f"BOT{bit}" for bit in range(self.bits)],
                                           [f"C{bit}" for bit in range(self.bits)])

    def capacitance_fF(self, bit):
        return sum(placed.unit.capacitance_fF for placed in self.geometry.units if placed.group == f"bit{bit}")


class DeviceRow(Primitive):
    """Unmatched MOS devices of one polarity side by side in one row, each with its own name, size and nets,
    sharing one well. Every body is on the rail, and a source lies on the rail or on a net of its own.

    devices holds (name, unit, drain, gate, source, body) for each device, from left to right. ports names the
    nets that the row shows, the rail among them; the others stay inner nets. By default every net is a port,
    in order of first appearance with the rail last. The layout check finds no matched group in a row and judges
    only its rings."""

    grouped = False

    def __init__(self, devices, ports=None):
        devices = list(devices)
        if not devices:
            raise ValueError("a device row needs at least one device")
        for entry in devices:
            if not isinstance(entry, tuple) or len(entry) != 6:
                raise ValueError(f"each device of a row is (name, unit, drain, gate, source, body), not {entry!r}")
            _check_mos(entry[1], f"the unit of {entry[0]}")
            if not isinstance(entry[0], str) or not re.fullmatch(r"X\w+", entry[0]):
                raise ValueError(f"device name {entry[0]!r} must be X and then letters, digits or underscores, "
                                 "as every kit device is a subcircuit")
        names = [entry[0] for entry in devices]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"device names repeat: {', '.join(repeated)}")
        polarities = {entry[1].device.polarity for entry in devices}
        if len(polarities) != 1:
            kinds = ", ".join(f"{name} {entry[1].device.name}" for name, entry in zip(names, devices))
            raise ValueError(f"the devices of a row share one well, so they must be of one polarity, not {kinds}")
        self.rail = RAILS[polarities.pop()]
        for name, _, drain, gate, source, body in devices:
            if body != self.rail:
                raise ValueError(f"device {name} has its body on {body}; the row's devices share one well on "
                                 f"{self.rail}")
            if gate == self.rail:
                raise ValueError(f"device {name} has its gate on the rail {self.rail}, which a row does not route")

        nets = []
        for _, _, *terminals in devices:
            nets += [net for net in terminals if net != self.rail and net not in nets]
        nets.append(self.rail)
        self.port_order = tuple(nets if ports is None else ports)
        repeated = sorted({name for name in self.port_order if self.port_order.count(name) > 1})
        unknown = [name for name in self.port_order if name not in nets]
        if repeated or unknown or self.rail not in self.port_order:
            raise ValueError(f"ports {', '.join(self.port_order)} must name nets of the row once each, the rail "
                             f"{self.rail} among them")
        self.geometry = Geometry(ports=[Port(name, "inout", "m1") for name in self.port_order])

        # left to right, each device clear of the one before and of its gate riser, upper gate contacts level
        shapes = [layout.unit_shape(entry[1]) for entry in devices]
        gate_y = max(shape.gate_y for shape in shapes)
        right = riser = None
        for column, ((name, unit, drain, gate, source, body), shape) in enumerate(zip(devices, shapes)):
            x = shape.half_x
            if right is not None:
                x = max(right + layout.UNIT_GAP + shape.half_x, riser + layout.RISER_STEP - shape.stripes[0])
            placed = Placed(name=name, unit=unit, group="row", row=0, column=column, x_nm=x,
                            y_nm=gate_y - shape.gate_y, drain=drain, gate=gate, source=source, body=body)
            self.geometry.units.append(placed)
            right = x + shape.half_x
            riser = layout.row_risers([placed])[name]

    def matched_groups(self):
        return []

    def route(self):
        return layout.route_device_row(self.geometry.units, self.rail)


class GuardRing:
    def __init__(self, around, tap="ptap", name="ring"):
        if tap not in TAPS:
            raise ValueError(f"tap {tap!r} is not one of {', '.join(TAPS)}")
        if not around:
            raise ValueError("a guard ring needs at least one object to go around")
        polarity, net = TAPS[tap]
        for obj in around:
            _check_suits(obj, tap, polarity, net)
        boxes = [obj.outline_nm() for obj in around]
        clearance = layout.RING_CLEARANCE
        inner = (
            min(box[0] for box in boxes) - clearance,
            min(box[1] for box in boxes) - clearance,
            max(box[2] for box in boxes) + clearance,
            max(box[3] for box in boxes) + clearance,
        )
        self.ring = Ring(name=name, tap=tap, net=net, inner_nm=inner, band_nm=layout.RING_BAND)
        for obj in around:
            if any(existing.name == name for existing in obj.geometry.rings):
                raise ValueError(f"a ring named {name!r} is already drawn around this object")
            obj.geometry.rings.append(self.ring)


def _check_suits(obj, tap, polarity, net):
    """A ring holds the body under it at its net, so its tap must suit every MOS unit and the rail inside."""
    kinds = {"n": "NMOS", "p": "PMOS"}
    unsuited = sorted({placed.unit.device.name for placed in obj.geometry.units
                       if placed.unit.kind == "mos" and placed.unit.device.polarity != polarity})
    if unsuited:
        raise ValueError(f"tap {tap!r} holds the body at {net}, so its ring goes around {kinds[polarity]} units "
                         f"only, and this {type(obj).__name__} holds {', '.join(unsuited)}")
    if obj.rail != net:
        raise ValueError(f"tap {tap!r} holds the body at {net}, and this {type(obj).__name__} has its sources "
                         f"and bodies on {obj.rail}")
