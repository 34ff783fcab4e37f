import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

COMMAND = "python3 studies/model_library.py"
LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
LIBRARIES = ("combined", "ngspice")
PARALLEL = 2

# the settings that signoff writes for its own ngspice runs, so that the run with the combined
# library repeats signoff's figure
SETTINGS = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

COMBINED = re.compile(r'^\.include\s+"?\S*/libs\.tech/combined/([^"\s]+)"?\s*$')
TYPICAL = "res_typical__cap_typical"

# The 20 V device subcircuits of the ngspice library declare m on their .subckt lines, and ngspice
# warns about it once. No other warning passes.
KIT_WARNING = "Warning: m=xx on .subckt line will override multiplier m hierarchy!"


class StudyError(Exception):
    pass


def single(found, what):
    if len(found) != 1:
        names = ", ".join(sorted(found)) or "none"
        raise StudyError(f"the combined library's cards name {len(found)} {what} ({names}), one expected")
    return next(iter(found))


def corner(deck):
    """Process and passives that the combined library's cards of a deck select, as ('ss', 'res_low__cap_low')."""
    files = [match[1] for line in deck.split("\n") if (match := COMBINED.match(line))]
    if not files:
        raise StudyError("the deck includes no file of the combined model library")

    def named(pattern):
        return {match[1] for name in files if (match := re.fullmatch(pattern, name))}

    process = single(named(r"corners/(\w+)\.spice") | named(r"continuous/parameters_fet_(\w+)\.spice"), "processes")
    passives = single(named(r"rescap/(res_\w+?__cap_\w+?)(?:__lin)?\.spice"), "passive corners")

    # the parameter files name the typical corner nom
    parameters = "res_{}__cap_{}".format(
        single(named(r"continuous/parameters_res_(\w+)\.spice"), "resistor corners"),
        single(named(r"continuous/parameters_cap_(\w+)\.spice"), "capacitor corners")).replace("nom", "typical")
    if parameters != passives:
        raise StudyError(f"the combined library's parameters select {parameters}, its rescap files {passives}")
    return process, passives


def section(library, process, passives):
    """The cards of the ngspice library's section for process, with its files of typical passives exchanged
    for those of passives, and with whole paths."""
    try:
        text = library.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {library}: {error}") from None
    found = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text)
    if not found:
        raise StudyError(f"{library} has no section {process}")

    cards = []
    exchanged = 0
    for line in found[1].split("\n"):
        if line.startswith(".param "):
            cards.append(line)
        elif line.startswith(".include "):
            name = line.split(None, 1)[1].strip().strip('"')
            if TYPICAL in name:
                name = name.replace(TYPICAL, passives)
                exchanged += 1
            path = library.parent / name
            if not path.is_file():
                raise StudyError(f"{path}, named by section {process} of {library}, not found")
            cards.append(f'.include "{path}"')
        elif line.startswith("."):
            raise StudyError(f"section {process} of {library}: {line!r} is neither .param nor .include")
    if exchanged != 2:
        raise StudyError(f"section {process} of {library} includes {exchanged} files of typical passives, two expected")
    return cards


def rebuild(deck, cards):
    """The deck with every card of the combined library removed and cards put where the first one stood."""
    lines = deck.split("\n")
    kept = [line for line in lines if not COMBINED.match(line)]
    first = next(index for index, line in enumerate(lines) if COMBINED.match(line))
    return "\n".join(kept[:first] + cards + kept[first:])


def prepare(run, work, library):
    """A folder for each library under work, holding the run's deck with that library's cards."""
    try:
        deck = (run / "run.sp").read_text()
        cells = (run / "cells.spice").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read signoff's run folder {run}: {error}") from None
    process, passives = corner(deck)
    decks = {"combined": deck, "ngspice": rebuild(deck, section(library, process, passives))}
    for name, text in decks.items():
        folder = work / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(text)
        (folder / "cells.spice").write_text(cells)
        (folder / ".spiceinit").write_text(SETTINGS)
    return process, passives


def simulate(folder):
    """Gain in A/A and settling time in s of the step deck in folder, from benches/settle.py."""
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|fatal|warning", line, re.I) and line.strip() != KIT_WARNING]
    if result.returncode or errors:
        raise StudyError(f"{folder / 'run.sp'} failed: {errors[:5] or output.splitlines()[-5:]}")
    try:
        return settle.measure(folder / "step.txt")
    except settle.StepError as error:
        raise StudyError(f"{folder}: {error}") from None


def study(runs, work, library):
    names = [run.name for run in runs]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise StudyError(f"run folders of the same name: {', '.join(twice)}")
    corners = {run: prepare(run, work / run.name, library) for run in runs}
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {(run, name): pool.submit(simulate, work / run.name / name) for run in runs for name in LIBRARIES}
        return corners, {key: job.result() for key, job in jobs.items()}


def report(runs, corners, figures):
    lines = []
    for run in runs:
        process, passives = corners[run]
        (gain, settling), (other_gain, other_settling) = (figures[run, name] for name in LIBRARIES)
        lines += [
            f"{run.name}: {process} with {passives}",
            *(f"  {name:9s} settle_ns = {figures[run, name][1] * 1e9:.3f}  gain = {figures[run, name][0]:.4f}"
              for name in LIBRARIES),
            f"  ngspice less combined: settle_ns {(other_settling - settling) * 1e9:+.3f} "
            f"({100 * (other_settling / settling - 1):+.2f} %), gain {other_gain - gain:+.4f} "
            f"({100 * (other_gain / gain - 1):+.2f} %)",
        ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the step bench at signoff's run folders, "
                                     "with the kit's combined and ngspice model libraries")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the step bench under build/signoff")
    parser.add_argument("--work", type=Path, default=ROOT / "build/studies/model_library")
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise StudyError("PDK_ROOT is not set")
        runs = [run.resolve() for run in args.runs]
        corners, figures = study(runs, args.work.resolve(), Path(os.environ["PDK_ROOT"]) / LIBRARY)
    except StudyError as error:
        print(f"model_library: {error}", file=sys.stderr)
        return 1
    print(report(runs, corners, figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
