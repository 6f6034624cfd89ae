import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, link  # noqa: E402

UI = link.UI
TIME = blocks.pulse_axis()
VOLTS_PER_CODE = 0.008        # 0.4 V for a unit symbol at 50 codes, 0.8 Vppd full swing
SIGN = {"m3": -1, "m2": 1, "m1": -1, "0": 1, "p1": -1}
WINDOW = {"m3": 0, "m2": 1, "m1": 2, "0": 3, "p1": 4}
START = 30e-12
FULL = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}


def rectangle(start, edge=15e-12):
    rise = np.clip((TIME - start) / edge + 0.5, 0, 1)
    fall = np.clip((TIME - start - UI) / edge + 0.5, 0, 1)
    return rise - fall


def make_pulses(lsb_share=0.5, moved=None, levels=None, edge=15e-12):
    """Ideal driver: each tap a 1 UI pulse in its own window; moved = (tap, line, UI) shifts one."""
    taps = {}
    for tap in blocks.TAPS:
        lines = []
        for line in range(4):
            shift = moved[2] if moved and moved[0] == tap and moved[1] == line else 0
            wave = SIGN[tap] * VOLTS_PER_CODE * rectangle((WINDOW[tap] + shift) * UI + START, edge)
            # a unit symbol is (msb + lsb) / 2
            lines.append([2 * wave / (1 + lsb_share), 2 * lsb_share * wave / (1 + lsb_share)])
        taps[tap] = np.array(lines)
    if levels is None:
        levels = [-0.4, -0.4 / 3, 0.4 / 3, 0.4]
    return blocks.Pulses("test", TIME, taps, levels, 100.0, 300e-15)


def single_pole(tau):
    return 1 / (1 + 2j * np.pi * link.frequency() * tau)


# Lossless channel

def test_lossless_channel_keeps_the_pad_pulse():
    pulses = make_pulses()
    time, per_line = link.far_end_pulses(pulses, link.through_transfer(pulses), FULL, swing=1.0)
    expected = 50 * np.interp(time, TIME, pulses.symbol_pulse("0")[0], left=0, right=0)
    assert np.abs(per_line - expected).max() < 0.01 * 0.4
    assert per_line.max() == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("swing, height", [(1.0, 266.7), (0.6, 160.0)])
def test_lossless_eye_is_two_thirds_of_the_cursor(swing, height):
    pulses = make_pulses()
    through = link.through_transfer(pulses)
    assert link.eye_height_mv(pulses, FULL, through, swing=swing) == pytest.approx(height, rel=0.01)
    pattern = np.tile([0, 1, 2, 3, 3, 1, 0, 2], 4)
    assert link.eye_height_mv(pulses, FULL, through, symbols=pattern, swing=swing) == pytest.approx(height, rel=0.01)


@pytest.mark.parametrize("lsb_share", [0.6, 0.4])
def test_smallest_eye_wins_in_either_position(lsb_share):
    # lsb at 0.6 of msb narrows the middle eye, at 0.4 the outer ones: both give 0.4 msb
    pulses = make_pulses(lsb_share=lsb_share)
    pattern = np.tile([0, 1, 2, 3, 3, 1, 0, 2], 4)
    msb = 50 * VOLTS_PER_CODE * 2 / (1 + lsb_share)
    height = link.eye_height_mv(pulses, FULL, link.through_transfer(pulses), symbols=pattern, swing=1.0)
    assert height == pytest.approx(1e3 * 0.4 * msb, rel=0.01)


# Single-pole channel

def test_single_pole_cursors_match_the_closed_form():
    # After a 1 UI pulse a pole of time constant tau leaves A (1 - e^(-T/tau)) e^(-nT/tau)
    tau = 40e-12
    pulses = make_pulses(edge=2e-12)
    time, per_line = link.far_end_pulses(pulses, single_pole(tau), FULL, swing=1.0)
    end = 3 * UI + START + UI
    decay = math.exp(-UI / tau)
    cursors = np.interp(end + np.arange(5) * UI, time, per_line[0])
    assert cursors[0] == pytest.approx(0.4 * (1 - decay), rel=0.02)
    assert cursors[2:] / cursors[1:-1] == pytest.approx(np.full(3, decay), rel=0.01)


