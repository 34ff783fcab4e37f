import re
from dataclasses import replace

from .geometry import Geometry, Placed, Port, Unit
from .primitives import Primitive
from .xschem import PIN_SYMBOLS


class Composite(Primitive):
    """A flat cell of parts and single devices, written as one subcircuit and one schematic."""

    drawn = False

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

    def check(self):
        if not self.geometry.units:
            raise ValueError("the composite holds no devices")
        names = [placed.name for placed in self.geometry.units]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"device names repeat: {', '.join(repeated)}")
        connected = {net for placed in self.geometry.units for net in placed.nets}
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
        raise ValueError("composite cells are not drawn yet; write their schematic and netlist only")

    def outline_nm(self):
        raise ValueError("composite cells are not drawn yet, so they have no outline")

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
