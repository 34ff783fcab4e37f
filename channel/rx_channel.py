from reversebiascells import (CapBank, Composite, DeviceRow, GuardRing, Mirror, SwitchedArray, UnitArray, magic,
                              router, unit)
from reversebiascells.composite import BLOCK_GAP, block_box, single_box, single_pins, tub_pins
from reversebiascells.geometry import GRID_NM
from reversebiascells.tub import NWELL_CLEARANCE

PORTS = ("VDD", "VSS", "IN", "OUT", "IREF", "X0", "X1", "X2", "X3", "C0", "C1", "C2")
DIRECTIONS = {"VDD": "supply", "VSS": "supply", "IREF": "input", "OUT": "output",
              **{f"X{bit}": "input" for bit in range(4)}, **{f"C{bit}": "input" for bit in range(3)}}

# CapBank code C0 C1 C2 with the shortest settling at 1.0 pF; every bench drives it
CAPBANK_CODE = (0, 0, 0)

# one bias unit of 25 uA; every NMOS sink, the offset units and the IREF diode share its finger
BIAS_FINGER = dict(w=8, l=1)
IB_UNITS = 14
TAIL_UNITS = 2
FOLD_BIAS_FINGERS = 5

# PMOS current sources of 25 uA at a low current density, for at most 0.1 V saturation voltage
SOURCE_FINGER = dict(w=10, l=1)
SOURCE_FINGERS = 16

# output mirror unit, set by the pair bench (a longer L lowers gm/Id, which sets the gain mismatch)
MIRROR_FINGER = dict(w=15, l=1.1)
MIRROR_FINGERS = 8

# The cascodes keep L = 0.5 um, because their gates load VBC and their mismatch hardly moves the gain.
CASCODE_FINGER = dict(w=15, l=0.5)

# The cascode bias runs at four source units. VBC recovers from the output's swing through XMCR and
# XMCU, and at 25 uA that recovery was the slowest tail of the step response. XMCR is the cascodes' device
# and XMCU the mirror unit's, in triode with its gate on VBC, so the step that XMCU sets under XMCR follows
# the A unit's saturation voltage over process and temperature. Its width centres VBC between the A unit's
# saturation at the most mirror current and XMPC's at 1.08 V. A resistor in its place followed the resistor
# corner, and its mismatch moved VBC by 45 mV sigma (design review V1).
CASCODE_BIAS_UNITS = 4
CASCODE_BIAS_FINGER = dict(w=10, l=0.5)
CASCODE_STEP_FINGER = dict(w=5.4, l=1.1)

# The fold cascode's bias diode is wide enough to leave XMF2 room above its saturation voltage at ff,
# 100 C, 1.08 V with Ipheff +150 uA, where the fold has the least room. A wider diode takes that room from
# XMF1 and lowers the fold current.
FOLD_CASCODE_DIODE = dict(w=11.5, l=1.5, nf=3)

# The IN reference is a diode of the bias unit's device at 6.7 times the unit's current density, on a
# replica of one offset switch unit. The booster holds IN one lvt level shift below the top of this stack,
# so IN moves with the transistor corner as the sinks' saturation voltage does, and no resistor sets it
# (third review, T1).
REFERENCE_FINGER = dict(w=2.4, l=1)

# offset sink switch unit, one for each bias unit of the offset sink
SWITCH_FINGER = dict(w=5, l=0.15)

INPUT_FINGER = dict(w=10, l=0.15)
INPUT_FINGERS = 16
SHIFT_FINGER = dict(w=10, l=0.5)
SHIFT_FINGERS = 2


def bias_unit(fingers):
    return unit("nfet_01v8", nf=fingers, **BIAS_FINGER)


def source_unit(units=1):
    return unit("pfet_01v8_lvt", nf=units * SOURCE_FINGERS, **SOURCE_FINGER)


# one switch unit for each offset unit, so every bit has the same switch drop
def switch_unit():
    return unit("nfet_01v8_lvt", **SWITCH_FINGER)


def input_unit():
    return unit("nfet_01v8_lvt", nf=INPUT_FINGERS, **INPUT_FINGER)


# the booster's level shifts and its NMOS pair
def shift_unit():
    return unit("nfet_01v8_lvt", nf=SHIFT_FINGERS, **SHIFT_FINGER)


