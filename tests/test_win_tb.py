import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks import win_tb  # noqa: E402

UI = win_tb.UI


def windows(lengths, periods=6, step=1e-13, shift=0.0, edge=10e-12):
    """Four window clocks whose windows last lengths[j], each a trapezoid over the one before."""
    period = sum(lengths)
    time = np.arange(0, periods * period, step)
    waves = []
    for j in range(4):
        start = shift + sum(lengths[:j])
        phase = (time - start) % period
        # high from start for lengths[j], with linear edges of edge centred on start and end
        rise = np.clip((phase + edge / 2) / edge, 0, 1)
        fall = np.clip((lengths[j] + edge / 2 - phase) / edge, 0, 1)
        high = np.minimum(rise, fall)
        wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)  # a rise just before the wrap
        waves.append(np.maximum(high, wrapped))
    return time, waves


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert win_tb.crossings(time, np.array([-1.0, 1.0, 3.0, -1.0])) == pytest.approx([0.5])


def test_equal_windows():
    time, waves = windows([UI] * 4)
    lengths = win_tb.window_lengths(win_tb.window_starts(time, waves, UI))
    for j in range(4):
        assert len(lengths[j]) >= 4
        assert lengths[j] == pytest.approx(np.full(len(lengths[j]), UI), abs=1e-14)


def test_unequal_windows():
    lengths_in = [60e-12, 65e-12, 60e-12, 65e-12]
    time, waves = windows(lengths_in)
    lengths = win_tb.window_lengths(win_tb.window_starts(time, waves, UI))
    for j in range(4):
        assert np.mean(lengths[j]) == pytest.approx(lengths_in[j], abs=1e-14)


def test_out_of_order_raises():
    time, waves = windows([UI] * 4)
    with pytest.raises(ValueError):
        win_tb.window_lengths(win_tb.window_starts(time, [waves[0], waves[2], waves[1], waves[3]], UI))


def test_skew_sign():
    time, side = windows([UI] * 4)
    _, main = windows([UI] * 4, shift=-5e-12)
    skew = win_tb.skews(win_tb.window_starts(time, main, UI), win_tb.window_starts(time, side, UI))
    assert skew == pytest.approx(np.full(len(skew), -5e-12), abs=1e-14)


def pulse_delays(deck):
    """Delay of each bench phase, in seconds, from the PULSE lines of a deck."""
    delays = {}
    for line in deck.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if words and words[0] in ("vck0p", "vck0n", "vck90p", "vck90n"):
            delays[words[0][1:]] = float(words[6].rstrip("p")) * 1e-12
    return delays


SETTLED = {"vbt": 0.86, "vbd": 0.45, "iref": 0.86, "xbias.pb": 1.4, "xdac.vgm": 0.49, "tiehi": 1.2}
NODESETS = {"w0": 1.8, "xclock.l0": 2.17, "vbt": 0.98, "vbd": 0.45, "xbias.pb": 1.37, "xdac.vgm": 0.61,
            "tiehi": 1.2, "vccb": 2.5, "n.xsel0.xmt.nsg13_lv_nmos#gp": 0.9}


def measured_deck(tmp_path, **options):
    main = tmp_path / "selector_main.spice"
    main.write_text(".subckt selector_main\n.ends\n")
    return win_tb.deck_text(tmp_path / "corner.spice", tmp_path, main, nodesets=NODESETS, settled=SETTLED,
                             **options)


def start_deck(tmp_path):
    main = tmp_path / "selector_main.spice"
    main.write_text(".subckt selector_main\n.ends\n")
    return win_tb.deck_text(tmp_path / "corner.spice", tmp_path, main, start=True)


def elements(deck):
    """Element lines of a deck: no comments, dot cards or control lines."""
    lines, control = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif word and not control and word[0] not in "*.+":
            lines.append(word.split())
    return lines


