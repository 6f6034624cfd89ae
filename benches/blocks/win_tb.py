#!/usr/bin/env python3
"""Window timing of the quarter-rate selectors: clock_buffer and selector_main loaded as in tx_slice.

    python3 benches/blocks/win_tb.py --corner typical            writes, runs and reports build/win_tb/typical
    python3 benches/blocks/win_tb.py --corner slow --main NETLIST   selector_main from an extracted netlist
    python3 benches/blocks/win_tb.py --report RUN                 reports a finished run

The extracted selector_main is build/signoff/selector_main/netlists/selector_main.spice after
`make build` and `signoff run signoff/selector_main.toml`.

The tails are biased as in the slice: the bias cell makes vbt and vbd from a 100 uA reference with
1 Mohm in parallel, and tail_dac at code 50, trim 8 (kit tie cells on its pins) gives the main
tap's msb and lsb tails. No operating point of the loaded clock_buffer converges from scratch, and
the bias cell and tail_dac settle in hundreds of ns from a supply ramp, so the run starts in three
steps: an operating point of bias, tail_dac, tap_output and output_network alone (the settled bias);
a short start-up run of the whole bench, from an operating point with only the bias cell and
tail_dac powered (on a supply of their own), in which the CML cells' supply ramps with the clocks
held; and the measured run, which finds its operating point from nodesets (the start-up run's last
node voltages, the settled bias on the bias cell's and tail_dac's nodes). vbt and the tm and tl
currents are checked against the settled bias over the measured periods.

That operating point converged at once at typical (490 to 530 CPU s a corner), needed source
stepping at fast (820 CPU s), and was not found at slow (gmin stepping, stopped after 10 CPU
minutes) nor at slow_cold (every stepping failed): the 1 ns ramp pumps vbt 0.12 V up in the
start-up state, so its nodesets disagree with the settled bias.

The four bench phases are in exact quadrature, 0.4 V a leg, 25 ps edges, each through 50 ohm into
clock_buffer and selector_main in parallel, as benches/lane.py drives the slice. The loads are those
of circuits/tx_slice.spice: eight side selectors on w0 to w3, eight latch_cml on wl0 to wl3, eight
mux4_cml on kp0, kn0, kp90 and kn90 and the f1/f2 selects, the framing flop inside clock_buffer, and
selector_main with the main tap, its pads and the channel's 100 ohm on its outputs. Data are static,
so that only the clocks move.

Figures: the length of each window w0 to w3 (start to start, where w(j) rises through w(j-1)) for
clock_buffer's windows and for selector_main's own, and the skew of each selector_main window start
against the side taps' start of the same window.
"""
import argparse
import json
import os
import resource
import subprocess
import sys
import time as clock_time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import corner_header  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
# The start-up run ramps the CML cells' supply over RAMP and stops at START_STOP (no operating point
# of the loaded clock_buffer converged within 3 CPU minutes from scratch). The measured run starts
# from its operating point, holds the clocks until START, then runs WARMUP periods before the
# MEASURED ones.
RAMP = 1e-9
START_STOP = 1.5e-9
START = 2e-9
WARMUP = 4
MEASURED = 6
STOP = START + (WARMUP + MEASURED) * PERIOD + UI
BEGIN = START + WARMUP * PERIOD - UI / 2
DECK = "win_tb.sp"
OUTPUT = "win_tb.dat"
LOG = "win_tb.log"
BIAS_DECK = "bias_op.sp"
BIAS_LOG = "bias_op.log"
SETTLED = "settled.json"
START_DECK = "start.sp"
START_OUTPUT = "start.raw"
START_LOG = "start.log"

CELLS = ("clock_buffer", "selector", "latch_cml", "mux4_cml", "tap_output", "output_network", "bias", "tail_dac")
BIAS_CELLS = ("bias", "tail_dac", "tap_output", "output_network")
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
WINDOW_LIMIT_PS = (61.5, 63.5)
SKEW_LIMIT_PS = 2.0
TAIL_LIMIT = 0.01

