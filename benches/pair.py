import os
import sys
from pathlib import Path

from printed import printed

GAINS = ("gain1", "gain2")


class PairError(Exception):
    pass


def measure(text):
    """Gain difference between the two channels in %, relative to their mean gain."""
    if not text.strip():
        raise PairError("the run log is empty")
    try:
        found = printed(text, GAINS)
    except ValueError as error:
        raise PairError(error) from None
    if twice := [name for name, values in found.items() if len(values) > 1]:
        raise PairError(f"printed more than once: {', '.join(twice)}")
    if not_positive := [name for name, values in found.items() if values[0] <= 0]:
        raise PairError(f"gain not positive: {', '.join(not_positive)}")

    first, second = (found[name][0] for name in GAINS)
    return 200 * (first - second) / (first + second)


def main(arguments):
    if len(arguments) > 1:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        sys.exit("pair: give a run log, or set SIGNOFF_DIR to the folder that holds run.log")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"pair: cannot read {path}: {error}")
    try:
        mismatch = measure(text)
    except PairError as error:
        sys.exit(f"pair: {error}")
    print(f"mismatch_pct = {mismatch:.6f}")


if __name__ == "__main__":
    main(sys.argv)
