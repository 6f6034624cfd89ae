import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402

UI = blocks.UI
AXIS = blocks.pulse_axis()


def rectangle(time, start, width=UI, edge=15e-12):
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return rise - fall


def tap_pulses(shift=None, scale=None, lsb_share=0.5):
    """Pulses of tap c(0) on the common axis; shift or scale = (line, bit, amount) spoils one."""
    wave = np.zeros((4, 2, AXIS.size))
    for line in range(4):
        for bit in range(2):
            moved = shift[2] if shift and shift[:2] == (line, bit) else 0.0
            size = scale[2] if scale and scale[:2] == (line, bit) else 1.0
            height = 1.0 if bit == 0 else lsb_share
            wave[line, bit] = size * height * rectangle(AXIS, (3.5 + moved) * UI)
    return wave


# Run plan

def test_pulses_walk_every_line_for_both_bits():
    symbols = blocks.pulse_symbols()
    assert sorted((line, bit) for _, line, bit in symbols) == sorted((line, bit) for line in range(4) for bit in "ml")
    assert all(symbol % 4 == line for symbol, line, _ in symbols)
    starts = [symbol for symbol, _, _ in symbols]
    assert np.all(np.diff(starts) == blocks.SPACING)


@pytest.mark.parametrize("tap", blocks.TAPS)
def test_probe_codes_stay_in_range_and_hold_the_other_lines(tap):
    codes = blocks.probe_codes(tap)
    assert codes[tap] == blocks.LARGEST_CODE[tap]
    assert all(0 <= codes[name] <= blocks.LARGEST_CODE[name] for name in blocks.TAPS)
    # every other tap that carries current reads the held lines
    others = [name for name in blocks.TAPS if name != tap and codes[name]]
    assert all((name in blocks.D_TAPS) != (tap in blocks.D_TAPS) for name in others)
    assert sum(codes.values()) == (31 if tap == "p1" else 50)


def test_cuts_of_neighbouring_pulses_never_overlap():
    for tap in blocks.TAPS:
        cuts = [blocks.cut(tap, symbol) for symbol, _, _ in blocks.pulse_symbols()]
        for (_, end), (begin, _) in zip(cuts, cuts[1:]):
            assert begin - blocks.BASELINE >= end - 1e-15
        assert cuts[-1][1] < blocks.stop_time(tap) <= blocks.STOP


def test_runs_end_after_the_last_cut_of_their_tap():
    stops = {tap: blocks.stop_time(tap) for tap in blocks.TAPS}
    # cursor windows 0 to 4 put c(1)'s run four UI after c(-3)'s
    assert stops["p1"] - stops["m3"] == pytest.approx(4 * UI)
    text = blocks.pulse_deck("h", "n", "m2")
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2].rstrip("n")) * 1e-9 == pytest.approx(stops["m2"], abs=1e-13)


def test_step_limiter_only_when_asked():
    assert "limit" not in blocks.pulse_deck("h", "n", "0", step_limiter=False)


def test_step_limiter_is_isolated_and_in_quadrature():
    text = blocks.pulse_deck("h", "n", "0", step_limiter=True)
    lines = [line.split() for line in text.splitlines() if line[:1] in "vcrx" and not line.startswith("*")]
    limiter = [words for words in lines if "limit" in words or "limitq" in words]
    assert sorted(words[0] for words in limiter) == ["climit", "climitq", "vlimit", "vlimitq"]
    sines = {words[0]: " ".join(words[3:]) for words in limiter if words[0].startswith("v")}
    assert sines["vlimit"].endswith("0)") and sines["vlimitq"].endswith("0 0 90)")
    assert all("4.0000e+10" in sine for sine in sines.values())


def test_d_line_moves_inside_the_window_before_its_symbol():
    symbol, line, bit = blocks.pulse_symbols()[0]
    (rise, fall), = blocks.line_events("d", line, bit, blocks.pulse_symbols())
    start = blocks.window_start(symbol)
    assert start - UI < rise < start
    assert fall - rise == pytest.approx(blocks.PERIOD)
    (late, _), = blocks.line_events("l", line, bit, blocks.pulse_symbols())
    assert start + 2 * UI < late < start + 3 * UI


def test_clock_legs_start_in_window_zero():
    levels = {}
    for name, first, invert in (("ck0p", blocks.CLOCK_START, False), ("ck90p", blocks.CLOCK_START + UI, False),
                                ("ck0n", blocks.CLOCK_START, True)):
        text = blocks.clock_leg(name, first, invert)[0]
        values = text.split("pwl(")[1].rstrip(")").split()
        levels[name] = values[1]
        assert float(values[2].rstrip("p")) * 1e-12 < blocks.PERIOD / 2
    assert levels == {"ck0p": "{vcc}", "ck90p": "{vcc-0.4}", "ck0n": "{vcc-0.4}"}