def test_phases_in_exact_quadrature(tmp_path):
    deck = measured_deck(tmp_path)
    delays = pulse_delays(deck)
    assert delays["ck0p"] == delays["ck0n"] == pytest.approx(win_tb.START, abs=1e-16)
    assert delays["ck90p"] - delays["ck0p"] == pytest.approx(UI, abs=1e-16)
    assert delays["ck90n"] - delays["ck0n"] == pytest.approx(UI, abs=1e-16)


@pytest.mark.parametrize("which", ["measured", "start", "lane_steps", "bias"])
def test_no_ideal_stand_ins(tmp_path, which):
    if which == "bias":
        deck = win_tb.bias_deck_text(tmp_path / "corner.spice", tmp_path)
    elif which == "start":
        deck = start_deck(tmp_path)
    else:
        deck = measured_deck(tmp_path, lane_steps=which == "lane_steps")
    found = elements(deck)
    assert found
    assert not [e for e in found if e[0][0] in "efgh"]
    current = [e for e in found if e[0][0] == "i"]
    # the only current source is the 100 uA reference into the bias cell
    assert [e[0] for e in current] == ["iref"]
    assert current[0][2] == "iref"
    for node in ("vbt", "vbd", "tm", "tl"):
        assert not [e for e in current if node in e[1:3]]


@pytest.mark.parametrize("which", ["measured", "start", "bias"])
def test_bias_cell_and_tail_dac(tmp_path, which):
    deck = {"measured": lambda: measured_deck(tmp_path), "start": lambda: start_deck(tmp_path),
            "bias": lambda: win_tb.bias_deck_text(tmp_path / "corner.spice", tmp_path)}[which]()
    found = {e[0]: e for e in elements(deck)}
    assert found["xbias"][-1] == "bias" and found["xbias"][6:8] == ["vbt", "vbd"]
    dac = found["xdac"]
    assert dac[4] == "vbd" and dac[-3:] == ["tm", "tl", "tail_dac"] or dac[-4:-1] == ["tm", "tl", "tail_dac"]
    # code 50 on c0..c5, trim 8 on t0..t4, lsb first, from tie cells
    assert dac[5:11] == ["tielo", "tiehi", "tielo", "tielo", "tiehi", "tiehi"]
    assert dac[11:16] == ["tielo", "tielo", "tielo", "tiehi", "tielo"]
    assert found["xtiehi"][-1] == "sg13g2_tiehi" and found["xtielo"][-1] == "sg13g2_tielo"
    assert found["rref"][3] == "1meg"


def test_code_pins():
    assert win_tb.code_pins(50, 6) == "tielo tiehi tielo tielo tiehi tiehi"
    assert win_tb.code_pins(8, 5) == "tielo tielo tielo tiehi tielo"


def test_start_run_powers_only_the_bias(tmp_path):
    found = {e[0]: e for e in elements(start_deck(tmp_path))}
    assert "pwl" in " ".join(found["vvcc"]) and found["vvccb"][3] == "{vcc}"
    assert found["xbias"][1] == "vccb" and found["xdac"][1] == "vccb" and found["iref"][1] == "vccb"
    assert found["xclock"][1] == "vcc" and found["xmain"][1] == "vcc" and found["xtap"][1] == "vcc"
    assert "uic" not in start_deck(tmp_path)


def test_measured_run_starts_from_its_operating_point(tmp_path):
    deck = measured_deck(tmp_path)
    found = {e[0]: e for e in elements(deck)}
    assert found["vvcc"][3] == "{vcc}" and "vvccb" not in found
    assert "uic" not in deck
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    lines = deck.splitlines()
    for command in ("save ", "wrdata "):
        line = next(line for line in lines if line.startswith(command)).split()
        assert all(vector in line for vector in win_tb.TAILS.values())


def test_nodesets_take_the_settled_bias():
    lines = win_tb.nodeset_lines(NODESETS, SETTLED)
    values = dict(item.split("=") for line in lines if line for item in line.split()[1:])
    assert values["v(vbt)"] == "0.86" and values["v(xbias.pb)"] == "1.4" and values["v(xdac.vgm)"] == "0.49"
    assert values["v(w0)"] == "1.8" and values["v(xclock.l0)"] == "2.17"
    assert "v(vccb)" not in values
    assert not [name for name in values if "#" in name]


