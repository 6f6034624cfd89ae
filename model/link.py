"""Link model: transistor pulses through the channel into the reference receiver, and COM.

The receiver and the margin follow the channel operating margin of IEEE Std 802.3-2022, Annex 93A,
with the settings of the specification. The equation numbers in the docstrings are that annex's.
We took them from the public COM reference code of IEEE 802.3 and from the PyChOpMarg
implementation, which label their steps with them, and not from the annex's own text, which was
not read. Where the annex leaves a value open, we take the Table 93A-1 settings shown in the DFE
reference-model contribution to the IEEE P802.3ck task force.

The model carries no crosstalk, so the crosstalk terms of 93A-33, 93A-34 and 93A-44 are left out
of the figure of merit and of A_ni.
"""
import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.special import erfcinv

from model import channel as channels
from model.blocks import TAPS, Pulses

# Signalling
UI = 62.5e-12
BAUD = 1 / UI
LEVELS = 4
SYMBOLS = np.array([-1.0, -1 / 3, 1 / 3, 1.0])
SYMBOL_VARIANCE = (LEVELS ** 2 - 1) / (3 * (LEVELS - 1) ** 2)

# Time grid of the model: M samples a UI over a window of SPAN_UI
SAMPLES_PER_UI = 32
SPAN_UI = 256
TIME_STEP = UI / SAMPLES_PER_UI
POINTS = SPAN_UI * SAMPLES_PER_UI
PAD_OFFSET_UI = 8
PRE_CURSORS = 16
POST_CURSORS = 200

# Far end: the bench receiver
FAR_OHMS = 100.0
FAR_CAPACITANCE = 200e-15

# Reference receiver
G_DC_DB = np.arange(-20, 1)
F_Z = 6.4e9
F_P1 = 6.4e9
F_P2 = 16e9
F_R = 0.75 * BAUD
B_MAX_FIRST = 0.85
B_MAX_REST = 0.3
DFE_TAPS = 24

# Noise, jitter and error ratio
DER = 1e-4
SNR_TX_DB = 33.0
ETA_0 = 8.2e-9          # V^2/GHz
SIGMA_RJ = 0.01         # UI
A_DD = 0.02             # UI

# FIR codes: unsigned counts of 2% steps, polarity is in the wiring
CODE_RANGE = {"m3": 3, "m2": 6, "m1": 17, "p1": 5}
SIDE_TAPS = ("m3", "m2", "m1", "p1")
TOTAL_CODES = 50
PRESETS = {
    "short": {"m3": 0, "m2": 0, "m1": 2, "0": 48, "p1": 0},
    "long": {"m3": 0, "m2": 1, "m1": 10, "0": 35, "p1": 4},
}
SWING = {"short": 0.6, "long": 1.0}


class ModelError(ValueError):
    pass


# Codes

def check_codes(codes):
    """Validate a code dict {"m3","m2","m1","0","p1"}, with code(0) = 50 - sum of the side codes."""
    if not isinstance(codes, dict) or sorted(codes) != sorted(TAPS):
        raise ModelError(f"codes must give exactly the taps {TAPS}")
    for tap in TAPS:
        if not isinstance(codes[tap], (int, np.integer)) or isinstance(codes[tap], bool):
            raise ModelError(f"code of tap {tap} is not an integer")
    for tap in SIDE_TAPS:
        if not 0 <= codes[tap] <= CODE_RANGE[tap]:
            raise ModelError(f"code of tap {tap} is outside 0..{CODE_RANGE[tap]}")
    main = TOTAL_CODES - sum(codes[tap] for tap in SIDE_TAPS)
    if codes["0"] != main:
        raise ModelError(f"code(0) must be {main}, 50 less the side codes")
    return np.array([codes[tap] for tap in TAPS], dtype=float)


def code_grid(ranges=None):
    """Every side-code combination within range (CODE_RANGE unless given), as rows over TAPS with
    code(0) filled in."""
    ranges = CODE_RANGE if ranges is None else ranges
    for tap in SIDE_TAPS:
        if not 0 <= ranges[tap] <= CODE_RANGE[tap]:
            raise ModelError(f"range of tap {tap} is outside 0..{CODE_RANGE[tap]}")
    axes = [np.arange(ranges[tap] + 1) for tap in SIDE_TAPS]
    mesh = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, len(SIDE_TAPS))
    main = TOTAL_CODES - mesh.sum(axis=1)
    return np.column_stack([mesh[:, 0], mesh[:, 1], mesh[:, 2], main, mesh[:, 3]]).astype(float)


