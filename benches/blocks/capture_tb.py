#!/usr/bin/env python3
"""mux4_cmos capture testbench: ck1b's delay from the clk1g source edge, and the setup and hold
that the mux4_cmos flip-flops need at their d pins, at one corner.

    python3 benches/blocks/capture_tb.py --corner slow     runs in build/capture_tb/CORNER

select_gen drives 32 mux4_cmos and the clock's level_shifter as in tx_slice, and every mux4_cmos
output drives its own level_shifter. The CMOS clocks are the lane's: sources with 30 ps edges,
rising together, through the kit buffers of benches/lane.py. Each d pin is driven by a kit
sg13g2_buf_2 and moves once a clk250 period, each of the 32 flip-flops at its own offset from the
capture edge of the pin's window, rising in one period and falling in the next. Windows 0 and 2
are read for setup (the new value must be captured) and windows 1 and 3 for hold (the old one
must be). A coarse run finds each boundary and a fine run brackets it in FINE_STEP steps.
"""
import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import corner_header  # noqa: E402
from benches.lane import STDCELL  # noqa: E402
from benches.lanemeasure import crossings, read_wrdata  # noqa: E402
from benches.stimulus import spice_time  # noqa: E402

CELLS = ("select_gen", "mux4_cmos", "level_shifter")
FLOPS = 32
WINDOWS = 4
PERIOD = 4e-9
# The clocks start from the operating point at START. Periods 0 and 1 let select_gen's windows
# settle, period 2 carries the rising trials and period 3 the falling ones.
START = 1e-9
TRIAL_PERIODS = {"rising": 2, "falling": 3}
STOP = START + 4 * PERIOD + 1.5e-9
SETUP_WINDOWS = (0, 2)
HOLD_WINDOWS = (1, 3)
EDGE = 30e-12
# Source-side launch offsets from the clk1g source edge that closes a window
COARSE_FIRST = -0.5e-9
COARSE_STEP = 40e-12
FINE_STEP = 4e-12
# q is read this long after its capture edge, once the slave has passed it on
READ_AFTER = 0.7e-9
# A capture edge is looked for this long after its clk1g source edge
EDGE_SEARCH = 0.9e-9
# The d pins' load is read on flip-flop SENSED's window 0 pin, whose moves fall inside the window
SENSED = 16
DECK = "capture_tb.sp"
OUTPUT = "capture_tb.dat"
LOG = "capture_tb.log"
KINDS = ("setup", "hold")


def clock_lines():
    """The lane's CMOS clocks and kit buffers (benches/lane.py), starting at START."""
    start = spice_time(START)
    return [
        "* CMOS clocks through kit buffers, as in the lane",
        f"vclk250 clk250s 0 PULSE(0 {{vdd}} {start} 30p 30p 1.97n 4n)",
        f"vclk1g clk1gs 0 PULSE(0 {{vdd}} {start} 30p 30p 0.47n 1n)",
        "xbclk250 clk250 clk250s vdd 0 sg13g2_buf_4",
        "xbclk1g clk1g clk1gs vdd 0 sg13g2_buf_8",
    ]


def source_edge(direction, window):
    """Start of the clk1g source edge that closes window in the trial period of direction."""
    return START + TRIAL_PERIODS[direction] * PERIOD + (window + 1) * 1e-9


def coarse_offsets():
    return [COARSE_FIRST + flop * COARSE_STEP for flop in range(FLOPS)]


