import numpy as np

from model import blocks, estimate, lane, link, slicer
from simulation import measure

UI = blocks.UI
AGGRESSOR_STATES = (0x35, 0x4b)
PATTERN = 127
SCAN = 0.75
COARSE = 32
REFINE = 6
SAMPLES_RIGHT = 4000
SAMPLES_WRONG = 1000
TARGET = 1e-12
STRETCH = 1e-15


class Receiver:
    """Thresholds, trip points, margins and apertures of both phases, or ideal slicers."""

    def __init__(self, thresholds, trips, hysteresis, margins, apertures, skew):
        self.thresholds = np.asarray(thresholds, dtype=float)
        self.trips = np.asarray(trips, dtype=float)
        self.hysteresis = np.asarray(hysteresis, dtype=float)
        self.margins = np.asarray(margins, dtype=float)
        self.apertures = np.asarray(apertures, dtype=float)
        self.skew = float(skew)

    @classmethod
    def from_tables(cls, tables, codes):
        thresholds, trips, hysteresis, margins, apertures = slicer.Slicers(tables).setting(codes)
        delays = tables.clock_delay[:, codes["delay"]]
        return cls(thresholds, trips, hysteresis, margins, apertures, delays[1] - delays[0])

    @classmethod
    def ideal(cls, reference, h1):
        return cls([reference + h1, reference - h1], np.zeros(4), np.zeros(4), np.zeros(4), np.zeros(4), 0.0)

    def trip_table(self, phase, baseline):
        """Trip points of the phase's hi and lo slicers after a last decision of one (column 1) and zero."""
        table = np.zeros((2, 2))
        for level in range(2):
            which = 2 * phase + level
            for last in range(2):
                sign = -0.5 if last == 1 else 0.5
                table[level, last] = (self.thresholds[level] + self.trips[which]
                                      + sign * self.hysteresis[which] - baseline)
        return table


def case(pulses, receiver, phase, offset, noise=lane.NOISE, jitter=lane.JITTER):
    """The estimator's view of a decision of one phase whose clock crosses offset after its bit's launch."""
    grid = estimate.Case(np.zeros((2, 1, 1)), 0, 0, 0, np.zeros((2, 2)), np.zeros(2), noise, jitter).grid()
    spans = [pulses.cursor_span(offset + receiver.apertures[2 * phase + level] + shift)
             for level in range(2) for shift in (grid[0], grid[-1])]
    span = np.arange(min(s[0] for s in spans), max(s[-1] for s in spans) + 1)
    span = np.union1d(span, [0, 1, 2])
    rows = np.zeros((2, len(grid), 3 * len(span)))
    for level in range(2):
        instant = offset + receiver.apertures[2 * phase + level]
        for g, shift in enumerate(grid):
            _, values = pulses.cursors(instant + shift, span)
            rows[level, g] = values.ravel()
    position = {int(i): k for k, i in enumerate(span)}
    margins = receiver.margins[2 * phase:2 * phase + 2]
    return estimate.Case(rows, position[0], position[1], position[2],
                         receiver.trip_table(phase, pulses.baseline), margins, noise, jitter)


def error_rate(pulses, receiver, offset, seed, samples=(SAMPLES_RIGHT, SAMPLES_WRONG)):
    """Error rate and its upper 95 % bound with phase a's clock at offset after its bit's launch."""
    right, wrong, upper_right, upper_wrong = [], [], [], []
    drawn = 0
    for phase in range(2):
        view = case(pulses, receiver, phase, offset + (receiver.skew if phase else 0.0))
        after_right = estimate.error_rate(view, False, samples[0], seed + 2 * phase)
        after_wrong = estimate.error_rate(view, True, samples[1], seed + 2 * phase + 1)
        right.append(after_right.mean)
        wrong.append(after_wrong.mean)
        upper_right.append(min(after_right.upper, 1.0))
        upper_wrong.append(min(after_wrong.upper, 1.0))
        drawn += after_right.samples + after_wrong.samples
    mean = float(np.mean(estimate.chain(right, wrong)))
    upper = float(np.mean(estimate.chain(upper_right, upper_wrong)))
    return mean, upper, drawn


def eye_width(pulses, receiver, target, seed, centre=None):
    """Width in UI of the widest run of open clock offsets, a phase being open when its upper bound meets target."""
    centre = pulses.centre() - float(np.mean(receiver.apertures)) if centre is None else centre
    offsets = centre + np.linspace(-SCAN, SCAN, 2 * int(SCAN * COARSE) + 1) * UI
    drawn = 0
    opened = []
    for offset in offsets:
        _, upper, count = error_rate(pulses, receiver, offset, seed)
        drawn += count
        opened.append(upper <= target)
    opened = np.array(opened)
    if not opened.any():
        return 0.0, drawn
    runs = np.split(np.arange(len(offsets)), np.flatnonzero(np.diff(opened.astype(int))) + 1)
    runs = [run for run in runs if opened[run[0]]]
    widest = max(runs, key=len)
    if widest[0] == 0 or widest[-1] == len(offsets) - 1:
        raise ValueError("the open eye reaches the end of the scan")
    edges = []
    for inside, outside in ((widest[0], widest[0] - 1), (widest[-1], widest[-1] + 1)):
        good, bad = offsets[inside], offsets[outside]
        for _ in range(REFINE):
            middle = (good + bad) / 2
            _, upper, count = error_rate(pulses, receiver, middle, seed)
            drawn += count
            if upper <= target:
                good = middle
            else:
                bad = middle
        edges.append((good + bad) / 2)
    return (edges[1] - edges[0]) / UI, drawn


