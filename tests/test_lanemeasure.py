import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lanemeasure import (  # noqa: E402
    MAIN_FREE, Alignment, align_and_compare, bit_errors, braced_nodes, centred_position, clusters, crossings,
    d_settle_margin, eye,
    eye_error_pct, first_wrong_stage, fit_levels, level_mismatch_ratio, line_margin, print_figures,
    read_wrdata, vce_max, window_lengths, window_skew)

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


# c(0)'s reads on selector_main's windows

@pytest.mark.parametrize("line", range(4))
def test_l_line_margin_on_main_windows(line):
    # c(0) reads L_l in window l-1, so the line may move anywhere in windows l to l+2
    read = 4 + (line - 1) % 4
    before = line_margin(WINDOWS, UI, {f"L{line}m": [read * UI - 10 * PS]}, MAIN_FREE)
    assert before.margin_ps == pytest.approx(10.0)
    inside = line_margin(WINDOWS, UI, {f"L{line}m": [read * UI + 15 * PS]}, MAIN_FREE)
    assert inside.margin_ps == pytest.approx(-15.0)

    # 20 ps into window l is free for c(0), though c(1) reads the line there, 42.5 ps before its
    # free windows on the side taps' windows
    free = line_margin(WINDOWS, UI, {f"L{line}m": [(read + 1) * UI + 20 * PS]}, MAIN_FREE)
    assert free.margin_ps == pytest.approx(20.0)
    assert line_margin(WINDOWS, UI, {f"L{line}m": [(read + 1) * UI + 20 * PS]}).margin_ps == pytest.approx(-42.5)


def test_d_lines_are_not_read_on_main_windows():
    with pytest.raises(ValueError, match="no tap reads D"):
        line_margin(WINDOWS, UI, {"D1m": [4.5 * UI]}, MAIN_FREE)


# Window lengths and skew

def starts_from_lengths(lengths_ps, first=1e-9, first_number=0):
    times = first + np.concatenate([[0.0], np.cumsum(lengths_ps)]) * PS
    return [(time, (first_number + k) % 4) for k, time in enumerate(times)]


@pytest.mark.parametrize("even, odd", [(60.0, 65.0), (65.0, 60.0)])
def test_window_lengths_alternate(even, odd):
    starts = starts_from_lengths([even, odd] * 8)
    span = window_lengths(starts, UI)
    assert span.shortest_ps == pytest.approx(min(even, odd))
    assert span.longest_ps == pytest.approx(max(even, odd))
    assert span.shortest_window % 2 == (0 if even < odd else 1)
    assert span.longest_window % 2 == (1 if even < odd else 0)


def test_window_lengths_single_outlier():
    lengths = [62.5] * 12
    lengths[6] = 61.0
    lengths[9] = 63.8
    span = window_lengths(starts_from_lengths(lengths, first_number=3), UI)
    assert span == pytest.approx((61.0, 1, 63.8, 0))


@pytest.mark.parametrize("starts", [
    [],
    [(1e-9, 0)],
    [(1e-9, 0), (1e-9 + UI, 2)],
    [(1e-9, 0), (1e-9 + 0.3 * UI, 1), (1e-9 + UI, 2)],
    [(1e-9, 0), (1e-9 + 2 * UI, 1)],
])
def test_window_lengths_garbled(starts):
    with pytest.raises(ValueError):
        window_lengths(starts, UI)


@pytest.mark.parametrize("skews, largest, signed, window", [
    ([1.0, -2.5, 0.5, 0.0], 2.5, -2.5, 1),
    ([-1.0, 2.5, -0.5, 0.0], 2.5, 2.5, 1),
    ([-4.0, 0.0, 3.0, 0.0], 4.0, -4.0, 0),
    ([3.0, 0.0, -4.0, 0.0], 4.0, -4.0, 2),
])
def test_window_skew(skews, largest, signed, window):
    side = starts_from_lengths([62.5] * 15)
    main = [(time + skews[number] * PS, number) for time, number in side]
    skew = window_skew(side[2:-2], main, UI)
    assert skew == pytest.approx((largest, signed, window))


def test_window_skew_rotated_main_windows_fail():
    # main windows named one place off sit a whole UI from the side window of their number
    side = starts_from_lengths([62.5] * 15)
    rotated = [(time, (number + 1) % 4) for time, number in side]
    with pytest.raises(ValueError, match="half a UI"):
        window_skew(side[4:-4], rotated, UI)