def test_single_pole_dfe_takes_the_post_cursors():
    tau = 40e-12
    pulses = make_pulses(edge=2e-12)
    basis = link.tap_pulses(pulses, single_pole(tau))
    found = link.interference(basis, link.check_codes(FULL)[None, :])
    decay = math.exp(-UI / tau)
    assert 0.9 * decay < found.dfe[0, 0] < 1.3 * decay
    assert found.dfe[0, 1:4] / found.dfe[0, :3] == pytest.approx(np.full(3, decay), rel=0.02)
    zero = link.PRE_CURSORS
    assert np.abs(found.residual[0, :, zero + 1:zero + 1 + link.DFE_TAPS]).max() < 1e-3 * found.signal.max()
    assert found.signal[0, 0] == pytest.approx(0.4 * (1 - decay), rel=0.05)


# Sampling point

def triangle(centre, height=1.0):
    t = np.arange(link.POINTS) * link.TIME_STEP
    return height * np.clip(1 - np.abs(t - centre) / UI, 0, None)


def test_mueller_muller_sits_on_the_peak_of_a_clean_pulse():
    centre = 40 * UI
    index = link.mueller_muller(triangle(centre)[None, :])[0]
    assert index * link.TIME_STEP == pytest.approx(centre, abs=link.TIME_STEP)


def test_mueller_muller_moves_early_for_a_precursor_not_for_a_postcursor():
    centre = 40 * UI
    early = link.mueller_muller((triangle(centre) + triangle(centre - UI, 0.3))[None, :])[0]
    late = link.mueller_muller((triangle(centre) + triangle(centre + UI, 0.3))[None, :])[0]
    assert early * link.TIME_STEP < centre - 0.1 * UI
    assert late * link.TIME_STEP == pytest.approx(centre, abs=link.TIME_STEP)


# Statistics

def test_gaussian_margin_closed_form():
    # DER 1e-4 sits 3.719 sigma out
    assert link.gaussian_com(1.0, 1.0) == pytest.approx(-20 * math.log10(3.719), abs=0.01)


def test_com_with_noise_alone_matches_the_closed_form():
    # sigma_TX^2 = h(t_s)^2 10^(-3.3) here is 7.2e-6 V^2, well above sigma_N^2, so the
    # factor sigma_X^2 = 5/9 of the earlier form would read 2.5 dB high
    signal = 0.12
    zeros = np.zeros(link.cursor_offsets().size)
    sigma = math.sqrt(link.noise_variance(-6.0) + signal ** 2 * 10 ** -3.3)
    expected = link.gaussian_com(signal / 3, sigma)
    assert link.com_of_cursors(signal, zeros, zeros, -6.0, 1.0) == pytest.approx(expected, abs=0.01)


def test_one_cursor_of_interference_sets_the_margin():
    # four equal deltas at +-v and +-v/3: one in four lies at -v, far above 1e-4
    value = 0.01
    grid, pdf = link.interference_pdf(np.array([value]), value / 300)
    assert np.sum(pdf) == pytest.approx(1.0)
    assert set(np.round(grid[pdf > 0] / value, 3)) == {-1.0, -0.333, 0.333, 1.0}
    assert link.noise_amplitude(np.array([value]), np.zeros(1), 1e-7, value / 300) == pytest.approx(value, rel=0.01)


def test_interference_variance_is_the_symbol_variance_times_the_cursor_energy():
    cursors = np.array([0.02, -0.011, 0.004])
    grid, pdf = link.interference_pdf(cursors, 1e-5)
    assert np.sum(grid * pdf) == pytest.approx(0.0, abs=1e-7)
    assert np.sum(grid ** 2 * pdf) == pytest.approx(link.SYMBOL_VARIANCE * np.sum(cursors ** 2), rel=0.01)


# Transmitter noise and jitter

def one_cursor_basis(post_cursor=0.0):
    """Tap 0 alone: a 1 UI triangle whose peak, at 40 UI, is the only cursor, 0.12 V at 50 codes."""
    basis = np.zeros((len(link.TAPS), 4, link.POINTS))
    basis[link.TAPS.index("0")] = (triangle(40 * UI, 0.12) + triangle(41 * UI, post_cursor)) / 50
    return basis


@pytest.mark.parametrize("post_cursor", [0.0, 0.05])
def test_transmitter_noise_is_the_sampled_cursor_over_snr(post_cursor):
    found = link.interference(one_cursor_basis(post_cursor), link.check_codes(FULL)[None, :])
    assert found.signal == pytest.approx(np.full((1, 4), 0.12), rel=1e-12)
    tx, _, _, _ = link.variances(found, -6.0)
    assert tx == pytest.approx(np.full((1, 4), 0.12 ** 2 * 10 ** -3.3), rel=1e-12)


