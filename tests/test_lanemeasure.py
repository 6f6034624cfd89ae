import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lanemeasure import (  # noqa: E402
    align_and_compare, bit_errors, braced_nodes, clusters, crossings, eye, eye_error_pct, first_wrong_stage,
    line_margin, print_figures, read_wrdata, vce_max)

CASES = Path(__file__).resolve().parent / "cases"
UI = 62.5e-12
PS = 1e-12
EQUAL = [-0.3, -0.1, 0.1, 0.3]


def random_levels(count=400, seed=1):
    levels = np.random.default_rng(seed).integers(0, 4, count)
    pairs = set(zip(levels[:-1].tolist(), levels[1:].tolist()))
    assert len(pairs) == 16
    return levels


def pam4_wave(levels, values, start, isi=0.0, before=2, after=2):
    """Far-end waveform with symbol n centred at start + (n + 0.5) UI and linear between centres.

    The centre value is values[x[n]] + isi * values[x[n-1]].
    """
    x = np.asarray(values)[levels]
    centres = x + isi * np.concatenate([[x[0]], x[:-1]])
    t_centres = start + (np.arange(len(levels)) + 0.5) * UI
    t = np.arange(start - before * UI, start + (len(levels) + after) * UI, UI / 16)
    return t, np.interp(t, t_centres, centres)


# read_wrdata

def test_wrdata_plain():
    time, vectors = read_wrdata(CASES / "wrdata_plain.txt", ["v(a)", "v(b)"])
    assert time.tolist() == [0.0, 5e-15, 1e-14, 2e-14, 4e-14, 8e-14]
    assert vectors["v(a)"][5] == 8e-3
    assert vectors["v(b)"][5] == 3.21567276e-05


def test_wrdata_header():
    time, vectors = read_wrdata(CASES / "wrdata_named.txt", ["a", "b"])
    assert len(time) == 6
    assert vectors["a"][1] == 5e-4
    assert vectors["b"][1] == 2.49875062e-07


def test_wrdata_names_from_header():
    time, vectors = read_wrdata(CASES / "wrdata_named.txt")
    assert list(vectors) == ["v(a)", "v(b)"]
    assert vectors["v(b)"][1] == 2.49875062e-07
    with pytest.raises(ValueError, match="no header"):
        read_wrdata(CASES / "wrdata_plain.txt")


def test_wrdata_header_order():
    with pytest.raises(ValueError, match="header"):
        read_wrdata(CASES / "wrdata_named.txt", ["b", "a"])


@pytest.mark.parametrize("text, names, message", [
    ("", ["a"], "no data"),
    ("time v(a)\n", ["a"], "no data"),
    ("0 1\n1e-12 x\n", ["a"], "not a number"),
    ("0 1\n1e-12 nan\n", ["a"], "not finite"),
    ("0 1 0 2\n1e-12 1\n", ["a", "b"], "ragged"),
    ("0 1 0 2\n1e-12 1 1e-12 2\n", ["a"], "columns"),
    ("0 1 0 2\n1e-12 1 2e-12 2\n", ["a", "b"], "time columns"),
])
def test_wrdata_garbled(tmp_path, text, names, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, names)


def test_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


# crossings

def test_crossings_sine():
    t = np.arange(0, 3.001e-9, 1e-12)
    v = np.sin(2 * np.pi * 1e9 * t)

    # sin = 0.5 rising at 1/12 ns, falling at 5/12 ns, every ns
    rising = (np.arange(3) + 1 / 12) * 1e-9
    falling = (np.arange(3) + 5 / 12) * 1e-9
    assert crossings(t, v, 0.5, +1) == pytest.approx(rising, abs=0.01 * PS)
    assert crossings(t, v, 0.5, -1) == pytest.approx(falling, abs=0.01 * PS)
    assert crossings(t, v, 0.5) == pytest.approx(np.sort(np.r_[rising, falling]), abs=0.01 * PS)