def dac4():
    """The offset sink: 15 bias units in binary groups, switched onto IN by X0 to X3, in a ptap ring."""
    array = UnitArray(bias_unit(2), bits=4, centroid=True, dummies=1)
    sink = SwitchedArray(array, switch_unit(), output="IN", bias="BIAS")
    GuardRing(around=[sink], tap="ptap")
    return sink


def capbank3():
    """The CapBank on G1: 7 of 7 x 7 um MIM units in three binary groups with a border of dummy units, each
    unit switched to VSS by its own switch, in a ptap ring."""
    bank = CapBank("cap_mim_m3_1", w=7, l=7, bits=3, switch=unit("nfet_01v8_lvt", w=4, l=0.15))
    GuardRing(around=[bank], tap="ptap")
    return bank


# the fold source's devices, and its bias diodes, as rx_channel nets them
FOLD_SOURCE = dict(w=10, l=0.7, nf=130)
FOLD_CASCODE = dict(w=10, l=0.35, nf=90)
FOLD_DIODE = dict(w=10, l=0.7, nf=10)
FOLD_PORTS = ("D1", "PBF", "PBC", "VDD")


def fold_source():
    """The cascoded fold source and its two bias diodes in one row, in one n-well inside an ntap ring. The row
    reads XFD, XF1, XF2, XCD from the left, so that PBF and FS each join neighbours and D1 runs over
    XCD alone to its pin right of the row. Added to rx_channel with the prefix M, they become XMFD, XMF1,
    XMF2 and XMCD."""
    row = DeviceRow([
        ("XFD", unit("pfet_01v8_lvt", **FOLD_DIODE), "PBF", "PBF", "VDD", "VDD"),
        ("XF1", unit("pfet_01v8_lvt", **FOLD_SOURCE), "FS", "PBF", "VDD", "VDD"),
        ("XF2", unit("pfet_01v8_lvt", **FOLD_CASCODE), "D1", "PBC", "FS", "VDD"),
        ("XCD", unit("pfet_01v8_lvt", **FOLD_CASCODE_DIODE), "PBC", "PBC", "VDD", "VDD"),
    ], ports=FOLD_PORTS)
    GuardRing(around=[row], tap="ntap")
    return row


def rx_channel():
    cell = Composite(PORTS, DIRECTIONS)

    # reference and NMOS sinks
    cell.device("XMREF", bias_unit(2), "IREF", "IREF", "VSS", "VSS")
    cell.device("XMIB", bias_unit(2 * IB_UNITS), "IN", "IREF", "VSS", "VSS")
    cell.device("XMTAIL", bias_unit(2 * TAIL_UNITS), "TAIL", "IREF", "VSS", "VSS")
    cell.device("XMNB", bias_unit(2), "PB", "IREF", "VSS", "VSS")
    cell.device("XMNF", bias_unit(FOLD_BIAS_FINGERS), "PBF", "IREF", "VSS", "VSS")
    cell.device("XMNC", bias_unit(2), "PBC", "IREF", "VSS", "VSS")

    # offset sink
    offset = {"IN": "IN", "BIAS": "IREF", "VSS": "VSS"} | {f"X{bit}": f"X{bit}" for bit in range(4)}
    cell.add(dac4(), "off_", offset)

    # PMOS sources from the bias line PB
    cell.device("XMPB", source_unit(), "PB", "PB", "VDD", "VDD")
    cell.device("XMPS1", source_unit(), "SH1", "PB", "VDD", "VDD")
    cell.device("XMPS2", source_unit(), "SH2", "PB", "VDD", "VDD")
    cell.device("XMLOAD", source_unit(), "G1", "PB", "VDD", "VDD")
    cell.device("XMPC", source_unit(CASCODE_BIAS_UNITS), "VBC", "PB", "VDD", "VDD")

    # input device in its own p-well, body on IN
    cell.device("XM1", input_unit(), "D1", "G1", "IN", "IN")

    # booster: a diode level shift on IN and the IN reference drive an NMOS pair loaded on G1
    shift = shift_unit()
    cell.device("XMSH1", shift, "SH1", "SH1", "IN", "VSS")
    cell.device("XMRU", unit("nfet_01v8", **REFERENCE_FINGER), "SH2", "SH2", "RSW", "VSS")
    cell.device("XMRS", switch_unit(), "RSW", "VDD", "VSS", "VSS")
    cell.device("XMP1", shift, "G1", "SH1", "TAIL", "VSS")
    cell.device("XMP2", shift, "VDD", "SH2", "TAIL", "VSS")

    # CapBank on G1
    cell.add(capbank3(), "cb_", {"TOP": "G1", "C0": "C0", "C1": "C1", "C2": "C2", "VSS": "VSS"})

    # fold source, cascoded, and its bias
    cell.add(fold_source(), "M", {net: net for net in (*FOLD_PORTS, "FS")})

    # output mirror under low-voltage cascodes, and the cascode bias
    cell.add(output_mirror(), "om_", {"G": "D1", "DA": "NA", "DB": "NB", "VSS": "VSS"})
    cell.device("XMCA", unit("nfet_01v8_lvt", nf=MIRROR_FINGERS, **CASCODE_FINGER), "D1", "VBC", "NA", "VSS")
    cell.device("XMCB", unit("nfet_01v8_lvt", nf=4 * MIRROR_FINGERS, **CASCODE_FINGER), "OUT", "VBC", "NB", "VSS")
    cell.device("XMCR", unit("nfet_01v8_lvt", nf=CASCODE_BIAS_UNITS, **CASCODE_BIAS_FINGER), "VBC", "VBC", "NRC", "VSS")
    cell.device("XMCU", unit("nfet_01v8_lvt", **CASCODE_STEP_FINGER), "NRC", "VBC", "VSS", "VSS")
    channel_floorplan(cell)
    return cell