def test_gaussian_sigma_adds_transmitter_random_jitter_and_receiver_noise():
    slope = np.array([0.3, -0.1])
    expected = (0.12 ** 2 * 10 ** -3.3 + 0.01 ** 2 * (5 / 9) * 0.1 + link.noise_variance(-6.0))
    assert link.gaussian_sigma(0.12, slope, -6.0) ** 2 == pytest.approx(expected, rel=1e-12)


def test_one_jitter_cursor_takes_the_four_levels():
    step = 1e-6
    grid, pdf = link.jitter_pdf(np.array([0.3]), step)
    points = np.round(grid[pdf > 0] / (link.A_DD * 0.3), 4)
    assert sorted(points) == [-1.0, -0.3333, 0.3333, 1.0]
    assert pdf[pdf > 0] == pytest.approx(np.full(4, 0.25))


def test_two_jitter_cursors_are_convolved():
    # 0.3 and 0.05 V/UI at A_DD 0.02 UI: 6 mV and 1 mV at the four levels each, 16 sums of 1/16
    step = 1e-6
    grid, pdf = link.jitter_pdf(np.array([0.3, 0.05]), step)
    levels = np.array([-1, -1 / 3, 1 / 3, 1])
    expected = np.sort((0.006 * levels[:, None] + 0.001 * levels[None, :]).ravel())
    assert grid[pdf > 0] == pytest.approx(expected, abs=step)
    assert pdf[pdf > 0] == pytest.approx(np.full(16, 1 / 16))
    variance = np.sum(grid ** 2 * pdf)
    assert variance == pytest.approx(link.A_DD ** 2 * (5 / 9) * (0.3 ** 2 + 0.05 ** 2), rel=1e-3)


def test_dual_dirac_sets_the_margin_from_its_outer_points():
    # With no interference and little Gaussian noise the outer point -A_DD (0.3 + 0.05), at 1/16,
    # is the margin, where one dual-Dirac of the same variance would give 0.65 of it
    step = 1e-6
    zeros = np.zeros(3)
    margin = link.noise_amplitude(zeros, np.array([0.3, 0.05]), 1e-7, step)
    assert margin == pytest.approx(link.A_DD * 0.35, abs=2 * step)
    single = link.noise_amplitude(zeros, np.array([0.3]), 1e-7, step)
    assert single == pytest.approx(link.A_DD * 0.3, abs=2 * step)


def test_garbled_jitter_cursors_fail():
    with pytest.raises(link.ModelError):
        link.jitter_pdf(np.array([0.3, np.nan]), 1e-6)
    with pytest.raises(link.ModelError):
        link.jitter_pdf(0.3, 1e-6)
    with pytest.raises(link.ModelError):
        link.jitter_pdf(np.array([0.3]), 0.0)


def test_noise_through_the_ctle_falls_with_its_dc_gain():
    assert link.noise_variance(-20.0) < link.noise_variance(-10.0) < link.noise_variance(0.0)
    # at 0 dB the CTLE is one pole at f_p2, so the noise is below eta_0 times f_p2 pi/2
    assert link.noise_variance(0.0) < link.ETA_0 * link.F_P2 / 1e9 * math.pi / 2


def test_level_mismatch_known_answers_in_both_orders():
    assert link.level_mismatch([-3, -1, 1, 3]) == pytest.approx(1.0)
    assert link.level_mismatch([-1, -0.4, 1 / 3, 1]) == pytest.approx(0.8)
    assert link.level_mismatch([-1, -1 / 3, 0.4, 1]) == pytest.approx(0.8)


# COM on the long channel

def test_tap_moved_by_one_ui_changes_com():
    codes = link.PRESETS["long"]
    clean = link.com_db(make_pulses(), "long", codes)
    moved = link.com_db(make_pulses(moved=("m1", 2, 1)), "long", codes)
    assert clean > 3
    assert moved < clean - 1.0


def test_a_bad_line_is_found_wherever_it_sits():
    codes = link.PRESETS["long"]
    first = link.evaluate(make_pulses(moved=("m1", 0, 1)), "long", codes)
    last = link.evaluate(make_pulses(moved=("m1", 3, 1)), "long", codes)
    assert first.com_db == pytest.approx(last.com_db, abs=0.1)
    assert np.argmin(first.line_com_db) != np.argmin(last.line_com_db)


