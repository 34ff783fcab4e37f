from channel import PORTS, rx_channel


def test_ports_in_the_architecture_order():
    assert rx_channel().port_order == PORTS == (
        "VDD", "VSS", "IN", "OUT", "IREF", "X0", "X1", "X2", "X3", "C0", "C1", "C2")


def test_only_kit_devices():
    for placed in rx_channel().geometry.units:
        assert placed.unit.device.model.startswith("sky130_fd_pr__"), placed.name


def test_every_pfet_at_least_350_nm_long():
    pfets = [placed for placed in rx_channel().geometry.units if placed.unit.device.name.startswith("pfet")]
    assert pfets
    short = [placed.name for placed in pfets if placed.unit.l < 0.35]
    assert not short


def test_input_device_body_on_in():
    m1 = next(placed for placed in rx_channel().geometry.units if placed.name == "XM1")
    assert (m1.drain, m1.gate, m1.source, m1.body) == ("D1", "G1", "IN", "IN")


def test_offset_sink_has_fifteen_units_in_binary_groups():
    units = [placed for placed in rx_channel().geometry.units
             if placed.name.startswith("Xoff_U")]
    counts = {}
    for placed in units:
        counts[placed.drain] = counts.get(placed.drain, 0) + 1
    assert counts == {"off_U0": 1, "off_U1": 2, "off_U2": 4, "off_U3": 8}


def test_offset_switch_width_follows_the_bit():
    width = {}
    for placed in rx_channel().geometry.units:
        if placed.name.startswith("Xoff_S"):
            assert (placed.drain, placed.source) == ("IN", f"off_U{placed.gate[1]}")
            width[placed.gate] = width.get(placed.gate, 0) + placed.unit.total_width
    assert width == {"X0": 5, "X1": 10, "X2": 20, "X3": 40}
