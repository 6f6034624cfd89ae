#!/usr/bin/env python3
"""Transistor lane: PRBS13 from d[] through pads and channel to the far-end bench receiver."""
import argparse
import json
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner_header, lanemeasure, stimulus  # noqa: E402
from benches.stimulus import spice_time  # noqa: E402
from model import channel  # noqa: E402

UI = 62.5e-12
WORD_NS = 4.0
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
VENV_PYTHON = ROOT / ".venv" / "bin" / "python3"

TAPS = ["m3", "m2", "m1", "0", "p1"]
TAP_NAMES = {"m3": "c(-3)", "m2": "c(-2)", "m1": "c(-1)", "0": "c(0)", "p1": "c(1)"}
SWING = {"short": 1, "long": 0}
TRIM_ZERO = 8
CODES_RECORD = ROOT / "model" / "trained_codes.json"
CODES_ABOUT = ("Tap codes that tx_logic's training reached at the typical corner, on the model built from "
               "the transistor driver's block decks (the lane bench's loop, benches/lane.py --corner typical "
               "--write-codes, which reads the schematic main-tap selector when run outside signoff); generated, "
               "not edited. The lane bench trains again at every corner and uses its own corner's codes.")

# No operating point of the whole lane converges, so the run starts from uic with the supplies
# ramping and every clock and data source held until the bias has settled. vbd carries the tail
# DAC references (about 16 pF) and settles within 1% in 242 ns (fast) to 350 ns (slow).
SETTLE = 360e-9

# Steps of 6 ps or more across a CML latch's regeneration make Newton throw its nodes tens of volts
# off, and ngspice never recovers from that iterate. A fixed TMAX would also hold the static
# settling to that step, so from the clocks' start two capacitors on their own sines in quadrature
# bound the truncation-error steps instead: 50 GHz (2.7 ps) over the first START_SPAN and 40 GHz
# (3.4 ps) after it. A 40 GHz pair from the start stopped the slow corner 78 ps after the clocks'
# start once the c(1) tap carried current. After the start it moved the eye by 0.2 mV at most and
# rlm_pads by 0.0007 at the four corners, for 11 to 14% less CPU.
START_LIMIT_HZ = 50e9
START_SPAN = 500e-12
STEP_LIMIT_HZ = 40e9

# Launch to far pad, in symbols: CMOS 4:1, CML 4:1, latch, selector, output and channel.
# 48 at typical and fast, 52 at slow and slow_cold, searched four symbols either side.
LATENCY_SEARCH = range(44, 57)

# Launch to the main tap's pre-drivers and to the pads, which lead the far end by the channel
# (35 to 40 symbols). The top stays within LATENCY_SEARCH, because the run stops there.
STAGE_SEARCH = range(24, 57)

FIRST_COMPARED = stimulus.FIRST_COMPARED
COMPARED = stimulus.COMPARED

# The pads' level fit spans three symbols after each one, for c(-3) to c(-1), and three before it,
# for c(1) and the pads' tail. At typical, spans of two to six a side moved the ratio by 0.007 at
# most and the 5.8 mV rms residual by 0.6 mV, so we keep the unknowns few. Every symbol from
# FIRST_COMPARED to the end of the run is fitted.
RLM_PRE = 3
RLM_POST = 3

# Each d bit comes from a PWL source through the drive resistance of a kit sg13g2_buf_2. In the
# kit's typical Liberty its rise and fall delays grow by 1.40 and 1.13 ns/pF of load, and its
# 20-80% transitions by 2.02 and 1.52 ns/pF, which an RC edge gives with 1.46 and 1.10 kohm.
# Both readings average 1.3 kohm.
DATA_SOURCE_OHM = 1300
DATA_EDGE = 30e-12

# tx_logic sends d[63:0] (windows 0 and 1) on clk250's falling edge 2 ns before the rising edge
# that sends d[127:64] (windows 2 and 3) of the same half. Each part reaches the pins its arrival
# after that edge at tx_logic's clk250 port, which is the clk250 source here, so the bench's
# clock buffers sit in the slice's clock path as in flow/slice.sdc. The arrival is taken from the
# source's 50% point to the ramp's, and the resistor's RC into the pin (about 10 ps) comes on top.
EARLY_BITS = 64
FALLING_LEAD = 2e-9

