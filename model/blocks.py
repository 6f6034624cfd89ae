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

UI = 62.5e-12
PERIOD = 4 * UI
TAPS = ["m3", "m2", "m1", "0", "p1"]
LINES = range(4)
BITS = ("m", "l")
CELLS = ["bias", "clock_buffer", "selector", "selector_main", "tap_output", "tail_dac", "output_network"]

# Taps that read the D lines; the others read the L lines
D_TAPS = ("m3", "m2", "m1")
LARGEST_CODE = {"m3": 3, "m2": 6, "m1": 17, "0": 50, "p1": 5}
TRIM_ZERO = 8

# Line levels and edges as mux4_cml and latch_cml give them
LINE_SWING = 0.3
LINE_SOURCE_OHMS = 150
LINE_LOAD = 30e-15
LINE_EDGE = 20e-12
CLOCK_EDGE = 25e-12
# Windows lag ck0p by 14 to 23 ps, D moves 31 ps into window l-1 and L about 20 ps into window l+2
WINDOW_DELAY = 20e-12
D_OFFSET = -UI + 31e-12
L_OFFSET = 2 * UI + 20e-12

# Run plan: the clocks run WARMUP periods from the operating point before the first pulse.
# Pulses are SPACING symbols apart, which is 3 mod 4, so they walk the lines 0, 3, 2, 1 for the
# msb and again for the lsb.
CLOCK_START = PERIOD
WARMUP = 2
FIRST_SYMBOL = 4 * WARMUP + 4
SPACING = 7
PULSE_COUNT = 8
TIME_STEP = 1e-12
# Steps are held to 4 ps: 3 ps moved the pad voltage by 0.4 mV rms against 1 ps and 5 ps by
# 0.35 mV rms against 3 ps, while 1 ps steps cost three times as much
MAX_STEP = 4e-12
STOP = CLOCK_START + (FIRST_SYMBOL + SPACING * PULSE_COUNT + 4) * UI
# At slow a fixed 4 ps limit stops Newton at the first clock edge, as in the lane. Two 1 pF
# capacitors on their own 40 GHz sines in quadrature bound the steps by truncation error instead
# (about 3.4 ps at most) and carry slow through, but add about 40% time points, and a slow corner
# then takes 77 CPU minutes. So the limiter is an option (benches/model.py --step-limiter).
STEP_LIMIT_HZ = 40e9
STEP_LIMITER = False

# Window in which each tap's cursor falls, counted from the symbol's own D window. A pulse is cut
# from 2 UI before that window to 4 UI after it, on a common axis from BEFORE to AFTER, and its
# baseline is taken over the UI before the cut.
CURSOR_WINDOW = {"m3": 0, "m2": 1, "m1": 2, "0": 3, "p1": 4}
CUT = (-2 * UI, 4 * UI)
BASELINE = UI
BEFORE = -2 * UI
AFTER = 8 * UI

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


# Codes of each run

def probe_codes(tap):
    """The probed tap at its largest code; the rest of the 50 codes on taps that read the other lines.

    Those lines are held, so the extra taps only set the pads' common mode near its working value.
    """
    codes = {name: 0 for name in TAPS}
    codes[tap] = LARGEST_CODE[tap]
    if tap in D_TAPS:
        codes["0"] = 50 - LARGEST_CODE[tap]
    elif tap == "p1":
        for name in D_TAPS:
            codes[name] = LARGEST_CODE[name]
    return codes


def driven_lines(tap):
    return "d" if tap in D_TAPS else "l"


# Stimulus

