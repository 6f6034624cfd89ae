"""Block simulations of the FIR driver for the link model: tap pulses, static levels, output impedance."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SLICE = ROOT / "circuits" / "tx_slice.spice"

UI = 62.5e-12
PERIOD = 4 * UI
FRAME = 4 * PERIOD
TAPS = ["m3", "m2", "m1", "0", "p1"]
LINES = range(4)
BITS = ("m", "l")
CELLS = ["bias", "clock_buffer", "mux4_cml", "latch_cml", "selector", "selector_main", "tap_output", "tail_dac",
         "output_network"]

LARGEST_CODE = {"m3": 3, "m2": 6, "m1": 17, "0": 50, "p1": 5}
TRIM_ZERO = 8
SYMBOL_BITS = [(0, 0), (0, 1), (1, 0), (1, 1)]
STATIC_CODES = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
AC_SYMBOL = 1

# Start as in the lane: supplies ramp over 2 ns from uic with clocks and lines held, and the clocks
# start once vbd, which carries the DAC reference gates, is within 1% (242 ns fast, 350 ns slow)
RAMP = 2e-9
CLOCK_START = 360e-9

# The D lines come from copies of mux4_cml's own retiming flip-flop (mux4_cml_retime), clocked
# by kp and kn and loaded by the selectors and latches, as in the slice. Each flop's input stands
# for the select tree's last stage: 0.26 V from its 0.3 mA load, about 870 ohm, with 30 ps edges.
# Symbol n is on that input from 3 UI before its slot to 1 UI after, so that the flop samples it
# in the middle, one UI before the symbol's D window.
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12
SELECT_SWING = 0.26
SELECT_OHMS = 870
SELECT_EDGE = 30e-12
SELECT_LEAD = 3 * UI

# c1g runs as in the slice, from a level shifter's 1 kohm and 15 fF with 40 ps edges, 200 ps
# after each 1 ns frame starts
SHIFTER_SWING = 0.3
SHIFTER_OHMS = 1000
SHIFTER_LOAD = 15e-15
SHIFTER_EDGE = 40e-12
C1G_DELAY = 200e-12

# Steps of 6 ps or more across a CML latch's regeneration throw Newton off right after the clocks
# start from a hold. So for START_SPAN from the clocks' start two capacitors on 50 GHz sines in
# quadrature bound the steps by truncation error, and afterwards a pair at STEP_LIMIT_HZ does. At
# 25 GHz the slow corner stopped on an idle output device. The maximum step acts only where no
# limiter runs, mostly while the bias settles before the clocks start. 2 ns there about halves the
# hold's time points, and 5 ns stopped the c(1) run at typical.
START_LIMIT_HZ = 50e9
START_SPAN = 500e-12
STEP_LIMIT_HZ = 40e9
MAX_STEP = 2e-9

# Run plan in symbols from the clocks' start. Pulses are SPACING symbols apart, which is 3 mod 4, so they
# walk the lines 0, 3, 2, 1 for the msb and again for the lsb. After the last pulse the lines rest
# at symbol 0 for QUIET symbols, in which its whole tail and the late idle ripple are read.
FIRST_SYMBOL = 12
SPACING = 7
PULSE_COUNT = 8
QUIET = 16
TIME_STEP = 1e-12

# Window in which each tap's cursor falls, counted from the symbol's own D window. A pulse is cut
# from CUT_START before that window until the last pulse of the run, which has no successor, leaves
# less than LEFTOVER of its peak (rms over each later UI), but never before CUT_MIN or after CUT_MAX.
# c(-3) needs 6 UI: the idle taps' selectors read its lines in the four windows after its own and
# kick the pads each time. The cuts then overlap their successors' by a UI, so an earlier pulse's
# share there is the last pulse's tail scaled by the two peaks, and it is taken out of the later cut.
CURSOR_WINDOW = {"m3": 0, "m2": 1, "m1": 2, "0": 3, "p1": 4}
CUT_START = -2 * UI
CUT_MAX = 8 * UI
CUT_MIN_UI = 4
CUT_MIN = CUT_MIN_UI * UI
LEFTOVER = 0.005
BEFORE = CUT_START
AFTER = max(CURSOR_WINDOW.values()) * UI + CUT_MAX

# Level 0 is read over the clock period that ends IDLE_GAP before the first cut
IDLE_GAP = UI

# Levels (c(0) run only): runs of LEVEL_RUN equal symbols after the pulses, symbol 1 last and held.
# Each level is the pads' mean over the run's last clock period.
LEVEL_RUN = 8
LEVEL_ORDER = (3, 2, 1)

# Output impedance (c(0) run only): the clocks stop in window 0 with symbol 1 on every line, and a
# differential current step through two kit resistors meets the pads TEST_DELAY later.
CLOCK_STOP_AFTER = 6 * UI
TEST_DELAY = 1e-9
TEST_VOLTS = 1.0
TEST_EDGE = 20e-12
TEST_SETTLED = (0.4e-9, 0.6e-9)
TEST_BEFORE = 0.2e-9
TEST_LIMIT_HZ = 25e9
IMPEDANCE_FREQUENCIES = (2e9, 4e9, 6e9, 8e9)

# Pad load of the block decks: the bench receiver's 100 ohm alone
LOAD_OHMS = 100.0

# S1 tolerances: the centres of one tap's eight pulses lie within a quarter UI, each bit's peak
# is within 5% of its four-line mean, and msb is twice lsb within 15%.
CURSOR_TOLERANCE_UI = 0.25
SPREAD_TOLERANCE = 0.05
RATIO_TOLERANCE = 0.15


class BlockError(RuntimeError):
    pass


class StepError(BlockError):
    pass


@dataclass
class Pulses:
    """Driver figures of one corner, in the form the link model reads.

    taps[tap] has shape (4 lines, 2 bits, samples): the differential pad voltage into LOAD_OHMS
    per code, for one isolated symbol whose msb (bit 0) or lsb (bit 1) alone steps from 0 to 1.
    time is measured from the start of the window in which the symbol sits on its D line.
    """
    corner: str
    time: np.ndarray
    taps: dict
    levels: np.ndarray
    output_resistance: float
    output_capacitance: float
    load_ohms: float = LOAD_OHMS

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        if self.time.ndim != 1 or self.time.size < 8 or not np.all(np.diff(self.time) > 0):
            raise ValueError("pulse time axis must be increasing")
        if sorted(self.taps) != sorted(TAPS):
            raise ValueError(f"pulses must hold the taps {TAPS}")
        for tap in TAPS:
            wave = np.asarray(self.taps[tap], dtype=float)
            if wave.shape != (4, 2, self.time.size) or not np.all(np.isfinite(wave)):
                raise ValueError(f"tap {tap}: expected finite pulses of shape (4, 2, {self.time.size})")
            self.taps[tap] = wave
        # levels may be missing where only the pulses and the impedance were simulated
        if self.levels is not None:
            self.levels = np.asarray(self.levels, dtype=float)
            if self.levels.shape != (4,) or not np.all(np.diff(self.levels) > 0):
                raise ValueError("the four static levels must rise with the symbol")
        if not (self.output_resistance > 0 and self.output_capacitance >= 0):
            raise ValueError("output impedance must be a positive resistance and a capacitance")

    def symbol_pulse(self, tap):
        """Pulse per code for a symbol step of 1 in x (x = -1, -1/3, 1/3, 1), one row a line."""
        wave = self.taps[tap]
        return 0.5 * (wave[:, 0] + wave[:, 1])

    def save(self, path):
        if self.levels is None:
            raise ValueError("pulses without static levels are not saved")
        np.savez(path, corner=self.corner, time=self.time, levels=self.levels,
                 output_resistance=self.output_resistance, output_capacitance=self.output_capacitance,
                 load_ohms=self.load_ohms, **{f"tap_{tap}": self.taps[tap] for tap in TAPS})

    @classmethod
    def load(cls, path):
        data = np.load(path)
        return cls(str(data["corner"]), data["time"], {tap: data[f"tap_{tap}"] for tap in TAPS},
                   data["levels"], float(data["output_resistance"]), float(data["output_capacitance"]),
                   float(data["load_ohms"]))


# Codes and run plan

def probe_codes(tap):
    """The probed tap alone at its largest code.

    Every line moves in these decks, because the L lines are latched copies of the D lines, so
    another tap carrying current would add its own pulse to the probed one.
    """
    codes = {name: 0 for name in TAPS}
    codes[tap] = LARGEST_CODE[tap]
    return codes


def pulse_symbols():
    """(symbol, line, bit) of each isolated pulse, msb on all four lines first, then lsb."""
    symbols = []
    for index in range(PULSE_COUNT):
        symbol = FIRST_SYMBOL + SPACING * index
        symbols.append((symbol, symbol % 4, BITS[index * len(BITS) // PULSE_COUNT]))
    if sorted((line, bit) for _, line, bit in symbols) != sorted((line, bit) for line in LINES for bit in BITS):
        raise ValueError("pulse plan misses a line or a bit")
    return symbols


def level_symbols():
    """(first symbol, symbol value) of each level run, after the quiet stretch and 8-aligned."""
    last = pulse_symbols()[-1][0]
    first = -(-(last + QUIET) // LEVEL_RUN) * LEVEL_RUN
    return [(first + LEVEL_RUN * index, value) for index, value in enumerate(LEVEL_ORDER)]


def sent_symbols(with_levels):
    """(msb, lsb) of every symbol that differs from symbol 0."""
    sent = {symbol: (1, 0) if bit == "m" else (0, 1) for symbol, _, bit in pulse_symbols()}
    if with_levels:
        runs = level_symbols()
        for first, value in runs:
            for symbol in range(first, first + LEVEL_RUN):
                sent[symbol] = SYMBOL_BITS[value]
        held = runs[-1][0] + LEVEL_RUN
        for symbol in range(held, held + 2 * 16):
            sent[symbol] = SYMBOL_BITS[runs[-1][1]]
    return sent


def nominal_time(symbol):
    """Start of a symbol's slot on the launch grid, for stop times and the clock stop."""
    return CLOCK_START + symbol * UI