def test_crossings_interpolate():
    t = np.array([0.0, 10, 20, 30, 40]) * PS
    v = np.array([0.0, 0.0, 0.4, 0.4, -0.4])
    assert crossings(t, v, 0.1, +1) == pytest.approx([12.5 * PS])
    assert crossings(t, v, 0.1, -1) == pytest.approx([33.75 * PS])


def test_crossings_bad_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, math.nan, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, direction=2)


# align_and_compare

@pytest.mark.parametrize("delay, latency, phase", [(7.0, 7, 0.5), (3.25, 3, 0.75), (5.75, 6, 0.25)])
def test_align_latency_and_phase(delay, latency, phase):
    levels = random_levels()
    start = 1e-9
    t, v = pam4_wave(levels, EQUAL, start + delay * UI, isi=0.1, before=12, after=20)

    result = align_and_compare(t, v, UI, levels, start, search=range(16))
    assert result.symbols == 400
    assert result.symbol_errors == 0
    assert result.latency == latency
    assert result.phase == pytest.approx(phase)
    assert result.first_time == pytest.approx(start + latency * UI)

    # 0.2 V between levels, less twice the worst ISI of 0.1 x 0.3 V
    opening = eye(t, v, UI, result.aligned_levels, result.first_time)
    assert opening.smallest_height == pytest.approx(0.14)
    assert np.array_equal(result.decided, levels)


def test_align_counts_errors():
    levels = random_levels()
    received = levels.copy()
    wrong = [10, 20, 30]
    received[wrong] = (levels[wrong] + 2) % 4

    # thresholds from the level means, not spread evenly between the outer levels
    t, v = pam4_wave(received, [0.0, 0.05, 0.55, 0.6], 1e-9 + 4 * UI, before=6, after=20)
    result = align_and_compare(t, v, UI, levels, 1e-9, search=range(8))
    assert result.latency == 4
    assert result.symbol_errors == 3
    assert result.decided[wrong].tolist() == received[wrong].tolist()


def test_align_inverted_polarity():
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9 + 4 * UI, before=6, after=20)
    result = align_and_compare(t, -v, UI, levels, 1e-9, search=range(8))
    assert result.symbol_errors > 200


def test_align_short_waveform():
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9 + 4 * UI, before=6, after=2)
    assert align_and_compare(t, v, UI, levels, 1e-9, search=range(6)).latency == 4

    # latency 7 needs one more UI than the waveform holds
    with pytest.raises(ValueError, match="symbols"):
        align_and_compare(t, v, UI, levels, 1e-9, search=range(8))
    with pytest.raises(ValueError, match="symbols"):
        align_and_compare(t, v, UI, levels, 0.5e-9, search=range(2))


def test_align_flat_waveform():
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9, after=20)
    with pytest.raises(ValueError, match="flat"):
        align_and_compare(t, np.full_like(v, 0.2), UI, levels, 1e-9, search=range(8))


def test_align_missing_level():
    levels = random_levels()
    levels[levels == 3] = 2
    t, v = pam4_wave(levels, EQUAL, 1e-9, after=20)
    with pytest.raises(ValueError, match="never sent"):
        align_and_compare(t, v, UI, levels, 1e-9, search=range(8))


# eye

def test_eye_heights_with_isi():
    # 0.2 V between levels, less twice the worst ISI of 0.1 x 0.3 V
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9, isi=0.1)
    result = eye(t, v, UI, levels, 1e-9)
    assert result.heights == pytest.approx((0.14, 0.14, 0.14))
    assert result.smallest_height == pytest.approx(0.14)


@pytest.mark.parametrize("offset", [0.0, 0.5, -0.4375])
def test_eye_width_across_ui_edge(offset):
    # without ISI each eye closes a quarter UI either side of its centre
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9)
    result = eye(t, v, UI, levels, 1e-9 + offset * UI)
    assert result.heights == pytest.approx((0.2, 0.2, 0.2))
    assert result.widths == pytest.approx((0.5, 0.5, 0.5))
    assert result.smallest_width == pytest.approx(0.5)


