"""FIR code steps from static differential pad levels."""
import math
import re
from typing import NamedTuple

import numpy as np

LEVEL_TAG = "fir_level"
LEVEL_LINE = re.compile(rf"{LEVEL_TAG}\s+(\w+)\s+(\d+)\s+([+-])\s+(\S+)")

# Register range of each tap in codes (c(-3), c(-2), c(-1), c(0), c(1))
RANGES = {"m3": 3, "m2": 6, "m1": 17, "0": 50, "p1": 5}
MAIN_TAP = "0"
FULL_SWING_CODE = 50


class Steps(NamedTuple):
    step_min: float
    step_max: float
    reversals: int
    full_swing: float
    smallest: str
    largest: str


def read_levels(text):
    """Pad levels as {(tap, code, sign): volts} from the bench's log text.

    Every line that starts with the tag must parse, so a garbled or cut line fails.
    """
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith(LEVEL_TAG):
            continue
        match = LEVEL_LINE.fullmatch(stripped)
        if not match:
            raise ValueError(f"line {number}: unreadable level {stripped!r}")
        tap, code, sign, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"line {number}: level {value!r} is not a number") from None
        if not math.isfinite(volts):
            raise ValueError(f"line {number}: level is {value}")
        key = (tap, int(code), sign)
        if key in levels:
            raise ValueError(f"line {number}: level of {key} given twice")
        levels[key] = volts
    if not levels:
        raise ValueError("no pad levels found")
    return levels


def amplitudes(levels, ranges):
    """Differential amplitude of each tap at codes 0 to its range: the + level less the - level."""
    result = {}
    for tap, top in ranges.items():
        values = []
        for code in range(top + 1):
            missing = [sign for sign in "+-" if (tap, code, sign) not in levels]
            if missing:
                raise ValueError(f"tap {tap} code {code}: no level for polarity {' '.join(missing)}")
            values.append(levels[(tap, code, "+")] - levels[(tap, code, "-")])
        result[tap] = np.asarray(values)
    return result


def measure(levels, ranges):
    """Smallest and largest code step (% of full swing) and the count of reversing steps.

    Full swing is the main tap's amplitude at code 50, the other taps at 0.
    """
    if MAIN_TAP not in ranges or ranges[MAIN_TAP] < FULL_SWING_CODE:
        raise ValueError("the main tap's range must reach code 50 to give the full swing")
    amplitude = amplitudes(levels, ranges)
    full_swing = float(amplitude[MAIN_TAP][FULL_SWING_CODE])
    if not full_swing > 0:
        raise ValueError(f"full swing is {full_swing} V, so the polarity or the main tap is wrong")

    step_min, step_max, reversals = math.inf, -math.inf, 0
    smallest = largest = ""
    for tap, values in amplitude.items():
        steps = 100 * np.diff(values) / full_swing
        for code, step in enumerate(steps, 1):
            if step < step_min:
                step_min, smallest = float(step), f"{tap} code {code}"
            if step > step_max:
                step_max, largest = float(step), f"{tap} code {code}"
            if step < 0:
                reversals += 1
    if not smallest:
        raise ValueError("no code steps in the given ranges")
    return Steps(step_min, step_max, reversals, full_swing, smallest, largest)
