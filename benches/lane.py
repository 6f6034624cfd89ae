#!/usr/bin/env python3
"""Transistor lane: PRBS13 from d[] through pads and channel to the far-end bench receiver."""
import argparse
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
from model import channel  # noqa: E402

UI = 62.5e-12
WORD_NS = 4.0
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Tail codes and swing bit of each preset
PRESETS = {
    "short": {"swing": 1, "codes": {"m3": 0, "m2": 0, "m1": 2, "0": 48, "p1": 0}},
    "long": {"swing": 0, "codes": {"m3": 0, "m2": 1, "m1": 10, "0": 35, "p1": 4}},
}
TAPS = ["m3", "m2", "m1", "0", "p1"]
TRIM_ZERO = 8

# No operating point of the whole lane converges, so the run starts from uic with the supplies
# ramping and every clock and data source held until the bias has settled. vbd carries the tail
# DAC references (about 16 pF) and settles within 1% in 242 ns (fast) to 350 ns (slow).
SETTLE = 360e-9

# Steps of 6 ps or more across a CML latch's regeneration make Newton throw its nodes tens of volts
# off, and ngspice never recovers from that iterate. A fixed TMAX would also hold the static
# settling to that step, so from the clocks' start two capacitors on their own 40 GHz sines in
# quadrature bound the truncation-error steps to about 3.4 ps instead (2.4 ps on average).
STEP_LIMIT_HZ = 40e9

# Launch to far pad, in symbols: CMOS 4:1, CML 4:1, latch, selector, output and channel.
# 48 at typical and 52 at slow_cold, searched a few symbols either side.
LATENCY_SEARCH = range(40, 61)

# Launch to the main tap's pre-drivers and to the pads, which lead the far end by the channel
STAGE_SEARCH = range(16, 61)

# The first half word fills the framing and the pipeline, so 128 symbols are compared from here
FIRST_COMPARED = 32
COMPARED = 128


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    return config["library"]["cells"]


def pwl(times_values):
    return " ".join(f"{time:.4e} {value}" for time, value in times_values)


def data_sources(words, vdd, settle):
    """One PWL source and one kit buffer per d bit; each word is launched 0.3 ns after its clk250 edge."""
    lines = []
    edge = 30e-12
    for index in range(words.shape[1]):
        points = [(0.0, 0.0)]
        level = 0.0
        for word, bits in enumerate(words[:, index]):
            start = settle + word * WORD_NS * 1e-9 + 0.3e-9
            target = vdd * float(bits)
            if target != level:
                points += [(start, level), (start + edge, target)]
                level = target
        lines.append(f"vd{index} ds{index} 0 PWL({pwl(points)})")
        lines.append(f"xdrv{index} d{index} ds{index} vdd 0 sg13g2_buf_2")
    return lines


def clock_sources(settle):
    period = 4 * UI
    late = settle + UI
    lines = [
        "* 4 GHz clocks, 50 ohm source, 25 ps edges",
        f"vck0p ck0ps vcc PULSE(-0.4 0 {settle:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
        f"vck0n ck0ns vcc PULSE(0 -0.4 {settle:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
        f"vck90p ck90ps vcc PULSE(-0.4 0 {late:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
        f"vck90n ck90ns vcc PULSE(0 -0.4 {late:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
    ]
    lines += [f"rs{name} {name}s {name} 50" for name in ("ck0p", "ck0n", "ck90p", "ck90n")]
    lines += [
        "* CMOS clocks through kit buffers",
        f"vclk250 clk250s 0 PULSE(0 {{vdd}} {settle:.4e} 30p 30p 1.97n 4n)",
        f"vclk1g clk1gs 0 PULSE(0 {{vdd}} {settle:.4e} 30p 30p 0.47n 1n)",
        "xbclk250 clk250 clk250s vdd 0 sg13g2_buf_4",
        "xbclk1g clk1g clk1gs vdd 0 sg13g2_buf_8",
    ]
    return lines


def static_pins(preset):
    """Code, trim and swing pins as (net, level) pairs, in tx_slice's port order."""
    settings = PRESETS[preset]
    pins = []
    for tap in TAPS:
        code = settings["codes"][tap]
        pins += [(f"code_{tap}_{bit}", code >> bit & 1) for bit in range(6)]
    pins += [(f"trim{bit}", TRIM_ZERO >> bit & 1) for bit in range(5)]
    return pins + [("swing", settings["swing"])]


