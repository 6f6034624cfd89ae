#!/usr/bin/env python3
"""Settling of the main-tap selector outputs, selector_main alone with the main tap as its load."""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner_header, lanemeasure  # noqa: E402
from benches.blocks import sel_tb  # noqa: E402
from benches.stimulus import prbs7, spice_time  # noqa: E402

UI = sel_tb.UI
PERIOD = sel_tb.PERIOD
# The input dividers take about a nanosecond to reach their pattern-driven levels. After four
# periods of warm-up the first measured lsb symbol at slow never came within 5%.
WARMUP = 8
SYMBOLS = 40
# No operating point was found with clock_buffer, the retiming stages and the latches powered,
# and at slow (110 C) even one from nodesets needed gmin stepping past signoff's 10 minutes. The
# run's operating point has vccl at 0 V, with only the bias, the tail DAC and the main tap powered.
# vccl then ramps with every source to its starting level, and the run holds while the bias
# cell's filter brings vbt back from the ramp's kick through the tails' gates. With every tail
# of the bench on it, vbt came back with a time constant of about 60 ns, and a 50 ns hold left it
# 6 to 8% high at the clocks' start.
RAMP = 1e-9
HOLD = 250e-9
# The first clock and data edges come 90 to 160 ps after SHIFT, the end of the hold.
SHIFT = RAMP + HOLD
CLOCK_START = SHIFT + sel_tb.CLOCK_START
FIRST_EDGE = CLOCK_START + WARMUP * PERIOD
STOP = FIRST_EDGE + (SYMBOLS // 4 + 1) * PERIOD
# vbt at the clocks' start, within this fraction of its operating point
VBT_TOLERANCE = 0.01
# step ceiling while nothing switches
HOLD_TMAX = 1e-9
# Two 1 pF capacitors on their own sines in quadrature bound the steps from the clocks' start to
# about 2 ps; the bench ran at a 2 ps ceiling before.
STEP_LIMIT_HZ = 70e9
# picosecond breakpoints over the first clocks, with the damped 200 GHz sine
BREAKPOINTS = 400
# At slow, steps under the 0.5 ns ceiling during the ramp ended in 'Timestep too small' on a
# clock_buffer transistor 265 ps in. Breakpoints every 2 ps hold the steps to the ceiling the
# start-up run had, over the ramp and the half nanosecond after it.
RAMP_BREAK = 2e-12
RAMP_BREAK_SPAN = RAMP + 0.5e-9
SETTLE = 0.05

DECK = "selector.sp"
OUTPUT = "selector.dat"
LOG = "selector.log"

# select_c of mux4_cml as the retiming stage's source: its 0.3 V step behind its own load
SELECT_LOAD = "w=1u l=3.3u"
SELECT_SWING = 0.3
# Each retiming stage's input moves this long after the edge that sampled the symbol before, as
# the select tree's output does after its framing edge.
SELECT_DELAY = 100e-12

# main tap at its largest code, c(0) at 1.0 (16 mA, two thirds in the msb pair), trim at mid-range
MAIN_CODE = 50
TRIM_CODE = 8
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

WINDOWS = [f"xdut.w{j}" for j in range(4)]
OUTPUTS = ["moutp", "moutn", "loutp", "loutn"]
SELECTORS = {"msb": ("moutp", "moutn"), "lsb": ("loutp", "loutn")}
NEIGHBOURS = ("tap_output", "tail_dac", "output_network", "bias", "selector", "clock_buffer", "mux4_cml", "latch_cml")
# retiming clock of each line, as tx_slice wires mux4_cml: line l is launched on phase l-1
LINE_CLOCKS = {0: "kn90 kp90", 1: "kp0 kn0", 2: "kp90 kn90", 3: "kn0 kp0"}
# D lines feed c(-3), c(-2) and c(-1), L lines c(1) besides selector_main
D_SIDE_INPUTS = 3


def streams():
    """Symbols of the msb and lsb selectors, warm-up first, each with isolated symbols."""
    lead = 4 * WARMUP
    msb = prbs7(lead + SYMBOLS, 0x33)
    msb[lead + 4:lead + 12] = [0, 0, 0, 1, 0, 0, 0, 0]
    lsb = prbs7(lead + SYMBOLS, 0x6C)
    lsb[lead + 20:lead + 28] = [1, 1, 1, 0, 1, 1, 1, 1]
    return {"msb": msb, "lsb": lsb}


# Deck

def main_line(k):
    """The line that selector_main reads on its input k, as tx_slice wires it."""
    return (k + 1) % 4


def retime_input(symbols, k):
    """(time, bit) at the retiming stage of the line read on main input k.

    That stage samples symbol n = 4c + k on the phase k edge four windows before window n, and
    the latch passes it on in window n - 1."""
    events = [(0.0, symbols[k])]
    for n in range(k + 4, len(symbols), 4):
        events.append((CLOCK_START + (n - 8) * UI + SELECT_DELAY, symbols[n]))
    return events


def source(points):
    """PWL text from (time, level) points, ramping from 0 V to the first level with vccl."""
    if any(t < SHIFT for t, _ in points[1:]):
        raise ValueError("a source moves before the end of the hold")
    points = [(0.0, "0"), (RAMP, points[0][1])] + list(points[1:])
    return " ".join(f"{spice_time(t)} {v}" for t, v in points)


def step_points(events, low, high, edge=sel_tb.EDGE):
    """(time, level) points of a leg from (time, bit) pairs, with linear edges."""
    points = [(0.0, high if events[0][1] else low)]
    for time, bit in events[1:]:
        level = high if bit else low
        if level != points[-1][1]:
            points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    return points + [(STOP, points[-1][1])]


def clock(name, rise):
    """One 4 GHz leg through 50 ohm, from the middle level, rising at rise (falling if named n)."""
    invert = name.endswith("n")
    low, high = ("{vcc}", "{vcc-0.4}") if invert else ("{vcc-0.4}", "{vcc}")
    first = rise - PERIOD / 2
    points = [(0.0, "{vcc-0.2}"), (first - sel_tb.CLOCK_EDGE / 2, "{vcc-0.2}")]
    points += [(first + sel_tb.CLOCK_EDGE / 2, low)]
    time, level = rise, low
    while time < STOP:
        after = high if level == low else low
        points += [(time - sel_tb.CLOCK_EDGE / 2, level), (time + sel_tb.CLOCK_EDGE / 2, after)]
        level = after
        time += PERIOD / 2
    return [f"vc{name} {name}s 0 pwl({source(points)})", f"rc{name} {name}s {name} 50"]


def framing_clock():
    """1 GHz pair from its level shifter through 150 ohm, 30 ps edges, rising 200 ps after ck0p."""
    lines = []
    for leg, invert in (("c1gp", False), ("c1gn", True)):
        events = [(0.0, int(invert))]
        time = CLOCK_START + 200e-12
        while time < STOP:
            events.append((time, 1 - events[-1][1]))
            time += 500e-12
        points = step_points(events, "{vcc-0.3}", "{vcc}", 30e-12)
        lines += [f"v{leg} {leg}s 0 pwl({source(points)})", f"r{leg} {leg}s {leg} 150"]
    return lines


def data_line(name, line, events):
    """One line of mux4_cml's retiming stage onwards, to the latch output and its loads.

    The stage's input comes through select_c's load from a bench step. D carries three side
    selector inputs and the latch, L the c(1) selector input and selector_main's."""
    high, low = "{vcc}", f"{{vcc-{SELECT_SWING}}}"
    windows = " ".join(f"wl{(line + step) % 4}" for step in (2, 3, 0, 1))
    lines = [
        f"vs{name}p s{name}p 0 pwl({source(step_points(events, low, high))})",
        f"vs{name}n s{name}n 0 pwl({source(step_points([(t, 1 - b) for t, b in events], low, high))})",
        f"xrs{name}p s{name}p m{name}p 0 rppd {SELECT_LOAD}",
        f"xrs{name}n s{name}n m{name}n 0 rppd {SELECT_LOAD}",
        f"xretime{name} vccl 0 vbt m{name}p m{name}n {LINE_CLOCKS[line]} d{name}p d{name}n mux4_cml_retime",
    ]
    lines += [f"xd{name}side{i} vcc 0 vbt d{name}p d{name}n side_input" for i in range(D_SIDE_INPUTS)]
    lines += [
        f"xlatch{name} vccl 0 vbt d{name}p d{name}n {windows} {name}p {name}n latch_cml",
        f"x{name}side vcc 0 vbt {name}p {name}n side_input",
    ]
    return lines


# A side selector's input pair, held on, as the load of a D or L line
SIDE_INPUT = """\
.subckt side_input vcc gnd vbt ip in
xsp ip bp gnd selector_shift
xsn in bn gnd selector_shift
xqp vcc bp e gnd npn13G2 Nx=1
xqn vcc bn e gnd npn13G2 Nx=1
xmt e vbt gnd gnd sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
.ends side_input
"""


def code_pins(code, bits):
    return " ".join("tiehi" if code >> bit & 1 else "tielo" for bit in range(bits))


def step_limiters():
    """Sources and capacitors connected to nothing else, which only bound the time steps."""
    ramp = " ".join(f"{spice_time(k * RAMP_BREAK)} {k % 2}m" for k in range(round(RAMP_BREAK_SPAN / RAMP_BREAK) + 1))
    start = spice_time(SHIFT)
    breaks = " ".join(f"{spice_time(SHIFT + k * 1e-12)} {k % 2}m" for k in range(BREAKPOINTS))
    return [
        "* breakpoints over the ramp, connected to nothing else",
        f"vbreakr brkr 0 pwl({ramp})",
        "rbreakr brkr 0 1k",
        "* step limiters from the clocks' start, connected to nothing else",
        f"vlimit limit 0 sin(0 1 {STEP_LIMIT_HZ:g} {start})",
        "climit limit 0 1p",
        f"vlimitq limitq 0 sin(0 1 {STEP_LIMIT_HZ:g} {start} 0 90)",
        "climitq limitq 0 1p",
        "* The lane at 110 C took steps of 5 ps into the first clock edges and VBIC returned NaN",
        "* without a damped 200 GHz sine and a breakpoint every picosecond over the first 400 ps.",
        f"vlimitd limitd 0 sin(0 1 200e9 {start} 5e9)",
        "climitd limitd 0 1p",
        f"vbreak brk 0 pwl({breaks})",
        "rbreak brk 0 1k",
    ]


def deck_text(header, netlist):
    """One transient: operating point with vccl at 0 V, ramp, hold, then clocks and data."""
    data = streams()
    vectors = WINDOWS + OUTPUTS + ["vbt"]
    lines = [
        "* selector bench: selector_main with the main tap as its load",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / 'circuits' / cell}.spice" for cell in NEIGHBOURS]
    lines.append(f".include {STDCELL}")
    lines += [
        "",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        f"vvccl vccl 0 pwl(0 0 {spice_time(RAMP)} {{vcc}})",
        "",
        "* tail bias, 100 uA reference",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "xtiehi tiehi vdd 0 sg13g2_tiehi",
        "xtielo tielo vdd 0 sg13g2_tielo",
        "xbias vcc vdd 0 iref tielo vbt vbd bias",
        "",
        "* 4 GHz phases through 50 ohm, rising ck0p at the start of window 0",
    ]
    lines += clock("ck0p", CLOCK_START)
    lines += clock("ck0n", CLOCK_START)
    lines += clock("ck90p", CLOCK_START + UI)
    lines += clock("ck90n", CLOCK_START + UI)
    lines += ["", "* 1 GHz framing clock from its level shifter"]
    lines += framing_clock()
    lines += [
        "",
        "* clock_buffer for the latch window clocks and the retiming clocks",
        "xclock vccl 0 vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90",
        "+ f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3 clock_buffer",
    ]

    lines += ["", "* lines from mux4_cml's retiming stage through latch_cml, main input k reading L k+1"]
    for bit, tag in (("msb", "m"), ("lsb", "l")):
        for k in range(4):
            line = main_line(k)
            lines += data_line(f"l{line}{tag}", line, retime_input(data[bit], k))

    inputs = " ".join(f"l{main_line(k)}{tag}{leg}" for tag in "ml" for k in range(4) for leg in "pn")
    lines += [
        "",
        f"xdut vccl 0 vbt ck0p ck0n ck90p ck90n {inputs} moutp moutn loutp loutn selector_main",
        "",
        "* main tap with its tail DAC, pads and the channel's 100 ohm",
        "xtap vcc 0 moutp moutn loutp loutn padp padn tm tl tap_output nx=4",
        f"xdac vcc vdd 0 vbd {code_pins(MAIN_CODE, 6)} {code_pins(TRIM_CODE, 5)} tm tl tail_dac wcas=600",
        "xpads vcc 0 padp padn output_network",
        "rfar padp padn 100",
        "",
    ]
    lines += step_limiters()
    lines += [
        "",
        SIDE_INPUT,
        ".control",
        f"save {' '.join(vectors)}",
        "* Under SPARSE the first 2 ns at slow took over 4 CPU minutes; under KLU the operating point",
        "* (vccl at 0 V) and those 2 ns took 72 s.",
        "option klu",
        f"tran 0.5p {spice_time(STOP)} 0 {spice_time(HOLD_TMAX)}",
        "set wr_vecnames",
        "* steps under a picosecond at 250 ns need more than six digits to keep time rising",
        "set numdgt=12",
        f"wrdata {OUTPUT} {' '.join(f'v({v})' for v in vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, output, log):
    log = folder / log
    (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck, "-o", log.name], cwd=folder, stdout=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = ("simulation(s) aborted", "Timestep too small", "Error", "error:")
    if result.returncode != 0 or any(word in text for word in failed):
        sys.exit(f"selector: ngspice failed, see {log}")
    if not (folder / output).is_file():
        sys.exit(f"selector: ngspice wrote no {output}, see {log}")


def bias_recovery(time, vbt):
    """vbt at the run's operating point (time 0) and at the clocks' start, and their relative gap."""
    if time[0] != 0.0 or time[-1] < SHIFT:
        raise ValueError("the run holds neither its operating point nor the clocks' start")
    start = float(vbt[0])
    at_clocks = float(np.interp(SHIFT, time, vbt))
    if not start > 0:
        raise ValueError(f"vbt is {start:.4f} V at the operating point")
    return start, at_clocks, abs(at_clocks - start) / start


# Measurement

def read_waves(path, names=WINDOWS + OUTPUTS):
    """Saved nodes of a run, keyed v(name), with time; any defect raises ValueError."""
    time, waves = lanemeasure.read_wrdata(path, names)
    if len(time) < 2 or time[-1] <= time[0]:
        raise ValueError(f"{path}: no time span")
    wave = {f"v({name})": values for name, values in waves.items()}
    wave["time"] = time
    return wave


def symbol_windows(starts, first_edge, count):
    """(start, end) of count windows from the first window 0 after first_edge - UI/2.

    A window starts where its clock w(j) rises through w(j-1) (sel_tb.window_starts), the
    moment its selector pair takes the tail from the one before. It ends where the next starts."""
    first = next((i for i, (t, j) in enumerate(starts) if j == 0 and t > first_edge - UI / 2), None)
    if first is None:
        raise ValueError("no window 0 after the warm-up")
    sequence = starts[first:first + count + 1]
    if len(sequence) < count + 1:
        raise ValueError(f"{len(sequence) - 1} windows after the warm-up, {count} expected")
    for n, (_, j) in enumerate(sequence):
        if j != n % 4:
            raise ValueError(f"window {n} is w{j}, expected w{n % 4}: the window clocks are out of order")
    return [(sequence[n][0], sequence[n + 1][0]) for n in range(count)]


def band_crossing(t0, t1, e0, e1):
    """Time where the band error e = |v - target| - band goes from e0 to e1 through zero."""
    return t1 if e0 == e1 else t0 + (t1 - t0) * e0 / (e0 - e1)


def settle_time(time, signal, start, end, target, swing):
    """Time from start until signal is within SETTLE of swing around target, for good.

    "For good" is judged at the window centre. If the signal is in the band there, it settled
    where the band run holding the centre began, so a late dip at the window hand-over does not
    count for this window (it counts for the next one, if it lasts past that window's start).
    Otherwise it settled at the first entry after the centre, or never (the whole window)."""
    band = SETTLE * abs(swing)
    centre = (start + end) / 2
    inner = (time > start) & (time < end)
    t = np.union1d(np.r_[start, centre, end], time[inner])
    error = np.abs(np.interp(t, time, signal) - target) - band
    at = int(np.searchsorted(t, centre))
    if error[at] <= 0:
        outside = np.nonzero(error[:at] > 0)[0]
        if not outside.size:
            return 0.0
        i = outside[-1]
        return band_crossing(t[i], t[i + 1], error[i], error[i + 1]) - start
    inside = np.nonzero(error[at:] <= 0)[0]
    if not inside.size:
        return end - start
    i = at + inside[0]
    return band_crossing(t[i - 1], t[i], error[i - 1], error[i]) - start


def selector_settling(time, diff, windows, bits):
    """Latest settling over the windows, the window that sets it, and the symbol errors.

    The final value of a 1 or a 0 is its mean at the window centres after three equal symbols."""
    if len(bits) != len(windows):
        raise ValueError(f"{len(bits)} symbols for {len(windows)} windows")
    levels = sel_tb.settled_levels(time, diff, windows, bits)
    swing = levels[1] - levels[0]
    if swing <= 0:
        raise ValueError(f"a 1 settles {swing * 1e3:.1f} mV from a 0: the output is inverted or dead")
    middle = (levels[0] + levels[1]) / 2
    times, errors = [], 0
    for (start, end), bit in zip(windows, bits):
        times.append(settle_time(time, diff, start, end, levels[bit], swing))
        if (np.interp((start + end) / 2, time, diff) > middle) != bool(bit):
            errors += 1
    worst = int(np.argmax(times))
    return {"settle_ps": times[worst] * 1e12, "window": worst, "errors": errors, "swing_v": swing}


def worst(results):
    """Name and figures of the selector that settles last."""
    name = max(results, key=lambda key: results[key]["settle_ps"])
    return name, results[name]


def measure(wave, data):
    windows = symbol_windows(sel_tb.window_starts(wave, "xdut."), FIRST_EDGE, SYMBOLS)
    results = {}
    for name, (positive, negative) in SELECTORS.items():
        diff = wave[f"v({positive})"] - wave[f"v({negative})"]
        results[name] = selector_settling(wave["time"], diff, windows, data[name][4 * WARMUP:])
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    args = parser.parse_args()

    folder, header, netlist, _, _ = corner_header.bench_setup("selector", args.corner, ["selector_main"])

    (folder / DECK).write_text(deck_text(header, netlist))
    run_ngspice(folder, DECK, OUTPUT, LOG)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice {cpu.ru_utime + cpu.ru_stime:.0f} CPU s", file=sys.stderr)
    try:
        wave = read_waves(folder / OUTPUT, WINDOWS + OUTPUTS + ["vbt"])
        operating, at_clocks, gap = bias_recovery(wave["time"], wave["v(vbt)"])
    except ValueError as error:
        sys.exit(f"selector: no vbt check, {error}")
    print(f"# vbt {at_clocks:.5f} V at the clocks' start, {operating:.5f} V at the operating point "
          f"({100 * gap:.3f}%)", file=sys.stderr)
    if gap > VBT_TOLERANCE:
        sys.exit(f"selector: vbt {100 * gap:.2f}% from its operating point at the clocks' start, "
                 f"over {100 * VBT_TOLERANCE:.0f}%: the hold is too short")
    try:
        results = measure(wave, streams())
    except (ValueError, SystemExit) as error:
        sys.exit(f"selector: no settling measured, {error}")

    for name, result in results.items():
        print(f"# {name}: {SYMBOLS} symbols, {result['errors']} errors, 5% settling {result['settle_ps']:.1f} ps "
              f"in window {result['window']}, swing {result['swing_v'] * 1e3:.0f} mV", file=sys.stderr)
    name, result = worst(results)
    if any(r["errors"] for r in results.values()):
        sys.exit("selector: symbol errors at window centres, the settling is not a figure")
    lanemeasure.print_figures({"settle_ps": round(result["settle_ps"], 2)})


if __name__ == "__main__":
    main()
