import math

import numba
import numpy as np

UI_PS = 625.0
SLICERS = ("hi_a", "lo_a", "hi_b", "lo_b")
HISTORY = 8
LATENCY = 6
CODE_NAMES = ("delay", "h1", "ref", "trim_hi_a", "trim_lo_a", "trim_hi_b", "trim_lo_b", "cal", "force_en", "force_val")
# attributes that a run changes, which leave the derived values valid
RUN_STATE = ("history", "decisions", "previous", "derived", "drawn", "used")
# normal values drawn at a time, which continue the generator's sequence as single draws would
NOISE_BLOCK = 8192


@numba.njit(cache=True)
def _pulse(time, h0, width, post, tail):
    ui = 625.0
    return (h0 * math.exp(-(time / width) ** 2) + post * math.exp(-((time - ui) / (0.45 * ui)) ** 2)
            + tail * math.exp(-((time - 2 * ui) / (0.45 * ui)) ** 2))


@numba.njit(cache=True)
def _decide(bits, first, tau, jitter, noise, shape, mid, thresholds, trips, cal, force_en, force_val,
            previous, phase):
    count = noise.shape[0] // 2
    decisions = np.empty(count, np.uint8)
    for index in range(count):
        slicer_phase = (phase + index) % 2
        trip_hi = trips[2 * slicer_phase]
        trip_lo = trips[2 * slicer_phase + 1]
        sample_noise = noise[2 * index]
        if cal:
            # each slicer's input is tied to its own threshold
            q_hi = sample_noise - trip_hi > 0
            q_lo = sample_noise - trip_lo > 0
        else:
            time = tau + jitter * noise[2 * index + 1]
            level = mid
            for cursor in range(-1, 4):
                level += (bits[first + index - cursor] - 0.5) * _pulse(time + cursor * 625.0, shape[0], shape[1],
                                                                       shape[2], shape[3])
            q_hi = level + sample_noise - thresholds[0] - trip_hi > 0
            q_lo = level + sample_noise - thresholds[1] - trip_lo > 0
        if force_en:
            decision = q_hi if force_val else q_lo
        else:
            decision = q_hi if previous else q_lo
        decisions[index] = decision
        previous = decision
    return decisions


@numba.njit(cache=True)
def _run(history, sent, noise, noise_mv, first, tau, jitter, shape, mid, thresholds, trips, cal, force_en,
         force_val, previous, phase):
    kept = history.shape[0]
    count = sent.shape[0]
    # the bits kept from the last run, then the new ones
    bits = np.empty(kept + count)
    for index in range(kept):
        bits[index] = history[index]
    for index in range(count):
        bits[kept + index] = sent[index]
    for index in range(kept):
        history[index] = np.uint8(bits[count + index])
    # the even draws are slicer noise in mV, and the odd ones stay in units of the jitter
    for index in range(0, 2 * count, 2):
        noise[index] *= noise_mv
    return _decide(bits, first, tau, jitter, noise, shape, mid, thresholds, trips, cal, force_en, force_val,
                   previous, phase)


def pulse(lane, time):
    """The lane's pulse in mV at time in ps from its peak."""
    return _pulse(time, lane.h0, lane.main_width, lane.post_cursor, lane.tail_cursor)


