#!/usr/bin/env python3
"""FIR code steps on transistors: static pad levels of every code of every tap."""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner_header, firmeasure, lanemeasure  # noqa: E402
from circuits import tx_slice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

TAPS = tx_slice.TAPS
CODES = 64

# Selector output levels below vcc, as the pre-drivers give them at every corner (0.42 to 0.48 V
# for the high leg, 0.28 to 0.32 V of swing)
PREDRIVER_HIGH = 0.45
PREDRIVER_SWING = 0.30

# Each leg is driven through its selector's own load resistor (w, l in um)
SELECTOR_LOAD = (3.0, 1.15)
MAIN_MSB_LOAD = (6.0, 1.18)

# Plateau lengths. After a code change the segment gates settle slowly through the reference
# diode, the more so the larger the segment that switches and the colder the corner: at
# slow_cold the level still moves by 1.4% of full swing 400 ns after the change from 31 to 32.
# So each code change waits CODE_SETTLE doubled for every bit above bit 2 that it flips, and the
# first code of a tap (the previous tap going back to 0) waits as long as bit 5. A polarity
# flip only moves the bases, the pads and the devices' temperature.
CODE_SETTLE = 400e-9
FLIP_SETTLE = 100e-9
# A plateau end that still moves by more than this share of full swing over the plateau's last
# fifth voids the run, since its steps would be wrong.
DRIFT_LIMIT_PCT = 0.1

# Only settled plateau ends are read, so first-order Gear and a loose trtol let the steps grow
# to MAX_STEP once the edges have passed. Against a 100 ns limit, 400 ns moved no plateau end by
# more than 1 uV at typical and slow. With trtol at 100 or more the steps reached a few ns
# right after a tap's first code change, and at slow_cold Newton then lost the c(-3) output pair
# ('timestep too small'), with 1 ns edges as with 100 ps.
EDGE = 100e-12
MAX_STEP = 400e-9
TRTOL = 50


def bench_cells():
    return corner_header.listed_cells("fir")


def code_settle(previous, code):
    """Plateau length after a code change; previous is None at the first code of a tap."""
    top = 5 if previous is None else (previous ^ code).bit_length() - 1
    return CODE_SETTLE * 2 ** max(0, top - 2)


def schedule(taps_codes):
    """Plateaus as (start, tap, code, sign): each tap alone, codes rising, both polarities at each.

    The polarity alternates, so a code is set once and the flip between its two plateaus is cheap.
    """
    plateaus = []
    start, sign = 0.0, "+"
    for tap in TAPS:
        previous = None
        for code in range(taps_codes[tap] + 1):
            plateaus.append((start, tap, code, sign))
            start += code_settle(previous, code)
            sign = "-" if sign == "+" else "+"
            plateaus.append((start, tap, code, sign))
            start += FLIP_SETTLE
            previous = code
    return plateaus, start


def pwl(events, stop):
    """PWL text from (time, value) events, each change ramped over EDGE from its time."""
    points = [(0.0, events[0][1])]
    level = events[0][1]
    for time, value in events[1:]:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    points.append((stop, level))
    return " ".join(f"{time:.5e} {value:g}" for time, value in points)


def code_pins(tap, plateaus, stop, vdd):
    lines = []
    for bit in range(6):
        events = [(start, vdd if point_tap == tap and code >> bit & 1 else 0)
                  for start, point_tap, code, _ in plateaus]
        lines.append(f"vcode_{tap}_{bit} code_in_{tap}_{bit} 0 pwl({pwl(events, stop)})")
        lines.append(f"xbuf_code_{tap}_{bit} code_{tap}_{bit} code_in_{tap}_{bit} vdd 0 sg13g2_buf_1")
    return lines


