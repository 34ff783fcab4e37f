import math
import os
import re
import sys
from pathlib import Path


def printed(text, names):
    """The values that ngspice printed as 'name = number' for each of names, in the order printed."""
    found = {name: [] for name in names}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S*)\s*$", text):
        if name not in found:
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} printed as {value!r}, not a finite number")
        found[name].append(number)
    if missing := [name for name, values in found.items() if not values]:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def run_log(arguments, script):
    """The text of the run log named on the command line, or else of run.log in $SIGNOFF_DIR."""
    if len(arguments) > 1:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        sys.exit(f"{script}: give a run log, or set SIGNOFF_DIR to the folder that holds run.log")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"{script}: cannot read {path}: {error}")
