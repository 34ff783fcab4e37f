import statistics

# The layout of signoff sim's output, folders and files, as it wrote them for
# signoff sim signoff/channel.toml step --schematic --samples 2 --corner ss --at temp=100 --at vdd=1.32 --at code=15
WHERE = "ss code=15.0 temp=100.0 vdd=1.32"
FOLDER = "ss_code_15.0_temp_100.0_vdd_1.32"
NOMINAL = 10.03


def output(values, where=WHERE, nominal=NOMINAL):
    """What signoff sim prints, with the spread of settle_ns over the samples in values."""
    spread = (f"settle_ns={min(values):.5g}..{max(values):.5g}(sigma {statistics.stdev(values):.3g})"
              if len(values) > 1 else "settle_ns=nan")
    return "\n".join([
        f"step {where}: iphoff_ua=361.84, gain=3.9612, settle_ns={nominal:g}",
        f"step {where} mismatch: iphoff_ua=353.92..354.67(sigma 0.527), gain=3.9436..3.9696(sigma 0.0184), {spread}",
        f"row gain_step, met on the schematic: 3.9612 A/A (at least 3.8, at most 4.2) at {where}",
        f"row settling, met on the schematic: {nominal:g} ns (at most 15) at {where}",
        f"row settling_code15, met on the schematic: {nominal:g} ns (at most 15) at {where}",
        "Not a sign-off. Schematic of rx_channel; runs in build/probe/b/spec",
        "",
    ])


def post_log(value):
    return f"gain = 3.9436\nsettle_ns = {value}\n"


def write(folder, values, where=WHERE, runs=FOLDER, nominal=NOMINAL):
    """The spec folder of one signoff sim run, with sample n's post.log printing values[n - 1]."""
    spec = folder / "spec"
    for index, value in enumerate([nominal, *values]):
        run = spec / "step" / (f"{runs}_sample_{index}" if index else runs)
        run.mkdir(parents=True)
        (run / "post.log").write_text(post_log(f"{value:.3f}"))
    rows = [("row", "where", "value", "unit", "netlist"),
            ("gain_step", where, "3.9612", "A/A", "schematic"),
            ("settling", where, f"{nominal:g}", "ns", "schematic"),
            ("settling_code15", where, f"{nominal:g}", "ns", "schematic")]
    (spec / "values.csv").write_text("".join(",".join(row) + "\r\n" for row in rows))
    return folder