def tie_cells(preset):
    # Every static pin has its own net and kit tie cell. A pin tied to vdd in the slice's call
    # would float: ngspice detaches nodes named like a .param past the call's 100th node.
    lines = ["* static pins through kit tie cells"]
    for net, level in static_pins(preset):
        cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
        lines.append(f"xtie_{net} {net} vdd 0 {cell}")
    return lines


def slice_instance(preset):
    ports = ["vcc", "vdd", "0"] + [f"d{index}" for index in range(128)]
    ports += ["clk250", "clk1g", "ck0p", "ck0n", "ck90p", "ck90n"]
    ports += [net for net, _ in static_pins(preset)]
    ports += ["iref", "padp", "padn"]
    lines = ["xslice " + " ".join(ports[:3])]
    for start in range(3, len(ports), 16):
        lines.append("+ " + " ".join(ports[start:start + 16]))
    lines[-1] += " tx_slice"
    return tie_cells(preset) + lines


SAVED_LINES = [f"{kind}{side}{line}{bit}" for kind in ("d", "l") for line in range(4)
               for bit in ("m", "l") for side in ("p", "n")]
SAVED_TAILS = [f"{kind}{tap}" for tap in TAPS for kind in ("tm", "tl")]
SAVED_PREDRIVERS = ["pp0m", "pn0m", "pp0l", "pn0l"]


