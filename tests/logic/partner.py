"""Far-end training partner: moves the transmitter's side taps through the handshake while its figure rises."""
import numpy as np

SIDE_TAPS = ("m3", "m2", "m1", "p1")
HOLD, INCREMENT, DECREMENT = 0, 1, 2
UPDATED = 1
OPPOSITE = {INCREMENT: DECREMENT, DECREMENT: INCREMENT}

# A step must gain this much (dB of COM or mV of eye) to be kept, so the partner never wanders
# on a flat figure
GAIN = 0.01

UI = 62.5e-12
CURSOR = {"m3": 0, "m2": 1, "m1": 2, "0": 3, "p1": 4}
SIGN = {"m3": -1, "m2": 1, "m1": -1, "0": 1, "p1": -1}
FULL_SWING_V = 0.8
FULL_CODE = 50
EDGE_TAU = 13.4e-12          # 29.5 ps 10-90% at the pads, doc/datasheet.md
PAD_CAPACITANCE = 267e-15
OUTPUT_OHMS = 100.0


class PartnerError(RuntimeError):
    pass


class Partner:
    """Search over the side taps, one code step at a time. request(tap, kind) is awaited and returns the status
    bits that the transmitter answered (None when it did not answer); codes() reads the codes that
    the far end sees; figure(codes) gives the figure to raise (COM in dB or eye height in mV)."""

    def __init__(self, request, codes, figure, request_limit=400):
        self.request = request
        self.codes = codes
        self.figure = figure
        self.request_limit = request_limit
        self.requests = 0
        self.evaluated = {}
        # (requests sent so far, codes, figure) after each kept step, from the start
        self.trace = []

    def value(self, codes):
        key = tuple(sorted(codes.items()))
        if key not in self.evaluated:
            self.evaluated[key] = self.figure(codes)
        return self.evaluated[key]

    async def send(self, tap, kind):
        self.requests += 1
        if self.requests > self.request_limit:
            raise PartnerError(f"training did not close within {self.request_limit} requests")
        status = await self.request(tap, kind)
        if status is None:
            raise PartnerError(f"no answer to a request on tap {tap}")
        return status

    async def train(self):
        """Steepest ascent: try every single step, keep the best one that gains, stop when none does."""
        current = self.codes()
        best = self.value(current)
        self.trace.append((self.requests, dict(current), best))
        while True:
            choice = None
            for tap in SIDE_TAPS:
                for kind in (INCREMENT, DECREMENT):
                    status = await self.send(tap, kind)
                    if not status & UPDATED:
                        continue
                    value = self.value(self.codes())
                    await self.undo(tap, kind, current)
                    if value > best + GAIN and (choice is None or value > choice[0]):
                        choice = (value, tap, kind)
            if choice is None:
                return current, best

            best, tap, kind = choice
            status = await self.send(tap, kind)
            if not status & UPDATED:
                raise PartnerError(f"tap {tap} refused a step it took a moment ago")
            current = self.codes()
            self.trace.append((self.requests, dict(current), best))

    async def undo(self, tap, kind, current):
        status = await self.send(tap, OPPOSITE[kind])
        if not status & UPDATED or self.codes() != current:
            raise PartnerError(f"undoing a step on tap {tap} did not restore {current}")


def single_pole_pulses(tau=EDGE_TAU):
    """A stand-in pulse set in model.blocks' form: every tap a one-UI symbol through a single pole,
    at its cursor and polarity, equal on all four lines, msb twice lsb."""
    from model import blocks

    time = blocks.pulse_axis()
    per_code = FULL_SWING_V / 2 / FULL_CODE

    def step(start):
        return np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)

    taps = {}
    for tap in blocks.TAPS:
        start = CURSOR[tap] * UI
        shape = SIGN[tap] * (step(start) - step(start + UI))
        wave = np.zeros((4, 2, time.size))
        wave[:, 0] = shape * per_code * 4 / 3
        wave[:, 1] = shape * per_code * 2 / 3
        taps[tap] = wave
    levels = FULL_SWING_V / 2 * np.array([-1, -1 / 3, 1 / 3, 1])
    return blocks.Pulses("single_pole", time, taps, levels, OUTPUT_OHMS, PAD_CAPACITANCE)
