#!/usr/bin/env python3
"""Write the clock_buffer and mux4_cml testbench deck (cmlser_tb.spice), or report a run of it.

    python3 benches/blocks/cmlser_tb.py                  writes benches/blocks/cmlser_tb.spice
    python3 benches/blocks/cmlser_tb.py --report RUN     prints the line margins of a run in RUN
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches import lanemeasure  # noqa: E402
from benches.stimulus import prbs7  # noqa: E402

HERE = Path(__file__).resolve().parent
FRAME = 1000e-12
EDGE = 40e-12
UI = 62.5e-12
OUTPUT = "cmlser_tb.txt"
SETTLE = 0.05
# c(-3) reads D l in window l, c(-2) in window l+1
READS = {"c(-3)": 1, "c(-2)": 2}


SEQUENCE = prbs7(127)

# Selector input k of each tap reads line k + offset, inverted but for c(-2)
SIDE_SOURCES = {"m3": ("d", 0), "m2": ("d", -1), "m1": ("d", -2), "p1": ("l", 0)}


def symbol_bit(symbol, bit):
    # msb and lsb carry the same PRBS7 at different offsets, so a swapped pair shows up
    return SEQUENCE[(symbol + 40 * bit) % 127]


def data_source(name, node, bits, delay, high, low):
    points = [(0.0, bits[0])]
    for frame in range(1, len(bits)):
        if bits[frame] != bits[frame - 1]:
            centre = frame * FRAME + delay
            points.append((centre - EDGE / 2, bits[frame - 1]))
            points.append((centre + EDGE / 2, bits[frame]))
    text = " ".join(f"{time * 1e12:.1f}p {{{high if value else low}}}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


def deck(args):
    frames = int(args.stop / FRAME) + 2
    lines = [
        "* clock_buffer and CML 4:1 testbench",
        "* written by benches/blocks/cmlser_tb.py",
        "* run it in a folder prepared by benches/corner_header.py, it writes cmlser_tb.txt there",
        "",
        ".include corner.spice",
        f".include {args.circuits}/clock_buffer.spice",
        f".include {args.circuits}/mux4_cml.spice",
        f".include {args.circuits}/selector.spice",
        f".include {args.circuits}/latch_cml.spice",
        f".include {args.circuits}/selector_main.spice",
        "",
        "* supplies and bias, with ammeters on clock_buffer and on the line 0 msb mux4_cml",
        "vcc vcc 0 dc {vcc}",
        "vccbuffer vcc vccb dc 0",
        "vccmux vcc vccm dc 0",
        "ibias vcc vbt dc 100u",
        "rbias vcc vbt 10meg",
        "xmbias vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "* Newton starts vbt near its value, as in sel_tb, where no operating point was found from zero",
        "* at fast process, 110 C and vcc 2.625 V",
        ".nodeset v(vbt)=0.85",
        "",
        "* 4 GHz phases, 25 ps edges behind 50 ohm, ck0p rising through its midpoint at t = 0",
        "v0p s0p 0 pulse({vcc-0.4} {vcc} 237.5p 25p 25p 100p 250p)",
        "v0n s0n 0 pulse({vcc} {vcc-0.4} 237.5p 25p 25p 100p 250p)",
        "v90p s90p 0 pulse({vcc-0.4} {vcc} 50p 25p 25p 100p 250p)",
        "v90n s90n 0 pulse({vcc} {vcc-0.4} 50p 25p 25p 100p 250p)",
        "r0p s0p ck0p 50",
        "r0n s0n ck0n 50",
        "r90p s90p ck90p 50",
        "r90n s90n ck90n 50",
        "",
        f"* c1g from its level shifter, {args.c1g_delay * 1e12:.0f} ps after clk1g",
        f"vc1gp sc1gp 0 pulse({{vcc-0.3}} {{vcc}} {(args.c1g_delay - EDGE / 2) * 1e12:.1f}p 40p 40p 460p 1n)",
        f"vc1gn sc1gn 0 pulse({{vcc}} {{vcc-0.3}} {(args.c1g_delay - EDGE / 2) * 1e12:.1f}p 40p 40p 460p 1n)",
        "rc1gp sc1gp c1gp 1k",
        "rc1gn sc1gn c1gn 1k",
        "cc1gp c1gp 0 15f",
        "cc1gn c1gn 0 15f",
        "",
        "xclock vccb 0 vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90",
        "+ f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3 clock_buffer",
        "",
    ]

    # input q of line l carries symbol 16k + 4q + l in frame k
    clocks = {0: "kn90 kp90", 1: "kp0 kn0", 2: "kp90 kn90", 3: "kn0 kp0"}
    lines.append(f"* 1 GHz inputs from level shifters, {args.data_delay * 1e12:.0f} ps after clk1g, 1 kohm and 15 fF")
    for line in range(4):
        for bit, tag in ((1, "m"), (0, "l")):
            for quarter in range(4):
                bits = [symbol_bit(16 * frame + 4 * quarter + line, bit) for frame in range(frames)]
                inverse = [1 - value for value in bits]
                stem = f"{line}{tag}{quarter}"
                lines.append(data_source(f"p{stem}", f"sp{stem}", bits, args.data_delay, "vcc", "vcc-0.3"))
                lines.append(data_source(f"n{stem}", f"sn{stem}", inverse, args.data_delay, "vcc", "vcc-0.3"))
                lines.append(f"rp{stem} sp{stem} up{stem} 1k")
                lines.append(f"rn{stem} sn{stem} un{stem} 1k")
                lines.append(f"cp{stem} up{stem} 0 15f")
                lines.append(f"cn{stem} un{stem} 0 15f")
    lines.append("")

    lines.append("* CML 4:1 of both bits of all four lines")
    for line in range(4):
        for tag in ("m", "l"):
            supply = "vccm" if (line, tag) == (0, "m") else "vcc"
            inputs = " ".join(f"up{line}{tag}{q} un{line}{tag}{q}" for q in range(4))
            selects = f"f1p{line} f1n{line} f2p{line} f2n{line}"
            lines.append(f"xmux{line}{tag} {supply} 0 vbt {inputs} {selects} {clocks[line]} dp{line}{tag} dn{line}{tag} mux4_cml")
    lines.append("")

    # next stages as wired in tx_slice: c(-3), c(-2) and c(-1) read the D lines, c(1) the L lines
    lines.append("* next stages: six side selectors and eight latch_cml on the D lines, two c(1) selectors on the L lines")
    for tap, (kind, offset) in SIDE_SOURCES.items():
        for tag in ("m", "l"):
            inputs = " ".join(f"{kind}n{(k + offset) % 4}{tag} {kind}p{(k + offset) % 4}{tag}" if tap != "m2"
                              else f"{kind}p{(k + offset) % 4}{tag} {kind}n{(k + offset) % 4}{tag}" for k in range(4))
            lines.append(f"xsel{tap}{tag} vcc 0 vbt {inputs} w0 w1 w2 w3 pp{tap}{tag} pn{tap}{tag} selector")
    for line in range(4):
        windows = " ".join(f"wl{(line + step) % 4}" for step in (2, 3, 0, 1))
        for tag in ("m", "l"):
            lines.append(f"xlatch{line}{tag} vcc 0 vbt dp{line}{tag} dn{line}{tag} {windows} "
                         f"lp{line}{tag} ln{line}{tag} latch_cml")
    main = {tag: " ".join(f"lp{(k + 1) % 4}{tag} ln{(k + 1) % 4}{tag}" for k in range(4)) for tag in ("m", "l")}
    lines.append("* c(0) reads L k+1 on its input k, through selector_main with its own window clocks")
    lines.append(f"xmain vcc 0 vbt ck0p ck0n ck90p ck90n {main['m']} {main['l']} mop mon lop lon selector_main")
    lines.append("")

    probes = probe_names()
    # drains of the tails that sit highest, for the 1.32 V limit of sg13_lv
    drains = [f"de{phase}{side}" for phase in (0, 90) for side in "pn"]
    drains += [f"dw{j}" for j in range(4)] + [f"dv{j}" for j in range(4)]
    drains += [f"x{name}.drain" for name in ("kp0", "kn0", "kp90", "kn90")]
    drains += [f"xf{select}{side}{line}.drain" for select in (1, 2) for side in "pn" for line in range(4)]
    drains += ["cascodetail", "tail0a", "tailk0", "tailx0", "xf1l0.xslave.tail"]
    drains = [f"xclock.{name}" for name in drains]
    drains += [f"xmux0m.{name}.tail" for name in ("xretime.xslave", "xretime.xmaster", "xselect_c", "xselect_a", "xcap0.xmaster")]

    settled = max(args.stop / 2, args.stop - 8e-9)
    lines += [
        ".option warn=1 maxwarns=5000",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {args.stop * 1e9:.2f}n 0 {args.max_step * 1e12:g}p",
        f"meas tran current_clock_buffer avg i(vccbuffer) from={settled * 1e9:.2f}n to={args.stop * 1e9:.2f}n",
        f"meas tran current_mux4_cml avg i(vccmux) from={settled * 1e9:.2f}n to={args.stop * 1e9:.2f}n",
        f"wrdata {OUTPUT} " + " ".join(probes),
        "echo highest tail drains",
        "foreach node " + " ".join(drains),
        "  print vecmax(v($node))",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probe_names():
    probes = ["w0", "w1", "w2", "w3", "wl0", "wl1", "wl2", "wl3", "kp0", "kn0", "kp90", "kn90"]
    for line in range(4):
        probes += [f"f1p{line}", f"f1n{line}", f"f2p{line}", f"f2n{line}"]
    for kind in ("d", "l"):
        for line in range(4):
            for tag in ("m", "l"):
                probes += [f"{kind}p{line}{tag}", f"{kind}n{line}{tag}"]
    return probes + ["up0m0", "un0m0", "c1gp", "c1gn"]


def window_starts(time, waves, begin, end):
    """(time, j) where w(j) rises through w(j-1), one a hand-over, between begin and end."""
    starts = []
    for window in range(4):
        rising = lanemeasure.crossings(time, waves[f"w{window}"] - waves[f"w{(window - 1) % 4}"], 0.0, +1)
        starts += [(group[0], window) for group in lanemeasure.clusters(rising, 0.25 * UI)
                   if begin <= group[0] <= end]
    return sorted(starts)


def line_transitions(time, waves, begin, end):
    """Every zero crossing of each D and L pair between begin and end, named as the lane names them."""
    transitions = {}
    for kind in ("d", "l"):
        for line in range(4):
            for tag in ("m", "l"):
                moments = lanemeasure.crossings(time, waves[f"{kind}p{line}{tag}"] - waves[f"{kind}n{line}{tag}"], 0.0, 0)
                transitions[f"{kind.upper()}{line}{tag}"] = moments[(moments >= begin) & (moments <= end)]
    return transitions


def settled_levels(time, lines):
    """Mean level of a 1 and of a 0 at the centre of the last read, after two equal values.

    lines holds (diff, holds) of lines with one driver and one load, so that a short run still
    finds both values twice in a row on one of them."""
    levels = {}
    for value in (0, 1):
        samples = []
        for diff, holds in lines:
            at = [last for n, (_, _, last, bit) in enumerate(holds) if n >= 1 and bit == holds[n - 1][3] == value]
            samples += list(np.interp(at, time, diff))
        if not samples:
            raise ValueError(f"no two equal values of {value} in a row on any line")
        levels[value] = float(np.mean(samples))
    if levels[1] - levels[0] <= 0:
        raise ValueError("a 1 settles below a 0: the line is inverted or dead")
    return levels


def settled_since(time, signal, begin, start, end, target, band):
    """Moment from which signal stays within band of target up to start, looked for from begin.

    Out of band at start, it is the first entry after start, or end if there is none."""
    inner = (time > begin) & (time < end)
    t = np.union1d(np.r_[begin, start, end], time[inner])
    error = np.abs(np.interp(t, time, signal) - target) - band
    at = int(np.searchsorted(t, start))
    if error[at] <= 0:
        outside = np.flatnonzero(error[:at] > 0)
        if not outside.size:
            return begin
        i = outside[-1]
    else:
        inside = np.flatnonzero(error[at:] <= 0)
        if not inside.size:
            return end
        i = at + inside[0] - 1
    return t[i] + (t[i + 1] - t[i]) * error[i] / (error[i] - error[i + 1])


def d_holds(time, diff, starts, line):
    """(window index, hold start, centre of the last read, value) of each hold of D line."""
    bounds = [t for t, _ in starts]
    holds = []
    for n, (_, j) in enumerate(starts):
        if j != (line - 1) % 4 or n + 4 >= len(bounds):
            continue
        last = (bounds[n + 3] + bounds[n + 4]) / 2
        holds.append((n, bounds[n], last, int(np.interp(last, time, diff) > 0)))
    if len(holds) < 4:
        raise ValueError(f"D{line}: {len(holds)} holds in the judged span, 4 or more needed")
    if len({bit for *_, bit in holds}) < 2:
        raise ValueError(f"D{line} holds one value over the judged span")
    return holds


def d_settle(time, diff, starts, line, levels):
    """Settling margin (s) of a D line to each read, smallest over its holds, with the error left.

    D l moves inside window l-1 and holds to the next window l-1. The margin is the read window's
    start less the moment the line came within SETTLE of its step around the final level of its
    value, so it is positive when the line settled before the read began. Each read also gives the
    largest error over the first half of its window, where the selectors' hand-over kicks the line."""
    bounds = [t for t, _ in starts]
    holds = d_holds(time, diff, starts, line)
    step = levels[1] - levels[0]
    figures = {}
    for tap, offset in READS.items():
        margin, residual, kick = None, 0.0, 0.0
        for n, begin, _, bit in holds:
            start, end = bounds[n + offset], bounds[n + offset + 1]
            moment = settled_since(time, diff, begin, start, end, levels[bit], SETTLE * step)
            margin = start - moment if margin is None else min(margin, start - moment)
            residual = max(residual, abs(np.interp(start, time, diff) - levels[bit]) / step)
            half = (time >= start) & (time <= (start + end) / 2)
            kick = max(kick, float(np.max(np.abs(diff[half] - levels[bit]), initial=0.0)) / step)
        figures[tap] = (margin, residual, kick)
    return figures


