"""Level mismatch ratio and the rlm bench's record."""
from pathlib import Path

import pytest

from benches.rlm import (LINE_LOW, RecordError, Slice, Spice, SpiceError, deck, figures, output_stage, read_cpu,
                         read_record, rlm)

CASES = Path(__file__).parent / "cases"


def test_equal_spacing_is_one():
    assert rlm([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0)


def test_known_ratio():
    # smallest step 0.1 against a mean of 0.2; a factor of 2 either way is 0.25 or 1.0
    assert rlm([-0.3, -0.2, 0.2, 0.3]) == pytest.approx(0.5)


def test_offset_and_scale_do_not_matter():
    assert rlm([1.0, 1.2, 1.5, 1.8]) == pytest.approx(rlm([0.0, 2.0, 5.0, 8.0]))


def test_worst_step_found_in_either_place():
    assert rlm([-0.3, -0.25, 0.1, 0.3]) == pytest.approx(0.25)
    assert rlm([-0.3, -0.1, 0.25, 0.3]) == pytest.approx(0.25)


def test_swapped_inner_levels_read_negative():
    assert rlm([-0.3, 0.1, -0.1, 0.3]) == pytest.approx(-1.0)


def test_falling_levels_fail():
    with pytest.raises(RecordError):
        rlm([0.3, 0.1, -0.1, -0.3])


def test_three_levels_fail():
    with pytest.raises(RecordError):
        rlm([-0.3, 0.0, 0.3])


def test_record_figures():
    levels, values = read_record(CASES / "rlm_record.txt")
    assert levels["untrimmed"] == [-0.4, -0.14, 0.14, 0.4]
    assert values["trim"] == 9 and values["rho_tap"] == 53 and values["rho_tap_b"] == 55
    assert values["shift_a"] == 0 and values["shift_b"] == -2
    result = figures(levels, values)
    assert result["rlm_untrimmed"] == pytest.approx(0.26 / (0.8 / 3))
    assert result["rlm_trimmed"] == pytest.approx(0.266 / (0.8 / 3))


def test_timeout_scores_zero():
    levels, values = read_record(CASES / "rlm_record.txt")
    values["timeout"] = 1
    assert figures(levels, values)["rlm_trimmed"] == 0.0


@pytest.mark.parametrize("name", ["rlm_record_missing_level.txt", "rlm_record_garbled.txt",
                                  "rlm_record_missing_key.txt", "no_such_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError):
        read_record(CASES / name)


class _Log:
    def write(self, text):
        pass


def _session():
    session = Spice.__new__(Spice)
    session.log = _Log()
    session.errors = []
    return session


@pytest.mark.parametrize("line", [
    b"stderr doAnalyses: TRAN:  Timestep too small; time = 6.6e-07, timestep = 6.25e-20",
    b"stderr simulation aborted",
    b"stderr Error: no such vector cmp_out",
])
def test_solver_failure_is_kept(line):
    session = _session()
    session._print(line, 0, None)
    assert session.errors


@pytest.mark.parametrize("line", [
    b"stderr Warning: singular matrix:  check node xladder.xstring_p.j1",
    b"stdout Total iterations = 27523",
    b"stderr doAnalyses: pause requested",
])
def test_recovered_warning_is_not_a_failure(line):
    session = _session()
    session._print(line, 0, None)
    assert not session.errors


class _Latch:
    def __init__(self, cmp_out, out_a, out_b):
        self.values = {"cmp_out": cmp_out, "xcmp.out_a": out_a, "xcmp.out_b": out_b}

    def last(self, name):
        return self.values[name]

    def time(self):
        return 1e-6


@pytest.mark.parametrize("cmp_out, out_a, out_b, expected", [
    (1.2, 0.0, 1.2, 1),
    (0.0, 1.2, 0.0, 0),
    (1.19, 0.05, 1.18, 1),
])
def test_decision_follows_the_latch(cmp_out, out_a, out_b, expected):
    assert Slice(_Latch(cmp_out, out_a, out_b), 1.2, 2.5).decision() == expected


@pytest.mark.parametrize("cmp_out, out_a, out_b", [
    (1.2, 0.6, 0.6),      # latch held at its metastable level
    (1.2, 0.5, 0.9),      # split by less than half the supply
    (0.6, 0.0, 1.2),      # cmp_out between the rails
    (1.2, 1.2, 0.0),      # output latch kept the other decision
    (0.0, 0.0, 1.2),
])
def test_unresolved_or_stale_decision_fails(cmp_out, out_a, out_b):
    with pytest.raises(SpiceError):
        Slice(_Latch(cmp_out, out_a, out_b), 1.2, 2.5).decision()


class _Sources:
    def __init__(self):
        self.values = {}
        self.edges = []
        self.trace = _Log()

    def set_source(self, name, value):
        self.values[name] = value

    def edge(self, start):
        self.edges.append(start)

    def time(self):
        return 0.0


@pytest.mark.parametrize("symbol, high", [
    (0, {"nm", "nl"}),
    (1, {"nm", "pl"}),
    (2, {"pm", "nl"}),
    (3, {"pm", "pl"}),
])
def test_symbol_sets_l_lines(symbol, high):
    sources = _Sources()
    Slice(sources, 1.2, 2.5).apply(symbol=symbol)
    assert sources.values == {f"vline_{group}": 0 if group in high else LINE_LOW
                              for group in ("pm", "nm", "pl", "nl")}
    assert sources.edges == [0.0]


def test_deck_starts_from_a_ramp_behind_the_selector():
    text = deck("corner.spice", "cells.spice", 1.2, 2.5, "stage.spice", [-1.16, -1.39, -1.16, -0.92])
    lines = text.splitlines()
    assert any(line.startswith(".tran") and line.endswith(" uic") for line in lines)
    assert "vvcc vcc 0 PWL(0 0 2n {vcc})" in lines and "vvdd vdd 0 PWL(0 0 2n {vdd})" in lines
    assert not any(line[:1].lower() in "eg" for line in lines if line and not line.startswith("*"))
    assert ".include stage.spice" in lines
    assert "xselmain vcc 0 vbt w0 w1 w2 w3 lp1m ln1m lp2m ln2m lp3m ln3m lp0m ln0m" in lines
    assert "+ lp1l ln1l lp2l ln2l lp3l ln3l lp0l ln0l pp0m pn0m pp0l pn0l selector_main_outputs" in lines
    # window lines against vcc, each behind its own resistance, in window order
    assert "vw1 w1s vcc dc -1.390000" in lines and "vw3 w3s vcc dc -0.920000" in lines
    assert sum(line.startswith("rw") and line.endswith(" 22") for line in lines) == 4
    # every L line behind its own source resistance
    assert sum(line.startswith("rline_") for line in lines) == 16


SELECTOR = """* a small selector_main in the extraction's form
.subckt selector_main vcc gnd vbt ck0p ck0n ck90p ck90n mi0p mi0n
+ moutp moutn
X0 xwindows_dw0 vbt gnd gnd sg13_lv_nmos w=15u l=0.5u
Xwindows_xqw0 vcc xwindows_l0 w0 gnd npn13g2 nx=1
X1 vcc xwindows_l0 gnd rppd w=2u l=1.03u
Xmsb_xu0p moutn mi0p xmsb_e0 gnd npn13g2 nx=2
Xmsb_xu0n moutp mi0n xmsb_e0 gnd npn13g2 nx=2
Xmsb_xw0 xmsb_e0 w0 xmsb_tail gnd npn13g2 nx=2
X2 xmsb_tail vbt gnd gnd sg13_lv_nmos w=10u l=0.5u
X3 vcc moutp gnd rppd w=6u l=1.18u
X4 vcc moutn gnd rppd w=6u l=1.18u
X5 w0 xwindows_dw0 gnd rppd w=2u l=2.82u
X6 moutp x1 gnd rppd w=1u l=1u
X7 x1 moutn gnd rppd w=1u l=1u
Cw0 moutp xwindows_l0 1f
Cw1 xwindows_l0 gnd 2f
Cw2 w0 gnd 3f
Cw3 moutn gnd 4f
.ends selector_main
"""


def test_output_stage_leaves_the_window_generator_out(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SELECTOR)
    lines = output_stage(path).splitlines()
    assert lines[0] == ".subckt selector_main_outputs vcc gnd vbt w0 w1 w2 w3 mi0p mi0n moutp moutn"
    names = {line.split()[0] for line in lines[1:-1]}
    assert names == {"Xmsb_xu0p", "Xmsb_xu0n", "Xmsb_xw0", "X2", "X3", "X4", "X6", "X7", "Cw0", "Cw2", "Cw3"}
    # wire to a generator net goes to gnd
    assert "Cw0 moutp gnd 1f" in lines
    assert lines[-1] == ".ends selector_main_outputs"


def test_output_stage_needs_the_selector(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SELECTOR.replace("selector_main", "selector_side"))
    with pytest.raises(SpiceError):
        output_stage(path)


def test_cpu_record(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("ngspice 61.5\nprocess 64.25\n")
    assert read_cpu(path) == {"ngspice": 61.5, "process": 64.25}


@pytest.mark.parametrize("text", ["ngspice 61.5\n", "ngspice 61.5\nprocess many\n",
                                  "ngspice 70\nprocess 64\n", "ngspice 1\nprocess 2\nicarus 3\n"])
def test_bad_cpu_record_fails(tmp_path, text):
    path = tmp_path / "cpu.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_cpu(path)


def test_missing_cpu_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_cpu(tmp_path / "none.txt")
