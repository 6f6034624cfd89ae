import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402

UI = blocks.UI
AXIS = blocks.pulse_axis()


def rectangle(time, start, width=UI, edge=15e-12):
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return rise - fall


def tap_pulses(shift=None, scale=None, lsb_share=0.5):
    """Pulses of tap c(0) on the common axis; shift or scale = (line, bit, amount) spoils one."""
    wave = np.zeros((4, 2, AXIS.size))
    for line in range(4):
        for bit in range(2):
            moved = shift[2] if shift and shift[:2] == (line, bit) else 0.0
            size = scale[2] if scale and scale[:2] == (line, bit) else 1.0
            height = 1.0 if bit == 0 else lsb_share
            wave[line, bit] = size * height * rectangle(AXIS, (3.5 + moved) * UI)
    return wave


# Run plan

def test_pulses_walk_every_line_for_both_bits():
    symbols = blocks.pulse_symbols()
    assert sorted((line, bit) for _, line, bit in symbols) == sorted((line, bit) for line in range(4) for bit in "ml")
    assert all(symbol % 4 == line for symbol, line, _ in symbols)
    starts = [symbol for symbol, _, _ in symbols]
    assert np.all(np.diff(starts) == blocks.SPACING)


@pytest.mark.parametrize("tap", blocks.TAPS)
def test_probed_tap_runs_alone_at_its_largest_code(tap):
    codes = blocks.probe_codes(tap)
    assert codes[tap] == blocks.LARGEST_CODE[tap]
    assert sum(codes.values()) == codes[tap]


def test_main_tap_run_has_the_static_codes():
    assert blocks.probe_codes("0") == blocks.STATIC_CODES


def test_a_cut_reaches_its_successor_at_most_and_the_quiet_stretch_holds_the_longest():
    windows = np.array([blocks.nominal_time(symbol) for symbol, _, _ in blocks.pulse_symbols()])
    for tap in blocks.TAPS:
        starts = [blocks.cursor_start(tap, window) for window in windows]
        for start, after_next in zip(starts, starts[2:]):
            assert after_next + blocks.CUT_START > start + blocks.CUT_MAX
        # the longest cut, then at least a UI of leftover to judge, then the late ripple's period
        assert blocks.quiet_end(tap, windows) - blocks.PERIOD >= starts[-1] + blocks.CUT_MAX + UI - 1e-15
        # a window may lag its slot by up to a UI
        assert blocks.quiet_end(tap, windows) + UI <= blocks.stop_time(tap) + 1e-15
    assert blocks.pulse_axis()[-1] >= max(blocks.CURSOR_WINDOW.values()) * UI + blocks.CUT_MAX - 1e-15


def test_levels_follow_the_quiet_stretch_and_end_on_the_impedance_symbol():
    last = blocks.pulse_symbols()[-1][0]
    runs = blocks.level_symbols()
    assert runs[0][0] >= last + blocks.QUIET and runs[0][0] % blocks.LEVEL_RUN == 0
    assert sorted(value for _, value in runs) == [1, 2, 3] and runs[-1][1] == blocks.AC_SYMBOL
    sent = blocks.sent_symbols(True)
    held = runs[-1][0] + blocks.LEVEL_RUN
    assert all(sent[symbol] == blocks.SYMBOL_BITS[blocks.AC_SYMBOL] for symbol in range(held, held + 16))
    assert blocks.nominal_time(held + 4) < blocks.clock_stop() < blocks.test_start() < blocks.stop_time("0")
    assert set(blocks.sent_symbols(False)) == {symbol for symbol, _, _ in blocks.pulse_symbols()}


# Stimulus

def pwl_points(line):
    values = line.split("pwl(")[1].rstrip(")").split()
    return [(float(moment.rstrip("p")) * 1e-12, float(level)) for moment, level in zip(values[::2], values[1::2])]


