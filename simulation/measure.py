import re
from pathlib import Path

import numpy as np

# ngspice writes numbers with these characters only, so nan, inf and 1_0 are refused
_FOREIGN = re.compile(r"[^0-9eE.+\-\s]")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def prbs7(count, state=0x7f):
    """PRBS7 (x^7 + x^6 + 1, Fibonacci) from a 7-bit state whose bit 0 is the latest bit."""
    if not isinstance(state, int) or not 0 < state < 0x80:
        raise ValueError(f"prbs7 state {state!r} is not a nonzero 7-bit value")
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"prbs7 count {count!r} is not a whole number")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        bits.append(bit)
    return bits


def read_wrdata(path):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name, scale first."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [row for row in lines if row[2]]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][2]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line holds numbers, not a header of vector names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path}: header names {', '.join(duplicates)} more than once")
    body = lines[1:]
    if len(body) < 2:
        raise ValueError(f"{path}: fewer than 2 rows of data")

    for number, line, fields in body:
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} fields under a header of {len(names)}")
        if _FOREIGN.search(line):
            field = next(field for field in fields if _FOREIGN.search(field))
            raise ValueError(f"{path} line {number}: {field!r} is not a finite number")
    try:
        table = np.array([fields for _, _, fields in body], dtype=float)
    except ValueError:
        for number, _, fields in body:
            for field in fields:
                if not _is_number(field):
                    raise ValueError(f"{path} line {number}: {field!r} is not a number") from None
        raise
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise ValueError(f"{path} line {body[int(np.argmin(finite))][0]}: value is not finite")
    if not (np.diff(table[:, 0]) > 0).all():
        step = int(np.argmin(np.diff(table[:, 0]) > 0)) + 1
        raise ValueError(f"{path} line {body[step][0]}: {names[0]} does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time has shape {t.shape} and values {v.shape}")
    if len(t) < 2:
        raise ValueError(f"{len(t)} points, at least 2 needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("non-finite time or value")
    if not (np.diff(t) > 0).all():
        raise ValueError("time does not increase")
    return t, v


def _vector(data, name):
    if name not in data:
        raise ValueError(f"no vector {name!r} in the data")
    return data[name]


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level upward (or downward when rising is false)."""
    t, v = _trace(t, v)
    # a sample exactly at the level counts as above it, so rising and falling alternate
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_bits(data, clock, names, threshold, delay=0.0):
    """Bits of the named vectors at each rising clock edge plus delay, in the order of names.

    The clock and the sampled vectors are judged against the same threshold. Edges whose
    sampling instant lies outside the record are dropped.
    """
    if not names:
        raise ValueError("no vector named to sample")
    t = _vector(data, "time")
    edges = crossings(t, _vector(data, clock), threshold)
    vectors = [_trace(t, _vector(data, name))[1] for name in names]
    instants = edges + delay
    instants = instants[(instants >= t[0]) & (instants <= t[-1])]
    if len(instants) == 0:
        raise ValueError(f"no rising edge of {clock} through {threshold} with its sample inside the record")
    levels = np.array([np.interp(instants, t, v) for v in vectors])
    return [int(level >= threshold) for level in levels.T.ravel()]


def _bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{what} must be a sequence of 0 and 1")
    return bits.astype(int)


def compare(sent, received, skip=0, period=None):
    """Errors of the received bits against the periodic sent pattern at the best cyclic offset.

    The offset is the index in the sent period that lines up with the first compared bit.
    second_best is the error count at the next best offset, a measure of how sure the alignment is.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    period = len(sent) if period is None else period
    if not 1 < period <= len(sent):
        raise ValueError(f"period {period} does not fit {len(sent)} sent bits")
    if (sent[period:] != sent[:len(sent) - period]).any():
        raise ValueError(f"sent pattern does not repeat every {period} bits")
    if skip < 0:
        raise ValueError(f"skip {skip} is negative")
    received = received[skip:]
    if len(received) < period:
        raise ValueError(f"{len(received)} received bits after skipping {skip}, at least {period} needed")

    pattern = sent[:period]
    positions = np.arange(len(received))
    errors = np.array([(received != pattern[(offset + positions) % period]).sum() for offset in range(period)])
    offset = int(np.argmin(errors))
    return {"bit_errors": int(errors[offset]), "bits_compared": len(received), "offset": offset,
            "second_best": int(np.delete(errors, offset).min())}


def energy_pj_per_bit(data, supplies, start, stop, bits, tolerance=1e-3):
    """Energy per bit in pJ over [start, stop], total and by current vector.

    supplies holds (voltage name, current name, weight). ngspice gives a source's current
    into its positive terminal, so a supply that delivers power has a negative current.
    A supply that takes in more than tolerance pJ/bit before weighting raises, as a sign slip would.
    """
    t = _vector(data, "time")
    if not start < stop:
        raise ValueError(f"window {start} to {stop} is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the data, {t[0]} to {t[-1]}")
    if not bits > 0:
        raise ValueError(f"bit count {bits} is not positive")
    if not supplies:
        raise ValueError("no supply given")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    each = {}
    for voltage, current, weight in supplies:
        if current in each:
            raise ValueError(f"supply current {current!r} given twice")
        if not (np.isfinite(weight) and weight > 0):
            raise ValueError(f"weight {weight} of {current!r} is not positive")
        _, power = _trace(t, _vector(data, voltage) * -_vector(data, current))
        samples = np.interp(grid, t, power)
        energy = float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2) / bits * 1e12
        if energy < -tolerance:
            raise ValueError(f"{current!r} takes in {-energy:g} pJ/bit, the current sign is likely reversed")
        each[current] = weight * energy
    return sum(each.values()), each


