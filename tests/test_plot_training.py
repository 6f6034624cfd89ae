import json

import pytest

from benches import plot_training


def step(requests, value, m1=2):
    return {"requests": requests, "codes": {"m3": 0, "m2": 0, "m1": m1, "0": 48 - m1 + 2, "p1": 0}, "eye_mv": value}


def test_trace_reads_back(tmp_path):
    path = tmp_path / "training_short.json"
    path.write_text(json.dumps([step(0, 1.0), step(9, 2.5, m1=3)]))
    steps = plot_training.read_trace(path, "eye_mv")
    assert [item["requests"] for item in steps] == [0, 9]
    assert steps[1]["codes"]["m1"] == 3


def test_missing_trace_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_training.read_trace(tmp_path / "training_short.json", "eye_mv")


@pytest.mark.parametrize("steps", [[], [step(9, 1.0), step(0, 2.0)], [{"requests": 0, "eye_mv": 1.0}]])
def test_garbled_trace_fails(tmp_path, steps):
    path = tmp_path / "training_short.json"
    path.write_text(json.dumps(steps))
    with pytest.raises(SystemExit):
        plot_training.read_trace(path, "eye_mv")
