import math
from dataclasses import dataclass, field
from numbers import Integral, Real
from pathlib import Path

from . import kit

GRID_NM = 5

# a MOS unit is drawn about its centre, so its sizes take two grid steps
SIZE_STEP_NM = 2 * GRID_NM


def to_nm(microns):
    nm = round(microns * 1000)
    return GRID_NM * round(nm / GRID_NM)


@dataclass(frozen=True)
class Unit:
    device: kit.Device
    w: float
    l: float
    nf: int = 1

    @property
    def kind(self):
        return self.device.kind

    @property
    def total_width(self):
        return round(self.nf * self.w, 6)

    @property
    def capacitance_fF(self):
        if self.kind != "capacitor":
            raise ValueError(f"{self.device.name} is not a capacitor")
        area = self.device.rule("area_fF")
        growth = self.device.rule("edge_growth")
        return area * (self.w + growth) * (self.l + growth)

    @property
    def diffusion(self):
        return diffusion(self)

    @property
    def w_nm(self):
        return to_nm(self.w)

    @property
    def l_nm(self):
        return to_nm(self.l)


@dataclass(frozen=True)
class Diffusion:
    """Drain and source diffusion of one MOS unit summed over its fingers, in um2 and um."""
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def is_drain_stripe(index, nf):
    """Whether diffusion stripe index, counted from 0 at the left of nf fingers, is strapped to the drain.

    The ends of an even finger count are sources, so the drain takes the inner stripes only."""
    return (index + nf) % 2 == 1


def _rule_nm(device, key):
    try:
        return round(device.rule(key) * 1000)
    except KeyError:
        raise kit.KitError(f"{device.name} has no rule {key} in kit {kit.KIT_NAME}") from None


