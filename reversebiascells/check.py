from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from .composite import subcell_name
from .extracted import ExtractionError, devices, extract
from .kit import KitError
from .tools import ToolError

# layers of Magic's sky130 GDS output for a ptap ring (psd, li, m1), as KLayout lists them in mirror_1x4.gds,
# and the n-type implant of an ntap ring (nsd), as KLayout lists it in the GDS of a pfet_01v8_lvt 1:4 Mirror ringed so
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LI1 = (67, 20)
MET1 = (68, 20)
IMPLANTS = {"ptap": PSDM, "ntap": NSDM}


def check_cell(obj, cell, root="."):
    """Judge the drawn layout of one cell: group centroids, dummies at the array's ends and guard rings.

    An object without matched groups by design, such as a row of unmatched devices, is judged on its rings
    alone, and each of its rings must hold every device of the layout.
    Returns one message per failure, each naming the cell; an empty list is a pass."""
    root = Path(root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    folder = root / "build" / "check" / cell

    groups, failures = expected_groups(obj, cell)
    matched = sorted(obj.matched_groups())
    if obj.grouped and not matched:
        failures.append(f"nothing to judge: {cell} (the object has no matched group)")
    if not obj.grouped and not obj.geometry.rings:
        failures.append(f"nothing to judge: {cell} (the object has neither a matched group nor a ring)")

    try:
        layout = read_gds(cell, gds)
        found = devices(extract(cell, gds, folder))
    except (ExtractionError, KitError, ToolError, OSError) as error:
        return failures + [f"layout unreadable: {cell} ({first_line(error).removeprefix(f'{cell}: ')})"]

    if obj.grouped:
        array = [device for device in found if signature(device) in groups]
        parts = part_devices(obj, array)
        if not array:
            failures.append(f"nothing to judge: {cell} (no device of its groups in the layout)")
        if parts:
            failures += part_symmetry(cell, parts)
        else:
            failures += symmetry(cell, array, groups, matched)

        # only the rows of the matched array need dummies, so a row of switches beside it is left out
        failures += dummies(cell, [device for device in array if groups[signature(device)] in {*matched, "D"}],
                            obj)
    else:
        array = found
        parts = part_devices(obj, array)
        if not array:
            failures.append(f"nothing to judge: {cell} (no device in the layout)")
    for ring in obj.geometry.rings:
        failures += ring_failures(cell, layout, ring, array)

    # A composite holds no dummies or rings of its own, so each part's are judged on the part's devices and
    # named by the part's subcell.
    for prefix, (part, members, part_groups) in parts.items():
        owner = subcell_name(cell, prefix)
        row = [device for device in members if part_groups[signature(device)] in {*part.matched_groups(), "D"}]
        failures += dummies(owner, row, part)
        for ring in part.geometry.rings:
            failures += ring_failures(cell, layout, ring, members, owner)
    return failures


def part_symmetry(cell, parts):
    """The symmetry of each part's matched groups among themselves, each group named by the part's prefix
    and its name in the part, so that two parts' groups of one name are never judged together."""
    failures = []
    for prefix, (part, members, part_groups) in parts.items():
        named = {key: prefix + group for key, group in part_groups.items()}
        failures += symmetry(cell, members, named, [prefix + group for group in part.matched_groups()])
    return failures


def part_devices(obj, array):
    """For a composite, each part by its prefix as (part, its devices, its groups by the signature on the
    composite's nets). A device belongs to the part whose groups have its signature. A signature that several
    parts share, such as that of dummies on the rail, goes to the part whose block holds the device. An object
    without parts has none."""
    parts = getattr(obj, "parts", {})
    owners = {}
    groups = {}
    for prefix, part in parts.items():
        nets = obj.part_nets[prefix]
        groups[prefix] = {}
        for key, group in expected_groups(part, prefix)[0].items():
            if key[0] == "capacitor":
                mapped = ("capacitor", nets[key[1]], nets[key[2]])
            else:
                mapped = (nets[key[0]], frozenset(nets[net] for net in key[1]))
            groups[prefix][mapped] = group
            owners.setdefault(mapped, []).append(prefix)

    boxes = None
    found = {prefix: [] for prefix in parts}
    for device in array:
        prefixes = owners.get(signature(device), [])
        if len(prefixes) > 1:
            boxes = boxes or dict(obj.blocks())
            prefixes = [prefix for prefix in prefixes if within(device, boxes[prefix])]
        if len(prefixes) == 1:
            found[prefixes[0]].append(device)
    return {prefix: (part, found[prefix], groups[prefix]) for prefix, part in parts.items()}


def within(device, box):
    left, bottom, right, top = box
    return left <= device.x_nm <= right and bottom <= device.y_nm <= top


def expected_groups(obj, cell):
    """The groups' net signatures from the object to group: (gate, {diffusions}) of a MOS unit, and
    ("capacitor", top, bottom) of a MIM unit."""
    groups = {}
    failures = []
    for placed in obj.geometry.units:
        if placed.unit.kind == "mos":
            key = (placed.gate, frozenset((placed.drain, placed.source)))
        elif placed.unit.kind == "capacitor":
            key = ("capacitor", *placed.terminals)
        else:
            failures.append(f"cannot judge: {cell} {placed.group} (unit {placed.name} is neither a MOS device "
                            "nor a MIM unit)")
            continue
        if groups.setdefault(key, placed.group) != placed.group:
            failures.append(f"cannot judge: {cell} {groups[key]} {placed.group} (the groups share their nets)")
    return groups, failures


def signature(device):
    if device.kind == "capacitor":
        return ("capacitor", *device.plates)
    return device.gate, frozenset(device.diffusions)


def first_line(error):
    lines = [line for line in str(error).splitlines() if line.strip()]
    return lines[0] if lines else type(error).__name__


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def read_gds(cell, gds):
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractionError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"KLayout cannot read {gds}: {error}") from None
    if layout.cell(cell) is None:
        raise ExtractionError(f"{gds} holds no cell {cell}")
    return layout


