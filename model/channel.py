"""Channel models of the link: RLGC lines with skin and dielectric loss, and their ngspice form."""
import argparse
import functools
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

C0 = 299792458.0
Z0 = 50.0
F_STEP = 10e6
F_MAX = 40e9
F_LOSS = 8e9

# Pulse check stimulus
UI = 62.5e-12
EDGE = 15e-12
PULSE_START = 100e-12
TIME_STEP = 1e-12
SETTLE = 3e-9

# Vector fit order
POLES_REAL = 2
POLES_COMPLEX = 8


@dataclass(frozen=True)
class Channel:
    name: str
    about: str
    loss_db: float       # insertion loss at F_LOSS
    eps_eff: float       # effective permittivity at F_LOSS
    tan_delta: float
    rdc: float           # ohm/m
    rs: float            # ohm/(m sqrt(Hz))


# Rdc is copper of the trace cross-section. Rs includes the return planes and a
# roughness allowance, about 104 ohm/m (short) and 76 ohm/m (long) at 1 GHz.
CHANNELS = {
    "short": Channel("short", "chip-to-module host trace, FR-4-class stripline, 5 mil, half-ounce copper",
                     6.0, 4.0, 0.018, 7.7, 3.3e-3),
    "long": Channel("long", "backplane, low-loss laminate stripline, 7 mil, one-ounce copper",
                    16.0, 3.5, 0.005, 2.8, 2.4e-3),
}


def channel(name):
    if name not in CHANNELS:
        raise ValueError(f"unknown channel {name!r}, expected one of {', '.join(CHANNELS)}")
    return CHANNELS[name]


def frequency():
    count = int(round(F_MAX / F_STEP))
    return skrf.Frequency.from_f(np.arange(count + 1) * F_STEP, unit="Hz")


# Per-metre constants

def rlgc(line, f):
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError("rlgc needs frequencies above DC")
    omega = 2 * np.pi * f

    external = Z0 * np.sqrt(line.eps_eff) / C0
    capacitance_ref = np.sqrt(line.eps_eff) / (Z0 * C0)

    resistance = line.rdc + line.rs * np.sqrt(f)

    # The skin effect adds an internal reactance equal to its resistance, which
    # keeps the line causal and gives the fit a minimum-phase remainder.
    inductance = external + line.rs * np.sqrt(f) / omega

    # A loss tangent that stays constant over frequency is causal only if the
    # permittivity falls as f^(-2 delta / pi), so C follows that power law.
    exponent = 2 * np.arctan(line.tan_delta) / np.pi
    capacitance = capacitance_ref * (f / F_LOSS) ** (-exponent)
    conductance = omega * capacitance * line.tan_delta

    return resistance, inductance, conductance, capacitance


def line_network(line, length):
    grid = frequency()
    upper = skrf.Frequency.from_f(grid.f[1:], unit="Hz")
    resistance, inductance, conductance, capacitance = rlgc(line, upper.f)
    media = skrf.media.DistributedCircuit(upper, z0_port=Z0, R=resistance, L=inductance,
                                          G=conductance, C=capacitance)
    network = media.line(length, "m")
    network.name = line.name

    # At DC the line is its series resistance
    series = line.rdc * length
    through = 2 * Z0 / (2 * Z0 + series)
    reflect = series / (2 * Z0 + series)
    return network.extrapolate_to_dc(dc_sparam=[[reflect, through], [through, reflect]])


def loss_db(network, f=F_LOSS):
    index = np.flatnonzero(np.isclose(network.f, f, rtol=0, atol=1.0))
    if index.size != 1:
        raise ValueError(f"{f:g} Hz is not on the frequency grid")
    return -20 * np.log10(abs(network.s[index[0], 1, 0]))


@functools.lru_cache(maxsize=None)
def length(name):
    line = channel(name)
    return brentq(lambda metres: loss_db(line_network(line, metres)) - line.loss_db, 0.01, 5.0, xtol=1e-7)


def network(name):
    return line_network(channel(name), length(name))


# Delay-free part and its vector fit

def line_delay(network):
    # Take the smallest group delay in the band, so the remainder keeps a
    # positive delay everywhere and stays causal.
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    group_delay = -np.gradient(phase, 2 * np.pi * network.f)
    return group_delay[1:].min()