def test_grid_search_cancels_a_precursor(monkeypatch):
    # A channel with a precursor of 0.25: the inverted c(-1) tap must carry 0.25/1.25 of 50 codes
    monkeypatch.setattr(link, "CODE_RANGE", {"m3": 0, "m2": 0, "m1": 17, "p1": 0})
    pulses = make_pulses()
    precursor = 1 + 0.25 * np.exp(2j * np.pi * link.frequency() * UI)
    codes, margin = link.grid_search(pulses, precursor)
    assert 8 <= codes["m1"] <= 12
    assert codes["0"] == 50 - codes["m1"]
    assert margin > link.com_db(pulses, precursor, FULL)


# Missing or garbled input

def test_garbled_pulses_fail():
    good = make_pulses()
    broken = dict(good.taps)
    broken["m1"] = broken["m1"].copy()
    broken["m1"][1, 0, 10] = np.nan
    with pytest.raises(ValueError):
        blocks.Pulses("test", TIME, broken, good.levels, 100.0, 300e-15)
    missing = {tap: good.taps[tap] for tap in blocks.TAPS if tap != "p1"}
    with pytest.raises(ValueError):
        blocks.Pulses("test", TIME, missing, good.levels, 100.0, 300e-15)
    with pytest.raises(ValueError):
        blocks.Pulses("test", TIME, good.taps, [0.4, 0.1, -0.1, -0.4], 100.0, 300e-15)
    with pytest.raises(ValueError):
        blocks.Pulses("test", TIME[:-1], good.taps, good.levels, 100.0, 300e-15)


@pytest.mark.parametrize("codes", [
    {"m3": 0, "m2": 1, "m1": 10, "0": 35},
    {"m3": 0, "m2": 1, "m1": 18, "0": 27, "p1": 4},
    {"m3": 0, "m2": 1, "m1": 10, "0": 36, "p1": 4},
    {"m3": 0, "m2": 1, "m1": 10.0, "0": 35, "p1": 4},
    {"m3": -1, "m2": 1, "m1": 10, "0": 36, "p1": 4},
])
def test_bad_codes_fail(codes):
    with pytest.raises(link.ModelError):
        link.com_db(make_pulses(), "long", codes)


def test_unknown_channel_and_bad_transfer_fail():
    pulses = make_pulses()
    with pytest.raises(link.ModelError):
        link.com_db(pulses, "medium", link.PRESETS["long"])
    with pytest.raises(link.ModelError):
        link.com_db(pulses, np.ones(100), link.PRESETS["long"])
    with pytest.raises(link.ModelError):
        link.com_db("pulses", "long", link.PRESETS["long"])


def test_bad_patterns_and_levels_fail():
    pulses = make_pulses()
    through = link.through_transfer(pulses)
    with pytest.raises(link.ModelError):
        link.eye_height_mv(pulses, FULL, through, symbols=np.tile([0, 1, 2, 2], 4))
    with pytest.raises(link.ModelError):
        link.eye_height_mv(pulses, FULL, through, symbols=np.tile([0, 1, 2, 4], 4))
    with pytest.raises(link.ModelError):
        link.level_mismatch([0.1, 0.2, 0.3])


def test_bathtub_is_lowest_near_the_sampling_point():
    pulses = make_pulses()
    result = link.evaluate(pulses, "long", link.PRESETS["long"])
    moments, probability = link.bathtub(pulses, "long", result, offsets=(-16, 0, 16))
    assert moments == pytest.approx([-0.5, 0.0, 0.5])
    assert probability[1] < 1e-4
    assert probability[1] < probability[0] and probability[1] < probability[2]


def test_code_grid_takes_narrower_ranges_and_refuses_wider_ones():
    ranges = {"m3": 0, "m2": 0, "m1": 2, "p1": 1}
    grid = link.code_grid(ranges)
    assert len(grid) == 3 * 2
    assert grid[:, 0].max() == 0 and grid[:, 2].max() == 2 and grid[:, 4].max() == 1
    assert np.all(grid.sum(axis=1) == link.TOTAL_CODES)
    with pytest.raises(link.ModelError):
        link.code_grid({**ranges, "m1": link.CODE_RANGE["m1"] + 1})
    with pytest.raises(link.ModelError):
        link.code_grid({**ranges, "p1": -1})