@pytest.mark.parametrize("main", [
    [],
    [(1e-9, 0)],
    starts_from_lengths([62.5] * 4, first=2e-9),
])
def test_window_skew_missing_main_windows(main):
    side = starts_from_lengths([62.5] * 8)
    with pytest.raises(ValueError):
        window_skew(side, main, UI)


# D line settling

def d_line(line, values, tau, delay, windows=24, first=1e-9, swing=0.3, step=0.1 * PS):
    """A D line whose value k starts moving delay after the start of window 4k + l - 1 and settles
    exponentially with tau. Windows are one UI long and window 0 starts at first."""
    t = np.arange(first - UI, first + windows * UI, step)
    v = np.full_like(t, swing * (2 * values[0] - 1))
    for k in range(1, len(values)):
        launch = first + (4 * k + (line - 1) % 4) * UI + delay
        after = t >= launch
        start = np.interp(launch, t, v)
        target = swing * (2 * values[k] - 1)
        v[after] = target + (start - target) * np.exp(-(t[after] - launch) / tau)
    return t, v


SETTLE_WINDOWS = starts_from_lengths([62.5] * 23)
ALTERNATE = [0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("line", range(4))
@pytest.mark.parametrize("tau, delay", [(12 * PS, 10 * PS), (24 * PS, 10 * PS), (15 * PS, 30 * PS)])
def test_d_settle_margin_exponential(line, tau, delay):
    # within 5% after tau ln 20, against the c(-3) read one window after the launch window starts
    lines = {f"D{line}m": d_line(line, ALTERNATE, tau, delay)}
    result = d_settle_margin(SETTLE_WINDOWS, UI, lines)
    expected = (UI - delay - tau * math.log(20)) / PS
    assert result.margin_ps == pytest.approx(expected, abs=0.2)
    assert result.read == "c(-3)"
    assert result.line == f"D{line}m"

    # the sign of the line does not matter
    t, v = lines[f"D{line}m"]
    assert d_settle_margin(SETTLE_WINDOWS, UI, {f"D{line}m": (t, -v)}).margin_ps == pytest.approx(expected, abs=0.2)


def test_d_settle_margin_late_is_negative():
    # 25 ps to the 50% point and tau 20 ps: 5% at 84.9 ps, 22.4 ps into the read
    lines = {"D2l": d_line(2, ALTERNATE, 20 * PS, 25 * PS)}
    assert d_settle_margin(SETTLE_WINDOWS, UI, lines).margin_ps == pytest.approx(62.5 - 25 - 20 * math.log(20), abs=0.2)
    assert d_settle_margin(SETTLE_WINDOWS, UI, lines).margin_ps < 0


@pytest.mark.parametrize("slow_line, fast_line", [("D0m", "D3l"), ("D3l", "D0m")])
def test_d_settle_margin_picks_the_slowest_line(slow_line, fast_line):
    lines = {}
    for name, tau in ((slow_line, 18 * PS), (fast_line, 9 * PS)):
        lines[name] = d_line(int(name[1]), ALTERNATE, tau, 10 * PS)
    for order in (list(lines), list(reversed(lines))):
        result = d_settle_margin(SETTLE_WINDOWS, UI, {name: lines[name] for name in order})
        assert result.line == slow_line
        assert result.margin_ps == pytest.approx(52.5 - 18 * math.log(20), abs=0.2)


def test_d_settle_margin_counts_a_late_bump():
    # a bump of 10% of the step from 40 to 45 ps after the launch puts settling at its end
    t, v = d_line(1, ALTERNATE, 5 * PS, 10 * PS)
    for k in range(1, len(ALTERNATE)):
        launch = 1e-9 + 4 * k * UI + 10 * PS
        bump = (t >= launch + 40 * PS) & (t < launch + 45 * PS)
        v[bump] -= 0.1 * 0.6 * (2 * ALTERNATE[k] - 1)
    result = d_settle_margin(SETTLE_WINDOWS, UI, {"D1m": (t, v)})
    assert result.margin_ps == pytest.approx(52.5 - 45, abs=0.2)


def test_d_settle_margin_ignores_a_bump_after_the_read_starts():
    # a kick 70 to 80 ps into the launch window comes after c(-3)'s read has started and ends
    # 45 ps before c(-2)'s, so the line's own settling stays the worst
    t, v = d_line(1, ALTERNATE, 5 * PS, 10 * PS)
    for k in range(1, len(ALTERNATE)):
        kick = 1e-9 + 4 * k * UI
        bump = (t >= kick + 70 * PS) & (t < kick + 80 * PS)
        v[bump] -= 0.1 * 0.6 * (2 * ALTERNATE[k] - 1)
    result = d_settle_margin(SETTLE_WINDOWS, UI, {"D1m": (t, v)})
    assert result.read == "c(-3)"
    assert result.margin_ps == pytest.approx(52.5 - 5 * math.log(20), abs=0.2)


def test_d_settle_margin_of_the_c_m2_read():
    # a kick across the start of c(-2)'s read, from 120 to 135 ps, puts the line outside the band
    # for the first 10 ps of that read
    t, v = d_line(1, ALTERNATE, 5 * PS, 10 * PS)
    for k in range(1, len(ALTERNATE)):
        kick = 1e-9 + 4 * k * UI
        bump = (t >= kick + 120 * PS) & (t < kick + 135 * PS)
        v[bump] -= 0.1 * 0.6 * (2 * ALTERNATE[k] - 1)
    result = d_settle_margin(SETTLE_WINDOWS, UI, {"D1m": (t, v)})
    assert result.read == "c(-2)"
    assert result.margin_ps == pytest.approx(-10.0, abs=0.2)


def test_d_settle_margin_without_steps_fails():
    t, v = d_line(1, [1, 1, 1, 1, 1, 1], 10 * PS, 10 * PS)
    with pytest.raises(ValueError, match="no step"):
        d_settle_margin(SETTLE_WINDOWS, UI, {"D1m": (t, v)})


@pytest.mark.parametrize("windows, lines", [
    (SETTLE_WINDOWS, {}),
    (SETTLE_WINDOWS, {"L1m": d_line(1, ALTERNATE, 10 * PS, 10 * PS)}),
    (SETTLE_WINDOWS, {"D5m": d_line(1, ALTERNATE, 10 * PS, 10 * PS)}),
    (SETTLE_WINDOWS[:4], {"D1m": d_line(1, ALTERNATE, 10 * PS, 10 * PS)}),
    (SETTLE_WINDOWS, {"D1m": d_line(1, ALTERNATE, 10 * PS, 10 * PS, windows=8)}),
    (SETTLE_WINDOWS, {"D1m": (np.linspace(0, 2e-9, 50), np.full(50, math.nan))}),
])
def test_d_settle_margin_garbled(windows, lines):
    with pytest.raises(ValueError):
        d_settle_margin(windows, UI, lines)


# Level mismatch at the pads

REVIEW_LEVELS = [-0.1197, -0.0364, 0.0297, 0.1143]


def test_level_mismatch_ratio_known_levels():
    # middle -2.7 mV: 3 ES2 = 3 x 32.4 / 117 is the smallest of the four terms
    assert level_mismatch_ratio(REVIEW_LEVELS) == pytest.approx(3 * 32.4 / 117, abs=1e-9)
    assert round(level_mismatch_ratio(REVIEW_LEVELS), 2) == 0.83
    assert level_mismatch_ratio([-3, -1, 1, 3]) == pytest.approx(1.0)
    assert level_mismatch_ratio([0.5, 1.5, 2.5, 3.5]) == pytest.approx(1.0)

    # inner levels at half and at twice their distance from the middle
    assert level_mismatch_ratio([-3, -0.5, 0.5, 3]) == pytest.approx(0.5)
    assert level_mismatch_ratio([-3, -2, 2, 3]) == pytest.approx(0.0)
    # an inner level too far out counts like one too far in
    assert level_mismatch_ratio([-3, -1.2, 1, 3]) == pytest.approx(0.8)
    assert level_mismatch_ratio([-3, -0.8, 1, 3]) == pytest.approx(0.8)


def test_level_mismatch_ratio_swapped_levels():
    assert level_mismatch_ratio([-3, 1, -1, 3]) == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="rising"):
        level_mismatch_ratio([3, 1, -1, -3])
    with pytest.raises(ValueError):
        level_mismatch_ratio([0.1, 0.1, 0.1, 0.1])