def clock_stop():
    """Just after a ck0p rising edge, with ck90p still low: window 0."""
    last = level_symbols()[-1][0] + LEVEL_RUN
    moment = nominal_time(last) + CLOCK_STOP_AFTER
    periods = int(np.ceil((moment - CLOCK_START) / PERIOD))
    return CLOCK_START + periods * PERIOD + CLOCK_EDGE


def test_start():
    return clock_stop() + TEST_DELAY


def stop_time(tap):
    """End of a run: for c(0) once the test step has settled, else after the quiet stretch, with up
    to a UI of window lag."""
    if tap == "0":
        return test_start() + TEST_SETTLED[1] + UI
    return nominal_time(pulse_symbols()[-1][0] + QUIET + CURSOR_WINDOW[tap])


# Stimulus

def spice_time(moment):
    return f"{moment * 1e12:.3f}p"


def pwl(points):
    return " ".join(f"{spice_time(moment)} {value}" for moment, value in points)


def clock_leg(name, first_rise, invert, stop):
    """4 GHz leg through 50 ohm, held low (high if inverted) until it rises (falls) at first_rise,
    then an edge every half period up to stop, after which it holds."""
    low, high = f"{-CLOCK_SWING:g}", "0"
    rest, active = (high, low) if invert else (low, high)
    points = [(0.0, rest)]
    level, moment = rest, first_rise
    while moment < stop:
        after = active if level == rest else rest
        points += [(moment - CLOCK_EDGE / 2, level), (moment + CLOCK_EDGE / 2, after)]
        level = after
        moment += PERIOD / 2
    return [f"v{name} {name}s vcc pwl({pwl(points)})", f"r{name} {name}s {name} 50"]