SIDE = [f"w{j}" for j in range(4)]
LATCH = [f"wl{j}" for j in range(4)]
MAIN = [f"xmain.w{j}" for j in range(4)]
PROBES = ["ck0p", "ck0n", "ck90p", "ck90n", "kp0", "kn0", "kp90", "kn90"]
PROBES += [f"xclock.{n}" for n in ("e0p", "e0n", "e90p", "e90n", "l0", "l1", "l2", "l3")]


# ---------------------------------------------------------------- deck

def clock_sources(ck90_error=0.0):
    """Four phases as benches/lane.py makes them: 0.4 V below vcc to vcc, 25 ps edges, through 50 ohm.

    ck90_error moves both ck90 legs later by that much (a quadrature error, for a look at its effect)."""
    width = PERIOD / 2 - 25e-12
    lines = ["* 4 GHz phases in exact quadrature, 50 ohm sources, 25 ps edges"]
    for name, delay, low, high in (("ck0p", START, -0.4, 0), ("ck0n", START, 0, -0.4),
                                   ("ck90p", START + UI + ck90_error, -0.4, 0), ("ck90n", START + UI + ck90_error, 0, -0.4)):
        # Times in ps with three decimals: "{:.4e}" of 360.0625 ns prints 3.6006e-07, which is how the
        # lane's ck90 came to start 2.5 ps early (even windows 60 ps, odd ones 65 ps).
        lines.append(f"v{name} {name}s vcc PULSE({low} {high} {delay * 1e12:.3f}p 25p 25p {width * 1e12:.3f}p "
                     f"{PERIOD * 1e12:.3f}p)")
        lines.append(f"rs{name} {name}s {name} 50")
    return lines


def c1g_source():
    """U-level 1 GHz framing clock through 150 ohm, 30 ps edges, rising 200 ps after ck0p."""
    lines = ["* 1 GHz framing clock, as the level shifter gives it"]
    for name, low, high in (("c1gp", -0.3, 0), ("c1gn", 0, -0.3)):
        lines.append(f"v{name} {name}s vcc PULSE({low} {high} {(START + 200e-12) * 1e12:.3f}p 30p 30p 470p 1n)")
        lines.append(f"r{name} {name}s {name} 150")
    return lines


CLOCK_PORTS = ("vcc 0 vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90 "
               "f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3")

# mux4_cml line l: its selects and its clock pair (ckp, ckn), as circuits/tx_slice.spice wires it
MUX_CLOCKS = {0: ("kn90", "kp90"), 1: ("kp0", "kn0"), 2: ("kp90", "kn90"), 3: ("kn0", "kp0")}
# latch_cml on line l: its tracking window first, as circuits/tx_slice.spice wires it
LATCH_WINDOWS = {0: (2, 3, 0, 1), 1: (3, 0, 1, 2), 2: (0, 1, 2, 3), 3: (1, 2, 3, 0)}

# main tap at c(0) 1.0 (16 mA, two thirds in the msb pair), trim at mid-range, as benches/selector.py
MAIN_CODE = 50
TRIM_CODE = 8
# tail monitors: vbt and the currents of tail_dac's msb and lsb cascodes
TAILS = {"vbt": "v(vbt)", "tm": "@n.xdac.xcas_m.nsg13_hv_nmos[ids]", "tl": "@n.xdac.xcas_l.nsg13_hv_nmos[ids]"}
# bias cell, tail_dac and tie cell nodes
BIAS_NODES = ("vbt", "vbd", "iref", "tiehi", "tielo", "xbias.", "xdac.", "xtiehi.", "xtielo.")
# The start-up run's bias cell and tail_dac run from their own supply at full voltage, which the
# measured run does not have.
START_SUPPLY = "vccb"


def code_pins(code, bits):
    return " ".join("tiehi" if code >> bit & 1 else "tielo" for bit in range(bits))


