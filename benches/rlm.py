#!/usr/bin/env python3
"""rlm bench: the RTL trim FSM, under cocotb, trims the transistor output stage through the ladder and comparator."""
import argparse
import ctypes
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner_header  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = ("bias", "tail_dac", "selector_main", "tap_output", "output_network", "trim_ladder", "trim_comparator")
RTL = ("rtl/tx_trim.sv", "rtl/tx_lambda.sv")
VENV_PYTHON = ROOT / ".venv" / "bin" / "python3"
RECORD = "rlm_record.txt"
CPU_RECORD = "rlm_cpu.txt"

MAIN_CODE = 50
TRIM_ZERO = 8

# selector_main's inputs: L lines at vcc and vcc - 0.29 V, latch_cml's levels
LINE_OHM = 140
LINE_LOW = -0.29
LINE_GROUPS = {f"{side}{bit}": [f"l{side}{line}{bit}" for line in range(4)] for bit in "ml" for side in "pn"}
# window clocks against vcc, as lane.py holds them before they start
CLOCK_HOLD = {"ck0p": -0.4, "ck0n": 0, "ck90p": -0.4, "ck90n": 0}
# selector_main's output stage: everything its data and output ports reach without passing a
# supply, vbt or a window line
WINDOWS = ("w0", "w1", "w2", "w3")
STAGE_STOPS = {"vcc", "gnd", "0", "vbt", *WINDOWS}
# the window followers' output resistance at 1.5 mA (1/gm and the base side over beta), 20 to 25 ohm
WINDOW_OHM = 22
SAVED = ["padp", "padn", "cmp_inp", "cmp_inn", "cmp_out", "xcmp.out_a", "xcmp.out_b"]

# Waits of the trim logic. In this deck at typical the comparator inputs settle to 0.03 mV
# within 48 ns of a trim step (0.8 mV off after 16 ns). After a search step of up to 32 ladder
# taps they were within 0.11 mV, a thirtieth of a tap, when the next decision came 56 ns later,
# in a run with Gear integration, which does not ring. The logic acts on a decision the cycle
# after cmp_clk falls, so a step reaches the next decision tap_cycles + 2 cycles later (56 ns)
# and a trim or symbol step settle_cycles + 2 cycles later (88 ns).
SETTLE_CYCLES = 9
TAP_CYCLES = 5
VOTES = 1
TIME_LIMIT = 64
# The longest run: offset zeroing takes 6 decisions (5 and code 0). Each pass takes 8 for rho
# (7 and tap 0), 9 to run off an end from mid-scale, 1 for each of five retries that still reads
# beyond that end, and 17 for a sixth and last retry that searches the whole range, so
# 6 + 2 x (8 + 9 + 5 + 17) = 84.
DECISION_LIMIT = 84
RUN_LIMIT = 1e-3
STEP_LIMIT = 50e-9
CLOCK_PERIOD = 8e-9
# cmp_out is read where the logic samples it, at the edge that ends the clock's high time,
# before the bench lowers cmp_clk there
DECISION_DELAY = 16e-9
# second breakpoint after each stop, and the latest pause accepted after the first run
PAUSE_GUARD = 100e-12
LATE_LIMIT = 100e-12
# breakpoints after each rising cmp_clk
REGENERATION_STEP = 100e-12
REGENERATION_POINTS = 8
# waits of the level measurements: after a trim change and after a symbol change
TRIM_SETTLE = 496e-9
SYMBOL_SETTLE = 48e-9
# From the supply ramp (2 ns, uic) the pads at typical were within 0.003 mV of their final level
# at 300 ns; the lane's vbd, with five DACs on it, takes 350 ns to 1% at slow. The strings'
# switching off for mission mode moves the levels by 0.05%, settled to 0.01 mV within 100 ns.
START_SETTLE = 400e-9
MODE_SETTLE = 100e-9
# breakpoints through the start, and after each symbol change
START_GRID = 5e-9
START_GRID_END = 200e-9
EDGE_BREAKS = (20e-12, 40e-12, 80e-12, 160e-12)