@pytest.mark.parametrize("levels", [[-3, -1, 1], [-3, -1, 1, math.nan], None, "abcd"])
def test_level_mismatch_ratio_garbled(levels):
    with pytest.raises((ValueError, TypeError)):
        level_mismatch_ratio(levels)


def interfered(sent, first, count, levels, coefficients):
    """Samples of symbols first to first + count - 1: level plus sum of c[p][k] x[n - k]."""
    values = np.array([-3.0, -1.0, 1.0, 3.0])[sent]
    symbols = first + np.arange(count)
    samples = np.asarray(levels)[sent[symbols]]
    for position, taps in enumerate(coefficients):
        here = symbols % 4 == position
        for k, c in taps.items():
            samples = samples + np.where(here, c * values[symbols - k], 0.0)
    return samples


# Interference differs by position, as the four windows' paths do, and reaches two symbols ahead
# and three behind
POSITION_TAPS = [
    {-2: 0.002, -1: -0.011, 1: 0.009, 2: -0.004, 3: 0.001},
    {-2: -0.001, -1: -0.008, 1: 0.014, 2: -0.002, 3: 0.002},
    {-2: 0.003, -1: -0.012, 1: 0.006, 2: -0.005, 3: -0.001},
    {-2: 0.000, -1: -0.006, 1: 0.011, 2: -0.001, 3: 0.003},
]