def centroid(found):
    """The centroid of devices weighted by W or by area, in exact arithmetic."""
    weight = sum(Fraction(device.weight) for device in found)
    x = sum(Fraction(device.weight) * Fraction(device.x_nm) for device in found) / weight
    y = sum(Fraction(device.weight) * Fraction(device.y_nm) for device in found) / weight
    return x, y


def symmetry(cell, array, groups, matched):
    """Every two matched groups with centroids that coincide exactly in x and in y.

    The extracted places lie on the layout grid and are summed exactly, so one unit moved by one grid step
    fails. Each pair is compared directly, because a centre of all devices would move with a moved unit."""
    if not array:
        return [f"group missing: {cell} {group}" for group in matched]
    failures = []
    centroids = {}
    for group in matched:
        members = [device for device in array if groups[signature(device)] == group]
        if members:
            centroids[group] = centroid(members)
        else:
            failures.append(f"group missing: {cell} {group}")
    for first, second in combinations(sorted(centroids), 2):
        dx = centroids[second][0] - centroids[first][0]
        dy = centroids[second][1] - centroids[first][1]
        if dx or dy:
            failures.append(f"not centroid-symmetric: {cell} {first} {second} (centroid of {second} "
                            f"{float(dx):+.3f} nm in x, {float(dy):+.3f} nm in y from {first})")
    return failures


def lines_of(array, axis):
    """Devices in rows from the bottom (axis y) or columns from the left (axis x), each in order along it.

    A row holds the gates or caps whose spans in y overlap, and a column those whose spans in x overlap."""
    def span(device):
        if axis == "y":
            return device.y_nm - device.half_height, device.y_nm + device.half_height
        return device.x_nm - device.half_width, device.x_nm + device.half_width

    def along(device):
        return device.x_nm if axis == "y" else device.y_nm

    found = []
    for device in sorted(array, key=lambda device: span(device)[0]):
        low, high = span(device)
        if found and low < found[-1][1]:
            found[-1][1] = max(found[-1][1], high)
            found[-1][2].append(device)
        else:
            found.append([low, high, [device]])
    return [sorted(members, key=along) for _, _, members in found]