# Measurement

class RecordError(Exception):
    pass


def rlm(levels):
    """Smallest level spacing over the mean spacing, levels in symbol order 0 to 3.

    A level out of order gives a negative spacing and so a negative ratio; nothing is sorted.
    """
    if len(levels) != 4:
        raise RecordError(f"need four levels, got {len(levels)}")
    spacings = [levels[index + 1] - levels[index] for index in range(3)]
    mean = (levels[3] - levels[0]) / 3
    if mean <= 0:
        raise RecordError(f"levels do not rise from symbol 0 to symbol 3: {levels}")
    return min(spacings) / mean


REQUIRED = ("trim", "flip_a", "flip_b", "rho_tap", "lambda_tap", "rho_tap_b", "lambda_tap_b", "shift_a",
            "shift_b", "timeout", "decisions")


def read_record(path):
    """Read the run's record: 'level NAME SYMBOL VOLTS' lines and 'KEY INTEGER' lines."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"missing record {path}")
    levels = {"untrimmed": [None] * 4, "trimmed": [None] * 4}
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "level" and len(words) == 4 and words[1] in levels:
                levels[words[1]][int(words[2])] = float(words[3])
            elif len(words) == 2 and words[0] in REQUIRED:
                values[words[0]] = int(words[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise RecordError(f"{path}:{number}: cannot read {line!r}") from None
    for name, row in levels.items():
        if None in row:
            raise RecordError(f"{path}: {name} levels incomplete: {row}")
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return levels, values


def figures(levels, values):
    result = {"rlm_untrimmed": rlm(levels["untrimmed"])}
    # A run that times out leaves the trim at mid-scale, which would read as a trimmed part
    result["rlm_trimmed"] = rlm(levels["trimmed"]) if values["timeout"] == 0 else 0.0
    return result


# Deck

def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def static_pin(name, level):
    """A named source behind 1 kohm and 20 fF, a 20 ps edge into the pin.

    A kit buffer for each of the 27 pins made an eighth of the deck's MOS devices, and every
    iteration evaluates them all.
    """
    return [f"vpin_{name} pin_{name} 0 dc {level}", f"rpin_{name} pin_{name} {name} 1k",
            f"cpin_{name} {name} 0 20f"]


def element_nodes(words):
    """Nodes of a netlist element: R and C take two, an instance runs up to its subcircuit."""
    kind = words[0][0].lower()
    if kind in "rc":
        return words[1:3]
    if kind == "x":
        names = [word for word in words[1:] if "=" not in word]
        return names[:-1]
    return []


def subcircuit(text, name):
    """Ports and element lines of one .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if words[0].lower() == ".ends":
            return ports, body
        if not words[0].startswith("*"):
            body.append(words)
    raise SpiceError(f"no subcircuit {name} in the netlist")


def output_stage(netlist):
    """selector_main's muxes with their loads and wiring, and no window generator.

    Works on the schematic and on the extraction alike. An instance is kept when it touches a
    net that the data ports reach; the search stops at the supplies, vbt and the window lines.
    Wire capacitance from a kept net to a generator net goes to gnd, since the generator sits
    still while the windows are held.
    """
    ports, body = subcircuit(Path(netlist).read_text(), "selector_main")
    live = {port for port in ports[7:]}
    kept = set()
    grown = True
    while grown:
        grown = False
        for index, words in enumerate(body):
            if index in kept or words[0][0].lower() != "x":
                continue
            nodes = {node.lower() for node in element_nodes(words)}
            if nodes & live:
                kept.add(index)
                live |= nodes - STAGE_STOPS
                grown = True
    wired = live | STAGE_STOPS
    text = [f".subckt selector_main_outputs vcc gnd vbt {' '.join(WINDOWS)} {' '.join(ports[7:])}"]
    for index, words in enumerate(body):
        if index in kept:
            text.append(" ".join(words))
        elif words[0][0].lower() in "rc":
            nodes = [node.lower() for node in words[1:3]]
            if not set(nodes) & (live | set(WINDOWS)):
                continue
            text.append(" ".join([words[0]] + [node if node in wired else "gnd" for node in nodes] + words[3:]))
    text.append(".ends selector_main_outputs")
    touched = {node.lower() for index in kept for node in element_nodes(body[index])}
    if not set(ports[7:]) <= touched or not set(WINDOWS) & touched:
        raise SpiceError("selector_main's muxes not found in the netlist")
    return "\n".join(text) + "\n"