def predriver(tap, plateaus, stop, high, low):
    """Selector levels on the tap's four base legs, through the selector's own load resistors."""
    positive = [(start, low if point_tap == tap and sign == "-" else high)
                for start, point_tap, _, sign in plateaus]
    negative = [(start, round(high + low - value, 6)) for start, value in positive]
    lines = [f"vleg_{tap}_p leg_{tap}_p 0 pwl({pwl(positive, stop)})",
             f"vleg_{tap}_n leg_{tap}_n 0 pwl({pwl(negative, stop)})"]
    for half, prefix in (("msb", "m"), ("lsb", "l")):
        width, length = MAIN_MSB_LOAD if tap == "0" and half == "msb" else SELECTOR_LOAD
        for side in ("p", "n"):
            lines.append(f"xrleg_{prefix}{side}{tap} leg_{tap}_{side} {prefix}{side}{tap} 0 "
                         f"rppd w={width}u l={length}u")
    return lines


def deck(header, netlist, vdd, vcc, plateaus, stop):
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
        text += code_pins(tap, plateaus, stop, vdd)
        text += predriver(tap, plateaus, stop, high, low)
        text.append(f"xtap{tap} vcc 0 mp{tap} mn{tap} lp{tap} ln{tap} padp padn tm{tap} tl{tap} "
                    f"{tx_slice.TAP_CELL[tap]} nx={tx_slice.TAP_NX[tap]}")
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
        f".options method=gear maxord=1 trtol={TRTOL}",
        ".save v(padp) v(padn)",
        f".tran 1n {stop:.5e} 0 {MAX_STEP:.1e}",
        ".control",
        "set num_threads=1",
        "* KLU solved this operating point at all four corners and in two mismatch samples",
        "option klu",
        "run",
        "rusage everything",
        "* a run of microseconds with ps steps needs more than wrdata's six digits to keep time rising",
        "set numdgt=12",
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


def cpu_seconds(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime, time.process_time() - started


def main():
    started = time.process_time()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    parser.add_argument("--codes", choices=("range", "all"), default="range",
                        help="each tap's register range, or every code of the 6-bit DAC")
    args = parser.parse_args()

    folder, header, netlist, vdd, vcc = corner_header.bench_setup("fir", args.corner, bench_cells())

    taps_codes = dict(firmeasure.RANGES) if args.codes == "range" else {tap: CODES - 1 for tap in TAPS}
    plateaus, stop = schedule(taps_codes)
    (folder / "fir.sp").write_text(deck(header, netlist, vdd, vcc, plateaus, stop))
    run_ngspice(folder)
    times, waves = lanemeasure.read_wrdata(folder / "fir.dat", ["v(padp)", "v(padn)"])
    levels, drift = firmeasure.plateau_levels(times, waves["v(padp)"] - waves["v(padn)"], plateaus, stop)
    result = firmeasure.measure(levels, firmeasure.RANGES)
    drift_pct = 100 * drift / result.full_swing
    if drift_pct > DRIFT_LIMIT_PCT:
        sys.exit(f"fir: a plateau still drifts by {drift_pct:.3f}% of full swing at its end, see {folder}")
    figures = {
        "step_min_pct": result.step_min,
        "step_max_pct": result.step_max,
        "nonmonotonic_steps": result.reversals,
        "full_swing_vppd": result.full_swing,
        "settle_drift_pct": drift_pct,
    }
    if args.codes == "all":
        every = firmeasure.measure(levels, taps_codes)
        figures["all_codes_step_min_pct"] = every.step_min
        figures["all_codes_step_max_pct"] = every.step_max
        figures["all_codes_nonmonotonic_steps"] = every.reversals
    ngspice, python = cpu_seconds(started)
    print(f"# smallest step at {result.smallest}, largest at {result.largest}, {len(plateaus)} plateaus",
          file=sys.stderr)
    print(f"# CPU: ngspice {ngspice:.0f} s, Python {python:.1f} s", file=sys.stderr)
    lanemeasure.print_figures(figures)


if __name__ == "__main__":
    main()
