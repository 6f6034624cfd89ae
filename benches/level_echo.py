#!/usr/bin/env python3
"""Pad levels of a lane record with the channel's round-trip echo fitted beside the near interference."""
import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, lanemeasure, stimulus  # noqa: E402

# The echo of the far-end receiver's capacitance reaches the pads one round trip after a symbol,
# spread over a few symbols by the channel's loss, so we fit from 3 symbols before to 4 after it.
ECHO_BEFORE = 3
ECHO_AFTER = 4
TLINE = re.compile(r"^t\S*\s.*\btd=(\S+)", re.IGNORECASE | re.MULTILINE)


class EchoFit(NamedTuple):
    levels: tuple
    ratio: float
    residual: float
    samples: int
    echo: dict


def channel_delay(path):
    """One-way delay (s) of the lossless lines in a channel deck written by model.channel."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    delays = set()
    for text in TLINE.findall(path.read_text()):
        try:
            delays.add(float(text))
        except ValueError:
            raise ValueError(f"{path}: line delay {text!r} is not a number") from None
    if not delays:
        raise ValueError(f"{path}: no lossless line with a td")
    if len(delays) != 1:
        raise ValueError(f"{path}: the lines' delays differ: {sorted(delays)}")
    delay = delays.pop()
    if not delay > 0:
        raise ValueError(f"{path}: line delay {delay} must be positive")
    return delay


def echo_span(delay, ui):
    """Symbol offsets around the round trip of a line of one-way delay."""
    if not delay > 0 or not ui > 0:
        raise ValueError(f"delay {delay} and UI {ui} must be positive")
    trip = int(np.floor(2 * delay / ui))
    return list(range(trip - ECHO_BEFORE, trip + ECHO_AFTER + 1))


def fit_with_echo(samples, sent, first, pre, post, echo):
    """lanemeasure.fit_levels' model plus one coefficient c(k) x[n - k] for every offset k in echo.

    The near terms keep a set for each position n mod 4, as in the lane's own fit. The echo
    terms take one set, since the channel does not see the selector's windows.
    """
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a flat list of finite values")
    if sent.ndim != 1 or np.any((sent < 0) | (sent > 3) | (sent != np.round(sent))):
        raise ValueError("sent levels must be a flat list of 0, 1, 2 and 3")
    echo = sorted(echo)
    if not echo or echo[0] <= post:
        raise ValueError(f"echo offsets {echo} must lie beyond the {post} symbols after each one")
    symbols = first + np.arange(len(samples))
    if first - echo[-1] < 0 or symbols[-1] + pre >= len(sent):
        raise ValueError(f"symbols {first} to {symbols[-1]} need sent symbols {first - echo[-1]} "
                         f"to {symbols[-1] + pre}, {len(sent)} were sent")

    sent = sent.astype(int)
    levels = sent[symbols]
    values = lanemeasure.PAM4_VALUES[sent]
    near = [k for k in range(-pre, post + 1) if k]
    columns = [(levels == level).astype(float) for level in range(4)]
    if not all(column.any() for column in columns):
        raise ValueError("every level must be sent within the fitted symbols")
    for position in range(4):
        here = symbols % 4 == position
        columns += [np.where(here, values[symbols - k], 0.0) for k in near]
    columns += [values[symbols - k] for k in echo]
    matrix = np.column_stack(columns)

    coefficients, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"{len(samples)} samples leave the fit's {matrix.shape[1]} coefficients "
                         f"undetermined (rank {rank})")
    residual = float(np.sqrt(np.mean((samples - matrix @ coefficients) ** 2)))
    means = tuple(float(value) for value in coefficients[:4])
    terms = {k: float(value) for k, value in zip(echo, coefficients[-len(echo):])}
    return EchoFit(means, lanemeasure.level_mismatch_ratio(means), residual, len(samples), terms)


def refit(folder):
    """The lane's pad-level fit and the fit with the echo, on a lane run's folder."""
    folder = Path(folder)
    time, waves = lanemeasure.read_wrdata(folder / "lane.dat")
    echo = echo_span(channel_delay(folder / "channel_short.spice"), lane.UI)
    _, _, levels = stimulus.lane_symbols()
    levels = np.asarray(levels)
    start = lane.SETTLE + lane.FIRST_COMPARED * lane.UI
    near = waves["v(padp)"] - waves["v(padn)"]
    pads = lanemeasure.align_and_compare(time, near, lane.UI, levels[stimulus.compared_span()], start,
                                         lane.STAGE_SEARCH)
    plain, position = lane.pad_levels(time, waves, pads, levels, start)

    # The same symbols as the lane's fit, less those whose echo source precedes the record
    first = max(lane.FIRST_COMPARED, echo[-1])
    symbols = np.arange(first, lane.FIRST_COMPARED + plain.samples)
    samples = np.interp(start + (symbols - lane.FIRST_COMPARED + position) * lane.UI, time, near)
    fitted = fit_with_echo(samples, levels, first, lane.RLM_PRE, lane.RLM_POST, echo)
    return plain, fitted, position, echo


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a lane run's folder, with lane.dat and channel_short.spice")
    args = parser.parse_args()
    try:
        plain, fitted, position, echo = refit(args.folder)
    except (ValueError, KeyError) as error:
        sys.exit(f"level_echo: {error}")
    largest = max(echo, key=lambda k: abs(fitted.echo[k]))
    print(f"# sampled at {position:.3f} UI, echo offsets {echo[0]} to {echo[-1]} symbols, largest at "
          f"{largest} ({1e3 * fitted.echo[largest]:+.2f} mV a unit); levels "
          + ", ".join(f"{1e3 * level:.1f}" for level in fitted.levels) + " mV", file=sys.stderr)
    lanemeasure.print_figures({
        "rlm_pads": plain.ratio,
        "rlm_pads_residual_mv": 1e3 * plain.residual,
        "rlm_pads_echo": fitted.ratio,
        "rlm_pads_echo_residual_mv": 1e3 * fitted.residual,
        "rlm_pads_echo_symbols": fitted.samples,
    })


if __name__ == "__main__":
    main()
