import argparse
import functools
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import benchrun  # noqa: E402
import settle  # noqa: E402
from printed import printed_once  # noqa: E402

COMMAND = "python3 studies/capbank_study.py"
CONFIG = ROOT / "signoff/channel.toml"
BENCH = ROOT / "benches/step.sp"
NETLIST = ROOT / "netlist/rx_channel.spice"

CAPACITANCES_PF = (0.8, 1.0, 1.2)
CAPBANK_CODES = range(8)
OFFSET_CODE = 6
ROW = "settling"
MOST_JOBS = 5

SETTINGS = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"

# The values that each run reports back, so that a parameter that did not reach the circuit fails
# the run rather than repeating the 1 pF figure.
CHECKED = ("study_vdd", "study_code", "study_capbank", "study_cdiode_pf")
CHECK = (
    ".control",
    "let study_vdd = @vdd[dc]",
    "let study_code = (@vx0[dc] + 2 * @vx1[dc] + 4 * @vx2[dc] + 8 * @vx3[dc]) / study_vdd",
    "let study_capbank = (@vc0[dc] + 2 * @vc1[dc] + 4 * @vc2[dc]) / study_vdd",
    "let study_cdiode_pf = @cdiode[capacitance] / 1p",
    *(f"print {name}" for name in CHECKED),
    ".endc",
)
TOLERANCE = 1e-6
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    passives: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner}, {self.temp:g} °C, {self.vdd:g} V"

    @property
    def folder(self):
        return f"{self.corner}_temp_{self.temp:g}_vdd_{self.vdd:g}"


@dataclass(frozen=True)
class Run:
    cdiode_pf: float
    capbank: int
    point: Point

    @property
    def folder(self):
        return Path(f"cdiode_{self.cdiode_pf:g}p", f"capbank_{self.capbank}", self.point.folder)


def bits(code):
    """C0 C1 C2 of a CapBank code, as the operating point's tables write them."""
    return " ".join(str(code >> bit & 1) for bit in range(3))


def capacitance(cdiode):
    return f"{cdiode:.1f} pF"


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def point(corner, temp, vdd):
    name = corner.get("name", "without a name")
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if res != cap:
        raise StudyError(f"corner {name} pairs res {res} with cap {cap}, which no card set of the kit does")
    if res not in benchrun.PASSIVES:
        raise StudyError(f"corner {name} has passives {res}, not one of {', '.join(benchrun.PASSIVES)}")
    if "process" not in corner or temp is None or vdd is None:
        raise StudyError(f"corner {name} lacks its process, temp or vdd")
    return Point(name, corner["process"], res, float(temp), float(vdd))