INPUT_PORTS = ("IN", "G1", "D1", "VSH", "BIAS", "X0", "X1", "X2", "X3", "VDD", "VSS")
INPUT_DIRECTIONS = {"G1": "input", "D1": "output", "BIAS": "input", "VDD": "supply", "VSS": "supply",
                    **{f"X{bit}": "input" for bit in range(4)}}

# DC currents at 100 C in mA: IN carries the input bias sink and dac4 at code 1111, D1 M1 at its largest current
INPUT_CURRENTS = {"IN": 0.8, "D1": 0.7, "VSS": 0.8, "VSH": 0.03, "BIAS": 0.01}

# The lower channel holds the offset code X0 to X3, whose pins face it, and the upper channel the seven other
# nets, each with one spare track. dac4 has IN on its top edge over X0 on its bottom edge, so their wires leave
# it on opposite sides.
CODE_CHANNEL = 4200
INPUT_CHANNEL = 6000
MARGIN = 1000


def _size(box):
    left, bottom, right, top = box
    return right - left, top - bottom


def rx_input():
    """The input block: M1 in its deep n-well tub with its body on IN, the input bias sink, dac4 and the level
    shift on IN. dac4 lies between two routing channels, and the single devices above the upper one, with M1
    over dac4's IN pin between the level shift and the sink, so that IN's wires stay short."""
    cell = Composite(INPUT_PORTS, INPUT_DIRECTIONS)
    cell.device("XM1", input_unit(), "D1", "G1", "IN", "IN")
    cell.device("XMIB", bias_unit(2 * IB_UNITS), "IN", "BIAS", "VSS", "VSS")
    offset = dac4()
    cell.add(offset, "off_", {"IN": "IN", "BIAS": "BIAS", "VSS": "VSS"} | {f"X{bit}": f"X{bit}" for bit in range(4)})
    cell.device("XMSH1", shift_unit(), "VSH", "VSH", "IN", "VSS")
    for net, current in INPUT_CURRENTS.items():
        cell.current(net, current)

    singles = {placed.name: _size(single_box(placed)) for placed in cell.singles()}
    dac_width, dac_height = _size(block_box(offset))
    row = max(height for _, height in singles.values())

    # The level shift, M1 and the sink lie from left to right, M1's IN pin over dac4's. Their wires then share
    # one column, as two wires of one net closer than the metal 3 spacing would break it.
    dac_x = MARGIN
    dac_y = MARGIN + CODE_CHANNEL
    dac_in = next(x for net, x, _, _ in magic.landings(offset.route()) if net == "IN") - block_box(offset)[0]
    m1 = next(placed for placed in cell.singles() if placed.name == "XM1")
    tub_in = next(x for net, x, _ in tub_pins(m1) if net == "IN")
    tub_x = dac_x + dac_in - tub_in
    shift_x = tub_x - NWELL_CLEARANCE - singles["XMSH1"][0]
    sink_x = tub_x + singles["XM1"][0] + NWELL_CLEARANCE
    row_y = dac_y + dac_height + INPUT_CHANNEL
    width = max(dac_x + dac_width, sink_x + singles["XMIB"][0]) + MARGIN
    cell.outline(width, row_y + row + MARGIN)
    cell.channel(MARGIN, CODE_CHANNEL)
    cell.place("off_", dac_x, dac_y)
    cell.channel(dac_y + dac_height, INPUT_CHANNEL)
    cell.place("XMSH1", shift_x, row_y)
    cell.place("XM1", tub_x, row_y)
    cell.place("XMIB", sink_x, row_y)
    return cell


