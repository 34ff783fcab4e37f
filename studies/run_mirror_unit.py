import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from run_second_review import RunFailed, library

HERE = Path(__file__).resolve().parent
COMMAND = "python3 studies/run_mirror_unit.py"
DECK = "mirror_unit_mismatch.sp"
PARALLEL = 4
SEED = 1
SAMPLES = 200
FREQUENCY = 1e3
B_UNITS = 4

# the ratio error of a 1:4 mirror over the error of one unit, sqrt(1 + 1/4), and the pair's 3 sigma
# over the sigma of one mirror's ratio
RATIO_OVER_UNIT = math.sqrt(1 + 1 / B_UNITS)
PAIR = 3 * math.sqrt(2)


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    nf: int

    @property
    def name(self):
        return f"{self.w:g}/{self.l:g}"

    @property
    def area(self):
        return self.w * self.l


PRESENT = Unit(80, 0.5, 8)

# Fingers of 10 um as in the channel's former mirror. A longer L at the same W, a wider W at the same L and
# two shapes between them, all of 85 to 110 um2, then L of 1.05 to 1.2 um, where the ratio meets its target
# at the low end, each with the W that keeps about the present unit's saturation margin at the high end.
# 120/1.1 in fingers of 15 um is the unit that the channel took.
UNITS = [
    PRESENT,
    Unit(80, 1.1, 8),
    Unit(80, 1.3, 8),
    Unit(170, 0.5, 17),
    Unit(220, 0.5, 22),
    Unit(120, 0.75, 12),
    Unit(120, 0.9, 12),
    Unit(120, 1.1, 8),
    Unit(160, 1.05, 16),
    Unit(160, 1.1, 16),
    Unit(170, 1.15, 17),
    Unit(180, 1.2, 18),
]

# kit section without and with mismatch, and temperature, of each locked corner
CORNERS = {"tt": ("tt", "tt_mm", 20), "ss": ("ss", "ss_mm", 20), "ff": ("ff", "ff_mm", 100)}

# A-unit current (A) and A drain voltage (V) at Ipheff -150 and +150 uA, offset code 0110, from
# signoff sim signoff/channel.toml headroom --schematic at each corner as it stands
ENDS = {
    "tt": ((230.7e-6, 0.3136), (527.5e-6, 0.2639)),
    "ss": ((178.0e-6, 0.3066), (472.5e-6, 0.2508)),
    "ff": ((338.7e-6, 0.2927), (635.8e-6, 0.2450)),
}
SIDES = ("low", "middle", "high")

LINE = re.compile(r"^\s*(\S+) = (\S+)\s*$")

# The kit's ss parameters give the L = 0.5 um bin of nfet_01v8_lvt a slightly negative Eta0, which BSIM4
# reports for every instance and simulates as given. No other warning passes.
KIT_WARNING = re.compile(r"^Warning: Eta0 = -[0-9.eE+-]+ is negative\.$")
OPERATING_POINT = ("a_vgs", "a_vds", "a_vth", "a_vdsat", "a_gm")


def kit_coefficient():
    """The kit's threshold mismatch coefficient of nfet_01v8_lvt in V um, sigma = coefficient / sqrt(W L)."""
    path = library().parent / "continuous/models_global.spice"
    if not path.is_file():
        raise RunFailed(f"{path} not found")
    found = re.findall(r"^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*(\S+)", path.read_text(), re.M)
    if len(found) != 1:
        raise RunFailed(f"{path}: {len(found)} values of sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt, one expected")
    return number("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", found[0])


def at_kit_sigma(row, unit, coefficient):
    """The pair 3 sigma from sigma unit gm, scaled from the sigma Vth that the run drew to the kit's.

    A threshold term alone moves a unit's Id by gm/Id per volt, so sigma unit Id over gm/Id is the sigma
    Vth of the run's draws. Sigma unit gm has three times the degrees of freedom of the ratio's own sigma."""
    drawn = row["unit_dc_sigma"] / 100 / (row["gm"] / row["current"])
    kit = coefficient / math.sqrt(unit.w * unit.l)
    return {"sigma_vth_drawn": drawn, "sigma_vth_kit": kit, "pair_3sigma_kit": row["pair_3sigma_unit"] * kit / drawn}