def diffusion(unit):
    """Drain and source areas and perimeters of a MOS unit, as Magic's generator draws its fingers.

    The generator draws one diffusion at each end of the row and one between each two neighbouring gates,
    all as wide as the finger. Magic extracts the perimeter of each all the way round, gate edges included."""
    if not isinstance(unit, Unit) or unit.kind != "mos":
        raise ValueError(f"{unit!r} is not a MOS unit")
    nf, w, l = unit.nf, unit.w, unit.l
    if isinstance(nf, bool) or not isinstance(nf, Integral) or nf < 1:
        raise ValueError(f"nf must be a positive whole number, not {nf!r}")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, Real) or not value > 0 or math.isinf(value):
            raise ValueError(f"{name} must be a positive number of um, not {value!r}")
        if to_nm(value) != round(value * 1000, 6) or to_nm(value) % SIZE_STEP_NM:
            raise ValueError(f"{name}={value} um is not a whole multiple of {SIZE_STEP_NM} nm")
    w_nm, l_nm = unit.w_nm, unit.l_nm
    device = unit.device
    contact = _rule_nm(device, "contact_size")
    surround = _rule_nm(device, "diff_surround")
    to_contact = _rule_nm(device, "gate_to_diffcont")
    if w_nm < contact + 2 * surround:
        raise ValueError(f"w={w} um is narrower than a diffusion contact with its surround, "
                         f"which the generator draws as a dogbone")

    # Several fingers of a gate shorter than min_effl take the finger pitch of a min_effl gate, so the
    # diffusion contacts move out. Magic rounds half of min_effl up to its grid.
    stretch = 0
    min_effl = _rule_nm(device, "min_effl")
    if nf > 1 and l_nm < min_effl:
        stretch = GRID_NM * math.ceil(min_effl / 2 / GRID_NM) - l_nm // 2

    # end stripes reach past the contact by its surround, and neighbouring fingers share that contact
    end = max(_rule_nm(device, "diff_extension"), to_contact, stretch + to_contact + contact // 2 + surround)
    inner = 2 * end - 2 * surround - contact

    lengths = [end] + [inner] * (nf - 1) + [end]
    drain = [length for index, length in enumerate(lengths) if is_drain_stripe(index, nf)]
    source = [length for index, length in enumerate(lengths) if not is_drain_stripe(index, nf)]
    return Diffusion(
        drain_area=sum(w_nm * length for length in drain) / 1e6,
        source_area=sum(w_nm * length for length in source) / 1e6,
        drain_perimeter=sum(2 * (w_nm + length) for length in drain) / 1e3,
        source_perimeter=sum(2 * (w_nm + length) for length in source) / 1e3,
    )


@dataclass(frozen=True)
class Placed:
    name: str
    unit: Unit
    group: str
    row: int
    column: int
    x_nm: int
    y_nm: int
    drain: str = ""
    gate: str = ""
    source: str = ""
    body: str = ""
    terminals: tuple = ()

    def __post_init__(self):
        names = self.unit.device.terminals
        if self.unit.kind == "mos":
            if self.terminals or not all(self.nets):
                raise ValueError(f"unit {self.name} needs drain, gate, source and body nets")
        elif len(self.terminals) != len(names) or not all(self.terminals) or any(
                (self.drain, self.gate, self.source, self.body)):
            raise ValueError(f"unit {self.name} needs nets for {', '.join(names)} as terminals")

    @property
    def nets(self):
        """Terminal nets in the order of the kit's model subcircuit."""
        if self.unit.kind == "mos":
            return (self.drain, self.gate, self.source, self.body)
        return tuple(self.terminals)

    @property
    def is_dummy(self):
        return self.group == "D"


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    layer: str


@dataclass
class Ring:
    name: str
    tap: str
    net: str
    inner_nm: tuple
    band_nm: int


@dataclass
class Geometry:
    units: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def groups(self):
        found = {}
        for placed in self.units:
            found.setdefault(placed.group, []).append(placed)
        return found


def unit(device_name, w, l, nf=1, pdk_root=None):
    device = kit.device(device_name, pdk_root)
    if nf < 1 or int(nf) != nf:
        raise ValueError(f"nf must be a positive whole number, not {nf}")
    if w < device.wmin - 1e-9:
        raise ValueError(f"w={w} um is under the kit minimum {device.wmin} um for {device_name}")
    if l < device.lmin - 1e-9:
        raise ValueError(f"l={l} um is under the kit minimum {device.lmin} um for {device_name}")
    if to_nm(w) != round(w * 1000, 6) or to_nm(l) != round(l * 1000, 6):
        raise ValueError(f"w={w} um and l={l} um must lie on the {GRID_NM} nm grid")
    if to_nm(w) % SIZE_STEP_NM or to_nm(l) % SIZE_STEP_NM:
        raise ValueError(f"w={w} um and l={l} um must be whole multiples of {SIZE_STEP_NM} nm, "
                         f"so that the unit's centre and edges lie on the {GRID_NM} nm grid")
    return Unit(device, float(w), float(l), int(nf))


def _on_grid(name, value, device_name):
    if to_nm(value) != round(value * 1000, 6):
        raise ValueError(f"{name}={value} um of {device_name} must lie on the {GRID_NM} nm grid")


def _within(name, value, low, high, device_name):
    if value < low - 1e-9:
        raise ValueError(f"{name}={value} um is under the kit minimum {low} um for {device_name}")
    if high is not None and value > high + 1e-9:
        raise ValueError(f"{name}={value} um is over the kit maximum {high} um for {device_name}")


def square_fF(device, side):
    """Capacitance of a square MIM unit of the given side in um."""
    return device.rule("area_fF") * (side + device.rule("edge_growth")) ** 2


def capacitor_unit(device_name, w=None, l=None, unit_fF=None, pdk_root=None):
    """A MIM unit given by its sides, or a square of the given capacitance."""
    device = kit.capacitor(device_name, pdk_root)
    if unit_fF is not None:
        if w is not None or l is not None:
            raise ValueError("a MIM unit is given by w and l or by unit_fF, not both")
        if isinstance(unit_fF, bool) or not isinstance(unit_fF, Real) or not unit_fF > 0:
            raise ValueError(f"unit_fF must be a positive number of fF, not {unit_fF!r}")

        # the limits are judged on the capacitance asked for, because the side is then rounded to the grid
        smallest = max(device.wmin, device.lmin)
        largest = min(side for side in (device.wmax, device.lmax) if side is not None)
        if unit_fF < square_fF(device, smallest) - 1e-9:
            raise ValueError(f"unit_fF={unit_fF:g} is under the smallest unit of {device_name} in kit {kit.KIT_NAME}, "
                             f"{smallest:g} um square and {square_fF(device, smallest):.3f} fF")
        if unit_fF > square_fF(device, largest) + 1e-9:
            raise ValueError(f"unit_fF={unit_fF:g} is over the largest unit of {device_name} in kit {kit.KIT_NAME}, "
                             f"{largest:g} um square and {square_fF(device, largest):.3f} fF")
        w = l = to_nm((unit_fF / device.rule("area_fF")) ** 0.5 - device.rule("edge_growth")) / 1000
    elif w is None or l is None:
        raise ValueError("a MIM unit needs w and l in um, or unit_fF")
    _within("w", w, device.wmin, device.wmax, device_name)
    _within("l", l, device.lmin, device.lmax, device_name)
    _on_grid("w", w, device_name)
    _on_grid("l", l, device_name)
    return Unit(device, float(w), float(l))


def resistor_unit(device_name, l, pdk_root=None):
    """A poly resistor unit of the kit's fixed width and the given length."""
    device = kit.resistor(device_name, pdk_root)
    _within("l", l, device.lmin, device.lmax, device_name)
    _on_grid("l", l, device_name)
    return Unit(device, device.wmin, float(l))


def generated_by(command, comment):
    return f"{comment} generated by {command}; do not edit"


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
