"""Tap fractions of the trim ladder testbench."""
import pytest

from benches.blocks.trim_ladder_tb import fractions, parse, worst_error


def test_fraction_of_known_taps():
    # vcc 2.5 V, pad 1.9 V: tap 80 half way down reads 2.2 V, tap 40 a quarter reads 2.35 V
    result = fractions(2.5, 1.9, {80: 2.2, 40: 2.35})
    assert result[80] == pytest.approx(0.5)
    assert result[40] == pytest.approx(0.25)


def test_pad_above_vcc_fails():
    with pytest.raises(ValueError):
        fractions(2.5, 2.6, {0: 2.5})


def test_worst_error_found_in_either_order():
    # tap 0 is 0.3% off, tap 80 is 0.1% off
    assert worst_error({0: 0.003, 80: 0.501}) == (pytest.approx(0.3), 0)
    assert worst_error({0: 0.001, 80: 0.503}) == (pytest.approx(0.3), 80)


def test_error_sign_does_not_matter():
    assert worst_error({80: 0.497})[0] == pytest.approx(0.3)


def test_no_taps_fail():
    with pytest.raises(ValueError):
        worst_error({})


def test_missing_tap_in_log_fails():
    with pytest.raises(SystemExit):
        parse("tap mode 1 tap 0 volts 2.49 pad 1.9\n")


def test_garbled_log_fails():
    with pytest.raises(SystemExit):
        parse("tap mode one tap zero volts 2.49\n")
