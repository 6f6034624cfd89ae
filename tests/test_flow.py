"""Readers of the flow bench: router DRC, the timing record, OpenSTA's JSON paths and the figures."""
from pathlib import Path

import pytest

from benches.flow import (BenchError, d_arrivals, derate_pct, failing, read_paths, read_timing,
                          route_violations, worst_slack)

CASES = Path(__file__).parent / "cases"


# Detailed router

def test_violations_counted_from_report():
    assert route_violations(CASES / "flow_drc.rpt", CASES / "flow_route.log") == 2


def test_clean_route_gives_zero():
    assert route_violations(CASES / "flow_drc_empty.rpt", CASES / "flow_route_clean.log") == 0


def test_report_that_disagrees_with_router_fails():
    with pytest.raises(BenchError, match="last count"):
        route_violations(CASES / "flow_drc_empty.rpt", CASES / "flow_route.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no DRC report"):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("Total wire length = 386650 um.\n")
    with pytest.raises(BenchError, match="no violation count"):
        route_violations(CASES / "flow_drc_empty.rpt", log)


def test_garbled_report_fails():
    with pytest.raises(BenchError, match="unreadable line"):
        route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_route.log")


# Timing record

def test_record_known_answer():
    record = read_timing(CASES / "flow_timing.txt")
    assert record["corner"] == "slow"
    assert record["cells"] == 12172
    assert worst_slack(record["setup"]) == pytest.approx(-0.4125)
    assert worst_slack(record["hold"]) == pytest.approx(0.118032)
    assert failing(record["setup"]) == 2
    assert failing(record["hold"]) == 0
    assert derate_pct(record["derate"]) == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_either_order(order):
    slacks = dict(list({"a/D": 0.3, "b/D": -1.2, "c/D": 0.05}.items())[::order])
    assert worst_slack(slacks) == -1.2
    assert failing(slacks) == 1


def test_zero_slack_is_not_failing():
    assert failing({"a/D": 0.0, "b/D": -0.0001}) == 1


@pytest.mark.parametrize("case, message", [
    ("flow_timing_no_hold.txt", "no hold"),
    ("flow_timing_garbled.txt", "not a number"),
    ("flow_timing_truncated.txt", "no end mark"),
])
def test_bad_record_fails(case, message):
    with pytest.raises(BenchError, match=message):
        read_timing(CASES / case)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="no timing record"):
        read_timing(tmp_path / "timing.txt")


def test_infinite_slack_fails(tmp_path):
    text = (CASES / "flow_timing.txt").read_text().replace("1.846000", "INF")
    (tmp_path / "timing.txt").write_text(text)
    with pytest.raises(BenchError, match="not a finite number"):
        read_timing(tmp_path / "timing.txt")


@pytest.mark.parametrize("first, second", [("0.5", "0.2"), ("0.2", "0.5")])
def test_endpoint_against_two_clocks_keeps_worst(tmp_path, first, second):
    text = (CASES / "flow_timing.txt").read_text()
    text = text.replace("hold d[5] 0.780260\n", f"hold d[5] {first}\nhold d[5] {second}\n")
    (tmp_path / "timing.txt").write_text(text)
    assert read_timing(tmp_path / "timing.txt")["hold"]["d[5]"] == pytest.approx(0.2)


# Derate read back

@pytest.mark.parametrize("late, early, expected", [
    ((10.5, 10.0), (9.5, 10.0), 5.0),
    ((11.0, 10.0), (9.5, 10.0), 5.0),
    ((10.5, 10.0), (9.0, 10.0), 5.0),
    ((10.25, 10.0), (9.5, 10.0), 2.5),
    ((10.5, 10.0), (9.75, 10.0), 2.5),
])
def test_derate_is_the_smaller_side(late, early, expected):
    assert derate_pct({"late": late, "early": early}) == pytest.approx(expected)


def test_derate_with_swapped_sides_is_negative():
    assert derate_pct({"late": (9.5, 10.0), "early": (10.5, 10.0)}) == pytest.approx(-5.0)


def test_derate_without_delay_fails():
    with pytest.raises(BenchError, match="no delay"):
        derate_pct({"late": (0.0, 0.0), "early": (0.0, 0.0)})


# OpenSTA JSON paths

def test_paths_known_answer():
    paths = read_paths(CASES / "flow_paths.json")
    assert [entry["end"] for entry in paths] == ["d[3]", "generator.state[10]$_DFF_PN1_/D"]
    port, deep = paths
    # launched at the 4 ns edge, so the arrival counts from the port's own edge
    assert port["arrival_ns"] == pytest.approx(1.2)
    assert (port["source"], port["clock"], port["edge"]) == ("clk250", "clk250", "rise")
    assert port["depth"] == 1
    assert deep["slack_ns"] == pytest.approx(-0.4125)
    assert deep["depth"] == 3
    assert deep["start"] == "generator.state[12]$_DFF_PN1_/Q"


@pytest.mark.parametrize("case, message", [
    ("flow_paths_garbled.json", "unreadable path report"),
    ("flow_paths_no_source.json", "missing"),
])
def test_bad_paths_fail(case, message):
    with pytest.raises(BenchError, match=message):
        read_paths(CASES / case)


def test_missing_paths_fail(tmp_path):
    with pytest.raises(BenchError, match="no path report"):
        read_paths(tmp_path / "d_late.json")


def d_paths(arrivals, clock="clk250"):
    return [{"end": f"d[{bit}]", "clock": clock, "source": clock, "arrival_ns": value}
            for bit, value in arrivals]


@pytest.mark.parametrize("order", [1, -1])
def test_d_arrivals_pick_each_half(order):
    arrivals = [(bit, 1.0) for bit in range(128)]
    arrivals[7] = (7, 1.3)
    arrivals[20] = (20, 0.6)
    arrivals[100] = (100, 1.1)
    arrivals[120] = (120, 0.8)
    paths = d_paths(arrivals[::order])
    assert d_arrivals(paths, "clk250", latest=True) == pytest.approx({"d_low": 1.3, "d_high": 1.1})
    assert d_arrivals(paths, "clk250", latest=False) == pytest.approx({"d_low": 0.6, "d_high": 0.8})


@pytest.mark.parametrize("order", [1, -1])
def test_d_arrivals_two_paths_to_one_bit(order):
    paths = d_paths([(bit, 1.0) for bit in range(128)] + [(64, 1.4)])
    paths = paths[::order]
    assert d_arrivals(paths, "clk250", latest=True)["d_high"] == pytest.approx(1.4)
    assert d_arrivals(paths, "clk250", latest=False)["d_high"] == pytest.approx(1.0)


def test_d_arrivals_missing_bit_fails():
    paths = d_paths([(bit, 1.0) for bit in range(128) if bit != 90])
    with pytest.raises(BenchError, match=r"d\[90\]"):
        d_arrivals(paths, "clk250", latest=True)


def test_d_arrivals_from_another_clock_fail():
    paths = d_paths([(bit, 1.0) for bit in range(128)])
    paths[3]["source"] = "clk125"
    with pytest.raises(BenchError, match="not from port clk250"):
        d_arrivals(paths, "clk250", latest=True)
