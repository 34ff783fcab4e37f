import argparse
import csv
import math
import re
import shlex
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from printed import printed_in  # noqa: E402

COMMAND = "python3 studies/settling_mismatch.py"
CONFIG = "signoff/channel.toml"
BENCH = "step"
FIGURE = "settle_ns"
SAMPLES = 40
JOBS = 3

# offset code of benches/step.sp where no row or --at sets one
DECK_CODE = 6

SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
SUMMARY = re.compile(rf"^{BENCH} (.+) mismatch: (.*)$", re.M)
SPREAD = re.compile(rf"(?:^|, ){FIGURE}=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)(?:,|$)")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    row: str
    corner: str
    temp: float
    vdd: float
    code: int | None = None

    def __str__(self):
        return f"{self.corner}, {self.temp:g} °C, {self.vdd:g} V"

    @property
    def bits(self):
        return format(DECK_CODE if self.code is None else self.code, "04b")

    @property
    def settings(self):
        """The --at settings of the point, as names and values."""
        return {"temp": self.temp, "vdd": self.vdd, **({} if self.code is None else {"code": self.code})}

    @property
    def folder(self):
        return f"{self.corner}_temp_{self.temp:g}_vdd_{self.vdd:g}_code_{self.bits}"


# the slowest point of each settling row on the schematic without mismatch, before the cascode bias
# repair and after it
POINTS = (
    Point("settling", "ss_low_passives", 20, 1.08),
    Point("settling_code15", "ss", 100, 1.32, code=15),
    Point("settling", "ss", 20, 1.2),
    Point("settling_code15", "ss", 100, 1.2, code=15),
)


def command(point, folder, samples=SAMPLES):
    settings = [word for name, value in point.settings.items() for word in ("--at", f"{name}={value:g}")]
    return ["signoff", "sim", CONFIG, BENCH, "--schematic", "--samples", str(samples), "--corner", point.corner,
            *settings, "-j", str(JOBS), "--out", str(folder)]


def simulate(point, folder):
    """signoff's output and the seconds it took. signoff empties its folder first, so its output is
    kept in a log beside the folder."""
    line = command(point, folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    seconds = time.monotonic() - began
    output = done.stdout + done.stderr
    (folder.parent / f"{folder.name}.log").write_text(output)

    # signoff sim also exits with 1 when a nominal row is missed, which is not judged apart here
    if done.returncode:
        lines = [text for text in output.splitlines() if re.search(r"missed|failed|not measured|error", text, re.I)]
        raise StudyError(f"{shlex.join(line)} exited with {done.returncode}: "
                         + "\n".join(lines or output.splitlines()[-5:]))
    return output, seconds


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{name} read as {text!r}, not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{name} read as {text!r}, not a finite number")
    return value


def where(text):
    """The corner and the settings of a point as signoff names it, such as 'ss code=15.0 temp=100.0 vdd=1.32'."""
    corner, *settings = text.split()
    pairs = [setting.split("=") for setting in settings]
    if any(len(pair) != 2 for pair in pairs):
        raise StudyError(f"cannot read the point {text!r}")
    return corner, {name: number(name, value) for name, value in pairs}


def is_point(text, point):
    corner, settings = where(text)
    return corner == point.corner and settings == {name: float(value) for name, value in point.settings.items()}


def samples(folder, count=SAMPLES):
    """settle_ns of each mismatch sample by its number, from the post script's log of each run."""
    runs = folder / "spec" / BENCH
    if not runs.is_dir():
        raise StudyError(f"{runs} does not exist")
    found, prefixes = {}, set()
    for run in runs.iterdir():
        if match := SAMPLE.match(run.name):
            prefixes.add(match.group(1))
            found[int(match.group(2))] = run
    if len(prefixes) > 1:
        raise StudyError(f"{runs} holds the samples of {len(prefixes)} points: {', '.join(sorted(prefixes))}")
    if sorted(found) != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, count + 1)))
        raise StudyError(f"{runs} holds {len(found)} samples, 1 to {count} expected; missing {missing or 'none'}, "
                         f"extra {extra or 'none'}")

    values = {}
    for index in sorted(found):
        try:
            values[index] = printed_in(found[index] / "post.log", FIGURE)
        except ValueError as error:
            raise StudyError(str(error)) from None
    return values


