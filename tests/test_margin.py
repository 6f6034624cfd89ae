import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import margin  # noqa: E402
from model import blocks, link  # noqa: E402

UI = link.UI
TIME = blocks.pulse_axis()
VOLTS_PER_CODE = 0.008
SIGN = {"m3": -1, "m2": 1, "m1": -1, "0": 1, "p1": -1}
WINDOW = {"m3": 0, "m2": 1, "m1": 2, "0": 3, "p1": 4}
START = 30e-12
ALONE = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
SMALL_RANGES = {"m3": 1, "m2": 2, "m1": 8, "p1": 2}


def ideal_pulses(corner="test"):
    """Each tap a 1 UI pulse in its own window, with the sign of its wiring."""
    taps = {}
    for tap in blocks.TAPS:
        start = WINDOW[tap] * UI + START
        rise = np.clip((TIME - start) / 15e-12 + 0.5, 0, 1)
        fall = np.clip((TIME - start - UI) / 15e-12 + 0.5, 0, 1)
        wave = SIGN[tap] * VOLTS_PER_CODE * (rise - fall)
        taps[tap] = np.array([[4 / 3 * wave, 2 / 3 * wave]] * 4)
    return blocks.Pulses(corner, TIME, taps, [-0.4, -0.4 / 3, 0.4 / 3, 0.4], 100.0, 300e-15)


def precursor(share, ui=1):
    """A channel that sends share of the pulse ui UI early."""
    return 1 + share * np.exp(2j * np.pi * link.frequency() * ui * UI)


# Known answers

def test_c0_alone_is_the_evaluation_of_code_50():
    pulses = ideal_pulses()
    channel = precursor(0.25)
    found = margin.restricted_search(pulses, channel, ["0"])
    alone = link.evaluate(pulses, channel, ALONE)
    assert found.codes == ALONE
    assert found.com_db == alone.com_db
    assert found.g_dc_db == alone.g_dc_db


def test_precursor_is_cancelled_once_c_m1_is_active():
    # 0.25 one UI early needs c(-1) at 0.25 of c(0): 10 codes against 40
    pulses = ideal_pulses()
    channel = precursor(0.25)
    alone, with_post, with_pre = margin.sweep(pulses, channel, ["0", "p1", "m1"])
    assert with_post.codes["m1"] == 0
    assert with_post.codes["m3"] == with_post.codes["m2"] == 0
    assert 9 <= with_pre.codes["m1"] <= 11
    assert with_pre.codes["m3"] == with_pre.codes["m2"] == 0
    assert with_pre.codes["0"] == 50 - with_pre.codes["m1"] - with_pre.codes["p1"]
    assert with_pre.com_db > alone.com_db + 3


def test_second_precursor_needs_c_m2():
    # c(-2) is wired positive, so it cancels a negative precursor two UI early: 0.1 of c(0)
    pulses = ideal_pulses()
    channel = precursor(-0.1, ui=2)
    steps = margin.sweep(pulses, channel, ["0", "m2"])
    assert steps[0].codes["m2"] == 0
    assert 4 <= steps[1].codes["m2"] <= 5
    assert steps[1].fom_db > steps[0].fom_db + 1


def test_restricted_search_never_beats_the_full_one(monkeypatch):
    monkeypatch.setattr(link, "CODE_RANGE", SMALL_RANGES)
    pulses = ideal_pulses()
    channel = precursor(0.2) * precursor(-0.05, ui=2)
    steps = margin.sweep(pulses, channel)
    full = link.search(pulses, channel)
    merit = [step.fom_db for step in steps]
    assert all(later >= earlier for earlier, later in zip(merit, merit[1:]))
    assert max(merit) <= full.fom_db
    assert steps[-1].codes == full.codes
    assert steps[-1].com_db == full.com_db
    assert merit[0] < full.fom_db - 1


def test_inactive_taps_stay_at_code_zero(monkeypatch):
    monkeypatch.setattr(link, "CODE_RANGE", SMALL_RANGES)
    pulses = ideal_pulses()
    for count, step in enumerate(margin.sweep(pulses, precursor(0.2)), start=1):
        for tap in margin.ORDER[count:]:
            assert step.codes[tap] == 0
        assert sum(step.codes.values()) == link.TOTAL_CODES


def test_restricted_search_leaves_the_code_ranges_alone():
    full = link.CODE_RANGE
    with pytest.raises(link.ModelError):
        margin.restricted_search("pulses", "long", ["0", "m1"])
    assert link.CODE_RANGE is full
    margin.restricted_search(ideal_pulses(), precursor(0.1), ["0"])
    assert link.CODE_RANGE is full


# Bad input