@pytest.mark.parametrize("spacing", [(0.1, 0.2, 0.3), (0.3, 0.2, 0.1), (0.2, 0.1, 0.3)])
def test_eye_smallest(spacing):
    # eye i closes where d_i = (D + d_i) * offset, D = 0.6 V from the lowest to the highest level
    levels = random_levels()
    values = np.concatenate([[0.0], np.cumsum(spacing)])
    t, v = pam4_wave(levels, values, 1e-9)
    widths = [2 * d / (0.6 + d) for d in spacing]

    result = eye(t, v, UI, levels, 1e-9)
    assert result.heights == pytest.approx(spacing)
    assert result.widths == pytest.approx(widths)
    assert result.smallest_height == pytest.approx(0.1)
    assert result.smallest_width == pytest.approx(2 * 0.1 / 0.7)


def test_eye_closed():
    # ISI of half a level: 0.2 V - 2 x 0.15 V
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9, isi=0.5)
    result = eye(t, v, UI, levels, 1e-9)
    assert result.smallest_height == pytest.approx(-0.1)
    assert result.widths == (0.0, 0.0, 0.0)
    assert result.smallest_width == 0.0


def test_eye_bad_input():
    levels = random_levels()
    t, v = pam4_wave(levels, EQUAL, 1e-9, before=0)
    with pytest.raises(ValueError, match="outside"):
        eye(t, v, UI, levels, 1e-9)
    with pytest.raises(ValueError, match="never sent"):
        eye(t, v, UI, np.minimum(levels, 2), 1e-9 + UI)


# line_margin

WINDOWS = [(k * UI, k % 4) for k in range(16)]


@pytest.mark.parametrize("line", range(4))
def test_d_line_margin(line):
    window = 4 + (line - 1) % 4
    inside = window * UI + 30 * PS
    assert line_margin(WINDOWS, UI, {f"D{line}m": [inside]}) == pytest.approx((30.0, f"D{line}m"))

    # 30 ps into window l, where c(-3) reads the line
    late = line_margin(WINDOWS, UI, {f"D{line}l": [inside + UI]})
    assert late.margin_ps == pytest.approx(-30.0)

    # 42.5 ps into window l-2, 20 ps before the allowed window
    early = line_margin(WINDOWS, UI, {f"D{line}l": [inside - UI + 12.5 * PS]})
    assert early.margin_ps == pytest.approx(-20.0)


@pytest.mark.parametrize("line", range(4))
def test_l_line_margin(line):
    # windows l+1 and l+2 form one region, so a move 10 ps into l+2 keeps 52.5 ps
    first = 4 + (line + 1) % 4
    moved = (first + 1) * UI + 10 * PS
    assert line_margin(WINDOWS, UI, {f"L{line}": [moved]}).margin_ps == pytest.approx(52.5)

    # 10 ps into window l is 52.5 ps before the next region and 72.5 ps after the last
    wrong = (first + 3) * UI + 10 * PS
    assert line_margin(WINDOWS, UI, {f"L{line}": [wrong]}).margin_ps == pytest.approx(-52.5)


def test_line_margin_worst_line():
    d_at_30 = 4 * UI + 30 * PS
    d_at_20 = 5 * UI - 20 * PS
    l_at_30 = 9 * UI - 30 * PS
    l_at_20 = 9 * UI - 20 * PS

    result = line_margin(WINDOWS, UI, {"D1m": [d_at_30], "L2l": [l_at_20]})
    assert result.line == "L2l" and result.margin_ps == pytest.approx(20.0)
    result = line_margin(WINDOWS, UI, {"D1m": [d_at_20], "L2l": [l_at_30]})
    assert result.line == "D1m" and result.margin_ps == pytest.approx(20.0)

    result = line_margin(WINDOWS, UI, {"D1m": [d_at_30, d_at_20 + 4 * UI, d_at_30 + 8 * UI]})
    assert result.margin_ps == pytest.approx(20.0)


