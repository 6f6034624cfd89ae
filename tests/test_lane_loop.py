import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane, logic  # noqa: E402

SHORT = {"m3": 0, "m2": 1, "m1": 4, "0": 41, "p1": 5}
LONG = {"m3": 1, "m2": 0, "m1": 6, "0": 39, "p1": 4}


def entry(codes, figure="eye_mv", value=21.5):
    return {"channel": "short", "codes": codes, "figure": figure, "value": value}


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_trained_codes_read_back(tmp_path):
    path = write(tmp_path / "codes.json", {"short": entry(SHORT), "long": entry(LONG, "com_db", 11.2)})
    codes = logic.read_codes(path)
    assert codes["short"]["codes"] == SHORT and codes["long"]["codes"] == LONG
    assert codes["long"]["value"] == 11.2


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("long"),
    lambda data: data["short"]["codes"].pop("p1"),
    lambda data: data["short"]["codes"].update(m1=18),
    lambda data: data["long"]["codes"].update(m3=-1),
    lambda data: data["long"]["codes"].update(m2=1.5),
    lambda data: data["short"].update(figure="ber"),
    lambda data: data["short"].pop("value"),
])
def test_bad_trained_codes_fail(tmp_path, damage):
    data = {"short": entry(dict(SHORT)), "long": entry(dict(LONG), "com_db", 11.2)}
    damage(data)
    with pytest.raises(logic.BenchError):
        logic.read_codes(write(tmp_path / "codes.json", data))


def test_missing_or_garbled_codes_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_codes(tmp_path / "codes.json")
    (tmp_path / "codes.json").write_text("{short")
    with pytest.raises(logic.BenchError):
        logic.read_codes(tmp_path / "codes.json")


def test_static_pins_carry_the_codes_and_trim_bit_by_bit():
    pins = dict(lane.static_pins(SHORT, 13, 1))
    assert [pins[f"code_0_{bit}"] for bit in range(6)] == [1, 0, 0, 1, 0, 1]
    assert [pins[f"code_p1_{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [pins[f"trim{bit}"] for bit in range(5)] == [1, 0, 1, 1, 0]
    assert pins["swing"] == 1
    assert dict(lane.static_pins(SHORT, 8, 0))["swing"] == 0


def test_codes_record_names_its_generator(tmp_path):
    path = tmp_path / "trained.json"
    lane.write_codes({"short": entry(SHORT), "long": entry(LONG, "com_db", 11.234)}, path)
    record = json.loads(path.read_text())
    assert "benches/lane.py" in record["generated_by"]
    assert record["presets"]["long"] == {"channel": "short", "codes": LONG, "com_db": 11.23}


# c(0)'s tail after the shortest cut

def main_run(shares):
    from model import blocks

    return {"0": blocks.TapRun("0", None, leftover=np.array(shares))}


@pytest.mark.parametrize("shares, largest", [
    ([0.88, 0.28, 0.011, 0.009, 0.0009, 0.0004, 0.0002, 0.0001, 0.0001, 0.0002], 0.09),
    ([0.88, 0.28, 0.011, 0.009, 0.0002, 0.0004, 0.0001, 0.0030, 0.0001, 0.0002], 0.30),
])
def test_main_tail_is_the_largest_leftover_after_four_ui(shares, largest):
    assert lane.main_tail(main_run(shares)) == pytest.approx(largest)


def test_main_tail_without_a_record_after_four_ui_fails():
    with pytest.raises(ValueError):
        lane.main_tail(main_run([0.88, 0.28, 0.011, 0.009]))
