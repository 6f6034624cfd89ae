#!/usr/bin/env python3
"""Write the selector, selector_main and latch_cml testbench, and report its figures from a run.

    python3 benches/blocks/sel_tb.py                 writes benches/blocks/sel_tb.spice
    python3 benches/corner_header.py CORNER RUN      (or benches/blocks/crossed.py CORNER RUN)
    (cd RUN && ngspice -b /path/to/benches/blocks/sel_tb.spice)
    python3 benches/blocks/sel_tb.py --report RUN    prints the figures of that run

--circuits FOLDER writes a deck (and reads a run) against cell decks other than circuits/.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.stimulus import prbs7  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "sel_tb.spice"
CIRCUITS = ("selector", "selector_main", "latch_cml")
NEIGHBOURS = ("clock_buffer", "tap_output", "output_network")
OUTPUT = "sel_tb.out"

UI = 62.5e-12
PERIOD = 4 * UI
# The clocks start from a balanced operating point (every window one step down), then run
# WARMUP periods with data before the measured symbols, so the input dividers reach their
# pattern-driven steady state.
CLOCK_START = PERIOD
WARMUP = 8
FIRST_EDGE = CLOCK_START + WARMUP * PERIOD  # rising ck0p, window 0 of the first measured symbol
SYMBOLS = 64
STOP = FIRST_EDGE + (SYMBOLS + 4) * UI
EDGE = 20e-12
CLOCK_EDGE = 25e-12
SWING = 0.3
SOURCE_OHMS = 150
# windows lag the bench clocks by 14 to 23 ps through the window generator, and the lines are timed to them
WINDOW_DELAY = 20e-12
# D moves inside window k-1, ideally 31 ps after its start, for the selector input k that reads it
DATA_OFFSET = -UI + 31e-12

SETTLE = 0.05
VCE_MAX = 1.6
MOS_MAX = 1.32


def streams():
    """Symbol streams of the bench, warm-up first: one a selector and one for the latches."""
    lead = 4 * WARMUP
    side = prbs7(lead + SYMBOLS, 0x5A)
    side[lead + 8:lead + 24] = [0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 1, 1, 1]  # isolated symbols
    msb = prbs7(lead + SYMBOLS, 0x33)
    msb[lead + 20:lead + 28] = [0, 0, 0, 1, 0, 0, 0, 0]
    lsb = prbs7(lead + SYMBOLS, 0x6C)
    latch = prbs7(WARMUP + SYMBOLS // 4, 0x21)
    latch[WARMUP + 4:WARMUP + 8] = [1, 0, 1, 0]
    return {"side": side, "msb": msb, "lsb": lsb, "latch": latch}


def measured(bits, per_cycle=4):
    return bits[per_cycle * WARMUP:]


def pwl(times_values, low, high):
    """PWL points of a U-level leg, from (time, bit) pairs, with linear edges of EDGE."""
    points = [(0.0, high if times_values[0][1] else low)]
    level = points[0][1]
    for time, bit in times_values[1:]:
        target = high if bit else low
        if target != level:
            points.append((time - EDGE / 2, level))
            points.append((time + EDGE / 2, target))
            level = target
    points.append((STOP, level))
    return " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points)


def selector_inputs(symbols):
    """For each input k, the (time, bit) list: symbol 4c+k is held from inside window k-1."""
    inputs = []
    for k in range(4):
        events = [(0.0, symbols[k])]
        for cycle in range(1, len(symbols) // 4):
            time = CLOCK_START + WINDOW_DELAY + cycle * PERIOD + k * UI + DATA_OFFSET
            events.append((time, symbols[4 * cycle + k]))
        inputs.append(events)
    return inputs


def latch_input(values):
    """D of line 0 moves inside window 3 and is read by the latch in window 2."""
    events = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        time = CLOCK_START + WINDOW_DELAY + (cycle - 1) * PERIOD + 3 * UI + 31e-12
        events.append((time, values[cycle]))
    return events


def data_pair(name, events, swing=SWING, load=True):
    lines = [
        f"vd{name}p {name}ps 0 pwl({pwl(events, f'{{vcc-{swing}}}', '{vcc}')})",
        f"vd{name}n {name}ns 0 pwl({pwl([(t, 1 - b) for t, b in events], f'{{vcc-{swing}}}', '{vcc}')})",
        f"rd{name}p {name}ps {name}p {SOURCE_OHMS}",
        f"rd{name}n {name}ns {name}n {SOURCE_OHMS}",
    ]
    if load:
        lines += [f"cd{name}p {name}p 0 30f", f"cd{name}n {name}n 0 30f"]
    return lines


def clock(name, delay, invert):
    """One clock leg through 50 ohm: from the middle level, rising (falling if inverted) at delay."""
    low, high = ("{vcc}", "{vcc-0.4}") if invert else ("{vcc-0.4}", "{vcc}")
    middle = "{vcc-0.2}"
    first = delay - PERIOD / 2
    points = [(0.0, middle), (first - CLOCK_EDGE / 2, middle), (first + CLOCK_EDGE / 2, low)]
    time, level = delay, low
    while time < STOP:
        after = high if level == low else low
        points += [(time - CLOCK_EDGE / 2, level), (time + CLOCK_EDGE / 2, after)]
        level = after
        time += PERIOD / 2
    text = " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points)
    return [f"vc{name} {name}s 0 pwl({text})", f"rc{name} {name}s {name} 50"]


def c1g_lines():
    """U-level 1 GHz pair through 150 ohm, 30 ps edges, first rising edge 200 ps after ck0p."""
    lines = []
    for leg, invert in (("c1gp", False), ("c1gn", True)):
        low, high = ("{vcc}", "{vcc-0.3}") if invert else ("{vcc-0.3}", "{vcc}")
        points = [(0.0, low)]
        time, level = CLOCK_START + 200e-12, low
        while time < STOP:
            after = high if level == low else low
            points += [(time - 15e-12, level), (time + 15e-12, after)]
            level = after
            time += 500e-12
        text = " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points)
        lines += [f"v{leg} {leg}s 0 pwl({text})", f"r{leg} {leg}s {leg} 150"]
    return lines


# ---------------------------------------------------------------- netlist parsing for the VCE check

def read_subckts(circuits):
    subckts = {}
    for cell in CIRCUITS + NEIGHBOURS:
        text = (Path(circuits) / f"{cell}.spice").read_text()
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                subckts[current] = {"ports": [w for w in words[2:] if "=" not in w], "devices": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0].lower().startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                subckts[current]["devices"].append((words[0].lower(), nodes[:-1], nodes[-1]))
    return subckts


def flatten(subckts, cell, path, nets):
    """Flat (kind, name, nodes) of every npn13G2 and sg13_lv_nmos below one instance."""
    found = []
    ports = dict(zip(subckts[cell]["ports"], nets))

    def net(node):
        return ports.get(node, f"{path}.{node}")

    for name, nodes, model in subckts[cell]["devices"]:
        mapped = [net(n) for n in nodes]
        if model == "npn13G2":
            found.append(("npn", f"{path}.{name}", mapped[:3]))
        elif model.startswith("sg13_lv"):
            found.append(("mos", f"{path}.{name}", mapped[:4]))
        elif model in subckts:
            found += flatten(subckts, model, f"{path}.{name}", mapped)
    return found


# ---------------------------------------------------------------- deck

INSTANCES = {
    "xsel": ("selector", "vccs 0 vbt s0p s0n s1p s1n s2p s2n s3p s3n w0 w1 w2 w3 sop son"),
    "xmain": (
        "selector_main",
        "vccm 0 vbt ck0p ck0n ck90p ck90n m0p m0n m1p m1n m2p m2n m3p m3n "
        "l0p l0n l1p l1n l2p l2n l3p l3n mop mon lop lon",
    ),
    "xlatch": ("latch_cml", "vccl 0 vbt dp dn wl2 wl3 wl0 wl1 qp qn"),
    "xweak": ("latch_cml", "vccl 0 vbt ep en wl2 wl3 wl0 wl1 rp rn"),
}

CLOCK = ("xclock", "clock_buffer", "vccc 0 vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90 "
         "f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3")

# The tail current of each output pair at the largest code of its tap: c(0) at 1.0 (16 mA) and
# c(-1) at -0.34 (5.44 mA), two thirds in the msb pair. Sizes as in circuits/tx_slice.py.
TAPS = {
    "xtapm": ("mop mon lop lon", 4, "10.67m", "5.33m"),
    "xtaps": ("sop son phs pls", 2, "3.63m", "1.81m"),
}


def devices(circuits, blocks=True):
    """Devices of our own blocks, or with blocks=False those of the clock_buffer in the bench."""
    subckts = read_subckts(circuits)
    found = []
    if not blocks:
        return flatten(subckts, CLOCK[1], CLOCK[0], CLOCK[2].split())
    for name, (cell, nets) in INSTANCES.items():
        found += flatten(subckts, cell, name, nets.split())
    return found


def deck_text(circuits=None):
    data = streams()
    folder = Path(circuits) if circuits else ROOT / "circuits"
    found = devices(folder) + devices(folder, blocks=False)
    saved = sorted({n for _, _, nodes in found for n in nodes if n != "0"})
    saved += ["w0", "w1", "w2", "w3", "wl0", "wl1", "wl2", "wl3", "xmain.w0", "xmain.w1", "xmain.w2", "xmain.w3"]
    saved += ["sop", "son", "mop", "mon", "lop", "lon", "qp", "qn", "rp", "rn", "dp", "dn", "ep", "en", "vccm"]
    saved = sorted(set(saved))
    vectors = [f"v({n})" for n in saved] + ["i(vvccs)", "i(vvccm)", "i(vvccl)", "i(vvccc)"]
    include = str(folder.resolve()) if circuits else "../../circuits"

    lines = [
        "* sel_tb: selector, selector_main and latch_cml at one corner",
        f"* written by benches/blocks/sel_tb.py, {SYMBOLS} symbols a selector",
        ".include corner.spice",
    ]
    lines += [f".include {include}/{cell}.spice" for cell in CIRCUITS + NEIGHBOURS]
    lines += [
        "",
        "* supplies, one a block for its current",
        "vvcc vcc 0 {vcc}",
        "vvccs vccs 0 {vcc}",
        "vvccm vccm 0 {vcc}",
        "vvccl vccl 0 {vcc}",
        "vvccc vccc 0 {vcc}",
        "",
        "* tail bias",
        "ibias vcc vbt dc 100u",
        "rbias vcc vbt 10meg",
        "xmbias vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "* Newton starts vbt near its value (0.80 to 0.95 V over the corners). From zero, with every tail",
        "* off, no operating point was found at fast process, 110 C and vcc 2.625 V.",
        ".nodeset v(vbt)=0.85",
        "",
        "* 4 GHz phases, rising ck0p at the start of window 0",
    ]
    lines += clock("ck0p", CLOCK_START, False)
    lines += clock("ck0n", CLOCK_START, True)
    lines += clock("ck90p", CLOCK_START + UI, False)
    lines += clock("ck90n", CLOCK_START + UI, True)
    lines += [
        "",
        "* 1 GHz clock from the level shifter, rising 200 ps after ck0p",
        *c1g_lines(),
        "",
        "* window clocks of the side taps and the latches",
        f"{CLOCK[0]} {CLOCK[2]} {CLOCK[1]}",
        "",
        "* the other seven side selectors and six latches, with static data, as window loads",
        "vhigh high 0 {vcc}",
        "vlow low 0 {vcc-0.3}",
        "rhigh high highs 150",
        "rlow low lows 150",
    ]
    static = " ".join(["highs lows"] * 4)
    lines += [f"xls{i} vcc 0 vbt {static} w0 w1 w2 w3 dsp{i} dsn{i} selector" for i in range(7)]
    for i in range(6):
        line = 1 + i // 2
        windows = " ".join(f"wl{(line + step) % 4}" for step in (2, 3, 0, 1))
        lines.append(f"xll{i} vcc 0 vbt highs lows {windows} dlp{i} dln{i} latch_cml")
    lines += ["", "* blocks"]
    lines += [f"{name} {nets} {cell}" for name, (cell, nets) in INSTANCES.items()]
    lines += [
        "",
        "* taps: the main tap, and c(-1) for the side selector with its lsb pair held",
        "* Each tap has its own pads and the channel's 100 ohm differential impedance. Without it",
        "* the main tap swung 0.8 V a side and its output devices saturated.",
        "vphs phs 0 {vcc-0.45}",
        "vpls pls 0 {vcc-0.75}",
    ]
    for name, (inputs, nx, msb, lsb) in TAPS.items():
        stem = name[1:]
        lines += [
            f"{name} vcc 0 {inputs} {stem}p {stem}n {stem}m {stem}l tap_output nx={nx}",
            f"x{stem}pads vcc 0 {stem}p {stem}n output_network",
            f"r{stem}far {stem}p {stem}n 100",
            f"i{stem}m {stem}m 0 dc {msb}",
            f"i{stem}l {stem}l 0 dc {lsb}",
            f"c{stem}m {stem}m 0 100f",
            f"c{stem}l {stem}l 0 100f",
        ]
    lines += [
        "",
        "* latch outputs each drive two selector inputs",
        "xlq1 vcc 0 qp qn tb_input",
        "xlq2 vcc 0 qp qn tb_input_msb",
        "xlr1 vcc 0 rp rn tb_input",
        "xlr2 vcc 0 rp rn tb_input_msb",
        "",
        "* data",
    ]
    for k, events in enumerate(selector_inputs(data["side"])):
        lines += data_pair(f"s{k}", events)
    for k, events in enumerate(selector_inputs(data["msb"])):
        lines += data_pair(f"m{k}", events)
    for k, events in enumerate(selector_inputs(data["lsb"])):
        lines += data_pair(f"l{k}", events)
    lines += data_pair("d", latch_input(data["latch"]))
    lines += ["* 60 mV into the second latch shows its regeneration"]
    lines += data_pair("e", latch_input(data["latch"]), swing=0.06)
    lines += ["", BENCH_SUBCKTS, ".control", f"save {' '.join(vectors)}"]
    lines += [
        f"tran 0.5p {STOP * 1e9:.4f}n 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {OUTPUT} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BENCH_SUBCKTS = """\
