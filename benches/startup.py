import math
import sys

from printed import columns, printed_in, run_folder

# half-width of the band about IN's dc value, in V
BAND = 5e-3

WAVEFORM = "startup.txt"
RUN_LOG = "run.log"


class StartupError(Exception):
    pass


def read(path):
    """Time and V(IN) from a file that ngspice wrote with wr_singlescale and wrdata."""
    try:
        times, values = columns(path, 2)
    except ValueError as error:
        raise StartupError(error) from None
    if times[0] != 0:
        raise StartupError(f"{path} begins at {times[0]:g} s, not at t = 0")
    return times, values


def dc_value(path):
    """IN's dc value in V, printed once as in_dc by the op at the full supply."""
    try:
        return printed_in(path, "in_dc")
    except ValueError as error:
        raise StartupError(error) from None


def startup(times, values, dc):
    """Time from t = 0 after which V(IN) stays within BAND of dc, interpolated to the band's edge."""
    outside = [index for index, value in enumerate(values) if abs(value - dc) > BAND]
    if len(outside) == len(values):
        raise StartupError(f"IN never enters {dc:.6f} V ± {BAND * 1e3:g} mV")
    if outside and outside[-1] == len(values) - 1:
        raise StartupError(f"IN is {values[-1]:.6f} V at the last sample, {times[-1] * 1e6:g} us, "
                           f"outside {dc:.6f} V ± {BAND * 1e3:g} mV")

    # The supply starts from zero, so IN cannot already sit at its operating point at t = 0.
    # A waveform that does says the transient began from the dc solution.
    if not outside:
        raise StartupError(f"IN is within {dc:.6f} V ± {BAND * 1e3:g} mV from t = 0, "
                           "so the transient did not start from a dead supply")

    last = outside[-1]
    limit = dc + math.copysign(BAND, values[last] - dc)
    fraction = (values[last] - limit) / (values[last] - values[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


def measure(folder):
    times, values = read(folder / WAVEFORM)
    return startup(times, values, dc_value(folder / RUN_LOG))


def main(arguments):
    folder = run_folder(arguments, "startup", (WAVEFORM, RUN_LOG))

    try:
        time = measure(folder)
    except StartupError as error:
        sys.exit(f"startup: {error}")
    print(f"startup_us = {time * 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv)