def pulse_symbols():
    """(symbol, line, bit) of each isolated pulse, msb on all four lines first, then lsb."""
    symbols = []
    for index in range(PULSE_COUNT):
        symbol = FIRST_SYMBOL + SPACING * index
        symbols.append((symbol, symbol % 4, BITS[index * len(BITS) // PULSE_COUNT]))
    if sorted((line, bit) for _, line, bit in symbols) != sorted((line, bit) for line in LINES for bit in BITS):
        raise ValueError("pulse plan misses a line or a bit")
    return symbols


def window_start(symbol):
    return CLOCK_START + WINDOW_DELAY + symbol * UI


def line_events(kind, line, bit, symbols):
    """Times at which one line pair goes high and low again for its isolated symbols."""
    offset = D_OFFSET if kind == "d" else L_OFFSET
    events = []
    for symbol, pulse_line, pulse_bit in symbols:
        if pulse_line == line and pulse_bit == bit:
            start = window_start(symbol) + offset
            events.append((start, start + PERIOD))
    return events


def pwl_leg(events, high_when_set):
    low, high = f"{{vcc-{LINE_SWING}}}", "{vcc}"
    rest, active = (low, high) if high_when_set else (high, low)
    points = [(0.0, rest)]
    for rise, fall in events:
        points += [(rise - LINE_EDGE / 2, rest), (rise + LINE_EDGE / 2, active),
                   (fall - LINE_EDGE / 2, active), (fall + LINE_EDGE / 2, rest)]
    return " ".join(f"{time * 1e12:.2f}p {value}" for time, value in points)


def line_sources(kind, active):
    symbols = pulse_symbols() if active else []
    text = []
    for line in LINES:
        for bit in BITS:
            events = line_events(kind, line, bit, symbols)
            for side, high in (("p", True), ("n", False)):
                name = f"{kind}{side}{line}{bit}"
                text += [f"v{name} {name}s 0 pwl({pwl_leg(events, high)})",
                         f"r{name} {name}s {name} {LINE_SOURCE_OHMS}",
                         f"c{name} {name} 0 {LINE_LOAD * 1e15:g}f"]
    return text


def clock_leg(name, first_rise, invert):
    """4 GHz leg through 50 ohm, running from time zero, rising (falling if inverted) at first_rise + k PERIOD."""
    low, high = ("{vcc}", "{vcc-0.4}") if invert else ("{vcc-0.4}", "{vcc}")
    phase = (-first_rise) % PERIOD
    level = high if phase < PERIOD / 2 else low
    time = first_rise % (PERIOD / 2) or PERIOD / 2
    points = [(0.0, level)]
    while time < STOP:
        after = high if level == low else low
        points += [(time - CLOCK_EDGE / 2, level), (time + CLOCK_EDGE / 2, after)]
        level = after
        time += PERIOD / 2
    text = " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points)
    return [f"vc{name} {name}s 0 pwl({text})", f"rc{name} {name}s {name} 50"]


def clock_levels(vcc):
    """Leg voltages at time zero: ck0p high and ck90p low, which is window 0."""
    return {"ck0p": vcc, "ck0n": vcc - 0.4, "ck90p": vcc - 0.4, "ck90n": vcc}


# Decks

def line_ports():
    return [f"{kind}{side}{line}{bit}" for kind in ("d", "l") for line in LINES for bit in BITS for side in ("p", "n")]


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


def clock_instance():
    # the latch windows (wl) have no load here, because no latch is in these decks
    return instance("xclock", "clock_buffer", ROOT / "circuits" / "clock_buffer.spice")


def common_lines(header, netlist, codes, title, clock=True, windows=None):
    text = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'tx_slice.spice'}",
        f".include {STDCELL}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "* 100 uA reference from a source with 1 Mohm of output resistance",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "* static pins from kit tie cells, full swing",
        "xtiehi tiehi vdd 0 sg13g2_tiehi",
        "xtielo tielo vdd 0 sg13g2_tielo",
        "xbias vcc vdd 0 iref tielo vbt vbd bias",
        "* the 1 GHz framing input of clock_buffer is held, because no CML 4:1 is in this deck",
        "vc1gp c1gps 0 {vcc}",
        "vc1gn c1gns 0 {vcc-0.3}",
        "rc1gp c1gps c1gp 150",
        "rc1gn c1gns c1gn 150",
    ]
    if clock:
        text += clock_instance() + [".include nodeset.spice"]
    else:
        text += ["* windows held through 50 ohm at clock_buffer's own levels in window 0"]
        for window in range(4):
            level = windows[f"w{window}"] if windows else f"{{vcc-{0.9 if window == 0 else 1.175}}}"
            text += [f"vw{window} w{window}s 0 {level}", f"rw{window} w{window}s w{window} 50"]
    text += instance("xdriver", "tx_driver", ROOT / "circuits" / "tx_slice.spice", code_nets(codes))
    text += ["* bench receiver", f"rload padp padn {LOAD_OHMS:g}"]
    return text


def pulse_deck(header, netlist, tap, max_step=MAX_STEP, step_limiter=None):
    step_limiter = STEP_LIMITER if step_limiter is None else step_limiter
    codes = probe_codes(tap)
    kind = driven_lines(tap)
    text = common_lines(header, netlist, codes, f"tap {tap} pulses at code {codes[tap]}, one isolated symbol a line and bit")
    text += ["* 4 GHz phases, rising ck0p at the start of window 0"]
    text += clock_leg("ck0p", CLOCK_START, False) + clock_leg("ck0n", CLOCK_START, True)
    text += clock_leg("ck90p", CLOCK_START + UI, False) + clock_leg("ck90n", CLOCK_START + UI, True)
    text += ["* lines"] + line_sources("d", kind == "d") + line_sources("l", kind == "l")
    if step_limiter:
        text += ["* step limiter, connected to nothing else",
                 f"vlimit limit 0 sin(0 1 {STEP_LIMIT_HZ:.4e} 0)", "climit limit 0 1p",
                 f"vlimitq limitq 0 sin(0 1 {STEP_LIMIT_HZ:.4e} 0 0 90)", "climitq limitq 0 1p"]
    text += [
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP * 1e12:g}p {stop_time(tap) * 1e9:.4f}n 0 {max_step * 1e12:g}p",
        "let vdiff = v(padp) - v(padn)",
        "linearize vdiff",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata pulse.txt vdiff",
        "rusage time totiter traniter tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


SYMBOL_BITS = [(0, 0), (0, 1), (1, 0), (1, 1)]
AC_FREQUENCIES = (1e8, 2e9, 4e9, 6e9, 8e9)
AC_SYMBOL = 1
# One sweep in 100 MHz steps holds every frequency above
AC_STEP = 1e8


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
        text += [f"v{name} {name}s 0 dc {vcc if high else vcc - LINE_SWING:.6g}",
                 f"r{name} {name}s {name} {LINE_SOURCE_OHMS}"]
    return text


STATIC_CODES = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}