def eye_height(values, bits, previous, h1):
    """Eye height after the DFE tap: lowest corrected one less highest corrected zero."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    previous = _bits(previous, "previous bits")
    if not values.shape == bits.shape == previous.shape:
        raise ValueError(f"{len(values)} values, {len(bits)} bits and {len(previous)} previous bits")
    if not (np.isfinite(values).all() and np.isfinite(h1)):
        raise ValueError("non-finite value or h1")
    if bits.all() or not bits.any():
        raise ValueError("eye height needs both ones and zeros")
    corrected = values - h1 * np.where(previous == 1, 1, -1)
    return float(corrected[bits == 1].min() - corrected[bits == 0].max())


def peak_time(t, v):
    """Time of a pulse's maximum, refined by a parabola through the three samples around it."""
    t, v = _trace(t, v)
    top = int(np.argmax(v))
    if top == 0 or top == len(v) - 1:
        raise ValueError("maximum lies at the end of the record")
    t0, t1, t2 = t[top - 1:top + 2]
    v0, v1, v2 = v[top - 1:top + 2]
    # argmax takes the first of equal samples, so v0 < v1 and the denominator is positive
    numerator = (t1 - t0) ** 2 * (v1 - v2) - (t2 - t1) ** 2 * (v1 - v0)
    denominator = (t1 - t0) * (v1 - v2) + (t2 - t1) * (v1 - v0)
    return float(t1 - numerator / denominator / 2)


