import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import corner_header  # noqa: E402
from benches.blocks import crossed  # noqa: E402


def test_locked_corner_first():
    slow = corner_header.corner("slow")
    assert (slow["process"], slow["temp"], slow["params"]["vcc"]) == ("ss", 110, 2.375)


def test_hot_high():
    entry = corner_header.corner("hot_high")
    assert (entry["process"], entry["temp"], entry["vdd"], entry["params"]["vcc"]) == ("tt", 110, 1.26, 2.625)
    assert (entry["res"], entry["cap"], entry["hbt"]) == ("typ", "typ", "typ")


def test_slow_hot_high_takes_slow_passives():
    entry = corner_header.corner("slow_hot_high")
    slow = corner_header.corner("slow")
    assert (entry["process"], entry["temp"], entry["params"]["vcc"]) == ("ss", 110, 2.625)
    assert [entry[key] for key in ("res", "cap", "hbt")] == [slow[key] for key in ("res", "cap", "hbt")]


def test_header_of_hot_high():
    text = corner_header.header(corner_header.corner("slow_hot_high"))
    assert ".temp 110" in text
    assert ".param vcc=2.625" in text
    assert ".param vdd=1.26" in text
    assert "hbt_wcs" in text and "mos_ss" in text


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        corner_header.corner("hot")
    with pytest.raises(SystemExit):
        crossed.entry("typical")


def test_standalone_setup(tmp_path):
    header, netlist, vdd, vcc = corner_header.standalone_setup("hot_high", tmp_path, ["selector"], "a test")
    assert (vdd, vcc) == (1.26, 2.625)
    assert ".subckt selector " in netlist.read_text()
    assert "corner hot_high" in header.read_text()