def static_deck(header, netlist, vcc, symbol):
    """Pad levels of one held symbol at full swing, and at AC_SYMBOL the output impedance as well.

    Each symbol has a deck and a seed of its own, because after an alter of the line sources the
    operating point failed gmin and source stepping at slow_cold. The levels are the operating
    point itself: at slow a 2 ps transient after it stopped at its first step.
    """
    msb, lsb = SYMBOL_BITS[symbol]
    text = common_lines(header, netlist, STATIC_CODES, f"static level of symbol {symbol} at full swing")
    text += held_clocks(vcc) + held_lines(vcc, msb, lsb)
    text += ["* differential test current for the output impedance", "itest padn padp dc 0 ac 1"]
    text += [".control", "set num_threads=1", "option numdgt=7",
             "op", "let levelp = v(padp)", "let leveln = v(padn)",
             f"echo level_{symbol} = $&levelp $&leveln"]
    if symbol == AC_SYMBOL:
        count = int(round((AC_FREQUENCIES[-1] - AC_FREQUENCIES[0]) / AC_STEP)) + 1
        text += [f"ac lin {count} {AC_FREQUENCIES[0]:g} {AC_FREQUENCIES[-1]:g}",
                 "let zre = real(v(padp) - v(padn))", "let zim = imag(v(padp) - v(padn))"]
        for number, frequency in enumerate(AC_FREQUENCIES):
            index = int(round((frequency - AC_FREQUENCIES[0]) / AC_STEP))
            text += [f"let zr = zre[{index}]", f"let zi = zim[{index}]", f"echo impedance_{number} = $&zr $&zi"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


# Starting point

def driver_seed_deck(header, netlist, vcc, codes, windows=None, symbol=0):
    """Bias and driver with the windows held: its operating point seeds a full deck with the same codes."""
    text = common_lines(header, netlist, codes, "operating point of bias and driver, windows held", clock=False,
                        windows=windows)
    text += held_clocks(vcc) + held_lines(vcc, *SYMBOL_BITS[symbol])
    text += [".control", "set num_threads=1", "op", "print all > seed_driver.values", ".endc", ".end"]
    return "\n".join(text) + "\n"


def clock_seed_deck(header, netlist, vcc, vbt):
    """clock_buffer alone on the driver deck's vbt, for its share of the seed."""
    text = [
        "* operating point of clock_buffer on a held vbt",
        f".include {header}",
        f".include {netlist}",
        "vvcc vcc 0 {vcc}",
        f"vvbt vbt 0 {vbt:.7g}",
        "vc1gp c1gps 0 {vcc}",
        "vc1gn c1gns 0 {vcc-0.3}",
        "rc1gp c1gps c1gp 150",
        "rc1gn c1gns c1gn 150",
    ]
    text += held_clocks(vcc) + clock_instance()
    text += [".control", "set num_threads=1", "op", "print all > seed_clock.values", ".endc", ".end"]
    return "\n".join(text) + "\n"


def read_values(path):
    """Node voltages from 'print all': name = value, one a line; branch currents are left out."""
    values = {}
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no operating point in {path}")
    for line in path.read_text().splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if "#" in name or name.startswith(("v(", "i(", "@")):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise BlockError(f"{path}: unreadable value {line.strip()!r}") from None
    if not values:
        raise BlockError(f"{path} holds no node voltages")
    return values


def nodeset_text(values, held=False):
    """The operating point would not converge from scratch (gmin and source stepping both fail on
    clock_buffer with the driver), so every node gets the seed decks' voltage as a nodeset, or as
    an initial condition that the transient's operating point holds when held is set."""
    items = [f"v({name})={value:.7g}" for name, value in sorted(values.items())]
    card = ".ic" if held else ".nodeset"
    lines = ["* seed of the operating point, written by model/blocks.py"]
    lines += [f"{card} " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8)]
    return "\n".join(lines) + "\n"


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


