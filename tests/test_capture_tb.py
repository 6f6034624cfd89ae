import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane  # noqa: E402
from benches.blocks import capture_tb as bench  # noqa: E402

VDD = 1.2
STEP = 1e-12


def ramp(time, moment, low, high, edge=30e-12):
    """low before moment - edge/2, high after moment + edge/2, linear between."""
    return low + (high - low) * np.clip((time - moment) / edge + 0.5, 0, 1)


def flop_waves(setup_need, hold_need, delay, plan, buffer=50e-12):
    """Waves of the bench for ideal flip-flops: ck1b rises delay after each clk1g source edge, a
    window read for setup takes the new value when the pin moved setup_need or more before it, and
    a window read for hold keeps the old value when the pin moved hold_need or more after it."""
    time = np.arange(0, bench.STOP, STEP)
    source = np.zeros_like(time)
    ck1b = np.zeros_like(time)
    for edge in np.arange(bench.START, bench.STOP, 1e-9):
        source = np.maximum(source, ramp(time, edge + 15e-12, 0, VDD) - ramp(time, edge + 515e-12, 0, VDD))
        ck1b = np.maximum(ck1b, ramp(time, edge + 15e-12 + delay, 0, VDD) - ramp(time, edge + 515e-12 + delay, 0, VDD))
    waves = {"v(clk1gs)": source, "v(ck1b)": ck1b, f"i(vsense{bench.pin(bench.SENSED, 0)})": np.zeros_like(time)}
    for flop in range(bench.FLOPS):
        q = np.zeros_like(time)
        for window in range(bench.WINDOWS):
            kind = "setup" if window in bench.SETUP_WINDOWS else "hold"
            moves = {direction: bench.source_edge(direction, window) + plan[(kind, direction)][flop] + 15e-12 + buffer
                     for direction in bench.TRIAL_PERIODS}
            wave = ramp(time, moves["rising"], 0, VDD) - ramp(time, moves["falling"], 0, VDD)
            waves[f"v({bench.pin(flop, window)})"] = wave
            for direction, new in (("rising", 1), ("falling", 0)):
                capture = bench.source_edge(direction, window) + 15e-12 + delay
                if kind == "setup":
                    value = new if capture - moves[direction] >= setup_need else 1 - new
                else:
                    value = 1 - new if moves[direction] - capture >= hold_need else new
                held = (time >= capture + 40e-12) & (time < capture + 1e-9)
                q[held] = VDD * value
        waves[f"v(q{flop})"] = q
    return time, waves


def plan_of(offsets):
    return {(kind, direction): offsets for kind in bench.KINDS for direction in bench.TRIAL_PERIODS}


def needs(results):
    setup = max(bench.boundary(*results[key])[0] for key in results if key[0] == "setup")
    hold = max(bench.boundary(*results[key])[0] for key in results if key[0] == "hold")
    return setup, hold


def test_ideal_flops_give_their_needs_and_the_clock_delay():
    plan = plan_of(bench.coarse_offsets())
    time, waves = flop_waves(0.12e-9, -0.10e-9, 0.25e-9, plan)
    results, delays = bench.trial_results(time, waves, VDD)
    setup, hold = needs(results)
    assert setup == pytest.approx(0.12e-9, abs=bench.COARSE_STEP)
    assert setup >= 0.12e-9 - 1e-13
    assert hold == pytest.approx(-0.10e-9, abs=bench.COARSE_STEP)
    assert hold >= -0.10e-9 - 1e-13
    assert delays == pytest.approx([0.25e-9] * 8, abs=2e-12)


def test_fine_run_brackets_the_needs_within_its_step():
    coarse = plan_of(bench.coarse_offsets())
    time, waves = flop_waves(0.21e-9, 0.03e-9, 0.40e-9, coarse)
    results, _ = bench.trial_results(time, waves, VDD)
    fine = bench.fine_plan(results, coarse)
    time, waves = flop_waves(0.21e-9, 0.03e-9, 0.40e-9, fine)
    results, delays = bench.trial_results(time, waves, VDD)
    setup, hold = needs(results)
    assert 0.21e-9 - 1e-13 <= setup <= 0.21e-9 + bench.FINE_STEP + 1e-13
    assert 0.03e-9 - 1e-13 <= hold <= 0.03e-9 + bench.FINE_STEP + 1e-13
    assert min(delays) == pytest.approx(0.40e-9, abs=2e-12)


def test_setup_and_hold_are_not_swapped():
    # A flop that needs more setup than hold must read back that way round
    plan = plan_of(bench.coarse_offsets())
    time, waves = flop_waves(0.30e-9, -0.25e-9, 0.25e-9, plan)
    setup, hold = needs(bench.trial_results(time, waves, VDD)[0])
    assert setup > 0.25e-9 and hold < -0.2e-9