@pytest.mark.parametrize("windows, transitions", [
    (WINDOWS, {"D3m": [0.5 * UI]}),
    (WINDOWS, {"D1m": [17 * UI]}),
    (WINDOWS[:3], {"D0m": [2.5 * UI]}),
    (WINDOWS[:5] + WINDOWS[6:], {"D1m": [4.5 * UI]}),
    (WINDOWS[:5] + WINDOWS[9:], {"D1m": [4.5 * UI]}),
    ([], {"D1m": [4.5 * UI]}),
    (WINDOWS, {}),
    (WINDOWS, {"D1m": []}),
    (WINDOWS, {"D4m": [4.5 * UI]}),
    (WINDOWS, {"X1": [4.5 * UI]}),
])
def test_line_margin_missing_data(windows, transitions):
    with pytest.raises(ValueError):
        line_margin(windows, UI, transitions)


# vce_max

def test_vce_max():
    tail = (np.array([2.0, 2.1, 2.0]), np.array([0.9, 0.8, 0.8]))
    output = (np.array([2.4, 2.5, 2.3]), np.array([1.1, 1.1, 0.8]))
    reversed_bias = (np.array([0.0, 0.1, 0.1]), np.array([2.0, 0.0, 0.0]))

    assert vce_max({"q_tail": tail, "q_out": output, "q_rev": reversed_bias}) == pytest.approx((1.5, "q_out"))
    assert vce_max({"q_out": tail, "q_tail": output, "q_rev": reversed_bias}) == pytest.approx((1.5, "q_tail"))


def test_vce_max_bad_input():
    with pytest.raises(ValueError):
        vce_max({})
    with pytest.raises(ValueError):
        vce_max({"q1": ([2.0, 2.1], [0.9])})


# print_figures

def test_print_figures(capsys):
    print_figures({"symbols": 1016, "symbol_errors": np.int64(0), "eye_height_mv": 52.25,
                   "eye_width_ui": np.float64(0.41), "line_margin_ps": 1.5e-05, "vce_max_v": 1.3125})
    assert capsys.readouterr().out.splitlines() == [
        "symbols = 1016", "symbol_errors = 0", "eye_height_mv = 52.25",
        "eye_width_ui = 0.41", "line_margin_ps = 0.000015", "vce_max_v = 1.3125"]


@pytest.mark.parametrize("value", [math.nan, None, math.inf, "12"])
def test_print_figures_refuses(capsys, value):
    with pytest.raises(ValueError):
        print_figures({"symbols": 1016, "eye_height_mv": value})
    assert capsys.readouterr().out == ""


# Expanded netlist

def test_braced_node_found_on_a_device_line():
    listing = [
        "   12 : .model q1:npn npn is=1e-16",
        "  292 : n.xslice.xdac0.xinv_n.nsg13_lv_nmos xslice.xdac0.selb {vdd} 0 0 model w= 3e-07",
        "  293 : r.xslice.xr1 a b 50",
    ]
    assert braced_nodes(listing) == [("n.xslice.xdac0.xinv_n.nsg13_lv_nmos", "{vdd}")]


def test_parameter_expressions_and_model_cards_are_not_nodes():
    listing = [
        "   12 : .model m1:nmos nmos vth0={vt0}",
        "   40 : n.x1.m1 d g s b m1 w={wcas*1u} l=0.45u",
        "   41 : r.x1.r2 d {gnd} 10",
    ]
    assert braced_nodes(listing) == [("r.x1.r2", "{gnd}")]


def test_empty_listing_fails():
    with pytest.raises(ValueError):
        braced_nodes(["", "   "])


# Binary stages

def bit_line(bits, period, start, delay, swing=0.3, step=1e-12):
    t = np.arange(start - period, start + (len(bits) + 12) * period, step)
    index = np.floor((t - start - delay) / period).astype(int)
    values = np.where((index >= 0) & (index < len(bits)), np.take(bits, np.clip(index, 0, len(bits) - 1)), 0)
    return t, swing * (2 * values - 1.0)


def test_bit_line_found_at_its_latency():
    bits = np.array(prbs7_bits(40))
    period = 4 * UI
    t, v = bit_line(bits, period, 1e-9, 3 * period + 0.2 * period)
    check = bit_errors(t, v, period, bits, 1e-9, range(6))
    assert check.errors == 0
    assert check.latency == 3