OUTPUT_PORTS = ("D1", "OUT", "VBC", "VSS")
OUTPUT_DIRECTIONS = {"D1": "input", "OUT": "output", "VBC": "input", "VSS": "supply"}

# DC currents at 100 C in mA. OUT and NB carry the four B units at the most mirror current, D1 and NA the A unit
# at M1's largest current, VBC and NRC the cascode bias. VSS takes all three.
OUTPUT_CURRENTS = {"OUT": 2.2, "NB": 2.2, "D1": 0.7, "NA": 0.7, "VBC": 0.1, "NRC": 0.1, "VSS": 3.0}

# The mirror's rail carries both sides of the mirror and XMCU's source the cascode bias, while the cascodes'
# and XMCR's bodies carry no DC current, so their wires on VSS keep the width of one track.
OUTPUT_PIN_CURRENTS = {("VSS", "om_"): 2.9, ("VSS", "XMCU"): 0.1, ("VSS", "XMCA"): 0, ("VSS", "XMCB"): 0,
                       ("VSS", "XMCR"): 0}

# one spare track above the eleven that the currents take
OUTPUT_CHANNEL = 8700


def output_mirror():
    """The output mirror 1:4 under its cascodes: A is one unit and B four, in the order D B B A B B D, with
    the gates on G and no diode, in a ptap ring."""
    mirror = Mirror("nfet_01v8_lvt", nf=MIRROR_FINGERS, ratio="1:4", pattern="ABBA", dummies=1, diode=False,
                    source_strap=True, **MIRROR_FINGER)
    GuardRing(around=[mirror], tap="ptap")
    return mirror


