#!/usr/bin/env python3
"""Transistor lane: PRBS13 from d[] through pads and channel to the far-end bench receiver."""
import argparse
import os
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

# vbd carries the tail DAC references (about 16 pF) and settles within 1% in 250 to 275 ns, so
# clocks and data start after this
SETTLE = 300e-9

# Launch to far pad, in symbols: CMOS 4:1, CML 4:1, latch, selector, output and channel
LATENCY_SEARCH = range(16, 88)


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    return config["library"]["cells"]


def standalone_setup(corner, folder):
    corner_header.write(corner, folder)
    netlist = folder / "cells.spice"
    text = [f"* leaf cells of the lane, copied from circuits/ for corner {corner}"]
    for cell in leaf_cells():
        text.append((ROOT / "circuits" / f"{cell}.spice").read_text())
    netlist.write_text("\n".join(text))
    entry = corner_header.corner(corner)
    return folder / "corner.spice", netlist, entry["vdd"], entry["params"]["vcc"]


def signoff_setup(folder):
    corner_header.write_spiceinit(folder)
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]))


def pwl(times_values):
    return " ".join(f"{time:.4e} {value}" for time, value in times_values)


def data_sources(words, vdd):
    """One PWL source and one kit buffer per d bit; each word is launched 0.3 ns after its clk250 edge."""
    lines = []
    edge = 30e-12
    for index in range(words.shape[1]):
        points = [(0.0, 0.0)]
        level = 0.0
        for word, bits in enumerate(words[:, index]):
            start = SETTLE + word * WORD_NS * 1e-9 + 0.3e-9
            target = vdd * float(bits)
            if target != level:
                points += [(start, level), (start + edge, target)]
                level = target
        lines.append(f"vd{index} ds{index} 0 PWL({pwl(points)})")
        lines.append(f"xdrv{index} d{index} ds{index} vdd 0 sg13g2_buf_2")
    return lines


def clock_sources():
    period = 4 * UI
    late = SETTLE + UI
    lines = [
        "* 4 GHz clocks, 50 ohm source, 25 ps edges",
        f"vck0p ck0ps vcc PULSE(-0.4 0 {SETTLE:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
        f"vck0n ck0ns vcc PULSE(0 -0.4 {SETTLE:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
        f"vck90p ck90ps vcc PULSE(-0.4 0 {late:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
        f"vck90n ck90ns vcc PULSE(0 -0.4 {late:.4e} 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})",
    ]
    lines += [f"rs{name} {name}s {name} 50" for name in ("ck0p", "ck0n", "ck90p", "ck90n")]
    lines += [
        "* CMOS clocks through kit buffers",
        f"vclk250 clk250s 0 PULSE(0 {{vdd}} {SETTLE:.4e} 30p 30p 1.97n 4n)",
        f"vclk1g clk1gs 0 PULSE(0 {{vdd}} {SETTLE:.4e} 30p 30p 0.47n 1n)",
        "xbclk250 clk250 clk250s vdd 0 sg13g2_buf_4",
        "xbclk1g clk1g clk1gs vdd 0 sg13g2_buf_8",
    ]
    return lines


def slice_instance(preset):
    settings = PRESETS[preset]
    ports = ["vcc", "vdd", "0"] + [f"d{index}" for index in range(128)]
    ports += ["clk250", "clk1g", "ck0p", "ck0n", "ck90p", "ck90n"]
    for tap in TAPS:
        code = settings["codes"][tap]
        ports += ["vdd" if code >> bit & 1 else "0" for bit in range(6)]
    ports += ["vdd" if TRIM_ZERO >> bit & 1 else "0" for bit in range(5)]
    ports += ["vdd" if settings["swing"] else "0", "iref", "padp", "padn"]
    lines = ["xslice " + " ".join(ports[:3])]
    for start in range(3, len(ports), 16):
        lines.append("+ " + " ".join(ports[start:start + 16]))
    lines[-1] += " tx_slice"
    return lines


SAVED_LINES = [f"{kind}{side}{line}{bit}" for kind in ("d", "l") for line in range(4)
               for bit in ("m", "l") for side in ("p", "n")]
SAVED_TAILS = [f"{kind}{tap}" for tap in TAPS for kind in ("tm", "tl")]


