#!/usr/bin/env python3
"""Settling of the main-tap selector outputs, selector_main alone with the main tap as its load."""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner_header, lanemeasure  # noqa: E402
from benches.blocks import sel_tb  # noqa: E402
from benches.stimulus import prbs7  # noqa: E402

UI = sel_tb.UI
PERIOD = sel_tb.PERIOD
# The input dividers take about a nanosecond to reach their pattern-driven levels. After four
# periods of warm-up the first measured lsb symbol at slow never came within 5%.
WARMUP = 8
SYMBOLS = 40
FIRST_EDGE = sel_tb.CLOCK_START + WARMUP * PERIOD
STOP = FIRST_EDGE + (SYMBOLS // 4 + 1) * PERIOD
SETTLE = 0.05

DECK = "selector.sp"
OUTPUT = "selector.dat"
LOG = "selector.log"

# latch_cml output stage: its tail current into its own load and wire
# With 20 ps current steps the line's 20-80% edge is 16 ps at typical, as at latch_cml's own output.
LATCH_CURRENT = "2.05m"
LATCH_LOAD = "w=3u l=1.37u"
LATCH_WIRE = "w=4.47u l=4.47u"

# main tap at its largest code, c(0) at 1.0 (16 mA, two thirds in the msb pair), trim at mid-range
MAIN_CODE = 50
TRIM_CODE = 8
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

WINDOWS = [f"xdut.w{j}" for j in range(4)]
OUTPUTS = ["moutp", "moutn", "loutp", "loutn"]
SELECTORS = {"msb": ("moutp", "moutn"), "lsb": ("loutp", "loutn")}
NEIGHBOURS = ("tap_output", "tail_dac", "output_network", "bias", "selector")


def streams():
    """Symbols of the msb and lsb selectors, warm-up first, each with isolated symbols."""
    lead = 4 * WARMUP
    msb = prbs7(lead + SYMBOLS, 0x33)
    msb[lead + 4:lead + 12] = [0, 0, 0, 1, 0, 0, 0, 0]
    lsb = prbs7(lead + SYMBOLS, 0x6C)
    lsb[lead + 20:lead + 28] = [1, 1, 1, 0, 1, 1, 1, 1]
    return {"msb": msb, "lsb": lsb}


# Deck

def latch_line(name, events):
    """One latch_cml output pair: its switched tail current, its load to vcc and its wire.

    Each line also feeds one input of the c(1) selector, whose pair is held on."""
    lines = []
    for leg, leg_events in (("p", events), ("n", [(t, 1 - b) for t, b in events])):
        lines += [
            f"i{name}{leg} {name}{leg} 0 pwl({sel_tb.pwl(leg_events, LATCH_CURRENT, '0')})",
            f"xr{name}{leg} vcc {name}{leg} 0 rppd {LATCH_LOAD}",
            f"xc{name}{leg} {name}{leg} 0 cap_cmim {LATCH_WIRE}",
        ]
    lines.append(f"x{name}side vcc 0 vbt {name}p {name}n side_input")
    return lines


SIDE_INPUT = """\
.subckt side_input vcc gnd vbt ip in
xsp ip bp gnd selector_shift
xsn in bn gnd selector_shift
xqp vcc bp e gnd npn13G2 Nx=1
xqn vcc bn e gnd npn13G2 Nx=1
xmt e vbt gnd gnd sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
.ends side_input
"""


def code_pins(code, bits):
    return " ".join("tiehi" if code >> bit & 1 else "tielo" for bit in range(bits))


def deck_text(header, netlist):
    data = streams()
    vectors = WINDOWS + OUTPUTS
    lines = [
        "* selector bench: selector_main with the main tap as its load",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / 'circuits' / cell}.spice" for cell in NEIGHBOURS]
    lines.append(f".include {STDCELL}")
    lines += [
        "",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "",
        "* tail bias, 100 uA reference",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "xtiehi tiehi vdd 0 sg13g2_tiehi",
        "xtielo tielo vdd 0 sg13g2_tielo",
        "xbias vcc vdd 0 iref tielo vbt vbd bias",
        ".nodeset v(vbt)=0.85",
        "",
        "* 4 GHz phases through 50 ohm, rising ck0p at the start of window 0",
    ]
    lines += sel_tb.clock("ck0p", sel_tb.CLOCK_START, False)
    lines += sel_tb.clock("ck0n", sel_tb.CLOCK_START, True)
    lines += sel_tb.clock("ck90p", sel_tb.CLOCK_START + UI, False)
    lines += sel_tb.clock("ck90n", sel_tb.CLOCK_START + UI, True)

    lines += ["", "* latch lines, input k moving inside window k-1"]
    for bit, stem in (("msb", "mi"), ("lsb", "li")):
        for k, events in enumerate(sel_tb.selector_inputs(data[bit])):
            lines += latch_line(f"{stem}{k}", events)

    inputs = " ".join(f"{stem}{k}{leg}" for stem in ("mi", "li") for k in range(4) for leg in "pn")
    lines += [
        "",
        f"xdut vcc 0 vbt ck0p ck0n ck90p ck90n {inputs} moutp moutn loutp loutn selector_main",
        "",
        "* main tap with its tail DAC, pads and the channel's 100 ohm",
        "xtap vcc 0 moutp moutn loutp loutn padp padn tm tl tap_output nx=4",
        f"xdac vcc vdd 0 vbd {code_pins(MAIN_CODE, 6)} {code_pins(TRIM_CODE, 5)} tm tl tail_dac wcas=600",
        "xpads vcc 0 padp padn output_network",
        "rfar padp padn 100",
        "",
        SIDE_INPUT,
        "* Against a 1 ps step limit, 2 ps moved the figure by less than 0.1 ps on the extracted netlist",
        "* at typical and by up to 0.5 ps on the schematic, for about 40% less CPU time.",
        ".control",
        f"save {' '.join(vectors)}",
        f"tran 0.5p {STOP * 1e9:.4f}n 0 2p",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {OUTPUT} {' '.join(f'v({v})' for v in vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder):
    log = folder / LOG
    (folder / OUTPUT).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", DECK, "-o", LOG], cwd=folder, stdout=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = ("simulation(s) aborted", "Timestep too small", "Error", "error:")
    if result.returncode != 0 or any(word in text for word in failed):
        sys.exit(f"selector: ngspice failed, see {log}")
    if not (folder / OUTPUT).is_file():
        sys.exit(f"selector: ngspice wrote no {OUTPUT}, see {log}")


# Measurement

def read_waves(path):
    """Window clocks and outputs of a run, keyed v(name), with time; any defect raises ValueError."""
    time, waves = lanemeasure.read_wrdata(path, WINDOWS + OUTPUTS)
    if len(time) < 2 or time[-1] <= time[0]:
        raise ValueError(f"{path}: no time span")
    wave = {f"v({name})": values for name, values in waves.items()}
    wave["time"] = time
    return wave


def symbol_windows(starts, first_edge, count):
    """(start, end) of count windows from the first window 0 after first_edge - UI/2.

    A window starts where its clock w(j) rises through w(j-1) (sel_tb.window_starts), the
    moment its selector pair takes the tail from the one before. It ends where the next starts."""
    first = next((i for i, (t, j) in enumerate(starts) if j == 0 and t > first_edge - UI / 2), None)
    if first is None:
        raise ValueError("no window 0 after the warm-up")
    sequence = starts[first:first + count + 1]
    if len(sequence) < count + 1:
        raise ValueError(f"{len(sequence) - 1} windows after the warm-up, {count} expected")
    for n, (_, j) in enumerate(sequence):
        if j != n % 4:
            raise ValueError(f"window {n} is w{j}, expected w{n % 4}: the window clocks are out of order")
    return [(sequence[n][0], sequence[n + 1][0]) for n in range(count)]


def band_crossing(t0, t1, e0, e1):
    """Time where the band error e = |v - target| - band goes from e0 to e1 through zero."""
    return t1 if e0 == e1 else t0 + (t1 - t0) * e0 / (e0 - e1)


def settle_time(time, signal, start, end, target, swing):
    """Time from start until signal is within SETTLE of swing around target, for good.

    "For good" is judged at the window centre. If the signal is in the band there, it settled
    where the band run holding the centre began, so a late dip at the window hand-over does not
    count for this window (it counts for the next one, if it lasts past that window's start).
    Otherwise it settled at the first entry after the centre, or never (the whole window)."""
    band = SETTLE * abs(swing)
    centre = (start + end) / 2
    inner = (time > start) & (time < end)
    t = np.union1d(np.r_[start, centre, end], time[inner])
    error = np.abs(np.interp(t, time, signal) - target) - band
    at = int(np.searchsorted(t, centre))
    if error[at] <= 0:
        outside = np.nonzero(error[:at] > 0)[0]
        if not outside.size:
            return 0.0
        i = outside[-1]
        return band_crossing(t[i], t[i + 1], error[i], error[i + 1]) - start
    inside = np.nonzero(error[at:] <= 0)[0]
    if not inside.size:
        return end - start
    i = at + inside[0]
    return band_crossing(t[i - 1], t[i], error[i - 1], error[i]) - start


def selector_settling(time, diff, windows, bits):
    """Latest settling over the windows, the window that sets it, and the symbol errors.

    The final value of a 1 or a 0 is its mean at the window centres after three equal symbols."""
    if len(bits) != len(windows):
        raise ValueError(f"{len(bits)} symbols for {len(windows)} windows")
    levels = sel_tb.settled_levels(time, diff, windows, bits)
    swing = levels[1] - levels[0]
    if swing <= 0:
        raise ValueError(f"a 1 settles {swing * 1e3:.1f} mV from a 0: the output is inverted or dead")
    middle = (levels[0] + levels[1]) / 2
    times, errors = [], 0
    for (start, end), bit in zip(windows, bits):
        times.append(settle_time(time, diff, start, end, levels[bit], swing))
        if (np.interp((start + end) / 2, time, diff) > middle) != bool(bit):
            errors += 1
    worst = int(np.argmax(times))
    return {"settle_ps": times[worst] * 1e12, "window": worst, "errors": errors, "swing_v": swing}


def worst(results):
    """Name and figures of the selector that settles last."""
    name = max(results, key=lambda key: results[key]["settle_ps"])
    return name, results[name]


def measure(wave, data):
    windows = symbol_windows(sel_tb.window_starts(wave, "xdut."), FIRST_EDGE, SYMBOLS)
    results = {}
    for name, (positive, negative) in SELECTORS.items():
        diff = wave[f"v({positive})"] - wave[f"v({negative})"]
        results[name] = selector_settling(wave["time"], diff, windows, data[name][4 * WARMUP:])
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    args = parser.parse_args()

    folder, header, netlist, _, _ = corner_header.bench_setup("selector", args.corner, ["selector_main"])

    (folder / DECK).write_text(deck_text(header, netlist))
    run_ngspice(folder)
    try:
        results = measure(read_waves(folder / OUTPUT), streams())
    except (ValueError, SystemExit) as error:
        sys.exit(f"selector: no settling measured, {error}")

    for name, result in results.items():
        print(f"# {name}: {SYMBOLS} symbols, {result['errors']} errors, 5% settling {result['settle_ps']:.1f} ps "
              f"in window {result['window']}, swing {result['swing_v'] * 1e3:.0f} mV", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice {cpu.ru_utime + cpu.ru_stime:.0f} CPU s", file=sys.stderr)
    name, result = worst(results)
    if any(r["errors"] for r in results.values()):
        sys.exit("selector: symbol errors at window centres, the settling is not a figure")
    lanemeasure.print_figures({"settle_ps": round(result["settle_ps"], 2)})


if __name__ == "__main__":
    main()
