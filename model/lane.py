import numpy as np
from numba import njit

from model import blocks, link, slicer

UI = blocks.UI
NOISE = 2e-3
JITTER = 5e-12
CODES = {"delay": 128, "h1": 32, "ref": 8, "trim_hi_a": 64, "trim_lo_a": 64, "trim_hi_b": 64, "trim_lo_b": 64,
         "cal": 2, "force_en": 2, "force_val": 2}
HI, LO = 0, 1
# slots of noise drawn at a time
DRAWS = 4096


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
        # bits in flight, slot k in column k modulo a power of two
        self.history = np.zeros((3, 1 << int(self.memory).bit_length()), dtype=np.int8)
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
        # time step, period, support and baseline of the pulses
        self.shape = np.array([composed.time[1] - composed.time[0], composed.period, composed.first, composed.last,
                               composed.baseline])
        self.settings = {}

    @property
    def random(self):
        return self.generator

    @random.setter
    def random(self, generator):
        # draws already taken from another generator are dropped with it
        self.generator = generator
        self.aggressors = np.zeros((2, 0), dtype=np.int8)
        self.jitter = np.zeros(0)
        self.noise = np.zeros((0, 2))
        self.coins = np.zeros((0, 2))
        self.drawn = 0

    def draw(self, count):
        """The index of the next count slots' aggressor bits, jitter, slicer noise and coins, which
        are drawn a block at a time."""
        left = self.jitter.shape[0] - self.drawn
        if left < count:
            size = max(DRAWS, count - left)
            start = self.drawn
            self.aggressors = np.concatenate([self.aggressors[:, start:],
                                              self.generator.integers(0, 2, size=(2, size), dtype=np.int8)], axis=1)
            self.jitter = np.concatenate([self.jitter[start:], self.generator.normal(0.0, JITTER, size)])
            self.noise = np.concatenate([self.noise[start:], self.generator.normal(0.0, NOISE, (size, 2))])
            self.coins = np.concatenate([self.coins[start:], self.generator.random((size, 2))])
            self.drawn = 0
        start = self.drawn
        self.drawn += count
        return start

    def run(self, codes, sent):
        key = tuple(codes.get(name) for name in CODES)
        setting = self.settings.get(key)
        if setting is None:
            check_codes(codes)
            thresholds, trips, hysteresis, margins, apertures = self.slicers.setting(codes)
            delays = np.array([self.tables.clock_delay[0, codes["delay"]], self.tables.clock_delay[1, codes["delay"]]])
            switches = np.array([codes["cal"], codes["force_en"], codes["force_val"]], dtype=np.int64)
            setting = self.settings[key] = (delays, apertures, thresholds, trips, hysteresis, margins, switches)
        sent = np.asarray(sent)
        if sent.ndim != 1 or sent.dtype.kind not in "biu":
            raise ValueError("sent bits must be a sequence of 0 and 1")
        count = len(sent)
        if count == 0:
            return np.zeros(0, dtype=np.int8)
        start = self.draw(count)
        decisions, self.previous = decide(
            self.history, self.slot, sent, start, self.aggressors, self.jitter, self.noise, self.coins, self.latency,
            self.pulses, self.shape, *setting, self.raw, self.previous)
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
def slicer_input(history, now, instant, pulses, shape, crosstalk):
    """The baseline and the pulses of the victim's and the aggressors' bits in flight at instant.

    Bit k of slot k reaches the instant from its own launch edge. The crosstalk terms are added
    after all of the victim's, one aggressor after the other.
    """
    step, period, first, last, baseline = shape[0], shape[1], shape[2], shape[3], shape[4]
    mask = history.shape[1] - 1
    samples = pulses.shape[1]
    # bits older than the pulse's support or than the slots kept add nothing
    lowest = max(0, int(np.floor((first - instant + now * UI) / UI)) - 1)
    highest = min(mask, now, int(np.ceil((last - instant + now * UI) / UI)) + 1)
    value = baseline
    reached = 0
    for back in range(lowest, highest + 1):
        age = instant - (now - back) * UI
        if age < first:
            continue
        if age > last:
            break
        # the pulse's record is one period, and its precursor sits at its end
        if age < 0:
            age += period
        place = age / step
        index = int(place)
        fraction = place - index
        if index >= samples:
            index -= samples
        following = index + 1 if index + 1 < samples else 0
        column = (now - back) & mask
        value += history[0, column] * (pulses[0, index] * (1 - fraction) + pulses[0, following] * fraction)
        for source in range(2):
            crosstalk[source, reached] = history[source + 1, column] * (
                pulses[source + 1, index] * (1 - fraction) + pulses[source + 1, following] * fraction)
        reached += 1
    for source in range(2):
        for term in range(reached):
            value += crosstalk[source, term]
    return value


@njit(cache=True)
def decide(history, slot, sent, start, aggressors, jitter, noise, coins, latency, pulses, shape, delays, apertures,
           thresholds, trips, hysteresis, margins, switches, raw, previous):
    count = sent.shape[0]
    for n in range(count):
        if sent[n] != 0 and sent[n] != 1:
            raise ValueError("sent bits must be a sequence of 0 and 1")
    calibrate, force, force_value = switches[0], switches[1], switches[2]
    mask = history.shape[1] - 1
    decisions = np.zeros(count, dtype=np.int8)
    crosstalk = np.empty((2, history.shape[1]))
    for n in range(count):
        now = slot + n
        draw = start + n
        column = now & mask
        history[0, column] = sent[n]
        history[1, column] = aggressors[0, draw]
        history[2, column] = aggressors[1, draw]
        phase = now % 2
        chosen_high = chosen_low = 0
        for level in range(2):
            which = 2 * phase + level
            if calibrate == 1:
                # each slicer's input is tied to its own threshold, and its noise is its own
                difference = noise[draw, level]
            else:
                instant = (now - latency) * UI + delays[phase] + apertures[which] + jitter[draw]
                value = slicer_input(history, now, instant, pulses, shape, crosstalk)
                difference = value + noise[draw, 0] - thresholds[level]
            trip = trips[which] + (-hysteresis[which] / 2 if raw[which] == 1 else hysteresis[which] / 2)
            excess = difference - trip
            if abs(excess) < margins[which]:
                decided = 1 if coins[draw, level] < 0.5 else 0
            else:
                decided = 1 if excess > 0 else 0
            raw[which] = decided
            if level == HI:
                chosen_high = decided
            else:
                chosen_low = decided
        if force == 1:
            chosen = chosen_high if force_value == 1 else chosen_low
        else:
            chosen = chosen_high if previous == 1 else chosen_low
        decisions[n] = chosen
        previous = chosen
    return decisions, previous