def test_fit_levels_removes_interference():
    sent = random_levels(220, seed=5)
    samples = interfered(sent, 8, 200, REVIEW_LEVELS, POSITION_TAPS)
    fit = fit_levels(samples, sent, 8, 2, 3)
    assert fit.levels == pytest.approx(REVIEW_LEVELS, abs=1e-9)
    assert fit.ratio == pytest.approx(3 * 32.4 / 117, abs=1e-6)
    assert fit.residual < 1e-9
    assert fit.samples == 200

    # plain level means keep enough interference to miss the ratio
    plain = [samples[sent[8:208] == level].mean() for level in range(4)]
    assert abs(level_mismatch_ratio(plain) - fit.ratio) > 0.01


def test_fit_levels_needs_the_right_side():
    # interference from the symbol three before must be fitted as a post-cursor
    sent = random_levels(220, seed=6)
    taps = [{3: 0.02}, {3: 0.03}, {3: 0.01}, {3: 0.025}]
    samples = interfered(sent, 8, 200, [-0.3, -0.1, 0.1, 0.3], taps)
    assert fit_levels(samples, sent, 8, 0, 3).residual < 1e-9
    assert fit_levels(samples, sent, 8, 3, 0).residual > 0.01
    assert fit_levels(samples, sent, 8, 0, 3).ratio == pytest.approx(1.0, abs=1e-9)


def test_fit_levels_needs_a_set_per_position():
    sent = random_levels(220, seed=7)
    samples = interfered(sent, 8, 200, [-0.3, -0.1, 0.1, 0.3], POSITION_TAPS)
    shared = [dict(POSITION_TAPS[0]) for _ in range(4)]
    assert fit_levels(samples, sent, 8, 2, 3).residual < 1e-9
    assert fit_levels(interfered(sent, 8, 200, [-0.3, -0.1, 0.1, 0.3], shared), sent, 8, 2, 3).residual < 1e-9
    # the four sets differ, so one of them alone leaves a residual
    one_set = samples - interfered(sent, 8, 200, [0, 0, 0, 0], shared)
    assert np.sqrt(np.mean((one_set - np.array([-0.3, -0.1, 0.1, 0.3])[sent[8:208]]) ** 2)) > 1e-3


def test_fit_levels_swapped_inner_levels():
    sent = random_levels(220, seed=8)
    samples = interfered(sent, 8, 200, [-0.3, 0.1, -0.1, 0.3], POSITION_TAPS)
    assert fit_levels(samples, sent, 8, 2, 3).ratio == pytest.approx(-1.0, abs=1e-9)


