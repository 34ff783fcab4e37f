import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cost import OUT, LIMIT_SECONDS, StudyError, differences, per_run  # noqa: E402

# runs of each bench in a sign-off on the extracted netlist, as signoff run counts them
RUNS = {"ac": 48, "headroom": 213, "dac": 168, "inl": 48, "startup": 2, "step": 96, "pair": 120}

# columns of the table and the records under build/extracted_cost that each reads
COLUMNS = {
    "schematic": ("schematic", "schematic_pair"),
    "signoff, default": ("default",),
    "signoff, klu": ("klu", "klu_pair"),
    "own supplies, klu": ("own_supplies", "own_supplies_rest", "own_supplies_pair"),
    "own threshold1, klu": ("own_threshold1",),
    "own threshold10, klu": ("own_threshold10",),
    "own lumped, klu": ("own_lumped", "own_lumped_rest", "own_lumped_pair"),
    "own merged, klu": ("own_merged", "own_merged_rest", "own_merged_pair"),
}

# Where a column lacks a bench, its time is scaled from the klu column on signoff's netlist by the ratio
# of the column's step run (for the transient benches) or ac run (for the others) to that column's.
TRANSIENT = {"step", "startup"}


def load(name):
    path = OUT / f"{name}.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run studies/extracted_cost/cost.py {name} first")
    return json.loads(path.read_text())


def seconds_of(records):
    """{bench: (seconds or None, stopped at the time-out)} over the records of one column."""
    found = {}
    for record in records:
        for bench in record["benches"]:
            found[bench] = per_run(record, bench)
    return found


def main():
    columns = {title: seconds_of([load(name) for name in names]) for title, names in COLUMNS.items()}
    reference = columns["signoff, klu"]
    head = ["Bench", "Runs in sign-off", *COLUMNS]
    rows = [head, ["---"] * len(head)]
    totals = {title: 0.0 for title in COLUMNS}
    partial = {title: [] for title in COLUMNS}
    for bench, count in RUNS.items():
        cells = [bench, str(count)]
        for title, found in columns.items():
            seconds, stopped = found.get(bench, (None, False))
            if stopped:
                cells.append(f"> {LIMIT_SECONDS}")
                totals[title] += count * LIMIT_SECONDS
                partial[title].append(f"{bench} at {LIMIT_SECONDS} s")
            elif seconds is not None:
                cells.append(f"{seconds:.1f}")
                totals[title] += count * seconds
            else:
                basis = "step" if bench in TRANSIENT else "ac"
                if found.get(basis, (None,))[0] is None or reference.get(bench, (None,))[0] is None:
                    cells.append("not run")
                    partial[title].append(f"{bench} left out")
                else:
                    scaled = reference[bench][0] * found[basis][0] / reference[basis][0]
                    cells.append(f"({scaled:.0f})")
                    totals[title] += count * scaled
                    partial[title].append(f"{bench} scaled")
        rows.append(cells)
    rows.append(["CPU minutes", str(sum(RUNS.values())),
                 *(f"{totals[title] / 60:.0f}" for title in COLUMNS)])
    print("\n".join("| " + " | ".join(row) + " |" for row in rows))
    print()
    for title in COLUMNS:
        if partial[title]:
            print(f"{title}: {', '.join(partial[title])}")
    print()
    for bench, (figure, difference) in differences(load("default"), load("klu")).items():
        print(f"klu against default, {bench}: largest difference {difference:.3g} in {figure or 'no figure'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
