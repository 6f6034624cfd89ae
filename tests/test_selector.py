import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import selector  # noqa: E402
from benches.blocks import sel_tb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = selector.UI
STEP = 0.25e-12
# windows start this long after the bench's clock edges, as through the window generator
DELAY = 20e-12


def timeline():
    return np.arange(selector.SHIFT, selector.STOP, STEP)


def window_clocks(time, order=(0, 1, 2, 3)):
    """Sines for the four window clocks, w(j) highest in window j, windows starting DELAY late."""
    wave = {"time": time}
    for j in range(4):
        phase = 2 * np.pi * (time - selector.CLOCK_START - DELAY - order[j] * UI - UI / 2) / selector.PERIOD
        wave[f"v(xdut.w{j})"] = 1.35 - 0.2 + 0.2 * np.cos(phase)
    return wave


def response(time, bits, tau_rise, tau_fall=None, swing=0.6):
    """Differential output: each window's symbol approached exponentially from the window start."""
    tau_fall = tau_fall or tau_rise
    starts = selector.CLOCK_START + DELAY + np.arange(len(bits)) * UI
    out = np.full_like(time, -swing / 2 if bits[0] == 0 else swing / 2)
    level = out[0]
    for n, bit in enumerate(bits):
        target = swing / 2 if bit else -swing / 2
        tau = tau_rise if target > level else tau_fall
        span = time >= starts[n]
        out[span] = target + (level - target) * np.exp(-(time[span] - starts[n]) / tau)
        level = target + (level - target) * np.exp(-UI / tau)
    return out


def bench_wave(tau_msb, tau_lsb, order=(0, 1, 2, 3)):
    time = timeline()
    wave = window_clocks(time, order)
    data = selector.streams()
    for name, tau in (("msb", tau_msb), ("lsb", tau_lsb)):
        positive, negative = selector.SELECTORS[name]
        diff = response(time, data[name], tau)
        wave[f"v({positive})"] = 2.2 + diff / 2
        wave[f"v({negative})"] = 2.2 - diff / 2
    return wave, data


def starts():
    return sel_tb.window_starts(window_clocks(timeline()), "xdut.")


# window starts

def test_window_starts_where_the_clocks_cross():
    windows = selector.symbol_windows(starts(), selector.FIRST_EDGE, selector.SYMBOLS)
    assert len(windows) == selector.SYMBOLS
    assert windows[0][0] == pytest.approx(selector.FIRST_EDGE + DELAY, abs=0.05e-12)
    assert windows[5][1] - windows[5][0] == pytest.approx(UI, abs=0.05e-12)


def test_windows_out_of_order_fail():
    time = timeline()
    wave = window_clocks(time, order=(0, 2, 1, 3))
    with pytest.raises(ValueError):
        selector.symbol_windows(sel_tb.window_starts(wave, "xdut."), selector.FIRST_EDGE, selector.SYMBOLS)


def test_too_few_windows_fail():
    with pytest.raises(ValueError):
        selector.symbol_windows(starts(), selector.FIRST_EDGE, selector.SYMBOLS + 8)


# settling of one window

def single(tau, rising=True, dip=0.0):
    time = np.arange(0.0, 80e-12, STEP)
    sign = 1 if rising else -1
    signal = sign * (0.3 - 0.6 * np.exp(-time / tau))
    late = (time > UI - 4e-12) & (time < UI)
    signal[late] -= sign * dip * 0.6
    return time, signal, sign * 0.3


def test_exponential_known_answer():
    time, signal, target = single(8e-12)
    settle = selector.settle_time(time, signal, 0.0, UI, target, 0.6)
    assert settle == pytest.approx(8e-12 * np.log(20), rel=0.01)


def test_factor_of_two():
    time, signal, target = single(16e-12)
    settle = selector.settle_time(time, signal, 0.0, UI, target, 0.6)
    assert settle == pytest.approx(16e-12 * np.log(20), rel=0.01)


def test_falling_edge_same_answer():
    time, signal, target = single(8e-12, rising=False)
    assert selector.settle_time(time, signal, 0.0, UI, target, 0.6) == pytest.approx(8e-12 * np.log(20), rel=0.01)


def test_wrong_way_never_settles():
    time, signal, target = single(8e-12)
    assert selector.settle_time(time, -signal, 0.0, UI, target, 0.6) == pytest.approx(UI)


def test_late_hand_over_dip_is_not_this_window():
    time, signal, target = single(8e-12, dip=0.15)
    assert selector.settle_time(time, signal, 0.0, UI, target, 0.6) == pytest.approx(8e-12 * np.log(20), rel=0.01)


