CODES = range(16)

# a unit near the channel's, the reference output and dc gain of the run log, and the deck's sweep
UNIT = 24e-6
REFERENCE = 1.5717364651e-3
GAIN = 3.96
POINTS = 5
SPACING = 2e-6

# the sweep's centre lies this far below Iphoff, so that the crossing falls between two points
MISS = 0.7e-6


def line(current, output, code):
    # the layout that ngspice 45 writes with wr_singlescale, wrdata and numdgt=10
    return f"{current: .10e} {output: .10e} {code: .10e} \n"


def weights():
    """The weight of each step between neighbouring codes in the least-squares slope over the codes.
    The slope of values with steps s is the sum of w[k] s[k], and the weights add up to 1."""
    middle = (len(CODES) - 1) / 2
    spread = sum((code - middle) ** 2 for code in CODES)
    return [sum(code - middle for code in CODES if code > step) / spread for step in CODES[:-1]]


def offsets(steps):
    """Iphoff of each code from code 0000 at 0 A and the steps between neighbouring codes."""
    values = [0.0]
    for step in steps:
        values.append(values[-1] + step)
    return values


def slope(steps):
    return sum(weight * step for weight, step in zip(weights(), steps))


def with_step(lower, lsb, unit=UNIT):
    """Steps of unit, except the one from code lower to lower + 1, which is lsb times the
    least-squares slope of the result. That slope is unit (1 - w) + x w with x the odd step,
    and x = lsb times it gives x."""
    weight = weights()[lower]
    odd = lsb * unit * (1 - weight) / (1 - lsb * weight)
    return [odd if step == lower else unit for step in CODES[:-1]]


def sweep(code, iphoff, output=None, points=POINTS, spacing=SPACING, miss=MISS):
    """Lines of one code's sweep about iphoff, with Iout = REFERENCE + GAIN (Iph - iphoff) unless
    output(Iph) is given."""
    output = output or (lambda current: REFERENCE + GAIN * (current - iphoff))
    centre = iphoff - miss
    currents = [centre + (index - (points - 1) / 2) * spacing for index in range(points)]
    return [line(current, output(current), code) for current in currents]


def run_log(reference=REFERENCE):
    """A run log as benches/dac.sp prints it, with iout_ref left out when reference is None."""
    lines = ["", "Circuit: * run at tt, 1.2 v, 20 c", "", "No. of Data Rows : 2"]
    if reference is not None:
        lines.append(f"iout_ref = {reference:.10e}")
    lines += [f"dc_gain = {GAIN:.10e}", "", "No. of Data Rows : 1", "No. of Data Rows : 5",
              "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)


def write(folder, steps, replaced=None, reference=REFERENCE):
    """dac.txt with the sweep of every code, each from its Iphoff, and run.log. replaced maps a
    code to its own list of lines, or to None to leave the code out."""
    replaced = replaced or {}
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for code, iphoff in zip(CODES, offsets(steps)):
        if code in replaced:
            rows += replaced[code] or []
        else:
            rows += sweep(code, iphoff)
    (folder / "dac.txt").write_text("".join(rows))
    (folder / "run.log").write_text(run_log(reference))
    return folder