def fine_offsets(centre):
    return [centre + (flop - FLOPS // 2) * FINE_STEP for flop in range(FLOPS)]


def pin(flop, window):
    return f"d{flop}w{window}"


def pin_lines(flop, window, offsets):
    """One d pin: low until its rising trial, high until its falling trial. offsets maps a direction
    to the launch offset of this pin's source from its capture's clk1g source edge."""
    name = pin(flop, window)
    rise = source_edge("rising", window) + offsets["rising"]
    fall = source_edge("falling", window) + offsets["falling"]
    if not rise + EDGE < fall:
        raise ValueError(f"{name}: the falling trial at {fall:.4g} s comes before the rising one ends")
    corners = [(0.0, "0"), (rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    points = " ".join(f"{spice_time(moment)} {level}" for moment, level in corners)
    if flop == SENSED and window == 0:
        return [f"v{name} s{name} 0 PWL({points})", f"xb{name} n{name} s{name} vdd 0 sg13g2_buf_2",
                f"vsense{name} n{name} {name} 0"]
    return [f"v{name} s{name} 0 PWL({points})", f"xb{name} {name} s{name} vdd 0 sg13g2_buf_2"]


def deck(header, offsets):
    """offsets[(kind, direction)] lists the launch offset of each flip-flop for that trial set."""
    for key in [(kind, direction) for kind in KINDS for direction in TRIAL_PERIODS]:
        if len(offsets.get(key, ())) != FLOPS:
            raise ValueError(f"need {FLOPS} offsets for the {key[1]} {key[0]} trials")
    lines = [
        "* capture_tb: ck1b delay and the mux4_cmos flip-flops' setup and hold at the d pins",
        f".include {header}",
    ]
    lines += [f".include {ROOT / 'circuits' / cell}.spice" for cell in CELLS]
    lines += [
        f".include {STDCELL}",
        "",
        "* Without a shunt the level shifters' operating point fails, as in cmos_tb",
        ".option rshunt=1e10",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        "* vbt from a 100 uA reference into a diode-connected tail device",
        "iref vcc vbt 100u",
        "rref vcc vbt 100meg",
        "xmref vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        ".nodeset v(vbt)=0.85",
        "",
    ]
    lines += clock_lines()
    lines += [
        "",
        "* select_gen, its 32 flip-flops and the clock's level shifter, as in tx_slice",
        "xselect vdd 0 clk250 clk1g sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb select_gen",
        "xshiftclock vcc vdd 0 vbt ck1b c1gp c1gn level_shifter",
    ]
    for flop in range(FLOPS):
        pins = " ".join(pin(flop, window) for window in range(WINDOWS))
        lines += [f"xmux{flop} vdd 0 {pins} sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q{flop} mux4_cmos",
                  f"xshift{flop} vcc vdd 0 vbt q{flop} qp{flop} qn{flop} level_shifter"]
    lines += ["", "* d pins, each from a kit buffer"]
    for flop in range(FLOPS):
        for window in range(WINDOWS):
            kind = "setup" if window in SETUP_WINDOWS else "hold"
            lines += pin_lines(flop, window, {direction: offsets[(kind, direction)][flop]
                                              for direction in TRIAL_PERIODS})
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {spice_time(STOP)} 0 5p",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {OUTPUT} {' '.join(vectors())}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vectors():
    names = ["v(clk1gs)", "v(ck1b)"]
    names += [f"v(q{flop})" for flop in range(FLOPS)]
    names += [f"v({pin(flop, window)})" for flop in range(FLOPS) for window in range(WINDOWS)]
    return names + [f"i(vsense{pin(SENSED, 0)})"]


# Measurement

def capture_edge(time, ck1b, vdd, after):
    """The first ck1b rising crossing of vdd/2 within EDGE_SEARCH after the moment given."""
    edges = crossings(time, ck1b, vdd / 2, +1)
    found = edges[(edges >= after) & (edges <= after + EDGE_SEARCH)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} ck1b rising edges within {EDGE_SEARCH * 1e9:.1f} ns of {after * 1e9:.3f} ns")
    return float(found[0])


def pin_move(time, wave, vdd, around, direction):
    """The single crossing of vdd/2 in the given direction within 1 ns of around."""
    moves = crossings(time, wave, vdd / 2, 0)
    moves = moves[np.abs(moves - around) <= 1e-9]
    if len(moves) != 1:
        raise ValueError(f"{len(moves)} d crossings within 1 ns of {around * 1e9:.3f} ns, expected one")
    level = float(np.interp(moves[0] + 0.2e-9, time, wave))
    if (level > vdd / 2) != (direction == "rising"):
        raise ValueError(f"the d move at {moves[0] * 1e9:.3f} ns is not {direction}")
    return float(moves[0])


def level_at(time, wave, vdd, moment):
    """The logic level of a wave at moment, which must lie clear of the middle third."""
    value = float(np.interp(moment, time, wave))
    if abs(value - vdd / 2) < vdd / 6:
        raise ValueError(f"level {value:.3f} V at {moment * 1e9:.3f} ns is undecided")
    return value > vdd / 2


def boundary(margins, passed):
    """Smallest passing margin and largest failing one, where every larger margin passes and every
    smaller one fails."""
    margins = np.asarray(margins, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if margins.ndim != 1 or margins.shape != passed.shape or len(margins) < 2:
        raise ValueError("margins and results must be equal flat lists of two or more")
    order = np.argsort(margins)
    margins, passed = margins[order], passed[order]
    if passed.all() or not passed.any():
        raise ValueError(f"every trial {'passed' if passed.all() else 'failed'}: the offsets miss the boundary")
    first = int(np.argmax(passed))
    if not passed[first:].all():
        raise ValueError("a trial fails with a larger margin than one that passes")
    return float(margins[first]), float(margins[first - 1])


def trial_results(time, waves, vdd):
    """Margins and results of every trial: {(kind, direction, window): (margins, passed)}, and the
    ck1b delay from each capture's clk1g source edge."""
    results = {}
    delays = []
    source = crossings(time, waves["v(clk1gs)"], vdd / 2, +1)
    for direction in TRIAL_PERIODS:
        for window in range(WINDOWS):
            start = source_edge(direction, window)
            near = source[np.abs(source - start - EDGE / 2) < 0.1e-9]
            if len(near) != 1:
                raise ValueError(f"no clk1g source edge at {start * 1e9:.3f} ns")
            edge = capture_edge(time, waves["v(ck1b)"], vdd, float(near[0]))
            delays.append(edge - float(near[0]))
            kind = "setup" if window in SETUP_WINDOWS else "hold"
            margins, passed = [], []
            for flop in range(FLOPS):
                wave = waves[f"v({pin(flop, window)})"]
                move = pin_move(time, wave, vdd, edge, direction)
                captured = level_at(time, waves[f"v(q{flop})"], vdd, edge + READ_AFTER)
                new = direction == "rising"
                if kind == "setup":
                    margins.append(edge - move)
                    passed.append(captured == new)
                else:
                    margins.append(move - edge)
                    passed.append(captured != new)
            results[(kind, direction, window)] = (margins, passed)
    return results, delays


def pin_charge(time, current, vdd, moment):
    """Capacitance that a pin's driver charges over a move at moment, from its sense current."""
    span = (time >= moment - 0.2e-9) & (time <= moment + 0.4e-9)
    if span.sum() < 3:
        raise ValueError(f"no points around the d move at {moment * 1e9:.3f} ns")
    charge = float(np.sum(np.diff(time[span]) * (current[span][1:] + current[span][:-1]) / 2))
    return abs(charge) / vdd


def pin_loads(time, waves, vdd):
    """The sensed window 0 pin's capacitance for its rising and falling move, in farads. Its mux
    node still holds window 3's value, which equals the pin's old value in both trial periods, so
    the charge is the move's alone. A later window's pin also takes the charge that the mux node
    brings from the window before when its pass gate opens."""
    loads = []
    for direction in TRIAL_PERIODS:
        wave = waves[f"v({pin(SENSED, 0)})"]
        move = pin_move(time, wave, vdd, source_edge(direction, 0) + 0.3e-9, direction)
        loads.append(pin_charge(time, waves[f"i(vsense{pin(SENSED, 0)})"], vdd, move))
    return loads


# Runs

def run(folder, header, offsets):
    folder.mkdir(parents=True, exist_ok=True)
    corner_header.write_spiceinit(folder)
    (folder / DECK).write_text(deck(header, offsets))
    (folder / OUTPUT).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", DECK, "-o", LOG], cwd=folder, stdout=subprocess.DEVNULL)
    log = (folder / LOG).read_text(errors="replace") if (folder / LOG).exists() else ""
    if result.returncode != 0 or any(word in log for word in ("Error", "aborted", "too small")):
        raise SystemExit(f"capture_tb: ngspice failed, see {folder / LOG}")
    return read_wrdata(folder / OUTPUT, vectors())


def fine_plan(coarse, coarse_offsets_used):
    """Launch offsets for the fine run: each trial set centred between its coarse pass and fail."""
    plan = {}
    for kind in KINDS:
        for direction in TRIAL_PERIODS:
            centres = []
            for window in (SETUP_WINDOWS if kind == "setup" else HOLD_WINDOWS):
                margins, passed = coarse[(kind, direction, window)]
                boundary(margins, passed)
                # A larger setup margin is an earlier launch, a larger hold margin a later one
                launches = np.asarray(coarse_offsets_used[(kind, direction)])
                results = np.asarray(passed)
                if kind == "setup":
                    centre = (launches[results].max() + launches[~results].min()) / 2
                else:
                    centre = (launches[results].min() + launches[~results].max()) / 2
                centres.append(centre)
            plan[(kind, direction)] = fine_offsets(float(np.mean(centres)))
    return plan


def report(corner, results, delays, loads):
    print(f"capture_tb {corner}: ck1b {min(delays) * 1e9:.3f} to {max(delays) * 1e9:.3f} ns after the clk1g "
          f"source edge ({len(delays)} edges)")
    worst = {}
    for kind in KINDS:
        for direction in TRIAL_PERIODS:
            windows = SETUP_WINDOWS if kind == "setup" else HOLD_WINDOWS
            texts = []
            for window in windows:
                need, miss = boundary(*results[(kind, direction, window)])
                worst[kind] = max(worst.get(kind, -np.inf), need)
                texts.append(f"window {window} {need * 1e9:.3f} ns (fails at {miss * 1e9:.3f})")
            print(f"  {kind} need, {direction} d, d pin to ck1b: " + ", ".join(texts))
    print(f"  d pin load with the window's pass gate on: {min(loads) * 1e15:.2f} to {max(loads) * 1e15:.2f} fF")
    print(f"setup_need_ns = {worst['setup'] * 1e9:.3f}")
    print(f"hold_need_ns = {worst['hold'] * 1e9:.3f}")
    print(f"ck1b_delay_min_ns = {min(delays) * 1e9:.3f}")
    print(f"ck1b_delay_max_ns = {max(delays) * 1e9:.3f}")
    print(f"d_pin_load_ff = {max(loads) * 1e15:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    entry = corner_header.corner(args.corner)
    vdd = entry["vdd"]
    folder = ROOT / "build" / "capture_tb" / args.corner
    corner_header.write(args.corner, folder)
    header = (folder / "corner.spice").resolve()

    plan = {(kind, direction): coarse_offsets() for kind in KINDS for direction in TRIAL_PERIODS}
    try:
        time, waves = run(folder / "coarse", header, plan)
        coarse, _ = trial_results(time, waves, vdd)
        plan = fine_plan(coarse, plan)
        time, waves = run(folder / "fine", header, plan)
        results, delays = trial_results(time, waves, vdd)
        loads = pin_loads(time, waves, vdd)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# ngspice {usage.ru_utime + usage.ru_stime:.0f} CPU s for both runs", file=sys.stderr)
        report(args.corner, results, delays, loads)
    except ValueError as error:
        raise SystemExit(f"capture_tb: {error}") from None


if __name__ == "__main__":
    main()