def test_dip_carried_into_the_window_counts():
    time = np.arange(0.0, 80e-12, STEP)
    signal = np.where(time < 3e-12, 0.3 - 0.12 * (1 - time / 3e-12), 0.3)
    settle = selector.settle_time(time, signal, 0.0, UI, 0.3, 0.6)
    assert settle == pytest.approx(2.25e-12, abs=0.05e-12)


def test_ringing_before_centre_counts():
    time, signal, target = single(6e-12)
    ring = (time > 24e-12) & (time < 27e-12)
    signal[ring] += 0.1
    assert selector.settle_time(time, signal, 0.0, UI, target, 0.6) == pytest.approx(27e-12, abs=0.3e-12)


def test_settled_after_centre():
    time, signal, target = single(14e-12)
    assert selector.settle_time(time, signal, 0.0, UI, target, 0.6) == pytest.approx(14e-12 * np.log(20), rel=0.01)


# the bench's measurement over the pattern

def test_pattern_known_answer():
    wave, data = bench_wave(7e-12, 7e-12)
    results = selector.measure(wave, data)
    for name in ("msb", "lsb"):
        assert results[name]["errors"] == 0
        assert results[name]["settle_ps"] == pytest.approx(7 * np.log(20), rel=0.03)


def test_worst_in_both_orders():
    for slow, fast in (("msb", "lsb"), ("lsb", "msb")):
        taus = {slow: 9e-12, fast: 6e-12}
        wave, data = bench_wave(taus["msb"], taus["lsb"])
        name, result = selector.worst(selector.measure(wave, data))
        assert name == slow
        assert result["settle_ps"] == pytest.approx(9 * np.log(20), rel=0.03)


def test_slow_falling_edges_set_the_figure():
    time = timeline()
    windows = selector.symbol_windows(starts(), selector.FIRST_EDGE, selector.SYMBOLS)
    bits = selector.streams()["msb"]
    diff = response(time, bits, 5e-12, tau_fall=10e-12)
    result = selector.selector_settling(time, diff, windows, bits[4 * selector.WARMUP:])
    assert result["settle_ps"] == pytest.approx(10 * np.log(20), rel=0.03)


def test_inverted_output_fails():
    wave, data = bench_wave(7e-12, 7e-12)
    wave["v(moutp)"], wave["v(moutn)"] = wave["v(moutn)"], wave["v(moutp)"]
    with pytest.raises(ValueError):
        selector.measure(wave, data)


def test_pattern_without_runs_fails():
    time = timeline()
    windows = selector.symbol_windows(starts(), selector.FIRST_EDGE, selector.SYMBOLS)
    bits = [n % 2 for n in range(selector.SYMBOLS)]
    with pytest.raises((ValueError, SystemExit)):
        selector.selector_settling(time, np.zeros_like(time), windows, bits)


def test_symbol_count_mismatch_fails():
    time = timeline()
    windows = selector.symbol_windows(starts(), selector.FIRST_EDGE, selector.SYMBOLS)
    with pytest.raises(ValueError):
        selector.selector_settling(time, np.zeros_like(time), windows, [0, 1] * 4)


# run output

def test_reads_run_output():
    wave = selector.read_waves(CASES / "selector_wrdata.txt")
    assert wave["v(moutp)"][0] == pytest.approx(2.2)
    assert wave["time"][-1] == pytest.approx(2e-12)


@pytest.mark.parametrize("name", ["selector_wrdata_garbled.txt", "selector_wrdata_missing.txt", "no_such_file.txt"])
def test_bad_run_output_fails(name):
    with pytest.raises(ValueError):
        selector.read_waves(CASES / name)


# bias recovery

def test_vbt_gap_at_the_clocks_start():
    time = np.array([0.0, selector.RAMP, selector.SHIFT - 1e-9, selector.SHIFT + 1e-9])
    vbt = np.array([0.86, 0.95, 0.8643, 0.8643])
    operating, at_clocks, gap = selector.bias_recovery(time, vbt)
    assert operating == pytest.approx(0.86)
    assert at_clocks == pytest.approx(0.8643)
    assert gap == pytest.approx(0.005, rel=0.01)


@pytest.mark.parametrize("time", [[1e-12, 300e-9], [0.0, 20e-9]])
def test_vbt_check_without_its_points_fails(time):
    with pytest.raises(ValueError):
        selector.bias_recovery(np.array(time), np.array([0.86, 0.86]))


def test_dead_vbt_fails():
    with pytest.raises(ValueError):
        selector.bias_recovery(np.array([0.0, 300e-9]), np.array([0.0, 0.0]))


# deck

def deck():
    return selector.deck_text(Path("corner.spice"), Path("cells.spice"))


def instances(deck, cell):
    return [line.split()[0] for line in deck.splitlines() if line.startswith("x") and line.split()[-1] == cell]


