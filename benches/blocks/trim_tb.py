#!/usr/bin/env python3
"""trim_comparator testbench: regeneration delay and offset-trim range at one corner.

    python3 benches/blocks/trim_tb.py --corner slow_cold     runs in build/rlm/trim_tb_CORNER
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import corner_header  # noqa: E402
from benches.rlm import STDCELL, bits, static_pin  # noqa: E402

# The inputs come from a ladder tap (up to about 80 kOhm through the tree) and the pad sense
SOURCE_OHMS = 40e3
COMMON_MODES = (-0.2, -0.6)
CODES = (0, 8, 16, 24, 31)
SEARCH_MV = 40.0
SEARCH_STEPS = 12


def deck(header, vdd, vcc, common):
    text = [
        "* trim_tb: trim_comparator regeneration and offset trim",
        f".include {header}",
        f".include {ROOT / 'circuits' / 'trim_comparator.spice'}",
        f".include {STDCELL}",
        f".param vdd={vdd} vcc={vcc}",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        "* vbt from a 100 uA diode, as in bias",
        "ibias vcc vbt dc 100u",
        "xmbias vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        f"vinp sp 0 dc {vcc + common}",
        f"vinn sn 0 dc {vcc + common}",
        f"rinp sp inp {SOURCE_OHMS:.0f}",
        f"rinn sn inn {SOURCE_OHMS:.0f}",
        "* cmp_clk rises at 1 ns, 30 ps edge, through a kit buffer",
        "vclk pin_clk 0 pwl(0 0 1n 0 1.03n {vdd})",
        "xbclk cmp_clk pin_clk vdd 0 sg13g2_buf_1",
    ]
    for bit, value in enumerate(bits(16, 5)):
        text += static_pin(f"cmp_offset{bit}", vdd * value)
    text += [
        "xdut vcc vdd 0 vbt inp inn cmp_clk cmp_offset0 cmp_offset1 cmp_offset2 cmp_offset3 cmp_offset4",
        "+ cmp_out trim_comparator",
        "xload cmp_load cmp_out vdd 0 sg13g2_buf_1",
        ".control",
        "set num_threads=1",
        "let lo = 0",
        "let hi = 0",
        "let mid = 0",
        "let step = 0",
        "let code = 0",
        "let b = 0",
        "let rest = 0",
        "let level = 0",
        "let vp = 0",
        "let vn = 0",
        "let decision = 0",
        "let delay = 0",
        "let trip = 0",
        f"let base = {vcc + common}",
    ]
    # bisection on the input difference at which cmp_out turns high, for each offset code
    for code in CODES:
        text += [f"* code {code}"]
        for bit, value in enumerate(bits(code, 5)):
            text.append(f"alter vpin_cmp_offset{bit} dc = {vdd * value}")
        text += [
            f"let lo = {-SEARCH_MV * 1e-3}",
            f"let hi = {SEARCH_MV * 1e-3}",
            "let step = 0",
            f"while step < {SEARCH_STEPS}",
            "  let mid = (lo + hi) / 2",
            "  let vp = base + mid / 2",
            "  let vn = base - mid / 2",
            "  alter vinp dc = $&vp",
            "  alter vinn dc = $&vn",
            "  tran 5p 2n",
            "  let decision = v(cmp_out)[length(v(cmp_out)) - 1]",
            "  destroy all",
            "  if decision > 0.6",
            "    let hi = mid",
            "  else",
            "    let lo = mid",
            "  end",
            "  let step = step + 1",
            "end",
            "let mid = (lo + hi) / 2",
            f"echo \"trip code {code} volts $&mid\"",
        ]
        if code == 16:
            # regeneration 1 mV either side of the trip point
            text += [
                "let trip = mid",
                "foreach sign 1 -1",
                "  let vp = base + (trip + $sign * 1e-3) / 2",
                "  let vn = base - (trip + $sign * 1e-3) / 2",
                "  alter vinp dc = $&vp",
                "  alter vinn dc = $&vn",
                "  tran 2p 2.5n",
                "  meas tran t_clk when v(cmp_clk)=0.6 rise=1",
                "  let decision = v(cmp_out)[length(v(cmp_out)) - 1]",
                "  * the latch side that falls, a for a high decision",
                "  if $sign > 0",
                "    meas tran t_out when v(xdut.out_a)=0.6 fall=1",
                "  else",
                "    meas tran t_out when v(xdut.out_b)=0.6 fall=1",
                "  end",
                "  let delay = t_out - t_clk",
                "  echo \"regen sign $sign out $&decision delay $&delay\"",
                "  destroy all",
                "end",
            ]
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def parse(log):
    regen = re.findall(r"regen sign (-?\d+) out (\S+) delay (\S+)", log)
    trips = {int(code): float(volts) for code, volts in re.findall(r"trip code (\d+) volts (\S+)", log)}
    if len(regen) != 2 or set(trips) != set(CODES):
        raise SystemExit("trim_tb: missing results in the log")
    return regen, trips


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    entry = corner_header.corner(args.corner)
    vdd, vcc = entry["vdd"], entry["params"]["vcc"]
    for common in COMMON_MODES:
        folder = ROOT / "build" / "rlm" / f"trim_tb_{args.corner}_{int(-common * 1000)}"
        corner_header.write(args.corner, folder)
        (folder / "trim_tb.sp").write_text(deck(folder / "corner.spice", vdd, vcc, common))
        result = subprocess.run(["ngspice", "-b", "trim_tb.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "trim_tb.log").write_text(log)
        if result.returncode != 0 or "error" in log.lower():
            raise SystemExit(f"trim_tb: ngspice failed, see {folder / 'trim_tb.log'}")
        regen, trips = parse(log)
        for sign, out, delay in regen:
            if (float(out) > vdd / 2) != (int(sign) > 0):
                raise SystemExit(f"trim_tb: wrong decision {int(sign):+d} mV from the trip point, see {folder}")
        codes = sorted(trips)
        if any(trips[low] <= trips[high] for low, high in zip(codes, codes[1:])):
            raise SystemExit(f"trim_tb: offset trim not monotonic: {trips}")
        print(f"corner {args.corner}, inputs at vcc{common:+.1f} V")
        for sign, out, delay in regen:
            print(f"  trip point {int(sign):+d} mV: cmp_out {float(out):.2f} V, clock to latch decision "
                  f"{float(delay) * 1e12:.0f} ps")
        for code in CODES:
            print(f"  cmp_offset {code:2d}: trips at inp - inn = {trips[code] * 1e3:+.2f} mV")
        step = (trips[CODES[0]] - trips[CODES[-1]]) / (CODES[-1] - CODES[0]) * 1e3
        print(f"  mean step {step:.3f} mV, range {trips[CODES[-1]] * 1e3:+.1f} to {trips[CODES[0]] * 1e3:+.1f} mV")


if __name__ == "__main__":
    main()