# Deck wiring

def subckt_ports(name):
    text = (blocks.ROOT / "circuits" / "tx_slice.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


def driver_call(text):
    joined = text.replace("\n+", " ")
    call = next(line for line in joined.splitlines() if line.startswith("xdriver"))
    return call.split()[1:-1]


def test_driver_call_matches_tx_driver_and_ties_its_static_pins():
    codes = blocks.probe_codes("m1")
    nodes = driver_call("\n".join(blocks.common_lines("h", "n", codes, "title")))
    ports = subckt_ports("tx_driver")
    assert len(nodes) == len(ports)
    wiring = dict(zip(ports, nodes))
    static = [port for port in ports if port.startswith(("code_", "trim"))]
    assert static and all(wiring[port] in ("tiehi", "tielo") for port in static)
    value = sum(1 << bit for bit in range(6) if wiring[f"code_m1_{bit}"] == "tiehi")
    assert value == codes["m1"]
    assert wiring["dp2m"] == "dp2m" and wiring["ln3l"] == "ln3l"


def source_points(text, prefix):
    points = {}
    for line in text.splitlines():
        if line.startswith(f"v{prefix}") and "pwl(" in line:
            points[line.split()[0]] = len(line.split("pwl(")[1].rstrip(")").split()) // 2
    return points


@pytest.mark.parametrize("tap, moving, held", [("m2", "d", "l"), ("p1", "l", "d")])
def test_pulse_deck_drives_only_the_lines_its_tap_reads(tap, moving, held):
    text = blocks.pulse_deck("h", "n", tap)
    assert len(source_points(text, moving)) == 16 and min(source_points(text, moving).values()) > 1
    assert set(source_points(text, held).values()) == {1}


# Baseline and cutting

def synthetic_run(tap, code, ripple_mv=6.0, offset_mv=-400.0):
    time = np.arange(0, blocks.STOP, blocks.TIME_STEP)
    phase = 2 * np.pi * (time - blocks.CLOCK_START) / UI
    wave = offset_mv * 1e-3 + ripple_mv * 1e-3 * (np.sin(phase) + 0.3 * np.cos(phase / 4))
    expected = np.zeros((4, 2, AXIS.size))
    for symbol, line, bit in blocks.pulse_symbols():
        height = code * 0.008 * (4 / 3 if bit == "m" else 2 / 3)
        centre = blocks.window_start(symbol) + (blocks.CURSOR_WINDOW[tap] + 0.5) * UI
        wave = wave + height * rectangle(time, centre)
        expected[line, blocks.BITS.index(bit)] = height / code * rectangle(blocks.window_start(symbol) + AXIS, centre)
    return time, wave, expected


@pytest.mark.parametrize("tap", ["m3", "0", "p1"])
def test_extraction_recovers_pulses_under_ripple_and_offset(tap):
    code = blocks.LARGEST_CODE[tap]
    time, wave, expected = synthetic_run(tap, code)
    found = blocks.extract_pulses(time, wave, tap, code)
    assert np.abs(found - expected).max() < 0.01 * np.abs(expected).max()


def test_extraction_fails_on_a_short_run():
    time, wave, _ = synthetic_run("0", 50)
    keep = time < blocks.STOP / 2
    with pytest.raises(blocks.BlockError):
        blocks.extract_pulses(time[keep], wave[keep], "0", 50)


# S1 checks

def test_cursor_time_is_the_centre_for_either_sign():
    pulse = rectangle(AXIS, 3 * UI)
    assert blocks.cursor_time(AXIS, pulse) == pytest.approx(3.5 * UI, abs=0.5e-12)
    assert blocks.cursor_time(AXIS, -0.3 * pulse) == pytest.approx(3.5 * UI, abs=0.5e-12)


def test_equal_lines_pass():
    check = blocks.line_check("0", AXIS, tap_pulses())
    assert check.cursor_spread_ui == pytest.approx(0, abs=1e-6)
    assert check.amplitude_spread == pytest.approx(0, abs=1e-9)
    assert check.msb_lsb_ratio == pytest.approx(2.0)
    assert check.failures() == []


@pytest.mark.parametrize("line, bit", [(0, 0), (3, 1)])
def test_a_line_one_ui_late_fails(line, bit):
    check = blocks.line_check("m1", AXIS, tap_pulses(shift=(line, bit, 1.0)))
    assert check.cursor_spread_ui == pytest.approx(1.0, abs=0.02)
    assert any("cursor" in text for text in check.failures())


@pytest.mark.parametrize("line, size", [(0, 0.9), (3, 1.1)])
def test_a_weak_or_strong_line_fails(line, size):
    check = blocks.line_check("m1", AXIS, tap_pulses(scale=(line, 0, size)))
    assert check.amplitude_spread > blocks.SPREAD_TOLERANCE
    assert any("peak" in text for text in check.failures())


def test_swapped_msb_and_lsb_fail():
    check = blocks.line_check("m2", AXIS, tap_pulses(lsb_share=2.0))
    assert check.msb_lsb_ratio == pytest.approx(0.5)
    assert any("msb over lsb" in text for text in check.failures())


def test_flat_or_garbled_pulses_fail():
    with pytest.raises(ValueError):
        blocks.line_check("0", AXIS, np.zeros((4, 2, AXIS.size)))
    broken = tap_pulses()
    broken[2, 1, 40] = np.nan
    with pytest.raises(ValueError):
        blocks.line_check("0", AXIS, broken)
    with pytest.raises(ValueError):
        blocks.line_check("0", AXIS, tap_pulses()[:3])


# ngspice output

def static_log(resistance=100.0, capacitance=270e-15, levels=(-0.405, -0.135, 0.135, 0.405)):
    lines = [f"level_{index} = {2.1 + value / 2:.6f} {2.1 - value / 2:.6f}" for index, value in enumerate(levels)]
    for number, frequency in enumerate(blocks.AC_FREQUENCIES):
        admittance = 1 / resistance + 2j * np.pi * frequency * capacitance / 2 + 1 / blocks.LOAD_OHMS
        impedance = 1 / admittance
        lines.append(f"impedance_{number} = {impedance.real:.9g} {impedance.imag:.9g}")
    return "\n".join(lines) + "\n"


def test_static_figures_read_levels_and_impedance():
    levels, resistance, capacitance = blocks.static_figures(static_log())
    assert levels == pytest.approx([-0.405, -0.135, 0.135, 0.405])
    assert resistance == pytest.approx(100.0, rel=1e-4)
    assert capacitance == pytest.approx(270e-15, rel=1e-3)


def test_impedance_alone_gives_no_levels():
    text = "\n".join(line for line in static_log(resistance=80.0).splitlines()
                     if not line.startswith("level_") or line.startswith(f"level_{blocks.AC_SYMBOL}"))
    levels, resistance, _ = blocks.static_figures(text, (blocks.AC_SYMBOL,))
    assert levels is None and resistance == pytest.approx(80.0, rel=1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.static_figures(text)


@pytest.mark.parametrize("taps, static", [(["m1", "x"], ()), ([], ()), (["0", "0"], ()), (["0"], (0, 2))])
def test_run_plan_refuses_unknown_taps_and_static_decks_without_the_impedance(taps, static, tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_decks("h", "n", 2.5, tmp_path, taps, static)


@pytest.mark.parametrize("damage", ["drop", "garble", "twice"])
def test_static_figures_fail_on_damaged_logs(damage):
    text = static_log()
    if damage == "drop":
        text = text.replace("level_2", "levelx")
    elif damage == "garble":
        text = text.replace("impedance_3 = ", "impedance_3 = nope ")
    else:
        text += text.splitlines()[0] + "\n"
    with pytest.raises(blocks.BlockError):
        blocks.static_figures(text)


def test_pulse_run_reader_fails_on_missing_or_bad_files(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_pulse_run(tmp_path / "pulse.txt")
    path = tmp_path / "pulse.txt"
    rows = "\n".join(f"{index * 1e-12:.6e} {0.1 * np.sin(index / 10):.6e}" for index in range(200))
    path.write_text("time vdiff\n" + rows + "\n")
    time, wave = blocks.read_pulse_run(path)
    assert time.size == 200 and wave[10] == pytest.approx(0.1 * np.sin(1.0), rel=1e-5)
    path.write_text("time vsum\n" + rows + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_pulse_run(path)
    path.write_text("time vdiff\n" + rows.replace("1.000000e-12 ", "1.000000e-12 nan ", 1) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_pulse_run(path)
    path.write_text("time vdiff\n" + rows.replace(" ", " 1e-3 x", 5) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_pulse_run(path)


def test_operating_point_values_skip_branches_and_fail_when_empty(tmp_path):
    path = tmp_path / "seed.values"
    path.write_text("vbt = 8.6e-01\nxclock.l0 = 2.2\nvvcc#branch = -1.0e-02\n")
    assert blocks.read_values(path) == {"vbt": 0.86, "xclock.l0": 2.2}
    path.write_text("vvcc#branch = -1.0e-02\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_values(path)
    path.write_text("vbt = high\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_values(path)


@pytest.mark.parametrize("symbol, msb_high, lsb_high", [(1, False, True), (2, True, False)])
def test_static_deck_holds_its_symbol_on_every_line(symbol, msb_high, lsb_high):
    text = blocks.static_deck("h", "n", 2.5, symbol)
    level = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines()
             if line.startswith(("vdp", "vdn", "vlp", "vln")) and " dc " in line}
    assert len(level) == 32
    for line in range(4):
        assert level[f"vdp{line}m"] == (2.5 if msb_high else 2.2)
        assert level[f"vln{line}l"] == (2.2 if lsb_high else 2.5)
    assert ("ac lin" in text) == (symbol == blocks.AC_SYMBOL)


# Model bench: line figures are printed, and only the taps-alone run fails on them

from benches import model as bench  # noqa: E402


def test_line_figures_take_the_worst_tap_in_either_order():
    good = blocks.LineCheck("m2", 0.02, 0.004, 1.99)
    bad = blocks.LineCheck("m1", 1.5, 0.98, 1.6)
    for checks in ([good, bad], [bad, good]):
        figures = bench.check_figures(checks)
        assert figures["line_cursor_spread_ui"] == pytest.approx(1.5)
        assert figures["line_amplitude_spread_pct"] == pytest.approx(98.0)
        assert figures["msb_lsb_ratio_min"] == pytest.approx(1.6)
        assert figures["msb_lsb_ratio_max"] == pytest.approx(1.99)


@pytest.fixture
def stub_bench(monkeypatch, tmp_path):
    """The bench around stand-in decks: lines of c(-1) late by `late` UI on line 2, or a failed run."""
    state = {"late": 0.0, "fail": False, "asked": []}

    def run_decks(header, netlist, vcc, folder, taps=blocks.TAPS, static=range(4), jobs=1):
        state["asked"].append((list(taps), list(static)))
        if state["fail"]:
            raise blocks.StepError("timestep too small")
        waves = {tap: tap_pulses(shift=(2, 0, state["late"]) if tap == "m1" else None) for tap in taps}
        return waves, ((np.array([-0.4, -0.4 / 3, 0.4 / 3, 0.4]), 100.0, 270e-15) if list(static) else None)

    class Found:
        codes = {"m3": 0, "m2": 0, "m1": 4, "0": 43, "p1": 3}
        com_db, fom_db, g_dc_db, line_com_db = 11.9, 22.9, -16.0, (11.9, 12.0, 12.0, 12.0)

    monkeypatch.setattr(blocks, "run_decks", run_decks)
    monkeypatch.setattr(blocks, "corner_setup", lambda corner, folder: ("h", "n", 2.5, corner))
    monkeypatch.setattr(bench.link, "search", lambda pulses, channel: Found)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(*options):
        monkeypatch.setattr(sys, "argv", ["model.py", *options])
        bench.main()

    state["run"] = run
    return state


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_taps_alone_pass_when_lines_agree(stub_bench, capsys):
    stub_bench["run"]("--taps", "m1")
    assert stub_bench["asked"] == [(["m1"], [])]
    assert printed(capsys)["line_cursor_spread_ui"] == pytest.approx(0, abs=1e-6)


def test_taps_alone_fail_when_a_line_is_late(stub_bench, capsys):
    stub_bench["late"] = 1.0
    with pytest.raises(SystemExit) as stop:
        stub_bench["run"]("--taps", "m1", "m2")
    assert "the driver's lines disagree" in str(stop.value.code)
    assert printed(capsys)["line_cursor_spread_ui"] == pytest.approx(1.0, abs=0.02)


def test_full_run_prints_disagreeing_lines_and_exits_cleanly(stub_bench, capsys, tmp_path):
    stub_bench["late"] = 1.0
    stub_bench["run"]()
    figures = printed(capsys)
    assert figures["line_cursor_spread_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["com_db"] == pytest.approx(11.9)
    assert stub_bench["asked"] == [(blocks.TAPS, [0, 1, 2, 3])]
    assert (tmp_path / "pulses.npz").exists()


@pytest.mark.parametrize("options", [(), ("--taps", "0")])
def test_a_failed_run_exits_non_zero(stub_bench, capsys, options):
    stub_bench["fail"] = True
    with pytest.raises(SystemExit) as stop:
        stub_bench["run"](*options)
    assert stop.value.code not in (0, None) and "timestep too small" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_a_figure_that_cannot_be_computed_exits_non_zero(stub_bench, capsys, monkeypatch):
    def flat_topped(*args, **kwargs):
        waves = {tap: np.ones((4, 2, AXIS.size)) for tap in blocks.TAPS}
        return waves, (np.array([-0.4, -0.4 / 3, 0.4 / 3, 0.4]), 100.0, 270e-15)

    monkeypatch.setattr(blocks, "run_decks", flat_topped)
    with pytest.raises(SystemExit) as stop:
        stub_bench["run"]()
    assert stop.value.code not in (0, None) and "half height" in str(stop.value.code)
    assert capsys.readouterr().out == ""