def pwl_points(line):
    fields = line.split("pwl(")[1].rstrip(")").split()
    return [(float(time.rstrip("p")) * 1e-12, level) for time, level in zip(fields[::2], fields[1::2])]


def test_lines_come_from_latches_and_retiming_stages():
    measured = deck()
    assert len(instances(measured, "latch_cml")) == 8
    assert len(instances(measured, "mux4_cml_retime")) == 8
    assert len(instances(measured, "side_input")) == 8 * (selector.D_SIDE_INPUTS + 1)
    assert not [line for line in measured.splitlines() if line.startswith("i") and "pwl" in line]
    # latch_cml of line l is transparent in window l+2 on clock_buffer's latch window clocks
    latch = next(line for line in measured.splitlines() if line.startswith("xlatchl1m "))
    assert latch.split()[6:10] == ["wl3", "wl0", "wl1", "wl2"]
    main = next(line for line in measured.splitlines() if line.startswith("xdut "))
    assert main.split()[8:10] == ["l1mp", "l1mn"]


def test_tails_take_the_bias_cells_vbt():
    measured = deck()
    assert "vbts" not in measured
    for cell in ("latch_cml", "mux4_cml_retime", "clock_buffer", "selector_main", "side_input"):
        for line in measured.splitlines():
            if line.startswith("x") and line.split()[-1] == cell:
                assert line.split()[3] == "vbt", line
    # no source drives vbt or any other net of the blocks but the bench's own
    sources = [line for line in measured.splitlines() if line[:1] in "vie" and not line.startswith("vlimit")]
    assert not [line for line in sources if "vbt" in line.split()[1:3]]


def test_one_transient_from_an_operating_point():
    measured = deck()
    control = measured.split(".control")[1]
    assert "nodeset" not in measured
    assert " uic" not in control
    assert "op\n" not in control
    tran = [line for line in control.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    assert control.index("option klu") < control.index("tran ")
    fields = tran[0].split()
    assert float(fields[2].rstrip("p")) * 1e-12 == pytest.approx(selector.STOP, abs=0.01e-12)
    assert 0.5e-9 <= float(fields[4].rstrip("p")) * 1e-12 <= 1e-9


def test_sources_ramp_with_vccl_and_hold_until_the_clocks_start():
    measured = deck()
    assert "vvccl vccl 0 pwl(0 0 1000.00p {vcc})" in measured
    for line in measured.splitlines():
        if "pwl(" in line and line.startswith("v") and not line.startswith(("vvccl", "vbreak")):
            points = pwl_points(line)
            assert points[0] == (0.0, "0"), line
            assert points[1][0] == pytest.approx(selector.RAMP), line
            assert points[2][0] >= selector.SHIFT, line
            assert points[2][1] == points[1][1], line


def test_step_limiters_start_with_the_clocks():
    measured = deck().splitlines()
    start = f"{selector.SHIFT * 1e12:.2f}p"
    sines = [line for line in measured if line.startswith("vlimit")]
    assert len(sines) == 3
    assert all(start in line for line in sines)
    frequencies = {line.split()[0]: float(line.split("sin(")[1].split()[2]) for line in sines}
    assert frequencies == {"vlimit": 70e9, "vlimitq": 70e9, "vlimitd": 200e9}
    assert next(line for line in sines if line.startswith("vlimitq ")).endswith(" 90)")
    for name in ("climit", "climitq", "climitd"):
        assert sum(line.startswith(name + " ") for line in measured) == 1
    # the limiter nets reach nothing but their own capacitor
    for net in ("limit", "limitq", "limitd", "brk", "brkr"):
        users = [line for line in measured if net in line.split()[1:3]]
        assert len(users) == 2, users
    breaks = pwl_points(next(line for line in measured if line.startswith("vbreak ")))
    assert len(breaks) == selector.BREAKPOINTS
    assert breaks[0][0] == pytest.approx(selector.SHIFT, abs=0.01e-12)
    assert breaks[-1][0] - breaks[0][0] == pytest.approx(399e-12, abs=0.01e-12)


def test_ramp_breakpoints_bound_the_steps():
    line = next(line for line in deck().splitlines() if line.startswith("vbreakr "))
    times = [time for time, _ in pwl_points(line)]
    assert times[0] == 0.0 and times[-1] == pytest.approx(selector.RAMP_BREAK_SPAN)
    assert max(np.diff(times)) == pytest.approx(selector.RAMP_BREAK)


def test_deck_times_keep_hundredths_of_a_picosecond():
    assert selector.spice_time(251.11125e-9) == "251111.25p"


def test_hold_lets_vbt_recover():
    # four time constants of vbt's recovery (about 60 ns) at least
    assert selector.HOLD >= 240e-9
    assert selector.CLOCK_START == pytest.approx(selector.SHIFT + sel_tb.CLOCK_START)