def deck(header, netlist, channel_file, words, vdd, vcc, preset, stop):
    vectors = ["v(farp)", "v(farn)", "v(padp)", "v(padn)"]
    vectors += [f"v(xslice.w{window})" for window in range(4)]
    vectors += [f"v(xslice.{name})" for name in SAVED_LINES]
    vectors += [f"v(xslice.xdriver.{name})" for name in SAVED_TAILS + SAVED_PREDRIVERS]
    vectors += ["v(xslice.vbd)", "v(xslice.vbt)"]
    text = [
        f"* ingtapdriver lane, {preset} preset, PRBS13 through the short channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'tx_slice.spice'}",
        f".include {STDCELL}",
        f".include {channel_file}",
        f".param vdd={vdd} vcc={vcc}",
        "* a hard supply step stalls the solver, so the supplies ramp over 100 ps",
        "vvcc vcc 0 PWL(0 0 100p {vcc})",
        "vvdd vdd 0 PWL(0 0 100p {vdd})",
        "* 100 uA reference from a source with 1 Mohm of output resistance",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
    ]
    text += clock_sources(SETTLE) + data_sources(words, vdd, SETTLE) + slice_instance(preset)
    text += [
        "* short channel and the bench receiver",
        "xchannel padp padn farp farn channel_short",
        "cfarp farp 0 200f",
        "cfarn farn 0 200f",
        "rfar farp farn 100",
        "* step limiter for the clocked part of the run, connected to nothing else",
        f"vlimit limit 0 SIN(0 1 {STEP_LIMIT_HZ:.4e} {SETTLE:.4e})",
        "climit limit 0 1p",
        f"vlimitq limitq 0 SIN(0 1 {STEP_LIMIT_HZ:.4e} {SETTLE:.4e} 0 90)",
        "climitq limitq 0 1p",
        f".tran 1p {stop:.4e} {SETTLE:.4e} 1n uic",
        ".control",
        "set num_threads=1",
        "* KLU is safe here because the run starts from uic, with no operating point",
        "option klu",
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


def check_static_pins(folder, text):
    """Fail when the expanded netlist holds a node in braces, which nothing drives."""
    listing = text.replace("\nrun\n", "\nlisting expand\nquit\n", 1)
    if listing == text:
        raise SystemExit("lane: no run line to replace in the deck")
    (folder / "listing.sp").write_text(listing)
    result = subprocess.run(["ngspice", "-b", "listing.sp"], cwd=folder, capture_output=True, text=True,
                            errors="replace")
    if result.returncode != 0:
        sys.exit(f"lane: ngspice could not list the netlist: {result.stderr[-2000:]}")
    found = lanemeasure.braced_nodes(result.stdout.splitlines())
    (folder / "listing.sp").unlink()
    if found:
        device, node = found[0]
        sys.exit(f"lane: {len(found)} device pins on undriven nodes in braces, first {node} on {device}")


def run_ngspice(folder, deck_name, output):
    log = (folder / f"{Path(deck_name).stem}.log").resolve()
    result = subprocess.run(["ngspice", "-b", deck_name, "-o", str(log)], cwd=folder)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text:
        sys.exit(f"lane: ngspice failed, see {log}")
    if not (folder / output).exists():
        sys.exit(f"lane: ngspice wrote no {output}, see {log}")


def window_starts(time, waves, begin, end):
    starts = []
    for window in range(4):
        previous = (window - 1) % 4
        difference = waves[f"v(xslice.w{window})"] - waves[f"v(xslice.w{previous})"]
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
    """Wrong bits or symbols at each stage in signal order: D lines, L lines, main-tap pre-drivers, pads."""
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
    stages.append(("pads", lanemeasure.align_and_compare(time, near, UI, levels, start_time,
                                                         STAGE_SEARCH).symbol_errors))
    return stages


def start_state(time, waves, vcc, start_time):
    """Pad drops and bias lines when the compared data start, to tell a starved stage from a timing fault."""
    def at(name):
        return float(np.interp(start_time, time, waves[name]))
    return (f"pads {1e3 * (vcc - at('v(padp)')):.1f} and {1e3 * (vcc - at('v(padn)')):.1f} mV below vcc, "
            f"vbd {at('v(xslice.vbd)'):.4f} V, vbt {at('v(xslice.vbt)'):.4f} V")


def measure(folder, symbols, start_time, stop, vcc, plot, label):
    msb, lsb, levels = symbols
    time, waves = lanemeasure.read_wrdata(folder / "lane.dat")
    print(f"# at data start: {start_state(time, waves, vcc, start_time)}", file=sys.stderr)
    far = waves["v(farp)"] - waves["v(farn)"]
    result = lanemeasure.align_and_compare(time, far, UI, levels, start_time, LATENCY_SEARCH)
    opening = lanemeasure.eye(time, far, UI, result.aligned_levels, result.first_time)

    stages = stage_errors(time, waves, msb, lsb, levels, start_time) + [("far end", result.symbol_errors)]
    print("# wrong bits or symbols: " + ", ".join(f"{name} {count}" for name, count in stages)
          + f"; first wrong stage: {lanemeasure.first_wrong_stage(stages) or 'none'}", file=sys.stderr)

    # Lines and windows are judged once the pipeline has filled
    starts = window_starts(time, waves, start_time, stop - UI)
    begin, end = starts[4][0], starts[-5][0]
    margin = lanemeasure.line_margin(starts, UI, line_transitions(time, waves, begin, end))
    vce = lanemeasure.vce_max(output_vce(waves))
    figures = {
        "symbols": result.symbols,
        "symbol_errors": result.symbol_errors,
        "eye_height_mv": 1e3 * opening.smallest_height,
        "eye_width_ui": opening.smallest_width,
        "line_margin_ps": margin.margin_ps,
        "vce_max_v": vce.value,
    }
    print(f"# latency {result.latency} symbols, phase {result.phase:.3f} UI, "
          f"tightest line {margin.line}, largest VCE on {vce.device}", file=sys.stderr)
    if plot:
        plot_eye(time, far, result.first_time + result.phase * UI, result.symbols, plot,
                 f"Far-end eye, short channel, {label}, transistor schematic, {result.symbols} symbols")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    parser.add_argument("--preset", default="short", choices=sorted(PRESETS))
    parser.add_argument("--plot", help="write the far-end eye to this PNG")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist, vdd, vcc = corner_header.signoff_setup(folder)
    else:
        folder = ROOT / "build" / "lane" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd, vcc = corner_header.standalone_setup(args.corner, folder, leaf_cells(), "the lane")

    # The last word only feeds the compared symbols' pre-cursors
    word_count = -(-(FIRST_COMPARED + COMPARED) // 64) + 1
    bits = stimulus.prbs13(2 * 64 * word_count)
    msb, lsb, levels = stimulus.gray_symbols(bits)
    words = stimulus.word_bits(msb, lsb)
    channel_file = folder / "channel_short.spice"
    channel.write_spice("short", channel_file)

    start_time = SETTLE + FIRST_COMPARED * UI
    span = slice(FIRST_COMPARED, FIRST_COMPARED + COMPARED)
    compared = np.asarray(levels[span])
    stop = start_time + (LATENCY_SEARCH[-1] + len(compared) + 2) * UI
    text = deck(header, netlist, channel_file, words, vdd, vcc, args.preset, stop)
    (folder / "lane.sp").write_text(text)
    check_static_pins(folder, text)
    run_ngspice(folder, "lane.sp", "lane.dat")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# ngspice CPU time {seconds:.0f} s", file=sys.stderr)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    symbols = (np.asarray(msb[span]), np.asarray(lsb[span]), compared)
    figures = measure(folder, symbols, start_time, stop, vcc, args.plot, f"{args.preset} preset, {corner}")
    lanemeasure.print_figures(figures)


if __name__ == "__main__":
    main()