def clock_sources(stop):
    text = ["* 4 GHz phases through 50 ohm, 25 ps edges"]
    text += clock_leg("ck0p", CLOCK_START, False, stop) + clock_leg("ck0n", CLOCK_START, True, stop)
    text += clock_leg("ck90p", CLOCK_START + UI, False, stop) + clock_leg("ck90n", CLOCK_START + UI, True, stop)
    return text


def source(name, values, first, spacing, stop, swing, ohms, edge, load=None):
    """A CML source below vcc through its output resistance: values[0] until first, then values[k]
    from first + (k - 1) spacing, held from stop on."""
    low, high = f"{-swing:g}", "0"
    level = values[0]
    points = [(0.0, high if level else low)]
    for index, value in enumerate(values[1:]):
        moment = first + index * spacing
        if moment >= stop:
            break
        if value != level:
            points += [(moment - edge / 2, high if level else low), (moment + edge / 2, high if value else low)]
            level = value
    text = [f"v{name} {name}s vcc pwl({pwl(points)})", f"r{name} {name}s {name} {ohms}"]
    if load:
        text.append(f"c{name} {name} 0 {load * 1e15:g}f")
    return text


def framing_source(stop):
    """c1g, the 1 GHz framing clock, from its level shifter, held low until the clocks start."""
    count = int((stop - CLOCK_START) / FRAME) + 2
    values = [0] + [1, 0] * count
    text = ["* 1 GHz framing clock from a level shifter"]
    for side, invert in (("p", 0), ("n", 1)):
        text += source(f"c1g{side}", [value ^ invert for value in values], CLOCK_START + C1G_DELAY, FRAME / 2,
                       stop, SHIFTER_SWING, SHIFTER_OHMS, SHIFTER_EDGE, SHIFTER_LOAD)
    return text


def select_sources(sent, stop):
    """The input of every line's retiming flop, symbol by symbol, symbol 0 before the first."""
    count = int((stop - CLOCK_START) / PERIOD) + 2
    text = ["* retiming flop inputs, standing for the select tree's last stage"]
    for line in LINES:
        for bit in BITS:
            values = [0]
            for index in range(count):
                msb, lsb = sent.get(line + 4 * index, (0, 0))
                values.append(msb if bit == "m" else lsb)
            first = nominal_time(line) - SELECT_LEAD
            for side, invert in (("p", 0), ("n", 1)):
                text += source(f"m{side}{line}{bit}", [value ^ invert for value in values], first, PERIOD, stop,
                               SELECT_SWING, SELECT_OHMS, SELECT_EDGE)
    return text


def line_drivers():
    """One retiming flop a line, clocked, wired and decoupled as its mux4_cml in tx_slice."""
    text = ["* D lines from the retiming flops of the CML 4:1"]
    for call in slice_calls(("xmuxl",)):
        words = call.split()
        clock_p, clock_n, out_p, out_n = words[-5:-1]
        line, bit = out_p[2], out_p[3]
        text += [f"xretime{line}{bit} vcc 0 vbt mp{line}{bit} mn{line}{bit} {clock_p} {clock_n} {out_p} {out_n}"
                 " mux4_cml_retime",
                 f"xcvbt{line}{bit} vbt 0 cap_cmim w=10u l=10u"]
    if len(text) != 1 + 2 * 8:
        raise BlockError(f"expected eight mux4_cml calls in {SLICE}")
    return text


# Decks

def subckt_ports(path, name):
    """Port names of one subcircuit, read from its file, so that decks follow the circuits."""
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BlockError(f"no subcircuit {name} in {path}")


def code_nets(codes):
    nets = {}
    for tap in TAPS:
        for bit in range(6):
            nets[f"code_{tap}_{bit}"] = "tiehi" if codes[tap] >> bit & 1 else "tielo"
    for bit in range(5):
        nets[f"trim{bit}"] = "tiehi" if TRIM_ZERO >> bit & 1 else "tielo"
    return nets


def instance(name, cell, path, special=None):
    """One call with every port on the net of the same name, gnd on node 0, special ones mapped."""
    special = dict(special or {}, gnd="0")
    nodes = [special.get(port, port) for port in subckt_ports(path, cell)]
    lines = [name]
    for start in range(0, len(nodes), 16):
        lines.append("+ " + " ".join(nodes[start:start + 16]))
    lines[-1] += f" {cell}"
    return lines


