import sys

import numpy as np

from printed import columns, printed_in, run_folder

# operating range, window and sweep step of Ipheff, in A
LOW = -150e-6
HIGH = 150e-6
WIDTH = 120e-6
STEP = 2e-6

# A point counts as a window's end when it lies this close to it. The value is far below a step and
# far above the rounding of Iph and Iphoff in the files, and the deck places its sweep within it.
TOLERANCE = 1e-9

SWEEP = "inl.txt"
RUN_LOG = "run.log"


class InlError(Exception):
    pass


def microamps(current):
    return f"{round(current * 1e6, 3):g}"


def starts():
    """Ipheff at the start of every 120 uA window inside the operating range, one a step apart."""
    count = round((HIGH - WIDTH - LOW) / STEP) + 1
    return [LOW + index * STEP for index in range(count)]


def offset(path):
    """Iphoff in A, printed once in the run log as iphoff_ua."""
    try:
        return printed_in(path, "iphoff_ua") * 1e-6
    except ValueError as error:
        raise InlError(error) from None


def read(path, iphoff):
    """Ipheff and Iout in A from the lines Iph, Iout that the deck wrote with wr_singlescale and wrdata."""
    try:
        currents, outputs = columns(path, 2, ordered=False)
    except ValueError as error:
        raise InlError(error) from None
    for number, (earlier, later) in enumerate(zip(currents, currents[1:]), 2):
        if later <= earlier:
            raise InlError(f"{path} point {number}: Iph does not rise through the sweep")
    return np.array(currents) - iphoff, np.array(outputs)


def covered(inputs):
    """Fail unless the sweep spans the operating range with no gap wider than a step."""
    if inputs[0] > LOW + TOLERANCE or inputs[-1] < HIGH - TOLERANCE:
        raise InlError(f"the sweep runs from Ipheff {microamps(inputs[0])} to {microamps(inputs[-1])} uA "
                       f"and does not cover {microamps(LOW)} to {microamps(HIGH)} uA")
    inside = inputs[(inputs >= LOW - TOLERANCE) & (inputs <= HIGH + TOLERANCE)]
    for earlier, later in zip(inside, inside[1:]):
        if later - earlier > STEP + TOLERANCE:
            raise InlError(f"the sweep steps from Ipheff {microamps(earlier)} to {microamps(later)} uA, "
                           f"more than {microamps(STEP)} uA")


def window(inputs, outputs, start):
    """The largest |x - xL| over the window's width in one window, and the Ipheff where it lies,
    with xL from the least-squares line of Iout against Ipheff over the window's points."""
    stop = start + WIDTH
    name = f"{microamps(start)} to {microamps(stop)} uA"
    inside = (inputs >= start - TOLERANCE) & (inputs <= stop + TOLERANCE)
    x, y = inputs[inside], outputs[inside]
    for end in (start, stop):
        if not np.any(np.abs(x - end) <= TOLERANCE):
            raise InlError(f"the window of Ipheff {name} has no point at {microamps(end)} uA")

    # the line through the means, so that Ipheff's offset does not cost digits
    middle_x, middle_y = x.mean(), y.mean()
    slope = np.sum((x - middle_x) * (y - middle_y)) / np.sum((x - middle_x) ** 2)
    if not slope > 0:
        raise InlError(f"Iout does not rise over the window of Ipheff {name}: "
                       f"least-squares slope {slope:.6g} A/A")
    errors = np.abs((x - middle_x) - (y - middle_y) / slope) / WIDTH
    worst = int(np.argmax(errors))
    return errors[worst], x[worst]


def measure(folder):
    """The largest INL in % over every window, the start of its window and the Ipheff of its point."""
    iphoff = offset(folder / RUN_LOG)
    inputs, outputs = read(folder / SWEEP, iphoff)
    covered(inputs)
    found = [(*window(inputs, outputs, start), start) for start in starts()]
    error, point, start = max(found, key=lambda item: item[0])
    return error * 100, start, point


def main(arguments):
    folder = run_folder(arguments, "inl", (SWEEP, RUN_LOG))

    try:
        value, start, point = measure(folder)
    except InlError as error:
        sys.exit(f"inl: {error}")
    print(f"inl_pct = {value:.6g}")
    print(f"note: the largest INL is in the window of Ipheff {microamps(start)} to {microamps(start + WIDTH)} uA, "
          f"at {microamps(point)} uA")


if __name__ == "__main__":
    main(sys.argv)
