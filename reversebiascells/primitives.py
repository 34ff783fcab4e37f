from fractions import Fraction

from . import layout, magic, spice, xschem
from .geometry import Geometry, Placed, Port, Ring, unit

PATTERNS = ("ABBA", "ABAB")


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


class Primitive:
    rail = "VSS"
    port_order = ()

    def write_magic(self, path, command=None):
        return magic.write(self, path, command or f"{type(self).__name__}.write_magic")

    def write_xschem(self, path, command=None):
        return xschem.write(self, path, command or f"{type(self).__name__}.write_xschem")

    def write_spice(self, path, command=None):
        return spice.write(self, path, command or f"{type(self).__name__}.write_spice")

    def outline_nm(self):
        return layout.route_row(self.geometry, self.rail).extent


class Mirror(Primitive):
    port_order = ("IN", "OUT", "VSS")

    def __init__(self, device, w, l, ratio="1:1", pattern="ABBA", dummies=1, nf=1, pdk_root=None):
        if int(dummies) != dummies or dummies < 0:
            raise ValueError(f"dummies must be zero or a positive whole number, not {dummies}")
        self.unit = unit(device, w, l, nf, pdk_root)
        self.ratio = ratio
        self.pattern = pattern
        self.dummies = int(dummies)
        self.order = ["D"] * self.dummies + expand(ratio, pattern) + ["D"] * self.dummies
        self.geometry = Geometry(ports=[Port(name, "inout", "m1") for name in self.port_order])

        pitch = layout.row_pitch(self.unit)
        count = len(self.order)
        numbers = {}
        for column, group in enumerate(self.order):
            numbers[group] = numbers.get(group, 0) + 1
            x = (2 * column - (count - 1)) * pitch // 2
            nets = {
                "A": ("IN", "IN"),
                "B": ("OUT", "IN"),
                "D": (self.rail, self.rail),
            }[group]
            self.geometry.units.append(Placed(
                name=f"X{group}{numbers[group]}",
                unit=self.unit,
                group=group,
                row=0,
                column=column,
                x_nm=x,
                y_nm=0,
                drain=nets[0],
                gate=nets[1],
                source=self.rail,
                body=self.rail,
            ))


class GuardRing:
    def __init__(self, around, tap="ptap", name="ring", net="VSS"):
        if tap != "ptap":
            raise ValueError(f"tap {tap!r} is not drawn yet; only 'ptap' rings are")
        if not around:
            raise ValueError("a guard ring needs at least one object to go around")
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