def codes_dict(row):
    return {tap: int(round(value)) for tap, value in zip(TAPS, row)}


# Level mismatch

def level_mismatch(levels):
    """R_LM of four levels, the level separation mismatch ratio that IEEE Std 802.3 uses for PAM4."""
    if levels is None:
        raise ModelError("level mismatch needs the static levels, which were not simulated")
    levels = np.sort(np.asarray(levels, dtype=float))
    if levels.shape != (4,) or not np.all(np.isfinite(levels)) or levels[3] <= levels[0]:
        raise ModelError("level mismatch needs four finite, distinct levels")
    middle = (levels[0] + levels[3]) / 2
    es1 = (levels[1] - middle) / (levels[0] - middle)
    es2 = (levels[2] - middle) / (levels[3] - middle)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


# Frequency grid and transfer functions

def frequency():
    return np.fft.rfftfreq(POINTS, TIME_STEP)


def ctle(f, g_dc_db):
    """H_ctf(f) = (g_DC + j f/f_z) / ((1 + j f/f_p1)(1 + j f/f_p2)), 93A-22.

    Where an edition's 93A-22 carries a second, low-frequency stage (g_DC2 at f_LF), that stage is
    left out, which is the same as g_DC2 = 0 dB.
    """
    g_dc = 10 ** (g_dc_db / 20)
    return (g_dc + 1j * f / F_Z) / ((1 + 1j * f / F_P1) * (1 + 1j * f / F_P2))


def noise_filter(f):
    """H_r(f), the fourth-order Butterworth receiver filter with f_r = 0.75 f_b, 93A-20."""
    x = f / F_R
    return 1 / (1 - 3.414214 * x ** 2 + x ** 4 + 2.613126j * (x - x ** 3))


def receiver(f, g_dc_db):
    return ctle(f, g_dc_db) * noise_filter(f)


@functools.lru_cache(maxsize=None)
def noise_variance(g_dc_db):
    """sigma_N^2 = eta_0 times the integral of |H_r(f) H_ctf(f)|^2 over f in GHz, 93A-35.

    The integral stops at 20 f_r, where |H_r| is down by 104 dB.
    """
    f = np.linspace(0, 20 * F_R, 200001)
    gain = np.abs(receiver(f, g_dc_db)) ** 2
    return ETA_0 * np.trapezoid(gain, f / 1e9)


def line_transfer(network, f, output_resistance, output_capacitance, load_ohms):
    """Far-end voltage over the pad voltage that the driver gave into load_ohms, one leg.

    The driver is its Norton source behind the measured output impedance: the pad pulse into the
    bench load fixes the source current, which then drives the channel's input impedance. The far
    end is 100 ohm differential with 200 fF a leg, so each leg sees 50 ohm parallel to 200 fF.
    """
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    far = 1 / (2 / FAR_OHMS + 1j * omega * FAR_CAPACITANCE)
    admittance_in = (c * far + d) / (a * far + b)
    through = far / (a * far + b)
    driver = 2 / output_resistance + 1j * omega * output_capacitance
    bench = 2 / load_ohms
    return (driver + bench) / (driver + admittance_in) * through


@functools.lru_cache(maxsize=None)
def _channel(name):
    network = channels.network(name)
    return network, channels.line_delay(network)


def channel_transfer(name, pulses):
    """The transfer of a named channel, with its bulk delay taken out, on the model's grid.

    Above the channel's 40 GHz table the transfer is taken as zero.

    This stands in for the annex's terminated channel (93A-18) with its device package models
    (93A.1.2). The source is the driver's own output impedance and the load the bench receiver of
    the specification, so no package, R_d or C_d of Table 93A-1 is added.
    """
    if name not in channels.CHANNELS:
        raise ModelError(f"unknown channel {name!r}, expected one of {', '.join(channels.CHANNELS)}")
    network, delay = _channel(name)
    table = line_transfer(network, network.f, pulses.output_resistance, pulses.output_capacitance,
                          pulses.load_ohms)
    table = table * np.exp(2j * np.pi * network.f * delay)
    f = frequency()
    inside = f <= network.f[-1]
    transfer = np.zeros(f.size, dtype=complex)
    transfer[inside] = (np.interp(f[inside], network.f, table.real)
                        + 1j * np.interp(f[inside], network.f, table.imag))
    return transfer