# Arrivals from the falling and from the rising edge by process: at ss the slow Liberty's latest,
# at ff the fast Liberty's earliest, at tt their mean. They come from the flow bench's routed
# tx_logic (benches/flow.py under `signoff sim signoff/lane.toml flow` on 3ce412c, 5% derate
# included), d[63:0] from the falling edge and d[127:64] from the rising edge.
ROUTED_ARRIVAL = {
    "ss": (1.332e-9, 1.331e-9),
    "tt": (0.895e-9, 0.882e-9),
    "ff": (0.457e-9, 0.433e-9),
}
ARRIVAL_SOURCE = "the flow bench's routed logic"
DATA_ARRIVAL = ROUTED_ARRIVAL


def data_arrival(corner):
    """d[63:0]'s arrival after clk250's falling edge and d[127:64]'s after its rising edge, at the
    corner's process."""
    process = corner_header.corner(corner).get("process")
    if process not in DATA_ARRIVAL:
        raise SystemExit(f"lane: no d[] arrival for corner {corner} (process {process})")
    return DATA_ARRIVAL[process]


def sent_symbols():
    return stimulus.lane_symbols()


def compared_span():
    return stimulus.compared_span()


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    return config["library"]["cells"]


def pwl(times_values):
    return " ".join(f"{spice_time(time)} {value}" for time, value in times_values)


def data_sources(words, vdd, settle, arrival):
    """One PWL source and series resistor per d bit. Word w's d[127:64] arrives arrival[1] after the
    clk250 rising edge w, and its d[63:0] arrival[0] after the falling edge 2 ns before it."""
    early, late = arrival
    lines = [f"* d[] through {DATA_SOURCE_OHM} ohm, the drive of sg13g2_buf_2, d[63:0] from clk250's "
             f"falling edge {spice_time(early)} after it, d[127:64] from its rising edge {spice_time(late)} after it"]
    for index in range(words.shape[1]):
        first = settle - FALLING_LEAD + early if index < EARLY_BITS else settle + late
        corners = stimulus.line_corners(words[:, index], vdd, first, WORD_NS * 1e-9, DATA_EDGE)
        lines.append(f"vd{index} ds{index} 0 PWL({pwl(corners)})")
        lines.append(f"rd{index} ds{index} d{index} {DATA_SOURCE_OHM}")
    return lines


def clock_sources(settle):
    period = 4 * UI
    late = settle + UI
    high = spice_time(period / 2 - 25e-12)
    lines = [
        "* 4 GHz clocks, 50 ohm source, 25 ps edges",
        f"vck0p ck0ps vcc PULSE(-0.4 0 {spice_time(settle)} 25p 25p {high} {spice_time(period)})",
        f"vck0n ck0ns vcc PULSE(0 -0.4 {spice_time(settle)} 25p 25p {high} {spice_time(period)})",
        f"vck90p ck90ps vcc PULSE(-0.4 0 {spice_time(late)} 25p 25p {high} {spice_time(period)})",
        f"vck90n ck90ns vcc PULSE(0 -0.4 {spice_time(late)} 25p 25p {high} {spice_time(period)})",
    ]
    lines += [f"rs{name} {name}s {name} 50" for name in ("ck0p", "ck0n", "ck90p", "ck90n")]
    lines += [
        "* CMOS clocks through kit buffers",
        f"vclk250 clk250s 0 PULSE(0 {{vdd}} {spice_time(settle)} 30p 30p 1.97n 4n)",
        f"vclk1g clk1gs 0 PULSE(0 {{vdd}} {spice_time(settle)} 30p 30p 0.47n 1n)",
        "xbclk250 clk250 clk250s vdd 0 sg13g2_buf_4",
        "xbclk1g clk1g clk1gs vdd 0 sg13g2_buf_8",
    ]
    return lines


def static_pins(codes, trim, swing):
    """Static pins as (net, level) pairs, in tx_slice's port order: codes, trim and swing, then the
    trim ladder and comparator held in mission mode."""
    pins = []
    for tap in TAPS:
        pins += [(f"code_{tap}_{bit}", codes[tap] >> bit & 1) for bit in range(6)]
    pins += [(f"trim{bit}", trim >> bit & 1) for bit in range(5)]
    pins += [("swing", swing)]
    pins += [(f"tap_select{bit}", 0) for bit in range(7)]
    pins += [(f"trim_mode{bit}", 0) for bit in range(2)]
    # cmp_offset is offset binary, 16 adds nothing
    pins += [(f"cmp_offset{bit}", 16 >> bit & 1) for bit in range(5)]
    return pins + [("cmp_clk", 0)]