def slice_calls(prefixes):
    """Calls of tx_slice whose names start with one of prefixes, with gnd on node 0."""
    text = SLICE.read_text().replace("\n+", " ")
    body = text[text.index(".subckt tx_slice"):]
    calls = [line.split() for line in body.splitlines() if line.startswith(prefixes)]
    if not calls:
        raise BlockError(f"no calls {prefixes} in {SLICE}")
    return [" ".join("0" if word == "gnd" else word for word in call) for call in calls]


def saved_vectors(tap):
    vectors = ["v(padp)", "v(padn)", "v(vbd)"] + [f"v(w{window})" for window in range(4)]
    vectors += [f"v(d{side}{line}{bit})" for line in LINES for bit in BITS for side in "pn"]
    if tap == "0":
        vectors += ["i(vmeasp)", "i(vmeasn)"]
    return vectors


def step_limiter(clocks_stop, test=None):
    """Sines on 1 pF, connected to nothing else: START_LIMIT_HZ over the clocks' first START_SPAN,
    then STEP_LIMIT_HZ until the clocks stop, and TEST_LIMIT_HZ around a test step."""
    switch = CLOCK_START + START_SPAN
    spans = [("start", START_LIMIT_HZ, CLOCK_START, switch), ("run", STEP_LIMIT_HZ, switch, clocks_stop)]
    if test:
        spans.append(("test", TEST_LIMIT_HZ, test - TEST_BEFORE - 50e-12, test + TEST_SETTLED[1] + UI))
    text = ["* step limiter while the clocks run"]
    for name, frequency, begin, end in spans:
        gate = f"0 0 {spice_time(begin)} 0 {spice_time(begin + 1e-12)} 1 {spice_time(end)} 1 {spice_time(end + 1e-12)} 0"
        text.append(f"vgate{name} gate{name} 0 pwl({gate})")
        for phase, function in (("", "sin"), ("q", "cos")):
            text += [f"blimit{name}{phase} limit{name}{phase} 0 v = v(gate{name}) * "
                     f"{function}({2 * np.pi * frequency:.6e} * (time - {CLOCK_START:.6e}))",
                     f"climit{name}{phase} limit{name}{phase} 0 1p"]
    return text