def test_clock_legs_start_held_and_stop_in_window_zero():
    stop = blocks.clock_stop()
    legs = {line.split()[0][1:]: pwl_points(line) for line in blocks.clock_sources(stop) if "pwl(" in line}
    assert sorted(legs) == ["ck0n", "ck0p", "ck90n", "ck90p"]
    for name, points in legs.items():
        first_edge = points[1][0]
        assert first_edge == pytest.approx(blocks.CLOCK_START + (UI if "90" in name else 0) - blocks.CLOCK_EDGE / 2)
        assert points[-1][0] < stop
    # held before the start: both positive legs low; held after the stop: ck0p high, ck90p low
    assert legs["ck0p"][0][1] == legs["ck90p"][0][1] == -blocks.CLOCK_SWING
    assert legs["ck0n"][0][1] == legs["ck90n"][0][1] == 0
    assert legs["ck0p"][-1][1] == 0 and legs["ck90p"][-1][1] == -blocks.CLOCK_SWING
    assert legs["ck0n"][-1][1] == -blocks.CLOCK_SWING and legs["ck90n"][-1][1] == 0


def test_each_symbol_reaches_its_own_line_input():
    sent = {20: (1, 0), 27: (0, 1)}
    text = blocks.select_sources(sent, blocks.nominal_time(60))
    sources = {line.split()[0]: pwl_points(line) for line in text if "pwl(" in line}
    assert len(sources) == 16
    moving = {name for name, points in sources.items() if len(points) > 1}
    assert moving == {"vmp0m", "vmn0m", "vmp3l", "vmn3l"}
    rise = sources["vmp0m"][1:3]
    assert np.mean([moment for moment, _ in rise]) == pytest.approx(blocks.nominal_time(20) - blocks.SELECT_LEAD)
    assert rise[1][1] == 0 and sources["vmn0m"][2][1] == -blocks.SELECT_SWING
    fall = sources["vmp3l"][3:5]
    assert np.mean([moment for moment, _ in fall]) == pytest.approx(blocks.nominal_time(27) - blocks.SELECT_LEAD
                                                                      + blocks.PERIOD)


# Deck wiring

