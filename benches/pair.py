import sys

from printed import printed_once, run_log

GAINS = ("gain1", "gain2")


class PairError(Exception):
    pass


def measure(text):
    """Gain difference between the two channels in %, relative to their mean gain."""
    try:
        found = printed_once(text, GAINS)
    except ValueError as error:
        raise PairError(error) from None
    if not_positive := [name for name, value in found.items() if value <= 0]:
        raise PairError(f"gain not positive: {', '.join(not_positive)}")

    first, second = (found[name] for name in GAINS)
    return 200 * (first - second) / (first + second)


def main(arguments):
    text = run_log(arguments, "pair")
    try:
        mismatch = measure(text)
    except PairError as error:
        sys.exit(f"pair: {error}")
    print(f"mismatch_pct = {mismatch:.6f}")


if __name__ == "__main__":
    main(sys.argv)
