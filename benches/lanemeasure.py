"""Waveform measurements shared by the lane and the block benches."""
import math
import numbers
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

import numpy as np

PHASE_STEPS = 32
EYE_STEPS = 64

# A far-end waveform that moves less than this carries no decision. Solver noise on a
# dead node stays far below it, and any live PAM4 eye is hundreds of times larger.
FLAT_V = 1e-6

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LINE_NAME = re.compile(r"([DL])([0-3])(\D.*)?")
BRACED_NODE = re.compile(r"(?<!\S)\{[A-Za-z_]\w*\}(?!\S)")


@dataclass(frozen=True)
class Alignment:
    symbols: int
    symbol_errors: int
    latency: int
    phase: float
    first_time: float
    aligned_levels: np.ndarray
    decided: np.ndarray


@dataclass(frozen=True)
class Eye:
    heights: tuple
    widths: tuple
    smallest_height: float
    smallest_width: float


class LineMargin(NamedTuple):
    margin_ps: float
    line: str


class Peak(NamedTuple):
    value: float
    device: str


class WindowSpan(NamedTuple):
    shortest_ps: float
    shortest_window: int
    longest_ps: float
    longest_window: int


class WindowSkew(NamedTuple):
    largest_ps: float
    signed_ps: float
    window: int


class Settling(NamedTuple):
    margin_ps: float
    line: str
    read: str


class LevelFit(NamedTuple):
    levels: tuple
    ratio: float
    residual: float
    samples: int


# ngspice wrdata

def read_wrdata(path, names=None):
    """Read wrdata output (time, value pairs per vector) and return time and a dict of vectors.

    A header line (set wr_vecnames) is checked against names, where "x" also matches "v(x)".
    Without names the vectors take the header's names, so the header must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = [(number, line.split()) for number, line in
            enumerate(path.read_text().splitlines(), 1) if line.strip()]
    header = rows.pop(0)[1] if rows and not _is_number(rows[0][1][0]) else None
    if names is None:
        if header is None:
            raise ValueError(f"{path}: no header line to name the vectors")
        names = header[1::2]
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"{path}: vector names {names} must be given, each once")
    if header is not None:
        _check_header(path, header, names)
    if not rows:
        raise ValueError(f"{path}: no data rows")

    width = len(rows[0][1])
    for number, fields in rows:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: ragged row, {len(fields)} fields after {width}")
    if width != 2 * len(names):
        raise ValueError(f"{path}: {width} columns, expected {2 * len(names)} for {names}")

    data = _numbers(path, rows)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns differ")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _numbers(path, rows):
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        # Search row by row only after the bulk conversion fails, to name the bad field
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise ValueError(f"{path}:{number}: field {field!r} is not a number") from None
        raise

    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if len(bad):
        raise ValueError(f"{path}:{rows[bad[0]][0]}: field is not finite")
    return data


def _check_header(path, header, names):
    written = [field.lower() for field in header[1::2]]
    wanted = [name.lower() for name in names]
    if len(header) != 2 * len(names) or any(
            have not in (want, f"v({want})") for have, want in zip(written, wanted)):
        raise ValueError(f"{path}: header {header} does not match {names}")


# Waveform checks

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"time {t.shape} and value {v.shape} must be flat, equal and 2 long or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _levels(levels):
    levels = np.asarray(levels)
    if levels.ndim != 1 or np.any((levels < 0) | (levels > 3) | (levels != np.round(levels))):
        raise ValueError("PAM4 levels must be a flat list of 0, 1, 2 and 3")
    levels = levels.astype(int)
    missing = set(range(4)) - set(levels.tolist())
    if missing:
        raise ValueError(f"levels {sorted(missing)} never sent, so no threshold can be placed")
    return levels


def _sample(t, v, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"samples from {times.min():.4g} s to {times.max():.4g} s fall outside "
                         f"the waveform ({t[0]:.4g} s to {t[-1]:.4g} s)")
    return np.interp(times, t, v)


# Edges

def crossings(t, v, level=0.0, direction=0):
    """Return the times where v crosses level: rising (+1), falling (-1) or both (0)."""
    t, v = _trace(t, v)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction {direction} must be -1, 0 or +1")

    above = v >= level
    edge = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        edge = edge[above[edge + 1] == (direction > 0)]

    t0, t1 = t[edge], t[edge + 1]
    v0, v1 = v[edge], v[edge + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clusters(times, spacing):
    """Split sorted crossing times into groups whose neighbours lie closer than spacing."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ValueError("crossing times must be a flat, finite, rising list")
    if spacing <= 0:
        raise ValueError(f"spacing {spacing} must be positive")
    if not len(times):
        return []
    breaks = np.flatnonzero(np.diff(times) >= spacing) + 1
    return np.split(times, breaks)