def configuration(path=CONFIG, root=ROOT):
    """The 18 points of the settling row, the project's crossings at their own temperature and supply,
    and the row's limit in ns."""
    own = read_toml(path)
    if "include" not in own:
        raise StudyError(f"{path} includes no limits file")
    limits_path = root / own["include"]
    limits = read_toml(limits_path)

    rows = [row for row in limits.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1:
        raise StudyError(f"{limits_path} holds {len(rows)} rows named {ROW}, one expected")
    row = rows[0]
    temps, supplies = row.get("at", {}).get("temp"), row.get("at", {}).get("vdd")
    if not temps or not supplies or "max" not in row:
        raise StudyError(f"row {ROW} of {limits_path} lacks its temp, vdd or max")

    locked = limits.get("corner", [])
    crossings = own.get("corner", [])
    if not locked or not crossings:
        raise StudyError(f"{path} and {limits_path} name {len(locked)} locked corners and {len(crossings)} crossings")
    points = [point(corner, temp, vdd) for corner in locked for temp in temps for vdd in supplies]
    return points, [point(corner, corner.get("temp"), corner.get("vdd")) for corner in crossings], float(row["max"])


def deck(run, bench=BENCH, netlist=NETLIST):
    """The step deck of one run, with the kit's cards of its corner and the channel's netlist."""
    try:
        title, *body = bench.read_text().rstrip().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {bench}: {error}") from None
    if not body or body[-1].strip().lower() != ".end":
        raise StudyError(f"{bench} does not end with .end")
    if not netlist.is_file():
        raise StudyError(f"{netlist} does not exist")
    try:
        cards = benchrun.models(run.point.process, run.point.passives)
    except (AssertionError, OSError, ValueError) as error:
        raise StudyError(f"kit cards of {run.point}: {error}") from None

    # The deck's own .param lines hold the defaults, and ngspice takes the last value given,
    # so the run's values follow the deck's body as signoff places its own.
    parameters = (f".param vdd={run.point.vdd:g} code={OFFSET_CODE} capbank={run.capbank} "
                  f"cdiode={run.cdiode_pf:g}p")
    return "\n".join([title, *cards, f".temp {run.point.temp:g}", f'.include "{netlist}"', *body[:-1],
                      parameters, *CHECK, ".end", ""])


def read(folder, run, returncode=0):
    """Gain in A/A and settle_ns of a finished run, after checking its log."""
    try:
        log = (folder / "run.log").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read the log of {run.folder}: {error}") from None
    errors = [line.strip() for line in log.splitlines()
              if re.search(r"(?i)\berror\b|fatal|warning", line) and not benchrun.KIT_WARNING.match(line.strip())]
    if returncode or errors:
        raise StudyError(f"{run.folder}: ngspice returned {returncode}: {errors[:5] or log.splitlines()[-5:]}")

    try:
        values = printed_once(log, CHECKED)
    except ValueError as error:
        raise StudyError(f"{run.folder}: {error}") from None
    wanted = {"study_vdd": run.point.vdd, "study_code": OFFSET_CODE, "study_capbank": run.capbank,
              "study_cdiode_pf": run.cdiode_pf}
    if wrong := [f"{name} = {values[name]:.10g}, not {wanted[name]:g}" for name in CHECKED
                 if not math.isclose(values[name], wanted[name], rel_tol=TOLERANCE, abs_tol=TOLERANCE)]:
        raise StudyError(f"{run.folder}: {', '.join(wrong)}")
    temps = {float(found) for found in ANALYSIS_TEMP.findall(log)}
    if temps != {run.point.temp}:
        raise StudyError(f"{run.folder}: analyses at {sorted(temps) or 'no'} °C, not {run.point.temp:g} °C")

    try:
        gain, settling = settle.measure(folder / "step.txt")
    except settle.StepError as error:
        raise StudyError(f"{run.folder}: {error}") from None

    # rounded as settle.py prints it, which is the figure that signoff judges
    return gain, round(settling * 1e9, 3)


def simulate(run, out):
    folder = out / run.folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(run))
    (folder / ".spiceinit").write_text(SETTINGS)
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    seconds = time.monotonic() - began
    (folder / "run.log").write_text(done.stdout + done.stderr)
    gain, settling = read(folder, run, done.returncode)
    return gain, settling, seconds


def study(runs, out, jobs, simulate=simulate):
    """Gain, settle_ns and seconds of each run. The first failure cancels the runs not yet started,
    and every failure is reported."""
    if not 1 <= jobs <= MOST_JOBS:
        raise StudyError(f"{jobs} jobs asked for, from 1 to {MOST_JOBS} allowed")
    if not runs:
        raise StudyError("no runs to make")
    finished = itertools.count(1)

    def report(run, future):
        if not future.cancelled() and not future.exception():
            _, settling, seconds = future.result()
            print(f"{next(finished)}/{len(runs)} {run.folder}: {settling:.3f} ns in {seconds:.1f} s", file=sys.stderr)

    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(simulate, run, out): run for run in runs}
        for future, run in futures.items():
            future.add_done_callback(functools.partial(report, run))
        _, waiting = wait(futures, return_when=FIRST_EXCEPTION)
        for future in waiting:
            future.cancel()
    failed = [future for future in futures if not future.cancelled() and future.exception()]
    for future in failed:
        if not isinstance(future.exception(), StudyError):
            raise future.exception()
    if failed:
        raise StudyError("\n".join(str(future.exception()) for future in failed))
    return {run: future.result() for future, run in futures.items()}


def worst(figures):
    """The point and settle_ns of the slowest run, from (point, settle_ns) pairs. The first of equal
    figures is kept."""
    if not figures:
        raise StudyError("no figures to take the worst of")
    return max(figures, key=lambda pair: pair[1])


def best(worsts):
    """The CapBank code whose worst settling is least, from a mapping of code to (point, settle_ns).
    The lower code is kept on equal figures."""
    if not worsts:
        raise StudyError("no codes to choose from")
    return min(sorted(worsts), key=lambda code: worsts[code][1])


def verdict(settling, limit):
    return "met" if settling <= limit else f"missed by {settling - limit:.3f} ns"


