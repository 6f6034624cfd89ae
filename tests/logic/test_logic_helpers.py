import asyncio
import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE.parents[1] / "benches"))

import logic  # noqa: E402
import pads  # noqa: E402
import partner  # noqa: E402


# Pad model

def test_rho_and_lambda_of_a_matched_far_end():
    # 50 ohm loads into 100 ohm: rho = 50/150, and the inner level sits at 5/7 of vcc - Vn
    model = pads.Pads()
    codes = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
    model.set_drive(0.0, pads.Drive(codes, 0, 8, 1, 1))
    vp, vn = model.voltages(0.0)
    assert vp == pytest.approx(2.5 - 0.2)
    assert vn == pytest.approx(2.5 - 0.6)
    model.set_drive(0.0, pads.Drive(codes, 0, 8, 1, 0))
    vp, vn = model.voltages(0.0)
    assert (2.5 - vp) / (2.5 - vn) == pytest.approx(5 / 7)


def test_full_swing_and_short_preset():
    codes = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
    levels = pads.Pads().levels(8)
    assert levels[3] - levels[0] == pytest.approx(0.8)
    short = pads.Pads()
    short.set_drive(0.0, pads.Drive(codes, 1, 8, 1, 1))
    vp, vn = short.voltages(0.0)
    assert vp - vn == pytest.approx(0.24)


def test_inverted_taps_pull_the_other_pad():
    codes = {"m3": 0, "m2": 0, "m1": 10, "0": 0, "p1": 0}
    into_p, into_n = pads.tail_currents(pads.Drive(codes, 0, 8, 1, 1))
    assert into_p == pytest.approx(3.2e-3)
    assert into_n == 0


def test_lsb_error_sets_the_needed_trim():
    model = pads.Pads(lsb_error=pads.lsb_error_for(5.0))
    assert pads.rlm(model.levels(13)) == pytest.approx(1.0)
    assert pads.rlm(model.levels(8)) < pads.rlm(model.levels(12))


def test_best_trim_of_known_parts():
    assert pads.Pads(lsb_error=pads.lsb_error_for(5.0)).best_trim() == 13
    assert pads.Pads(lsb_error=pads.lsb_error_for(-6.0)).best_trim() == 2


def test_level_offset_moves_every_level_alike():
    plain = pads.Pads(lsb_error=pads.lsb_error_for(-4.0))
    for offset in (8.6e-3, -8.6e-3):
        shifted = pads.Pads(lsb_error=pads.lsb_error_for(-4.0), level_offset=offset)
        assert [high - low for high, low in zip(shifted.levels(8), plain.levels(8))] == pytest.approx([offset] * 4)
        assert shifted.best_trim() == plain.best_trim() == 4
    # padp carries half of it and padn the other half
    codes = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
    plain, shifted = pads.Pads(), pads.Pads(level_offset=2e-3)
    for model in (plain, shifted):
        model.set_drive(0.0, pads.Drive(codes, 0, 8, 1, 1))
    assert [a - b for a, b in zip(shifted.voltages(0.0), plain.voltages(0.0))] == pytest.approx([1e-3, -1e-3])


def test_rlm_known_levels_both_orders():
    assert pads.rlm([-3, -1, 1, 3]) == pytest.approx(1.0)
    # Inner eye squeezed on the upper side only, then on the lower side only
    assert pads.rlm([-3, -1, 0.7, 3]) == pytest.approx(3 * (0.7 / 3))
    assert pads.rlm([-3, -0.7, 1, 3]) == pytest.approx(3 * (0.7 / 3))
    with pytest.raises(ValueError):
        pads.rlm([1, 0, 0, 1])


def test_coupling_capacitors_settle_with_tau():
    model = pads.Pads(coupling=100e-9)
    assert model.tau == pytest.approx(10e-6)
    codes = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
    model.set_drive(0.0, pads.Drive(codes, 0, 8, 1, 1))
    vp, _ = model.voltages(0.0)
    # The capacitors start empty, so the far end first looks like 100 ohm and then lets go
    assert 2.5 - vp == pytest.approx(0.2)
    vp, _ = model.voltages(10e-6)
    assert 2.5 - vp == pytest.approx(0.2 * 0.36788, rel=1e-4)
    with pytest.raises(ValueError):
        model.voltages(5e-6)


def test_comparator_offset_and_ladder():
    comparator = pads.Comparator(offset=2e-3, step=0.5e-3, noise=0.0)
    assert comparator.decide(1.0, 1.0, 16) == 1
    assert comparator.decide(1.0, 1.0, 11) == 0
    assert comparator.decide(1.0, 1.0, 13) == 1
    assert pads.ladder_tap(1.7, 80) == pytest.approx(2.1)
    plus, minus = pads.comparator_inputs(pads.MODE_B, 80, 2.3, 1.9)
    assert (plus, minus) == (1.9, pytest.approx(2.4))
    with pytest.raises(ValueError):
        pads.ladder_tap(1.7, 128)
    with pytest.raises(ValueError):
        pads.comparator_inputs(pads.MODE_OFF, 0, 2.3, 1.9)


# Training partner on a handshake model