def test_inverted_bit_line_is_all_wrong():
    bits = np.array(prbs7_bits(40))
    period = 4 * UI
    t, v = bit_line(bits, period, 1e-9, 2 * period)
    check = bit_errors(t, -v, period, bits, 1e-9, range(6))
    assert check.errors >= len(bits) // 3


def test_bit_line_at_twice_the_rate_is_wrong():
    bits = np.array(prbs7_bits(40))
    period = 4 * UI
    t, v = bit_line(np.concatenate([bits, bits, bits]), period / 2, 1e-9, 2 * period)
    check = bit_errors(t, v, period, bits, 1e-9, range(6))
    assert check.errors > 5


def test_one_flipped_bit_is_counted():
    bits = np.array(prbs7_bits(40))
    wrong = bits.copy()
    wrong[17] ^= 1
    period = UI
    t, v = bit_line(wrong, period, 1e-9, 5 * period)
    assert bit_errors(t, v, period, bits, 1e-9, range(8)).errors == 1


def test_constant_or_missing_bits_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        bit_errors(t, np.ones_like(t), UI, np.ones(4, dtype=int), 0, range(2))
    with pytest.raises(ValueError):
        bit_errors(t, np.ones_like(t), UI, np.array([], dtype=int), 0, range(2))
    with pytest.raises(ValueError):
        bit_errors(t, np.ones_like(t), UI, np.array([0, 1, 2]), 0, range(2))


def test_first_wrong_stage_in_signal_order():
    assert first_wrong_stage([("D lines", 0), ("L lines", 3), ("pads", 5)]) == "L lines"
    assert first_wrong_stage([("D lines", 2), ("L lines", 0), ("pads", 5)]) == "D lines"
    assert first_wrong_stage([("D lines", 0), ("pads", 0)]) is None
    with pytest.raises(ValueError):
        first_wrong_stage([])
    with pytest.raises(ValueError):
        first_wrong_stage([("D lines", -1)])


def prbs7_bits(count):
    state, bits = 0x5A, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def test_clusters_keep_every_crossing_in_order():
    groups = clusters([1.0, 1.2, 1.3, 5.0, 9.0, 9.4], 0.5)
    assert [group.tolist() for group in groups] == [[1.0, 1.2, 1.3], [5.0], [9.0, 9.4]]
    # the first crossing of a ringing triple leads its group, so a window start is not taken late
    assert groups[0][0] == 1.0


def test_clusters_bad_input():
    assert clusters([], 1.0) == []
    with pytest.raises(ValueError):
        clusters([2.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        clusters([1.0, 2.0], 0.0)


def test_vce_max_picks_the_larger_value_in_either_order():
    low = (np.array([2.0, 2.0]), np.array([0.9, 1.0]))     # 1.1 V
    high = (np.array([2.0, 2.4]), np.array([0.9, 1.0]))    # 1.4 V
    assert vce_max({"q_low": low, "q_high": high}) == pytest.approx((1.4, "q_high"))
    assert vce_max({"q_high": high, "q_low": low}) == pytest.approx((1.4, "q_high"))


# Model agreement

def test_eye_error_relative_to_the_transistor_eye():
    # 10 mV off a 40 mV eye is 25%, whichever side the model lies
    assert eye_error_pct(50.0, 40.0) == pytest.approx(25.0, abs=1e-12)
    assert eye_error_pct(30.0, 40.0) == pytest.approx(25.0, abs=1e-12)
    # the lane's eye is the reference: swapping the two gives 20%, not 25%
    assert eye_error_pct(40.0, 50.0) == pytest.approx(20.0, abs=1e-12)
    assert eye_error_pct(32.2, 32.2) == 0.0


def test_eye_error_of_a_closed_model_eye():
    assert eye_error_pct(-10.0, 40.0) == pytest.approx(125.0, abs=1e-12)


def test_eye_error_refuses_missing_or_closed_eyes():
    for model, transistor in [(None, 40.0), (30.0, None), (math.nan, 40.0), (30.0, math.inf),
                              ("30", 40.0), (True, 40.0), (30.0, 0.0), (30.0, -5.0)]:
        with pytest.raises(ValueError):
            eye_error_pct(model, transistor)