def pulse_cursors(t, v, launch, unit, lead=4, tolerance=1e-3, count=None):
    """Cursors of a single-bit pulse against the settled level before it was launched.

    The baseline is the mean of v over lead unit intervals before launch, and it must stay
    within tolerance (V) of that mean, or the line had not settled from its last state.
    h0 is the peak above the baseline, and cursors[k] the value k unit intervals after the
    peak (k = -1 is the precursor). centre is the middle between the pulse's crossings of half
    of h0 either side of its peak. A pulse whose h0 is not positive, or whose post-cursor
    exceeds half of h0, is refused.
    """
    t, v = _trace(t, v)
    if not unit > 0 or not lead > 0:
        raise ValueError(f"unit interval {unit} or lead {lead} is not positive")
    start = launch - lead * unit
    if start < t[0]:
        raise ValueError(f"the record starts at {t[0]:g} s, after the baseline window opens at {start:g} s")
    window = (t >= start) & (t <= launch)
    if np.count_nonzero(window) < 2:
        raise ValueError("fewer than 2 samples before the launch")
    baseline = float(np.mean(v[window]))
    drift = float(np.max(np.abs(v[window] - baseline)))
    if drift > tolerance:
        raise ValueError(f"the baseline moves by {drift * 1e3:.3g} mV before the pulse, more than "
                         f"{tolerance * 1e3:.3g} mV")

    after = t > launch
    peak = peak_time(t[after], v[after])
    h0 = float(np.interp(peak, t, v)) - baseline
    if not h0 > 0:
        raise ValueError(f"the pulse peak h0 = {h0 * 1e3:.3g} mV is not positive")
    last = int((t[-1] - peak) / unit)
    if count is not None:
        if last < count:
            raise ValueError(f"the record holds {last} post-cursors, {count} needed")
        last = count
    if last < 1:
        raise ValueError("the record ends before the first post-cursor")
    cursors = {k: float(np.interp(peak + k * unit, t, v)) - baseline for k in range(-1, last + 1)}
    worst = max(range(1, last + 1), key=lambda k: abs(cursors[k]))
    if abs(cursors[worst]) > h0 / 2:
        raise ValueError(f"post-cursor {worst} is {cursors[worst] * 1e3:.3g} mV, more than half of "
                         f"h0 = {h0 * 1e3:.3g} mV")
    cursors[0] = h0

    half = baseline + h0 / 2
    rising = crossings(t, v, half)
    falling = crossings(t, v, half, rising=False)
    rising = rising[(rising > launch) & (rising <= peak)]
    falling = falling[falling >= peak]
    if len(rising) == 0 or len(falling) == 0:
        raise ValueError("the pulse does not cross half of h0 on both sides of its peak")
    centre = float(rising[-1] + falling[0]) / 2
    return {"peak": peak, "centre": centre, "baseline": baseline, "drift": drift, "h0": h0, "cursors": cursors}


