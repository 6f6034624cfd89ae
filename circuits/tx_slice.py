#!/usr/bin/env python3
"""Writes circuits/tx_slice.spice, the top wiring of the transmitter slice."""
from pathlib import Path

TAPS = ["m3", "m2", "m1", "0", "p1"]
SIDE_TAPS = ["m3", "m2", "m1", "p1"]
BITS = {"m": 1, "l": 0}

# Output pair size per tap, for its largest tail current
TAP_NX = {"m3": 1, "m2": 1, "m1": 2, "0": 4, "p1": 1}

# Output cell per tap: only the main tap's selector gains from tap_output's neutralising capacitors
TAP_CELL = {"m3": "tap_output_pairs", "m2": "tap_output_pairs", "m1": "tap_output_pairs", "0": "tap_output",
            "p1": "tap_output_pairs"}

# MSB cascode width of each tail DAC (um), for its largest current
CASCODE_W = {"m3": 40, "m2": 80, "m1": 200, "0": 600, "p1": 60}

# Selector input k of each side tap: (line kind, line offset from k, inverted)
SIDE_SOURCES = {
    "m3": ("d", 0, True),
    "m2": ("d", -1, False),
    "m1": ("d", -2, True),
    "p1": ("l", 0, True),
}

# mux4_cml retiming clock of line l is phase l-1, as (positive, negative) legs of kp/kn
LAUNCH_CLOCK = {
    0: ("kn90", "kp90"),
    1: ("kp0", "kn0"),
    2: ("kp90", "kn90"),
    3: ("kn0", "kp0"),
}


def pair(kind, line, bit, inverted=False):
    positive = f"{kind}p{line}{bit}"
    negative = f"{kind}n{line}{bit}"
    return f"{negative} {positive}" if inverted else f"{positive} {negative}"


def port_list():
    ports = ["vcc", "vdd", "gnd"]
    ports += [f"d{index}" for index in range(128)]
    ports += ["clk250", "clk1g", "ck0p", "ck0n", "ck90p", "ck90n"]
    for tap in TAPS:
        ports += [f"code_{tap}_{index}" for index in range(6)]
    ports += [f"trim{index}" for index in range(5)]
    ports += ["swing"] + trim_settings()
    return ports + ["cmp_clk", "cmp_out", "iref", "padp", "padn"]


def trim_settings():
    pins = [f"tap_select{index}" for index in range(7)]
    pins += [f"trim_mode{index}" for index in range(2)]
    return pins + [f"cmp_offset{index}" for index in range(5)]


def cmos_serialiser():
    lines = ["* select generator and CMOS 4:1",
             "xselect vdd gnd clk250 clk1g sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb select_gen"]
    for line in range(4):
        for bit, offset in BITS.items():
            for quarter in range(4):
                name = f"{line}{bit}{quarter}"
                inputs = " ".join(f"d{2 * (16 * frame + 4 * quarter + line) + offset}" for frame in range(4))
                lines.append(f"xmuxc{name} vdd gnd {inputs} sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 "
                             f"ck1b ck1bb c{name} mux4_cmos")
    lines += ["", "* level shifters"]
    for line in range(4):
        for bit in BITS:
            for quarter in range(4):
                name = f"{line}{bit}{quarter}"
                lines.append(f"xshift{name} vcc vdd gnd vbt c{name} up{name} un{name} level_shifter")
    lines.append("xshiftclock vcc vdd gnd vbt ck1b c1gp c1gn level_shifter")
    return lines


def cml_serialiser():
    framing = " ".join(f"f1p{line} f1n{line} f2p{line} f2n{line}" for line in range(4))
    lines = ["* clock buffer and CML 4:1",
             f"xclock vcc gnd vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90 {framing} "
             "wl0 wl1 wl2 wl3 clock_buffer"]
    for line in range(4):
        clock_p, clock_n = LAUNCH_CLOCK[line]
        for bit in BITS:
            inputs = " ".join(f"up{line}{bit}{quarter} un{line}{bit}{quarter}" for quarter in range(4))
            lines.append(f"xmuxl{line}{bit} vcc gnd vbt {inputs} f1p{line} f1n{line} f2p{line} f2n{line} "
                         f"{clock_p} {clock_n} {pair('d', line, bit)} mux4_cml")
    lines += ["", "* latches, transparent in window l+2"]
    for line in range(4):
        windows = " ".join(f"wl{(line + step) % 4}" for step in (2, 3, 0, 1))
        for bit in BITS:
            lines.append(f"xlatch{line}{bit} vcc gnd vbt {pair('d', line, bit)} {windows} "
                         f"{pair('l', line, bit)} latch_cml")
    return lines