def rx_output():
    """The output block: the output mirror in its ring, its cascodes XMCA and XMCB, and the cascode bias XMCR
    on XMCU. The mirror lies under one routing channel and the four single devices over it, XMCB left of the
    mirror's middle and XMCA right of it, so that NA, NB and D1 cross the channel over the mirror's pins."""
    cell = Composite(OUTPUT_PORTS, OUTPUT_DIRECTIONS)
    mirror = output_mirror()
    cell.add(mirror, "om_", {"G": "D1", "DA": "NA", "DB": "NB", "VSS": "VSS"})
    cell.device("XMCA", unit("nfet_01v8_lvt", nf=MIRROR_FINGERS, **CASCODE_FINGER), "D1", "VBC", "NA", "VSS")
    cell.device("XMCB", unit("nfet_01v8_lvt", nf=4 * MIRROR_FINGERS, **CASCODE_FINGER), "OUT", "VBC", "NB", "VSS")
    cell.device("XMCR", unit("nfet_01v8_lvt", nf=CASCODE_BIAS_UNITS, **CASCODE_BIAS_FINGER), "VBC", "VBC", "NRC",
                "VSS")
    cell.device("XMCU", unit("nfet_01v8_lvt", **CASCODE_STEP_FINGER), "NRC", "VBC", "VSS", "VSS")
    for net, current in OUTPUT_CURRENTS.items():
        cell.current(net, current)
    for (net, block), current in OUTPUT_PIN_CURRENTS.items():
        cell.current(net, current, block)

    singles = {placed.name: _size(single_box(placed)) for placed in cell.singles()}
    mirror_width, mirror_height = _size(block_box(mirror))
    row = max(height for _, height in singles.values())

    # The mirror's pins land near its middle, and their wires rise through the channel, so the cascodes leave
    # a gap over them, reckoned from their landings with their via arrays. XMCB's NB label and XMCA's D1 pin, the
    # nearest, then keep the metal 3 spacing from them, and XMCB's pins that move to room for their arrays move
    # away from the gap.
    nets = {"G": "D1", "DA": "NA", "DB": "NB", "VSS": "VSS"}
    rising = {net: (cell.wire_reach("om_", name), True) for net, name in nets.items()}
    cuts = {net: cell.pin_cuts("om_", name) for net, name in nets.items()}
    offset = MARGIN - block_box(mirror)[0]
    feet = [(x + offset, max(rising[net][0], magic.FOOT))
            for net, x, *_ in magic.landing_rooms(mirror.route(), block_box(mirror), cuts, rising)]
    gap_left = min(x - foot for x, foot in feet) - router.WIRE_GAP - magic.FOOT
    gap_right = max(x + foot for x, foot in feet) + router.WIRE_GAP + magic.FOOT
    pins = {placed.name: [x for _, x, _, _ in single_pins(placed, -single_box(placed)[0], 0)]
            for placed in cell.singles()}

    row_y = MARGIN + mirror_height + OUTPUT_CHANNEL
    cell.outline(mirror_width + 2 * MARGIN, row_y + row + MARGIN)
    cell.place("om_", MARGIN, MARGIN)
    cell.channel(MARGIN + mirror_height, OUTPUT_CHANNEL)
    cell.place("XMCB", (gap_left - max(pins["XMCB"])) // GRID_NM * GRID_NM, row_y)
    x = -(-(gap_right - min(pins["XMCA"])) // GRID_NM) * GRID_NM
    for name in ("XMCA", "XMCR", "XMCU"):
        cell.place(name, x, row_y)
        x += singles[name][0] + BLOCK_GAP
    cell.no_route("om_")
    return cell


# DC currents at 100 C in mA. OUT and NB carry the B units at the most mirror current, D1 and NA M1's largest
# current, IN the input bias sink and dac4 at code 1111, VDD the fold source, the cascode bias and the bias
# sources together.
CHANNEL_CURRENTS = {"OUT": 2.2, "NB": 2.2, "D1": 0.7, "NA": 0.7, "FS": 0.7, "IN": 0.8, "VDD": 3.0, "VSS": 4.0,
                    "VBC": 0.1, "NRC": 0.1, "TAIL": 0.05, "PBF": 0.07, "VSS_OUT": 2.9, "VSS_BIAS": 1.1, "VSS_BODY": 0.01}

# Wires from VDD pins that carry less than the whole supply. The router sizes a branch's wires by the branch's
# current alone, so VSS's pins are sized by their branches.
CHANNEL_PIN_CURRENTS = {("VDD", "XMRS"): 0, ("VDD", "XMP2"): 0.05, ("VDD", "XM1"): 0, ("VDD", "M"): 0.8,
                        ("VDD", "XMPC"): 0.1, ("VDD", "XMPB"): 0.03, ("VDD", "XMPS1"): 0.03, ("VDD", "XMPS2"): 0.03,
                        ("VDD", "XMLOAD"): 0.03}

# The output mirror returns to the VSS pin on a branch of its own, and the reference, the sinks and the bias
# sinks on a second that carries bias current alone (third review, T2). The bodies, which carry no DC current,
# share a third. The B cascode's body joins them, as a wire of the output branch's width from it would touch
# its NB wire.
VSS_BRANCHES = {"VSS_OUT": ("om_",),
                "VSS_BIAS": ("XMREF", "XMIB", "off_", "XMTAIL", "XMNB", "XMNF", "XMNC", "XMRS", "XMCU"),
                "VSS_BODY": ("XMSH1", "XMRU", "XMP1", "XMP2", "XMCA", "XMCB", "XMCR", "cb_")}

# The bias branch carries about 1.1 mA past the reference diode and the sinks that copy it. A source of a
# sink that sits 1 mV from the diode's moves its current by about 2 %, so the branch's tracks are sized for
# their drop.
VSS_TRACKS = {"VSS_BIAS": 16}

CHANNEL_ROWS = [
    ["off_", "XMREF", "XMTAIL", "XMNB", "XMNF", "XMNC", "om_"],
    ["XMSH1", "XM1", "XMIB", "XMP1", "XMP2", "XMRU", "XMRS", "XMPS1", "XMPS2", "XMCB", "XMCA", "XMCR", "XMCU"],
    ["XMLOAD", "XMPB", "XMPC", "cb_"],
    ["M"],
]
CHANNEL_HEIGHTS = [4200, 25000, 14000, 10000, 6000]

# room left of a block beyond the least gap, so that its wires clear those of the row below or above
CHANNEL_ROOM = {"XMRU": 2000, "XMLOAD": 3000, "XMPS1": 2000}

# The fold source has its pins at its right end, so its row ends right of the others, and the wires from those
# pins come down clear of the rows below and right of the ties of VSS's branches.
FOLD_SHIFT = 12000

# room right of the rows for the ties of VSS's branches, which lie right of every wire of VSS
TIE_ROOM = 5000


def channel_floorplan(cell):
    """Rows of blocks between routing channels, from the bottom: dac4, the reference and sinks and the output
    mirror; M1 with the input sink, the booster and the output block's single devices; the CapBank with the
    PMOS sources; the fold source."""
    for net, current in CHANNEL_CURRENTS.items():
        cell.current(net, current)
    for (net, block), current in CHANNEL_PIN_CURRENTS.items():
        cell.current(net, current, block)
    for name, blocks in VSS_BRANCHES.items():
        cell.branch("VSS", name, blocks)
    for name, count in VSS_TRACKS.items():
        cell.tracks(name, count)

    sizes = {prefix: _size(block_box(part)) for prefix, part in cell.parts.items()}
    sizes |= {placed.name: _size(single_box(placed)) for placed in cell.singles()}
    tubs = {placed.name for placed in cell.singles() if placed.body == placed.source and placed.body != "VSS"}

    def gap(first, second):
        return NWELL_CLEARANCE if {first, second} & tubs else BLOCK_GAP

    def row_width(row):
        return sum(sizes[name][0] for name in row) + sum(gap(a, b) for a, b in zip(row, row[1:]))

    width = max(row_width(row) for row in CHANNEL_ROWS)

    # The output mirror's pins rise through the channel above it and the row over it, so XMCB ends left of
    # their wires and XMCA begins right of them, as in rx_output.
    mirror = cell.parts["om_"]
    mirror_x = MARGIN + width - sizes["om_"][0]
    nets = cell.part_nets["om_"]
    rising = {net: (router.half_width(cell.currents, name, "om_"), True) for net, name in nets.items()}
    offset = mirror_x - block_box(mirror)[0]
    feet = [(x + offset, max(rising[net][0], magic.FOOT)) for net, x, _, _ in magic.landings(mirror.route(), rising)]
    gap_left = min(x - foot for x, foot in feet) - router.WIRE_GAP - magic.FOOT
    gap_right = max(x + foot for x, foot in feet) + router.WIRE_GAP + magic.FOOT
    pins = {placed.name: [x for _, x, _, _ in single_pins(placed, -single_box(placed)[0], 0)]
            for placed in cell.singles()}
    fixed = {"om_": mirror_x,
             "XMCB": (gap_left - max(pins["XMCB"])) // GRID_NM * GRID_NM,
             "XMCA": -(-(gap_right - min(pins["XMCA"])) // GRID_NM) * GRID_NM}

    y = MARGIN
    for number, (row, height) in enumerate(zip(CHANNEL_ROWS, CHANNEL_HEIGHTS)):
        cell.channel(y, height)
        y += height
        x = MARGIN + (width + FOLD_SHIFT - row_width(row) if number == len(CHANNEL_ROWS) - 1 else 0)
        previous = None
        for name in row:
            if previous is not None:
                x += gap(previous, name)
            x = max(x + CHANNEL_ROOM.get(name, 0), fixed.get(name, x))
            cell.place(name, x, y)
            x += sizes[name][0]
            previous = name
        y += max(sizes[name][1] for name in row)
    cell.channel(y, CHANNEL_HEIGHTS[-1])
    y += CHANNEL_HEIGHTS[-1]
    cell.outline(width + max(FOLD_SHIFT, TIE_ROOM) + 2 * MARGIN, y + MARGIN)
    cell.no_route("om_")
    cell.no_route("cb_")
