import argparse
import json
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/extracted_cost"
POINT = ("--corner", "tt", "--at", "temp=20", "--at", "vdd=1.2")

# A run that reaches the benches' time-out of 20 minutes in the study's configurations is recorded as
# longer than that, because ngspice was stopped before it finished.
LIMIT_SECONDS = 20 * 60
STOPPED = re.compile(r"had not finished after .*?; see (\S+/run\.log)")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class StudyError(Exception):
    pass


def command(config, benches, folder, schematic=False, samples=0):
    return ["signoff", "sim", str(config), *benches, *POINT, *(["--schematic"] if schematic else []),
            "--samples", str(samples), "-j", "1", "--out", str(folder)]


def seconds(log):
    """Wall seconds of one tool run, from the creation of its log to the last write.

    signoff writes LOG.cmd before the run waits for a free core, so the log's birth time, which it
    creates as the tool starts, is taken instead. Python 3.11 does not read birth times, so stat does.
    """
    if not log.is_file():
        raise StudyError(f"{log} is missing")
    born, written = subprocess.run(["stat", "-c", "%.3W %.3Y", str(log)], capture_output=True, text=True,
                                   check=True).stdout.split()
    if float(born) <= 0:
        raise StudyError(f"the file system does not keep the birth time of {log}")
    return float(written) - float(born)


def figures(text):
    """{name: [values]} of the lines 'name = number' of a log, in their order."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def bench_record(folder, bench, stopped=()):
    """ngspice and post seconds and the figures of each run of BENCH under FOLDER. STOPPED holds the logs
    of the runs that signoff stopped at their time-out."""
    runs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if not runs:
        raise StudyError(f"{folder} holds no run of bench {bench}")
    record = []
    for log in runs:
        text = log.read_text(errors="replace")
        values = figures(text)
        post = log.with_name("post.log")
        ran = {"point": log.parent.name, "ngspice_s": seconds(log), "finished": "Simulation executed from .control section" in text}
        if post.is_file():
            ran["post_s"] = seconds(post)
            values |= figures(post.read_text(errors="replace"))
        ran["timed_out"] = log.resolve() in stopped
        ran["figures"] = values
        record.append(ran)
    return record


def run(name, config, benches, schematic=False, samples=0):
    """Run the benches in one call of signoff sim, keep its output beside its folder, and write NAME.json."""
    argv = command(config, benches, OUT / name, schematic, samples)
    start = time.monotonic()
    done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    (OUT / f"{name}.out").write_text(done.stdout + done.stderr)
    return collect(name, benches, {"command": shlex.join(argv), "exit": done.returncode, "wall_s": wall})


def collect(name, benches, called):
    """NAME.json from the folder of a finished call, with what CALLED says of the call itself."""
    folder, output = OUT / name, OUT / f"{name}.out"
    if not output.is_file():
        raise StudyError(f"{output}, signoff's output, is missing")
    stopped = {(ROOT / path).resolve() for path in STOPPED.findall(output.read_text())}
    record = {"name": name, **called, "extraction_s": extraction_seconds(folder), "benches": {}}
    for bench in benches:
        try:
            record["benches"][bench] = bench_record(folder, bench, stopped)
        except StudyError as error:
            record["benches"][bench] = [{"error": str(error)}]
    (OUT / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def extraction_seconds(folder):
    """Seconds of Magic's two extractions of rx_channel in a run on the layout, 0 on the schematic."""
    logs = [folder / "cells/rx_channel/extract.log", folder / "cells/rx_channel/rc/extract.log"]
    return sum(seconds(log) for log in logs if log.is_file())


def per_run(record, bench):
    """Mean ngspice seconds of the runs of BENCH in a record, None where none finished, and whether one
    was stopped at the time-out."""
    runs = [one for one in record["benches"].get(bench, []) if "error" not in one]
    if any(one["timed_out"] for one in runs):
        return None, True
    done = [one["ngspice_s"] + one.get("post_s", 0) for one in runs if one["finished"]]
    return (sum(done) / len(done) if done else None), False


def differences(first, second):
    """{bench: (figure, largest relative difference)} of the figures that both records print."""
    found = {}
    for bench in first["benches"]:
        pairs = zip(first["benches"][bench], second["benches"].get(bench, []))
        worst = ("", 0.0)
        for one, other in pairs:
            for name, values in one.get("figures", {}).items():
                for a, b in zip(values, other.get("figures", {}).get(name, [])):
                    scale = max(abs(a), abs(b))
                    if scale and abs(a - b) / scale > worst[1]:
                        worst = (name, abs(a - b) / scale)
        found[bench] = worst
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/extracted_cost/cost.py")
    parser.add_argument("name", help="folder under build/extracted_cost for signoff's runs")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--reread", action="store_true", help="read the folder of an earlier call again, and run nothing")
    args = parser.parse_args(argv)
    if args.reread:
        earlier = json.loads((OUT / f"{args.name}.json").read_text())
        record = collect(args.name, args.benches, {key: earlier[key] for key in ("command", "exit", "wall_s")})
    else:
        record = run(args.name, args.config, args.benches, args.schematic, args.samples)
    for bench, runs in record["benches"].items():
        for one in runs:
            if "error" in one:
                print(f"{bench}: {one['error']}")
                continue
            state = "over 20 min" if one["timed_out"] else "" if one["finished"] else "unfinished"
            print(f"{bench} {one['point']}: ngspice {one['ngspice_s']:.1f} s, post {one.get('post_s', 0):.1f} s {state}")
    print(f"signoff sim exit {record['exit']}, {record['wall_s']:.0f} s, extraction {record['extraction_s']:.0f} s")
    return record["exit"]


if __name__ == "__main__":
    sys.exit(main())