def write(folder, unit, section, temp, current, drain, samples):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    (folder / "corner.spice").write_text(f"* written by {COMMAND}\n.lib {library()} {section}\n.temp {temp}\n")
    (folder / "case.spice").write_text(
        f"* written by {COMMAND}\n.option seed={SEED}\n"
        f".param w={unit.w:g} l={unit.l:g} nf={unit.nf} i_in={current:.6g} v_drain={drain:.6g}\n")
    (folder / "samples.spice").write_text(
        "".join([f"* written by {COMMAND}\n", *(f"xmirror{index} drive drain mirror\n" for index in range(samples))]))
    shutil.copy(HERE / DECK, folder / DECK)


def failures(output):
    """The lines of a run's output that report an error, or a warning other than the kit's Eta0 warning."""
    return [line for line in output.splitlines()
            if re.search(r"\berror\b|fatal|warning", line, re.I) and not KIT_WARNING.match(line.strip())]


def simulate(folder):
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                                env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise RunFailed("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = failures(output)
    if result.returncode or errors:
        raise RunFailed(f"{folder / DECK} failed: {errors or output.splitlines()[-5:]}")
    return output


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise RunFailed(f"{name} printed as {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RunFailed(f"{name} printed as {text!r}, not a finite number")
    return value


def parse(output, samples):
    """The values of one run: the operating point, and each B unit's current at .op and at .ac."""
    printed = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))

    def real(name):
        found = [text for text in printed.get(name, []) if "," not in text]
        if len(found) != 1:
            raise RunFailed(f"{name} printed {len(found)} times at .op, once expected")
        return number(name, found[0])

    def phasor(name):
        found = [text for text in printed.get(name, []) if "," in text]
        if len(found) != 1:
            raise RunFailed(f"{name} printed {len(found)} times at .ac, once expected")
        parts = found[0].split(",")
        if len(parts) != 2:
            raise RunFailed(f"{name} printed as {found[0]!r}, not a real and an imaginary part")
        return complex(number(name, parts[0]), number(name, parts[1]))

    extra = {int(index) for name in printed for index in re.findall(r"^v\.xmirror(\d+)\.", name)} - set(range(samples))
    if extra:
        raise RunFailed(f"mirrors {sorted(extra)} printed, {samples} expected")

    branches = [[f"v.xmirror{index}.vb{b}#branch" for b in range(1, B_UNITS + 1)] for index in range(samples)]
    return {
        **{name: real(name) for name in OPERATING_POINT},
        "gate_ac": phasor("xmirror0.gate"),
        "loop_ac": phasor("e.xmirror0.egate#branch"),
        "dc": [[real(name) for name in mirror] for mirror in branches],
        "ac": [[phasor(name).real for name in mirror] for mirror in branches],
    }


def within(values):
    """Sigma of one unit in percent of its mean, from the spread of the B units about their mirror's mean.

    The four B units of a mirror share gate and drain, so the A unit's error leaves this spread."""
    mean = statistics.fmean(value for mirror in values for value in mirror)
    squares = sum((value - statistics.fmean(mirror)) ** 2 for mirror in values for value in mirror)
    return 100 * math.sqrt(squares / (len(values) * (B_UNITS - 1))) / mean


def run(folder, unit, corner, current, drain, samples, mismatch):
    nominal, with_mismatch, temp = CORNERS[corner]
    write(folder, unit, with_mismatch if mismatch else nominal, temp, current, drain, samples)
    return parse(simulate(folder), samples)


def nominal(folder, unit, corner, current, drain):
    """The first mirror without mismatch: operating point, ratios and the gate capacitance of five units."""
    values = run(folder, unit, corner, current, drain, 1, mismatch=False)
    if abs(values["a_vds"] - drain) > 1e-3:
        raise RunFailed(f"{folder}: the gate loop did not hold the A drain at {drain} V")

    # the loop drives -i(egate) into the gate node
    capacitance = (-values["loop_ac"] / values["gate_ac"]).imag / (2 * math.pi * FREQUENCY)
    if capacitance <= 0:
        raise RunFailed(f"{folder}: gate capacitance read as {capacitance} F")
    return {
        "vgs": values["a_vgs"],
        "vth": values["a_vth"],
        "vdsat": values["a_vdsat"],
        "saturation": drain - values["a_vdsat"],
        "gm": values["a_gm"],
        "gate_capacitance": capacitance,
        "ratio": sum(values["ac"][0]),
        "ratio_dc": sum(values["dc"][0]) / current,
    }