def test_boundary_in_either_order():
    margins = [0.3, 0.1, 0.2, 0.0]
    passed = [True, False, True, False]
    assert bench.boundary(margins, passed) == (0.2, 0.1)
    assert bench.boundary(margins[::-1], passed[::-1]) == (0.2, 0.1)


@pytest.mark.parametrize("passed", [[True] * 4, [False] * 4])
def test_boundary_outside_the_offsets_fails(passed):
    with pytest.raises(ValueError, match="miss the boundary"):
        bench.boundary([0.0, 0.1, 0.2, 0.3], passed)


def test_boundary_that_is_not_monotonic_fails():
    with pytest.raises(ValueError, match="larger margin"):
        bench.boundary([0.0, 0.1, 0.2, 0.3], [False, True, False, True])


def test_ragged_trials_fail():
    with pytest.raises(ValueError):
        bench.boundary([0.0, 0.1], [True])
    with pytest.raises(ValueError):
        bench.boundary([], [])


def test_missing_capture_edge_fails():
    time = np.arange(0, 5e-9, STEP)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError, match="0 ck1b rising edges"):
        bench.capture_edge(time, flat, VDD, 1e-9)


def test_glitch_on_a_pin_fails():
    time = np.arange(0, 5e-9, STEP)
    wave = ramp(time, 1.0e-9, 0, VDD) - ramp(time, 1.3e-9, 0, VDD) + ramp(time, 1.6e-9, 0, VDD)
    with pytest.raises(ValueError, match="3 d crossings"):
        bench.pin_move(time, wave, VDD, 1.3e-9, "rising")


def test_pin_moving_the_wrong_way_fails():
    time = np.arange(0, 5e-9, STEP)
    wave = VDD - ramp(time, 1.0e-9, 0, VDD)
    with pytest.raises(ValueError, match="not rising"):
        bench.pin_move(time, wave, VDD, 1.0e-9, "rising")


def test_undecided_output_fails():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(ValueError, match="undecided"):
        bench.level_at(time, np.full_like(time, VDD / 2), VDD, 1e-9)


def test_pin_charge_of_a_known_capacitor():
    # 10 fF charged to VDD by a 30 ps current pulse, and a reverse pulse well after the move
    time = np.arange(0, 3e-9, STEP)
    pulse = 10e-15 * VDD / 30e-12
    current = np.where((time >= 1e-9) & (time < 1.03e-9), pulse, 0.0)
    current -= np.where((time >= 2e-9) & (time < 2.03e-9), pulse, 0.0)
    assert bench.pin_charge(time, current, VDD, 1.01e-9) * 1e15 == pytest.approx(10, rel=0.05)
    assert bench.pin_charge(time, -current, VDD, 1.01e-9) * 1e15 == pytest.approx(10, rel=0.05)
    assert bench.pin_charge(time, 2 * current, VDD, 1.01e-9) * 1e15 == pytest.approx(20, rel=0.05)


def test_clocks_are_the_lanes():
    lines = [line for line in lane.clock_sources(bench.START) if "clk250" in line or "clk1g" in line]
    assert bench.clock_lines()[1:] == lines


def test_deck_wires_each_pin_to_its_window_and_launches_it_at_its_offset():
    offsets = plan_of([k * 1e-12 for k in range(bench.FLOPS)])
    offsets[("hold", "falling")] = [-k * 1e-12 for k in range(bench.FLOPS)]
    text = bench.deck(Path("corner.spice"), offsets)
    assert text.count(" mux4_cmos\n") == bench.FLOPS
    assert text.count(" level_shifter\n") == bench.FLOPS + 1
    assert "xmux5 vdd 0 d5w0 d5w1 d5w2 d5w3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q5 mux4_cmos" in text
    line = next(line for line in text.splitlines() if line.startswith("vd7w3 "))
    points = line.split("PWL(")[1].rstrip(")").split()
    times = [float(value.rstrip("p")) * 1e-12 for value in points[0::2]]
    assert times[1] == pytest.approx(bench.source_edge("rising", 3) + 7e-12, abs=1e-14)
    assert times[3] == pytest.approx(bench.source_edge("falling", 3) - 7e-12, abs=1e-14)
    assert f"vsensed{bench.SENSED}w0 nd{bench.SENSED}w0 d{bench.SENSED}w0 0" in text


def test_deck_without_a_full_plan_fails():
    with pytest.raises(ValueError, match="offsets"):
        bench.deck(Path("corner.spice"), {("setup", "rising"): [0.0] * bench.FLOPS})