def rows(array):
    return lines_of(array, "y")


def dummies(cell, array, obj):
    """Each row's two ends hold the requested dummies, and in an array of more than one row so do the bottom
    and top ends of each column, so that the dummies border the array on every side."""
    rail = obj.rail
    dummy_units = [placed for placed in obj.geometry.units if placed.is_dummy]
    requested = getattr(obj, "dummies", 0)
    if not dummy_units or not requested:
        return []

    # a unit of nf fingers extracts as nf devices
    need = requested * max(placed.unit.nf for placed in dummy_units)

    def on_rail(device):
        if device.kind == "capacitor":
            return all(net == rail for net in device.plates)
        return device.gate == rail and device.body == rail and all(net == rail for net in device.diffusions)

    found_rows = rows(array)
    lines = [("row", "left", "right", found_rows)]
    if len(found_rows) > 1:
        lines.append(("column", "bottom", "top", lines_of(array, "x")))
    failures = []
    for name, start, finish, members in lines:
        for number, line in enumerate(members, 1):
            for side, end in ((start, line[:need]), (finish, line[::-1][:need])):
                held = 0
                for device in end:
                    if not on_rail(device):
                        break
                    held += 1
                if held < need:
                    failures.append(f"dummy missing: {cell} {name} {number} ({side} end holds {held} of {need} "
                                    f"dummy devices on {rail})")
    return failures


def ring_failures(cell, layout, ring, array, owner=None):
    """One named ring, read alone from its own subcell, judged on each layer. owner is the cell whose ring it
    is, the cell itself or a part's subcell in it, and names the ring's subcell and the failures."""
    name = ring.name
    owner = owner or cell
    if ring.tap not in IMPLANTS:
        return [f"cannot judge: {owner} {name} (tap {ring.tap!r} is not one of {', '.join(IMPLANTS)})"]
    ring_cell = layout.cell(f"{owner}_{name}")
    top = layout.cell(cell)
    if ring_cell is None:
        return [f"ring missing: {owner} {name} (no cell {owner}_{name} in the GDS)"]
    if ring_cell.cell_index() not in top.called_cells():
        return [f"ring missing: {owner} {name} ({owner}_{name} is not placed in {cell})"]

    def shapes(layer):
        found = top.begin_shapes_rec(layout.layer(*layer))
        found.unselect_all_cells()
        found.select_cells([ring_cell.cell_index(), *ring_cell.called_cells()])
        return db.Region(found)

    readings = {
        "tap": shapes(TAP) & shapes(IMPLANTS[ring.tap]),
        "li1": shapes(LI1),
        "met1": shapes(MET1),
    }
    failures = []
    for layer, region in readings.items():
        polygons = list(region.merged().each())
        holes = [polygon.holes() for polygon in polygons]
        if holes != [1]:
            failures.append(f"ring open: {owner} {name} on {layer} ({counted(len(polygons), 'polygon')} "
                            f"with {counted(sum(holes), 'hole')}, not one with one hole)")
            continue
        hole = db.Polygon(list(polygons[0].each_point_hole(0))).to_dtype(layout.dbu)
        outside = sorted((device for device in array
                          if not hole.inside(db.DPoint(device.x_nm / 1000, device.y_nm / 1000))),
                         key=lambda device: (device.y_nm, device.x_nm))
        if outside:
            failures.append(f"ring open: {owner} {name} on {layer} "
                            f"({counted(len(outside), 'device')} outside its hole, the bottom-left one at "
                            f"{outside[0].x_nm:.0f}, {outside[0].y_nm:.0f} nm)")
    return failures
