"""The link model's short-channel eye for given codes, built from the driver's block decks."""
from pathlib import Path

import numpy as np

from benches import corner_header
from model import blocks, link


def lane_symbols():
    """PAM4 levels of every symbol the lane sends (PRBS13 from its default seed, Gray-coded, in
    64-symbol words from symbol 0), and the slice of those it judges."""
    from benches import lane

    _, _, levels = lane.sent_symbols()
    return np.asarray(levels), slice(lane.FIRST_COMPARED, lane.FIRST_COMPARED + lane.COMPARED)


def pulses_for(corner, waves, static):
    """Pulses with the simulated taps; a tap at code 0 adds nothing to the eye, so its pulse is zero."""
    _, resistance, capacitance = static
    taps = {tap: waves.get(tap, np.zeros((4, 2, blocks.pulse_axis().size))) for tap in blocks.TAPS}
    return blocks.Pulses(corner, blocks.pulse_axis(), taps, None, resistance, capacitance)


def model_eye_mv(header, netlist, vcc, folder, codes, jobs=1, channel="short"):
    """The model's smallest far-end eye on the short channel, in mV, for the lane's codes and pattern.

    Runs, in folder at the corner of header, the pulse decks of the taps whose code is not zero
    and the static deck that gives the output impedance; the pattern eye needs no levels. Raises
    on any failed run or figure.
    """
    link.check_codes(codes)
    taps = [tap for tap in blocks.TAPS if codes[tap]]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_header.write_spiceinit(folder)
    waves, static = blocks.run_decks(header, netlist, vcc, folder, taps, static=(blocks.AC_SYMBOL,), jobs=jobs)
    pulses = pulses_for("lane", waves, static)
    symbols, compared = lane_symbols()
    height = link.eye_height_mv(pulses, codes, channel, symbols=symbols, compared=compared, swing=link.SWING["short"])
    if not np.isfinite(height):
        raise link.ModelError("the model's eye height is not finite")
    return height