def window_deck(header, netlist, vdd, vcc):
    """Operating point of selector_main with its window clocks held, for the window levels."""
    text = [
        "* ingtapdriver rlm: selector_main's window levels with the clocks held",
        f".include {header}",
        f".include {netlist}",
        f".param vdd={vdd} vcc={vcc}",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        "iiref vcc iref dc 100u",
        "riref vcc iref 1meg",
    ]
    text += static_pin("swing", 0)
    text.append("xbias vcc vdd 0 iref swing vbt vbd bias")
    for name, level in CLOCK_HOLD.items():
        text += [f"v{name} {name}s vcc dc {level}", f"r{name} {name}s {name} 50"]
    # the L lines of symbol 0, as in the trim deck
    for group, nets in LINE_GROUPS.items():
        text.append(f"vline_{group} line_{group} vcc dc {LINE_LOW if group[0] == 'p' else 0}")
        text += [f"rline_{net} line_{group} {net} {LINE_OHM}" for net in nets]
    text += [
        "xselmain vcc 0 vbt ck0p ck0n ck90p ck90n lp1m ln1m lp2m ln2m lp3m ln3m lp0m ln0m",
        "+ lp1l ln1l lp2l ln2l lp3l ln3l lp0l ln0l pp0m pn0m pp0l pn0l selector_main",
        ".option klu pivrel=0.1",
        ".control",
        "op",
        "print " + " ".join(f"v(xselmain.{name})" for name in WINDOWS),
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def window_levels(folder, header, netlist, vdd, vcc):
    """selector_main's window lines against vcc in the held window, from an operating point."""
    folder = Path(folder)
    (folder / "rlm_windows.sp").write_text(window_deck(header, netlist, vdd, vcc))
    result = subprocess.run(["ngspice", "-b", "rlm_windows.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "rlm_windows.log").write_text(result.stdout + result.stderr)
    levels = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].lower().startswith("v(xselmain."):
            levels[words[0][11:-1].lower()] = float(words[1])
    if result.returncode != 0 or set(levels) != set(WINDOWS):
        raise SpiceError(f"no window levels from selector_main (see {folder / 'rlm_windows.log'})")
    return [levels[name] - vcc for name in WINDOWS]


def predriver(windows):
    """selector_main's output stage with its window lines held, its L lines behind latch_cml's load."""
    lines = ["* window lines at selector_main's own levels in the held window, behind the followers' resistance"]
    for name, level in zip(WINDOWS, windows):
        lines += [f"v{name} {name}s vcc dc {level:.6f}", f"r{name} {name}s {name} {WINDOW_OHM}"]
    lines.append("* L lines, each behind latch_cml's 140 ohm load and its wire to two selectors")
    for group, nets in LINE_GROUPS.items():
        # symbol 0 to start
        lines.append(f"vline_{group} line_{group} vcc dc {LINE_LOW if group[0] == 'p' else 0}")
        for net in nets:
            lines += [f"rline_{net} line_{group} {net} {LINE_OHM}", f"xcline_{net} {net} 0 cap_cmim w=4.47u l=4.47u"]
    # Every line carries the one symbol, so the held window passes it whichever window is open
    lines += [
        f"xselmain vcc 0 vbt {' '.join(WINDOWS)} lp1m ln1m lp2m ln2m lp3m ln3m lp0m ln0m",
        "+ lp1l ln1l lp2l ln2l lp3l ln3l lp0l ln0l pp0m pn0m pp0l pn0l selector_main_outputs",
    ]
    return lines


def deck(header, netlist, vdd, vcc, stage, windows):
    text = [
        "* ingtapdriver rlm: main tap at code 50 behind selector_main's muxes, ladder and comparator, static symbols",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        f".include {stage}",
        f".param vdd={vdd} vcc={vcc}",
        "* No operating point: the supplies ramp over 2 ns from uic with every input held",
        "vvcc vcc 0 PWL(0 0 2n {vcc})",
        "vvdd vdd 0 PWL(0 0 2n {vdd})",
        "* 100 uA reference from a source with 1 Mohm of output resistance",
        "iiref vcc iref dc 100u",
        "riref vcc iref 1meg",
        "",
        "* bias and the main tap's DAC at full swing",
    ]
    text += static_pin("swing", 0)
    text.append("xbias vcc vdd 0 iref swing vbt vbd bias")
    for bit, value in enumerate(bits(MAIN_CODE, 6)):
        text += static_pin(f"code{bit}", f"{vdd * value}")
    for bit, value in enumerate(bits(TRIM_ZERO, 5)):
        text += static_pin(f"trim{bit}", f"{vdd * value}")
    text += [
        "xdac vcc vdd 0 vbd code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 tm tl tail_dac wcas=600",
        "",
    ]
    text += predriver(windows)
    text += [
        "xout vcc 0 pp0m pn0m pp0l pn0l padp padn tm tl tap_output nx=4",
        "xnet vcc 0 padp padn output_network",
        "",
        "* bench receiver on the pads: floating 100 ohm, 200 fF a side",
        "rfar padp padn 100",
        "cfarp padp 0 200f",
        "cfarn padn 0 200f",
        "",
        "* ladder and comparator",
    ]
    for bit in range(7):
        text += static_pin(f"tap_select{bit}", 0)
    # The strings are on from the start, as Slice.four_levels settles with them on
    text += static_pin("trim_mode0", vdd)
    text += static_pin("trim_mode1", 0)
    for bit, value in enumerate(bits(16, 5)):
        text += static_pin(f"cmp_offset{bit}", f"{vdd * value}")
    text += [
        "xladder vcc vdd 0 padp padn tap_select0 tap_select1 tap_select2 tap_select3 tap_select4",
        "+ tap_select5 tap_select6 trim_mode0 trim_mode1 cmp_inp cmp_inn trim_ladder",
    ]
    text += static_pin("cmp_clk", 0)
    text += [
        "xcmp vcc vdd 0 vbt cmp_inp cmp_inn cmp_clk cmp_offset0 cmp_offset1 cmp_offset2 cmp_offset3",
        "+ cmp_offset4 cmp_out trim_comparator",
        "* the trim logic's input",
        "xload_out cmp_load cmp_out vdd 0 sg13g2_buf_1",
        "",
    ]
    text += [
        "* KLU: the ladder makes about 7500 equations, and Sparse's fill-in made every iteration",
        "* ten times dearer. The whole selector_main needed pivrel 0.1 under KLU (45 Newton",
        "* iterations a point at the default); its muxes alone need no more at the default.",
        ".option klu",
        "* With the strings off their devices carry almost no current, and Newton took 12 to 26",
        "* iterations a time point to meet the default 1 pA current tolerance. 100 pA is a",
        "* thousandth of a cmp_offset unit, and 10 uV behind the ladder's 100 kohm.",
        ".option abstol=1e-10",
        f".save {' '.join(SAVED)}",
        "* one transient for the whole run, stopped and resumed by the bench",
        f".tran 20p {RUN_LIMIT:.0e} 0 {STEP_LIMIT:.0e} uic",
        ".end",
    ]
    return "\n".join(text) + "\n"


# ngspice as a shared library

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class SpiceError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


FATAL = ("error", "aborted", "too small", "fatal")


class Spice:
    """One ngspice session and one transient for the whole run, so one mismatch sample.

    The bench stops the transient at each event of the trim logic, alters the sources and
    resumes it.
    """

    def __init__(self, folder, deck_name):
        self.folder = Path(folder)
        self.log = open(self.folder / "ngspice.log", "w")
        self.trace = open(self.folder / "rlm_trace.txt", "w")
        self.errors = []
        self.started = False
        self.cpu = 0.0
        self.library = ctypes.CDLL(os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0"))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.library.ngSpice_SetBkpt.restype = ctypes.c_bool
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        # ngspice keeps the callbacks, so they must live as long as the session
        self.callbacks = (printer(self._print), printer(lambda *args: 0), leave(self._exit))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None,
                                  None)
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            self.command(f"osdi '{OSDI / name}'")
        self.command("set num_threads=1")
        self.command(f"source {self.folder / deck_name}")
        self.check("loading the deck")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        lowered = line.lower()
        # The operating point warns of singular matrices during gmin stepping and recovers, and
        # the first stop repeats its stale iteration-limit message, so neither counts. A failed
        # solution shows as an abort or as a run that ends short of its stop.
        if lowered.startswith("stderr") and any(word in lowered for word in FATAL):
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        start = cpu_seconds()
        refused = self.library.ngSpice_Command(text.encode()) != 0
        self.cpu += cpu_seconds() - start
        if refused:
            self.errors.append(f"command refused: {text}")

    def check(self, what):
        self.log.flush()
        if self.errors:
            raise SpiceError(f"ngspice failed while {what}: {self.errors[0]}")

    def last(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SpiceError(f"no vector {name}")
        return info.contents.v_realdata[info.contents.v_length - 1]

    def points(self):
        info = self.library.ngGet_Vec_Info(b"time")
        return info.contents.v_length if info and self.started else 0

    def time(self):
        return self.last("time") if self.started else 0.0

    def breakpoint(self, time):
        if not self.library.ngSpice_SetBkpt(time):
            self.errors.append(f"breakpoint at {time:.4e} s refused")

    def advance(self, until):
        """Run the transient on to the time until, with every source as it now stands.

        An altered source gets no breakpoint of its own, so each stop is a breakpoint, and the
        bench changes sources only at stops. ngspice pauses one step after the stop condition
        holds, and that step is a tenth of the gap to the next breakpoint, so a second
        breakpoint 100 ps later brings the pause within 10 ps; without it a pause came up to
        43 ns late. The same breakpoint keeps the steps after the change short: a step of
        several ns across a change sent the output devices' VBIC model to NaN.
        """
        resuming = self.started
        self.command("delete all")
        if resuming:
            self.breakpoint(until)
            self.breakpoint(until + PAUSE_GUARD)
        self.command(f"stop when time > {until - 1e-13:.7e}")
        self.command("resume" if resuming else "run")
        self.started = True
        self.check(f"running to {until:.3e} s")
        if self.time() < until - 1e-12:
            raise SpiceError(f"the transient ended at {self.time():.3e} s, before {until:.3e} s")
        if resuming and self.time() > until + LATE_LIMIT:
            raise SpiceError(f"the transient paused at {self.time():.4e} s, after {until:.4e} s")
        self.trace.write(f"{self.time():.6e} points {self.points()} cpu {cpu_seconds():.2f}\n")

    def resolve(self, edge):
        """Hold the steps short while the comparator regenerates after a rising cmp_clk.

        The latch splits 0.4 to 0.6 ns after the edge. Left to itself the solver takes 45 to
        100 ps steps there, and a decision one cmp_offset code from the threshold then changed
        with the step history. Breakpoints every 100 ps up to 0.8 ns hold the steps near 40 ps
        and gave the decisions of a run with breakpoints every 50 ps. With breakpoints from 0.3
        to 0.7 ns only, a pass B decision at slow with about 1 mV of input went the other way.
        """
        for step in range(1, REGENERATION_POINTS + 1):
            self.breakpoint(edge + step * REGENERATION_STEP)

    def edge(self, start):
        """Hold the steps short while the output pairs switch after a symbol change.

        At slow the lsb output pair's VBIC model went to NaN 40 ps after a symbol change that
        reached it through selector_main's 30 ps edges. Each breakpoint cuts the next step to a
        tenth of the one before, so the spacing doubles after the edge. A 48 ns symbol step at
        typical then takes 36 points, against 50 with a 20 ps grid to 200 ps.
        """
        for delay in EDGE_BREAKS:
            self.breakpoint(start + delay)

    def set_source(self, name, value):
        self.command(f"alter {name} dc = {value}")

    def close(self):
        self.command("rusage all")
        self.log.close()
        self.trace.close()
        (self.folder / CPU_RECORD).write_text(f"ngspice {self.cpu:.2f}\nprocess {cpu_seconds():.2f}\n")


class Slice:
    """The bench's sources, set from the trim logic's outputs."""

    def __init__(self, spice, vdd, vcc):
        self.spice = spice
        self.vdd = vdd
        self.vcc = vcc
        self.state = {}

    def pins(self, name, value, count):
        for bit, level in enumerate(bits(value, count)):
            self.spice.set_source(f"vpin_{name}{bit}", self.vdd * level)

    def symbol(self, value):
        msb, lsb = value >> 1 & 1, value & 1
        for group, high in (("pm", msb), ("nm", 1 - msb), ("pl", lsb), ("nl", 1 - lsb)):
            self.spice.set_source(f"vline_{group}", 0 if high else LINE_LOW)

    def apply(self, **outputs):
        """Alter only what changed; return True if anything did."""
        widths = {"tap_select": 7, "trim_mode": 2, "cmp_offset": 5, "trim": 5}
        changed = False
        for name, value in outputs.items():
            if self.state.get(name) == value:
                continue
            changed = True
            self.state[name] = value
            self.spice.trace.write(f"{self.spice.time():.6e} {name} {value}\n")
            if name == "symbol":
                self.symbol(value)
                self.spice.edge(self.spice.time())
            elif name == "cmp_clk":
                self.spice.set_source("vpin_cmp_clk", self.vdd * value)
            else:
                self.pins(name, value, widths[name])
        return changed

    def decision(self):
        """cmp_out as the logic reads it.

        Long steps after the clock edge can hold both latch outputs at their metastable level,
        which leaves the output latch on the last decision, so the latch outputs must have split
        and cmp_out must agree with them.
        """
        names = ("cmp_out", "xcmp.out_a", "xcmp.out_b")
        output, side_a, side_b = (self.spice.last(name) for name in names)
        if abs(side_a - side_b) < self.vdd / 2:
            raise SpiceError(f"comparator latch unresolved at {self.spice.time():.4e} s: "
                             f"out_a {side_a:.3f} V, out_b {side_b:.3f} V")
        if min(output, self.vdd - output) > 0.1 * self.vdd:
            raise SpiceError(f"cmp_out at {output:.3f} V, between the rails, at {self.spice.time():.4e} s")
        decided = output > self.vdd / 2
        if decided != (side_a < side_b):
            raise SpiceError(f"cmp_out {output:.3f} V disagrees with the latch at {self.spice.time():.4e} s")
        return int(decided)

    def level(self):
        return self.spice.last("padp") - self.spice.last("padn")

    def four_levels(self, trim):
        """The four static differential levels in mission mode at one trim code.

        The bias start and a trim change settle with the strings on (trim_mode 1), and the strings
        switch off 100 ns before the first level. These waits were placed while mission mode cost
        about 0.6 CPU s a ns under the default current tolerance (see the deck's abstol).
        """
        if not self.spice.started:
            # The first stop has no guard breakpoint, so stop once more before the first change
            self.spice.advance(CLOCK_PERIOD)
            self.spice.advance(2 * CLOCK_PERIOD)
            self.apply(tap_select=0, trim_mode=1, cmp_offset=16, trim=trim, cmp_clk=0, symbol=0)
            # Steps of several ns while vbd rises sent the lsb output pair's VBIC model to NaN
            # as its tail turned on (xout.xqln at 73 ns, typical)
            for step in range(1, int(START_GRID_END / START_GRID) + 1):
                self.spice.breakpoint(self.spice.time() + step * START_GRID)
            self.spice.advance(START_SETTLE)
        else:
            self.apply(tap_select=0, trim_mode=1, cmp_offset=16, trim=trim, cmp_clk=0, symbol=0)
            self.spice.advance(self.spice.time() + TRIM_SETTLE)
        self.apply(trim_mode=0)
        self.spice.advance(self.spice.time() + MODE_SETTLE)
        result = [self.level()]
        for symbol in range(1, 4):
            self.apply(symbol=symbol)
            self.spice.advance(self.spice.time() + SYMBOL_SETTLE)
            result.append(self.level())
        return result


# cocotb test: the FSM in Icarus; ngspice follows its time and decides each comparator clock

def supplies():
    return float(os.environ["RLM_VDD"]), float(os.environ["RLM_VCC"])


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, RisingEdge
    from cocotb.utils import get_sim_time
except ImportError:  # only the cocotb run needs it
    cocotb = None

OUTPUTS = ("tap_select", "trim_mode", "cmp_offset", "trim", "symbol", "cmp_clk")

if cocotb is not None:
    @cocotb.test()
    async def trim_run(dut):
        folder = Path(os.environ["RLM_DIR"])
        vdd, vcc = supplies()
        spice = Spice(folder, "rlm.sp")
        bench = Slice(spice, vdd, vcc)
        record = [f"level untrimmed {symbol} {level:.6f}"
                  for symbol, level in enumerate(bench.four_levels(TRIM_ZERO))]

        cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.cmp_out.value = 0
        dut.settle_cycles.value = SETTLE_CYCLES
        dut.tap_cycles.value = TAP_CYCLES
        dut.votes.value = VOTES
        dut.time_limit.value = TIME_LIMIT
        await ClockCycles(dut.clk, 3)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)
        dut.start.value = 1
        await RisingEdge(dut.clk)
        dut.start.value = 0

        # ngspice time is the logic's time plus a whole number of clock periods
        periods = -(-(spice.time() - get_sim_time("ns") * 1e-9) // CLOCK_PERIOD)
        offset = periods * CLOCK_PERIOD
        decisions = 0
        while True:
            await RisingEdge(dut.clk)
            if int(dut.done.value):
                break
            outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
            clock_rises = outputs["cmp_clk"] == 1 and bench.state.get("cmp_clk") == 0
            now = get_sim_time("ns") * 1e-9 + offset
            if outputs != bench.state and now > spice.time() + 1e-12:
                spice.advance(now)
            if bench.apply(**outputs) and clock_rises:
                difference = spice.last("cmp_inp") - spice.last("cmp_inn")
                spice.resolve(now)
                spice.advance(now + DECISION_DELAY)
                decided = bench.decision()
                dut.cmp_out.value = decided
                spice.trace.write(f"{now:.6e} decision {decided} input {difference * 1e3:.3f} mV\n")
                decisions += 1
                if decisions > DECISION_LIMIT:
                    raise SpiceError(f"no result after {DECISION_LIMIT} decisions")

        record += [f"{name} {int(getattr(dut, name).value)}" for name in
                   ("trim", "flip_a", "flip_b", "rho_tap", "lambda_tap", "rho_tap_b", "lambda_tap_b", "timeout")]
        record += [f"{name} {getattr(dut, name).value.to_signed()}" for name in ("shift_a", "shift_b")]
        record.append(f"decisions {decisions}")
        record += [f"level trimmed {symbol} {level:.6f}"
                   for symbol, level in enumerate(bench.four_levels(int(dut.trim.value)))]
        spice.close()
        (folder / RECORD).write_text("\n".join(record) + "\n")


# Runner

def setup(corner):
    return corner_header.bench_setup("rlm", corner, CELLS)


def run_cocotb(folder, vdd, vcc):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[ROOT / source for source in RTL], hdl_toplevel="tx_trim", build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    for name in (RECORD, CPU_RECORD):
        (folder / name).unlink(missing_ok=True)
    # The runner hands the simulator this process's sys.path as PYTHONPATH, whatever extra_env
    # says, so the test module's folder must be on it when another script calls trim_sequence
    for path in (str(ROOT), str(ROOT / "benches")):
        if path not in sys.path:
            sys.path.append(path)
    environment = {"RLM_DIR": str(folder), "RLM_VDD": str(vdd), "RLM_VCC": str(vcc)}
    return runner.test(hdl_toplevel="tx_trim", test_module="rlm", build_dir=build, test_dir=folder,
                       extra_env=environment)


def read_cpu(path):
    """CPU seconds of the cocotb process: ngspice's share and the whole process."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"missing CPU record {path}")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 2 or words[0] not in ("ngspice", "process"):
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}: cannot read {line!r}") from None
    if set(values) != {"ngspice", "process"}:
        raise RecordError(f"{path}: need ngspice and process, got {sorted(values)}")
    if not 0 <= values["ngspice"] <= values["process"]:
        raise RecordError(f"{path}: ngspice {values['ngspice']} s outside the process's {values['process']} s")
    return values


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trim_sequence(folder, header, netlist, vdd, vcc):
    """One trim run of the RTL loop on the main tap in folder, from a deck on header and netlist.

    Returns the untrimmed and trimmed levels and the record (trim, flip_a, flip_b, rho_tap,
    lambda_tap, rho_tap_b, lambda_tap_b, shift_a, shift_b, timeout, decisions), to which the run's CPU seconds are added: ngspice_cpu_s
    (ngspice alone), logic_cpu_s (cocotb, Python and Icarus around it) and cpu_s (everything the
    run started, the RTL build included). The netlist must hold bias, tail_dac, selector_main,
    tap_output, output_network, trim_ladder and trim_comparator.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_header.write_spiceinit(folder)
    start = children_cpu()
    windows = window_levels(folder, header, netlist, vdd, vcc)
    stage = folder / "rlm_stage.spice"
    stage.write_text(output_stage(netlist))
    (folder / "rlm.sp").write_text(deck(header, netlist, vdd, vcc, stage, windows))
    run_cocotb(folder, vdd, vcc)
    levels, values = read_record(folder / RECORD)
    cpu = read_cpu(folder / CPU_RECORD)
    values["ngspice_cpu_s"] = cpu["ngspice"]
    values["logic_cpu_s"] = cpu["process"] - cpu["ngspice"]
    values["cpu_s"] = children_cpu() - start
    return levels, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    args = parser.parse_args()
    try:
        import cocotb_tools  # noqa: F401
    except ImportError:
        if VENV_PYTHON.is_file() and Path(sys.prefix).resolve() != VENV_PYTHON.parents[1].resolve():
            os.execv(VENV_PYTHON, [str(VENV_PYTHON), __file__] + sys.argv[1:])
        sys.exit("rlm: cocotb is not installed; run make venv")
    folder, header, netlist, vdd, vcc = setup(args.corner)
    try:
        levels, values = trim_sequence(folder, header, netlist, vdd, vcc)
    except RecordError as error:
        sys.exit(f"rlm: {error} (the run's log is {folder / 'ngspice.log'})")
    result = figures(levels, values)
    print(f"# rlm_untrimmed {result['rlm_untrimmed']:.4f} at trim {TRIM_ZERO}, rlm_trimmed "
          f"{result['rlm_trimmed']:.4f} at trim {values['trim']} (flips {values['flip_a']} and "
          f"{values['flip_b']}), rho and lambda taps {values['rho_tap']} and {values['lambda_tap']} in pass A, "
          f"{values['rho_tap_b']} and {values['lambda_tap_b']} in pass B, flips {values['shift_a']:+d} and "
          f"{values['shift_b']:+d} taps from lambda, timeout {values['timeout']}, {values['decisions']} comparator "
          f"decisions", file=sys.stderr)
    print(f"# CPU {values['cpu_s']:.0f} s: ngspice {values['ngspice_cpu_s']:.0f} s, cocotb and Icarus "
          f"{values['logic_cpu_s']:.0f} s, the rest in the RTL build and start-up", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