def deck(header, netlist, channel_file, words, vdd, vcc, preset, stop):
    vectors = ["v(farp)", "v(farn)", "v(padp)", "v(padn)"]
    vectors += [f"v(xslice.w{window})" for window in range(4)]
    vectors += [f"v(xslice.{name})" for name in SAVED_LINES]
    vectors += [f"v(xslice.{name})" for name in SAVED_TAILS]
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
    text += clock_sources() + data_sources(words, vdd) + slice_instance(preset)
    text += [
        "* short channel and the bench receiver",
        "xchannel padp padn farp farn channel_short",
        "cfarp farp 0 200f",
        "cfarn farn 0 200f",
        "rfar farp farn 100",
        "* TMAX defaults to TSTEP, so it is set apart; the clock and data corners set the steps",
        f".tran 1p {stop:.4e} {SETTLE:.4e} 100p uic",
        ".control",
        "set num_threads=1",
        "* KLU is safe here because the run starts from uic, with no operating point",
        "option klu",
        "run",
        "rusage everything",
        "set wr_vecnames",
        f"wrdata lane.dat {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"



def run_ngspice(folder):
    log = (folder / "ngspice.log").resolve()
    result = subprocess.run(["ngspice", "-b", "lane.sp", "-o", str(log)], cwd=folder)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text:
        sys.exit(f"lane: ngspice failed, see {log}")
    if not (folder / "lane.dat").exists():
        sys.exit(f"lane: ngspice wrote no waveforms, see {log}")


def debounce(times, spacing):
    """Drop crossing pairs closer than spacing, which are ringing about the threshold."""
    kept = []
    for moment in times:
        if kept and moment - kept[-1] < spacing:
            kept.pop()
        else:
            kept.append(moment)
    return np.asarray(kept)


def window_starts(time, waves, begin, end):
    starts = []
    for window in range(4):
        previous = (window - 1) % 4
        difference = waves[f"v(xslice.w{window})"] - waves[f"v(xslice.w{previous})"]
        moments = debounce(lanemeasure.crossings(time, difference, 0.0, +1), 0.25 * UI)
        starts += [(moment, window) for moment in moments if begin <= moment <= end]
    return sorted(starts)


def line_transitions(time, waves, begin, end):
    transitions = {}
    for kind in ("d", "l"):
        for line in range(4):
            for bit in ("m", "l"):
                positive = waves[f"v(xslice.{kind}p{line}{bit})"]
                negative = waves[f"v(xslice.{kind}n{line}{bit})"]
                moments = debounce(lanemeasure.crossings(time, positive - negative, 0.0, 0), 0.1 * UI)
                transitions[f"{kind.upper()}{line}{bit}"] = moments[(moments >= begin) & (moments <= end)]
    return transitions


def output_vce(waves):
    pairs = {}
    for tap in TAPS:
        for kind in ("tm", "tl"):
            for pad in ("padp", "padn"):
                pairs[f"{kind}{tap}/{pad}"] = (waves[f"v({pad})"], waves[f"v(xslice.{kind}{tap})"])
    return pairs


def plot_eye(time, far, first_time, symbols, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Two UI around the sampling instant, which sits at 0
    span = (time >= first_time - UI) & (time <= first_time + (symbols + 1) * UI)
    phase = ((time[span] - first_time + UI) % (2 * UI)) / UI - 1
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(phase, 1e3 * far[span], ",", color="tab:blue", alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def measure(folder, levels, start_time, stop, plot, label):
    time, waves = lanemeasure.read_wrdata(folder / "lane.dat")
    far = waves["v(farp)"] - waves["v(farn)"]
    result = lanemeasure.align_and_compare(time, far, UI, levels, start_time, LATENCY_SEARCH)
    opening = lanemeasure.eye(time, far, UI, result.aligned_levels, result.first_time)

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
    parser.add_argument("--words", type=int, default=4, help="clk250 words of 64 symbols")
    parser.add_argument("--plot", help="write the far-end eye to this PNG")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist, vdd, vcc = signoff_setup(folder)
    else:
        folder = ROOT / "build" / "lane" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd, vcc = standalone_setup(args.corner, folder)

    bits = stimulus.prbs13(2 * 64 * args.words)
    msb, lsb, levels = stimulus.gray_symbols(bits)
    words = stimulus.word_bits(msb, lsb)
    channel_file = folder / "channel_short.spice"
    channel.write_spice("short", channel_file)

    # The first word fills the pipeline and the last one only feeds the compared symbols' ISI
    start_time = SETTLE + WORD_NS * 1e-9
    compared = np.asarray(levels[64:64 * (args.words - 1)])
    stop = start_time + (LATENCY_SEARCH[-1] + len(compared) + 2) * UI
    text = deck(header, netlist, channel_file, words, vdd, vcc, args.preset, stop)
    (folder / "lane.sp").write_text(text)
    run_ngspice(folder)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    figures = measure(folder, compared, start_time, stop, args.plot, f"{args.preset} preset, {corner}")
    lanemeasure.print_figures(figures)


if __name__ == "__main__":
    main()