def delay_free(network, delay):
    s = np.asarray(network.s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != len(network.f):
        raise ValueError("expected a 2-port with one S-matrix per frequency")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters contain NaN or infinity")

    # Reflections of the bare line are dropped, so the model is matched to 50 ohm.
    # Its S11 stays below -19 dB, and below -35 dB above 1 GHz.
    through = s[:, 1, 0] * np.exp(2j * np.pi * network.f * delay)
    matched = np.zeros_like(s)
    matched[:, 1, 0] = through
    matched[:, 0, 1] = through
    return skrf.Network(frequency=network.frequency, s=matched, z0=Z0, name=f"{network.name}_delay_free")


@functools.lru_cache(maxsize=None)
def fit(name):
    line = network(name)
    delay = line_delay(line)
    target = delay_free(line, delay)

    model = VectorFitting(target)
    model.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX, init_pole_spacing="log",
                     fit_constant=False, enforce_dc=False)
    model.passivity_enforce()
    if not model.is_passive():
        raise RuntimeError(f"fit of channel {name} is not passive")

    error = np.abs(model.get_model_response(1, 0, target.f) - target.s[:, 1, 0]).max()
    return model, delay, error


# ngspice form

def _number(value):
    return f"{value:.12e}"


def _fitted_subcircuit(model, title):
    # States are scaled by |pole| so that their node voltages follow the signal
    # and stay inside ngspice's tolerances. skrf's writer puts them on 1 F
    # capacitors, near 1e-12 V.
    if np.any(model.proportional_coeff) or np.any(model.constant_coeff):
        raise ValueError("writer expects a strictly proper fit")
    ports = ("near", "far")
    root = np.sqrt(Z0)
    text = [f".subckt {title} near far"]

    for i, port in enumerate(ports):
        text.append(f"* port {port}")
        text.append(f"vsense{i + 1} {port} s{i + 1} 0")
        text.append(f"rport{i + 1} s{i + 1} 0 {Z0:g}")
        for j in range(len(ports)):
            residues = model.residues[i * len(ports) + j]
            if not np.any(residues):
                continue
            for k, (pole, residue) in enumerate(zip(model.poles, residues)):
                gain = 2 / root * residue / abs(pole)
                if pole.imag == 0:
                    text.append(f"gout{k + 1}_{i + 1}{j + 1} 0 s{i + 1} x{k + 1}_{j + 1} 0 "
                                f"{_number(gain.real)}")
                else:
                    text.append(f"gout{k + 1}re_{i + 1}{j + 1} 0 s{i + 1} x{k + 1}re_{j + 1} 0 "
                                f"{_number(gain.real)}")
                    text.append(f"gout{k + 1}im_{i + 1}{j + 1} 0 s{i + 1} x{k + 1}im_{j + 1} 0 "
                                f"{_number(gain.imag)}")

    for j, port in enumerate(ports):
        text.append(f"* states driven by the incident wave at {port}")
        for k, pole in enumerate(model.poles):
            size = abs(pole)
            capacitance = _number(1 / size)
            resistance = _number(size / -pole.real)
            if pole.imag == 0:
                node = f"x{k + 1}_{j + 1}"
                text += [
                    f"c{k + 1}_{j + 1} {node} 0 {capacitance}",
                    f"r{k + 1}_{j + 1} {node} 0 {resistance}",
                    f"gin{k + 1}_{j + 1} 0 {node} {port} 0 {_number(1 / (2 * root))}",
                    f"fin{k + 1}_{j + 1} 0 {node} vsense{j + 1} {_number(root / 2)}",
                ]
            else:
                real, imag = f"x{k + 1}re_{j + 1}", f"x{k + 1}im_{j + 1}"
                coupling = pole.imag / size
                text += [
                    f"c{k + 1}re_{j + 1} {real} 0 {capacitance}",
                    f"r{k + 1}re_{j + 1} {real} 0 {resistance}",
                    f"gin{k + 1}re_{j + 1} 0 {real} {port} 0 {_number(1 / root)}",
                    f"fin{k + 1}re_{j + 1} 0 {real} vsense{j + 1} {_number(root)}",
                    f"gx{k + 1}re_{j + 1} 0 {real} {imag} 0 {_number(coupling)}",
                    f"c{k + 1}im_{j + 1} {imag} 0 {capacitance}",
                    f"r{k + 1}im_{j + 1} {imag} 0 {resistance}",
                    f"gx{k + 1}im_{j + 1} 0 {imag} {real} 0 {_number(-coupling)}",
                ]
    text.append(f".ends {title}")
    return text


