import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lanemeasure import PAM4_VALUES, fit_levels  # noqa: E402
from level_echo import channel_delay, echo_span, fit_with_echo  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = 62.5e-12
EQUAL = [-0.18, -0.06, 0.06, 0.18]
# inner levels 2% in: R_LM 0.98
INNER = [-0.18, -0.0588, 0.0588, 0.18]
NEAR = {-1: -5.2e-3, 1: -7.5e-3, 2: 0.3e-3}
# the slow lane's echo, volts a unit of the PAM4 value
ECHO = {24: -2.6e-3, 25: 1.8e-3}
SPAN = list(range(21, 29))
FIRST = 28


def record(levels_volts, echo=ECHO, count=180, seed=3):
    sent = np.random.default_rng(seed).integers(0, 4, count)
    x = PAM4_VALUES[sent]
    symbols = np.arange(FIRST, count - 3)
    samples = np.asarray(levels_volts)[sent[symbols]]
    for k, value in {**NEAR, **echo}.items():
        samples = samples + value * x[symbols - k]
    return samples, sent


# echo_span and channel_delay

def test_span_of_the_short_channel():
    assert echo_span(752.26e-12, UI) == SPAN


def test_span_follows_the_delay():
    assert echo_span(2 * 752.26e-12, UI) == list(range(45, 53))


@pytest.mark.parametrize("delay, ui", [(0.0, UI), (-752e-12, UI), (752e-12, 0.0)])
def test_span_refuses_a_delay_or_ui_not_positive(delay, ui):
    with pytest.raises(ValueError):
        echo_span(delay, ui)


def test_delay_from_the_channel_deck():
    assert channel_delay(CASES / "channel_tlines.spice") == pytest.approx(752.2632657723e-12, rel=1e-12)


@pytest.mark.parametrize("name", ["channel_tlines_unequal.spice", "channel_no_tline.spice",
                                  "channel_tline_garbled.spice", "no_such_channel.spice"])
def test_a_bad_channel_deck_fails(name):
    with pytest.raises(ValueError):
        channel_delay(CASES / name)


# fit_with_echo

def test_equal_levels_come_back_with_the_echo():
    samples, sent = record(EQUAL)
    fitted = fit_with_echo(samples, sent, FIRST, 3, 3, SPAN)
    assert fitted.levels == pytest.approx(EQUAL, abs=1e-12)
    assert fitted.ratio == pytest.approx(1.0, abs=1e-9)
    assert fitted.residual < 1e-12
    assert fitted.samples == len(samples)


def test_the_echo_biases_the_near_fit():
    samples, sent = record(EQUAL)
    assert fit_levels(samples, sent, FIRST, 3, 3).ratio < 0.99


def test_compressed_inner_levels_are_measured():
    samples, sent = record(INNER)
    assert fit_with_echo(samples, sent, FIRST, 3, 3, SPAN).ratio == pytest.approx(0.98, abs=1e-9)


def test_echo_terms_keep_their_sign_and_size():
    samples, sent = record(EQUAL)
    echo = fit_with_echo(samples, sent, FIRST, 3, 3, SPAN).echo
    assert echo[24] == pytest.approx(-2.6e-3, abs=1e-12)
    assert echo[25] == pytest.approx(1.8e-3, abs=1e-12)
    assert all(abs(echo[k]) < 1e-12 for k in SPAN if k not in ECHO)


def test_doubled_levels_double():
    samples, sent = record(2 * np.asarray(EQUAL), echo={k: 2 * v for k, v in ECHO.items()})
    fitted = fit_with_echo(samples, sent, FIRST, 3, 3, SPAN)
    assert fitted.levels[3] == pytest.approx(0.36, abs=1e-9)


def test_swapped_inner_levels_read_negative():
    samples, sent = record([EQUAL[0], EQUAL[2], EQUAL[1], EQUAL[3]])
    assert fit_with_echo(samples, sent, FIRST, 3, 3, SPAN).ratio < 0


def test_an_echo_inside_the_near_span_is_refused():
    samples, sent = record(EQUAL)
    with pytest.raises(ValueError):
        fit_with_echo(samples, sent, FIRST, 3, 3, [2, 3, 24])


def test_symbols_before_the_echo_source_are_refused():
    samples, sent = record(EQUAL)
    with pytest.raises(ValueError):
        fit_with_echo(samples, sent, 20, 3, 3, SPAN)


def test_garbled_samples_fail():
    samples, sent = record(EQUAL)
    samples[5] = np.nan
    with pytest.raises(ValueError):
        fit_with_echo(samples, sent, FIRST, 3, 3, SPAN)


def test_too_few_samples_fail():
    samples, sent = record(EQUAL)
    with pytest.raises(ValueError):
        fit_with_echo(samples[:30], sent, FIRST, 3, 3, SPAN)


# the script

def test_a_folder_without_a_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "level_echo.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "lane.dat" in result.stderr
    assert "rlm_pads" not in result.stdout