TIE_NETS = ("tie_low", "tie_high")


def tie_cells():
    # Static pins sit on two named nets, one kit tie cell each. A pin tied to vdd in the slice's
    # call would float: ngspice detaches nodes named like a .param past the call's 100th node.
    return ["* static pins through kit tie cells",
            f"xtie_low {TIE_NETS[0]} vdd 0 sg13g2_tielo",
            f"xtie_high {TIE_NETS[1]} vdd 0 sg13g2_tiehi"]


def slice_instance(codes, trim, swing):
    ports = ["vcc", "vdd", "0"] + [f"d{index}" for index in range(128)]
    ports += ["clk250", "clk1g", "ck0p", "ck0n", "ck90p", "ck90n"]
    ports += [TIE_NETS[level] for _, level in static_pins(codes, trim, swing)]
    ports += ["cmp_out", "iref", "padp", "padn"]
    lines = ["xslice " + " ".join(ports[:3])]
    for start in range(3, len(ports), 16):
        lines.append("+ " + " ".join(ports[start:start + 16]))
    lines[-1] += " tx_slice"
    load = ["* cmp_out into the trim logic's input", "xload_cmp cmp_load cmp_out vdd 0 sg13g2_buf_1"]
    return tie_cells() + lines + load


LISTING = "listing.txt"

SIDE_WINDOWS = "xslice.w"
MAIN_WINDOWS = "xslice.xdriver.xselmain.w"

SAVED_LINES = [f"{kind}{side}{line}{bit}" for kind in ("d", "l") for line in range(4)
               for bit in ("m", "l") for side in ("p", "n")]
SAVED_TAILS = [f"{kind}{tap}" for tap in TAPS for kind in ("tm", "tl")]
SAVED_PREDRIVERS = ["pp0m", "pn0m", "pp0l", "pn0l"]


def saved_vectors():
    vectors = ["v(farp)", "v(farn)", "v(padp)", "v(padn)"]
    # selector_main's windows carry the names w0 to w3 in the schematic and, from the labels on
    # their tracks, in the extraction
    vectors += [f"v({prefix}{window})" for prefix in (SIDE_WINDOWS, MAIN_WINDOWS) for window in range(4)]
    vectors += [f"v(xslice.{name})" for name in SAVED_LINES]
    vectors += [f"v(xslice.xdriver.{name})" for name in SAVED_TAILS + SAVED_PREDRIVERS]
    return vectors + ["v(xslice.vbd)", "v(xslice.vbt)"]


