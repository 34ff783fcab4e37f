LOW = -150e-6
HIGH = 150e-6
WIDTH = 120e-6
STEP = 2e-6

# Iphoff, gain and output near the channel's at tt, 20 C and 1.2 V
IPHOFF = 143.12870971e-6
GAIN = 3.92
LEVEL = 1.56e-3

# points on each side of a window's centre, 120 uA in 2 uA steps
HALF = round(WIDTH / STEP / 2)


def grid(low=LOW, high=HIGH, step=STEP):
    """Ipheff of each point of a sweep from low to high in A."""
    count = round((high - low) / step) + 1
    return [low + index * step for index in range(count)]


def straight(gain=GAIN):
    return lambda current: LEVEL + gain * current


def quadratic(curvature, gain=GAIN):
    return lambda current: LEVEL + gain * current + curvature * current ** 2


# For y = a x + c x^2 over a window of n = 2K + 1 points a step h apart with its centre at m,
# write x = m + u with u from -K h to K h. Then x^2 = m^2 + 2 m u + u^2. The points lie symmetric
# about u = 0, so the least-squares line of u^2 over them is flat at the mean of u^2, which is
# h^2 K (K + 1) / 3. The line of the window is therefore
#     L(x) = a x + c (m^2 + 2 m u + h^2 K (K + 1) / 3), of slope a + 2 c m,
# and each point lies off it by
#     y - L(x) = c (u^2 - h^2 K (K + 1) / 3).
# xL is where the line reaches y, so x - xL = -(y - L(x)) / (a + 2 c m). The error is largest at the
# window's ends, u = +-K h, where u^2 - h^2 K (K + 1) / 3 = h^2 K (2 K - 1) / 3, and with the width
# W = 2 K h this gives
#     INL = |c| W (2 K - 1) / (12 K (a + 2 c m)).
# The error has the same shape in every window and only the slope a + 2 c m changes, so the worst
# window is the one of least slope: the first (m = -90 uA) for c > 0 and the last (m = +90 uA) for
# c < 0. For 120 uA in 2 uA steps, K = 30 and (2 K - 1) / (12 K) = 59 / 360, 1.7 % below the 1/6
# of a fit over a continuous transfer, so the sum over the points is the value to compare with.
def quadratic_inl(curvature, gain=GAIN):
    """The INL in % of quadratic(curvature, gain) and the Ipheff at the start of its worst window."""
    start = LOW if curvature > 0 else HIGH - WIDTH
    middle = start + WIDTH / 2
    slope = gain + 2 * curvature * middle
    return 100 * abs(curvature) * WIDTH * (2 * HALF - 1) / (12 * HALF * slope), start


def curvature_for(inl_pct, gain=GAIN):
    """The c > 0 whose worst window, the first, gives inl_pct: solve the formula above for c."""
    fraction = inl_pct / 100
    middle = LOW + WIDTH / 2
    return fraction * gain / (WIDTH * (2 * HALF - 1) / (12 * HALF) - 2 * middle * fraction)


# One point of a straight line moved by d in Ipheff (by a d in Iout) at one end of a window of
# n = 2K + 1 points, at u_e = +-K h from the centre. The least-squares line rises by a d times the
# point's leverage on each point, 1/n + u_e u / S with S = h^2 K (K + 1) (2 K + 1) / 3 the sum of
# u^2, so its slope is a (1 + d u_e / S), and the moved point lies a d (1 - 1/n - u_e^2 / S) off it.
# Its error is then
#     |x - xL| = |d| (1 - 1/n - u_e^2 / S) / (1 + d u_e / S).
# Every other point of the window lies a d |1/n + u_e u / S| off the line, which is largest at the
# other end at |1/n - u_e^2 / S|, 59/1891 against 1770/1891 for the moved point when K = 30. A
# point at Ipheff -150 uA or +150 uA lies in the first or the last window alone, and every other
# window sees a straight line.
def moved_inl(shift, end):
    """The INL in % of the first window (end = -1) or the last (end = +1) with the point at its
    outer end moved by shift in A of Ipheff."""
    points = 2 * HALF + 1
    squares = STEP ** 2 * HALF * (HALF + 1) * (2 * HALF + 1) / 3
    outer = end * HALF * STEP
    error = abs(shift) * (1 - 1 / points - outer ** 2 / squares) / (1 + shift * outer / squares)
    return 100 * error / WIDTH


def moved(output, shifts, gain=GAIN):
    """output with the point at each Ipheff in shifts moved by its shift in A of Ipheff."""
    def transfer(current):
        for point, shift in shifts.items():
            if abs(current - point) < STEP / 4:
                return output(current) + gain * shift
        return output(current)
    return transfer


def line(current, output):
    # seventeen digits, because Iout rounded to the ten that ngspice writes gives about 1e-8 %
    # of INL on a straight line
    return f"{current: .17e} {output: .17e} \n"


def run_log(iphoff=IPHOFF):
    """A run log as benches/inl.sp prints it, with iphoff_ua left out when iphoff is None."""
    lines = ["", "Circuit: * run at tt, 1.2 v, 20 c", "", "No. of Data Rows : 2", "No. of Data Rows : 1"]
    if iphoff is not None:
        lines.append(f"iphoff_ua = {iphoff * 1e6:.10e}")
    lines += ["", "No. of Data Rows : 151", "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)


def write(folder, output=None, inputs=None, rows=None, iphoff=IPHOFF):
    """inl.txt with Iph and Iout at each Ipheff of inputs (the whole range by default), or with the
    given rows, and run.log."""
    output = output or straight()
    if rows is None:
        rows = [line(current + IPHOFF, output(current)) for current in (grid() if inputs is None else inputs)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inl.txt").write_text("".join(rows))
    (folder / "run.log").write_text(run_log(iphoff))
    return folder