def mismatch(folder, unit, corner, current, drain, samples=SAMPLES):
    """Sigmas in percent of the mean over samples mirrors of one run with the kit's mismatch models."""
    values = run(folder, unit, corner, current, drain, samples, mismatch=True)
    ratios = [sum(mirror) for mirror in values["ac"]]
    ratios_dc = [sum(mirror) / current for mirror in values["dc"]]
    if len(set(ratios)) < samples or samples < 2:
        raise RunFailed(f"{folder}: {len(set(ratios))} distinct ratios in {samples} mirrors; is mismatch on?")
    ratio_sigma = 100 * statistics.stdev(ratios) / statistics.fmean(ratios)
    return {
        "ratio_mean": statistics.fmean(ratios),
        "ratio_sigma": ratio_sigma,
        "ratio_dc_sigma": 100 * statistics.stdev(ratios_dc) / statistics.fmean(ratios_dc),
        "unit_sigma": within(values["ac"]),
        "unit_dc_sigma": within(values["dc"]),
        "pair_3sigma": PAIR * ratio_sigma,
        "pair_3sigma_unit": PAIR * RATIO_OVER_UNIT * within(values["ac"]),
        "ratios": ratios,
    }


def ratio_sigma(unit, corner, current, drain, folder, samples=SAMPLES):
    """Sigma of the incremental 1:4 ratio dIout/dIin in percent of its mean, from one run."""
    return mismatch(Path(folder), unit, corner, current, drain, samples)["ratio_sigma"]


def points(corner):
    """A-unit current and drain voltage at the low end, the middle and the high end of the range.

    The middle, where the pair bench measures, lies halfway between the ends, as the A current is linear
    in Ipheff; its drain voltage is interpolated."""
    (low, low_drain), (high, high_drain) = ENDS[corner]
    return {"low": (low, low_drain), "middle": ((low + high) / 2, (low_drain + high_drain) / 2),
            "high": (high, high_drain)}


def worst(rows, figure="pair_3sigma"):
    """The row where figure is largest; the first of equal rows."""
    if not rows:
        raise RunFailed("no rows to judge")
    return max(rows, key=lambda row: row[figure])


def tightest(rows):
    """The row of the least saturation margin; the first of equal rows."""
    if not rows:
        raise RunFailed("no rows to judge")
    return min(rows, key=lambda row: row["saturation"])


def study(work, units, samples):
    coefficient = kit_coefficient()
    jobs = {}
    with ThreadPoolExecutor(PARALLEL) as pool:
        for unit in units:
            for corner in CORNERS:
                for side, (current, drain) in points(corner).items():
                    folder = work / unit.name.replace("/", "_") / f"{corner}_{side}"
                    jobs[unit, corner, side] = (
                        {"corner": corner, "side": side, "current": current, "drain": drain},
                        pool.submit(nominal, folder / "nominal", unit, corner, current, drain),
                        pool.submit(mismatch, folder / "mismatch", unit, corner, current, drain, samples))
        rows = {key: point | first.result() | second.result() for key, (point, first, second) in jobs.items()}
    return {key: row | at_kit_sigma(row, key[0], coefficient) for key, row in rows.items()}