def deck(header, netlist, channel_file, words, vdd, vcc, settings, stop):
    """settings: preset name, codes, trim code, swing bit and the d[] arrivals (data_arrival)."""
    preset = settings["preset"]
    vectors = saved_vectors()
    text = [
        f"* ingtapdriver lane, {preset} preset, PRBS13 through the short channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'tx_slice.spice'}",
        f".include {STDCELL}",
        f".include {channel_file}",
        f".param vdd={vdd} vcc={vcc}",
        "* A hard supply step stalls the solver, and so did a 100 ps ramp at slow_cold (on the",
        "* c(-3) output pair at the ramp's end), so the supplies ramp over 2 ns",
        "vvcc vcc 0 PWL(0 0 2n {vcc})",
        "vvdd vdd 0 PWL(0 0 2n {vdd})",
        "* 100 uA reference from a source with 1 Mohm of output resistance",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
    ]
    text += clock_sources(SETTLE) + data_sources(words, vdd, SETTLE, settings["arrival"])
    text += slice_instance(settings["codes"], settings["trim"], settings["swing"])
    text += [
        "* short channel and the bench receiver",
        "xchannel padp padn farp farn channel_short",
        "cfarp farp 0 200f",
        "cfarn farn 0 200f",
        "rfar farp farn 100",
    ]
    text += step_limiter() + [
        "* At 110 C with vcc 2.625 V the first steps after the clocks' start reached 5 ps before the",
        "* pair above took hold, and VBIC returned NaN. A breakpoint every picosecond carries the run",
        "* over the first 50 ps of clocks and a damped 200 GHz sine over the first 400 ps.",
        # ngspice weighs the sine's truncation error against its own charge, so the sine holds the
        # step near 0.6 ps at any amplitude until its charge on 1 pF falls below chgtol (10 mV), and
        # under the pair's 2.7 ps until it is down to about 0.13 mV. Damping of 2.25e10/s gets there
        # 400 ps after the clocks' start, where 5e9/s took 1.8 ns.
        f"vlimitd limitd 0 SIN(0 1 200e9 {spice_time(SETTLE)} 2.25e10)",
        "climitd limitd 0 1p",
        "vbreak brk 0 PWL(" + " ".join(f"{spice_time(SETTLE + k * 1e-12)} {k % 2}m" for k in range(50)) + ")",
        "rbreak brk 0 1k",
        "* only the measured nodes are kept, not every node at every time point",
        f".save {' '.join(vectors)}",
        f".tran 1p {stop:.4e} {SETTLE:.4e} 1n uic",
        ".control",
        "set num_threads=1",
        "* KLU is safe here because the run starts from uic, with no operating point",
        "option klu",
        "* the expanded netlist is checked for braced nodes after the run, to spare a second parse.",
        "* ngspice cuts listed lines at 4 kB, which shortens only the kit's model cards.",
        f"listing expand > {LISTING}",
        "run",
        "rusage everything",
        "* steps well under 1 ps at 360 ns need more than wrdata's six digits to keep time rising",
        "set numdgt=12",
        "set wr_vecnames",
        f"wrdata lane.dat {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def step_limiter():
    """Sine pairs on 1 pF, connected to nothing else: START_LIMIT_HZ over the clocks' first
    START_SPAN, STEP_LIMIT_HZ after it."""
    switch = SETTLE + START_SPAN
    gates = {"start": f"0 0 {spice_time(SETTLE)} 0 {spice_time(SETTLE + 1e-12)} 1 {spice_time(switch)} 1 "
                      f"{spice_time(switch + 1e-12)} 0",
             "run": f"0 0 {spice_time(switch)} 0 {spice_time(switch + 1e-12)} 1"}
    text = ["* step limiter for the clocked part of the run, connected to nothing else"]
    for name, frequency in (("start", START_LIMIT_HZ), ("run", STEP_LIMIT_HZ)):
        text.append(f"vgate{name} gate{name} 0 PWL({gates[name]})")
        for phase, function in (("", "sin"), ("q", "cos")):
            text += [f"blimit{name}{phase} limit{name}{phase} 0 v = v(gate{name}) * "
                     f"{function}({2 * np.pi * frequency:.6e} * (time - {SETTLE:.6e}))",
                     f"climit{name}{phase} limit{name}{phase} 0 1p"]
    return text


def check_static_pins(folder):
    """Fail when the expanded netlist holds a node in braces, which nothing drives."""
    listing = folder / LISTING
    if not listing.is_file():
        sys.exit(f"lane: ngspice wrote no netlist listing {listing}")
    try:
        found = lanemeasure.braced_nodes(listing.read_text(errors="replace").splitlines())
    except ValueError as error:
        sys.exit(f"lane: {listing}: {error}")
    listing.unlink()
    if found:
        device, node = found[0]
        sys.exit(f"lane: {len(found)} device pins on undriven nodes in braces, first {node} on {device}")


def run_ngspice(folder, deck_name, output):
    log = (folder / f"{Path(deck_name).stem}.log").resolve()
    (folder / LISTING).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck_name, "-o", str(log)], cwd=folder)
    if result.returncode == 0 or (folder / LISTING).is_file():
        check_static_pins(folder)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text:
        sys.exit(f"lane: ngspice failed, see {log}")
    if not (folder / output).exists():
        sys.exit(f"lane: ngspice wrote no {output}, see {log}")


def window_starts(time, waves, begin, end, prefix=SIDE_WINDOWS):
    starts = []
    for window in range(4):
        previous = (window - 1) % 4
        difference = waves[f"v({prefix}{window})"] - waves[f"v({prefix}{previous})"]
        rising = lanemeasure.crossings(time, difference, 0.0, +1)
        moments = [group[0] for group in lanemeasure.clusters(rising, 0.25 * UI)]
        starts += [(moment, window) for moment in moments if begin <= moment <= end]
    return sorted(starts)


