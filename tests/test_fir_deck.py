import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import fir, firmeasure  # noqa: E402


def test_schedule_holds_every_code_in_both_polarities():
    plateaus, stop = fir.schedule(firmeasure.RANGES)
    keys = [(tap, code, sign) for _, tap, code, sign in plateaus]
    expected = {(tap, code, sign) for tap, top in firmeasure.RANGES.items()
                for code in range(top + 1) for sign in "+-"}
    assert len(keys) == len(expected) == 172
    assert set(keys) == expected
    starts = [start for start, *_ in plateaus]
    assert starts == sorted(starts) and stop > starts[-1]


def test_large_segments_wait_longer():
    assert fir.code_settle(30, 31) == pytest.approx(fir.CODE_SETTLE)
    assert fir.code_settle(7, 8) == pytest.approx(2 * fir.CODE_SETTLE)
    assert fir.code_settle(31, 32) == pytest.approx(8 * fir.CODE_SETTLE)
    assert fir.code_settle(None, 0) == pytest.approx(8 * fir.CODE_SETTLE)


def test_pwl_ramps_each_change_once():
    text = fir.pwl([(0.0, 0), (1e-6, 1.2), (2e-6, 1.2), (3e-6, 0)], 4e-6)
    values = [float(field) for field in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 1.2, 1.2, 0, 0]
    assert times[2] - times[1] == pytest.approx(fir.EDGE)
    assert times[-1] == pytest.approx(4e-6)


def test_code_pins_come_from_buffers():
    plateaus, stop = fir.schedule(firmeasure.RANGES)
    text = fir.deck(Path("corner.spice"), Path("cells.spice"), 1.2, 2.5, plateaus, stop)
    for tap in fir.TAPS:
        call = re.search(rf"^xdac{tap} (.*)$", text, re.MULTILINE).group(1).split()
        pins = call[4:15]
        assert "vdd" not in pins
        for bit, pin in enumerate(pins[:6]):
            assert re.search(rf"^xbuf_code_{tap}_{bit} {pin} \S+ vdd 0 sg13g2_buf_1$", text, re.MULTILINE)
