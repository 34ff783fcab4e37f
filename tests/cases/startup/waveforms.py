import math

# sample step and stop time of benches/startup.sp, and a dc value of IN near the channel's
STEP = 2e-9
STOP = 10e-6
DC = 0.3

# IN sits at 0 V until the exponential approach starts
START = 1e-6


def line(time, value):
    # the layout that ngspice 45 writes with wr_singlescale, wrdata and numdgt=10
    return f"{time: .10e} {value: .10e} \n"


def run_log(dc):
    """A run log as benches/startup.sp prints it, with in_dc left out when dc is None."""
    lines = ["", "Circuit: * run at ss, 1.08 v, 20 c, res high, cap high", "",
             "No. of Data Rows : 1", "vdd_op = 1.0800000000e+00"]
    if dc is not None:
        lines.append(f"in_dc = {dc:.10e}")
    lines += ["", "No. of Data Rows : 5011", "vdd_start = 0.0000000000e+00",
              f"in_start = {0:.10e}", "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)


def times(step=STEP, stop=STOP):
    return [index * step for index in range(round(stop / step) + 1)]


def write(folder, waveform, dc=DC, step=STEP):
    """startup.txt with waveform(t) at every step from t = 0, and its run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "startup.txt").write_text("".join(line(time, waveform(time)) for time in times(step)))
    (folder / "run.log").write_text(run_log(dc))
    return folder


def approach(start_value, tau, start=START, dc=DC):
    """IN at 0 V until start, then from start_value towards dc with time constant tau."""
    def waveform(time):
        if time < start:
            return 0.0
        return dc + (start_value - dc) * math.exp(-(time - start) / tau)
    return waveform


def entry(start_value, tau, start=START, band=5e-3, dc=DC):
    """Hand figure of an approach: the time at which it enters dc ± band."""
    return start + tau * math.log(abs(start_value - dc) / band)


def excursions(steps, start=START, dc=DC, step=STEP):
    """IN at 0 V until start and at dc after it, except at the given {time: offset from dc in V},
    each one sample long."""
    samples = {round(time / step): offset for time, offset in steps.items()}

    def waveform(time):
        if time < start:
            return 0.0
        return dc + samples.get(round(time / step), 0.0)
    return waveform


def garble(folder, number, text):
    """Replace line number (from 1) of startup.txt with text."""
    path = folder / "startup.txt"
    rows = path.read_text().split("\n")
    rows[number - 1] = text
    path.write_text("\n".join(rows))
    return folder