def flip_instant(offsets, decisions, early):
    """Instant at which a swept step stops reaching a decision.

    offsets holds each step's time against its clock edge, in sweep order, and decisions the
    slicer's decision for it. Steps before the decision instant give the early decision, steps
    after it the other, and the instant is the middle of the two steps around the single flip.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = _bits(decisions, "decisions")
    if offsets.shape != decisions.shape or len(offsets) < 2:
        raise ValueError(f"{len(offsets)} offsets against {len(decisions)} decisions")
    if not (np.diff(offsets) > 0).all():
        raise ValueError("step offsets do not increase")
    if early not in (0, 1):
        raise ValueError(f"early decision {early!r} is not 0 or 1")
    changes = np.flatnonzero(np.diff(decisions))
    if len(changes) != 1 or decisions[0] != early:
        raise ValueError(f"decisions change {len(changes)} times over the sweep, starting at {decisions[0]}, "
                         f"not once from {early}")
    k = int(changes[0])
    return float((offsets[k] + offsets[k + 1]) / 2)


def decision_samples(t, v, edges, aperture, first, unit, count):
    """Slicer input at each decision instant, a clock edge plus the aperture delay.

    first is the time of bit 0's pulse peak at the slicer input, so bit n peaks at first + n unit.
    Returns the values, the bit each instant decides and the instant's offset from that bit's peak.
    """
    t, v = _trace(t, v)
    instants = np.asarray(edges, dtype=float) + aperture
    if len(instants) == 0:
        raise ValueError("no clock edge to sample at")
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("a decision instant lies outside the record")
    slots = np.round((instants - first) / unit).astype(int)
    if np.any(slots < 1) or np.any(slots >= count):
        raise ValueError("a decision instant falls outside the sent pattern")
    return np.interp(instants, t, v), slots, instants - (first + slots * unit)


def trip_point(values, decisions, overlap=0.0):
    """Input level between the highest input decided 0 and the lowest decided 1, and the gap between them.

    The gap is negative where decisions of both kinds share a band of input, which is refused when
    it is wider than overlap (V).
    """
    values = np.asarray(values, dtype=float)
    decisions = _bits(decisions, "decisions")
    if values.shape != decisions.shape:
        raise ValueError(f"{len(values)} values against {len(decisions)} decisions")
    if not np.isfinite(values).all():
        raise ValueError("non-finite input value")
    if decisions.all() or not decisions.any():
        raise ValueError("the slicer never changes its decision")
    low = float(values[decisions == 0].max())
    high = float(values[decisions == 1].min())
    if low - high > overlap:
        raise ValueError(f"decisions overlap from {high * 1e3:.3g} to {low * 1e3:.3g} mV")
    return (low + high) / 2, high - low


def logic_levels(t, v, instants, high):
    """Logic value of v at each instant, refused where v lies between a quarter and three quarters of high."""
    t, v = _trace(t, v)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) == 0:
        raise ValueError("no instant to read a decision at")
    if not high > 0:
        raise ValueError(f"logic high {high} is not positive")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("a decision is read outside the record")
    levels = np.interp(instants, t, v)
    unclear = np.flatnonzero((levels > high / 4) & (levels < 3 * high / 4))
    if len(unclear):
        k = int(unclear[0])
        raise ValueError(f"{levels[k]:.3g} V at {instants[k]:g} s is neither a 0 nor a 1")
    return (levels >= high / 2).astype(int)


def hold_instants(edges, closes, opens, within):
    """Middle of each hold after a sampling edge, from the latch's first closing after the edge to its next opening.

    A closing more than within after its edge, or a hold that never ends, is a missing decision.
    """
    edges = np.asarray(edges, dtype=float)
    closes = np.asarray(closes, dtype=float)
    opens = np.asarray(opens, dtype=float)
    if len(edges) == 0:
        raise ValueError("no sampling edge")
    close = np.searchsorted(closes, edges, side="right")
    if np.any(close >= len(closes)) or np.any(closes[np.minimum(close, len(closes) - 1)] - edges > within):
        raise ValueError("the latch does not close within its period after a sampling edge")
    closing = closes[close]
    reopen = np.searchsorted(opens, closing, side="right")
    if np.any(reopen >= len(opens)):
        raise ValueError("the latch does not open again after a hold")
    return (closing + opens[reopen]) / 2


def previous_decisions(edges, other_edges, other_decisions, within):
    """The other phase's decision from its latest sampling edge before each edge, which must lie within of it."""
    edges = np.asarray(edges, dtype=float)
    other_edges = np.asarray(other_edges, dtype=float)
    other_decisions = _bits(other_decisions, "other decisions")
    if len(other_edges) != len(other_decisions):
        raise ValueError(f"{len(other_edges)} edges against {len(other_decisions)} decisions of the other phase")
    index = np.searchsorted(other_edges, edges, side="left") - 1
    if np.any(index < 0):
        raise ValueError("an edge has no decision of the other phase before it")
    if np.any(edges - other_edges[index] > within):
        raise ValueError("the other phase's decision before an edge is missing")
    return other_decisions[index]


def selection_errors(selected, high, low, previous):
    """Selected decisions that differ from the slicer the previous decided bit selects (high after a 1).

    split counts the decisions where the two slicers disagree, the only ones where a wrong select can show.
    """
    selected = _bits(selected, "selected decisions")
    high = _bits(high, "high slicer decisions")
    low = _bits(low, "low slicer decisions")
    previous = _bits(previous, "previous decisions")
    if not len(selected) == len(high) == len(low) == len(previous) > 0:
        raise ValueError(f"{len(selected)} selected, {len(high)} high, {len(low)} low and {len(previous)} previous "
                         "decisions")
    expected = np.where(previous == 1, high, low)
    return {"errors": int(np.sum(selected != expected)), "checked": len(selected), "split": int(np.sum(high != low))}


def slicer_errors(decisions, sent, chosen):
    """One slicer's errors against the bits sent, where it was the selected slicer and where it was not."""
    decisions = _bits(decisions, "decisions")
    sent = _bits(sent, "sent bits")
    chosen = _bits(chosen, "selections")
    if not len(decisions) == len(sent) == len(chosen) > 0:
        raise ValueError(f"{len(decisions)} decisions, {len(sent)} sent bits and {len(chosen)} selections")
    wrong = decisions != sent
    return int(np.sum(wrong & (chosen == 1))), int(np.sum(wrong & (chosen == 0)))
