#!/usr/bin/env python3
"""Write the clock_buffer and mux4_cml testbench deck (cmlser_tb.spice)."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.stimulus import prbs7  # noqa: E402

HERE = Path(__file__).resolve().parent
FRAME = 1000e-12
EDGE = 40e-12


SEQUENCE = prbs7(127)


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
        "",
        "* supplies and bias, with ammeters on clock_buffer and on the line 0 msb mux4_cml",
        "vcc vcc 0 dc {vcc}",
        "vccbuffer vcc vccb dc 0",
        "vccmux vcc vccm dc 0",
        "ibias vcc vbt dc 100u",
        "rbias vcc vbt 10meg",
        "xmbias vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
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
        "+ f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 clock_buffer",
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

    lines += [
        "* next stages: lower stages of eight selectors and eight latch_cml on the window clocks",
        ".subckt tb_lower vcc gnd vbt wa wb wc wd",
        "xua vcc vcc ca gnd npn13G2 Nx=1",
        "xub vcc vcc cb gnd npn13G2 Nx=1",
        "xuc vcc vcc cc gnd npn13G2 Nx=1",
        "xud vcc vcc cd gnd npn13G2 Nx=1",
        "xla ca wa common gnd npn13G2 Nx=1",
        "xlb cb wb common gnd npn13G2 Nx=1",
        "xlc cc wc common gnd npn13G2 Nx=1",
        "xld cd wd common gnd npn13G2 Nx=1",
        "xmt common vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        ".ends tb_lower",
        "xselectors vcc 0 vbt w0 w1 w2 w3 tb_lower m=8",
        "xlatches vcc 0 vbt w0 w1 w2 w3 tb_lower m=8",
        "",
        "* D loads: three selector inputs and one latch_cml input, each an upper pair",
        ".subckt tb_upper vcc gnd vbt inp inn",
        "rp vcc cp 1k",
        "rn vcc cn 1k",
        "xqp cn inp common gnd npn13G2 Nx=1",
        "xqn cp inn common gnd npn13G2 Nx=1",
        "xmt common vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        ".ends tb_upper",
    ]
    for line in range(4):
        for tag in ("m", "l"):
            lines.append(f"xload{line}{tag} vcc 0 vbt dp{line}{tag} dn{line}{tag} tb_upper m=4")
    lines.append("")

    probes = ["w0", "w1", "w2", "w3", "kp0", "kn0", "kp90", "kn90"]
    for line in range(4):
        probes += [f"f1p{line}", f"f1n{line}", f"f2p{line}", f"f2n{line}"]
    for line in range(4):
        for tag in ("m", "l"):
            probes += [f"dp{line}{tag}", f"dn{line}{tag}"]
    probes += ["up0m0", "un0m0", "c1gp", "c1gn"]
    # drains of the tails that sit highest, for the 1.32 V limit of sg13_lv
    drains = [f"de{phase}{side}" for phase in (0, 90) for side in "pn"]
    drains += [f"dw{j}" for j in range(4)]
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
        f"tran 0.5p {args.stop * 1e9:.2f}n 0 1p",
        f"meas tran current_clock_buffer avg i(vccbuffer) from={settled * 1e9:.2f}n to={args.stop * 1e9:.2f}n",
        f"meas tran current_mux4_cml avg i(vccmux) from={settled * 1e9:.2f}n to={args.stop * 1e9:.2f}n",
        "wrdata cmlser_tb.txt " + " ".join(probes),
        "echo highest tail drains",
        "foreach node " + " ".join(drains),
        "  print vecmax(v($node))",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--c1g-delay", type=float, default=200e-12, help="c1g rising edge after clk1g (s)")
    parser.add_argument("--data-delay", type=float, default=275e-12, help="input change after clk1g (s)")
    parser.add_argument("--stop", type=float, default=14e-9, help="simulated time (s)")
    parser.add_argument("--circuits", default="../../circuits", help="folder of the cell decks, as the deck sees it")
    parser.add_argument("--output", type=Path, default=HERE / "cmlser_tb.spice")
    args = parser.parse_args()
    args.output.write_text(deck(args))


if __name__ == "__main__":
    main()