def report(rows, units, samples):
    lines = [
        f"written by {COMMAND}, seed {SEED}, {samples} mirrors a run",
        "",
        "| corner | temperature (C) | A current low, middle, high (uA) | A drain low, middle, high (V) |",
        "|---|---|---|---|",
    ]
    for corner, (_, _, temp) in CORNERS.items():
        point = points(corner).values()
        lines.append(f"| {corner} | {temp} | {', '.join(f'{current * 1e6:.1f}' for current, _ in point)} "
                     f"| {', '.join(f'{drain:.4f}' for _, drain in point)} |")

    reference = rows[PRESENT, "tt", "low"]["gate_capacitance"] if PRESENT in units else None
    lines += [
        "",
        "| unit W/L (um) | fingers | area (um2) | C of five units (pF) | C to 80/0.5 | gm of A (mS) "
        "| Vgs at highest current tt, ss, ff (V) | least Vds - Vdsat at highest current (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for unit in units:
        low = rows[unit, "tt", "low"]
        high = [rows[unit, corner, "high"] for corner in CORNERS]
        least = tightest(high)
        ratio = f"{low['gate_capacitance'] / reference:.2f}" if reference else "-"
        vgs = ", ".join(f"{row['vgs']:.3f}" for row in high)
        lines.append(
            f"| {unit.name} | {unit.nf} | {unit.area:g} | {1e12 * low['gate_capacitance']:.2f} | {ratio} "
            f"| {1e3 * low['gm']:.2f} | {vgs} | {1e3 * least['saturation']:.0f} at {least['corner']} |")

    lines += [
        "",
        "| unit W/L (um) | largest pair 3 sigma at the ends (%) | the same at the kit's sigma Vth (%) "
        "| largest pair 3 sigma in the middle (%) | the same at the kit's sigma Vth (%) |",
        "|---|---|---|---|---|",
    ]
    for unit in units:
        ends = [rows[unit, corner, side] for corner in CORNERS for side in ("low", "high")]
        middle = [rows[unit, corner, "middle"] for corner in CORNERS]
        cells = []
        for group in (ends, middle):
            for figure in ("pair_3sigma", "pair_3sigma_kit"):
                row = worst(group, figure)
                cells.append(f"{row[figure]:.2f} at {row['corner']}" + (f" {row['side']}" if group is ends else ""))
        lines.append(f"| {unit.name} | {' | '.join(cells)} |")

    lines += [
        "",
        "| unit W/L (um) | corner | " + " | ".join(
            f"{name} {side} (%)" for side in SIDES for name in ("sigma unit gm", "sigma 1:4")) + " |",
        "|---|---|" + "---|" * 2 * len(SIDES),
    ]
    for unit in units:
        for corner in CORNERS:
            cells = [f"{row['unit_sigma']:.3f} | {row['ratio_sigma']:.3f}"
                     for row in (rows[unit, corner, side] for side in SIDES)]
            lines.append(f"| {unit.name} | {corner} | {' | '.join(cells)} |")

    lines += [
        "",
        "| unit W/L (um) | corner | sigma unit Id low (%) | sigma 1:4 dc low (%) | sigma unit Id high (%) "
        "| sigma 1:4 dc high (%) |",
        "|---|---|---|---|---|---|",
    ]
    for unit in units:
        for corner in CORNERS:
            cells = [f"{row['unit_dc_sigma']:.3f} | {row['ratio_dc_sigma']:.3f}"
                     for row in (rows[unit, corner, side] for side in ("low", "high"))]
            lines.append(f"| {unit.name} | {corner} | {' | '.join(cells)} |")

    every = list(rows.values())
    relation = [row["ratio_sigma"] / row["unit_sigma"] for row in every]
    relation_dc = [row["ratio_dc_sigma"] / row["unit_dc_sigma"] for row in every]
    nominal_ratios = [row["ratio"] for row in every]
    saturated = [row for row in every if row["saturation"] > 0]
    drawn = [row["sigma_vth_drawn"] / row["sigma_vth_kit"] for row in saturated]
    lines += [
        "",
        f"sigma 1:4 / sigma unit gm from {min(relation):.3f} to {max(relation):.3f}, "
        f"sigma 1:4 dc / sigma unit Id from {min(relation_dc):.3f} to {max(relation_dc):.3f}",
        f"sigma Vth drawn / sigma Vth of the kit from {min(drawn):.3f} to {max(drawn):.3f} "
        f"over the {len(saturated)} points in saturation",
        f"nominal incremental ratio from {min(nominal_ratios):.5f} to {max(nominal_ratios):.5f}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--work", type=Path, default=Path("build/studies/mirror_unit"))
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        rows = study(work, UNITS, SAMPLES)
    except RunFailed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(rows, UNITS, SAMPLES)
    (work / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