def clock_seed(header, netlist, vcc, folder):
    """Operating point of clock_buffer alone, on the vbt of a driver seed at full swing."""
    run_ngspice(folder, "seed_driver.sp", driver_seed_deck(header, netlist, vcc, STATIC_CODES))
    driver = read_values(Path(folder) / "seed_driver.values")
    if "vbt" not in driver:
        raise BlockError("driver seed holds no vbt")
    run_ngspice(folder, "seed_clock.sp", clock_seed_deck(header, netlist, vcc, driver["vbt"]))
    clock = read_values(Path(folder) / "seed_clock.values")
    return {name: value for name, value in clock.items() if name not in ("vbt", "vcc")}


def seed(header, netlist, vcc, folder, codes, clock, symbol=0, held=False):
    """Write nodeset.spice for a deck with these codes: a driver seed of its own plus the clock seed.

    The tail DACs' gate nodes follow the codes, and a seed taken at other codes stops Newton. The
    driver seed holds its windows at the clock seed's levels, so that the two agree. With held the
    seed becomes initial conditions (see nodeset_text).
    """
    windows = {name: clock[name] for name in ("w0", "w1", "w2", "w3")}
    run_ngspice(folder, "seed_driver.sp", driver_seed_deck(header, netlist, vcc, codes, windows, symbol))
    values = read_values(Path(folder) / "seed_driver.values")
    values.update(clock)
    (Path(folder) / "nodeset.spice").write_text(nodeset_text(values, held))


# Reading results

def read_named(output, name, count):
    values = []
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            fields = line.split("=", 1)[1].split()
            if len(fields) != count:
                raise BlockError(f"{name}: expected {count} numbers, got {line!r}")
            try:
                values.append([float(field) for field in fields])
            except ValueError:
                raise BlockError(f"{name}: unreadable line {line!r}") from None
    if len(values) != 1:
        raise BlockError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def static_figures(output, symbols=range(4)):
    """Differential levels, the driver's output resistance (differential) and capacitance (a leg).

    The levels are returned only when all four symbols ran, and are None otherwise.
    """
    levels = np.array([np.subtract(*read_named(output, f"level_{index}", 2)) for index in symbols])
    impedance = np.array([complex(*read_named(output, f"impedance_{number}", 2))
                          for number in range(len(AC_FREQUENCIES))])
    admittance = 1 / impedance - 1 / LOAD_OHMS
    resistance = 1 / admittance[0].real
    capacitance = 2 * np.mean(admittance[1:].imag / (2 * np.pi * np.array(AC_FREQUENCIES[1:])))
    if not np.all(np.isfinite(levels)):
        raise BlockError("static levels are not finite")
    if not (np.isfinite(resistance) and np.isfinite(capacitance)):
        raise BlockError("output impedance is not finite")
    return (levels if list(symbols) == list(range(4)) else None), float(resistance), float(capacitance)


def read_pulse_run(path):
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no waveform {path}")
    with path.open() as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[-1].lower() != "vdiff":
        raise BlockError(f"{path}: unexpected header {header}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: garbled waveform")
    return data[:, 0], data[:, 1]


def pulse_axis():
    return np.arange(BEFORE, AFTER + TIME_STEP / 2, TIME_STEP)


def cut(tap, symbol):
    start = window_start(symbol) + CURSOR_WINDOW[tap] * UI
    return start + CUT[0], start + CUT[1]


def stop_time(tap):
    """End of a tap's pulse run: one UI after the cut of its last pulse."""
    return cut(tap, pulse_symbols()[-1][0])[1] + UI


