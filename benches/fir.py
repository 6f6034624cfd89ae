#!/usr/bin/env python3
"""FIR code steps on transistors: every code of every tap, static levels at the pads."""
import argparse
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner_header, firmeasure, lanemeasure  # noqa: E402
from circuits import tx_slice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

TAPS = tx_slice.TAPS
CODES = 64
TRIM_ZERO = 8

# Selector output levels below vcc, as the pre-drivers give them at every corner (0.42 to 0.48 V
# for the high leg, 0.28 to 0.32 V of swing)
PREDRIVER_HIGH = 0.45
PREDRIVER_SWING = 0.30

# Each leg is driven through the selector's own load resistor (w, l in um): the main msb
# selector has twice the side selector's load width
LEG_LOAD = {"msb": (3.0, 1.15), "lsb": (3.0, 1.15)}
MAIN_MSB_LOAD = (6.0, 1.18)

SUBSTEPS = 1
RAMP_START = 0.4
RAMP_END = 0.4


def bench_cells():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    for bench in config.get("bench", []):
        if bench["name"] == "fir":
            return bench["cell"]
    raise SystemExit("fir: no [[bench]] named fir in signoff/lane.toml")


def standalone_setup(corner, folder):
    corner_header.write(corner, folder)
    netlist = folder / "cells.spice"
    text = [f"* leaf cells of the fir bench, copied from circuits/ for corner {corner}"]
    for cell in bench_cells():
        text.append((ROOT / "circuits" / f"{cell}.spice").read_text())
    netlist.write_text("\n".join(text))
    entry = corner_header.corner(corner)
    return folder / "corner.spice", netlist, entry["vdd"], entry["params"]["vcc"]


def signoff_setup(folder):
    corner_header.write_spiceinit(folder)
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]))


def schedule(taps_codes):
    """Sweep points as (tap, code, sign): each tap alone, codes rising, + then - at every code."""
    points = []
    for tap in TAPS:
        for code in range(taps_codes[tap] + 1):
            points += [(tap, code, "+"), (tap, code, "-")]
    return points


def staircase(values):
    """B-source pwl of the sweep index that holds values[k] at index k and ramps between."""
    points = [(-1.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index - 1 + RAMP_START, values[index - 1]), (index - RAMP_END, values[index])]
    points.append((len(values), values[-1]))
    return ", ".join(f"{position:g}, {value:g}" for position, value in points)


def code_pins(tap, points, vdd):
    lines = []
    for bit in range(6):
        values = [vdd if point_tap == tap and code >> bit & 1 else 0 for point_tap, code, _ in points]
        lines.append(f"bcode_{tap}_{bit} code_in_{tap}_{bit} 0 v = pwl(v(index), {staircase(values)})")
        lines.append(f"xbuf_code_{tap}_{bit} code_{tap}_{bit} code_in_{tap}_{bit} vdd 0 sg13g2_buf_1")
    return lines


def predriver(tap, points, high, low):
    """Selector levels on the tap's four base legs, through the selector's own load resistors."""
    positive = [low if point_tap == tap and sign == "-" else high for point_tap, _, sign in points]
    negative = [high + low - value for value in positive]
    lines = [f"bleg_{tap}_p leg_{tap}_p 0 v = pwl(v(index), {staircase(positive)})",
             f"bleg_{tap}_n leg_{tap}_n 0 v = pwl(v(index), {staircase(negative)})"]
    for half, prefix in (("msb", "m"), ("lsb", "l")):
        width, length = MAIN_MSB_LOAD if tap == "0" and half == "msb" else LEG_LOAD[half]
        for side in ("p", "n"):
            lines.append(f"xrleg_{prefix}{side}{tap} leg_{tap}_{side} {prefix}{side}{tap} 0 "
                         f"rppd w={width}u l={length}u")
    return lines


def deck(header, netlist, vdd, vcc, points):
    high = vcc - PREDRIVER_HIGH
    low = high - PREDRIVER_SWING
    text = [
        "* ingtapdriver fir bench, static pad levels of every tap code",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        "* 100 uA reference from a source with 1 Mohm of output resistance",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "",
        "* swing bit low (full swing), trim at 8 (0%) on every DAC",
        "vswing swing_in 0 dc 0",
        "xbuf_swing swing swing_in vdd 0 sg13g2_buf_1",
        f"vtrim trim_in 0 dc {vdd}",
        "xbuf_trim trim_mid trim_in vdd 0 sg13g2_buf_1",
        "xbias vcc vdd 0 iref swing vbt vbd bias",
        "* vbt carries about 150 um of tail gate in the lane",
        "xvbt_load 0 vbt 0 0 sg13_lv_nmos w=150u l=0.5u ng=30 as=25.5p ad=25.5p ps=180u pd=180u",
    ]
    for tap in TAPS:
        codes = " ".join(f"code_{tap}_{bit}" for bit in range(6))
        text += ["", f"* tap {tap}"]
        text += code_pins(tap, points, vdd)
        text += predriver(tap, points, high, low)
        text.append(f"xtap{tap} vcc 0 mp{tap} mn{tap} lp{tap} ln{tap} padp padn tm{tap} tl{tap} "
                    f"tap_output nx={tx_slice.TAP_NX[tap]}")
        text.append(f"xdac{tap} vcc vdd 0 vbd {codes} 0 0 0 trim_mid 0 tm{tap} tl{tap} "
                    f"tail_dac wcas={tx_slice.CASCODE_W[tap]}")
    text += [
        "",
        "* pads and the floating bench receiver",
        "xpads vcc 0 padp padn output_network",
        "rfar padp padn 100",
        "cfarp padp 0 200f",
        "cfarn padn 0 200f",
        "",
        "* sweep index",
        "vindex index 0 dc 0",
        ".control",
        "set num_threads=1",
        f"dc vindex 0 {len(points) - 1} {1 / SUBSTEPS:g}",
        "rusage everything",
        "set wr_vecnames",
        "wrdata fir.dat v(padp) v(padn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def run_ngspice(folder):
    log = (folder / "ngspice.log").resolve()
    result = subprocess.run(["ngspice", "-b", "fir.sp", "-o", str(log)], cwd=folder)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text:
        sys.exit(f"fir: ngspice failed, see {log}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    parser.add_argument("--codes", choices=("range", "all"), default="all",
                        help="each tap's register range, or every code of the 6-bit DAC")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist, vdd, vcc = signoff_setup(folder)
    else:
        folder = ROOT / "build" / "fir" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd, vcc = standalone_setup(args.corner, folder)

    taps_codes = dict(firmeasure.RANGES) if args.codes == "range" else {tap: CODES - 1 for tap in TAPS}
    (folder / "fir.sp").write_text(deck(header, netlist, vdd, vcc, taps_codes))
    log = run_ngspice(folder)
    levels = firmeasure.read_levels(log)
    result = firmeasure.measure(levels, firmeasure.RANGES)
    figures = {
        "step_min_pct": result.step_min,
        "step_max_pct": result.step_max,
        "nonmonotonic_steps": result.reversals,
        "full_swing_vppd": result.full_swing,
    }
    if args.codes == "all":
        beyond = firmeasure.measure(levels, {tap: CODES - 1 for tap in TAPS})
        figures["all_codes_step_min_pct"] = beyond.step_min
        figures["all_codes_step_max_pct"] = beyond.step_max
        figures["all_codes_nonmonotonic_steps"] = beyond.reversals
    print(f"# smallest step at {result.smallest}, largest at {result.largest}, "
          f"ngspice {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s", file=sys.stderr)
    lanemeasure.print_figures(figures)


if __name__ == "__main__":
    main()
