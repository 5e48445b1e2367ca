import numpy as np
from numba import njit

from model import blocks, link, slicer

UI = blocks.UI
NOISE = 2e-3
JITTER = 5e-12
CODES = {"delay": 128, "h1": 32, "ref": 8, "trim_hi_a": 64, "trim_lo_a": 64, "trim_hi_b": 64, "trim_lo_b": 64,
         "cal": 2, "force_en": 2, "force_val": 2}
HI, LO = 0, 1


def check_codes(codes):
    missing = sorted(set(CODES) - set(codes))
    if missing:
        raise KeyError(f"codes lack {', '.join(missing)}")
    for name, count in CODES.items():
        value = codes[name]
        if int(value) != value or not 0 <= value < count:
            raise ValueError(f"code {name} = {value!r} lies outside 0 to {count - 1}")


class LaneModel:
    """One lane bit by bit: far-end bits in, the receiver's decisions out.

    Slot n is sampled by phase a when n is even and phase b when it is odd. Slot n samples
    LATENCY UI before its clock edge's own slot, so every bit it sees has been sent already
    and decisions[n] is the decision the receiver makes in that slot.
    """

    def __init__(self, tables, seed, later=()):
        """later lists tables the lane may be moved to, whose reach the lane's latency must also cover."""
        self.random = np.random.default_rng(seed)
        reaches = [reach(link.compose(each), each) for each in (tables, *later)]
        self.latency = max(latency for latency, _ in reaches)
        self.memory = max(span for _, span in reaches) + self.latency + 4
        self.history = np.zeros((3, self.memory), dtype=np.int8)
        self.slot = 0
        self.raw = np.zeros(4, dtype=np.int8)
        self.previous = 0
        self.move(tables)

    def move(self, tables):
        """The same lane, bits in flight and slicer states kept, from now on with other tables."""
        composed = link.compose(tables)
        needed, span = reach(composed, tables)
        if needed > self.latency or span + self.latency + 4 > self.memory:
            raise ValueError("the lane was built with too short a latency for these tables; list them in later")
        self.tables = tables
        self.link = composed
        self.slicers = slicer.Slicers(tables)
        self.pulses = np.array([composed.victim] + list(composed.aggressors))
        self.settings = {}

    def run(self, codes, sent):
        key = tuple(codes.get(name) for name in CODES)
        if key not in self.settings:
            check_codes(codes)
            delays = np.array([self.tables.clock_delay[0, codes["delay"]], self.tables.clock_delay[1, codes["delay"]]])
            self.settings[key] = (self.slicers.setting(codes), delays)
        (thresholds, trips, hysteresis, margins, apertures), delays = self.settings[key]
        sent = np.asarray(sent)
        count = len(sent)
        if sent.ndim != 1 or sent.dtype.kind not in "biu" or (count and (sent.min() < 0 or sent.max() > 1)):
            raise ValueError("sent bits must be a sequence of 0 and 1")
        if count == 0:
            return np.zeros(0, dtype=np.int8)

        bits = np.zeros((3, self.memory + count), dtype=np.int8)
        bits[:, :self.memory] = self.history
        bits[0, self.memory:] = sent
        bits[1:, self.memory:] = self.random.integers(0, 2, size=(2, count))

        slots = self.slot + np.arange(count)
        jitter = self.random.normal(0.0, JITTER, count)
        noise = self.random.normal(0.0, NOISE, (count, 2))
        coins = self.random.random((count, 2))
        decisions, self.previous = decide(
            bits, self.memory, slots, self.latency, delays, apertures, jitter, noise, coins,
            self.pulses, self.link.time[1] - self.link.time[0], self.link.period, self.link.first, self.link.last,
            self.link.baseline, thresholds, trips, hysteresis, margins, self.raw, self.previous,
            int(codes["cal"]), int(codes["force_en"]), int(codes["force_val"]))
        self.history = bits[:, -self.memory:].copy()
        self.slot += count
        return decisions

    def offset_mv(self, slicer_name, trim):
        return float(self.tables.offset[blocks.SLICERS.index(slicer_name), trim]) * 1e3

    def margins(self, codes):
        """Decision instant against the pulse's peak in ps, and the thresholds' centre against the mid level in mV.

        Both are means over the two phases and their two slicers.
        """
        check_codes(codes)
        thresholds, trips, _, _, apertures = self.slicers.setting(codes)
        instants = self.tables.clock_delay[:, codes["delay"]] + apertures.reshape(2, 2).mean(axis=1)
        offsets = instants - self.link.launch
        offsets -= UI * np.round(offsets / UI)
        centre = float(np.mean(thresholds)) + float(np.mean(trips))
        mid = self.link.baseline + self.link.dc_high() / 2
        return float(np.mean(offsets)) * 1e12, (centre - mid) * 1e3


def reach(composed, tables):
    """Decision latency in slots, even, and the pulse's span in slots, for one set of tables."""
    latest = float(np.max(tables.clock_delay)) + float(np.max(tables.aperture)) + 8 * JITTER
    latency = 2 * int(np.ceil((latest - composed.first) / (2 * UI)) + 1)
    return latency, int(np.ceil((composed.last - composed.first) / UI))


@njit(cache=True)
def pulse_value(pulse, time, step, period):
    place = (time % period) / step
    index = int(place)
    fraction = place - index
    count = pulse.shape[0]
    return pulse[index % count] * (1 - fraction) + pulse[(index + 1) % count] * fraction


@njit(cache=True)
def decide(bits, memory, slots, latency, delays, apertures, jitter, noise, coins, pulses, step, period,
           first, last, baseline, thresholds, trips, hysteresis, margins, raw, previous, calibrate, force, force_value):
    count = slots.shape[0]
    decisions = np.zeros(count, dtype=np.int8)
    span = bits.shape[1]
    for n in range(count):
        slot = slots[n]
        phase = slot % 2
        column = memory + n
        sample_slot = slot - latency
        decided = np.zeros(2, dtype=np.int8)
        for level in range(2):
            which = 2 * phase + level
            instant = sample_slot * UI + delays[phase] + apertures[which] + jitter[n]
            value = baseline
            # bit k of slot k reaches the instant from its own launch edge
            for source in range(3):
                for back in range(span):
                    k = column - back
                    if k < 0:
                        break
                    if bits[source, k] == 0:
                        continue
                    age = instant - (slot - back) * UI
                    if age < first:
                        continue
                    if age > last:
                        break
                    value += pulse_value(pulses[source], age, step, period)
            if calibrate == 1:
                # each slicer's input is tied to its own threshold, and its noise is its own
                difference = noise[n, level]
            else:
                difference = value + noise[n, 0] - thresholds[level]
            trip = trips[which] + (-hysteresis[which] / 2 if raw[which] == 1 else hysteresis[which] / 2)
            excess = difference - trip
            if abs(excess) < margins[which]:
                decided[level] = 1 if coins[n, level] < 0.5 else 0
            else:
                decided[level] = 1 if excess > 0 else 0
            raw[which] = decided[level]
        if force == 1:
            chosen = decided[HI] if force_value == 1 else decided[LO]
        else:
            chosen = decided[HI] if previous == 1 else decided[LO]
        decisions[n] = chosen
        previous = chosen
    return decisions, previous