class StubLane:
    """Gaussian pulse with two post-cursors, DFE thresholds, trimmed slicer offsets, noise and jitter.

    Every level is in mV and every time in ps. A higher trim code raises a slicer's trip point. At the
    delay code band_code every band_period-th data decision is wrong, which a short sweep point often misses.
    """

    def __init__(self, tables=None, seed=0, **settings):
        self.h0 = 110.0
        self.main_width = 0.8 * UI_PS
        self.post_cursor = 25.0
        self.tail_cursor = 10.0
        self.mid = 99.0
        self.vref = 99.0
        self.ref_step = 15.0
        self.h1_step = 2.82
        self.trim_step = 2.1
        self.offsets = np.zeros(4)
        self.clock_ps = -700.0
        self.delay_step = 15.0
        self.noise = 2.0
        self.jitter = 5.0
        self.band_code = -1
        self.band_period = 100
        for name, value in settings.items():
            if not hasattr(self, name):
                raise AttributeError(f"stub lane has no setting {name}")
            setattr(self, name, np.asarray(value, float) if name == "offsets" else value)
        self.random = np.random.default_rng(seed)
        self.history = np.zeros(HISTORY + LATENCY, np.uint8)
        self.decisions = 0
        self.previous = 0

    def __setattr__(self, name, value):
        object.__setattr__(self, name, value)
        if name == "random":
            # noise drawn from another generator is dropped with it
            object.__setattr__(self, "drawn", np.zeros(0))
            object.__setattr__(self, "used", 0)
        elif name not in RUN_STATE:
            # a setting changed after the first run drops the values derived from the settings
            object.__setattr__(self, "derived", {})

    def draw(self, count):
        """The next count values of the generator's normal sequence, drawn a block at a time."""
        if self.used + count > len(self.drawn):
            left = self.drawn[self.used:]
            self.drawn = np.concatenate([left, self.random.standard_normal(max(NOISE_BLOCK, count - len(left)))])
            self.used = 0
        values = self.drawn[self.used:self.used + count]
        self.used += count
        return values

    # levels
    def trip_mv(self, slicer, trim):
        return self.offsets[slicer] + (trim - 32) * self.trim_step

    def offset_mv(self, slicer, trim):
        return self.trip_mv(SLICERS.index(slicer) if isinstance(slicer, str) else slicer, trim)

    def thresholds(self, codes):
        vref = self.vref + (codes["ref"] - 4) * self.ref_step
        h1 = (codes["h1"] - 0.5) * self.h1_step
        return vref + h1, vref - h1

    def sample_time(self, delay):
        """Sampling instant against the pulse peak of the bit it decides, and that bit's offset in bits."""
        time = self.clock_ps + delay * self.delay_step
        shift = math.floor(time / UI_PS + 0.5)
        return time - shift * UI_PS, shift

    def run(self, codes, sent):
        sent = np.asarray(sent, np.uint8)
        count = len(sent)
        key = tuple(codes[name] for name in CODE_NAMES)
        derived = self.derived.get(key)
        if derived is None:
            tau, shift = self.sample_time(codes["delay"])
            trips = np.array([self.trip_mv(slicer, codes[f"trim_{name}"]) for slicer, name in enumerate(SLICERS)])
            shape = np.array([self.h0, self.main_width, self.post_cursor, self.tail_cursor])
            derived = self.derived[key] = (HISTORY + max(-3, min(3, shift)), tau, shape,
                                           np.array(self.thresholds(codes)), trips)
        first, tau, shape, thresholds, trips = derived
        noise = self.draw(2 * count)
        decisions = _run(self.history, sent, noise, self.noise, first, tau, self.jitter, shape, self.mid, thresholds,
                         trips, bool(codes["cal"]), bool(codes["force_en"]), bool(codes["force_val"]), self.previous,
                         self.decisions % 2)
        if codes["delay"] == self.band_code and not codes["cal"]:
            wrong = (self.decisions + np.arange(count)) % self.band_period == 0
            decisions[wrong] ^= 1
        self.previous = int(decisions[-1]) if count else self.previous
        self.decisions += count
        return decisions

    # figures at given codes
    def margins(self, codes):
        """Sampling time against the pulse peak in ps, and the thresholds' centre against the mid level in mV."""
        tau, _ = self.sample_time(codes["delay"])
        vth_hi, vth_lo = self.thresholds(codes)
        trips = [self.trip_mv(slicer, codes[f"trim_{name}"]) for slicer, name in enumerate(SLICERS)]
        centre = (vth_hi + vth_lo) / 2 + float(np.mean(trips))
        return tau, centre - self.mid


def prbs7(count, state=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1, each the XOR of the bits 6 and 7 before it."""
    period = []
    bits = [(state >> index) & 1 for index in range(7)]
    for _ in range(127):
        bit = bits[-6] ^ bits[-7]
        bits.append(bit)
        period.append(bit)
    pattern = np.array(period, np.uint8)
    return np.resize(pattern, count)