# Symbol comparison

def align_and_compare(t, v, ui, levels_sent, start_time, search=range(128)):
    """Find the latency (symbols) and phase that best match the sent PAM4 levels, then count errors.

    Symbol n is sampled at start_time + (n + latency + phase) * ui, with the phase in UI on
    a 1/32 grid. Thresholds sit midway between the mean voltages of the sent levels, so an
    inverted or scrambled waveform shows up as errors. first_time and aligned_levels are
    ready for eye().
    """
    t, v = _trace(t, v)
    sent = _levels(levels_sent)
    latencies = sorted(search)
    if not latencies:
        raise ValueError("empty latency search")

    first = start_time + latencies[0] * ui
    last = start_time + (latencies[-1] + len(sent)) * ui
    if first < t[0] or last > t[-1]:
        raise ValueError(f"{len(sent)} symbols at latency {latencies[0]} to {latencies[-1]} need "
                         f"{first:.4g} s to {last:.4g} s, the waveform holds {t[0]:.4g} s to {t[-1]:.4g} s")
    span = (t >= first) & (t <= last)
    if np.ptp(v[span]) < FLAT_V:
        raise ValueError("flat waveform, no decision possible")

    groups = [sent == level for level in range(4)]
    best = None
    for latency in latencies:
        for step in range(PHASE_STEPS):
            phase = step / PHASE_STEPS
            samples = _sample(t, v, start_time + (np.arange(len(sent)) + latency + phase) * ui)
            decided, opening = _decide(samples, groups)
            errors = int(np.count_nonzero(decided != sent))
            if best is None or (errors, -opening) < best[0]:
                best = ((errors, -opening), latency, phase, decided)

    (errors, _), latency, phase, decided = best
    return Alignment(len(sent), errors, latency, phase, start_time + latency * ui, sent, decided)


def centred_position(t, v, ui, alignment, start_time):
    """Middle of the run of sampling positions, in UI from start_time, around an alignment's own.

    The run holds the positions on the alignment's 1/32 UI grid, up to one UI either way, that
    decide as few symbols wrong as the alignment does. The search picks the widest eye, which
    at the pads can sit at a symbol's edge, while a level belongs in its middle.
    """
    t, v = _trace(t, v)
    sent = _levels(alignment.aligned_levels)
    groups = [sent == level for level in range(4)]
    steps = np.arange(-PHASE_STEPS, PHASE_STEPS + 1)
    positions = alignment.latency + alignment.phase + steps / PHASE_STEPS

    errors = []
    for position in positions:
        samples = _sample(t, v, start_time + (np.arange(len(sent)) + position) * ui)
        decided, _ = _decide(samples, groups)
        errors.append(int(np.count_nonzero(decided != sent)))
    errors = np.array(errors)
    own = errors[PHASE_STEPS]
    if own != alignment.symbol_errors:
        raise ValueError(f"the alignment counts {alignment.symbol_errors} errors, its position here {own}")

    worse = np.flatnonzero(errors > own)
    before = worse[worse < PHASE_STEPS]
    after = worse[worse > PHASE_STEPS]
    if not len(before) or not len(after):
        raise ValueError("no symbol edge within one UI of the alignment")
    return float((positions[before[-1] + 1] + positions[after[0] - 1]) / 2)