class Transmitter:
    MAXIMUM = {"m3": 3, "m2": 6, "m1": 17, "p1": 5}

    def __init__(self, codes, answers=True):
        self.side = dict(codes)
        self.answers = answers

    def codes(self):
        return {**self.side, "0": 50 - sum(self.side.values())}

    async def request(self, tap, kind):
        if not self.answers:
            return None
        step = 1 if kind == partner.INCREMENT else -1
        if 0 <= self.side[tap] + step <= self.MAXIMUM[tap]:
            self.side[tap] += step
            return partner.UPDATED
        return 2 if step > 0 else 4


def bowl(target):
    return lambda codes: -sum((codes[tap] - target[tap]) ** 2 for tap in partner.SIDE_TAPS)


@pytest.mark.parametrize("target", [{"m3": 1, "m2": 4, "m1": 9, "p1": 2}, {"m3": 3, "m2": 0, "m1": 17, "p1": 0}])
def test_partner_reaches_the_top(target):
    transmitter = Transmitter({"m3": 0, "m2": 1, "m1": 10, "p1": 4})
    search = partner.Partner(transmitter.request, transmitter.codes, bowl(target))
    codes, value = asyncio.run(search.train())
    assert {tap: codes[tap] for tap in partner.SIDE_TAPS} == target
    assert value == 0
    assert codes == transmitter.codes()


def test_partner_fails_without_answers():
    transmitter = Transmitter({"m3": 0, "m2": 0, "m1": 2, "p1": 0}, answers=False)
    search = partner.Partner(transmitter.request, transmitter.codes, bowl({"m3": 0, "m2": 0, "m1": 5, "p1": 0}))
    with pytest.raises(partner.PartnerError):
        asyncio.run(search.train())


def test_partner_stops_at_its_request_limit():
    transmitter = Transmitter({"m3": 0, "m2": 0, "m1": 0, "p1": 0})
    search = partner.Partner(transmitter.request, transmitter.codes, bowl({"m3": 3, "m2": 6, "m1": 17, "p1": 5}),
                             request_limit=20)
    with pytest.raises(partner.PartnerError):
        asyncio.run(search.train())


# Bench results

CASES_XML = """<testsuites><testsuite name="all">
<testcase classname="cases_x" name="first"/>
<testcase classname="cases_x" name="second"><failure message="assert"/></testcase>
</testsuite></testsuites>"""


def test_results_count_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(CASES_XML)
    assert logic.results(path, ["first", "second"]) == ["second"]


@pytest.mark.parametrize("text, names", [
    (CASES_XML, ["first", "second", "third"]),
    (CASES_XML, ["first"]),
    ("<testsuites><testsuite", ["first"]),
    (CASES_XML.replace('name="second"', 'name="first"'), ["first"]),
])
def test_results_refuse_missing_or_garbled(tmp_path, text, names):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.results(path, names)


def test_results_refuse_missing_file(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.results(tmp_path / "none.xml", ["first"])


def test_figures_read_and_refuse(tmp_path):
    path = tmp_path / "figures.jsonl"
    records = [{"name": "untrimmable_timeout", "value": 1}, {"name": "reset_unknown_outputs", "value": 0}]
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    assert logic.read_figures(path) == {"untrimmable_timeout": 1, "reset_unknown_outputs": 0}

    path.write_text(json.dumps(records[0]) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_figures(path)
    path.write_text("".join(json.dumps(record) + "\n" for record in records) + "untrimmable_timeout = 1\n")
    with pytest.raises(logic.BenchError):
        logic.read_figures(path)
    path.write_text(json.dumps({"name": "untrimmable_timeout", "value": True}) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_figures(path)


def test_expected_tests_of_every_module():
    for module in logic.MODULES:
        assert logic.expected_tests(module)


def test_unknown_bits():
    support = pytest.importorskip("support")
    assert support.unknown_bits("0101") == 0
    assert support.unknown_bits("01x0") == 1
    assert support.unknown_bits("zzXZ") == 4
    with pytest.raises(ValueError):
        support.unknown_bits("")


# Ladder table

def test_lambda_table_known_points():
    sys.path.insert(0, str(HERE.parents[1] / "rtl"))
    import lambda_table

    assert lambda_table.lambda_of_rho(1 / 3) == pytest.approx(5 / 7)
    assert lambda_table.lambda_of_rho(0) == pytest.approx(0.5)
    # One tap is 1/160 of vcc - Vn, and a trim code moves f by 0.005 (1 - rho^2)/(1 + rho/2)^2
    assert lambda_table.codes_per_tap(0) == pytest.approx(1.25)
    assert lambda_table.codes_per_tap(1 / 3) == pytest.approx(1.25 * (7 / 6) ** 2 / (8 / 9))
    # rho tap 54 reads rho = 53.5/160, lambda = 114.38 taps: 0.38 of a tap above tap 114, in
    # sixteenths of a code, and 1.91 codes a tap
    tap, below, step, fits = lambda_table.entry(54)
    assert (tap, fits) == (114, True)
    per_tap = lambda_table.codes_per_tap(53.5 / 160)
    position = 160 * lambda_table.lambda_of_rho(53.5 / 160)
    assert below == round(16 * (position - 114) * per_tap) == 12
    assert step == round(16 * per_tap) == 31
    assert lambda_table.entry(0)[:3] == (80, 0, 20)
    assert not lambda_table.entry(100)[3]