* one selector input as a load, its pair carrying the selector tail
.subckt tb_input vcc gnd ip in
xsp ip bp gnd selector_shift
xsn in bn gnd selector_shift
xqp vcc bp e gnd npn13G2 Nx=1
xqn vcc bn e gnd npn13G2 Nx=1
it e gnd dc 2.3m
.ends tb_input

* the main msb selector input, with its lower-impedance divider
.subckt tb_input_msb vcc gnd ip in
xsp ip bp gnd selector_main_shift ls=9.57u lg=51.4u wc=11.55u
xsn in bn gnd selector_main_shift ls=9.57u lg=51.4u wc=11.55u
xqp vcc bp e gnd npn13G2 Nx=2
xqn vcc bn e gnd npn13G2 Nx=2
it e gnd dc 4.5m
.ends tb_input_msb
"""


# ---------------------------------------------------------------- report

def read_output(folder):
    path = Path(folder) / OUTPUT
    if not path.exists():
        raise SystemExit(f"no {path}: run the deck first")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SystemExit(f"garbled {path}")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def crossings(time, signal, rising=True):
    """Times where signal crosses zero in one direction, linearly interpolated."""
    sign = signal > 0
    index = np.nonzero(sign[1:] & ~sign[:-1])[0] if rising else np.nonzero(~sign[1:] & sign[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 - s0 * (t1 - t0) / (s1 - s0)


def window_starts(wave, prefix, stem="w"):
    """Start of every window: where w(j) rises through w(j-1), in time order with the window number."""
    time = wave["time"]
    starts = []
    for j in range(4):
        rise = wave[f"v({prefix}{stem}{j})"] - wave[f"v({prefix}{stem}{(j - 1) % 4})"]
        starts += [(t, j) for t in crossings(time, rise)]
    return sorted(starts)


def symbol_windows(starts):
    """(start, end) of window n for symbol n, counted from the first window 0 after FIRST_EDGE."""
    first = next(i for i, (t, j) in enumerate(starts) if j == 0 and t > FIRST_EDGE - UI / 2)
    bounds = [t for t, _ in starts[first:]]
    return [(bounds[n], bounds[n + 1]) for n in range(min(SYMBOLS, len(bounds) - 1))]


def sample(time, signal, at):
    return np.interp(at, time, signal)


def centre(window):
    return (window[0] + window[1]) / 2


def settled_levels(time, diff, windows, bits):
    """Mean differential level at the window centre after three equal symbols, for 1 and 0."""
    levels = {}
    for value in (0, 1):
        at = [centre(windows[n]) for n in range(2, len(windows)) if bits[n] == bits[n - 1] == bits[n - 2] == value]
        if not at:
            raise SystemExit("pattern has no run of three equal symbols")
        levels[value] = float(np.mean(sample(time, diff, at)))
    return levels


def settling(time, diff, windows, bits, levels):
    """Symbol errors, 5 % settling from the window start, and the worst excursion once settled.

    The excursion catches the dip at the next window hand-over, which starts a few ps before the
    windows cross and is reported apart from the settling of a new symbol."""
    swing = levels[1] - levels[0]
    errors, worst_settle, worst_excursion, worst_residual = 0, 0.0, 0.0, 0.0
    for n, (start, end) in enumerate(windows):
        target = levels[bits[n]]
        middle = sample(time, diff, (start + end) / 2)
        if np.sign(middle - (levels[0] + levels[1]) / 2) != (1 if bits[n] else -1):
            errors += 1
        worst_residual = max(worst_residual, abs(middle - target) / swing)
        inside = (time >= start) & (time <= end)
        error = np.abs(diff[inside] - target) / swing
        settled = np.nonzero(error <= SETTLE)[0]
        if not settled.size:
            worst_settle = max(worst_settle, end - start)
            continue
        entry = settled[0] if n == 0 or bits[n] != bits[n - 1] else 0
        worst_settle = max(worst_settle, time[inside][entry] - start)
        worst_excursion = max(worst_excursion, float(error[entry:].max()))
    return errors, worst_settle, worst_excursion, worst_residual


def selector_figures(wave, name, outp, outn, prefix, bits):
    time = wave["time"]
    windows = symbol_windows(window_starts(wave, prefix))
    diff = wave[f"v({outp})"] - wave[f"v({outn})"]
    levels = settled_levels(time, diff, windows, bits)
    errors, settle, excursion, residual = settling(time, diff, windows, bits, levels)
    vcc = float(np.median(wave["v(vcc)"])) if "v(vcc)" in wave else None
    ones = [centre(windows[n]) for n in range(2, len(windows)) if bits[n] == bits[n - 1] == bits[n - 2] == 1]
    high = float(np.mean(sample(time, wave[f"v({outp})"], ones)))
    low = float(np.mean(sample(time, wave[f"v({outn})"], ones)))
    return {
        "block": name,
        "symbols": len(windows),
        "errors": errors,
        "settle_ps": settle * 1e12,
        "residual_pct": residual * 100,
        "excursion_pct": excursion * 100,
        "high_below_vcc_v": (vcc - high) if vcc else float("nan"),
        "swing_v": high - low,
    }


def latch_figures(wave, outp, outn, values):
    """Settling in the transparent window 2, and the hold over windows 3, 0 and 1.

    Levels are taken at window centres, away from the dips at each window hand-over. Settling is
    the entry into the 5 % band after window 2 opens, for a new value. Drift is the change of the
    held level from the centre of window 3 to the centre of window 1, and the lowest held value
    over the whole hold, dips included, shows how far the latch is from flipping."""
    time = wave["time"]
    starts = window_starts(wave, "", "wl")
    opens = [t for t, j in starts if j == 2 and t > FIRST_EDGE - UI / 2]
    diff = wave[f"v({outp})"] - wave[f"v({outn})"]
    cycles = [(opens[c], values[c], values[c - 1] if c else None) for c in range(min(len(values), len(opens) - 1))]
    if not cycles:
        raise SystemExit("no latch windows in the run")
    centre = {v: float(np.mean([sample(time, diff, start + 2.5 * UI) for start, x, _ in cycles if x == v]))
              for v in (0, 1)}
    swing = centre[1] - centre[0]
    vcc = float(np.median(wave["v(vccm)"]))
    single = {v: float(np.mean([sample(time, wave[f"v({outp})"], start + 2.5 * UI) for start, x, _ in cycles if x == v]))
              for v in (0, 1)}
    figures = {"settle_ps": 0.0, "drift_mv": 0.0, "flips": 0, "held_mv": 1e9, "swing_mv": swing * 1e3,
               "close_mv": 1e9, "end_mv": 1e9, "high_mv": (vcc - single[1]) * 1e3, "low_mv": (vcc - single[0]) * 1e3}
    for start, value, before in cycles:
        sign = 1 if value else -1
        inside = (time >= start) & (time <= start + UI)
        if before is not None and before != value:
            settled = np.nonzero(np.abs(diff[inside] - centre[value]) / swing <= SETTLE)[0]
            entry = time[inside][settled[0]] - start if settled.size else UI
            figures["settle_ps"] = max(figures["settle_ps"], entry * 1e12)
        hold = (time >= start + UI) & (time <= start + PERIOD)
        held = sign * diff[hold]
        if held.min() <= 0:
            figures["flips"] += 1
        figures["held_mv"] = min(figures["held_mv"], held.min() * 1e3)
        first, last = sign * sample(time, diff, start + 1.5 * UI), sign * sample(time, diff, start + 3.5 * UI)
        figures["drift_mv"] = max(figures["drift_mv"], abs(first - last) * 1e3)
        figures["close_mv"] = min(figures["close_mv"], sign * sample(time, diff, start + UI) * 1e3)
        figures["end_mv"] = min(figures["end_mv"], last * 1e3)
    return figures


def window_vbc(wave, bases, collectors, margin=0.02):
    """Largest base-collector voltage of the window devices, each while its base is the highest window clock.

    A device counts as on while its base is within margin of the highest of the four bases."""
    missing = [n for n in bases + collectors if f"v({n})" not in wave]
    if missing or len(bases) != 4 or len(collectors) != 4:
        raise SystemExit(f"window devices incomplete, missing {missing}")
    base = [wave[f"v({n})"] for n in bases]
    top = np.max(base, axis=0)
    worst = -np.inf
    for j in range(4):
        on = base[j] >= top - margin
        if on.any():
            worst = max(worst, float(np.max(base[j][on] - wave[f"v({collectors[j]})"][on])))
    if not np.isfinite(worst):
        raise SystemExit("no window device was ever on")
    return worst


def headroom(wave, circuits, blocks=True):
    """Largest VCE of every npn13G2 and largest terminal difference of every sg13_lv device, worst first."""
    npn, mos = [], []
    for kind, name, nodes in devices(circuits, blocks):
        if any(n != "0" and f"v({n})" not in wave for n in nodes):
            if blocks:
                raise SystemExit(f"{name} was not saved in the run")
            continue  # the clock_buffer changed since the deck was written
        volts = [wave[f"v({n})"] if n != "0" else np.zeros_like(wave["time"]) for n in nodes]
        if kind == "npn":
            npn.append((float(np.max(volts[0] - volts[2])), name))
        else:
            mos.append((max(float(np.max(np.abs(a - b))) for i, a in enumerate(volts) for b in volts[i + 1:]), name))
    return sorted(npn, reverse=True), sorted(mos, reverse=True)


def report(folder, circuits):
    wave = read_output(folder)
    data = {name: measured(bits, 1 if name == "latch" else 4) for name, bits in streams().items()}
    time = wave["time"]
    vcc = float(np.median(wave["v(vccm)"]))
    wave["v(vcc)"] = np.full_like(time, vcc)
    rows = [
        selector_figures(wave, "selector", "sop", "son", "", data["side"]),
        selector_figures(wave, "selector_main msb", "mop", "mon", "xmain.", data["msb"]),
        selector_figures(wave, "selector_main lsb", "lop", "lon", "xmain.", data["lsb"]),
    ]
    print(f"vcc {vcc:.3f} V")
    print("| block | symbols | errors | 5% settling (ps) | hand-over dip (%) | error at window centre (%) "
          "| high below vcc (V) | swing (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(
            f"| {r['block']} | {r['symbols']} | {r['errors']} | {r['settle_ps']:.1f} | {r['excursion_pct']:.1f} "
            f"| {r['residual_pct']:.1f} "
            f"| {r['high_below_vcc_v']:.3f} | {r['swing_v']:.3f} |"
        )

    main = window_starts(wave, "xmain.")
    side = window_starts(wave, "")
    skews = []
    for t, j in main:
        if t > FIRST_EDGE:
            near = [s for s, k in side if k == j and abs(s - t) < UI / 2]
            if near:
                skews.append((t - near[0]) * 1e12)
    print(f"main windows minus side windows: {min(skews):.1f} to {max(skews):.1f} ps")
    top = float(np.max(wave["v(w0)"]))
    steps = sorted(sample(time, wave["v(w0)"], [s + UI / 2 for s, k in side if s > FIRST_EDGE and k in (0, 1, 2)][:3]))
    print(f"side window top {vcc - top:.3f} V below vcc, steps {steps[2] - steps[1]:.3f} and {steps[1] - steps[0]:.3f} V")

    for label, (p, n) in (("latch_cml", ("qp", "qn")), ("latch_cml, 60 mV input", ("rp", "rn"))):
        f = latch_figures(wave, p, n, data["latch"])
        print(
            f"{label}: held level {f['swing_mv'] / 2:.0f} mV, 5% settling in window {f['settle_ps']:.1f} ps, "
            f"drift over hold {f['drift_mv']:.1f} mV, smallest held {f['held_mv']:.0f} mV, flips {f['flips']}, "
            f"smallest at window close {f['close_mv']:.0f} mV and at end of hold {f['end_mv']:.0f} mV, "
            f"high {f['high_mv']:.0f} mV and low {f['low_mv']:.0f} mV below vcc"
        )

    print("| window devices | largest VBC while on (V) | lowest tail (V) |")
    print("|---|---|---|")
    span = (time >= FIRST_EDGE) & (time <= FIRST_EDGE + 16 * PERIOD)
    for label, block, windows in (("selector", "xsel", [f"w{j}" for j in range(4)]),
                                  ("selector_main msb", "xmain.xmsb", [f"xmain.w{j}" for j in range(4)]),
                                  ("selector_main lsb", "xmain.xlsb", [f"xmain.w{j}" for j in range(4)])):
        vbc = window_vbc(wave, windows, [f"{block}.e{j}" for j in range(4)])
        print(f"| {label} | {vbc:.3f} | {np.min(wave[f'v({block}.tail)'][span]):.3f} |")
    latch = window_vbc(wave, ["wl2", "wl3", "wl0", "wl1"], ["xlatch.et", "xlatch.eh", "xlatch.eh", "xlatch.eh"])
    print(f"| latch_cml | {latch:.3f} | {np.min(wave['v(xlatch.tail)'][span]):.3f} |")

    npn, mos = headroom(wave, circuits)
    print(f"largest npn13G2 VCE (limit {VCE_MAX} V): " + ", ".join(f"{v:.3f} V {n}" for v, n in npn[:3]))
    print(f"largest sg13_lv terminal difference (limit {MOS_MAX} V): " + ", ".join(f"{v:.3f} V {n}" for v, n in mos[:3]))
    npn, mos = headroom(wave, circuits, blocks=False)
    print(f"clock_buffer in the bench, largest VCE: " + ", ".join(f"{v:.3f} V {n}" for v, n in npn[:3]))
    print(f"clock_buffer in the bench, largest sg13_lv terminal difference: "
          + ", ".join(f"{v:.3f} V {n}" for v, n in mos[:3]))

    for label, source in (("selector", "i(vvccs)"), ("selector_main", "i(vvccm)"), ("latch_cml, two", "i(vvccl)"),
                          ("clock_buffer", "i(vvccc)")):
        current = -np.trapezoid(wave[source][span], time[span]) / (time[span][-1] - time[span][0])
        print(f"current from vcc, {label}: {current * 1e3:.2f} mA")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--report", metavar="RUN", help="print the figures of a finished run")
    parser.add_argument("--circuits", metavar="FOLDER", help="cell decks to use in place of circuits/")
    parser.add_argument("--deck", metavar="PATH", type=Path, default=DECK, help="deck to write")
    args = parser.parse_args()
    if args.report:
        report(args.report, Path(args.circuits) if args.circuits else ROOT / "circuits")
    else:
        args.deck.write_text(deck_text(args.circuits))
        print(f"wrote {args.deck}")


if __name__ == "__main__":
    sys.exit(main())
