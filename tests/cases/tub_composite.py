from reversebiascells import Composite, resistor_unit, unit
from reversebiascells.composite import BLOCK_GAP, single_box
from reversebiascells.tub import NWELL_CLEARANCE

CELL = "tub_composite"

# DC currents at 100 C in mA: M1 at its largest current, Ib + Iphoff - Iph, and the cascode bias through XRRC
CURRENTS = {"D1": 0.45, "IN": 0.45, "NRC": 0.1, "VSS": 0.55}

# the routing channel holds one track for each of the seven ports, and one spare
CHANNEL = 6000
MARGIN = 1000


def size(cell, name):
    left, bottom, right, top = single_box(next(placed for placed in cell.singles() if placed.name == name))
    return right - left, top - bottom


def tub_sink_resistor(gap=NWELL_CLEARANCE):
    """The channel's M1 in its deep n-well tub with its body on IN, the input bias sink XMIB on VSS beside the
    tub, gap nm from its outline, and the cascode bias resistor XRRC above a routing channel that runs over
    both. IN joins M1 and XMIB, and VSS joins XMIB and XRRC. VDD holds only the tub's n-well ring."""
    cell = Composite(("D1", "G1", "IN", "IREF", "NRC", "VDD", "VSS"),
                     {"IREF": "input", "VDD": "supply", "VSS": "supply"})
    cell.device("XM1", unit("nfet_01v8_lvt", w=10, l=0.15, nf=16), "D1", "G1", "IN", "IN")
    cell.device("XMIB", unit("nfet_01v8", w=8, l=1, nf=2), "IN", "IREF", "VSS", "VSS")
    cell.resistor("XRRC", resistor_unit("res_xhigh_po_0p35", l=0.55), "NRC", "VSS", "VSS")
    for net, current in CURRENTS.items():
        cell.current(net, current)

    tub_width, tub_height = size(cell, "XM1")
    sink_width, sink_height = size(cell, "XMIB")
    resistor_width, resistor_height = size(cell, "XRRC")
    sink_x = MARGIN + tub_width + gap
    resistor_x = sink_x + sink_width + BLOCK_GAP
    channel_y = MARGIN + max(tub_height, sink_height)
    cell.outline(resistor_x + resistor_width + MARGIN, channel_y + CHANNEL + resistor_height + MARGIN)
    cell.place("XM1", MARGIN, MARGIN)
    cell.place("XMIB", sink_x, MARGIN)
    cell.channel(channel_y, CHANNEL)
    cell.place("XRRC", resistor_x, channel_y + CHANNEL)
    return cell


def tub_neighbours():
    """M1 in its tub with a pfet's n-well to its right and the cascode bias resistor above it, both at the
    tub's n-well clearance, and no routing channel."""
    cell = Composite(("D1", "G1", "IN", "P", "NRC", "VDD", "VSS"), {"VDD": "supply", "VSS": "supply"})
    cell.device("XM1", unit("nfet_01v8_lvt", w=10, l=0.15, nf=16), "D1", "G1", "IN", "IN")
    cell.device("XMP", unit("pfet_01v8_lvt", w=2, l=0.5), "P", "G1", "VDD", "VDD")
    cell.resistor("XRRC", resistor_unit("res_xhigh_po_0p35", l=0.55), "NRC", "VSS", "VSS")

    tub_width, tub_height = size(cell, "XM1")
    pfet_width, _ = size(cell, "XMP")
    _, resistor_height = size(cell, "XRRC")
    cell.outline(tub_width + NWELL_CLEARANCE + pfet_width, tub_height + NWELL_CLEARANCE + resistor_height)
    cell.place("XM1", 0, 0)
    cell.place("XMP", tub_width + NWELL_CLEARANCE, 0)
    cell.place("XRRC", 0, tub_height + NWELL_CLEARANCE)
    return cell
