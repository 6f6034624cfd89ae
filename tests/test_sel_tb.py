import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks.sel_tb import window_vbc  # noqa: E402

BASES = [f"w{j}" for j in range(4)]
COLLECTORS = [f"e{j}" for j in range(4)]


def windows(collectors, top=1.5, step=0.2, samples=400):
    """Four three-valued window clocks, w(j) on top in quarter j, with fixed collector voltages."""
    time = np.arange(samples) * 1e-12
    quarter = (np.arange(samples) * 4 // samples) % 4
    wave = {"time": time}
    for j in range(4):
        distance = np.minimum((quarter - j) % 4, (j - quarter) % 4)
        wave[f"v(w{j})"] = top - step * distance
        wave[f"v(e{j})"] = np.full(samples, collectors[j])
    return wave


def test_largest_while_on():
    wave = windows([1.2, 1.1, 1.25, 1.3])
    assert window_vbc(wave, BASES, COLLECTORS) == pytest.approx(0.4)


def test_either_order():
    assert window_vbc(windows([1.1, 1.3, 1.3, 1.3]), BASES, COLLECTORS) == pytest.approx(0.4)
    assert window_vbc(windows([1.3, 1.3, 1.3, 1.1]), BASES, COLLECTORS) == pytest.approx(0.4)


def test_off_device_ignored():
    # w2 one step down while w1 is on; a low e2 gives an off device a large VBC that must not count
    wave = windows([1.2, 1.2, 1.2, 1.2])
    on_one = np.argmax(wave["v(w1)"])
    wave["v(e2)"] = wave["v(e2)"].copy()
    wave["v(e2)"][:] = 1.2
    wave["v(e2)"][on_one] = 0.5
    assert window_vbc(wave, BASES, COLLECTORS) == pytest.approx(0.3)


def test_sign():
    # collectors above the bases give a negative VBC, never its magnitude
    assert window_vbc(windows([1.7, 1.7, 1.7, 1.7]), BASES, COLLECTORS) == pytest.approx(-0.2)


def test_missing_vector_fails():
    wave = windows([1.2, 1.2, 1.2, 1.2])
    del wave["v(e3)"]
    with pytest.raises(SystemExit):
        window_vbc(wave, BASES, COLLECTORS)


def test_three_bases_fail():
    with pytest.raises(SystemExit):
        window_vbc(windows([1.2, 1.2, 1.2, 1.2]), BASES[:3], COLLECTORS[:3])
