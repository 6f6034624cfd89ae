import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from stimulus import gray_symbols, line_corners, prbs7, prbs13, word_bits  # noqa: E402


def test_prbs13_first_bits_all_ones_seed():
    # b[n] = b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13] with b[-13] .. b[-1] all 1:
    # b0 = 1^1^1^1 = 0, b1 = 0^1^1^1 = 1, b2 = 1^0^1^1 = 1, b3 = 1^1^1^1 = 0,
    # b4..b9 follow b[n-1] ^ b[n-2] alone, b10 = 0^1^1^1 = 1, b11 = 1^0^1^1 = 1,
    # b12 = 1^1^b0^1 = 1, b13 = 1^1^b1^b0 = 1, b14 = 1^1^b2^b1 = 0, b15 = 0^1^b3^b2 = 0
    expected = [0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 0]
    assert prbs13(16).tolist() == expected


def test_prbs13_seed_order():
    # only b[-1] set: b0 = 1, b1 = b0 ^ b[-1] = 0, b2 = b1 ^ b0 = 1, b3 = 1, b4 = 0
    assert prbs13(5, state=1).tolist() == [1, 0, 1, 1, 0]


def test_prbs13_period():
    bits = prbs13(2 * 8191 + 12)
    assert np.array_equal(bits[8191:], bits[:-8191])

    # every nonzero 13-bit state shows up exactly once in a period
    windows = {tuple(bits[k:k + 13]) for k in range(8191)}
    assert len(windows) == 8191
    assert bits[:8191].sum() == 4096


def test_prbs13_bad_seed():
    with pytest.raises(ValueError):
        prbs13(10, state=0)
    with pytest.raises(ValueError):
        prbs13(10, state=0x2000)


def test_gray_map():
    msb, lsb, level = gray_symbols([0, 0, 0, 1, 1, 1, 1, 0])
    assert level.tolist() == [0, 1, 2, 3]
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 0, 1]


def test_gray_map_bad_input():
    with pytest.raises(ValueError):
        gray_symbols([0, 1, 1])
    with pytest.raises(ValueError):
        gray_symbols([0, 2])


def test_word_bits_order():
    msb = np.zeros(128, dtype=int)
    lsb = np.zeros(128, dtype=int)
    lsb[0] = 1
    msb[5] = 1
    msb[63] = lsb[63] = 1
    msb[64 + 2] = 1

    d = word_bits(msb, lsb)
    assert d.shape == (2, 128)
    assert np.flatnonzero(d[0]).tolist() == [0, 11, 126, 127]
    assert np.flatnonzero(d[1]).tolist() == [5]


def test_word_bits_bad_length():
    with pytest.raises(ValueError):
        word_bits(np.zeros(63), np.zeros(63))
    with pytest.raises(ValueError):
        word_bits(np.zeros(64), np.zeros(128))


def test_prbs7_first_bits_and_period():
    bits = prbs7(254)
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[start:start + 7]) for start in range(127)}) == 127


def test_prbs7_refuses_the_zero_state():
    with pytest.raises(ValueError):
        prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs7(10, 0x80)


def test_line_corners_follow_the_bits():
    corners = line_corners([0, 1, 1, 0, 1], 1.2, 10e-9, 4e-9, 30e-12)
    expected = [(0.0, 0.0),
                (14e-9, 0.0), (14.03e-9, 1.2),
                (22e-9, 1.2), (22.03e-9, 0.0),
                (26e-9, 0.0), (26.03e-9, 1.2)]
    assert len(corners) == len(expected)
    for (time, value), (want_time, want_value) in zip(corners, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert value == want_value


def test_line_corners_first_bit_high():
    # a line that starts high rises at the first launch, not at time zero
    corners = line_corners([1, 1], 1.14, 360e-9, 4e-9, 30e-12)
    assert corners == [(0.0, 0.0), (360e-9, 0.0), (pytest.approx(360.03e-9, abs=1e-15), 1.14)]


def test_line_corners_times_rise():
    bits = prbs13(200)
    times = [time for time, _ in line_corners(bits, 1.2, 1e-9, 4e-9, 30e-12)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_line_corners_bad_input():
    with pytest.raises(ValueError):
        line_corners([], 1.2, 1e-9, 4e-9, 30e-12)
    with pytest.raises(ValueError):
        line_corners([0, 2], 1.2, 1e-9, 4e-9, 30e-12)
    with pytest.raises(ValueError):
        line_corners([0, 1], 1.2, 1e-9, 4e-9, 4e-9)
    with pytest.raises(ValueError):
        line_corners([0, 1], 1.2, 0.0, 4e-9, 30e-12)