def ripple(time, wave, tap):
    """The part of the pad voltage that repeats every clock period, from the quiet stretches.

    Each window hand-over leaves a glitch of a few mV at the pads whatever the data, so the
    pulses are taken against this periodic baseline rather than a flat one.
    """
    quiet = time >= window_start(pulse_symbols()[0][0]) - PERIOD
    for symbol, _, _ in pulse_symbols():
        begin, end = cut(tap, symbol)
        quiet &= (time < begin) | (time > end)
    bins = int(round(PERIOD / TIME_STEP))
    phase = np.floor(((time - CLOCK_START) % PERIOD) / TIME_STEP + 0.5).astype(int) % bins
    counts = np.bincount(phase[quiet], minlength=bins)
    if np.any(counts == 0):
        raise BlockError("pulse run holds too little quiet time for its baseline")
    template = np.bincount(phase[quiet], weights=wave[quiet], minlength=bins) / counts
    return template[phase]


def extract_pulses(time, wave, tap, code):
    """Cut each isolated pulse out of a run: (4 lines, 2 bits, samples) per code, baseline removed.

    The periodic ripple is taken out first, then the mean left over the baseline stretch before
    the cut. Outside its cut a pulse is zero.
    """
    if time[-1] < cut(tap, pulse_symbols()[-1][0])[1]:
        raise BlockError("pulse run ended before its last pulse")
    uniform = np.arange(time[0], time[-1], TIME_STEP)
    wave = np.interp(uniform, time, wave)
    time = uniform
    wave = wave - ripple(time, wave, tap)
    axis = pulse_axis()
    result = np.zeros((4, 2, axis.size))
    for symbol, line, bit in pulse_symbols():
        begin, end = cut(tap, symbol)
        baseline = wave[(time >= begin - BASELINE) & (time < begin)].mean()
        moment = window_start(symbol) + axis
        inside = (moment >= begin) & (moment <= end)
        result[line, BITS.index(bit), inside] = (np.interp(moment[inside], time, wave) - baseline) / code
    return result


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


# One corner

def run_decks(header, netlist, vcc, folder, taps=TAPS, static=range(4), jobs=1):
    """Seeds, then the pulse decks of the given taps and the static decks of the given symbols.

    Returns each tap's pulses per code, (4 lines, 2 bits, samples) on pulse_axis(), and the
    static figures (levels, resistance, capacitance), with levels None unless all four symbols
    ran, or None without static decks. The static symbols must include AC_SYMBOL.
    """
    static = list(static)
    if static and (AC_SYMBOL not in static or not set(static) <= set(range(4))):
        raise BlockError(f"static symbols must be out of 0 to 3 and include {AC_SYMBOL}, not {static}")
    taps = list(taps)
    if not taps or any(tap not in TAPS for tap in taps) or len(set(taps)) != len(taps):
        raise BlockError(f"taps must be distinct names out of {TAPS}, not {taps}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clock = clock_seed(header, netlist, vcc, folder)

    def prepared(name, codes, symbol=0, held=False):
        sub = folder / name
        sub.mkdir(exist_ok=True)
        (sub / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        seed(header, netlist, vcc, sub, codes, clock, symbol, held)
        return sub

    def levels():
        output = ""
        for symbol in static:
            sub = prepared(f"static_{symbol}", STATIC_CODES, symbol)
            output += run_ngspice(sub, "static.sp", static_deck(header, netlist, vcc, symbol))
        return static_figures(output, static)

    # At slow (110 C) the first Newton iteration from the nodesets meets NaN in the npn13G2
    # self-heating, and gmin stepping takes 7 to 10 minutes. Held at the seed, where only the
    # devices' internal nodes are solved, it takes about 4, and the nodes settle after the release.
    def pulse(tap):
        sub = prepared(f"tap_{tap}", probe_codes(tap), held=True)
        run_ngspice(sub, "pulse.sp", pulse_deck(header, netlist, tap))
        time, wave = read_pulse_run(sub / "pulse.txt")
        return extract_pulses(time, wave, tap, probe_codes(tap)[tap])

    # Pulses first: at slow their fixed steps stop within minutes, before the static decks'
    # long operating points
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {pool.submit(pulse, tap): tap for tap in taps}
        if static:
            runs[pool.submit(levels)] = "static"
        results = {}
        for done in as_completed(runs):
            if done.exception() is not None:
                for other in runs:
                    other.cancel()
                raise done.exception()
            results[runs[done]] = done.result()
    return {tap: results[tap] for tap in taps}, results.get("static")


def simulate(header, netlist, vcc, folder, corner, jobs=1):
    """Run the seed, static and five pulse decks of one corner and return its Pulses and S1 checks."""
    waves, (levels, resistance, capacitance) = run_decks(header, netlist, vcc, folder, TAPS, range(4), jobs)
    checks = [line_check(tap, pulse_axis(), waves[tap]) for tap in TAPS]
    pulses = Pulses(corner, pulse_axis(), waves, levels, resistance, capacitance)
    return pulses, checks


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
