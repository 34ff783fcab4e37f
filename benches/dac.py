import sys
from pathlib import Path

import numpy as np

from printed import columns, printed_in, run_folder

CODES = range(16)

SWEEP = "dac.txt"
RUN_LOG = "run.log"


class DacError(Exception):
    pass


def label(code):
    return f"{code:04b}"


def reference(path):
    """Iout in A at code 0000 with no photocurrent, printed once as iout_ref."""
    try:
        return printed_in(path, "iout_ref")
    except ValueError as error:
        raise DacError(error) from None


def read(path):
    """{code: (Iph, Iout)} in A from the lines Iph, Iout, code that the deck wrote with wr_singlescale
    and wrdata, each code's points in the order of the sweep."""
    try:
        found = columns(path, 3, ordered=False)
    except ValueError as error:
        raise DacError(error) from None

    sweeps = {}
    for number, (current, output, code) in enumerate(zip(*found), 1):
        if code not in CODES:
            raise DacError(f"{path} point {number}: code {code:g} is not a whole number from 0 to 15")
        currents, outputs = sweeps.setdefault(int(code), ([], []))
        if currents and current <= currents[-1]:
            raise DacError(f"{path} point {number}: Iph does not rise through the sweep of code {label(int(code))}")
        currents.append(current)
        outputs.append(output)

    if missing := [label(code) for code in CODES if code not in sweeps]:
        raise DacError(f"{path} has no sweep for code {', '.join(missing)}")
    return sweeps


def crossing(code, currents, outputs, target):
    """Iph at which Iout equals target, interpolated between the two points that bracket it."""
    name = label(code)
    if len(currents) < 2:
        raise DacError(f"the sweep of code {name} holds {len(currents)} point, too few to interpolate")

    # Iout must rise over the whole sweep, so that it crosses the reference once
    if any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise DacError(f"Iout does not rise monotonically through the sweep of code {name}")
    if not outputs[0] <= target <= outputs[-1]:
        raise DacError(f"the sweep of code {name} does not bracket the reference: Iout runs from "
                       f"{outputs[0]:.6e} to {outputs[-1]:.6e} A, the reference is {target:.6e} A")

    index = next(index for index in range(len(outputs) - 1) if outputs[index + 1] >= target)
    fraction = (target - outputs[index]) / (outputs[index + 1] - outputs[index])
    return currents[index] + fraction * (currents[index + 1] - currents[index])


def figures(offsets):
    """Iphunit in A, the least-squares slope of Iphoff over the codes, the smallest step between
    neighbouring codes in units of it, and the lower code of that step."""
    codes = np.array(CODES, dtype=float)
    values = np.array(offsets, dtype=float)
    slope = np.polyfit(codes, values, 1)[0]
    if not slope > 0:
        raise DacError(f"Iphoff does not rise with the code: least-squares slope {slope * 1e6:.6f} uA")
    steps = np.diff(values)
    lowest = int(np.argmin(steps))
    return slope, steps[lowest] / slope, lowest


def measure(folder):
    """(Iphunit in uA, smallest step in LSB, lower code of the smallest step) from the run folder."""
    folder = Path(folder)
    target = reference(folder / RUN_LOG)
    sweeps = read(folder / SWEEP)
    offsets = [crossing(code, *sweeps[code], target) for code in CODES]
    slope, step, lowest = figures(offsets)
    return slope * 1e6, step, lowest


def main(arguments):
    folder = run_folder(arguments, "dac", (SWEEP, RUN_LOG))

    try:
        unit, step, lowest = measure(folder)
    except DacError as error:
        sys.exit(f"dac: {error}")
    print(f"iphunit_ua = {unit:.6f}")
    print(f"step_min_lsb = {step:.6f}")
    print(f"note: the smallest step is from code {label(lowest)} to {label(lowest + 1)}")


if __name__ == "__main__":
    main(sys.argv)