def subckt_ports(name):
    text = (blocks.ROOT / "circuits" / "tx_slice.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


def calls(text, prefix):
    joined = text.replace("\n+", " ")
    return [line.split() for line in joined.splitlines() if line.startswith(prefix)]


def test_driver_call_matches_tx_driver_and_ties_its_static_pins():
    text = blocks.tap_deck("h", "n", "m1")
    (call,) = calls(text, "xdriver")
    nodes, ports = call[1:-1], subckt_ports("tx_driver")
    assert len(nodes) == len(ports)
    wiring = dict(zip(ports, nodes))
    static = [port for port in ports if port.startswith(("code_", "trim"))]
    assert static and all(wiring[port] in ("tiehi", "tielo") for port in static)
    value = sum(1 << bit for bit in range(6) if wiring[f"code_m1_{bit}"] == "tiehi")
    assert value == blocks.LARGEST_CODE["m1"]
    assert wiring["dp2m"] == "dp2m" and wiring["ln3l"] == "ln3l"


def test_lines_come_from_retiming_flops_and_latches_clocked_as_in_the_slice():
    text = blocks.tap_deck("h", "n", "m2")
    slice_text = (blocks.ROOT / "circuits" / "tx_slice.spice").read_text()
    muxes = {call[-3]: call for call in calls(slice_text, "xmuxl")}
    flops = calls(text, "xretime")
    assert len(flops) == 8
    for flop in flops:
        mux = muxes[flop[-3]]
        assert flop[-1] == "mux4_cml_retime" and flop[6:8] == mux[-5:-3] and flop[-2] == mux[-2]
    latches = calls(text, "xlatch")
    assert [call[1:] for call in latches] == [["vcc", "0"] + call[3:] for call in calls(slice_text, "xlatch")]
    (clock,) = calls(text, "xclock ")
    assert clock[-1] == "clock_buffer" and "wl0" in clock and "c1gp" in clock


def test_only_the_main_tap_run_carries_the_test_current_measured_at_the_pads():
    text = blocks.tap_deck("h", "n", "0")
    assert "vmeasp testp padp 0" in text and "vmeasn testn padn 0" in text
    assert "xrtestp testps testp 0 rppd" in text
    assert "vtestp" not in blocks.tap_deck("h", "n", "p1")
    for tap in ("0", "m3"):
        tran = next(line for line in blocks.tap_deck("h", "n", tap).splitlines() if line.startswith(".tran"))
        assert float(tran.split()[2]) == pytest.approx(blocks.stop_time(tap)) and tran.endswith("uic")


def test_step_limiter_runs_while_the_clocks_do_and_touches_nothing_else():
    stop = blocks.clock_stop()
    text = blocks.step_limiter(stop, blocks.test_start())
    gates = {line.split()[0]: pwl_points(line) for line in text if line.startswith("vgate")}
    assert sorted(gates) == ["vgaterun", "vgatestart", "vgatetest"]
    spans = {name: (points[1][0], points[-2][0]) for name, points in gates.items()}
    assert spans["vgatestart"] == pytest.approx((blocks.CLOCK_START, blocks.CLOCK_START + blocks.START_SPAN))
    assert spans["vgaterun"] == pytest.approx((blocks.CLOCK_START + blocks.START_SPAN, stop))
    assert spans["vgatetest"][0] < blocks.test_start() - blocks.TEST_BEFORE
    assert spans["vgatetest"][1] > blocks.test_start() + blocks.TEST_SETTLED[1]
    nodes = [word for line in text if not line.startswith("*") for word in line.split()[1:3]]
    assert all(node == "0" or node.startswith(("gate", "limit")) for node in nodes)
    deck = blocks.tap_deck("h", "n", "m3")
    assert "vgatetest" not in deck and f"{2 * np.pi * blocks.STEP_LIMIT_HZ:.6e}" in deck


# Reading a run

def kick(time, start, share):
    """A tail: share of the pulse from 4.5 to 5.5 UI after the cursor window, and -share/3 for
    the half UI after, as the idle taps' selectors leave after c(-3)."""
    return share * (rectangle(time, start + 4.5 * UI) - rectangle(time, start + 5.5 * UI, UI / 2) / 3)


def synthetic_run(tap, code, ripple_mv=6.0, offset_mv=-400.0, lag=18e-12, late=None, tail=0.0):
    """Windows, D lines and pads of a run; late = (pulse index, UI) moves one D pulse, and tail is
    the share of a kick() after each pulse."""
    time = np.arange(blocks.CLOCK_START, blocks.stop_time(tap), blocks.TIME_STEP)
    waves = {}
    for window in range(4):
        starts = blocks.CLOCK_START + lag + window * UI + blocks.PERIOD * np.arange(-1, time.size // 250 + 1)
        waves[f"v(w{window})"] = -0.2 + 0.2 * sum(rectangle(time, start, UI, 10e-12) for start in starts)
    phase = 2 * np.pi * (time - blocks.CLOCK_START) / UI
    pads = offset_mv * 1e-3 + ripple_mv * 1e-3 * (np.sin(phase) + 0.3 * np.cos(phase / 4))
    expected = np.zeros((4, 2, AXIS.size))
    lines = {(line, bit): -0.25 * np.ones_like(time) for line in range(4) for bit in "ml"}
    for index, (symbol, line, bit) in enumerate(blocks.pulse_symbols()):
        window = blocks.nominal_time(symbol) + lag
        moved = window + (late[1] * UI if late and late[0] == index else 0.0)
        lines[line, bit] = lines[line, bit] + 0.5 * rectangle(time, moved - UI + 31e-12, blocks.PERIOD)
        height = code * 0.008 * (4 / 3 if bit == "m" else 2 / 3)
        start = window + blocks.CURSOR_WINDOW[tap] * UI
        pads = pads + height * (rectangle(time, start + UI / 2) + kick(time, start, tail))
        shape = rectangle(window + AXIS, start + UI / 2) + kick(window + AXIS, start, tail)
        expected[line, blocks.BITS.index(bit)] = height / code * shape * (window + AXIS <= start + 6 * UI)
    for (line, bit), wave in lines.items():
        waves[f"v(dp{line}{bit})"] = 2.2 + wave / 2
        waves[f"v(dn{line}{bit})"] = 2.2 - wave / 2
    return time, waves, pads, expected


def test_d_windows_are_found_from_the_lines():
    time, waves, _, _ = synthetic_run("m2", 6)
    windows = blocks.d_windows(time, waves)
    nominal = [blocks.nominal_time(symbol) + 18e-12 for symbol, _, _ in blocks.pulse_symbols()]
    assert windows == pytest.approx(nominal, abs=1e-12)


@pytest.mark.parametrize("late", [(3, 4.0), (5, -4.0), (0, 4.0), (6, 8.0)])
def test_a_pulse_off_its_place_fails(late):
    time, waves, _, _ = synthetic_run("m2", 6, late=late)
    with pytest.raises(blocks.BlockError):
        blocks.d_windows(time, waves)


def test_a_dead_line_fails():
    time, waves, _, _ = synthetic_run("m2", 6)
    waves["v(dp0m)"], waves["v(dn0m)"] = waves["v(dn0m)"], waves["v(dp0m)"]
    with pytest.raises(blocks.BlockError):
        blocks.d_windows(time, waves)


@pytest.mark.parametrize("tap", ["m3", "0", "p1"])
def test_extraction_recovers_pulses_under_ripple_and_offset(tap):
    code = blocks.LARGEST_CODE[tap]
    time, waves, pads, expected = synthetic_run(tap, code)
    windows = blocks.d_windows(time, waves)
    found, cut, shares = blocks.extract_pulses(time, pads, windows, tap, code)
    assert np.abs(found - expected).max() < 0.01 * np.abs(expected).max()
    assert cut == pytest.approx(blocks.CUT_MIN) and shares[blocks.CUT_MIN_UI:].max() < 1e-3


@pytest.mark.parametrize("tap", ["m3", "m1"])
def test_a_tail_into_the_next_cut_is_taken_out_of_it(tap):
    code = blocks.LARGEST_CODE[tap]
    time, waves, pads, expected = synthetic_run(tap, code, tail=0.03)
    windows = blocks.d_windows(time, waves)
    found, cut, _ = blocks.extract_pulses(time, pads, windows, tap, code)
    assert cut == pytest.approx(6 * UI)
    assert np.abs(found - expected).max() < 0.01 * np.abs(expected).max()
    # every line's peak within 0.1% of the four-line mean, where a baseline taken just before
    # each cut would sit on its predecessor's kick
    check = blocks.line_check(tap, AXIS, found)
    assert check.amplitude_spread < 1e-3 and check.msb_lsb_ratio == pytest.approx(2, rel=1e-3)


def flat_tops(pulses, tap):
    """Each pulse's mean over the middle of its UI, (4 lines, 2 bits)."""
    middle = (AXIS >= (blocks.CURSOR_WINDOW[tap] + 0.7) * UI) & (AXIS <= (blocks.CURSOR_WINDOW[tap] + 1.3) * UI)
    return pulses[..., middle].mean(axis=-1)


def test_the_idle_level_follows_a_drift_between_the_two_idle_stretches():
    time, waves, pads, expected = synthetic_run("m2", 6)
    windows = blocks.d_windows(time, waves)
    still, _, _ = blocks.extract_pulses(time, pads, windows, "m2", 6)
    drifting = pads + 2e-3 * (time - time[0]) / (time[-1] - time[0])
    moved, _, _ = blocks.extract_pulses(time, drifting, windows, "m2", 6)
    # a flat baseline from before the first pulse would move the last pulses by about 1.5 mV,
    # 5% of the lsb
    assert 6 * np.abs(flat_tops(moved, "m2") - flat_tops(still, "m2")).max() < 0.05e-3
    assert flat_tops(still, "m2") == pytest.approx(flat_tops(expected, "m2"), rel=1e-3)


def test_a_tail_past_the_longest_cut_fails():
    time, waves, pads, _ = synthetic_run("m3", 3)
    windows = blocks.d_windows(time, waves)
    start = blocks.cursor_start("m3", windows[-1])
    late = pads + 0.002 * rectangle(time, start + blocks.CUT_MAX + UI / 2, UI / 2)
    with pytest.raises(blocks.BlockError, match="leaves"):
        blocks.extract_pulses(time, late, windows, "m3", 3)


@pytest.mark.parametrize("shares, length", [
    ([0.8, 0.3, 0.1, 0.02, 0.004, 0.003, 0.001, 0.002, 0.001, 0.001], 4),
    ([0.8, 0.3, 0.1, 0.02, 0.03, 0.02, 0.001, 0.002, 0.001, 0.001], 6),
    ([0.8, 0.3, 0.1, 0.02, 0.001, 0.001, 0.001, 0.006, 0.001, 0.001], 8),
])
def test_the_cut_ends_where_every_later_leftover_is_small(shares, length):
    assert blocks.cut_length(np.array(shares)) == pytest.approx(length * UI)


@pytest.mark.parametrize("shares", [
    [0.8, 0.3, 0.1, 0.02, 0.001, 0.001, 0.001, 0.001, 0.001, 0.006],
    [0.8, 0.3, 0.1, 0.02, 0.001, 0.001, 0.001, 0.001],
])
def test_a_leftover_at_the_end_or_too_short_a_record_fails(shares):
    with pytest.raises(blocks.BlockError):
        blocks.cut_length(np.array(shares))


def test_the_main_tap_cut_short_or_long_replaces_only_c0():
    taps = {tap: tap_pulses() for tap in blocks.TAPS}
    levels = np.array([-0.4, -0.4 / 3, 0.4 / 3, 0.4])
    pulses = blocks.Pulses("typical", AXIS, taps, levels, 100.0, 270e-15)
    runs = {"0": blocks.TapRun("0", taps["0"], shortest=0.5 * taps["0"], longest=2 * taps["0"])}
    short = blocks.main_cut_at(pulses, runs, blocks.CUT_MIN)
    long = blocks.main_cut_at(pulses, runs, blocks.CUT_MAX)
    assert np.array_equal(short.taps["0"], 0.5 * taps["0"]) and np.array_equal(long.taps["0"], 2 * taps["0"])
    assert all(np.array_equal(long.taps[tap], taps[tap]) for tap in ("m3", "m2", "m1", "p1"))
    assert np.array_equal(pulses.taps["0"], taps["0"])
    with pytest.raises(blocks.BlockError):
        blocks.main_cut_at(pulses, runs, 6 * UI)


def test_extraction_fails_on_a_short_run():
    time, waves, pads, _ = synthetic_run("0", 50)
    windows = blocks.d_windows(time, waves)
    keep = time < windows[-1]
    with pytest.raises(blocks.BlockError):
        blocks.extract_pulses(time[keep], pads[keep], windows, "0", 50)


def test_static_levels_are_read_where_each_run_has_settled():
    first = blocks.pulse_symbols()[0][0]
    window = blocks.nominal_time(first) + 20e-12
    time = np.arange(blocks.CLOCK_START, blocks.clock_stop(), blocks.TIME_STEP)
    values = [-0.41, -0.14, 0.13, 0.40]
    pads = np.full_like(time, values[0])
    for start, value in blocks.level_symbols():
        reach = window + (start - first + blocks.CURSOR_WINDOW["0"]) * UI
        pads[time >= reach] = values[value]
    phase = 2 * np.pi * (time - blocks.CLOCK_START) / blocks.PERIOD
    pads += 0.004 * np.sin(phase)
    windows = np.array([window])
    assert blocks.static_levels(time, pads, windows) == pytest.approx(values, abs=1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.static_levels(time[time < blocks.nominal_time(90)], pads[time < blocks.nominal_time(90)], windows)


# Output impedance from the test step

def rc_step(resistance, capacitance, start=1e-9, amps=2e-4, edge=20e-12):
    """Pads of the driver (resistance, capacitance a leg) and the bench load under a current ramp."""
    total = 1 / (1 / resistance + 1 / blocks.LOAD_OHMS)
    tau = total * capacitance / 2
    time = np.arange(0, start + 1e-9, 0.05e-12)
    current = amps * np.clip((time - start) / edge + 0.5, 0, 1)
    voltage = np.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, time.size):
        voltage[index] = voltage[index - 1] + step * (total * current[index] - voltage[index - 1]) / tau
    return time, voltage - 0.41, current + 3e-5


@pytest.mark.parametrize("resistance, capacitance", [(100.0, 300e-15), (60.0, 150e-15), (250.0, 600e-15)])
def test_step_gives_the_resistance_and_capacitance(resistance, capacitance):
    time, voltage, current = rc_step(resistance, capacitance)
    found = blocks.step_impedance(time, voltage, current, 1e-9)
    assert found[0] == pytest.approx(resistance, rel=0.01)
    assert found[1] == pytest.approx(capacitance, rel=0.02)


def test_step_against_the_current_or_without_one_fails():
    time, voltage, current = rc_step(100.0, 300e-15)
    with pytest.raises(blocks.BlockError):
        blocks.step_impedance(time, -voltage, current, 1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_impedance(time, voltage, np.full_like(current, 3e-5), 1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_impedance(time[time < 1.3e-9], voltage[time < 1.3e-9], current[time < 1.3e-9], 1e-9)
    voltage[5000] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.step_impedance(time, voltage, current, 1e-9)


# S1 checks

def test_cursor_time_is_the_centre_for_either_sign():
    pulse = rectangle(AXIS, 3 * UI)
    assert blocks.cursor_time(AXIS, pulse) == pytest.approx(3.5 * UI, abs=0.5e-12)
    assert blocks.cursor_time(AXIS, -0.3 * pulse) == pytest.approx(3.5 * UI, abs=0.5e-12)


def test_equal_lines_pass():
    check = blocks.line_check("0", AXIS, tap_pulses())
    assert check.cursor_spread_ui == pytest.approx(0, abs=1e-6)
    assert check.amplitude_spread == pytest.approx(0, abs=1e-9)
    assert check.msb_lsb_ratio == pytest.approx(2.0)
    assert check.failures() == []


@pytest.mark.parametrize("line, bit", [(0, 0), (3, 1)])
def test_a_line_one_ui_late_fails(line, bit):
    check = blocks.line_check("m1", AXIS, tap_pulses(shift=(line, bit, 1.0)))
    assert check.cursor_spread_ui == pytest.approx(1.0, abs=0.02)
    assert any("cursor" in text for text in check.failures())


@pytest.mark.parametrize("line, size", [(0, 0.9), (3, 1.1)])
def test_a_weak_or_strong_line_fails(line, size):
    check = blocks.line_check("m1", AXIS, tap_pulses(scale=(line, 0, size)))
    assert check.amplitude_spread > blocks.SPREAD_TOLERANCE
    assert any("peak" in text for text in check.failures())


def test_swapped_msb_and_lsb_fail():
    check = blocks.line_check("m2", AXIS, tap_pulses(lsb_share=2.0))
    assert check.msb_lsb_ratio == pytest.approx(0.5)
    assert any("msb over lsb" in text for text in check.failures())


def test_flat_or_garbled_pulses_fail():
    with pytest.raises(ValueError):
        blocks.line_check("0", AXIS, np.zeros((4, 2, AXIS.size)))
    broken = tap_pulses()
    broken[2, 1, 40] = np.nan
    with pytest.raises(ValueError):
        blocks.line_check("0", AXIS, broken)
    with pytest.raises(ValueError):
        blocks.line_check("0", AXIS, tap_pulses()[:3])


# ngspice output

@pytest.mark.parametrize("taps", [["m1", "x"], [], ["0", "0"]])
def test_run_plan_refuses_unknown_or_repeated_taps(taps, tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_decks("h", "n", 2.5, tmp_path, taps)


def write_run(path, tap, rows=200, names=None):
    names = names or blocks.saved_vectors(tap)
    lines = [" ".join(f"time {name}" for name in names)]
    for index in range(rows):
        lines.append(" ".join(f"{index * 1e-12:.6e} {0.1 * np.sin(index / 10) + column:.6e}"
                              for column in range(len(names))))
    path.write_text("\n".join(lines) + "\n")


def test_run_reader_names_the_vectors(tmp_path):
    path = tmp_path / "blocks.dat"
    write_run(path, "0")
    time, waves = blocks.read_run(path, "0")
    assert time.size == 200 and sorted(waves) == sorted(blocks.saved_vectors("0"))
    assert waves["v(padn)"][10] == pytest.approx(1 + 0.1 * np.sin(1.0), rel=1e-5)


@pytest.mark.parametrize("damage", ["missing", "names", "nan", "ragged", "short"])
def test_run_reader_fails_on_missing_or_bad_files(damage, tmp_path):
    path = tmp_path / "blocks.dat"
    if damage != "missing":
        write_run(path, "m3", rows=50 if damage == "short" else 200,
                  names=blocks.saved_vectors("0") if damage == "names" else None)
        text = path.read_text()
        if damage == "nan":
            text = text.replace("1.000000e-12 ", "1.000000e-12 nan ", 1)
        elif damage == "ragged":
            text = text.replace(" ", " 1e-3 ", 7)
        path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_run(path, "m3")


# Model bench: line figures are printed, and only the taps-alone run fails on them

from benches import model as bench  # noqa: E402


def test_line_figures_take_the_worst_tap_in_either_order():
    good = blocks.LineCheck("m2", 0.02, 0.004, 1.99)
    bad = blocks.LineCheck("m1", 1.5, 0.98, 1.6)
    for checks in ([good, bad], [bad, good]):
        figures = bench.check_figures(checks)
        assert figures["line_cursor_spread_ui"] == pytest.approx(1.5)
        assert figures["line_amplitude_spread_pct"] == pytest.approx(98.0)
        assert figures["msb_lsb_ratio_min"] == pytest.approx(1.6)
        assert figures["msb_lsb_ratio_max"] == pytest.approx(1.99)


@pytest.fixture
def stub_bench(monkeypatch, tmp_path):
    """The bench around stand-in decks: lines of c(-1) late by `late` UI on line 2, or a failed run."""
    state = {"late": 0.0, "fail": False, "asked": []}

    def run_decks(header, netlist, vcc, folder, taps=blocks.TAPS, jobs=1):
        state["asked"].append(list(taps))
        if state["fail"]:
            raise blocks.StepError("timestep too small")
        runs = {tap: blocks.TapRun(tap, tap_pulses(shift=(2, 0, state["late"]) if tap == "m1" else None))
                for tap in taps}
        if "0" in runs:
            runs["0"] = blocks.TapRun("0", runs["0"].pulses, np.array([-0.4, -0.4 / 3, 0.4 / 3, 0.4]), 100.0, 270e-15)
        return runs

    class Found:
        codes = {"m3": 0, "m2": 0, "m1": 4, "0": 43, "p1": 3}
        com_db, fom_db, g_dc_db, line_com_db = 11.9, 22.9, -16.0, (11.9, 12.0, 12.0, 12.0)

    monkeypatch.setattr(blocks, "run_decks", run_decks)
    monkeypatch.setattr(blocks, "corner_setup", lambda corner, folder: ("h", "n", 2.5, corner))
    monkeypatch.setattr(bench.link, "search", lambda pulses, channel: Found)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(*options):
        monkeypatch.setattr(sys, "argv", ["model.py", *options])
        bench.main()

    state["run"] = run
    return state


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_taps_alone_pass_when_lines_agree(stub_bench, capsys):
    stub_bench["run"]("--taps", "m1")
    assert stub_bench["asked"] == [["m1"]]
    assert printed(capsys)["line_cursor_spread_ui"] == pytest.approx(0, abs=1e-6)


def test_taps_alone_fail_when_a_line_is_late(stub_bench, capsys):
    stub_bench["late"] = 1.0
    with pytest.raises(SystemExit) as stop:
        stub_bench["run"]("--taps", "m1", "m2")
    assert "the driver's lines disagree" in str(stop.value.code)
    assert printed(capsys)["line_cursor_spread_ui"] == pytest.approx(1.0, abs=0.02)


def test_full_run_prints_disagreeing_lines_and_exits_cleanly(stub_bench, capsys, tmp_path):
    stub_bench["late"] = 1.0
    stub_bench["run"]()
    figures = printed(capsys)
    assert figures["line_cursor_spread_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["com_db"] == pytest.approx(11.9)
    # the search's codes keep apart from the trained codes that the lane prints as code_TAP
    assert figures["com_code_m1"] == 4 and figures["com_code_0"] == 43
    assert not any(name.startswith("code_") for name in figures)
    assert stub_bench["asked"] == [blocks.TAPS]
    assert (tmp_path / "pulses.npz").exists()


@pytest.mark.parametrize("options", [(), ("--taps", "0")])
def test_a_failed_run_exits_non_zero(stub_bench, capsys, options):
    stub_bench["fail"] = True
    with pytest.raises(SystemExit) as stop:
        stub_bench["run"](*options)
    assert stop.value.code not in (0, None) and "timestep too small" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_a_figure_that_cannot_be_computed_exits_non_zero(stub_bench, capsys, monkeypatch):
    def flat_topped(header, netlist, vcc, folder, taps=blocks.TAPS, jobs=1):
        levels = np.array([-0.4, -0.4 / 3, 0.4 / 3, 0.4])
        return {tap: blocks.TapRun(tap, np.ones((4, 2, AXIS.size)), levels, 100.0, 270e-15) for tap in taps}

    monkeypatch.setattr(blocks, "run_decks", flat_topped)
    with pytest.raises(SystemExit) as stop:
        stub_bench["run"]()
    assert stop.value.code not in (0, None) and "half height" in str(stop.value.code)
    assert capsys.readouterr().out == ""
