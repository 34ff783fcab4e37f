import bisect
import math
import os
import sys
from pathlib import Path

from printed import columns

BAND = 0.01
LEVEL = 0.001
MEAN_WINDOW = 2e-9


class StepError(Exception):
    pass


def read(path):
    """Time, iout and iin from a file that ngspice wrote with wr_singlescale and wrdata."""
    try:
        return columns(path, 3)
    except ValueError as error:
        raise StepError(error) from None


def edges(times, inputs):
    """Time and sense of each crossing of iin through the middle of its two levels, with the
    index of the last sample before iin left its level for that crossing."""
    middle = (min(inputs) + max(inputs)) / 2
    level = (0.5 - LEVEL) * (max(inputs) - min(inputs))
    found = []
    last = None
    for index, value in enumerate(inputs):
        if value == middle:
            continue
        if last is not None and (value > middle) != (inputs[last] > middle):
            fraction = (middle - inputs[last]) / (value - inputs[last])
            begin = last
            while begin > 0 and abs(inputs[begin] - middle) < level:
                begin -= 1
            found.append((times[last] + fraction * (times[index] - times[last]), value > middle, begin))
        last = index
    return found


def at(times, values, time):
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def mean(times, values, start, stop):
    """Mean of the piecewise-linear waveform from start to stop, weighted by time."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, at(times, values, start)), *zip(times[first:last], values[first:last]),
              (stop, at(times, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settling(times, outputs, edge, window, end):
    """Time from the edge until iout last enters end ± 1 % of end, over the samples in window."""
    if not window:
        raise StepError(f"no sample follows the edge at {edge * 1e9:.3f} ns before the next one")
    band = BAND * abs(end)
    outside = [index for index in window if abs(outputs[index] - end) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == window[-1]:
        raise StepError(f"the edge at {edge * 1e9:.3f} ns has not settled to ±1 % of {end:.6g} A")

    # interpolate to the band limit on the side that iout left from
    limit = end + math.copysign(band, outputs[last] - end)
    fraction = (outputs[last] - limit) / (outputs[last] - outputs[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - edge


def measure(path):
    """Gain in A/A and the worse settling time in s."""
    times, outputs, inputs = read(path)
    found = edges(times, inputs)
    if len(found) < 2:
        raise StepError(f"iin in {path} crosses its middle {len(found)} times, fewer than two edges")

    worst = 0.0
    levels = {True: [], False: []}
    for number, (edge, rising, _) in enumerate(found):
        # an edge's window ends where iin leaves its level for the next edge, so that neither
        # the mean nor the band test takes in part of the next ramp
        last = found[number + 1][2] if number + 1 < len(found) else len(times) - 1
        stop = times[last]
        window = range(bisect.bisect_right(times, edge), last + 1)
        if stop - MEAN_WINDOW < edge:
            raise StepError(f"the edge at {edge * 1e9:.3f} ns is followed by less than 2 ns of data")

        end = mean(times, outputs, stop - MEAN_WINDOW, stop)
        if end == 0:
            raise StepError(f"the end value after the edge at {edge * 1e9:.3f} ns is zero")
        worst = max(worst, settling(times, outputs, edge, window, end))
        levels[rising].append((end, mean(times, inputs, stop - MEAN_WINDOW, stop)))

    high, low = ([sum(column) / len(column) for column in zip(*levels[sense])] for sense in (True, False))
    gain = (high[0] - low[0]) / (high[1] - low[1])
    return gain, worst


def main(arguments):
    if len(arguments) > 1:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "step.txt"
    else:
        sys.exit("settle: give a data file, or set SIGNOFF_DIR to the folder that holds step.txt")

    try:
        gain, worst = measure(path)
    except StepError as error:
        sys.exit(f"settle: {error}")
    print(f"gain = {gain:.4f}")
    print(f"settle_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main(sys.argv)
