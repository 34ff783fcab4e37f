import math
import re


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