def nominal(folder, point):
    """The row's settle_ns at the point without mismatch, from the values that signoff wrote."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    found = [row for row in rows if row.get("row") == point.row]
    if len(found) != 1:
        raise StudyError(f"{path} holds {len(found)} values of row {point.row}, one expected")
    if not is_point(found[0].get("where") or "", point):
        raise StudyError(f"{path}: row {point.row} was run at {found[0].get('where')!r}, not at {point}")
    return number(f"{point.row} in {path}", found[0].get("value") or "")


def summary(output, point):
    """The least and greatest settle_ns and its sigma over the samples, as signoff printed them."""
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise StudyError(f"signoff printed {len(found)} mismatch lines of bench {BENCH}, one expected")
    (text, figures), = found
    if not is_point(text, point):
        raise StudyError(f"the samples were run at {text!r}, not at {point}")
    spread = SPREAD.search(figures)
    if not spread:
        raise StudyError(f"no spread of {FIGURE} in the mismatch line {figures!r}")
    return tuple(number(FIGURE, value) for value in spread.groups())


def agrees(values, printed):
    """Whether the samples read from the run folders give the least, greatest and sigma that signoff
    printed, which it rounds to three decimals and three significant digits."""
    least, greatest, sigma = printed
    digit = 10 ** (math.floor(math.log10(abs(sigma))) - 2) if sigma else 1e-3
    return (math.isclose(min(values.values()), least, abs_tol=5e-4)
            and math.isclose(max(values.values()), greatest, abs_tol=5e-4)
            and math.isclose(statistics.stdev(values.values()), sigma, abs_tol=0.5 * digit + 1e-12))


def spread(values):
    """Mean, 3 sigma with n - 1, and the number and figure of the slowest sample. The lowest number
    of equal figures is kept."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples, at least two needed for a sigma")
    slowest = max(sorted(values), key=lambda index: values[index])
    return statistics.fmean(values.values()), 3 * statistics.stdev(values.values()), slowest, values[slowest]


def read(folder, point, output, count=SAMPLES):
    values = samples(folder, count)
    printed = summary(output, point)
    if not agrees(values, printed):
        least, greatest, sigma = printed
        figures = values.values()
        raise StudyError(f"{folder}: the samples read give {min(figures):.3f} to {max(figures):.3f} ns, "
                         f"sigma {statistics.stdev(figures):.4g}, and signoff printed {least:g} to "
                         f"{greatest:g} ns, sigma {sigma:g}")
    return nominal(folder, point), *spread(values)


def study(points, out, simulate=simulate, count=SAMPLES):
    """Nominal, mean, 3 sigma, slowest sample and slowest figure of each point, with the command and its seconds."""
    results = {}
    for point in points:
        folder = out / point.folder
        print(f"running {shlex.join(command(point, folder))}", file=sys.stderr)
        output, seconds = simulate(point, folder)
        results[point] = (*read(folder, point, output, count), shlex.join(command(point, folder)), seconds)
        print(f"{point}: {seconds:.0f} s", file=sys.stderr)
    return results


def report(results, count=SAMPLES):
    lines = [
        f"settle_ns of benches/step.sp on the schematic, {count} mismatch samples a point with signoff's seeds, "
        f"written by {COMMAND}",
        "",
        "| point | code | nominal (ns) | mean (ns) | 3 sigma (ns) | slowest (ns) | slowest sample |",
        "|---|---|---|---|---|---|---|",
    ]
    for point, (center, mean, three_sigma, slowest, figure, _, _) in results.items():
        lines.append(f"| {point} | {point.bits} | {center:.3f} | {mean:.3f} | {three_sigma:.3f} | {figure:.3f} "
                     f"| {slowest} |")
    lines += ["", "```"]
    lines += [f"{line}    # {seconds:.0f} s" for *_, line, seconds in results.values()]
    lines += ["```", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=Path("build/studies/settling_mismatch"))
    args = parser.parse_args(argv)
    out = args.out.resolve()

    try:
        results = study(POINTS, out)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(results)
    (out / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