def report(folder, stop):
    time, waves = lanemeasure.read_wrdata(Path(folder) / OUTPUT, probe_names())
    if time[-1] < stop - UI:
        raise SystemExit(f"{folder}: the run stopped at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.2f} ns")

    # Judged once the framing chain and the latches have filled, as in the lane
    starts = window_starts(time, waves, max(stop / 2, stop - 8e-9), stop - UI)
    begin, end = starts[4][0], starts[-5][0]
    transitions = line_transitions(time, waves, begin, end)
    print(f"windows {len(starts)}, judged from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    print("| line | transitions | margin (ps) |")
    print("|---|---|---|")
    for name in sorted(transitions):
        if not len(transitions[name]):
            print(f"| {name} | 0 | |")
            continue
        margin = lanemeasure.line_margin(starts, UI, {name: transitions[name]})
        print(f"| {name} | {len(transitions[name])} | {margin.margin_ps:.1f} |")
    smallest = {}
    for kind in ("D", "L"):
        chosen = {name: times for name, times in transitions.items() if name.startswith(kind) and len(times)}
        if not chosen:
            raise SystemExit(f"no {kind} line moved in the judged span")
        smallest[kind] = lanemeasure.line_margin(starts, UI, chosen)
        print(f"smallest {kind} line margin {smallest[kind].margin_ps:.1f} ps on {smallest[kind].line}")

    print(f"D lines settled to {SETTLE:.0%} of their step: margin to the start of each read (ps), the largest "
          "error left there and the largest over the first half of the read window (% of the step)")
    print("| line | " + " | ".join(f"{tap} margin | {tap} error | {tap} first half" for tap in READS) + " |")
    print("|---|" + "---|---|---|" * len(READS))
    for tag in ("m", "l"):
        diffs = [waves[f"dp{line}{tag}"] - waves[f"dn{line}{tag}"] for line in range(4)]
        levels = settled_levels(time, [(diffs[line], d_holds(time, diffs[line], starts, line)) for line in range(4)])
        for line in range(4):
            name = f"D{line}{tag}"
            margins = d_settle(time, diffs[line], starts, line, levels)
            print(f"| {name} | " + " | ".join(f"{margins[tap][0] * 1e12:.1f} | {margins[tap][1] * 100:.1f} | "
                                               f"{margins[tap][2] * 100:.1f}" for tap in READS) + " |")
            for tap, (margin, *_) in margins.items():
                if tap not in smallest or margin * 1e12 < smallest[tap].margin_ps:
                    smallest[tap] = lanemeasure.LineMargin(margin * 1e12, name)
    for tap in READS:
        print(f"smallest D settling margin at the {tap} read {smallest[tap].margin_ps:.1f} ps on {smallest[tap].line}")
    return smallest


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--report", metavar="RUN", help="print the line margins of a finished run")
    parser.add_argument("--c1g-delay", type=float, default=200e-12, help="c1g rising edge after clk1g (s)")
    parser.add_argument("--data-delay", type=float, default=275e-12, help="input change after clk1g (s)")
    parser.add_argument("--stop", type=float, default=14e-9, help="simulated time (s)")
    parser.add_argument("--max-step", type=float, default=1e-12, help="step ceiling of the transient (s)")
    parser.add_argument("--circuits", default="../../circuits", help="folder of the cell decks, as the deck sees it")
    parser.add_argument("--output", type=Path, default=HERE / "cmlser_tb.spice")
    args = parser.parse_args()
    if args.report:
        report(args.report, args.stop)
    else:
        args.output.write_text(deck(args))


if __name__ == "__main__":
    main()
