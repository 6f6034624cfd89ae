import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks.cmlser_tb import OUTPUT, UI, probe_names, report  # noqa: E402

PS = 1e-12
STOP = 4e-9
STEP = 1 * PS


def wave_file(folder, moves, stop=STOP, end=STOP, tau=0.0):
    """A wrdata file with three-valued windows, window 0 from t = 0, and lines that move at the given times.

    A line moves as a step, or with tau as an exponential from the given moment."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    quarter = np.floor(time / UI).astype(int) % 4
    columns = {}
    for j in range(4):
        distance = np.minimum((quarter - j) % 4, (j - quarter) % 4)
        columns[f"w{j}"] = 1.5 - 0.2 * distance
    for name in probe_names():
        columns.setdefault(name, np.full_like(time, 2.4))
    for name, times in moves.items():
        kind, line, tag = name[0].lower(), name[1], name[2]
        taus = tau.get(name, 0.0) if isinstance(tau, dict) else tau
        level = np.full_like(time, 0.15)
        for moment in times:
            target = -level[time >= moment][0] if np.any(time >= moment) else 0.0
            after = time >= moment
            if taus:
                start = level[after][0]
                level = np.where(after, target + (start - target) * np.exp(-(time - moment) / taus), level)
            else:
                level = np.where(after, target, level)
        columns[f"{kind}p{line}{tag}"] = 2.3 + level
        columns[f"{kind}n{line}{tag}"] = 2.3 - level
    rows = np.column_stack([x for name in probe_names() for x in (time, columns[name])])
    np.savetxt(Path(folder) / OUTPUT, rows, fmt="%.6e")


def every_cycle(window, offset, pattern=None):
    """One move a 4 UI cycle, offset after the start of the given window, where pattern has a 1."""
    cycles = range(int(STOP / (4 * UI)))
    return [c * 4 * UI + window * UI + offset for c in cycles if pattern is None or pattern[c % len(pattern)]]


# moves of a D line every other cycle, so both settled levels are seen
PATTERN = [1, 0]


def lines(d_offsets, l_offset=10 * PS):
    moves = {}
    for line in range(4):
        for tag in "ml":
            moves[f"D{line}{tag}"] = every_cycle((line - 1) % 4, d_offsets[line], PATTERN)
    moves.update({f"L{line}l": every_cycle((line + 2) % 4, l_offset) for line in range(4)})
    return moves


def test_known_margins(tmp_path):
    wave_file(tmp_path, lines([30 * PS, 20 * PS, 31 * PS, 40 * PS]))
    smallest = report(tmp_path, STOP)
    assert smallest["D"].margin_ps == pytest.approx(20.0, abs=1.5)
    assert smallest["D"].line == "D1m"
    # L may move in windows l+1 and l+2 taken together, so 10 ps into l+2 leaves 52.5 ps
    assert smallest["L"].margin_ps == pytest.approx(52.5, abs=1.5)


def test_worst_line_in_either_order(tmp_path):
    wave_file(tmp_path, lines([15 * PS, 31 * PS, 31 * PS, 52 * PS]))
    first = report(tmp_path, STOP)["D"]
    wave_file(tmp_path, lines([52 * PS, 31 * PS, 31 * PS, 15 * PS]))
    second = report(tmp_path, STOP)["D"]
    assert first.margin_ps == pytest.approx(10.5, abs=1.5) and first.line == "D3m"
    assert second.margin_ps == pytest.approx(10.5, abs=1.5) and second.line == "D0m"


def test_line_in_wrong_window_is_negative(tmp_path):
    # D2 moving 5 ps into window 2 instead of window 1
    wave_file(tmp_path, lines([31 * PS, 31 * PS, 62.5 * PS + 5 * PS, 31 * PS]))
    smallest = report(tmp_path, STOP)["D"]
    assert smallest.margin_ps == pytest.approx(-5.0, abs=1.5)
    assert smallest.line == "D2m"


def test_missing_run_fails(tmp_path):
    with pytest.raises((SystemExit, ValueError)):
        report(tmp_path, STOP)


def test_short_run_fails(tmp_path):
    wave_file(tmp_path, lines([31 * PS] * 4), end=STOP / 2)
    with pytest.raises(SystemExit):
        report(tmp_path, STOP)


def test_garbled_run_fails(tmp_path):
    wave_file(tmp_path, lines([31 * PS] * 4))
    path = tmp_path / OUTPUT
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        report(tmp_path, STOP)


# D line settling to the c(-3) and c(-2) reads

def test_settling_known_margin(tmp_path):
    # 20 ps into window l-1 and tau 8 ps: settled 20 + 8 ln 20 = 44.0 ps after the window opens
    wave_file(tmp_path, lines([20 * PS] * 4), tau=8 * PS)
    smallest = report(tmp_path, STOP)
    assert smallest["c(-3)"].margin_ps == pytest.approx(62.5 - 20 - 8 * np.log(20), abs=1.0)
    assert smallest["c(-2)"].margin_ps == pytest.approx(125 - 20 - 8 * np.log(20), abs=1.0)


def test_settling_factor_of_two_goes_negative(tmp_path):
    wave_file(tmp_path, lines([20 * PS] * 4), tau=16 * PS)
    smallest = report(tmp_path, STOP)
    assert smallest["c(-3)"].margin_ps == pytest.approx(62.5 - 20 - 16 * np.log(20), abs=1.0)
    assert smallest["c(-3)"].margin_ps < 0


def test_slowest_line_in_either_order(tmp_path):
    for slow, fast in (("D1l", "D2m"), ("D2m", "D1l")):
        taus = {name: 6 * PS for name in lines([20 * PS] * 4)}
        taus[slow] = 12 * PS
        wave_file(tmp_path, lines([20 * PS] * 4), tau=taus)
        smallest = report(tmp_path, STOP)
        assert smallest["c(-3)"].line == slow
        assert smallest["c(-3)"].margin_ps == pytest.approx(62.5 - 20 - 12 * np.log(20), abs=1.0)


def test_dead_d_line_fails(tmp_path):
    moves = lines([20 * PS] * 4)
    del moves["D3l"]
    wave_file(tmp_path, moves)
    with pytest.raises(ValueError):
        report(tmp_path, STOP)


def test_kick_after_the_read_starts_is_reported_apart(tmp_path):
    from benches.blocks.cmlser_tb import d_holds, d_settle, settled_levels, window_starts
    from benches import lanemeasure
    wave_file(tmp_path, lines([20 * PS] * 4), tau=8 * PS)
    time, waves = lanemeasure.read_wrdata(tmp_path / OUTPUT, probe_names())
    starts = window_starts(time, waves, STOP / 2, STOP - UI)
    diff = waves["dp1m"] - waves["dn1m"]
    # 10% of the step for 6 ps, 5 ps into every window 2 (c(-2) of D1)
    for start, j in starts:
        if j == 2:
            diff = np.where((time > start + 5 * PS) & (time < start + 11 * PS), diff + 0.06, diff)
    levels = settled_levels(time, [(diff, d_holds(time, diff, starts, 1))])
    figures = d_settle(time, diff, starts, 1, levels)
    margin, error, kick = figures["c(-2)"]
    assert margin * 1e12 == pytest.approx(125 - 20 - 8 * np.log(20), abs=1.0)
    assert kick == pytest.approx(0.1, abs=0.02)
    assert figures["c(-3)"][2] < 0.05