def through_transfer(pulses):
    """A lossless, matched channel with no far-end capacitance: the pad pulse arrives unchanged."""
    return np.ones(frequency().size, dtype=complex)


# Pulses on the model's grid

def pad_spectra(pulses, bit=None):
    """Spectra of each tap's pulse per code, one row a line: shape (taps, 4, bins).

    bit None takes the symbol pulse, 0 the msb pulse and 1 the lsb pulse.

    The pad pulses are placed PAD_OFFSET_UI into the window, so time on the model grid is the
    pulses' own time plus that offset.
    """
    if not isinstance(pulses, Pulses):
        raise ModelError("pulses must be the Pulses that model.blocks gives")
    grid = (np.arange(POINTS) - PAD_OFFSET_UI * SAMPLES_PER_UI) * TIME_STEP
    spectra = []
    for tap in TAPS:
        wave = pulses.symbol_pulse(tap) if bit is None else pulses.taps[tap][:, bit]
        resampled = np.array([np.interp(grid, pulses.time, row, left=0.0, right=0.0) for row in wave])
        spectra.append(np.fft.rfft(resampled, axis=-1))
    return np.array(spectra)


def tap_pulses(pulses, transfer, g_dc_db=None, bit=None):
    """Each tap's pulse per code at the far end, or after the receiver when g_dc_db is given.

    With the receiver this is the pulse at the sampler of 93A-24 for each tap alone. In place of
    the annex's 1 UI rectangle through the transmitter filter H_t (93A-46), each tap's transistor
    pulse at the pads goes in, so the driver's own edges and settling are in the pulse.
    """
    spectra = pad_spectra(pulses, bit) * transfer
    if g_dc_db is not None:
        spectra = spectra * receiver(frequency(), g_dc_db)
    return np.fft.irfft(spectra, n=POINTS, axis=-1)


def combine(basis, code_rows):
    """h = sum over taps of code(k) times tap k's pulse: (combos, lines, time) from (taps, lines, time).

    This is the transmitter FIR of 93A-21, with each coefficient a tap's own transistor pulse
    scaled by its code, in place of an ideal delay line with exact weights.
    """
    code_rows = np.atleast_2d(code_rows)
    taps, lines, points = basis.shape
    return (code_rows @ basis.reshape(taps, -1)).reshape(len(code_rows), lines, points)


# Sampling point and DFE

def b_max():
    return np.array([B_MAX_FIRST] + [B_MAX_REST] * (DFE_TAPS - 1))