def _decide(samples, groups):
    means = np.array([samples[group].mean() for group in groups])
    thresholds = (means[:-1] + means[1:]) / 2
    decided = np.count_nonzero(samples[:, None] > thresholds[None, :], axis=1)
    opening = min(samples[groups[k + 1]].min() - samples[groups[k]].max() for k in range(3))
    return decided, opening


# Binary stages

class BitCheck(NamedTuple):
    errors: int
    latency: int
    phase: float


def bit_errors(t, v, period, bits_sent, start_time, search, phases=16):
    """Compare a differential binary line with the bits sent, one bit each period.

    Bit n is read at start_time + (n + latency + phase) * period with the threshold at 0 V,
    so a line of the wrong sign shows every bit wrong. The latency (in periods) and phase
    that give the fewest errors are kept.
    """
    t, v = _trace(t, v)
    bits = np.asarray(bits_sent)
    if bits.ndim != 1 or not len(bits) or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a flat, non-empty list of 0 and 1")
    if np.all(bits == bits[0]):
        raise ValueError("a constant bit pattern can't show a wrong sign")
    latencies = sorted(search)
    if not latencies:
        raise ValueError("empty latency search")

    best = None
    for latency in latencies:
        for step in range(phases):
            phase = step / phases
            samples = _sample(t, v, start_time + (np.arange(len(bits)) + latency + phase) * period)
            errors = int(np.count_nonzero((samples > 0) != (bits == 1)))
            if best is None or errors < best.errors:
                best = BitCheck(errors, latency, phase)
    return best


def first_wrong_stage(stage_errors):
    """Name the first stage, in signal order, that carries a wrong bit or symbol, or None."""
    if not stage_errors:
        raise ValueError("no stages given")
    for name, errors in stage_errors:
        if errors < 0:
            raise ValueError(f"{name}: negative error count {errors}")
        if errors:
            return name
    return None


# Eye

