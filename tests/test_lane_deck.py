import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane  # noqa: E402

SETTLE = 360e-9


def pulse_delays(lines):
    """Delay of each 4 GHz clock leg's PULSE source, in seconds, by source name."""
    delays = {}
    for line in lines:
        match = re.match(r"(vck\w+) \S+ \S+ PULSE\(\S+ \S+ ([0-9.]+)p ", line)
        if match:
            delays[match.group(1)] = float(match.group(2)) * 1e-12
    return delays


def test_clock_legs_are_in_exact_quadrature_after_a_long_hold():
    delays = pulse_delays(lane.clock_sources(SETTLE))
    assert set(delays) == {"vck0p", "vck0n", "vck90p", "vck90n"}
    assert delays["vck0p"] == pytest.approx(SETTLE, abs=1e-15)
    assert delays["vck0n"] == pytest.approx(SETTLE, abs=1e-15)
    assert delays["vck90p"] - delays["vck0p"] == pytest.approx(lane.UI, abs=0.01e-12)
    assert delays["vck90n"] - delays["vck0n"] == pytest.approx(lane.UI, abs=0.01e-12)


@pytest.mark.parametrize("seconds, text", [(360.0625e-9, "360062.50p"), (62.5e-12, "62.50p"), (0.0, "0.00p")])
def test_spice_time_keeps_hundredths_of_a_picosecond(seconds, text):
    assert lane.spice_time(seconds) == text


def test_pwl_corners_keep_their_order_and_resolution():
    text = lane.pwl([(0.0, 0), (360.3e-9, 0), (360.3125e-9, 1.2)])
    times = [float(token[:-1]) for token in text.split()[0::2]]
    assert times == [0.0, 360300.0, 360312.5]


def slice_call(lines):
    call = []
    for line in lines:
        if line.startswith("xslice "):
            call = line.split()[1:]
        elif call and line.startswith("+ "):
            call += line.split()[1:]
        elif call:
            break
    return call


def test_slice_call_holds_the_trim_loop_in_mission_mode():
    from circuits import tx_slice

    codes = {"m3": 0, "m2": 1, "m1": 4, "0": 41, "p1": 5}
    lines = lane.slice_instance(codes, 8, 1)
    call = slice_call(lines)
    assert call[-1] == "tx_slice"
    pins = dict(zip(tx_slice.port_list(), call[:-1]))
    assert len(call) - 1 == len(tx_slice.port_list())
    low, high = lane.TIE_NETS
    assert pins["trim_mode0"] == pins["trim_mode1"] == low
    assert [pins[f"tap_select{bit}"] for bit in range(7)] == [low] * 7
    assert [pins[f"cmp_offset{bit}"] for bit in range(5)] == [low] * 4 + [high]
    assert pins["cmp_clk"] == low
    assert pins["swing"] == high and pins["padp"] == "padp" and pins["iref"] == "iref"
    assert f"xload_cmp cmp_load {pins['cmp_out']} vdd 0 sg13g2_buf_1" in lines
    code = codes["0"]
    assert [pins[f"code_0_{bit}"] for bit in range(6)] == [lane.TIE_NETS[code >> bit & 1] for bit in range(6)]


def gate_points(line):
    values = line.split("PWL(")[1].rstrip(")").split()
    return [(float(moment.rstrip("p")) * 1e-12, float(level)) for moment, level in zip(values[::2], values[1::2])]


def test_step_limiter_is_fast_over_the_start_and_slower_after_it_and_touches_nothing_else():
    text = lane.step_limiter()
    gates = {line.split()[0]: gate_points(line) for line in text if line.startswith("vgate")}
    assert sorted(gates) == ["vgaterun", "vgatestart"]
    start = gates["vgatestart"]
    assert start[1][0] == pytest.approx(SETTLE) and start[-2][0] == pytest.approx(SETTLE + lane.START_SPAN)
    assert start[-1][1] == 0 and gates["vgaterun"][-1][1] == 1
    assert gates["vgaterun"][1][0] == pytest.approx(SETTLE + lane.START_SPAN)
    # the start's pair is the faster one
    assert lane.START_LIMIT_HZ > lane.STEP_LIMIT_HZ
    sines = {line.split()[0]: line for line in text if line.startswith("blimit")}
    assert f"{2 * 3.141592653589793 * lane.START_LIMIT_HZ:.6e}" in sines["blimitstart"]
    assert f"{2 * 3.141592653589793 * lane.STEP_LIMIT_HZ:.6e}" in sines["blimitrunq"]
    nodes = [word for line in text if not line.startswith("*") for word in line.split()[1:3]]
    assert all(node == "0" or node.startswith(("gate", "limit")) for node in nodes)


def first_moves(lines):
    """Time of each d source's first move, by bit index, from data_sources' PWL lines."""
    moves = {}
    for line in lines:
        match = re.match(r"vd(\d+) ds\d+ 0 PWL\((.*)\)$", line)
        if match:
            points = match.group(2).split()
            times = [float(value.rstrip("p")) * 1e-12 for value in points[0::2]]
            moves[int(match.group(1))] = times[1]
    return moves


def test_early_windows_leave_on_the_falling_edge_before_the_rising_edge_of_their_half():
    # every bit rises with the first word, so its first move is its first launch
    words = np.ones((3, 128), dtype=np.uint8)
    moves = first_moves(lane.data_sources(words, 1.2, SETTLE, (0.9e-9, 0.5e-9)))
    assert sorted(moves) == list(range(128))
    for bit in range(64):
        assert moves[bit] == pytest.approx(SETTLE - 2e-9 + 0.9e-9, abs=1e-14)
    for bit in range(64, 128):
        assert moves[bit] == pytest.approx(SETTLE + 0.5e-9, abs=1e-14)


def test_each_bit_moves_once_a_word_from_its_own_edge():
    words = np.zeros((4, 128), dtype=np.uint8)
    words[1::2] = 1
    lines = lane.data_sources(words, 1.2, SETTLE, (0.7e-9, 0.3e-9))
    for bit, launch in ((5, SETTLE - 2e-9 + 0.7e-9), (100, SETTLE + 0.3e-9)):
        line = next(line for line in lines if line.startswith(f"vd{bit} "))
        points = line.split("PWL(")[1].rstrip(")").split()
        starts = [float(value.rstrip("p")) * 1e-12 for value in points[0::2]][1::2]
        assert starts == pytest.approx([launch + 4e-9, launch + 8e-9, launch + 12e-9], abs=1e-14)


@pytest.mark.parametrize("corner, process", [("slow", "ss"), ("slow_cold", "ss"), ("typical", "tt"), ("fast", "ff"),
                                             ("hot_high", "tt"), ("slow_hot_high", "ss")])
def test_arrival_follows_the_corners_process(corner, process):
    assert lane.data_arrival(corner) == lane.DATA_ARRIVAL[process]


def test_slow_arrives_latest_and_fast_earliest():
    slow, typical, fast = (lane.data_arrival(corner) for corner in ("slow", "typical", "fast"))
    for edge in range(2):
        assert fast[edge] < typical[edge] < slow[edge]


def test_unknown_corner_has_no_arrival():
    with pytest.raises(SystemExit):
        lane.data_arrival("nokit")
