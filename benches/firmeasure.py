"""FIR code steps from static differential pad levels."""
import math
from typing import NamedTuple

import numpy as np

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


def plateau_levels(time, difference, plateaus, stop, tail=0.2):
    """Differential level at the end of each plateau, and the largest drift over its last part.

    plateaus holds (start, tap, code, sign) in time order; each ends where the next starts and
    the last at stop. The drift is the level's change over the plateau's last `tail` share.
    Returns ({(tap, code, sign): volts}, drift in volts).
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or len(time) < 2:
        raise ValueError("time and level must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not plateaus:
        raise ValueError("no plateaus")
    ends = [start for start, *_ in plateaus[1:]] + [stop]
    if time[0] > plateaus[0][0] or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"waveform covers {time[0]:g} to {time[-1]:g} s, not the plateaus to {stop:g} s")

    levels, drift = {}, 0.0
    for (start, tap, code, sign), end in zip(plateaus, ends):
        if not end > start:
            raise ValueError(f"plateau of tap {tap} code {code} {sign} has no length")
        key = (tap, code, sign)
        if key in levels:
            raise ValueError(f"plateau of tap {tap} code {code} {sign} given twice")
        final, earlier = np.interp([end, end - tail * (end - start)], time, difference)
        levels[key] = float(final)
        drift = max(drift, abs(float(final - earlier)))
    return levels, drift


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