def bias_lines(vcc="vcc"):
    """Bias cell from a 100 uA reference with 1 Mohm, as benches/lane.py feeds it, and its tie cells."""
    return [
        "* tail bias, 100 uA reference from a source with 1 Mohm of output resistance",
        f"iref {vcc} iref 100u",
        f"rref {vcc} iref 1meg",
        "xtiehi tiehi vdd 0 sg13g2_tiehi",
        "xtielo tielo vdd 0 sg13g2_tielo",
        f"xbias {vcc} vdd 0 iref tielo vbt vbd bias",
    ]


def dac_line(vcc="vcc"):
    return f"xdac {vcc} vdd 0 vbd {code_pins(MAIN_CODE, 6)} {code_pins(TRIM_CODE, 5)} tm tl tail_dac wcas=600"


def bias_deck_text(header, cells):
    """Operating point of the bias cell and the main tap's tail_dac, tap_output and pads alone.

    The tap's inputs are held 0.3 V apart below vcc through 150 ohm; the cascoded tails
    hardly see their level."""
    lines = ["* win_tb: settled bias and main tap tails", f".include {header}"]
    lines += [f".include {cells / f'{cell}.spice'}" for cell in BIAS_CELLS]
    lines += [f".include {STDCELL}", "", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
    lines += bias_lines() + [dac_line()]
    lines += [
        "",
        "* tap inputs, 0.3 V apart below vcc",
        "vhigh highs 0 {vcc}",
        "vlow lows 0 {vcc-0.3}",
        "rmop highs mop 150",
        "rmon lows mon 150",
        "rlop highs lop 150",
        "rlon lows lon 150",
        "xtap vcc 0 mop mon lop lon padp padn tm tl tap_output nx=4",
        "xpads vcc 0 padp padn output_network",
        "rfar padp padn 100",
        "",
        ".control",
        f"save all {TAILS['tm']} {TAILS['tl']}",
        "op",
        "set filetype=ascii",
        f"write {Path(BIAS_DECK).stem}.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main_loads(netlist):
    """selector_main's window loads l0 to l3: flattened into the extracted netlist, or in its subckt."""
    flat = "xwindows_l0" in Path(netlist).read_text()
    return [f"xmain.xwindows{'_' if flat else '.'}l{j}" for j in range(4)]


def deck_text(header, cells, main_netlist, lane_steps=False, muxes=True, ck90_error=0.0,
              nodesets=None, settled=None, start=False):
    """The measured deck with its nodesets, or with start=True the start-up run that gives them.

    settled holds the bias operating point's node voltages (bias_deck_text), which the measured
    run's nodesets take for the bias cell and tail_dac."""
    if not start and not settled:
        raise ValueError("the measured run needs the settled bias")
    if not start and not nodesets:
        raise ValueError("the measured run needs the nodesets of the start-up run")
    lines = [
        "* win_tb: window timing of clock_buffer and selector_main, loaded as in tx_slice"
        + (", start-up run" if start else ""),
        "* written by benches/blocks/win_tb.py",
        f".include {header}",
    ]
    lines += [f".include {cells / f'{cell}.spice'}" for cell in CELLS]
    lines += [f".include {main_netlist}", f".include {STDCELL}", ""]
    supply = START_SUPPLY if start else "vcc"
    if start:
        lines += [
            "* the CML cells' supply ramps from 0 V, from an operating point in which only the bias",
            "* cell and tail_dac are powered",
            f"vvcc vcc 0 PWL(0 0 {RAMP * 1e12:.3f}p {{vcc}})",
            f"v{START_SUPPLY} {START_SUPPLY} 0 {{vcc}}",
        ]
    else:
        lines += ["vvcc vcc 0 {vcc}"]
    lines += ["vvdd vdd 0 {vdd}", ""] + bias_lines(supply) + [""]
    lines += clock_sources(ck90_error) + c1g_source()
    lines += [
        "",
        "* static U-level data through 150 ohm",
        "vhigh highs vcc 0",
        "vlow lows vcc -0.3",
        "rhigh highs high 150",
        "rlow lows low 150",
        "",
        f"xclock {CLOCK_PORTS} clock_buffer",
        "",
        "* eight side selectors on w0 to w3",
    ]
    static = " ".join(["high low"] * 4)
    lines += [f"xsel{i} vcc 0 vbt {static} w0 w1 w2 w3 sp{i} sn{i} selector" for i in range(8)]
    lines += ["", "* eight latches on wl0 to wl3, two a line"]
    for line, windows in LATCH_WINDOWS.items():
        wl = " ".join(f"wl{j}" for j in windows)
        for bit in "ml":
            lines.append(f"xlatch{line}{bit} vcc 0 vbt high low {wl} lp{line}{bit} ln{line}{bit} latch_cml")
    lines += ["", "* eight mux4_cml, two a line, on the retiming clocks and the selects"]
    for line, (ckp, ckn) in MUX_CLOCKS.items():
        selects = f"f1p{line} f1n{line} f2p{line} f2n{line}"
        for bit in "ml" if muxes else "":
            lines.append(f"xmux{line}{bit} vcc 0 vbt {static} {selects} {ckp} {ckn} dp{line}{bit} dn{line}{bit} mux4_cml")
    inputs = " ".join(["high low"] * 8)
    lines += [
        "",
        "* selector_main with the main tap, its tail_dac, its pads and the channel's 100 ohm",
        f"xmain vcc 0 vbt ck0p ck0n ck90p ck90n {inputs} mop mon lop lon selector_main",
        "xtap vcc 0 mop mon lop lon padp padn tm tl tap_output nx=4",
        dac_line(supply),
        "xpads vcc 0 padp padn output_network",
        "rfar padp padn 100",
        "",
    ]
    if start:
        lines += [
            "* static run: a 5 ps step limit, and only its last points written",
            ".control",
            "set filetype=ascii",
            f"tran 1p {START_STOP * 1e9:.4f}n {(START_STOP - 10e-12) * 1e9:.4f}n 5p",
            f"write {START_OUTPUT}",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"
    lines += nodeset_lines(nodesets, settled)
    vectors = [f"v({n})" for n in SIDE + LATCH + MAIN + PROBES + main_loads(main_netlist)]
    tails = list(TAILS.values())
    if lane_steps:
        lines += [
            "* the lane's time-step control: no TMAX, two 50 GHz sines in quadrature (from time 0, which",
            "* holds the lane's phase against the clocks, as START is a whole number of their periods)",
            "vlimit limit 0 SIN(0 1 50e9 0)",
            "climit limit 0 1p",
            "vlimitq limitq 0 SIN(0 1 50e9 0 0 90)",
            "climitq limitq 0 1p",
            "",
        ]
    tran = (f"tran 1p {STOP * 1e9:.4f}n {BEGIN * 1e9:.4f}n 1n" if lane_steps
            else f"tran 0.5p {STOP * 1e9:.4f}n {BEGIN * 1e9:.4f}n 1p")
    lines += [
        ".control",
        f"save {' '.join(vectors + tails)}",
        tran,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {OUTPUT} {' '.join(vectors + tails)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nodeset_lines(nodesets, settled):
    """Nodesets: the start-up run's node voltages, with the settled bias on the bias and tail_dac nodes.

    Device-internal nodes (with #) and the start-up supply are left out."""
    values = {name: value for name, value in nodesets.items()
              if "#" not in name and name != START_SUPPLY and not name.startswith(BIAS_NODES)}
    values.update({name: value for name, value in settled.items() if "#" not in name and name.startswith(BIAS_NODES)})
    for name in ("vbt", "vbd"):
        if name not in values:
            raise ValueError(f"no settled {name} for the nodesets")
    names = sorted(values)
    return [".nodeset " + " ".join(f"v({name})={values[name]:.6g}" for name in names[i:i + 8])
            for i in range(0, len(names), 8)] + [""]


def raw_values(path, kind=None):
    """Variables at the last point of an ASCII raw file, keyed by bare name, only those of kind if given."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        variables = [lines[first + i].split() for i in range(count)]
        values = [line.split() for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ASCII raw file ({error})") from None
    if not values or len(values) % count:
        raise ValueError(f"{path}: {len(values)} value lines for {count} variables")
    last = values[-count:]
    try:
        numbers = [float(last[0][1])] + [float(fields[0]) for fields in last[1:]]
    except (ValueError, IndexError):
        raise ValueError(f"{path}: garbled last point") from None
    return {bare(name): value for (_, name, sort), value in zip(variables, numbers) if kind in (None, sort)}


def bare(name):
    """A vector's name without ngspice's v( ) or i( ) around it: v(vbt) is vbt, i(@m[ids]) is @m[ids]."""
    name = name.lower()
    if name.startswith(("v(", "i(")) and name.endswith(")"):
        return name[2:-1]
    return name


def run_ngspice(folder, deck, log, output):
    """Run a deck; a failed run or a missing output ends the bench."""
    (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=folder, stdout=subprocess.DEVNULL, check=False)
    text = (folder / log).read_text(errors="replace") if (folder / log).exists() else ""
    failed = ("simulation(s) aborted", "Timestep too small", "singular matrix", "doAnalyses: iteration limit")
    if result.returncode != 0 or any(word in text for word in failed):
        sys.exit(f"win_tb: ngspice failed on {deck}, see {folder / log}")
    if not (folder / output).is_file():
        sys.exit(f"win_tb: ngspice wrote no {output}, see {folder / log}")


def settled_bias(folder):
    """The bias operating point of a run folder: node voltages and the tails' settled values."""
    values = json.loads((Path(folder) / SETTLED).read_text())
    missing = [name for name in TAILS if name not in values["tails"]]
    if missing:
        raise ValueError(f"{folder / SETTLED}: no settled {', '.join(missing)}")
    return values


# ---------------------------------------------------------------- measurement

def read_output(path):
    with Path(path).open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"garbled {path}")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def crossings(time, signal):
    """Times where signal rises through zero, linearly interpolated."""
    above = signal > 0
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 - s0 * (t1 - t0) / (s1 - s0)


def window_starts(time, windows, begin):
    """(time, j) of every window start after begin: where windows[j] rises through windows[j-1].

    A rise closer than a quarter UI to the one before of the same window (a wiggle about the
    crossing) counts once, at its first crossing."""
    starts = []
    for j in range(4):
        rises = crossings(time, windows[j] - windows[(j - 1) % 4])
        kept = []
        for t in rises:
            if not kept or t - kept[-1] > UI / 4:
                kept.append(t)
        starts += [(t, j) for t in kept if t >= begin]
    return sorted(starts)


def window_lengths(starts):
    """Lengths of each window j, from its start to the start of the next window.

    The windows must come in the order 0, 1, 2, 3; anything else raises ValueError."""
    lengths = {j: [] for j in range(4)}
    for (t, j), (t_next, j_next) in zip(starts, starts[1:]):
        if j_next != (j + 1) % 4:
            raise ValueError(f"window {j_next} follows window {j} at {t_next * 1e12:.1f} ps")
        lengths[j].append(t_next - t)
    return lengths


def skews(main, side):
    """Start of each selector_main window minus the nearest side-tap start of the same window."""
    found = []
    for t, j in main:
        near = [s for s, k in side if k == j and abs(s - t) < UI / 2]
        if near:
            found.append(t - near[0])
    if not found:
        raise ValueError("no selector_main window start near a side-tap start")
    return found


def edge_times(time, positive, negative, begin):
    """Rising and falling crossings of positive - negative after begin."""
    diff = positive - negative
    return ([t for t in crossings(time, diff) if t >= begin], [t for t in crossings(time, -diff) if t >= begin])


def figures(wave):
    time = wave["time"]
    result = {}
    for label, names in (("side", SIDE), ("latch", LATCH), ("main", MAIN)):
        starts = window_starts(time, [wave[f"v({n})"] for n in names], BEGIN)
        lengths = window_lengths(starts)
        result[label] = {"starts": starts, "lengths": {j: np.array(v) for j, v in lengths.items()}}
    result["skew"] = np.array(skews(result["main"]["starts"], result["side"]["starts"]))
    # the same at the loads l0 to l3 (window j starts where l(j) rises through l(j-1)), to show
    # how much of the skew is made before the window followers
    loads = {}
    for label, names in (("side", [f"xclock.l{j}" for j in range(4)]),
                         ("main", [n[2:-1] for n in wave if n.startswith("v(xmain.xwindows")])):
        if len(names) == 4:
            loads[label] = window_starts(time, [wave[f"v({n})"] for n in sorted(names)], BEGIN)
    if len(loads) == 2:
        result["load_skew"] = np.array(skews(loads["main"], loads["side"]))
    result["latch_skew"] = np.array(skews(result["latch"]["starts"], result["side"]["starts"]))
    # clock path delays: the phase followers' differential crossings after the bench phases at the pins
    delays = {}
    for stem in ("0", "90"):
        pins = edge_times(time, wave[f"v(ck{stem}p)"], wave[f"v(ck{stem}n)"], BEGIN)
        followers = edge_times(time, wave[f"v(xclock.e{stem}p)"], wave[f"v(xclock.e{stem}n)"], BEGIN)
        for edge, (a, b) in (("rise", (pins[0], followers[0])), ("fall", (pins[1], followers[1]))):
            pairs = [(y - x) for x in a for y in b if 0 <= y - x < UI]
            delays[f"ck{stem} {edge}"] = float(np.mean(pairs)) if pairs else float("nan")
    result["follower_delay"] = delays
    return result


def tail_deviations(wave, settled, begin=BEGIN):
    """Each tail's settled value and its lowest and highest value over the measured periods, relative to it."""
    time = wave["time"]
    kept = time >= begin
    if not kept.any():
        raise ValueError("no points in the measured periods")
    result = {}
    bare_names = {bare(key): key for key in wave}
    for name, vector in TAILS.items():
        key = bare_names.get(bare(vector))
        if key is None:
            raise ValueError(f"no {vector} in the run")
        value = settled[name]
        if not value:
            raise ValueError(f"settled {name} is zero")
        trace = wave[key][kept]
        result[name] = (value, trace.min() / value - 1, trace.max() / value - 1)
    return result


def report(folder):
    wave = read_output(Path(folder) / OUTPUT)
    result = figures(wave)
    tails = tail_deviations(wave, settled_bias(folder)["tails"])
    result["tails"] = tails
    lines = []
    for label, title in (("side", "clock_buffer w0..w3"), ("latch", "clock_buffer wl0..wl3"),
                         ("main", "selector_main w0..w3")):
        lengths = result[label]["lengths"]
        text = ", ".join(f"w{j} {np.mean(v) * 1e12:.2f}" for j, v in lengths.items())
        spread = max(np.ptp(v) for v in lengths.values() if len(v)) * 1e12
        every = np.concatenate([v for v in lengths.values()])
        lines.append(f"{title}: {text} ps (shortest {every.min() * 1e12:.2f}, longest {every.max() * 1e12:.2f}, "
                     f"spread within a window {spread:.2f} ps, {len(every)} windows)")
    skew = result["skew"] * 1e12
    lines.append(f"selector_main minus side windows: {skew.min():.2f} to {skew.max():.2f} ps (mean {skew.mean():.2f})")
    if "load_skew" in result:
        load = result["load_skew"] * 1e12
        lines.append(f"selector_main minus clock_buffer at the loads l0..l3: {load.min():.2f} to {load.max():.2f} ps")
    latch = result["latch_skew"] * 1e12
    lines.append(f"latch windows minus side windows: {latch.min():.2f} to {latch.max():.2f} ps")
    lines.append("phase follower delay (pins to e0/e90): " + ", ".join(
        f"{k} {v * 1e12:.2f} ps" for k, v in result["follower_delay"].items()))
    units = {"vbt": ("V", 1), "tm": ("mA", 1e3), "tl": ("mA", 1e3)}
    lines.append("tails over the measured periods against the settled bias: " + ", ".join(
        f"{name} {value * units[name][1]:.4g} {units[name][0]} {low * 100:+.3f}% to {high * 100:+.3f}%"
        for name, (value, low, high) in tails.items()))
    worst = max(max(abs(low), abs(high)) for _, low, high in tails.values())
    lines.append(f"tails within {TAIL_LIMIT * 100:.0f}% of settled: {'met' if worst <= TAIL_LIMIT else 'MISSED'}")
    every = np.concatenate([np.concatenate(list(result[k]["lengths"].values())) for k in ("side", "main")]) * 1e12
    ok = (every.min() >= WINDOW_LIMIT_PS[0] and every.max() <= WINDOW_LIMIT_PS[1]
          and np.max(np.abs(skew)) <= SKEW_LIMIT_PS)
    lines.append(f"windows {WINDOW_LIMIT_PS[0]} to {WINDOW_LIMIT_PS[1]} ps and skew within {SKEW_LIMIT_PS} ps: "
                 f"{'met' if ok else 'MISSED'}")
    print("\n".join(lines))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--main", type=Path, help="selector_main netlist (extracted) in place of circuits/selector_main.spice")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", help="cell decks")
    parser.add_argument("--run", type=Path, help="run folder, build/win_tb/CORNER by default")
    parser.add_argument("--lane-steps", action="store_true",
                        help="the lane's time-step control (50 GHz limiter, no TMAX) in place of a 1 ps TMAX")
    parser.add_argument("--no-mux", action="store_true",
                        help="leave the eight mux4_cml off kp and kn (they do not move the windows), for a quick look")
    parser.add_argument("--ck90-error", type=float, default=0.0, metavar="PS",
                        help="start ck90 this many ps late (negative: early), to see a quadrature error")
    parser.add_argument("--report", type=Path, metavar="RUN", help="report a finished run only")
    args = parser.parse_args()
    if args.report:
        report(args.report)
        return
    folder = args.run or ROOT / "build" / "win_tb" / args.corner
    corner_header.write(args.corner, folder)
    header = folder.resolve() / "corner.spice"
    cells = args.circuits.resolve()
    main_netlist = (args.main or args.circuits / "selector_main.spice").resolve()
    began = clock_time.time()

    (folder / BIAS_DECK).write_text(bias_deck_text(header, cells))
    run_ngspice(folder, BIAS_DECK, BIAS_LOG, f"{Path(BIAS_DECK).stem}.raw")
    try:
        bias = raw_values(folder / f"{Path(BIAS_DECK).stem}.raw")
        settled = {"nodes": raw_values(folder / f"{Path(BIAS_DECK).stem}.raw", "voltage"),
                   "tails": {name: bias[bare(vector)] for name, vector in TAILS.items()}}
    except (ValueError, KeyError) as error:
        sys.exit(f"win_tb: no settled bias, {error}")
    (folder / SETTLED).write_text(json.dumps(settled, indent=1))
    options = dict(lane_steps=args.lane_steps, muxes=not args.no_mux, ck90_error=args.ck90_error * 1e-12)

    (folder / START_DECK).write_text(deck_text(header, cells, main_netlist, start=True, **options))
    run_ngspice(folder, START_DECK, START_LOG, START_OUTPUT)
    try:
        nodesets = raw_values(folder / START_OUTPUT, "voltage")
    except ValueError as error:
        sys.exit(f"win_tb: no start-up state, {error}")

    (folder / DECK).write_text(deck_text(header, cells, main_netlist, nodesets=nodesets, settled=settled["nodes"],
                                         **options))
    run_ngspice(folder, DECK, LOG, OUTPUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"win_tb {args.corner}, selector_main from {main_netlist.name}: ngspice {cpu.ru_utime + cpu.ru_stime:.0f} CPU s, "
          f"{clock_time.time() - began:.0f} s wall")
    report(folder)


if __name__ == "__main__":
    main()