def test_fit_levels_garbled():
    sent = random_levels(220, seed=9)
    samples = interfered(sent, 8, 200, REVIEW_LEVELS, POSITION_TAPS)
    with pytest.raises(ValueError, match="need sent symbols"):
        fit_levels(samples, sent, 2, 2, 3)
    with pytest.raises(ValueError, match="need sent symbols"):
        fit_levels(samples, sent, 8, 13, 3)
    with pytest.raises(ValueError, match="finite"):
        fit_levels(np.where(np.arange(200) == 7, math.nan, samples), sent, 8, 2, 3)
    with pytest.raises(ValueError, match="0, 1, 2 and 3"):
        fit_levels(samples, np.where(np.arange(220) == 50, 4, sent), 8, 2, 3)
    with pytest.raises(ValueError, match="never sent"):
        fit_levels(samples[:40], np.minimum(sent, 2), 8, 2, 3)
    # 20 samples against 24 coefficients
    with pytest.raises(ValueError, match="undetermined"):
        fit_levels(samples[:20], sent, 8, 2, 3)
    with pytest.raises(ValueError):
        fit_levels(samples, sent, 8, -1, 3)


# Sampling position for the pads' levels

def flat_top_wave(levels, values, start, delay, edge=0.25, before=4, after=24):
    """Symbol n holds values[x[n]] from start + (n + delay + edge / 2) UI to start + (n + 1 + delay
    - edge / 2) UI, with linear edges of edge UI between symbols."""
    x = np.asarray(values)[levels]
    corners_t = []
    corners_v = []
    for n, value in enumerate(x):
        corners_t += [start + (n + delay + edge / 2) * UI, start + (n + 1 + delay - edge / 2) * UI]
        corners_v += [value, value]
    t = np.arange(start - before * UI, start + (len(levels) + after) * UI, UI / 64)
    return t, np.interp(t, corners_t, corners_v)


@pytest.mark.parametrize("delay", [6.0, 6.3, 6.8])
def test_centred_position_is_the_middle_of_the_symbol(delay):
    # the widest eye lies anywhere on the flat top; the middle is delay + 0.5 UI
    levels = random_levels(200, seed=3)
    t, v = flat_top_wave(levels, EQUAL, 1e-9, delay)
    result = align_and_compare(t, v, UI, levels, 1e-9, search=range(10))
    assert result.symbol_errors == 0
    assert centred_position(t, v, UI, result, 1e-9) == pytest.approx(delay + 0.5, abs=1 / 32)


@pytest.mark.parametrize("offset", [-0.3, -0.1, 0.2, 0.35])
def test_centred_position_from_an_edge(offset):
    # an alignment anywhere on the open span, early or late, gives the same middle
    levels = random_levels(200, seed=4)
    t, v = flat_top_wave(levels, [-0.3, -0.12, 0.08, 0.3], 1e-9, 6.0)
    position = 6.5 + offset
    latency = int(np.floor(position))
    aligned = Alignment(len(levels), 0, latency, position - latency, 1e-9 + latency * UI, levels, levels)
    assert centred_position(t, v, UI, aligned, 1e-9) == pytest.approx(6.5, abs=1 / 32)


def test_centred_position_refuses_a_foreign_alignment():
    levels = random_levels(200, seed=4)
    t, v = flat_top_wave(levels, EQUAL, 1e-9, 6.0)
    claimed = Alignment(len(levels), 0, 3, 0.0, 1e-9 + 3 * UI, levels, levels)
    with pytest.raises(ValueError, match="errors"):
        centred_position(t, v, UI, claimed, 1e-9)
    with pytest.raises(ValueError):
        centred_position(t, np.full_like(v, math.nan), UI, claimed, 1e-9)


def test_centred_position_needs_symbol_edges():
    # a flat waveform decides the same symbols wrong at every position, so no span ends
    levels = np.array([0, 1, 2, 3] * 50)
    t = np.arange(0, 300 * UI, UI / 16)
    flat = np.zeros_like(t)
    wrong = int(np.count_nonzero(levels != 0))
    aligned = Alignment(len(levels), wrong, 6, 0.5, 6 * UI, levels, levels)
    with pytest.raises(ValueError, match="edge"):
        centred_position(t, flat, UI, aligned, 0.0)

    v = np.interp(t, (np.arange(200) + 6.5) * UI, np.asarray(EQUAL)[levels])
    assert centred_position(t, v, UI, Alignment(len(levels), 0, 6, 0.5, 6 * UI, levels, levels), 0.0) == pytest.approx(6.5, abs=1 / 32)