def eye(t, v, ui, levels_aligned, t0):
    """Measure the three PAM4 eyes, symbol n lying in [t0 + n ui, t0 + (n + 1) ui).

    Heights are in V at the best phase of a 1/64 UI grid, widths in UI where the eye stays
    open around that phase.
    """
    t, v = _trace(t, v)
    levels = _levels(levels_aligned)

    # Sample half a UI beyond each side of the symbol's own UI, keeping its label, so that
    # an eye centred on the UI edge is measured whole instead of being cut in two.
    steps = np.arange(-EYE_STEPS // 2, 3 * EYE_STEPS // 2)
    times = t0 + (np.arange(len(levels))[:, None] + steps[None, :] / EYE_STEPS) * ui
    samples = _sample(t, v, times)

    heights, widths = [], []
    for lower in range(3):
        opening = samples[levels == lower + 1].min(axis=0) - samples[levels == lower].max(axis=0)
        peak = EYE_STEPS // 2 + int(np.argmax(opening[EYE_STEPS // 2:3 * EYE_STEPS // 2]))
        heights.append(float(opening[peak]))
        widths.append(float(_open_width(opening, peak)) / EYE_STEPS)
    return Eye(tuple(heights), tuple(widths), min(heights), min(widths))


def _open_width(opening, peak):
    if opening[peak] <= 0:
        return 0.0
    closed = np.flatnonzero(opening <= 0)
    before = closed[closed < peak]
    after = closed[closed > peak]

    start = 0.0
    if len(before):
        k = before[-1]
        start = k + opening[k] / (opening[k] - opening[k + 1])
    end = len(opening) - 1.0
    if len(after):
        k = after[0]
        end = k - opening[k] / (opening[k] - opening[k - 1])
    return min(end - start, EYE_STEPS)


# Line timing

# Windows in which a line may move, as offsets from its number: the windows in which no tap reads
# it. On the side taps' windows c(-3), c(-2) and c(-1) read D_l in windows l to l+2 and c(1) reads
# L_l in window l. On selector_main's own windows c(0) reads L_l in window l-1.
SIDE_FREE = {"D": (-1, -1), "L": (1, 2)}
MAIN_FREE = {"L": (0, 2)}


def line_margin(window_starts, ui, transitions, free=SIDE_FREE):
    """Return the smallest margin (ps) of any D or L transition to its allowed region, and its line.

    window_starts lists (time, j) for consecutive windows. free gives, for each kind of line, the
    first and last window (offsets from the line number) of the region in which it may move.
    Outside that region the margin is negative.
    """
    starts, ends, numbers = _windows(window_starts, ui)
    if not transitions:
        raise ValueError("no line transitions given")

    worst = None
    for name, times in transitions.items():
        times = np.asarray(times, dtype=float)
        lows, highs = _allowed(starts, ends, numbers, name, free)
        margins = _margins(times, lows, highs, name)
        k = int(np.argmin(margins))
        if worst is None or margins[k] * 1e12 < worst.margin_ps:
            worst = LineMargin(float(margins[k]) * 1e12, name)
    return worst


def _windows(window_starts, ui):
    pairs = list(window_starts)
    if len(pairs) < 2:
        raise ValueError("window data needs two windows or more")
    starts = np.array([time for time, _ in pairs], dtype=float)
    numbers = np.array([number for _, number in pairs])
    if np.any((numbers < 0) | (numbers > 3)) or np.any(np.diff(numbers) % 4 != 1):
        raise ValueError("window numbers must run 0, 1, 2, 3 without a gap")

    ends = np.append(starts[1:], starts[-1] + ui)
    length = ends - starts
    if np.any(length < ui / 2) or np.any(length > 1.5 * ui):
        raise ValueError(f"window lengths {length.min():.4g} s to {length.max():.4g} s are far from a UI")
    return starts, ends, numbers


def _line(name):
    match = LINE_NAME.fullmatch(name)
    if not match:
        raise ValueError(f"line name {name!r} must be D or L, a digit 0 to 3 and an optional suffix")
    return match[1], int(match[2])


def _allowed(starts, ends, numbers, name, free):
    kind, line = _line(name)
    if kind not in free:
        raise ValueError(f"{name}: no tap reads {kind} lines on these windows")

    low, high = free[kind]
    span = high - low
    first = np.flatnonzero(numbers[:len(numbers) - span] == (line + low) % 4)
    last = first + span
    if not len(first):
        raise ValueError(f"{name}: no allowed window in the window data")
    return starts[first], ends[last]


def _margins(times, lows, highs, name):
    if times.ndim != 1 or not len(times) or not np.all(np.isfinite(times)):
        raise ValueError(f"{name}: no usable transitions")
    if times.min() < lows[0] or times.max() > highs[-1]:
        raise ValueError(f"{name}: transitions outside the window data around its allowed windows")

    k = np.searchsorted(lows, times, side="right") - 1
    inside = times <= highs[k]
    depth = np.minimum(times - lows[k], highs[k] - times)
    following = lows[np.minimum(k + 1, len(lows) - 1)]
    gap = np.minimum(times - highs[k], following - times)
    return np.where(inside, depth, -gap)


# Windows

def window_lengths(window_starts, ui):
    """Shortest and longest window (ps) with their numbers, each from its start to the next start."""
    starts, _, numbers = _windows(window_starts, ui)
    lengths = np.diff(starts) * 1e12
    shortest = int(np.argmin(lengths))
    longest = int(np.argmax(lengths))
    return WindowSpan(float(lengths[shortest]), int(numbers[shortest]),
                      float(lengths[longest]), int(numbers[longest]))


def window_skew(side_starts, main_starts, ui):
    """Largest skew (ps) of selector_main's window starts against the side taps' at the same boundary.

    Every side start is paired with the main start of the same window number nearest to it, which
    must lie within half a UI. The skew is main minus side, so a main window that leads is negative.
    """
    side, _, side_numbers = _windows(side_starts, ui)
    main, _, main_numbers = _windows(main_starts, ui)

    worst = None
    for time, number in zip(side, side_numbers):
        partners = main[main_numbers == number]
        if not len(partners):
            raise ValueError(f"no main window {number} in the window data")
        skew = partners[np.argmin(np.abs(partners - time))] - time
        if abs(skew) > ui / 2:
            raise ValueError(f"side window {number} at {time:.6g} s has no main window within half a UI")
        if worst is None or abs(skew) > abs(worst[0]):
            worst = (skew, int(number))
    return WindowSkew(abs(worst[0]) * 1e12, worst[0] * 1e12, worst[1])


# D line settling

# Taps that read D_l, with the offset from l of the window in which each reads it
D_READS = {"c(-3)": 0, "c(-2)": 1}
SETTLE_SHARE = 0.05


def d_settle_margin(window_starts, ui, lines, share=SETTLE_SHARE):
    """Smallest time (ps) from a D line settling to within share of its step to the start of a read.

    lines maps a D line's name (D0m) to its time and differential voltage. D_l moves in window
    l-1 and holds its value until the next window l-1 starts, where the voltage is taken as the
    value's settled level. A step is a change of sign between two such levels. Where the line is
    within share of the step at the start of a read, it settled where that stay in the band
    began, and the margin is positive. Otherwise the margin is minus the time from the start of
    the read to the line's first entry into the band.
    """
    starts, _, numbers = _windows(window_starts, ui)
    if not lines:
        raise ValueError("no D lines given")

    worst = None
    for name, (t, v) in lines.items():
        kind, line = _line(name)
        if kind != "D":
            raise ValueError(f"{name} is not a D line")
        t, v = _trace(t, v)
        launches = np.flatnonzero(numbers[:-4] == (line - 1) % 4)
        if not len(launches) or starts[0] < t[0] or starts[-1] > t[-1]:
            raise ValueError(f"{name}: the waveform does not cover a whole value in the window data")

        steps = 0
        for index in launches:
            old, new = np.interp(starts[[index, index + 4]], t, v)
            if (old > 0) == (new > 0):
                continue
            steps += 1
            reads = {read: starts[index + 1 + offset] for read, offset in D_READS.items()}
            for read, margin in _settle_margins(t, v, starts[index], starts[index + 4], old, new,
                                                share, reads).items():
                if worst is None or margin < worst.margin_ps:
                    worst = Settling(margin, name, read)
        if not steps:
            raise ValueError(f"{name}: no step in the window data")
    return worst


def _settle_margins(t, v, begin, end, old, new, share, reads):
    inside = (t > begin) & (t < end)
    times = np.union1d(np.r_[begin, end, list(reads.values())], t[inside])
    error = np.abs(np.interp(times, t, v) - new) / abs(new - old) - share

    # error starts a whole step less the band above zero and ends at minus the band, so the
    # searches below always find a sample
    margins = {}
    for read, moment in reads.items():
        at = int(np.searchsorted(times, moment))
        if error[at] <= 0:
            k = np.flatnonzero(error[:at] > 0)[-1]
        else:
            k = at + np.flatnonzero(error[at:] <= 0)[0] - 1
        settled = times[k] + (times[k + 1] - times[k]) * error[k] / (error[k] - error[k + 1])
        margins[read] = float(moment - settled) * 1e12
    return margins


# Level mismatch

PAM4_VALUES = np.array([-3.0, -1.0, 1.0, 3.0])


def level_mismatch_ratio(levels):
    """R_LM of IEEE Std 802.3 from the means of PAM4 levels 0 to 3, in the order sent.

    The levels are not sorted, so an inner pair that is swapped gives a negative ratio.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"need four finite levels, got {levels}")
    v0, v1, v2, v3 = levels
    if not v3 > v0:
        raise ValueError(f"outer levels {v0:.4g} and {v3:.4g} are not in rising order")

    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def fit_levels(samples, sent, first, pre, post):
    """Level means with inter-symbol interference removed by a least-squares fit.

    samples[i] is the waveform at the sampling instant of symbol n = first + i of sent (PAM4
    levels 0 to 3). The model is the mean of the level of x[n] plus c(k, p) x[n - k] for every k
    from -pre to post but 0, with x the PAM4 value (-3, -1, 1, 3) and one coefficient set for
    each position p = n mod 4. The residual is the fit's rms error.
    """
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a flat list of finite values")
    if sent.ndim != 1 or np.any((sent < 0) | (sent > 3) | (sent != np.round(sent))):
        raise ValueError("sent levels must be a flat list of 0, 1, 2 and 3")
    if pre < 0 or post < 0:
        raise ValueError(f"cursor spans {pre} and {post} must not be negative")
    symbols = first + np.arange(len(samples))
    if first - post < 0 or symbols[-1] + pre >= len(sent):
        raise ValueError(f"symbols {first} to {symbols[-1]} need sent symbols {first - post} "
                         f"to {symbols[-1] + pre}, {len(sent)} were sent")

    sent = sent.astype(int)
    levels = sent[symbols]
    _levels(levels)
    values = PAM4_VALUES[sent]
    offsets = [k for k in range(-pre, post + 1) if k]
    columns = [(levels == level).astype(float) for level in range(4)]
    for position in range(4):
        here = symbols % 4 == position
        columns += [np.where(here, values[symbols - k], 0.0) for k in offsets]
    matrix = np.column_stack(columns)

    coefficients, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"{len(samples)} samples leave the fit's {matrix.shape[1]} coefficients "
                         f"undetermined (rank {rank})")
    residual = float(np.sqrt(np.mean((samples - matrix @ coefficients) ** 2)))
    means = tuple(float(value) for value in coefficients[:4])
    return LevelFit(means, level_mismatch_ratio(means), residual, len(samples))


# Netlist

def braced_nodes(listing):
    """Return (device, node) for every node in braces in an ngspice `listing expand`.

    ngspice 45 turns a node that is named like a .param, late in a long subcircuit call, into
    a node of its own called {name} that nothing drives. Model cards are skipped.
    """
    found = []
    seen = False
    for line in listing:
        body = line.split(" : ", 1)[1] if " : " in line else line
        fields = body.split()
        if not fields:
            continue
        seen = True
        if fields[0].startswith(".") or fields[0].startswith("*"):
            continue
        found += [(fields[0], match.group(0)) for match in BRACED_NODE.finditer(body)]
    if not seen:
        raise ValueError("empty netlist listing")
    return found


# Device stress

def vce_max(arrays):
    """Return the largest collector-emitter voltage over the run and the device that has it."""
    if not arrays:
        raise ValueError("no devices given")
    best = None
    for device, (collector, emitter) in arrays.items():
        collector = np.asarray(collector, dtype=float)
        emitter = np.asarray(emitter, dtype=float)
        if collector.shape != emitter.shape or collector.ndim != 1 or not len(collector):
            raise ValueError(f"{device}: collector {collector.shape} and emitter {emitter.shape} differ")
        vce = collector - emitter
        if not np.all(np.isfinite(vce)):
            raise ValueError(f"{device}: collector or emitter voltage is not finite")
        if best is None or vce.max() > best.value:
            best = Peak(float(vce.max()), device)
    return best


# Model agreement

def eye_error_pct(model_mv, transistor_mv):
    """Distance of the model's eye height from the transistor lane's, in percent of the lane's."""
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise ValueError(f"{name} eye height {value!r} is not a finite number")
    if transistor_mv <= 0:
        raise ValueError(f"transistor eye height {transistor_mv} mV is closed, so no relative error exists")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


# Figures

def print_figures(figures):
    """Print one "name = value" line per figure, refusing the lot if any value is missing."""
    if not figures:
        raise ValueError("no figures to print")
    lines = [f"{name} = {_plain(name, value)}" for name, value in figures.items()]
    print("\n".join(lines))


def _plain(name, value):
    if not FIGURE_NAME.fullmatch(name):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"figure {name} has no numeric value ({value!r})")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    return format(Decimal(repr(float(value))), "f")