def lane_pattern(pulses, tables, codes):
    """Noise-free slicer input at each decision instant for the lane bench's PRBS7 and aggressors."""
    count = 4 * PATTERN
    sent = np.array(measure.prbs7(count))
    aggressors = [np.array(measure.prbs7(count, state)) for state in AGGRESSOR_STATES]
    delays = tables.clock_delay[:, codes["delay"]]
    apertures = np.array(tables.aperture).reshape(2, 2).mean(axis=1)
    instants, slots = [], []
    for n in range(2 * PATTERN, 3 * PATTERN + 1):
        phase = n % 2
        instant = n * UI + delays[phase] + apertures[phase]
        instants.append(instant)
        slots.append(int(round((instant - pulses.launch) / UI)))
    instants, slots = np.array(instants), np.array(slots)
    values = np.full(len(instants), pulses.baseline)
    for k in range(count):
        ages = instants - k * UI
        reach = (ages >= pulses.first) & (ages <= pulses.last)
        if not reach.any():
            continue
        values[reach] += sent[k] * pulses.value(pulses.victim, ages[reach])
        for pulse, bits in zip(pulses.aggressors, aggressors):
            values[reach] += bits[k] * pulses.value(pulse, ages[reach])
    return values, sent[slots], sent[slots - 1], instants - (slots * UI + pulses.launch)


def sampling_offset(tables, codes, pulses):
    """The clock's mean crossing at the codes' delay, folded into one UI about the pulse's launch."""
    clock = float(np.mean(tables.clock_delay[:, codes["delay"]]))
    return clock - pulses.launch - UI * round((clock - pulses.launch) / UI)


def estimate_at_codes(tables, codes, target=TARGET, seed=1):
    """Eye width at target and the upper bound of the error rate at the codes' own sampling instant."""
    lane.check_codes(codes)
    pulses = link.compose(tables)
    receiver = Receiver.from_tables(tables, codes)
    width, _ = eye_width(pulses, receiver, target, seed)
    _, upper, _ = error_rate(pulses, receiver, pulses.launch + sampling_offset(tables, codes, pulses), seed)
    return {"eye_width_ui": float(width), "ber_upper": upper}


def h1_code_offset(tables, codes, h1):
    """The codes' h1 code less the code whose threshold offset is half the first post-cursor h1.

    Code k sets each threshold (k - 1/2) DAC steps from Vref, and the step is the mean over the
    codes of the DAC's own threshold offsets at the codes' ref code.
    """
    row = tables.dac_row(int(codes["ref"]))
    offsets = (np.asarray(tables.dac_high[row], dtype=float) - np.asarray(tables.dac_low[row], dtype=float)) / 2
    # The code is judged against the step's size, so a DAC whose taps are swapped still names the
    # code that the design intends, and training on its tables shows how far it strays.
    step = abs(float(offsets[-1] - offsets[0])) / (len(offsets) - 1)
    if not step > 0:
        raise ValueError(f"the h1 DAC's threshold offset at ref code {row} does not move with the code")
    return int(codes["h1"]) - (h1 / 2 / step + 0.5)


def pulse_error(tables):
    """The tables' pulse error, which a build without the whole pulse deck leaves unmeasured."""
    value = float(tables.pulse_error_pct)
    if not np.isfinite(value):
        raise ValueError("the tables were built without the whole pulse deck, so they hold no pulse error")
    return value


def figures(tables, codes, target=TARGET, stretch=STRETCH, seed=1):
    """The model's figures at a set of codes, as name: number."""
    lane.check_codes(codes)
    pulses = link.compose(tables)
    pulse_h1 = float(pulses.value(pulses.victim, pulses.launch + UI))
    receiver = Receiver.from_tables(tables, codes)
    width, drawn = eye_width(pulses, receiver, target, seed)
    width_stretch, more = eye_width(pulses, receiver, stretch, seed)
    # the same eye with the DFE's tap at code 0
    width_h1_zero, zero_drawn = eye_width(pulses, Receiver.from_tables(tables, dict(codes, h1=0)), target, seed)
    values, bits, previous, offsets = lane_pattern(pulses, tables, codes)
    # the tap cancels the post-cursor one UI after the decision instant, not after the pulse's peak
    decision_h1 = float(np.mean(pulses.value(pulses.victim, pulses.launch + offsets + UI)))
    code_offset = h1_code_offset(tables, codes, decision_h1)
    h1 = slicer.Slicers(tables).h1(codes)
    _, upper, count = error_rate(pulses, receiver, pulses.launch + sampling_offset(tables, codes, pulses), seed)
    return {
        "eye_width_ui": float(width),
        "eye_width_1e15_ui": float(width_stretch),
        "eye_width_h1_zero_ui": float(width_h1_zero),
        "eye_height_mv": measure.eye_height(values, bits, previous, h1) * 1e3,
        "sample_time_ps": float(np.mean(offsets)) * 1e12,
        "ber_upper": upper,
        "samples": drawn + more + zero_drawn + count,
        "pulse_h0_mv": pulses.peak * 1e3,
        "pulse_h1_mv": pulse_h1 * 1e3,
        "decision_h1_mv": decision_h1 * 1e3,
        "h1_code_offset": code_offset,
        "launch_ps": pulses.launch * 1e12,
        "pulse_error_pct": pulse_error(tables),
        "clock_code_spread_ps": float(tables.clock_spread) * 1e12,
        "cpu_seconds": float(tables.cpu_seconds),
    }
