import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
COMMAND = "python3 studies/run_second_review.py"
PARALLEL = 2
SEED = 1
SAMPLES = 100

SINK_UNITS = [
    ("nfet_01v8_lvt", 4.0, 0.5),
    ("nfet_01v8_lvt", 8.0, 1.0),
    ("nfet_01v8", 4.0, 0.5),
    ("nfet_01v8", 8.0, 1.0),
]
SINK_CURRENT = 25e-6
SINK_DRAIN = 0.2

BOOSTER_CORNERS = [("tt", 20, 1.2), ("ss", 20, 1.08), ("ff", 100, 1.08), ("ff", 100, 1.32)]
BOOSTER = {
    "v_in": 0.25,
    "v_pair_drain": 0.6,
    "i_follow": 20e-6,
    "w_follow": 10,
    "l_follow": 0.35,
    "i_pair": 15e-6,
    "w_pair": 4,
    "l_pair": 0.5,
}

PRINTED = re.compile(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$")


class RunFailed(Exception):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not root or not path.is_file():
        raise RunFailed(f"kit models not found at {path}; set PDK_ROOT")
    return path


def simulate(folder, deck, corner, temp, params, device_lines=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "corner.spice").write_text(f"* written by {COMMAND}\n.lib {library()} {corner}\n.temp {temp}\n")
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    (folder / "case.spice").write_text(
        "\n".join([f"* written by {COMMAND}", f".option seed={SEED}", f".param {values}", *device_lines, ""]))
    shutil.copy(HERE / deck, folder / deck)

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|fatal", line, re.I)]
    if result.returncode or errors:
        raise RunFailed(f"{folder / deck} failed: {(errors or output.splitlines()[-5:])}")
    return output


def printed(output):
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def shown(output, name):
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == name:
            try:
                return float(fields[1])
            except ValueError:
                continue
    raise RunFailed(f"no value of {name} in the device listing")


def sink_device(device, w, l):
    return [".subckt sink_device d g s b", f"xm d g s b sky130_fd_pr__{device} w={w:g} l={l:g} nf=1", ".ends"]


def sink_bias(work, unit):
    device, w, l = unit
    folder = work / "sink" / f"{device}_w{w:g}_l{l:g}" / "bias"
    output = simulate(folder, "sink_unit_bias.sp", "tt", 20,
                      {"i_unit": SINK_CURRENT, "v_drain": SINK_DRAIN}, sink_device(device, w, l))
    values = printed(output)
    if abs(values.get("v(drain)", 0) - SINK_DRAIN) > 1e-3:
        raise RunFailed(f"{folder}: the gate servo did not settle the drain at {SINK_DRAIN} V")
    current = shown(output, "id")
    return {
        "v_gate": values["v(gate)"],
        "id": current,
        "gm_over_id": shown(output, "gm") / current,
        "vdsat": shown(output, "vdsat"),
        "vth": shown(output, "vth"),
        "folder": folder,
    }


def sink_mismatch(work, unit, bias):
    device, w, l = unit
    folder = work / "sink" / f"{device}_w{w:g}_l{l:g}" / "mismatch"
    output = simulate(folder, "sink_unit_mismatch.sp", "tt_mm", 20,
                      {"v_drain": SINK_DRAIN, "v_gate": bias["v_gate"]}, sink_device(device, w, l))
    currents = [value for name, value in printed(output).items() if name.endswith("vsense#branch")]
    if len(currents) != SAMPLES:
        raise RunFailed(f"{folder}: {len(currents)} unit currents read, {SAMPLES} expected")
    if len(set(currents)) < SAMPLES // 2:
        raise RunFailed(f"{folder}: the samples are not independent; is mismatch switched on?")
    mean = statistics.fmean(currents)
    sigma = statistics.stdev(currents) / mean
    step_sigma = math.sqrt(15) * sigma
    return {
        "mean": mean,
        "sigma_pct": 100 * sigma,
        "vth_sigma_mv": 1000 * sigma / bias["gm_over_id"],
        "step_sigma_lsb": step_sigma,
        "step_3sigma_lsb": 1 - 3 * step_sigma,
        "folder": folder,
    }


def booster(work, point):
    corner, temp, vdd = point
    folder = work / "booster" / f"{corner}_{temp}C_{vdd:g}V"
    values = printed(simulate(folder, "booster_tail.sp", corner, temp, {"vdd": vdd, **BOOSTER}))
    names = {name + suffix for name in ("vsg", "vgs", "tail_voltage", "room") for suffix in ("", "_well")}
    missing = names - set(values)
    if missing:
        raise RunFailed(f"{folder}: not printed: {', '.join(sorted(missing))}")
    return values | {"folder": folder}


def report(sink, booster_points):
    lines = [f"written by {COMMAND}", ""]
    if sink:
        lines += [
            f"Offset sink unit at tt, 20 C, {SINK_CURRENT * 1e6:g} uA nominal, drain at {SINK_DRAIN:g} V, "
            f"{SAMPLES} samples, seed {SEED}",
            "",
            "| device | W x L (um) | Vgs (V) | gm/Id (1/V) | Vdsat (V) | mean Id (uA) | sigma Id (%) "
            "| sigma Vth implied (mV) | sigma step 7 to 8 (LSB) | 3-sigma step 7 to 8 (LSB) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for (device, w, l), (bias, spread) in sink.items():
            lines.append(
                f"| {device} | {w:g} x {l:g} | {bias['v_gate']:.3f} | {bias['gm_over_id']:.1f} | {bias['vdsat']:.3f} "
                f"| {spread['mean'] * 1e6:.2f} | {spread['sigma_pct']:.2f} | {spread['vth_sigma_mv']:.2f} "
                f"| {spread['step_sigma_lsb']:.3f} | {spread['step_3sigma_lsb']:.2f} |")
        lines.append("")
    if booster_points:
        lines += [
            f"Booster tail, VIN {BOOSTER['v_in']:g} V, follower pfet_01v8_lvt {BOOSTER['w_follow']:g}/"
            f"{BOOSTER['l_follow']:g} um at {BOOSTER['i_follow'] * 1e6:g} uA, pair nfet_01v8_lvt "
            f"{BOOSTER['w_pair']:g}/{BOOSTER['l_pair']:g} um at {BOOSTER['i_pair'] * 1e6:g} uA",
            "",
            "| corner | temp (C) | VDD (V) | well | Vsg (V) | Vgs (V) | tail (V) | follower source room (V) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for (corner, temp, vdd), values in booster_points.items():
            for well, suffix in (("on source", ""), ("on VDD", "_well")):
                lines.append(
                    f"| {corner} | {temp} | {vdd:g} | {well} | {values['vsg' + suffix]:.3f} "
                    f"| {values['vgs' + suffix]:.3f} | {values['tail_voltage' + suffix]:.3f} "
                    f"| {values['room' + suffix]:.3f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--only", choices=["sink", "booster"])
    parser.add_argument("--work", type=Path, default=Path("build/studies"))
    args = parser.parse_args(argv)
    studies = {args.only} if args.only else {"sink", "booster"}
    work = args.work.resolve()

    try:
        with ThreadPoolExecutor(PARALLEL) as pool:
            biases = {unit: pool.submit(sink_bias, work, unit) for unit in SINK_UNITS} if "sink" in studies else {}
            points = {point: pool.submit(booster, work, point) for point in BOOSTER_CORNERS} \
                if "booster" in studies else {}
            spreads = {unit: pool.submit(sink_mismatch, work, unit, job.result()) for unit, job in biases.items()}
            sink = {unit: (biases[unit].result(), job.result()) for unit, job in spreads.items()}
            booster_points = {point: job.result() for point, job in points.items()}
    except RunFailed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(sink, booster_points)
    (work / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