def mueller_muller(mean_pulse):
    """Sample index t_s of each pulse, where h(t_s - T) = h(t_s + T) - b(1) h(t_s), 93A-25.

    b(1) is h(t_s + T)/h(t_s) limited to b_max(1), as in 93A-26.

    mean_pulse is (combinations, points) and must reach 2 UI before and 1.5 UI after its peak.
    The search runs from one UI before the peak to half a UI after it. Where the criterion is zero
    over a stretch (no precursor at all), the latest such point is taken; where it never changes
    sign, the point nearest to zero.
    """
    mean_pulse = np.atleast_2d(mean_pulse)
    count, points = mean_pulse.shape
    m = SAMPLES_PER_UI
    offsets = np.arange(-m, m // 2 + 1)
    peak = np.clip(np.argmax(mean_pulse, axis=1), 2 * m, points - 1 - m - m // 2)
    index = peak[:, None] + offsets[None, :]
    rows = np.arange(count)[:, None]
    main = mean_pulse[rows, index]
    before = mean_pulse[rows, index - m]
    after = mean_pulse[rows, index + m]
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.clip(np.where(main > 0, after / main, 0.0), -B_MAX_FIRST, B_MAX_FIRST)
    criterion = before - (after - first * main)

    scale = np.abs(main).max(axis=1, keepdims=True)
    settled = criterion <= 1e-9 * scale
    last = np.where(settled.any(axis=1), offsets.size - 1 - np.argmax(settled[:, ::-1], axis=1), -1)
    choice = np.where(last >= 0, last, np.argmin(np.abs(criterion), axis=1))

    # Take the neighbour after the crossing where it lies closer to zero
    rows = np.arange(count)
    after_crossing = np.minimum(choice + 1, offsets.size - 1)
    closer = (last >= 0) & (np.abs(criterion[rows, after_crossing]) < np.abs(criterion[rows, choice]))
    choice = np.where(closer, after_crossing, choice)
    return peak + offsets[choice]


def cursor_offsets():
    return np.arange(-PRE_CURSORS, POST_CURSORS + 1)


def sampled(pulse, sample_index, shift=0):
    """h(t_s + nT + shift) for n in cursor_offsets(): (combos, lines, cursors) for one sample index each."""
    pulse = np.asarray(pulse)
    index = (sample_index[:, None] + cursor_offsets()[None, :] * SAMPLES_PER_UI + shift) % POINTS
    rows = np.arange(len(pulse))[:, None, None]
    lines = np.arange(pulse.shape[1])[None, :, None]
    return pulse[rows, lines, index[:, None, :]]


def rotate_lines(per_line):
    """Interference seen by a symbol on line l: cursor n comes from the symbol n earlier, on line l - n.

    per_line[k, l, n] is line l's own pulse at cursor n; the result holds w[k, l, n] = per_line[k, (l - n) mod 4, n].
    """
    lines = per_line.shape[1]
    n = cursor_offsets()
    source = (np.arange(lines)[:, None] - n[None, :]) % lines
    return per_line[:, source, np.arange(n.size)[None, :]]


def dfe_coefficients(mean_cursors):
    """b(n) = h(n)/h(0) limited to +-b_max(n), zero forcing for n = 1..N_b, 93A-26."""
    zero = PRE_CURSORS
    main = mean_cursors[:, zero]
    ratio = mean_cursors[:, zero + 1:zero + 1 + DFE_TAPS] / main[:, None]
    return np.clip(ratio, -b_max(), b_max())


@dataclass
class Interference:
    """Cursor values after the DFE for a symbol on each line, with what the noise terms need."""
    signal: np.ndarray        # h(t_s) per combination and line
    residual: np.ndarray      # interference cursors, main cursor set to zero
    slope: np.ndarray         # h_J(n), V/UI
    sample_index: np.ndarray
    dfe: np.ndarray


def gather(basis, code_rows, sample_index, shift=0):
    """Each line's own pulse at t_s + nT + shift for n in cursor_offsets(): (combinations, lines, cursors)."""
    taps, lines, _ = basis.shape
    offsets = cursor_offsets() * SAMPLES_PER_UI + shift
    result = np.empty((len(code_rows), lines, offsets.size))
    # combinations share a handful of sampling points, so each group is one matrix product
    for value in np.unique(sample_index):
        rows = sample_index == value
        picked = basis[:, :, (value + offsets) % POINTS].reshape(taps, -1)
        result[rows] = (code_rows[rows] @ picked).reshape(-1, lines, offsets.size)
    return result


def interference(basis, code_rows):
    """Sampling point from the mean of the four lines, then each line's cursors after the DFE.

    basis is each tap's pulse per code, (taps, lines, points); code_rows holds one code row a
    combination. Only a window of eight UI around the peak is combined in full.

    The residual is that of 93A-27: h(n) - b(n) h(0) for n = 1..N_b, h(n) elsewhere, and zero at
    the main cursor. The slopes h_J(n) are the central differences of 93A-28, over T/M either side
    of t_s + nT. The annex has one pulse. Here t_s, b(n) and the h(0) that the DFE scales come from
    the mean of the four lines, and each line keeps its own cursors, so a tap that reads the wrong
    line shows in COM (design review R8).
    """
    code_rows = np.atleast_2d(np.asarray(code_rows, dtype=float))
    m = SAMPLES_PER_UI
    mean_basis = basis.mean(axis=1)
    centre = int(np.argmax(code_rows.mean(axis=0) @ mean_basis))
    window = (centre + np.arange(-4 * m, 4 * m + 1)) % POINTS
    sample_index = window[mueller_muller(code_rows @ mean_basis[:, window])]

    own = gather(basis, code_rows, sample_index)
    cursors = rotate_lines(own)
    mean_cursors = own.mean(axis=1)
    dfe = dfe_coefficients(mean_cursors)

    zero = PRE_CURSORS
    residual = cursors.copy()
    residual[:, :, zero + 1:zero + 1 + DFE_TAPS] -= (dfe * mean_cursors[:, zero:zero + 1])[:, None, :]
    signal = cursors[:, :, zero].copy()
    residual[:, :, zero] = 0.0

    # h_J(n) = (h(t_s + nT + T/M) - h(t_s + nT - T/M)) / (2/M), Annex 93A.1.6
    later = rotate_lines(gather(basis, code_rows, sample_index, +1))
    earlier = rotate_lines(gather(basis, code_rows, sample_index, -1))
    slope = (later - earlier) / (2 / SAMPLES_PER_UI)
    return Interference(signal, residual, slope, sample_index, dfe)


# Figure of merit and COM

def transmitter_variance(signal):
    """sigma_TX^2 = h(t_s)^2 10^(-SNR_TX/10), 93A-30.

    h(t_s) is the line's own cursor at the sampling point, after the receiver filter and the CTLE.
    """
    return signal ** 2 * 10 ** (-SNR_TX_DB / 10)


def variances(found, g_dc_db):
    """sigma_TX^2, sigma_ISI^2, sigma_J^2 and sigma_N^2 per combination and line, the terms of 93A-36.

    With sigma_X^2 = (L^2 - 1) / (3 (L - 1)^2) of 93A-29:
    sigma_TX^2 as in transmitter_variance, 93A-30.
    sigma_ISI^2 = sigma_X^2 times the sum of h_ISI(n)^2, 93A-31.
    sigma_J^2 = (A_DD^2 + sigma_RJ^2) sigma_X^2 times the sum of h_J(n)^2, 93A-32.
    sigma_N^2 as in noise_variance, 93A-35.
    """
    tx = transmitter_variance(found.signal)
    isi = SYMBOL_VARIANCE * np.sum(found.residual ** 2, axis=-1)
    jitter = SYMBOL_VARIANCE * (A_DD ** 2 + SIGMA_RJ ** 2) * np.sum(found.slope ** 2, axis=-1)
    noise = np.full_like(tx, noise_variance(float(g_dc_db)))
    return tx, isi, jitter, noise


def signal_amplitude(found, rlm):
    """A_s = R_LM h(t_s) / (L - 1) of 93A.1.6, with R_LM from the driver's own static levels."""
    return rlm * found.signal / (LEVELS - 1)


def figure_of_merit(found, g_dc_db, rlm):
    """FOM = 10 log10(A_s^2 / (sigma_TX^2 + sigma_ISI^2 + sigma_J^2 + sigma_N^2)) per line, 93A-36.

    93A-36 also carries sigma_XT^2, which is zero here (no crosstalk).
    """
    amplitude = signal_amplitude(found, rlm)
    total = sum(variances(found, g_dc_db))
    with np.errstate(divide="ignore", invalid="ignore"):
        fom = 10 * np.log10(np.where(amplitude > 0, amplitude ** 2 / total, 0.0))
    return np.where(amplitude > 0, fom, -np.inf)


def interference_pdf(cursors, step):
    """Distribution of the sum over n of h(n) x(n), x uniform over the four levels, on a grid of step volts.

    This is the interference distribution of 93A.1.7.1. Each cursor takes the values
    h(n) (2l/(L - 1) - 1), l = 0..L-1, with equal probability (93A-39), and the cursors'
    distributions are convolved (93A-40). Each cursor is rounded to the grid. Returns the grid and
    the probabilities.
    """
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not np.all(np.isfinite(cursors)) or not step > 0:
        raise ModelError("interference needs a row of finite cursors and a positive step")
    shifts = np.rint(cursors[:, None] * SYMBOLS[None, :] / step).astype(int)
    shifts = shifts[np.any(shifts != 0, axis=1)]
    width = int(np.abs(shifts).max(axis=1).sum()) if shifts.size else 0
    pdf = np.zeros(2 * width + 1)
    pdf[width] = 1.0
    for row in shifts:
        pdf = 0.25 * (np.roll(pdf, row[0]) + np.roll(pdf, row[1]) + np.roll(pdf, row[2]) + np.roll(pdf, row[3]))
    return (np.arange(pdf.size) - width) * step, pdf


def jitter_pdf(slope, step):
    """p_DD, the dual-Dirac jitter distribution of 93A.1.7.2.

    It is built by the procedure of 93A.1.7.1 with h(n) replaced by A_DD h_J(n), so each jitter
    cursor takes the four levels of 93A-39 and the cursors' distributions are convolved.
    """
    return interference_pdf(A_DD * np.asarray(slope, dtype=float), step)


def gaussian_sigma(signal, slope, g_dc_db):
    """sigma_G = (sigma_TX^2 + sigma_RJ^2 sigma_X^2 (sum of h_J(n)^2) + sigma_N^2)^(1/2), 93A-41."""
    random_jitter = SIGMA_RJ ** 2 * SYMBOL_VARIANCE * np.sum(np.asarray(slope) ** 2)
    return math.sqrt(transmitter_variance(signal) + random_jitter + noise_variance(float(g_dc_db)))


def gaussian_pdf(sigma, step):
    """p_G(y), the zero-mean Gaussian of sigma_G on the grid, 93A-42, out to 8 sigma either side."""
    reach = int(np.ceil(8 * sigma / step)) + 1
    grid = (np.arange(2 * reach + 1) - reach) * step
    pdf = np.exp(-0.5 * (grid / sigma) ** 2)
    return grid, pdf / pdf.sum()


def total_pdf(residual, slope, sigma, step):
    """Distribution of interference and noise on a grid of step volts, and the grid.

    The noise is p_n = p_G convolved with p_DD (93A-43), and the interference is convolved with it
    as in 93A-45. Every part is centred on zero with an odd number of points, so the result is too.
    """
    _, isi = interference_pdf(residual, step)
    _, gaussian = gaussian_pdf(sigma, step)
    _, dual_dirac = jitter_pdf(slope, step)
    pdf = np.convolve(isi, np.convolve(gaussian, dual_dirac))
    pdf /= pdf.sum()
    return (np.arange(pdf.size) - (pdf.size - 1) // 2) * step, pdf


def noise_amplitude(residual, slope, sigma, step):
    """A_ni: the value that interference and noise exceed downward with probability DER.

    A_ni is read where the cumulative distribution of total_pdf (93A-37) reaches DER_0.
    """
    grid, pdf = total_pdf(residual, slope, sigma, step)
    index = int(np.searchsorted(np.cumsum(pdf), DER))
    return -grid[index]


def com_of_cursors(signal, residual, slope, g_dc_db, rlm):
    """COM = 20 log10(A_s / A_ni) for one line's cursors, 93A-1."""
    amplitude = rlm * signal / (LEVELS - 1)
    if not amplitude > 0:
        return -math.inf
    sigma = gaussian_sigma(signal, slope, g_dc_db)
    return 20 * math.log10(amplitude / noise_amplitude(residual, slope, sigma, amplitude / 2000))


def gaussian_com(amplitude, sigma):
    """COM of a pulse with no interference and Gaussian noise alone, in closed form."""
    return 20 * math.log10(amplitude / (sigma * math.sqrt(2) * erfcinv(2 * DER)))


# Public entry points

@dataclass
class Result:
    codes: dict
    com_db: float
    g_dc_db: float
    fom_db: float
    line_com_db: tuple
    sample_index: int
    dfe: np.ndarray


def _evaluate(basis, code_rows, g_dc_db, rlm):
    found = interference(basis, code_rows)
    fom = figure_of_merit(found, g_dc_db, rlm)
    return found, fom.min(axis=1)


def _finish(basis, row, g_dc_db, rlm):
    found, fom = _evaluate(basis, row[None, :], g_dc_db, rlm)
    lines = tuple(com_of_cursors(found.signal[0, line], found.residual[0, line], found.slope[0, line],
                                 g_dc_db, rlm)
                  for line in range(found.signal.shape[1]))
    return Result(codes_dict(row), min(lines), float(g_dc_db), float(fom[0]), lines,
                  int(found.sample_index[0]), found.dfe[0])


def _transfer(channel, pulses):
    if not isinstance(pulses, Pulses):
        raise ModelError("pulses must be the Pulses that model.blocks gives")
    if isinstance(channel, str):
        return channel_transfer(channel, pulses)
    transfer = np.asarray(channel)
    if transfer.shape != (frequency().size,) or not np.all(np.isfinite(transfer)):
        raise ModelError("a channel is a name or a transfer on the model's frequency grid")
    return transfer


def evaluate(pulses, channel, codes):
    """COM of fixed codes, with g_DC chosen by the figure of merit."""
    row = check_codes(codes)
    transfer = _transfer(channel, pulses)
    rlm = level_mismatch(pulses.levels)
    best = None
    for g_dc_db in G_DC_DB:
        basis = tap_pulses(pulses, transfer, g_dc_db)
        _, fom = _evaluate(basis, row[None, :], g_dc_db, rlm)
        if best is None or fom[0] > best[0]:
            best = (fom[0], g_dc_db, basis)
    return _finish(best[2], row, best[1], rlm)


def search(pulses, channel, chunk=1024, ranges=None):
    """Full grid of the FIR codes (within ranges, CODE_RANGE unless given) and g_DC; the best
    worst-line figure of merit wins.

    93A.1.6 sets the equaliser where FOM (93A-36) is largest. With four lines we take the
    largest of each combination's worst line.
    """
    transfer = _transfer(channel, pulses)
    rlm = level_mismatch(pulses.levels)
    grid = code_grid(ranges)
    best = None
    for g_dc_db in G_DC_DB:
        basis = tap_pulses(pulses, transfer, g_dc_db)
        for start in range(0, len(grid), chunk):
            rows = grid[start:start + chunk]
            _, fom = _evaluate(basis, rows, g_dc_db, rlm)
            index = int(np.argmax(fom))
            if best is None or fom[index] > best[0]:
                best = (fom[index], g_dc_db, rows[index], basis)
    return _finish(best[3], best[2], best[1], rlm)


def com_db(pulses, channel, codes):
    """COM in dB of the given codes on a channel ("short", "long"), best g_DC inside."""
    return evaluate(pulses, channel, codes).com_db


def grid_search(pulses, channel):
    """Best codes by a full grid search, and their COM in dB: (codes, com_db)."""
    result = search(pulses, channel)
    return result.codes, result.com_db


# Far-end eye without a receiver, for the transistor comparison

def _swing(channel, swing):
    if swing is not None:
        return swing
    return SWING.get(channel, 1.0) if isinstance(channel, str) else 1.0


def far_end_pulses(pulses, channel, codes, swing=None, bit=None):
    """Far-end pulse of each line for given codes: (time, (4, points)).

    time is that of the pad pulses. swing scales every tail, and defaults to the preset of the
    channel: 0.6 on the short channel, whose preset runs the tails at 60% of full swing.
    """
    row = check_codes(codes)
    basis = tap_pulses(pulses, _transfer(channel, pulses), bit=bit)
    time = (np.arange(POINTS) - PAD_OFFSET_UI * SAMPLES_PER_UI) * TIME_STEP
    return time, _swing(channel, swing) * combine(basis, row[None, :])[0]


def _phases(reference):
    """Sample indices of the 32 phases of the UI centred on the peak of the mean pulse."""
    return int(np.argmax(reference)) - SAMPLES_PER_UI // 2 + np.arange(SAMPLES_PER_UI)


def worst_case_eyes(per_line, levels=None):
    """Heights of the three eyes at the best phase, with the worst interference of any pattern.

    Each eye is the gap between its two levels (the measured levels, scaled to the pulse), less
    twice the sum of every interfering cursor's magnitude.
    """
    relative = _relative_levels(levels)
    best = None
    for index in _phases(per_line.mean(axis=0)):
        cursors = rotate_lines(sampled(per_line[None], np.array([index])))[0]
        main = cursors[:, PRE_CURSORS]
        spread = np.abs(np.delete(cursors, PRE_CURSORS, axis=1)).sum(axis=1)
        heights = (main[:, None] * np.diff(relative)[None, :] - 2 * spread[:, None]).min(axis=0)
        if best is None or heights.min() > best.min():
            best = heights
    return best


def _relative_levels(levels):
    if levels is None:
        return SYMBOLS.copy()
    levels = np.asarray(levels, dtype=float)
    middle = (levels[0] + levels[3]) / 2
    return (levels - middle) / ((levels[3] - levels[0]) / 2)


def pattern_eyes(msb, lsb, symbols, first_line=0, compared=None):
    """Heights of the three eyes at the best phase for a pattern of PAM4 levels 0..3.

    msb and lsb are the far-end bit pulses of each line, (4, points). Symbol p rides line
    (first_line + p) mod 4. Without compared the sequence repeats, so every symbol has a full
    history. With compared (a slice of positions) only those symbols are judged, and the
    sequence is sent once: before its first symbol and after its last the lines carry level 0.
    """
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size < 8 or np.any((symbols < 0) | (symbols > 3) | (symbols != np.round(symbols))):
        raise ModelError("a pattern is a flat list of at least 8 PAM4 levels 0..3")
    symbols = symbols.astype(int)
    count = symbols.size
    position = np.arange(count)
    if compared is not None:
        position = position[compared]
    judged = symbols[position]
    if position.size < 8 or set(judged.tolist()) != {0, 1, 2, 3}:
        raise ModelError("the judged symbols must be at least 8 and hold all four levels")
    n = cursor_offsets()
    source = position[:, None] - n[None, :]
    if compared is None:
        source %= count
    sent = (source >= 0) & (source < count)
    source = np.clip(source, 0, count - 1)
    bits = np.stack([symbols >> 1, symbols & 1])[:, source] * sent
    line = (first_line + source) % 4
    best = None
    for index in _phases((msb + lsb).mean(axis=0)):
        value = np.zeros(position.size)
        for bit, pulse in enumerate((msb, lsb)):
            cursors = sampled(pulse[None], np.array([index]))[0]
            value += (bits[bit] * cursors[line, np.arange(n.size)[None, :]]).sum(axis=1)
        heights = np.array([value[judged == level + 1].min() - value[judged == level].max() for level in range(3)])
        if best is None or heights.min() > best.min():
            best = heights
    return best


def eye_height_mv(pulses, codes, channel="short", symbols=None, swing=None, first_line=0, compared=None):
    """Smallest of the three far-end eyes in mV for given codes, at the best sampling phase.

    With symbols (PAM4 levels 0..3, as the lane sends them) the eye is that of the pattern,
    built from each line's msb and lsb pulses: periodic, or sent once with only the compared
    positions judged. Without symbols it is the worst case of any pattern. swing defaults to
    the short preset's 60% on the short channel.
    """
    if symbols is None:
        if pulses.levels is None:
            raise ModelError("the worst-case eye needs the static levels, which were not simulated")
        _, per_line = far_end_pulses(pulses, channel, codes, swing)
        return 1e3 * float(worst_case_eyes(per_line, pulses.levels).min())
    _, msb = far_end_pulses(pulses, channel, codes, swing, bit=0)
    _, lsb = far_end_pulses(pulses, channel, codes, swing, bit=1)
    return 1e3 * float(pattern_eyes(msb, lsb, symbols, first_line, compared).min())


# Bathtub

def error_probability(residual, slope, sigma, amplitude, step):
    """Probability that interference and noise reach -amplitude, where a decision fails."""
    grid, pdf = total_pdf(residual, slope, sigma, step)
    return float(pdf[grid <= -amplitude].sum())


def bathtub(pulses, channel, result, offsets=range(-SAMPLES_PER_UI // 2, SAMPLES_PER_UI // 2 + 1)):
    """Worst-line error probability against the sampling offset (UI), receiver held as result set it.

    At each offset every term is taken at the moved sampling point, h(t_s) of 93A-30 included.
    """
    transfer = _transfer(channel, pulses)
    rlm = level_mismatch(pulses.levels)
    row = check_codes(result.codes)[None, :]
    basis = tap_pulses(pulses, transfer, result.g_dc_db)
    centre = np.array([result.sample_index])
    mean_main = gather(basis, row, centre).mean(axis=1)[0, PRE_CURSORS]
    zero = PRE_CURSORS
    moments, worst = [], []
    for offset in offsets:
        index = centre + offset
        cursors = rotate_lines(gather(basis, row, index))[0]
        slope = (rotate_lines(gather(basis, row, index, +1)) - rotate_lines(gather(basis, row, index, -1)))[0]
        slope = slope / (2 / SAMPLES_PER_UI)
        probabilities = []
        for line in range(cursors.shape[0]):
            residual = cursors[line].copy()
            residual[zero + 1:zero + 1 + DFE_TAPS] -= result.dfe * mean_main
            signal = residual[zero]
            amplitude = rlm * signal / (LEVELS - 1)
            residual[zero] = 0.0
            if amplitude <= 0:
                probabilities.append(1.0)
                continue
            sigma = gaussian_sigma(signal, slope[line], result.g_dc_db)
            probabilities.append(error_probability(residual, slope[line], sigma, amplitude, amplitude / 500))
        moments.append(offset / SAMPLES_PER_UI)
        worst.append(max(probabilities))
    return np.array(moments), np.array(worst)


def plot_bathtub(moments, probability, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogy(moments, np.clip(probability, 1e-16, 1), color="tab:blue")
    axes.axhline(DER, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("sampling offset from the Mueller-Muller point (UI)")
    axes.set_ylabel("error probability, worst line")
    axes.set_ylim(1e-16, 1)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