def line_transitions(time, waves, begin, end):
    transitions = {}
    for kind in ("d", "l"):
        for line in range(4):
            for bit in ("m", "l"):
                positive = waves[f"v(xslice.{kind}p{line}{bit})"]
                negative = waves[f"v(xslice.{kind}n{line}{bit})"]
                # Every crossing counts, so ringing about zero near a window edge shows as lost margin
                moments = lanemeasure.crossings(time, positive - negative, 0.0, 0)
                transitions[f"{kind.upper()}{line}{bit}"] = moments[(moments >= begin) & (moments <= end)]
    return transitions


def output_vce(waves):
    pairs = {}
    for tap in TAPS:
        for kind in ("tm", "tl"):
            for pad in ("padp", "padn"):
                pairs[f"{kind}{tap}/{pad}"] = (waves[f"v({pad})"], waves[f"v(xslice.xdriver.{kind}{tap})"])
    return pairs


def plot_eye(time, far, first_time, symbols, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Two-UI traces on a uniform grid, centred on the sampling instant
    steps = 64
    grid = first_time - UI + np.arange(symbols * steps) * UI / steps
    grid = grid[grid + 2 * UI <= time[-1]]
    traces = np.interp(grid, time, far)
    count = (len(grid) - 2 * steps) // steps
    phase = np.arange(2 * steps) / steps - 1
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for index in range(count):
        segment = traces[index * steps:index * steps + 2 * steps]
        axes.plot(phase, 1e3 * segment, color="tab:blue", alpha=0.25, linewidth=0.6)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def stage_errors(time, waves, msb, lsb, levels, start_time):
    """Wrong bits or symbols at each stage in signal order (D lines, L lines, main-tap pre-drivers,
    pads), and the pads' alignment."""
    line_search = range(0, 12)
    stages = []
    for kind, name in (("d", "D lines"), ("l", "L lines")):
        errors = 0
        for line in range(4):
            for bit, sent in (("m", msb), ("l", lsb)):
                wave = waves[f"v(xslice.{kind}p{line}{bit})"] - waves[f"v(xslice.{kind}n{line}{bit})"]
                errors += lanemeasure.bit_errors(time, wave, 4 * UI, sent[line::4], start_time, line_search).errors
        stages.append((name, errors))
    errors = 0
    for bit, sent in (("m", msb), ("l", lsb)):
        wave = waves[f"v(xslice.xdriver.pp0{bit})"] - waves[f"v(xslice.xdriver.pn0{bit})"]
        errors += lanemeasure.bit_errors(time, wave, UI, sent, start_time, STAGE_SEARCH).errors
    stages.append(("pre-drivers", errors))
    near = waves["v(padp)"] - waves["v(padn)"]
    pads = lanemeasure.align_and_compare(time, near, UI, levels, start_time, STAGE_SEARCH)
    stages.append(("pads", pads.symbol_errors))
    return stages, pads


def start_state(time, waves, vcc, start_time):
    """Pad drops and bias lines when the compared data start, to tell a starved stage from a timing fault."""
    def at(name):
        return float(np.interp(start_time, time, waves[name]))
    return (f"pads {1e3 * (vcc - at('v(padp)')):.1f} and {1e3 * (vcc - at('v(padn)')):.1f} mV below vcc, "
            f"vbd {at('v(xslice.vbd)'):.4f} V, vbt {at('v(xslice.vbt)'):.4f} V")


def d_lines(time, waves):
    lines = {}
    for line in range(4):
        for bit in ("m", "l"):
            wave = waves[f"v(xslice.dp{line}{bit})"] - waves[f"v(xslice.dn{line}{bit})"]
            lines[f"D{line}{bit}"] = (time, wave)
    return lines


def pad_levels(time, waves, pads, sent, start_time):
    """Fit of the pads' levels on every symbol from FIRST_COMPARED whose sampling instant the run
    holds, and that instant in UI from start_time."""
    near = waves["v(padp)"] - waves["v(padn)"]
    position = lanemeasure.centred_position(time, near, UI, pads, start_time)
    last = min(len(sent) - 1 - RLM_PRE, FIRST_COMPARED + int((time[-1] - start_time) / UI - position))
    symbols = np.arange(FIRST_COMPARED, last + 1)
    instants = start_time + (symbols - FIRST_COMPARED + position) * UI
    samples = np.interp(instants, time, near)
    return lanemeasure.fit_levels(samples, sent, FIRST_COMPARED, RLM_PRE, RLM_POST), position


def tightest_line(starts, main_starts, transitions):
    """Line margin on the side taps' windows and, for c(0)'s L reads, on selector_main's."""
    side = lanemeasure.line_margin(starts, UI, transitions)
    latched = {name: moments for name, moments in transitions.items() if name.startswith("L")}
    main = lanemeasure.line_margin(main_starts, UI, latched, lanemeasure.MAIN_FREE)
    if main.margin_ps < side.margin_ps:
        return main._replace(line=f"{main.line} on selector_main's windows")
    return side


def measure(folder, symbols, sent, start_time, stop, vcc, trim, plot, label):
    msb, lsb, levels = symbols
    time, waves = lanemeasure.read_wrdata(folder / "lane.dat")
    print(f"# at data start: {start_state(time, waves, vcc, start_time)}", file=sys.stderr)
    far = waves["v(farp)"] - waves["v(farn)"]
    result = lanemeasure.align_and_compare(time, far, UI, levels, start_time, LATENCY_SEARCH)
    opening = lanemeasure.eye(time, far, UI, result.aligned_levels, result.first_time)

    stages, pads = stage_errors(time, waves, msb, lsb, levels, start_time)
    stages.append(("far end", result.symbol_errors))
    print("# wrong bits or symbols: " + ", ".join(f"{name} {count}" for name, count in stages)
          + f"; first wrong stage: {lanemeasure.first_wrong_stage(stages) or 'none'}", file=sys.stderr)

    # Lines and windows are judged once the pipeline has filled
    starts = window_starts(time, waves, start_time, stop - UI)
    main_starts = window_starts(time, waves, start_time, stop - UI, MAIN_WINDOWS)
    begin, end = starts[4][0], starts[-5][0]
    judged = [start for start in starts if begin <= start[0] <= end]
    margin = tightest_line(starts, main_starts, line_transitions(time, waves, begin, end))
    lengths = lanemeasure.window_lengths(judged, UI)
    skew = lanemeasure.window_skew(judged, main_starts, UI)
    settling = lanemeasure.d_settle_margin(judged, UI, d_lines(time, waves))

    fit, position = pad_levels(time, waves, pads, sent, start_time)
    vce = lanemeasure.vce_max(output_vce(waves))
    figures = {
        "symbols": result.symbols,
        "symbol_errors": result.symbol_errors,
        "eye_height_mv": 1e3 * opening.smallest_height,
        "eye_width_ui": opening.smallest_width,
        "line_margin_ps": margin.margin_ps,
        "vce_max_v": vce.value,
        "window_min_ps": lengths.shortest_ps,
        "window_max_ps": lengths.longest_ps,
        "main_window_skew_ps": skew.largest_ps,
        "d_settle_margin_ps": settling.margin_ps,
        "rlm_pads": fit.ratio,
    }
    print(f"# latency {result.latency} symbols, phase {result.phase:.3f} UI, "
          f"tightest line {margin.line}, largest VCE on {vce.device}", file=sys.stderr)
    print(f"# shortest window w{lengths.shortest_window}, longest w{lengths.longest_window}; "
          f"selector_main's windows {skew.signed_ps:+.2f} ps from the side taps' at the start of w{skew.window}; "
          f"latest D settling {settling.line} before its {settling.read} read", file=sys.stderr)
    print(f"# rlm_pads at trim code {trim}: pad levels "
          + ", ".join(f"{1e3 * level:.1f}" for level in fit.levels)
          + f" mV fitted on {fit.samples} symbols, sampled at {position:.3f} UI in the middle of their "
          f"error-free span (search: latency {pads.latency}, phase {pads.phase:.3f} UI), "
          f"residual {1e3 * fit.residual:.2f} mV rms", file=sys.stderr)
    if plot:
        plot_eye(time, far, result.first_time + result.phase * UI, result.symbols, plot,
                 f"Far-end eye, short channel, {label}, transistors, {result.symbols} symbols")
    return figures


class CpuClock:
    """CPU seconds of this process and its children since the last reading."""

    def __init__(self):
        self.last = self.total()

    @staticmethod
    def total():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime

    def step(self, name):
        now = self.total()
        print(f"# {name}: {now - self.last:.0f} CPU s", file=sys.stderr)
        self.last = now


def block_model(folder, header, netlist, vcc, corner):
    """The driver's block decks at this corner and the model's pulses built from them."""
    from model import blocks

    run = folder / "blocks"
    run.mkdir(exist_ok=True)
    corner_header.write_spiceinit(run)
    pulses, checks, runs = blocks.simulate(header, netlist, vcc, run, corner)
    for check in checks:
        for text in check.failures():
            print(f"# block decks: {text}", file=sys.stderr)
    print("# pulses cut after the cursor window at " + ", ".join(
        f"{TAP_NAMES[tap]} {runs[tap].cut / UI:g} UI" for tap in TAPS), file=sys.stderr)
    path = folder / "pulses.npz"
    pulses.save(path)
    return pulses, path, runs


def main_tail(runs):
    """c(0)'s leftover after CUT_MIN: its largest rms in a UI, in percent of the peak."""
    from model import blocks

    first = int(round(blocks.CUT_MIN / UI))
    return 100 * float(np.max(runs["0"].leftover[first:]))


def model_figures(pulses, runs, corner):
    """COM on the long channel with the searched FIR, and the line figures, printed; then c(0)'s
    tail after CUT_MIN and COM of the same codes with c(0) cut at CUT_MIN and at CUT_MAX."""
    from benches import model as model_bench
    from model import blocks, link

    checks = [blocks.line_check(tap, pulses.time, pulses.taps[tap]) for tap in TAPS]
    result = model_bench.report(pulses, checks, corner)
    figures = {"main_tail_pct": main_tail(runs)}
    for length in (blocks.CUT_MIN, blocks.CUT_MAX):
        cut = blocks.main_cut_at(pulses, runs, length)
        figures[f"com_main_cut{length / UI:.0f}_db"] = link.com_db(cut, "long", result.codes)
    lanemeasure.print_figures(figures)


def trained_codes(pulses_path, folder, plot=None):
    """tx_logic's training around the model, both presets; the partner's trace goes to plot."""
    from benches import logic

    codes = logic.train(pulses_path, folder / "training")
    for preset, entry in codes.items():
        print(f"# trained {preset} preset: " + ", ".join(f"{TAP_NAMES[tap]} {entry['codes'][tap]}" for tap in TAPS)
              + f", {entry['figure']} {entry['value']:.2f}", file=sys.stderr)
    if plot:
        from benches import plot_training
        plot_training.plot(folder / "training", plot, "Training on the link model from the transistor driver's "
                           f"pulses (lane bench, {corner_label(folder)}, RTL in Icarus)")
    return codes


def corner_label(folder):
    return os.environ.get("SIGNOFF_CORNER", Path(folder).name)


def trim_code(folder, header, netlist, vdd, vcc):
    """tx_trim's trim sequence on the transistor output stage, DAC, bias, ladder and comparator."""
    from benches import rlm

    levels, values = rlm.trim_sequence(folder / "trim", header, netlist, vdd, vcc)
    ratios = rlm.figures(levels, values)
    print(f"# trim run: code {values['trim']}, timeout {values['timeout']}, {values['decisions']} decisions, "
          f"rlm {ratios['rlm_untrimmed']:.4f} untrimmed and {ratios['rlm_trimmed']:.4f} trimmed", file=sys.stderr)
    return values["trim"]


def recorded_codes(preset, path=CODES_RECORD):
    """One preset's codes from the committed record of training at typical."""
    try:
        codes = json.loads(Path(path).read_text())["presets"][preset]["codes"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"lane: no {preset} codes in {path}: {error}") from None
    if sorted(codes) != sorted(TAPS) or not all(isinstance(codes[tap], int) for tap in TAPS):
        raise SystemExit(f"lane: {path} gives no integer code for every tap of the {preset} preset")
    return codes


def write_codes(codes, path=CODES_RECORD):
    record = {"generated_by": CODES_ABOUT,
              "presets": {preset: {"channel": entry["channel"], "codes": entry["codes"],
                                   entry["figure"]: round(entry["value"], 2)} for preset, entry in codes.items()}}
    Path(path).write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    parser.add_argument("--plot", help="write the far-end eye to this PNG")
    parser.add_argument("--training-plot", help="write the training trace to this PNG")
    parser.add_argument("--model", action="store_true",
                        help="stop after the block decks, COM and the line figures")
    parser.add_argument("--write-codes", action="store_true",
                        help=f"write the trained codes to {CODES_RECORD.relative_to(ROOT)} and stop")
    args = parser.parse_args()
    try:
        import cocotb_tools  # noqa: F401
    except ImportError:
        if VENV_PYTHON.is_file() and Path(sys.prefix).resolve() != VENV_PYTHON.parents[1].resolve():
            os.execv(VENV_PYTHON, [str(VENV_PYTHON), __file__] + sys.argv[1:])
        sys.exit("lane: cocotb is not installed; run make venv")

    folder, header, netlist, vdd, vcc = corner_header.bench_setup("lane", args.corner, leaf_cells())
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    arrival = data_arrival(corner)
    clock = CpuClock()

    # Block decks, model and training at this corner
    try:
        pulses, pulses_path, runs = block_model(folder, header, netlist, vcc, corner)
    except Exception as error:
        sys.exit(f"lane: block decks failed, so the lane has no trained codes: {type(error).__name__}: {error}")
    clock.step("block decks")
    try:
        model_figures(pulses, runs, corner)
    except Exception as error:
        sys.exit(f"lane: COM search failed: {type(error).__name__}: {error}")
    clock.step("COM search")
    if args.model:
        return
    try:
        codes = trained_codes(pulses_path, folder, args.training_plot)
    except Exception as error:
        sys.exit(f"lane: training failed: {type(error).__name__}: {error}")
    clock.step("training")
    if args.write_codes:
        write_codes(codes)
        return

    # Trim, then the whole lane with the short preset's codes and the trim found
    try:
        trim = trim_code(folder, header, netlist, vdd, vcc)
    except Exception as error:
        sys.exit(f"lane: trim run failed: {type(error).__name__}: {error}")
    clock.step("trim run")
    settings = {"preset": "short", "codes": codes["short"]["codes"], "trim": trim, "swing": SWING["short"],
                "arrival": arrival}
    print(f"# d[63:0] {settings['arrival'][0] * 1e9:.2f} ns after clk250's falling edge, d[127:64] "
          f"{settings['arrival'][1] * 1e9:.2f} ns after its rising edge ({ARRIVAL_SOURCE}, {corner})", file=sys.stderr)

    msb, lsb, levels = sent_symbols()
    words = stimulus.word_bits(msb, lsb)
    channel_file = folder / "channel_short.spice"
    channel.write_spice("short", channel_file)
    start_time = SETTLE + FIRST_COMPARED * UI
    span = compared_span()
    compared = np.asarray(levels[span])
    stop = start_time + (LATENCY_SEARCH[-1] + len(compared) + 2) * UI
    (folder / "lane.sp").write_text(deck(header, netlist, channel_file, words, vdd, vcc, settings, stop))
    run_ngspice(folder, "lane.sp", "lane.dat")
    clock.step("lane deck")

    symbols = (np.asarray(msb[span]), np.asarray(lsb[span]), compared)
    figures = measure(folder, symbols, np.asarray(levels), start_time, stop, vcc, trim, args.plot,
                      f"short preset, {corner}")
    figures.update({f"code_{tap}": settings["codes"][tap] for tap in TAPS})
    figures["trim_code"] = trim

    # The model's eye for the same codes and symbols, and with c(0) cut short and long
    from model import agreement, blocks
    lengths = (blocks.CUT_MIN, blocks.CUT_MAX)
    try:
        eye_model = agreement.model_eye_mv(pulses, settings["codes"])
        eye_cuts = [agreement.model_eye_mv(blocks.main_cut_at(pulses, runs, length), settings["codes"])
                    for length in lengths]
    except Exception as error:
        lanemeasure.print_figures(figures)
        sys.exit(f"lane: model eye failed: {type(error).__name__}: {error}")
    figures["model_eye_mv"] = eye_model
    figures["model_eye_error_pct"] = lanemeasure.eye_error_pct(eye_model, figures["eye_height_mv"])
    for length, eye_cut in zip(lengths, eye_cuts):
        figures[f"model_eye_main_cut{length / UI:.0f}_error_pct"] = lanemeasure.eye_error_pct(
            eye_cut, figures["eye_height_mv"])
    clock.step("measurement and model eye")
    print(f"# model eye {eye_model:.2f} mV against {figures['eye_height_mv']:.2f} mV on transistors",
          file=sys.stderr)
    lanemeasure.print_figures(figures)


if __name__ == "__main__":
    main()