@pytest.mark.parametrize("active", [["0", "m4"], ["m1", "p1"], ["0", "m1", "m1"], [], ["0", 1], ["c(-1)", "0"]])
def test_bad_tap_names_fail(active):
    with pytest.raises(link.ModelError):
        margin.restricted_search(ideal_pulses(), precursor(0.1), active)
    with pytest.raises(link.ModelError):
        margin.sweep(ideal_pulses(), precursor(0.1), active)


def test_limit_comes_from_the_locked_row(tmp_path):
    assert margin.com_limit() == 3
    missing = tmp_path / "limits.toml"
    missing.write_text('[[spec]]\nname = "eye_height"\nfigure = "lane.eye_height_mv"\nmin = 40\n')
    with pytest.raises(ValueError):
        margin.com_limit(missing)
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "com_long"\nfigure = "lane.com_db"\n')
    with pytest.raises(ValueError):
        margin.com_limit(bare)


def test_missing_or_foreign_pulses_fail(tmp_path):
    with pytest.raises(SystemExit, match="no pulses for corner slow"):
        margin.main(["--corners", "slow", "--pulses", str(tmp_path), "--table", str(tmp_path / "t.md"),
                     "--plot", str(tmp_path / "p.png")])
    (tmp_path / "slow").mkdir()
    ideal_pulses("fast").save(tmp_path / "slow" / "pulses.npz")
    with pytest.raises(SystemExit, match="not slow"):
        margin.main(["--corners", "slow", "--pulses", str(tmp_path), "--table", str(tmp_path / "t.md"),
                     "--plot", str(tmp_path / "p.png")])
    (tmp_path / "fast").mkdir()
    (tmp_path / "fast" / "pulses.npz").write_bytes(b"garbled")
    with pytest.raises(SystemExit, match="cannot be read as pulses"):
        margin.main(["--corners", "fast", "--pulses", str(tmp_path), "--table", str(tmp_path / "t.md"),
                     "--plot", str(tmp_path / "p.png")])
    np.savez(tmp_path / "fast" / "pulses.npz", corner="fast", time=TIME)
    with pytest.raises(SystemExit, match="cannot be read as pulses"):
        margin.main(["--corners", "fast", "--pulses", str(tmp_path), "--table", str(tmp_path / "t.md"),
                     "--plot", str(tmp_path / "p.png")])
    assert not (tmp_path / "t.md").exists()


# Record

def test_record_puts_each_corner_in_its_own_column(monkeypatch, tmp_path):
    monkeypatch.setattr(link, "CODE_RANGE", SMALL_RANGES)
    for corner in ("typical", "slow"):
        (tmp_path / corner).mkdir()
        ideal_pulses(corner).save(tmp_path / corner / "pulses.npz")
    # slow's c(0) carries a precursor of a quarter of its pulse, one UI early
    slow = blocks.Pulses.load(tmp_path / "slow" / "pulses.npz")
    main = slow.taps["0"]
    slow.taps["0"] = main + 0.25 * np.apply_along_axis(lambda wave: np.interp(TIME + UI, TIME, wave), -1, main)
    slow.save(tmp_path / "slow" / "pulses.npz")

    table, image = tmp_path / "margin.md", tmp_path / "margin.png"
    margin.main(["--corners", "typical", "slow", "--pulses", str(tmp_path), "--table", str(table),
                 "--plot", str(image)])
    text = table.read_text()
    assert "Generated by `python3 benches/margin.py --corners typical slow" in text
    assert "at commit " in text and "model estimate" in text
    assert "SNR_TX 33 dB" in text and "A_DD 0.02 UI" in text and "eta_0 8.2e-9 V²/GHz" in text and "DER 1e-4" in text
    assert "limit is 3 dB" in text
    rows = [line for line in text.splitlines() if line.startswith(("| c(0) alone |", "| + c(-1) |"))]
    assert len(rows) == 4
    com = [float(cell) for cell in rows[0].strip("|").split("|")[1:]]
    assert com[0] > com[1] + 2
    codes = [cell.split("(")[0].split(",") for cell in rows[3].strip("|").split("|")[1:]]
    assert int(codes[0][2]) < int(codes[1][2])
    assert "0, 0, 0, 50, 0" in rows[2]
    assert image.stat().st_size > 1000


def test_record_names_the_decks_and_their_line_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(link, "CODE_RANGE", SMALL_RANGES)
    note = "tap m1: a line's peak is 7.0% off the four-line mean (tolerance 5%)"
    monkeypatch.setattr(margin, "simulate_corners",
                        lambda corners, jobs: {corner: (ideal_pulses(corner), [note], 400.0) for corner in corners})
    table = tmp_path / "margin.md"
    margin.main(["--corners", "fast", "--table", str(table), "--plot", str(tmp_path / "margin.png")])
    text = table.read_text()
    assert "schematic" in text
    assert f"Line figures out of tolerance: fast: {note}." in text
    assert "ngspice took 400 s at fast" in text