def summary(figures, capacitances, codes, limit):
    """The worst settling of each capacitance and code, and the best code of each capacitance."""
    worsts = {}
    for cdiode in capacitances:
        for code in codes:
            found = [(run.point, settling) for run, (_, settling, _) in figures.items()
                     if run.cdiode_pf == cdiode and run.capbank == code]
            worsts[cdiode, code] = worst(found)
    chosen = {cdiode: best({code: worsts[cdiode, code] for code in codes}) for cdiode in capacitances}
    lines = [f"settle_ns of the code-0110 step, worst over {len(figures) // len(worsts)} points, limit {limit:g} ns",
             "",
             f"{'cdiode':8s}  {'code':4s}  {'C0 C1 C2':8s}  {'settle_ns':>9s}  {'point':36s}  verdict"]
    for (cdiode, code), (where, settling) in worsts.items():
        mark = ", best" if chosen[cdiode] == code else ""
        lines.append(f"{capacitance(cdiode):8s}  {code:<4d}  {bits(code):8s}  {settling:9.3f}  {str(where):36s}  "
                     f"{verdict(settling, limit)}{mark}")
    lines.append("")
    for cdiode, code in chosen.items():
        where, settling = worsts[cdiode, code]
        lines.append(f"best code at {capacitance(cdiode)}: {code} (C0 C1 C2 = {bits(code)}), "
                     f"{settling:.3f} ns at {where}, {verdict(settling, limit)}")
    return chosen, worsts, lines


def crossing_table(figures, chosen, limit):
    lines = [f"{'cdiode':8s}  {'code':4s}  {'crossing':36s}  {'settle_ns':>9s}  verdict"]
    for cdiode, code in chosen.items():
        found = [(run.point, settling) for run, (_, settling, _) in figures.items()
                 if run.cdiode_pf == cdiode and run.capbank == code]
        for where, settling in found:
            lines.append(f"{capacitance(cdiode):8s}  {code:<4d}  {str(where):36s}  {settling:9.3f}  "
                         f"{verdict(settling, limit)}")
        where, settling = worst(found)
        lines.append(f"worst crossing at {capacitance(cdiode)} with code {code}: {settling:.3f} ns at {where}")
    return lines


def misses(chosen, worsts, crossed, limit):
    """The capacitances whose best code misses the limit at a point or at a crossing."""
    found = [capacitance(cdiode) for cdiode, code in chosen.items() if worsts[cdiode, code][1] > limit]
    return found + [f"{capacitance(run.cdiode_pf)} at {run.point}" for run, (_, settling, _) in crossed.items()
                    if settling > limit]


def record(path, figures):
    """Every run's figures, one line a run."""
    rows = ["cdiode_pf,capbank,corner,temp,vdd,gain,settle_ns,seconds"]
    rows += [f"{run.cdiode_pf:g},{run.capbank},{run.point.corner},{run.point.temp:g},{run.point.vdd:g},"
             f"{gain:.4f},{settling:.3f},{seconds:.1f}" for run, (gain, settling, seconds) in figures.items()]
    path.write_text("\n".join(rows) + "\n")


def minutes(seconds):
    return f"{int(seconds // 60)} min {seconds % 60:.0f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the step bench at each diode capacitance and "
                                     "CapBank code, on the schematic netlist")
    parser.add_argument("-j", "--jobs", type=int, required=True, help=f"ngspice runs at once, at most {MOST_JOBS}")
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs, emptied first")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        if not 1 <= args.jobs <= MOST_JOBS:
            raise StudyError(f"{args.jobs} jobs asked for, from 1 to {MOST_JOBS} allowed")
        if not os.environ.get("PDK_ROOT"):
            raise StudyError("PDK_ROOT is not set")
        out = args.out.resolve()
        if out == ROOT or out in ROOT.parents:
            raise StudyError(f"{out} holds the project, and the output folder is emptied first")
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        points, crossings, limit = configuration()

        runs = [Run(cdiode, code, where) for cdiode in CAPACITANCES_PF for code in CAPBANK_CODES for where in points]
        figures = study(runs, out / "points", args.jobs)
        record(out / "points.csv", figures)
        chosen, worsts, lines = summary(figures, CAPACITANCES_PF, CAPBANK_CODES, limit)
        print("\n".join(lines), flush=True)
        points_time = time.monotonic() - began

        runs = [Run(cdiode, code, where) for cdiode, code in chosen.items() for where in crossings]
        crossed = study(runs, out / "crossings", args.jobs)
        record(out / "crossings.csv", crossed)
        print("\n" + "\n".join(crossing_table(crossed, chosen, limit)))
    except StudyError as error:
        print(f"capbank_study: {error}", file=sys.stderr)
        return 1

    total = time.monotonic() - began
    print(f"\n{len(figures)} runs at the points in {minutes(points_time)}, {len(crossed)} at the crossings in "
          f"{minutes(total - points_time)}, {args.jobs} jobs")

    if missed := misses(chosen, worsts, crossed, limit):
        print(f"capbank_study: the best code misses {limit:g} ns at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
