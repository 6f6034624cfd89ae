import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks import win_tb  # noqa: E402

UI = win_tb.UI


def windows(lengths, periods=6, step=1e-13, shift=0.0, edge=10e-12):
    """Four window clocks whose windows last lengths[j], each a trapezoid over the one before."""
    period = sum(lengths)
    time = np.arange(0, periods * period, step)
    waves = []
    for j in range(4):
        start = shift + sum(lengths[:j])
        phase = (time - start) % period
        # high from start for lengths[j], with linear edges of edge centred on start and end
        rise = np.clip((phase + edge / 2) / edge, 0, 1)
        fall = np.clip((lengths[j] + edge / 2 - phase) / edge, 0, 1)
        high = np.minimum(rise, fall)
        wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)  # a rise just before the wrap
        waves.append(np.maximum(high, wrapped))
    return time, waves


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert win_tb.crossings(time, np.array([-1.0, 1.0, 3.0, -1.0])) == pytest.approx([0.5])


def test_equal_windows():
    time, waves = windows([UI] * 4)
    lengths = win_tb.window_lengths(win_tb.window_starts(time, waves, UI))
    for j in range(4):
        assert len(lengths[j]) >= 4
        assert lengths[j] == pytest.approx(np.full(len(lengths[j]), UI), abs=1e-14)


def test_unequal_windows():
    lengths_in = [60e-12, 65e-12, 60e-12, 65e-12]
    time, waves = windows(lengths_in)
    lengths = win_tb.window_lengths(win_tb.window_starts(time, waves, UI))
    for j in range(4):
        assert np.mean(lengths[j]) == pytest.approx(lengths_in[j], abs=1e-14)


def test_out_of_order_raises():
    time, waves = windows([UI] * 4)
    with pytest.raises(ValueError):
        win_tb.window_lengths(win_tb.window_starts(time, [waves[0], waves[2], waves[1], waves[3]], UI))


def test_skew_sign():
    time, side = windows([UI] * 4)
    _, main = windows([UI] * 4, shift=-5e-12)
    skew = win_tb.skews(win_tb.window_starts(time, main, UI), win_tb.window_starts(time, side, UI))
    assert skew == pytest.approx(np.full(len(skew), -5e-12), abs=1e-14)


def pulse_delays(deck):
    """Delay of each bench phase, in seconds, from the PULSE lines of a deck."""
    delays = {}
    for line in deck.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if words and words[0] in ("vck0p", "vck0n", "vck90p", "vck90n"):
            delays[words[0][1:]] = float(words[6].rstrip("p")) * 1e-12
    return delays


def test_phases_in_exact_quadrature(tmp_path):
    main = tmp_path / "selector_main.spice"
    main.write_text(".subckt selector_main\n.ends\n")
    deck = win_tb.deck_text(tmp_path / "corner.spice", tmp_path, main)
    delays = pulse_delays(deck)
    assert delays["ck0p"] == delays["ck0n"] == pytest.approx(win_tb.START, abs=1e-16)
    assert delays["ck90p"] - delays["ck0p"] == pytest.approx(UI, abs=1e-16)
    assert delays["ck90n"] - delays["ck0n"] == pytest.approx(UI, abs=1e-16)
