import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from firmeasure import RANGES, amplitudes, measure, plateau_levels  # noqa: E402

FULL_SWING = 0.8
STEP = 0.02 * FULL_SWING


def ideal_levels(ranges=RANGES, step=STEP, offset=0.001):
    """Pad levels of ideal taps: amplitude code * step, centred on a small common offset."""
    levels = {}
    for tap, top in ranges.items():
        for code in range(top + 1):
            levels[(tap, code, "+")] = offset + code * step / 2
            levels[(tap, code, "-")] = offset - code * step / 2
    return levels


def staircase(levels, plateau=1.0, points=50):
    """Waveform that holds each level for one plateau, with a short ramp at its start."""
    plateaus, times, values = [], [], []
    start, previous = 0.0, None
    for key, level in levels.items():
        plateaus.append((start,) + key)
        ramp = np.linspace(start, start + 0.1 * plateau, 5, endpoint=False)
        flat = np.linspace(start + 0.1 * plateau, start + plateau, points, endpoint=False)
        first = level if previous is None else previous
        times += list(ramp) + list(flat)
        values += list(np.linspace(first, level, 5, endpoint=False)) + [level] * points
        previous = level
        start += plateau
    times.append(start)
    values.append(previous)
    return plateaus, start, np.asarray(times), np.asarray(values)


# code steps

def test_ideal_staircase_steps_two_percent():
    result = measure(ideal_levels(), RANGES)
    assert result.step_min == pytest.approx(2.0)
    assert result.step_max == pytest.approx(2.0)
    assert result.reversals == 0
    assert result.full_swing == pytest.approx(FULL_SWING)


def test_double_segment_caught():
    levels = ideal_levels()
    for code in range(8, 51):
        levels[("0", code, "+")] += STEP / 2
        levels[("0", code, "-")] -= STEP / 2
    result = measure(levels, RANGES)
    assert result.step_max == pytest.approx(4.0 / 1.02, rel=1e-6)
    assert result.largest == "0 code 8"


def test_steps_are_shares_of_the_main_tap_swing():
    levels = ideal_levels()
    for code in range(RANGES["0"] + 1):
        levels[("0", code, "+")] = 0.001 + code * STEP
        levels[("0", code, "-")] = 0.001 - code * STEP
    result = measure(levels, RANGES)
    assert result.full_swing == pytest.approx(2 * FULL_SWING)
    assert result.step_min == pytest.approx(1.0)
    assert result.step_max == pytest.approx(2.0)
    assert not result.smallest.startswith("0 ")


def test_reversal_counted():
    levels = ideal_levels()
    levels[("m1", 9, "+")] = levels[("m1", 8, "+")]
    levels[("m1", 9, "-")] = levels[("m1", 8, "-")]
    result = measure(levels, RANGES)
    assert result.reversals == 0
    assert result.step_min == pytest.approx(0.0, abs=1e-9)
    levels[("m1", 9, "+")] -= 0.001
    levels[("m1", 9, "-")] += 0.001
    result = measure(levels, RANGES)
    assert result.reversals == 1
    assert result.smallest == "m1 code 9"
    assert result.step_min == pytest.approx(-0.25)


@pytest.mark.parametrize("order", [("m2", "p1"), ("p1", "m2")])
def test_worst_steps_in_either_order(order):
    levels = ideal_levels()
    small, large = order
    levels[(small, RANGES[small], "+")] -= 0.003
    levels[(small, RANGES[small], "-")] += 0.003
    levels[(large, RANGES[large], "+")] += 0.002
    levels[(large, RANGES[large], "-")] -= 0.002
    result = measure(levels, RANGES)
    assert result.smallest == f"{small} code {RANGES[small]}"
    assert result.step_min == pytest.approx(1.25)
    assert result.largest == f"{large} code {RANGES[large]}"
    assert result.step_max == pytest.approx(2.5)


def test_swapped_polarity_fails():
    levels = {(tap, code, "-" if sign == "+" else "+"): value
              for (tap, code, sign), value in ideal_levels().items()}
    with pytest.raises(ValueError, match="polarity"):
        measure(levels, RANGES)


def test_missing_code_fails():
    levels = ideal_levels()
    del levels[("m2", 4, "-")]
    with pytest.raises(ValueError, match="m2 code 4"):
        amplitudes(levels, RANGES)


def test_range_without_full_swing_code_fails():
    with pytest.raises(ValueError, match="code 50"):
        measure(ideal_levels(), dict(RANGES, **{"0": 40}))


# plateau levels from a waveform

def test_levels_read_at_plateau_ends():
    expected = ideal_levels()
    plateaus, stop, time, wave = staircase(expected)
    levels, drift = plateau_levels(time, wave, plateaus, stop)
    assert levels == pytest.approx(expected)
    assert drift == pytest.approx(0.0, abs=1e-12)
    assert measure(levels, RANGES).step_min == pytest.approx(2.0)


def test_unsettled_plateau_shows_drift():
    plateaus, stop, time, wave = staircase(ideal_levels())
    end = plateaus[1][0]
    tail = (time > 0.5 * end) & (time <= end)
    wave = wave.copy()
    wave[tail] += np.linspace(0, 0.002, tail.sum())
    _, drift = plateau_levels(time, wave, plateaus, stop)
    assert drift > 0.0005


def test_waveform_short_of_stop_fails():
    plateaus, stop, time, wave = staircase(ideal_levels())
    keep = time < 0.9 * stop
    with pytest.raises(ValueError, match="covers"):
        plateau_levels(time[keep], wave[keep], plateaus, stop)


def test_garbled_waveform_fails():
    plateaus, stop, time, wave = staircase(ideal_levels())
    wave = wave.copy()
    wave[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        plateau_levels(time, wave, plateaus, stop)
    plateaus, stop, time, wave = staircase(ideal_levels())
    with pytest.raises(ValueError, match="rise"):
        plateau_levels(time[::-1], wave[::-1], plateaus, stop)
    with pytest.raises(ValueError, match="equal-length"):
        plateau_levels(time, wave[:-1], plateaus, stop)


def test_repeated_plateau_fails():
    plateaus, stop, time, wave = staircase(ideal_levels())
    plateaus[3] = (plateaus[3][0],) + plateaus[1][1:]
    with pytest.raises(ValueError, match="twice"):
        plateau_levels(time, wave, plateaus, stop)