def tap_deck(header, netlist, tap):
    """One tap alone at its largest code: its eight isolated pulses and, for c(0), the levels and
    the output impedance."""
    codes = probe_codes(tap)
    stop = stop_time(tap)
    full = tap == "0"
    clocks_stop = clock_stop() if full else stop + PERIOD
    sent = sent_symbols(full)
    text = [
        f"* ingtapdriver driver blocks, tap {tap} at code {codes[tap]} alone, isolated pulses on every line and bit",
        f".include {header}",
        f".include {netlist}",
        f".include {SLICE}",
        f".include {STDCELL}",
        "* supplies ramp over 2 ns from uic, as in the lane",
        f"vvcc vcc 0 pwl(0 0 {spice_time(RAMP)} {{vcc}})",
        f"vvdd vdd 0 pwl(0 0 {spice_time(RAMP)} {{vdd}})",
        "* 100 uA reference from a source with 1 Mohm of output resistance",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "* static pins from kit tie cells",
        "xtiehi tiehi vdd 0 sg13g2_tiehi",
        "xtielo tielo vdd 0 sg13g2_tielo",
        "xbias vcc vdd 0 iref tielo vbt vbd bias",
    ]
    text += clock_sources(clocks_stop) + framing_source(clocks_stop) + select_sources(sent, clocks_stop)
    text += ["* clock buffer and latches as wired in tx_slice"]
    text += slice_calls(("xclock ", "xlatch")) + line_drivers()
    text += instance("xdriver", "tx_driver", SLICE, code_nets(codes))
    text += ["* bench receiver", f"rload padp padn {LOAD_OHMS:g}"]
    if full:
        step = test_start()
        rise = f"{spice_time(step - TEST_EDGE / 2)} 0 {spice_time(step + TEST_EDGE / 2)}"
        text += [
            "* differential test current through two kit resistors of about 5 kohm",
            "* It is measured at the pads, because the resistors' own capacitance takes a share of the",
            "* source current on the edge.",
            f"vtestp testps vcc pwl(0 0 {rise} {TEST_VOLTS:g})",
            f"vtestn testns vcc pwl(0 0 {rise} {-TEST_VOLTS:g})",
            "xrtestp testps testp 0 rppd w=0.5u l=9u",
            "xrtestn testns testn 0 rppd w=0.5u l=9u",
            "vmeasp testp padp 0",
            "vmeasn testn padn 0",
        ]
    text += step_limiter(clocks_stop, test_start() if full else None) + [
        f".save {' '.join(saved_vectors(tap))}",
        f".tran 1p {stop:.6e} {CLOCK_START:.6e} {MAX_STEP:.3e} uic",
        ".control",
        "set num_threads=1",
        "* KLU is safe here because the run starts from uic, with no operating point",
        "option klu",
        "run",
        "rusage everything",
        "set numdgt=12",
        "set wr_vecnames",
        f"wrdata blocks.dat {' '.join(saved_vectors(tap))}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# Held clocks and lines, for the static decks of other benches

HELD_LINE_SWING = 0.3
HELD_LINE_OHMS = 150


def clock_levels(vcc):
    """Leg voltages in window 0: ck0p high and ck90p low."""
    return {"ck0p": vcc, "ck0n": vcc - CLOCK_SWING, "ck90p": vcc - CLOCK_SWING, "ck90n": vcc}


def line_ports():
    return [f"{kind}{side}{line}{bit}" for kind in ("d", "l") for line in LINES for bit in BITS for side in ("p", "n")]


def held_clocks(vcc):
    text = ["* clocks held in window 0"]
    for name, level in clock_levels(vcc).items():
        text += [f"vc{name} {name}s 0 {level:.6g}", f"rc{name} {name}s {name} 50"]
    return text


def held_lines(vcc, msb=0, lsb=0):
    text = ["* lines held at one symbol"]
    for name in line_ports():
        value = msb if name[-1] == "m" else lsb
        high = value == (1 if name[1] == "p" else 0)
        text += [f"v{name} {name}s 0 dc {vcc if high else vcc - HELD_LINE_SWING:.6g}",
                 f"r{name} {name}s {name} {HELD_LINE_OHMS}"]
    return text


# Running

def run_ngspice(folder, deck, text):
    folder = Path(folder)
    (folder / deck).write_text(text)
    log = folder / f"{Path(deck).stem}.log"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log.open("w"), stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = [marker for marker in ("simulation(s) aborted", "Timestep too small", "timestep too small",
                                    "doAnalyses:", "Error:", "no such vector", "cannot recover")
              if marker in output]
    if result.returncode != 0 or failed:
        kind = StepError if any("too small" in marker for marker in failed) else BlockError
        raise kind(f"ngspice failed on {folder / deck} ({', '.join(failed) or result.returncode}), see {log}")
    return output


def read_run(path, tap):
    """Time and the saved vectors of one run, by name."""
    names = saved_vectors(tap)
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no waveforms {path}")
    with path.open() as handle:
        header = handle.readline().split()
    if header[1::2] != names:
        raise BlockError(f"{path}: unexpected header {header[:6]}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: garbled waveforms")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BlockError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# Reading the runs

def crossings(time, wave, direction):
    above = wave >= 0
    edge = np.flatnonzero(above[1:] != above[:-1])
    edge = edge[above[edge + 1] == (direction > 0)]
    t0, t1, v0, v1 = time[edge], time[edge + 1], wave[edge], wave[edge + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def window_starts(time, waves):
    """Start of every side-tap window: w(j) rising through w(j-1), as (moment, j), in time order."""
    starts = []
    for window in range(4):
        difference = waves[f"v(w{window})"] - waves[f"v(w{(window - 1) % 4})"]
        moments = crossings(time, difference, +1)
        # a hand-over crosses once; ringing within a quarter UI is the same hand-over
        kept = [moment for index, moment in enumerate(moments) if index == 0 or moment - moments[index - 1] > UI / 4]
        starts += [(moment, window) for moment in kept]
    return sorted(starts)


def d_windows(time, waves):
    """Start of each pulse's D window, from the run itself.

    A D line moves in the window before its own and holds for four windows, so the symbol's D
    window is the one of its line's index whose middle the pulse covers. The first pulse is the
    first positive stretch of its line; the others must lie their symbol distance from it, within
    a quarter UI, and be positive there and negative a clock period either side.
    """
    starts = window_starts(time, waves)
    symbols = pulse_symbols()
    found = []
    for index, (symbol, line, bit) in enumerate(symbols):
        moments = np.array([moment for moment, window in starts if window == line])
        wave = waves[f"v(dp{line}{bit})"] - waves[f"v(dn{line}{bit})"]
        middle = np.interp(moments + UI / 2, time, wave)
        if index == 0:
            high = np.flatnonzero(middle > 0)
            if not high.size:
                raise BlockError(f"D{line}{bit} never carries its pulse")
            chosen = moments[high[0]]
        else:
            expected = found[0] + (symbol - symbols[0][0]) * UI
            nearest = int(np.argmin(np.abs(moments - expected)))
            if abs(moments[nearest] - expected) > UI / 4:
                raise BlockError(f"no window {line} near {expected * 1e9:.4f} ns for the pulse on D{line}{bit}")
            chosen = moments[nearest]
        levels = np.interp(chosen + UI / 2 + np.array([-PERIOD, 0.0, PERIOD]), time, wave)
        if not (levels[1] > 0 > max(levels[0], levels[2])):
            raise BlockError(f"D{line}{bit} does not carry one isolated symbol near {chosen * 1e9:.4f} ns")
        found.append(chosen)
    return np.array(found)


def pulse_axis():
    return np.arange(BEFORE, AFTER + TIME_STEP / 2, TIME_STEP)


def cursor_start(tap, window):
    """Start of the window in which a tap's cursor falls, for a symbol whose D window starts at window."""
    return window + CURSOR_WINDOW[tap] * UI


def quiet_end(tap, windows):
    """End of the quiet stretch after the last pulse: where a symbol sent QUIET symbols after it
    would reach this tap's cut."""
    return cursor_start(tap, windows[-1]) + QUIET * UI + CUT_START


def ripple(time, wave, tap, windows):
    """The pads' idle ripple: a clock period's template from before the first cut and one from
    the last clock period of the quiet stretch, interpolated linearly in time between the two.

    Each window hand-over leaves a glitch of a few mV at the pads whatever the data, and the
    glitches and the idle level drift by a few tenths of a mV over a run (0.3 mV in the c(0) run
    at typical), so the pulses are taken against this baseline rather than a flat one.
    """
    bins = int(round(PERIOD / TIME_STEP))
    phase = np.floor(((time - windows[0]) % PERIOD) / TIME_STEP + 0.5).astype(int) % bins
    end = quiet_end(tap, windows)
    stretches = [(windows[0] - 2 * PERIOD, cursor_start(tap, windows[0]) + CUT_START), (end - PERIOD, end)]
    templates, centres = [], []
    for begin, finish in stretches:
        inside = (time >= begin) & (time < finish)
        counts = np.bincount(phase[inside], minlength=bins)
        if time[0] > begin or time[-1] < finish or np.any(counts == 0):
            raise BlockError("pulse run holds too little idle time for its baseline")
        templates.append(np.bincount(phase[inside], weights=wave[inside], minlength=bins) / counts)
        centres.append(time[inside].mean())
    share = (time - centres[0]) / (centres[1] - centres[0])
    return (1 - share) * templates[0][phase] + share * templates[1][phase]


def uniform(time, wave):
    grid = np.arange(time[0], time[-1], TIME_STEP)
    return grid, np.interp(grid, time, wave)


def signed_peak(time, rest, start):
    """The largest excursion from start + CUT_START to start + CUT_MIN, with its sign."""
    inside = (time >= start + CUT_START) & (time <= start + CUT_MIN)
    values = rest[inside]
    return float(values[np.argmax(np.abs(values))])


def leftover(time, rest, tap, windows):
    """The last pulse's rms in each whole UI from its cursor window to the late ripple stretch,
    as a share of its peak."""
    start = cursor_start(tap, windows[-1])
    peak = abs(signed_peak(time, rest, start))
    count = int(np.floor((quiet_end(tap, windows) - PERIOD - start) / UI + 1e-9))
    shares = []
    for index in range(count):
        inside = (time >= start + index * UI) & (time < start + (index + 1) * UI)
        shares.append(float(np.sqrt(np.mean(rest[inside] ** 2))) / peak)
    return np.array(shares)


def cut_length(shares):
    """End of the cut after the cursor window: the first whole UI from CUT_MIN on after which every
    UI of the last pulse's leftover is under LEFTOVER."""
    first, last = int(round(CUT_MIN / UI)), int(round(CUT_MAX / UI))
    if len(shares) <= last:
        raise BlockError(f"the quiet stretch holds {len(shares)} UI of the last pulse, not {last + 1}")
    for count in range(first, last + 1):
        if np.all(shares[count:] < LEFTOVER):
            return count * UI
    raise BlockError(f"the last pulse leaves {100 * shares[last:].max():.2f}% of its peak after "
                     f"{last} UI, above {100 * LEFTOVER:g}%")


def extract_pulses(time, wave, windows, tap, code, finish=None):
    """Cut each isolated pulse out of a run: (4 lines, 2 bits, samples) per code, against the idle
    level, and the cut's end after the cursor window.

    windows holds each pulse's D window start. The idle ripple is taken out first. Each cut runs
    from CUT_START to cut_length() after its cursor window (or to finish when given, as long as the
    run's quiet stretch covers it). Where a cut reaches into its successor's, the pulse there is the
    last pulse's tail scaled by the ratio of their peaks, and that share is taken out of the
    successor. Outside its cut a pulse is zero.
    """
    if len(windows) != PULSE_COUNT or np.any(np.diff(windows) <= 0):
        raise BlockError("expected one rising D window start a pulse")
    if np.any(windows[2:] - windows[:-2] + CUT_START <= CUT_MAX):
        raise BlockError("a cut would reach past its successor's")
    if time[-1] < quiet_end(tap, windows):
        raise BlockError("pulse run ended before its quiet stretch")
    time, wave = uniform(time, wave)
    rest = wave - ripple(time, wave, tap, windows)
    shares = leftover(time, rest, tap, windows)
    if finish is None:
        finish = cut_length(shares)
    elif not CUT_MIN <= finish <= CUT_MAX:
        raise BlockError(f"a cut must end {CUT_MIN / UI:g} to {CUT_MAX / UI:g} UI after its window")
    starts = np.array([cursor_start(tap, window) for window in windows])
    peaks = [signed_peak(time, rest, start) for start in starts]

    def tail(index, offsets):
        """Pulse index's share at offsets from its cursor window, from the last pulse's tail."""
        return peaks[index] / peaks[-1] * np.interp(starts[-1] + offsets, time, rest)

    axis = pulse_axis()
    result = np.zeros((4, 2, axis.size))
    for index, (window, (_, line, bit)) in enumerate(zip(windows, pulse_symbols())):
        offsets = window + axis - starts[index]
        inside = (offsets >= CUT_START) & (offsets <= finish)
        values = np.interp(window + axis, time, rest)
        if index > 0:
            back = window + axis - starts[index - 1]
            shared = inside & (back <= finish)
            values[shared] -= tail(index - 1, back[shared])
        if index + 1 < len(windows):
            ahead = offsets >= starts[index + 1] - starts[index] + CUT_START
            values[ahead] = tail(index, offsets[ahead])
        result[line, BITS.index(bit), inside] = values[inside] / code
    return result, finish, shares


def static_levels(time, wave, windows):
    """The four levels of the c(0) run: symbol 0 from the quiet period before the first pulse,
    the others over the last clock period of their runs, each read three UI after its D window
    because c(0) reads the symbol three windows on."""
    first = pulse_symbols()[0][0]
    levels = {}
    begin = cursor_start("0", windows[0]) + CUT_START - IDLE_GAP - PERIOD
    levels[0] = level_mean(time, wave, begin)
    for start, value in level_symbols():
        moment = windows[0] + (start + LEVEL_RUN - 4 - first + CURSOR_WINDOW["0"]) * UI
        levels[value] = level_mean(time, wave, moment)
    return np.array([levels[value] for value in range(4)])


def level_mean(time, wave, begin):
    inside = (time >= begin) & (time < begin + PERIOD)
    if time[0] > begin or time[-1] < begin + PERIOD or inside.sum() < 10:
        raise BlockError(f"no level to read at {begin * 1e9:.4f} ns")
    grid = np.linspace(begin, begin + PERIOD, int(round(PERIOD / TIME_STEP)), endpoint=False)
    return float(np.interp(grid, time, wave).mean())


def step_impedance(time, voltage, current, start):
    """Output resistance (differential) and capacitance (a leg) from a differential current step.

    The pads' voltage and the test current are taken against their means over TEST_BEFORE before
    the step. The pads and load give R = dV/dI once settled. Their impedance at IMPEDANCE_FREQUENCIES
    is the ratio of the spectra of dV/dt and dI/dt, which both die out within the record, and the
    capacitance is the mean of Im(Y)/omega there, with the bench receiver's LOAD_OHMS taken out of
    the admittance Y.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time.shape == voltage.shape == current.shape) or time.size < 10:
        raise BlockError("test step: time, voltage and current must match")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise BlockError("test step: waveforms are not finite")
    if time[0] > start - TEST_BEFORE or time[-1] < start + TEST_SETTLED[1]:
        raise BlockError("test step: the run does not cover the step and its settling")
    step = TIME_STEP / 4
    grid = np.arange(start - TEST_BEFORE, start + TEST_SETTLED[1], step)
    volts = np.interp(grid, time, voltage)
    amps = np.interp(grid, time, current)
    before = grid < start - 2 * TEST_EDGE
    settled = grid >= start + TEST_SETTLED[0]
    step_volts = volts - volts[before].mean()
    step_amps = amps - amps[before].mean()
    if abs(step_amps[settled].mean()) < 1e-7:
        raise BlockError("test step: no current step")
    total = step_volts[settled].mean() / step_amps[settled].mean()
    if not total > 0:
        raise BlockError(f"test step: pads moved against the current ({total:.3g} ohm)")
    conductance = 1 / total - 1 / LOAD_OHMS
    if not conductance > 0:
        raise BlockError(f"test step: {total:.1f} ohm is not below the {LOAD_OHMS:g} ohm load")

    during = ~before
    slope_volts = np.gradient(step_volts)[during]
    slope_amps = np.gradient(step_amps)[during]
    capacitances = []
    for frequency in IMPEDANCE_FREQUENCIES:
        turn = np.exp(-2j * np.pi * frequency * grid[during])
        admittance = np.sum(slope_amps * turn) / np.sum(slope_volts * turn) - 1 / LOAD_OHMS
        capacitances.append(admittance.imag / (2 * np.pi * frequency))
    return 1 / conductance, 2 * float(np.mean(capacitances))


# One corner

@dataclass
class TapRun:
    """One tap's run: its pulses per code and, for c(0), the levels and output impedance.

    cut is where the pulses end after the cursor window, and leftover the last pulse's rms share
    of its peak in each UI from that window on. shortest and longest are the same pulses cut at
    CUT_MIN and at CUT_MAX, to show what the tail between the two is worth.
    """
    tap: str
    pulses: np.ndarray
    levels: np.ndarray = None
    output_resistance: float = None
    output_capacitance: float = None
    cut: float = None
    leftover: np.ndarray = None
    shortest: np.ndarray = None
    longest: np.ndarray = None


def measure_run(path, tap):
    time, waves = read_run(path, tap)
    windows = d_windows(time, waves)
    pads = waves["v(padp)"] - waves["v(padn)"]
    code = probe_codes(tap)[tap]
    pulses, cut, shares = extract_pulses(time, pads, windows, tap, code)
    shortest, _, _ = extract_pulses(time, pads, windows, tap, code, CUT_MIN)
    longest, _, _ = extract_pulses(time, pads, windows, tap, code, CUT_MAX)
    if tap != "0":
        return TapRun(tap, pulses, cut=cut, leftover=shares, shortest=shortest, longest=longest)
    levels = static_levels(time, pads, windows)
    # i(v) runs from the source's plus node through it into its minus node, the pad
    current = 0.5 * (waves["i(vmeasp)"] - waves["i(vmeasn)"])
    resistance, capacitance = step_impedance(time, pads, current, test_start())
    return TapRun(tap, pulses, levels, resistance, capacitance, cut, shares, shortest, longest)


def run_tap(header, netlist, folder, tap):
    sub = Path(folder) / f"tap_{tap}"
    sub.mkdir(parents=True, exist_ok=True)
    (sub / ".spiceinit").write_text((Path(folder) / ".spiceinit").read_text())
    (sub / "blocks.dat").unlink(missing_ok=True)
    run_ngspice(sub, "blocks.sp", tap_deck(header, netlist, tap))
    return measure_run(sub / "blocks.dat", tap)


def run_decks(header, netlist, vcc, folder, taps=TAPS, jobs=1):
    """Each tap's run, c(0)'s with the levels and the output impedance; a dict of TapRun by tap."""
    taps = list(taps)
    if not taps or any(tap not in TAPS for tap in taps) or len(set(taps)) != len(taps):
        raise BlockError(f"taps must be distinct names out of {TAPS}, not {taps}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # c(0) first: its run is the longest
    order = sorted(taps, key=lambda tap: tap != "0")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {pool.submit(run_tap, header, netlist, folder, tap): tap for tap in order}
        results = {}
        for done in as_completed(runs):
            if done.exception() is not None:
                for other in runs:
                    other.cancel()
                raise done.exception()
            results[runs[done]] = done.result()
    return {tap: results[tap] for tap in taps}


def simulate(header, netlist, vcc, folder, corner, jobs=1):
    """Run the five tap decks of one corner and return its Pulses, S1 checks and TapRun by tap."""
    runs = run_decks(header, netlist, vcc, folder, TAPS, jobs)
    waves = {tap: runs[tap].pulses for tap in TAPS}
    main = runs["0"]
    checks = [line_check(tap, pulse_axis(), waves[tap]) for tap in TAPS]
    pulses = Pulses(corner, pulse_axis(), waves, main.levels, main.output_resistance, main.output_capacitance)
    return pulses, checks, runs


def main_cut_at(pulses, runs, length):
    """The same Pulses with c(0) cut CUT_MIN or CUT_MAX after its cursor window."""
    choice = {CUT_MIN: runs["0"].shortest, CUT_MAX: runs["0"].longest}
    if length not in choice or choice[length] is None:
        raise BlockError("c(0) is kept cut at CUT_MIN and CUT_MAX only")
    taps = dict(pulses.taps)
    taps["0"] = choice[length]
    return Pulses(pulses.corner, pulses.time, taps, pulses.levels, pulses.output_resistance,
                  pulses.output_capacitance, pulses.load_ohms)


# S1: lines and bits of one tap must agree

@dataclass
class LineCheck:
    tap: str
    cursor_spread_ui: float
    amplitude_spread: float
    msb_lsb_ratio: float

    def failures(self):
        found = []
        if self.cursor_spread_ui > CURSOR_TOLERANCE_UI:
            found.append(f"tap {self.tap}: cursor positions of the lines and bits differ by "
                         f"{self.cursor_spread_ui:.2f} UI (tolerance {CURSOR_TOLERANCE_UI} UI)")
        if self.amplitude_spread > SPREAD_TOLERANCE:
            found.append(f"tap {self.tap}: a line's peak is {100 * self.amplitude_spread:.1f}% off the "
                         f"four-line mean (tolerance {100 * SPREAD_TOLERANCE:g}%)")
        if abs(self.msb_lsb_ratio - 2) > 2 * RATIO_TOLERANCE:
            found.append(f"tap {self.tap}: msb over lsb is {self.msb_lsb_ratio:.2f}, not 2 within "
                         f"{100 * RATIO_TOLERANCE:g}%")
        return found


def cursor_time(time, pulse):
    """Centre of a pulse: the midpoint of its half-height crossings around the largest excursion."""
    peak = int(np.argmax(np.abs(pulse)))
    level = 0.5 * abs(pulse[peak])
    above = np.abs(pulse) >= level
    rise = peak
    while rise > 0 and above[rise - 1]:
        rise -= 1
    fall = peak
    while fall < pulse.size - 1 and above[fall + 1]:
        fall += 1
    if rise == 0 or fall == pulse.size - 1:
        raise ValueError("pulse does not return below half height inside its window")

    def crossing(inside, outside):
        a, b = abs(pulse[outside]), abs(pulse[inside])
        return time[outside] + (level - a) / (b - a) * (time[inside] - time[outside])

    return 0.5 * (crossing(rise, rise - 1) + crossing(fall, fall + 1))


def line_check(tap, time, wave):
    """Compare the eight pulses of one tap (4 lines, msb and lsb): centres, peaks and msb over lsb."""
    wave = np.asarray(wave, dtype=float)
    if wave.shape != (4, 2, np.size(time)) or not np.all(np.isfinite(wave)):
        raise ValueError(f"tap {tap}: expected finite pulses of shape (4, 2, {np.size(time)})")
    index = np.argmax(np.abs(wave), axis=-1)
    peaks = np.take_along_axis(wave, index[..., None], axis=-1)[..., 0]
    if np.any(peaks == 0):
        raise ValueError(f"tap {tap}: a line carries no pulse")
    centres = np.array([[cursor_time(time, wave[line, bit]) for bit in range(2)] for line in range(4)])
    cursor = float((centres.max() - centres.min()) / UI)
    mean = peaks.mean(axis=0)
    spread = float(np.max(np.abs(peaks / mean[None, :] - 1)))
    ratio = float(mean[0] / mean[1])
    return LineCheck(tap, cursor, spread, ratio)


# Corner set-up, standalone or under signoff

def leaf_netlist(folder):
    text = ["* leaf cells of the driver deck, copied from circuits/"]
    text += [(ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS]
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(text))
    return path


def corner_setup(corner, folder):
    """Header, netlist and vcc of a corner: from signoff's environment, or written here."""
    sys.path.insert(0, str(ROOT))
    from benches import corner_header

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_header.write_spiceinit(folder)
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                float(os.environ["SIGNOFF_VCC"]), os.environ.get("SIGNOFF_CORNER", corner))
    corner_header.write(corner, folder)
    entry = corner_header.corner(corner)
    return (folder / "corner.spice").resolve(), leaf_netlist(folder).resolve(), float(entry["params"]["vcc"]), corner