def selectors():
    lines = ["* side-tap selectors"]
    for tap in SIDE_TAPS:
        kind, offset, inverted = SIDE_SOURCES[tap]
        for bit in BITS:
            inputs = " ".join(pair(kind, (k + offset) % 4, bit, inverted) for k in range(4))
            lines.append(f"xsel{tap}{bit} vcc gnd vbt {inputs} w0 w1 w2 w3 pp{tap}{bit} pn{tap}{bit} selector")
    main_inputs = " ".join(pair("l", (k + 1) % 4, "m") for k in range(4))
    lsb_inputs = " ".join(pair("l", (k + 1) % 4, "l") for k in range(4))
    lines += ["", "* main-tap selectors with their own clock buffer",
              f"xselmain vcc gnd vbt ck0p ck0n ck90p ck90n {main_inputs} {lsb_inputs} "
              "pp0m pn0m pp0l pn0l selector_main"]
    return lines


def output_stage():
    lines = ["* taps and tail DACs"]
    for tap in TAPS:
        lines.append(f"xtap{tap} vcc gnd pp{tap}m pn{tap}m pp{tap}l pn{tap}l padp padn tm{tap} tl{tap} "
                     f"{TAP_CELL[tap]} nx={TAP_NX[tap]}")
    for tap in TAPS:
        code = " ".join(f"code_{tap}_{index}" for index in range(6))
        trim = " ".join(f"trim{index}" for index in range(5)) if tap == "0" else "gnd gnd gnd vdd gnd"
        lines.append(f"xdac{tap} vcc vdd gnd vbd {code} {trim} tm{tap} tl{tap} tail_dac wcas={CASCODE_W[tap]}")
    lines += ["", "* pads", "xpads vcc gnd padp padn output_network"]
    return lines


def line_ports():
    return [f"{kind}{side}{line}{bit}" for kind in ("d", "l") for line in range(4)
            for bit in BITS for side in ("p", "n")]


def driver_ports():
    ports = ["vcc", "vdd", "gnd", "vbt", "vbd", "ck0p", "ck0n", "ck90p", "ck90n", "w0", "w1", "w2", "w3"]
    ports += line_ports()
    for tap in TAPS:
        ports += [f"code_{tap}_{index}" for index in range(6)]
    ports += [f"trim{index}" for index in range(5)]
    return ports + ["padp", "padn"]


def continued(head, ports):
    lines = [f"{head} {' '.join(ports[:3])}"]
    for start in range(3, len(ports), 16):
        lines.append("+ " + " ".join(ports[start:start + 16]))
    return lines


def driver():
    """Selectors, taps, tail DACs and pads: the part that the model's block simulations drive directly."""
    body = selectors() + [""] + output_stage()
    return continued(".subckt tx_driver", driver_ports()) + [""] + body + [".ends tx_driver"]


def trim_loop():
    settings = trim_settings()
    ladder = ["vcc", "vdd", "gnd", "padp", "padn"] + settings[:9] + ["cmp_inp", "cmp_inn"]
    comparator = ["vcc", "vdd", "gnd", "vbt", "cmp_inp", "cmp_inn", "cmp_clk"] + settings[9:] + ["cmp_out"]
    return [f"xladder {' '.join(ladder)} trim_ladder", f"xcmp {' '.join(comparator)} trim_comparator"]


def netlist():
    call = continued("xdriver", driver_ports())
    call[-1] += " tx_driver"
    body = cmos_serialiser() + [""] + cml_serialiser() + ["", "* FIR driver"] + call
    body += ["", "* bias", "xbias vcc vdd gnd iref swing vbt vbd bias"]
    body += ["", "* trim ladder and comparator on the pads"] + trim_loop()
    title = ["* tx_slice top wiring, generated by circuits/tx_slice.py (edit that, then run it)"]
    top = continued(".subckt tx_slice", port_list()) + [""] + body + [".ends tx_slice"]
    return "\n".join(title + driver() + [""] + top + [""])


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
