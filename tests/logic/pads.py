"""Static pad levels, trim ladder and comparator around tx_logic's trim, from the output stage's figures."""
import math
from dataclasses import dataclass, field

import numpy as np

VCC = 2.5
LOAD = 50.0                  # rppd load a pad, circuits/output_network.spice
FAR_END = 100.0
CODE_CURRENT = 0.32e-3       # a tail code at full swing: 50 codes make 16 mA and 0.8 Vppd
SHORT_SWING = 0.6
TRIM_ZERO = 8
TRIM_TOP = 16
LADDER_SEGMENTS = 160
OFFSET_ZERO = 16

# Taps whose selector inputs are swapped in tx_slice
INVERTED = {"m3": True, "m2": False, "m1": True, "0": False, "p1": True}

MODE_OFF, MODE_A, MODE_B, MODE_ZERO = 0, 1, 2, 3


def lsb_error_for(needed_pct):
    """LSB tail error of a part whose levels are equal at a trim of needed_pct percent."""
    return 1.0 / (1.0 + needed_pct / 100.0) - 1.0


def ladder_tap(vpad, tap, vcc=VCC):
    if not 0 <= tap < 128:
        raise ValueError(f"ladder tap {tap} outside 0 to 127")
    return vcc - tap / LADDER_SEGMENTS * (vcc - vpad)


def rlm(levels):
    """Ratio of level mismatch of four levels, lowest first."""
    low, one, two, high = levels
    middle = (low + high) / 2
    if high - low <= 0:
        raise ValueError("levels are not increasing")
    es1 = (one - middle) / (low - middle)
    es2 = (two - middle) / (high - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


@dataclass
class Drive:
    """Slice pins that set the pad currents."""
    codes: dict
    swing: int
    trim: int
    msb: float
    lsb: float


def tail_currents(drive, lsb_error=0.0):
    """Currents (padp, padn) drawn by the taps for a symbol held on every line.

    msb and lsb may be fractions when the 64 symbols of d[] are not all equal.
    """
    scale = SHORT_SWING if drive.swing else 1.0
    into_p = into_n = 0.0
    for tap, code in drive.codes.items():
        unit = code * CODE_CURRENT * scale
        msb_current = unit * 2 / 3
        lsb_current = unit / 3
        if tap == "0":
            lsb_current *= (1 + (drive.trim - TRIM_ZERO) / 100) * (1 + lsb_error)
        msb = 1 - drive.msb if INVERTED[tap] else drive.msb
        lsb = 1 - drive.lsb if INVERTED[tap] else drive.lsb
        into_n += msb * msb_current + lsb * lsb_current
        into_p += (1 - msb) * msb_current + (1 - lsb) * lsb_current
    return into_p, into_n


@dataclass
class Pads:
    """Two rppd loads to vcc and a floating far end, DC or through two coupling capacitors."""
    load_p: float = LOAD
    load_n: float = LOAD
    far_end: float = FAR_END
    coupling: float = 0.0          # farad a side, 0 for a DC-coupled far end
    vcc: float = VCC
    lsb_error: float = 0.0
    level_offset: float = 0.0      # volts on every level, as a mismatch of the output stage adds
    current_p: float = 0.0
    current_n: float = 0.0
    capacitor_v: float = 0.0
    time: float = 0.0

    @property
    def tau(self):
        return (self.load_p + self.load_n + self.far_end) * self.coupling / 2

    def _settle_target(self):
        return self.load_n * self.current_n - self.load_p * self.current_p

    def advance(self, time):
        if time < self.time:
            raise ValueError(f"time runs backwards: {time} < {self.time}")
        if self.coupling > 0:
            target = self._settle_target()
            self.capacitor_v = target + (self.capacitor_v - target) * math.exp(-(time - self.time) / self.tau)
        self.time = time

    def set_drive(self, time, drive):
        self.advance(time)
        self.current_p, self.current_n = tail_currents(drive, self.lsb_error)

    def voltages(self, time):
        self.advance(time)
        loop = (self.load_n * self.current_n - self.load_p * self.current_p - self.capacitor_v) / (
            self.load_p + self.load_n + self.far_end)
        vp = self.vcc - self.load_p * (self.current_p + loop) + self.level_offset / 2
        vn = self.vcc - self.load_n * (self.current_n - loop) - self.level_offset / 2
        return vp, vn

    def rho(self):
        return self.load_p / (self.load_p + self.far_end)

    def levels(self, trim):
        """Differential data levels at the far end with the main tap alone at full swing.

        Coupling capacitors pass the data, so the far end is taken as DC-coupled here.
        """
        data = Pads(self.load_p, self.load_n, self.far_end, 0.0, self.vcc, self.lsb_error, self.level_offset)
        codes = {"m3": 0, "m2": 0, "m1": 0, "0": 50, "p1": 0}
        result = []
        for msb, lsb in ((0, 0), (0, 1), (1, 0), (1, 1)):
            data.set_drive(0.0, Drive(codes, 0, trim, msb, lsb))
            vp, vn = data.voltages(0.0)
            result.append(vp - vn)
        return result

    def best_trim(self):
        """The trim code whose levels have the highest RLM."""
        return max(range(TRIM_TOP + 1), key=lambda code: rlm(self.levels(code)))


@dataclass
class Comparator:
    offset: float = 0.0             # volts at the + input
    step: float = 0.5e-3            # a cmp_offset code
    noise: float = 0.2e-3           # rms
    seed: int = 1
    rng: np.random.Generator = field(init=False, repr=False)

    def __post_init__(self):
        self.rng = np.random.default_rng(self.seed)

    def decide(self, plus, minus, offset_code):
        total = plus - minus + self.offset + (offset_code - OFFSET_ZERO) * self.step
        return int(total + self.rng.normal(0.0, self.noise) > 0)


def comparator_inputs(mode, tap, vp, vn, vcc=VCC):
    """(+, -) comparator inputs for trim_mode and tap_select."""
    if mode == MODE_A:
        return ladder_tap(vn, tap, vcc), vp
    if mode == MODE_B:
        return vn, ladder_tap(vp, tap, vcc)
    if mode == MODE_ZERO:
        level = ladder_tap(vn, tap, vcc)
        return level, level
    raise ValueError("the comparator is clocked with the ladder off")