def spice_text(name, made_by=None):
    line = channel(name)
    model, delay, error = fit(name)
    made_by = made_by or f"model.channel.write_spice('{name}')"
    title = f"channel_{name}"
    order = len(model.poles[model.poles.imag == 0]) + 2 * len(model.poles[model.poles.imag != 0])
    text = [
        f"* {title}: generated by {made_by}, not to be edited or committed",
        f"* {line.about}, {length(name) * 1e3:.1f} mm, {line.loss_db:g} dB at {F_LOSS / 1e9:g} GHz",
        f"* delay-free part fitted with order {order}, max |S21| error {error:.2e}, then a lossless "
        f"line of {delay * 1e12:.2f} ps",
    ]
    text += _fitted_subcircuit(model, f"{title}_fit")
    text += [
        "",
        f".subckt {title} ap an bp bn",
        f"xfitp ap midp {title}_fit",
        f"xfitn an midn {title}_fit",
        f"tp midp 0 bp 0 z0={Z0:g} td={_number(delay)} rel=10",
        f"tn midn 0 bn 0 z0={Z0:g} td={_number(delay)} rel=10",
        f".ends {title}",
    ]
    return "\n".join(text) + "\n"


def write_spice(name, path, made_by=None):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(spice_text(name, made_by))


# Pulse check

def source_spectrum(f):
    # Trapezoid of unit height, UI wide at half height, with linear edges
    centre = PULSE_START + EDGE + (UI - EDGE) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def fft_pulse(f, s21, stop):
    f = np.asarray(f, dtype=float)
    s21 = np.asarray(s21)
    if f.ndim != 1 or f.size < 2 or s21.shape != f.shape:
        raise ValueError("S21 must have one value per frequency")
    step = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), step):
        raise ValueError("the frequency grid must be uniform and start at DC")
    if not np.all(np.isfinite(s21)):
        raise ValueError("S21 contains NaN or infinity")

    # Source and load are both 50 ohm, so the far end sees S21 / 2 of the source
    points = int(round(1 / (step * TIME_STEP)))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:f.size] = 0.5 * s21 * source_spectrum(f)
    waveform = np.fft.irfft(spectrum, n=points) * points * step
    count = int(round(stop / TIME_STEP)) + 1
    return np.arange(count) * TIME_STEP, waveform[:count]


def pulse_deck(name, channel_file, stop):
    half = f"{PULSE_START * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {(UI - EDGE) * 1e12:g}p 1"
    return "\n".join([
        f"* pulse response of channel_{name}, 50 ohm source and load on each leg",
        f".include {channel_file}",
        f"vp sp 0 pulse(0 0.5 {half})",
        f"vn sn 0 pulse(0 -0.5 {half})",
        f"rsp sp ap {Z0:g}",
        f"rsn sn an {Z0:g}",
        f"xchannel ap an bp bn channel_{name}",
        f"rlp bp 0 {Z0:g}",
        f"rln bn 0 {Z0:g}",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:.3e} {stop:.6e} 0 {TIME_STEP:.3e}",
        "let vd = v(bp) - v(bn)",
        "linearize vd",
        "set wr_singlescale",
        f"wrdata pulse_{name}.txt vd",
        ".endc",
        ".end",
    ]) + "\n"


def spice_pulse(name, folder, stop):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / f"channel_{name}.spice"
    write_spice(name, channel_file)
    deck = folder / f"pulse_{name}.cir"
    deck.write_text(pulse_deck(name, channel_file.name, stop))
    output = folder / f"pulse_{name}.txt"
    output.unlink(missing_ok=True)

    with open(folder / f"pulse_{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed on {deck}, see pulse_{name}.log")
    data = np.loadtxt(output)
    if data.ndim != 2 or data.shape[0] < 2:
        raise RuntimeError(f"ngspice wrote no waveform to {output}")
    return data[:, 0], data[:, 1]


