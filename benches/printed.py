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


def printed_once(text, names):
    """The one value that ngspice printed as 'name = number' for each of names."""
    if not text.strip():
        raise ValueError("the run log is empty")
    found = printed(text, names)
    if twice := [f"{name} ({len(values)} times)" for name, values in found.items() if len(values) > 1]:
        raise ValueError(f"printed more than once: {', '.join(twice)}")
    return {name: values[0] for name, values in found.items()}


def printed_in(path, name):
    """The one value printed as 'name = number' in the file at path."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    try:
        return printed_once(text, [name])[name]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def columns(path, count, ordered=True):
    """The columns of a file that ngspice wrote with wr_singlescale and wrdata, time first. Each
    line must hold count finite numbers, and unless ordered is false, time must not run backwards."""
    words = {2: "two", 3: "three"}.get(count, str(count))
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    found = [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != count:
            raise ValueError(f"{path} line {number} is not {words} numbers: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number} holds a value that is not finite")
        if ordered and found[0] and values[0] < found[0][-1]:
            raise ValueError(f"{path} line {number}: time runs backwards")
        for column, value in zip(found, values):
            column.append(value)

    if not found[0]:
        raise ValueError(f"{path} holds no data")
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


def run_folder(arguments, script, files):
    """The run folder named on the command line, or else $SIGNOFF_DIR."""
    if len(arguments) > 1:
        return Path(arguments[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    sys.exit(f"{script}: give a folder, or set SIGNOFF_DIR to the folder that holds {' and '.join(files)}")