def test_nodesets_need_the_bias():
    with pytest.raises(ValueError):
        win_tb.nodeset_lines(NODESETS, {"xbias.pb": 1.4})


def test_measured_deck_needs_nodesets_and_bias(tmp_path):
    main = tmp_path / "selector_main.spice"
    main.write_text(".subckt selector_main\n.ends\n")
    with pytest.raises(ValueError):
        win_tb.deck_text(tmp_path / "corner.spice", tmp_path, main, settled=SETTLED)
    with pytest.raises(ValueError):
        win_tb.deck_text(tmp_path / "corner.spice", tmp_path, main, nodesets=NODESETS)


def test_settled_bias_needs_every_tail(tmp_path):
    (tmp_path / win_tb.SETTLED).write_text('{"nodes": {}, "tails": {"vbt": 0.86, "tm": 0.0109}}')
    with pytest.raises(ValueError):
        win_tb.settled_bias(tmp_path)


RAW = """Title: test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: {points}
Variables:
\t0\tv(vbt)\tvoltage
\t1\tv(xbias.pb)\tvoltage
\t2\ti(@n.xdac.xcas_m.nsg13_hv_nmos[ids])\tcurrent
\t3\tvvcc#branch\tcurrent
Values:
{values}"""


def raw_text(points):
    rows = []
    for n, row in enumerate(points):
        rows.append(f" {n}\t{row[0]}")
        rows += [f"\t{value}" for value in row[1:]]
    return RAW.format(points=len(points), values="\n".join(rows) + "\n")


def test_raw_values_last_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(raw_text([(0.1, 1.0, 1e-3, -0.1), (0.86, 1.4, 10.9e-3, -0.13)]))
    values = win_tb.raw_values(path)
    assert values["vbt"] == 0.86 and values["xbias.pb"] == 1.4
    assert values["@n.xdac.xcas_m.nsg13_hv_nmos[ids]"] == pytest.approx(10.9e-3)
    assert set(win_tb.raw_values(path, "voltage")) == {"vbt", "xbias.pb"}


def test_raw_values_garbled(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(raw_text([(0.86, 1.4, 10.9e-3, -0.13)])[:-12])
    with pytest.raises(ValueError):
        win_tb.raw_values(path)
    with pytest.raises(ValueError):
        win_tb.raw_values(tmp_path / "none.raw")


def tail_wave(scale):
    time = np.linspace(0, win_tb.STOP, 50)
    wave = {"time": time, "v(vbt)": np.full(50, 0.86 * scale)}
    wave["@n.xdac.xcas_m.nsg13_hv_nmos[ids]"] = np.full(50, 10.9e-3)
    wave["@n.xdac.xcas_l.nsg13_hv_nmos[ids]"] = np.full(50, 5.4e-3)
    return wave


def test_tail_deviations():
    settled = {"vbt": 0.86, "tm": 10.9e-3, "tl": 5.4e-3}
    wave = tail_wave(1.0)
    wave["v(vbt)"][0] = 0.5  # before the measured periods, left out
    tails = win_tb.tail_deviations(wave, settled)
    for name in ("vbt", "tm", "tl"):
        assert tails[name][1:] == pytest.approx((0, 0), abs=1e-12)
    tails = win_tb.tail_deviations(tail_wave(1.02), settled)
    assert tails["vbt"][1] == pytest.approx(0.02)


def test_tail_deviations_missing_vector():
    wave = tail_wave(1.0)
    del wave["@n.xdac.xcas_l.nsg13_hv_nmos[ids]"]
    with pytest.raises(ValueError):
        win_tb.tail_deviations(wave, {"vbt": 0.86, "tm": 10.9e-3, "tl": 5.4e-3})