def _peak_time(time, waveform):
    index = int(np.argmax(waveform))
    if 0 < index < len(waveform) - 1:
        before, peak, after = waveform[index - 1:index + 2]
        curvature = before - 2 * peak + after
        if curvature < 0:
            return time[index] + 0.5 * (before - after) / curvature * (time[1] - time[0])
    return time[index]


def pulse_agreement(time, reference, candidate):
    """Largest difference as a fraction of the reference peak, and the peak time shift."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.shape != candidate.shape or reference.shape != np.shape(time):
        raise ValueError("waveforms must share one time grid")
    peak = reference.max()
    if not peak > 0:
        raise ValueError("reference pulse has no positive peak")
    error = np.abs(candidate - reference).max() / peak
    shift = _peak_time(time, candidate) - _peak_time(time, reference)
    return error, shift


def compare_pulse(name, folder):
    line = network(name)
    _, delay, _ = fit(name)
    stop = PULSE_START + delay + SETTLE
    time, reference = fft_pulse(line.f, line.s[:, 1, 0], stop)

    spice_time, spice_wave = spice_pulse(name, folder, stop)
    candidate = np.interp(time, spice_time, spice_wave)
    error, shift = pulse_agreement(time, reference, candidate)
    return {
        "peak": reference.max(),
        "peak_time": _peak_time(time, reference),
        "error": error,
        "shift": shift,
        "delay": delay,
    }


# Plot

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, colour in zip(CHANNELS, ("tab:blue", "tab:red")):
        line = network(name)
        model, _, _ = fit(name)
        gigahertz = line.f / 1e9
        axes.plot(gigahertz[1:], -20 * np.log10(np.abs(line.s[1:, 1, 0])), color=colour,
                  label=f"{name}, RLGC line, {length(name) * 1e3:.0f} mm")
        fitted = np.abs(model.get_model_response(1, 0, line.f[1:]))
        axes.plot(gigahertz[1:], -20 * np.log10(fitted), color=colour, linestyle="--", linewidth=1,
                  label=f"{name}, vector fit")
        loss = loss_db(line)
        axes.plot(F_LOSS / 1e9, loss, "o", color=colour)
        axes.annotate(f"{loss:.2f} dB", (F_LOSS / 1e9, loss), textcoords="offset points",
                      xytext=(8, -12))
    axes.axvline(F_LOSS / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, F_MAX / 1e9)
    axes.set_ylim(bottom=0)
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("ingtapdriver project channel models, short and long (bare line)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    spice = commands.add_parser("spice", help="write the ngspice subcircuit of a channel")
    spice.add_argument("--channel", required=True, choices=sorted(CHANNELS))
    spice.add_argument("--out", required=True)
    drawing = commands.add_parser("plot", help="plot the loss of both channels")
    drawing.add_argument("--out", required=True)
    check = commands.add_parser("check", help="compare the ngspice pulse with the FFT of S21")
    check.add_argument("--channel", required=True, choices=sorted(CHANNELS))
    check.add_argument("--folder", required=True)
    args = parser.parse_args(argv)

    if args.command == "spice":
        made_by = f"python3 -m model.channel spice --channel {args.channel} --out {args.out}"
        write_spice(args.channel, args.out, made_by)
    elif args.command == "plot":
        plot(args.out)
    else:
        result = compare_pulse(args.channel, args.folder)
        print(f"channel {args.channel}: length {length(args.channel) * 1e3:.2f} mm, "
              f"loss {loss_db(network(args.channel)):.3f} dB at {F_LOSS / 1e9:g} GHz, "
              f"delay {result['delay'] * 1e12:.2f} ps, fit error {fit(args.channel)[2]:.2e}")
        print(f"pulse peak {result['peak'] * 1e3:.2f} mV at {result['peak_time'] * 1e12:.2f} ps, "
              f"error {result['error'] * 100:.3f}% of peak, peak shift {result['shift'] * 1e12:.3f} ps")


if __name__ == "__main__":
    sys.exit(main())
