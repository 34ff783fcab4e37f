import sys

from printed import printed_once, run_log

# operating points as the deck names them, Ipheff in uA and offset code
POINTS = {"m150_c6": (-150, 6), "p150_c6": (150, 6), "m150_c15": (-150, 15), "p150_c15": (150, 15)}

NODES = ("vdd", "vin", "vout", "vg1", "vd1", "vna", "vnb", "vtail", "vsh1", "vsh2", "vfs", "vvbc")
SATURATION = ("vdsat_mib", "vdsat_mtail", "vdsat_mcb", "vdsat_mload", "vdsat_mf1", "vdsat_mf2",
              "vdsat_mps1", "vdsat_mps2", "vdsat_ma", "vdsat_mpc")


class HeadroomError(Exception):
    pass


def bits(code):
    return [bit for bit in range(4) if code >> bit & 1]


def quantities(code):
    offset = [name for bit in bits(code) for name in (f"vdsat_u{bit}", f"vds_ms{bit}")]
    return [*NODES, *SATURATION, *offset]


def margins(value, code):
    """Each margin in V at one operating point, from the node voltages and device voltages in V."""
    offset = max(value[f"vdsat_u{bit}"] + value[f"vds_ms{bit}"] for bit in bits(code))
    vdd = value["vdd"]
    return {
        "in_mv": value["vin"] - 0.1 - max(value["vdsat_mib"], offset),
        "g1_mv": vdd - value["vdsat_mload"] - value["vg1"],
        "m1_mv": value["vd1"] - value["vin"] - 0.15,
        "fold_mv": vdd - value["vd1"] - (value["vdsat_mf1"] + value["vdsat_mf2"]),
        "drains_mv": 0.02 - abs(value["vna"] - value["vnb"]),
        "out_mv": value["vout"] - value["vnb"] - value["vdsat_mcb"] - 0.2,
        "tail_mv": value["vtail"] - value["vdsat_mtail"],
        "shift_mv": min(vdd - value["vsh1"] - value["vdsat_mps1"], vdd - value["vsh2"] - value["vdsat_mps2"]),
        "mirror_mv": value["vna"] - value["vdsat_ma"],
        "fold_cascode_mv": value["vfs"] - value["vd1"] - value["vdsat_mf2"],
        "bias_mv": vdd - value["vvbc"] - value["vdsat_mpc"],
    }


def measure(text):
    """{figure: (smallest margin in mV, point where it occurs)} over every operating point."""
    names = [f"{quantity}_{point}" for point, (_, code) in POINTS.items() for quantity in quantities(code)]
    try:
        found = printed_once(text, names)
    except ValueError as error:
        raise HeadroomError(error) from None

    worst = {}
    for point, (_, code) in POINTS.items():
        value = {quantity: found[f"{quantity}_{point}"] for quantity in quantities(code)}

        # ngspice gives the vdsat and vds of a PMOS as positive magnitudes. A negative value
        # would make a margin look larger than it is, so it stops the run.
        if negative := [f"{name}_{point}" for name in value if name.startswith(("vdsat", "vds_")) and value[name] < 0]:
            raise HeadroomError(f"negative saturation or drain-source voltage: {', '.join(negative)}")

        for figure, margin in margins(value, code).items():
            if figure not in worst or margin * 1e3 < worst[figure][0]:
                worst[figure] = (margin * 1e3, point)
    return worst


def main(arguments):
    text = run_log(arguments, "headroom")
    try:
        worst = measure(text)
    except HeadroomError as error:
        sys.exit(f"headroom: {error}")

    for figure, (margin, _) in worst.items():
        print(f"{figure} = {margin:.2f}")
    for figure, (_, point) in worst.items():
        ipheff, code = POINTS[point]
        print(f"note: {figure} is least at Ipheff {ipheff:+d} uA and offset code {code:04b}")


if __name__ == "__main__":
    main(sys.argv)
