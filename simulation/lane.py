import argparse
import importlib
import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from simulation import measure, spice

CELLS = ["tx_mux2", "tx_sst", "tx_ckdrv", "pad_esd", "rx_term", "rx_ckrx", "rx_dly", "rx_dac",
         "rx_slicer_pair", "rx_dfe_sel"]
DECKS = Path(__file__).resolve().parent / "decks"

UI = 625e-12
PERIOD = 2 * UI
EDGE = 60e-12
START = 2e-9
PATTERN = 127

DELAY_BITS = 7
H1_BITS = 5
REF_BITS = 3
REF_CODE = 4
TRIM_BITS = 6
TRIM_CENTRE = 32
SLICERS = ["hi_a", "lo_a", "hi_b", "lo_b"]
AGGRESSOR_STATES = (0x35, 0x4b)

# pulse bench: the line settles from the mux's first zeros before the pulse bit
PULSE_BIT = 8
PULSE_STOP = START + 20 * UI
PULSE_LEAD = 4
PULSE_DRIFT = 1e-3
PULSE_CURSORS = 6

# clock bench: cycle SKIP is left out, and edges 2 and 3 after the gap are timed
SKIP = 5
TIMED_EDGES = range(2, 4)
FIRST_REACH = 4e-9
STEP_BOUND = 45e-12

# trim bench
TRIM_CYCLES = 8
TRIM_COUNTED = range(3, 8)

# mission-mode trip bench: the input ramps across both thresholds and back, beyond them by
# TRIP_SPAN and by the largest trim step for every code away from the centre
WARM_CYCLES = 2
TRIP_SPAN = 20e-3
TRIM_STEP_BOUND = 3e-3
TRIP_RESOLUTION = 2.5e-3
TRIP_OVERLAP = 2e-3

# aperture bench: one step for each phase a cycle, swept against its clock edge
APERTURE_OFFSETS = np.arange(-80, 221, 12) * 1e-12
APERTURE_OVERDRIVE = 20e-3
# a decision is read this long before its slicer's next sampling edge
READ_AHEAD = 20e-12

# lane run: the delay line's output settles by its fourth edge, and the demux takes two words to fill
LOAD_CYCLES = 4
CLOCK_SETTLED = 5e-12
WORD = 4 * PERIOD
WORDS = 16
LANE_TIMEOUT = 4 * 3600
FIGURES = "lane.figures"
SUPPLIES = [("v(vdd_tx)", "i(vdd_tx)", 1.0), ("v(vddl_tx)", "i(vddl_tx)", 1.0),
            ("v(vdd_ckdrv)", "i(vdd_ckdrv)", 1 / 16), ("v(vddl_ckdrv)", "i(vddl_ckdrv)", 1 / 16),
            ("v(vdd_ckrx)", "i(vdd_ckrx)", 1 / 16), ("v(vdd_dly)", "i(vdd_dly)", 1.0),
            ("v(vdd_rx)", "i(vdd_rx)", 1.0), ("v(vddl_rx)", "i(vddl_rx)", 1.0)]
DOUT = [f"v(dout{bit})" for bit in range(8)]
ENABLES = ("v(xrx.xselect_a.enable)", "v(xrx.xselect_b.enable)")
SELECTED = ("v(xrx.d_a)", "v(xrx.d_b)")
DECISIONS = [f"v(xrx.q_{slicer})" for slicer in SLICERS]


class ShortRecord(ValueError):
    pass


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def run(self, template, name, timeout=3600, **values):
        values["OUTPUT"] = f"{name}.dat"
        deck = spice.compose(self.header, self.netlist, fill((DECKS / f"{template}.sp").read_text(), values))
        log = spice.run(deck, self.folder, name, timeout=timeout)
        return log, self.folder / f"{name}.dat"


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise ValueError(f"deck template has no value for {', '.join(left)}")
    return text


def pwl(transitions, initial, edge=EDGE):
    """PWL points from (time, level) transitions, each edge centred on its time."""
    points = [(0.0, initial)]
    level = initial
    for time, new in transitions:
        if new == level:
            continue
        if time - edge / 2 <= points[-1][0]:
            raise ValueError(f"transition at {time:g} s overlaps the one before")
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return " ".join(f"{time * 1e12:.3f}p {level}" for time, level in points)


def gray(code):
    return code ^ (code >> 1)


def code_bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_lines(codes):
    """Each code pin tied high or low through 1 kohm, codes as {prefix: (value, width)}."""
    lines = []
    for prefix, (value, width) in codes.items():
        for bit, level in zip(reversed(range(width)), code_bits(value, width)):
            lines.append(f"r{prefix}{bit} {'code_high' if level else '0'} {prefix}{bit} 1k")
    return "\n".join(lines)


def control_lines(**levels):
    return "\n".join(f"r{name} {'code_high' if level else '0'} {name} 1k" for name, level in levels.items())


def receiver_codes(h1, trims, ref=REF_CODE):
    codes = {"h1_code": (h1, H1_BITS), "ref_code": (ref, REF_BITS)}
    for slicer in SLICERS:
        level, phase = slicer.split("_")
        codes[f"trim_{level}_{phase}"] = (trims[slicer], TRIM_BITS)
    return codes


CODE_WIDTHS = {"delay": DELAY_BITS, "h1": H1_BITS, "ref": REF_BITS, "trim_hi_a": TRIM_BITS, "trim_lo_a": TRIM_BITS,
               "trim_hi_b": TRIM_BITS, "trim_lo_b": TRIM_BITS}


def check_codes(codes):
    """A lane's codes as whole numbers, each inside its own range."""
    checked = {}
    for name, width in CODE_WIDTHS.items():
        if name not in codes:
            raise ValueError(f"no {name} code")
        value = codes[name]
        if isinstance(value, bool) or int(value) != value or not 0 <= value < 1 << width:
            raise ValueError(f"{name} code {value!r} is not a whole number from 0 to {(1 << width) - 1}")
        checked[name] = int(value)
    return checked


def trims_of(codes):
    return {slicer: codes[f"trim_{slicer}"] for slicer in SLICERS}


def lane_codes(codes):
    """Code pins of the whole lane; the delay line takes its code in Gray."""
    lines = code_lines({"delay_code": (gray(codes["delay"]), DELAY_BITS)})
    return lines + "\n" + code_lines(receiver_codes(codes["h1"], trims_of(codes), codes["ref"]))


def clock_edges(cycles, skip=None):
    """Far-end clock transitions: rising at START + 2 n UI, falling one UI later."""
    edges = []
    for cycle in range(cycles):
        if cycle == skip:
            continue
        edges += [(START + 2 * cycle * UI, 1), (START + (2 * cycle + 1) * UI, 0)]
    return edges


def clock_sources(cycles, skip=None, high="{vdd}"):
    edges = clock_edges(cycles, skip)
    true = pwl([(time, high if level else 0) for time, level in edges], 0)
    complement = pwl([(time, 0 if level else high) for time, level in edges], high)
    return true, complement


def data_sources(bits, high="{vdd}"):
    """d_even and d_odd for a serial stream, each bit held from one UI before its capture edge to one after.

    The mux captures and launches bit j on far-end clock edge j (even bits on ck rising,
    odd bits on ck falling), edge j being at START + j UI.
    """
    even = [(START + (j - 1) * UI, high if bit else 0) for j, bit in enumerate(bits) if j % 2 == 0]
    odd = [(START + (j - 1) * UI, high if bit else 0) for j, bit in enumerate(bits) if j % 2 == 1]
    return pwl(even, 0), pwl(odd, 0)


def serial_source(bits, delay, high="{vddl}"):
    return pwl([(START + j * UI + delay, high if bit else 0) for j, bit in enumerate(bits)], 0)


def edge_delay(output, source):
    """Mean delay from source edges to output edges, both with one missing cycle to match them up.

    The last long spacing is taken as the missing cycle, because a delay line that is still
    loading its code can stretch an earlier one.
    """
    output = np.asarray(output, dtype=float)
    source = np.asarray(source, dtype=float)
    gaps = []
    for times in (output, source):
        if len(times) < 4:
            raise ValueError(f"{len(times)} edges, too few to find the missing cycle")
        spacing = np.diff(times)
        long = np.flatnonzero(spacing > 1.5 * np.median(spacing))
        if len(long) == 0:
            raise ValueError("no missing cycle among the edges")
        gaps.append(int(long[-1]) + 1)
    delays = []
    for k in TIMED_EDGES:
        if gaps[0] + k >= len(output) or gaps[1] + k >= len(source):
            raise ShortRecord(f"edge {k} after the missing cycle is not in the record")
        delays.append(output[gaps[0] + k] - source[gaps[1] + k])
    return float(np.mean(delays))


def choose_target(launch, low, high):
    """The sampling delay, launch plus whole UIs, nearest the middle of the delay line's range."""
    if not low < high:
        raise ValueError(f"delay range {low:g} to {high:g} s is empty")
    middle = (low + high) / 2
    target = launch + round((middle - launch) / UI) * UI
    if not low <= target <= high:
        raise ValueError(f"no launch plus whole UIs inside the delay range {low:g} to {high:g} s")
    return target


def nearest_code(delay, target, known):
    """Code whose delay is nearest the target, on a delay that rises with the code.

    known holds the delays measured so far, the lowest and highest code among them.
    The bracket around the target is cut at the interpolated code until a cut leaves more
    than three quarters of it, and at its middle from then on. A code within half a mean
    step of the target ends the search.
    """
    low, high = min(known), max(known)
    if not known[low] <= target <= known[high]:
        raise ValueError(f"target {target:g} s lies outside {known[low]:g} to {known[high]:g} s")
    step = (known[high] - known[low]) / (high - low)
    halve = False
    while high - low > 1:
        width = high - low
        if halve or known[high] <= known[low]:
            cut = (low + high) // 2
        else:
            cut = low + round((target - known[low]) / (known[high] - known[low]) * width)
            cut = min(max(cut, low + 1), high - 1)
        if cut not in known:
            known[cut] = delay(cut)
        if abs(known[cut] - target) <= step / 2:
            return cut
        if known[cut] < target:
            low = cut
        else:
            high = cut
        halve = halve or (high - low) * 4 > width * 3
    return min((low, high), key=lambda code: abs(known[code] - target))


def nearest_h1(table, h1):
    return min(range(len(table)), key=lambda code: abs(table[code] - h1))


def trim_search(decide):
    """Trim codes at each slicer's flip, bisecting from both ends of the trim range.

    decide(codes) returns each slicer's decision with its input tied to its threshold.
    A slicer whose decision is the same at both ends keeps the end its neighbours' sign points to.
    """
    top = (1 << TRIM_BITS) - 1
    low = {slicer: 0 for slicer in SLICERS}
    high = {slicer: top for slicer in SLICERS}
    at_low = decide(low)
    at_high = decide(high)
    flips = [slicer for slicer in SLICERS if at_low[slicer] != at_high[slicer]]
    if not flips:
        raise ValueError("no slicer changes its decision over the trim range")
    # a higher code raises the trip point when the decision falls from 1 at code 0
    raises = sum(at_low[slicer] for slicer in flips) * 2 > len(flips)
    codes = {}
    for slicer in SLICERS:
        if slicer not in flips:
            codes[slicer] = top if at_low[slicer] == raises else 0
    while any(high[slicer] - low[slicer] > 1 for slicer in flips):
        trial = {slicer: codes.get(slicer, (low[slicer] + high[slicer]) // 2) for slicer in SLICERS}
        decisions = decide(trial)
        for slicer in flips:
            if high[slicer] - low[slicer] <= 1:
                continue
            if decisions[slicer] == at_low[slicer]:
                low[slicer] = trial[slicer]
            else:
                high[slicer] = trial[slicer]
    for slicer in flips:
        codes[slicer] = high[slicer]
    return codes


def quiet_delay(edges, transitions, period):
    """Delay after each clock edge that lies furthest from every transition of the sampled outputs."""
    if len(edges) == 0 or len(transitions) == 0:
        raise ValueError("no clock edge or no output transition to place the sample against")
    origin = edges[np.searchsorted(edges, transitions, side="right") - 1]
    inside = np.searchsorted(edges, transitions, side="right") > 0
    phases = np.sort(np.mod(transitions[inside] - origin[inside], period))
    if len(phases) == 0:
        raise ValueError("no output transition after a clock edge")
    gaps = np.diff(np.concatenate((phases, [phases[0] + period])))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, period))


def latch_gap(rise_a, fall_a, rise_b, fall_b):
    """Smallest time from one latch closing to the other latch opening (negative when they overlap)."""
    gaps = []
    for opens, closes_other, opens_other in ((rise_b, fall_a, rise_a), (rise_a, fall_b, rise_b)):
        for time in opens:
            # the other latch's pulse that opened last before this one opens
            before = np.flatnonzero(np.asarray(opens_other) < time)
            if len(before) == 0:
                continue
            start = opens_other[before[-1]]
            after = np.flatnonzero(np.asarray(closes_other) > start)
            if len(after) == 0:
                continue
            gaps.append(time - closes_other[after[0]])
    if not gaps:
        raise ValueError("no latch opening follows the other latch's pulse")
    return float(min(gaps))


def pulse(bench, ref=REF_CODE):
    bits = [0] * (2 * int((PULSE_STOP - START) / UI))
    bits[PULSE_BIT] = 1
    ck, ckb = clock_sources(int((PULSE_STOP - START) / PERIOD) + 1)
    even, odd = data_sources(bits)
    codes = code_lines(receiver_codes(0, {slicer: TRIM_CENTRE for slicer in SLICERS}, ref))
    codes += "\n" + control_lines(cal=0)
    _, output = bench.run("pulse", "pulse", CK=ck, CKB=ckb, EVEN=even, ODD=odd, CODES=codes,
                          STOP=f"{PULSE_STOP * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, PULSE_STOP)
    t = data["time"]
    launch_edge = START + PULSE_BIT * UI
    shape = measure.pulse_cursors(t, data["v(rx_core)"], launch_edge, UI, lead=PULSE_LEAD, tolerance=PULSE_DRIFT,
                                  count=PULSE_CURSORS)
    tx = data["v(tx_core)"]
    half = (tx.max() + tx.min()) / 2
    rising = measure.crossings(t, tx, half)
    if len(rising) != 1 or not rising[0] > launch_edge:
        raise ValueError(f"the driver output rises {len(rising)} times for one bit, or before its launch edge")
    cursors = shape["cursors"]
    return {"launch": shape["peak"] - launch_edge, "centre": shape["centre"] - launch_edge,
            "driver": rising[0] - launch_edge, "h0": shape["h0"],
            "drift": shape["drift"], "precursor": cursors[-1],
            "post": [cursors[k] for k in range(1, PULSE_CURSORS + 1)],
            # the data swings from ground, so the DFE tap is half the pulse's first post-cursor
            "h1": cursors[1] / 2}


def pulse_figures(shape):
    figures = {"launch_ps": shape["launch"] * 1e12, "pulse_centre_ps": shape["centre"] * 1e12,
               "pulse_h0_mv": shape["h0"] * 1e3,
               "pulse_precursor_mv": shape["precursor"] * 1e3, "pulse_baseline_drift_mv": shape["drift"] * 1e3,
               "h1_tap_mv": shape["h1"] * 1e3}
    figures.update({f"pulse_h{k}_mv": value * 1e3 for k, value in enumerate(shape["post"], start=1)})
    return figures


def clock_delay(bench, code, reach):
    """Far-end clock edge to slicer clock edge, both phases averaged, for a delay code.

    reach bounds the delay from above. A record found too short is run once more, twice as long.
    """
    codes = code_lines({"delay_code": (gray(code), DELAY_BITS)})
    for attempt in range(2):
        cycles = SKIP + 2 + max(TIMED_EDGES) + math.ceil(reach / PERIOD)
        ck, ckb = clock_sources(cycles, skip=SKIP)
        stop = START + cycles * PERIOD
        _, output = bench.run("clock", f"clock_{code:03d}", CK=ck, CKB=ckb, CODES=codes,
                              STOP=f"{stop * 1e9:.4f}n")
        data = measure.read_wrdata(output)
        check_end(data, stop)
        t = data["time"]
        half = data["v(clka)"].max() / 2
        edges = clock_edges(cycles, skip=SKIP)
        try:
            delays = [edge_delay(measure.crossings(t, data[name], half),
                                 [time for time, value in edges if value == level])
                      for name, level in (("v(clka)", 1), ("v(clkb)", 0))]
        except ShortRecord:
            if attempt:
                raise
            reach *= 2
            continue
        return sum(delays) / 2


def dac_table(bench):
    sources = "\n".join(f"vh1_code{bit} h1_source{bit} 0 0\nrh1_code{bit} h1_source{bit} h1_code{bit} 1k"
                        for bit in range(H1_BITS))
    sweep = ["op", "let high = v(vdd_rx)", 'set high = "$&high"']
    for code in range(1 << H1_BITS):
        for bit, level in zip(reversed(range(H1_BITS)), code_bits(code, H1_BITS)):
            sweep.append(f"alter vh1_code{bit} dc = {'$high' if level else 0}")
        sweep += ["op", f'echo "dac_hi_{code} = $&v(vth_hi)"', f'echo "dac_lo_{code} = $&v(vth_lo)"']
    log, _ = bench.run("dac", "dac", CODES=sources, SWEEP="\n".join(sweep))
    figures = spice.figures(log)
    table = []
    for code in range(1 << H1_BITS):
        if f"dac_hi_{code}" not in figures or f"dac_lo_{code}" not in figures:
            raise ValueError(f"the DAC sweep printed no threshold for code {code}")
        table.append((figures[f"dac_hi_{code}"] - figures[f"dac_lo_{code}"]) / 2)
    return table


class TrimRun:
    def __init__(self, bench, h1):
        self.bench, self.h1, self.count = bench, h1, 0

    def __call__(self, trims):
        clka, clkb = clock_sources(TRIM_CYCLES)
        codes = code_lines(receiver_codes(self.h1, trims)) + "\n" + control_lines(cal=1)
        stop = START + TRIM_CYCLES * PERIOD
        self.count += 1
        _, output = self.bench.run("trim", f"trim_{self.count}", CLKA=clka, CLKB=clkb, CODES=codes,
                                   STOP=f"{stop * 1e9:.4f}n")
        data = measure.read_wrdata(output)
        check_end(data, stop)
        half = data["v(clka)"].max() / 2
        decisions = {}
        for slicer in SLICERS:
            # read each decision just before its own slicer's next sampling edge
            phase = 0 if slicer.endswith("a") else UI
            instants = [START + 2 * cycle * UI + phase - 20e-12 for cycle in TRIM_COUNTED]
            levels = np.interp(instants, data["time"], data[f"v(q_{slicer})"])
            decisions[slicer] = int(np.sum(levels > half) * 2 > len(levels))
        return decisions


def check_end(data, stop):
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"the transient stopped at {data['time'][-1]:g} s, before {stop:g} s")


def phase_of(slicer):
    return slicer.split("_")[1]


def own_edges(data, slicer, half):
    name = f"v(clk{phase_of(slicer)})"
    return measure.crossings(data["time"], data[name], half)


def decisions_before(data, slicer, edges, half):
    """Each slicer's decision after the given sampling edges, read just before its next one."""
    levels = np.interp(np.asarray(edges) + PERIOD - READ_AHEAD, data["time"], data[f"v(q_{slicer})"])
    return (levels > half).astype(int)


def trip_ramp(cycles):
    """Source points from the low level up to the high one and back, cycles periods each way."""
    start = START + WARM_CYCLES * PERIOD
    top = start + cycles * PERIOD
    end = top + cycles * PERIOD
    points = [(0.0, "{ramp_low}"), (start, "{ramp_low}"), (top, "{ramp_high}"), (end, "{ramp_low}")]
    return " ".join(f"{time * 1e12:.3f}p {level}" for time, level in points), start, top, end


def trip_reach(codes, h1):
    """How far beyond the middle of the thresholds the ramp goes, and its length in clock periods."""
    span = abs(h1) + TRIP_SPAN + TRIM_STEP_BOUND * max(abs(codes[f"trim_{slicer}"] - TRIM_CENTRE) for slicer in SLICERS)
    return span, math.ceil(2 * span / TRIP_RESOLUTION)


def mission_trips(bench, codes, h1):
    """Each slicer's trip point with the calibration switch open, its input ramped through the channel.

    The trip is the mean of the rising and the falling ramp, and the hysteresis their difference.
    """
    span, cycles = trip_reach(codes, h1)
    ramp, start, top, end = trip_ramp(cycles)
    stop = end + PERIOD
    clka, clkb = clock_sources(math.ceil((stop - START) / PERIOD) + 1)
    lines = code_lines(receiver_codes(codes["h1"], trims_of(codes), codes["ref"])) + "\n" + control_lines(cal=0)
    _, output = bench.run("trip", "trip", RAMP=ramp, CLKA=clka, CLKB=clkb, CODES=lines, SPAN=span - abs(h1),
                          STOP=f"{stop * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, stop)
    t = data["time"]
    half = data["v(clka)"].max() / 2
    trips = {}
    for slicer in SLICERS:
        edges = own_edges(data, slicer, half)
        levels = []
        for first, last in ((start, top), (top, end)):
            inside = edges[(edges >= first) & (edges + PERIOD <= last)]
            values = np.interp(inside, t, data["v(in)"])
            level, _ = measure.trip_point(values, decisions_before(data, slicer, inside, half), TRIP_OVERLAP)
            levels.append(level)
        window = (t >= start) & (t <= end)
        threshold = float(np.mean(data[f"v(vth_{slicer.split('_')[0]})"][window]))
        trips[slicer] = {"level": float(np.mean(levels)), "offset": float(np.mean(levels)) - threshold,
                         "hysteresis": levels[0] - levels[1]}
    return trips


def aperture_steps(offsets):
    """Input steps at each offset from phase a's edges and from phase b's, rising for phase a in the
    first sweep and falling for it in the second."""
    low, high = "{step_low}", "{step_high}"
    first = START + WARM_CYCLES * PERIOD
    second = first + (len(offsets) + 1) * PERIOD
    transitions = []
    for origin, (early, late) in ((first, (high, low)), (second, (low, high))):
        if origin == second:
            # back to the high level in the spare cycle between the sweeps
            transitions.append((second - PERIOD + UI / 2, high))
        for k, offset in enumerate(offsets):
            edge = origin + k * PERIOD
            transitions += [(edge + offset, early), (edge + UI + offset, late)]
    stop = second + (len(offsets) + 1) * PERIOD
    return pwl(transitions, low), first, second, stop


def nearest(times, targets, within):
    times = np.asarray(times)
    if len(times) == 0:
        raise ValueError("no crossing to match")
    index = np.clip(np.searchsorted(times, targets), 1, len(times) - 1)
    chosen = np.where(np.abs(times[index - 1] - targets) <= np.abs(times[index] - targets), index - 1, index)
    found = times[chosen]
    if np.any(np.abs(found - targets) > within):
        raise ValueError(f"no crossing within {within * 1e12:.0f} ps of an expected one")
    return found


def slicer_apertures(bench, codes, trips):
    """Delay from each slicer's clock-pin crossing to its decision instant, for steps up and down.

    A step through the slicer's own mission trip level decides with it while it crosses before the
    decision instant, and the instant lies where the decisions flip over the sweep.
    """
    steps, first, second, stop = aperture_steps(APERTURE_OFFSETS)
    clka, clkb = clock_sources(math.ceil((stop - START) / PERIOD) + 1)
    lines = code_lines(receiver_codes(codes["h1"], trims_of(codes), codes["ref"])) + "\n" + control_lines(cal=0)
    _, output = bench.run("aperture", "aperture", STEP=steps, CLKA=clka, CLKB=clkb, CODES=lines,
                          SPAN=APERTURE_OVERDRIVE, STOP=f"{stop * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, stop)
    t = data["time"]
    half = data["v(clka)"].max() / 2
    apertures = {}
    for slicer in SLICERS:
        shift = 0.0 if phase_of(slicer) == "a" else UI
        edges = own_edges(data, slicer, half)
        each = []
        for origin, rising in ((first, phase_of(slicer) == "a"), (second, phase_of(slicer) == "b")):
            nominal = origin + shift + np.arange(len(APERTURE_OFFSETS)) * PERIOD
            clock = nearest(edges, nominal, UI / 4)
            crossing = nearest(measure.crossings(t, data["v(in)"], trips[slicer]["level"], rising),
                               nominal + APERTURE_OFFSETS, UI / 4)
            decisions = decisions_before(data, slicer, clock, half)
            each.append(measure.flip_instant(crossing - clock, decisions, int(rising)))
        apertures[slicer] = {"rising": each[0] if phase_of(slicer) == "a" else each[1],
                             "falling": each[1] if phase_of(slicer) == "a" else each[0]}
        apertures[slicer]["mean"] = (apertures[slicer]["rising"] + apertures[slicer]["falling"]) / 2
    return apertures


class Timing:
    """Times of the whole-lane run, which follow the clock path's delay."""

    def __init__(self, clock_delay):
        self.steady = START + math.ceil((clock_delay + LOAD_CYCLES * PERIOD) / PERIOD) * PERIOD
        self.valid = self.steady + 2 * WORD
        self.stop = self.valid + WORDS * WORD + PERIOD


def lane(bench, timing, codes, driver_delay):
    count = int((timing.stop - START) / UI) + 2
    sent = measure.prbs7(count)
    ck, ckb = clock_sources(count // 2 + 1)
    even, odd = data_sources(sent)
    aggressors = [serial_source(measure.prbs7(count, state), driver_delay) for state in AGGRESSOR_STATES]
    reset = pwl([(timing.steady, 0)], "{vdd}")
    lines = lane_codes(codes) + "\n" + control_lines(cal=0, force_en=0, force_val=0)
    vectors = ["v(rx_core)", "v(xrx.vth_hi)", "v(xrx.vth_lo)", "v(clka)", "v(clkb)", "v(clk200)",
               *DOUT, *ENABLES, *SELECTED, *DECISIONS]
    vectors += [name for supply in SUPPLIES for name in supply[:2]]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, output = bench.run("lane", "lane", timeout=LANE_TIMEOUT, CK=ck, CKB=ckb, EVEN=even, ODD=odd,
                          AGGRESSOR1=aggressors[0], AGGRESSOR2=aggressors[1], RESET=reset, CODES=lines,
                          SAVE=" ".join(vectors), STOP=f"{timing.stop * 1e9:.4f}n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = measure.read_wrdata(output)
    check_end(data, timing.stop)
    return sent, data, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def check_clock(edges, start):
    """The slicer clock must run at its period once the delay line has loaded its code."""
    spacing = np.diff(edges[edges >= start])
    if len(spacing) == 0:
        raise ValueError("no slicer clock edge after the delay line has loaded its code")
    worst = float(np.max(np.abs(spacing - PERIOD)))
    if worst > CLOCK_SETTLED:
        raise ValueError(f"a slicer clock period is {worst * 1e12:.1f} ps off after the code load")


def lane_figures(sent, data, timing, launch, h1, apertures):
    """Bit comparison, eye, sampling time, latch gap and energy of a whole-lane run, and the compared bits.

    apertures gives each phase's delay from its clock-pin crossing to the decision instant,
    where the eye and the sampling time are read.
    """
    t = data["time"]
    high = float(np.median(data["v(vdd_rx)"]))
    half = high / 2
    figures = {}

    clk200 = measure.crossings(t, data["v(clk200)"], half)
    transitions = np.sort(np.concatenate([measure.crossings(t, data[name], half, rising)
                                          for name in DOUT for rising in (True, False)]))
    delay = quiet_delay(clk200, transitions[transitions >= timing.steady], WORD)
    received = measure.sample_bits(data, "v(clk200)", DOUT, half, delay)
    skip = 8 * int(np.sum(clk200 + delay < timing.valid))
    result = measure.compare(sent, received, skip=skip, period=PATTERN)
    compared = compared_bits(result["offset"], result["bits_compared"], clk200[skip // 8] + delay, launch)
    figures["bit_errors"] = result["bit_errors"]
    figures["bits_compared"] = result["bits_compared"]
    figures["alignment_margin"] = result["second_best"]

    values, slots, offsets = [], [], []
    for phase in ("a", "b"):
        edges = measure.crossings(t, data[f"v(clk{phase})"], half)
        check_clock(edges, timing.steady)
        edges = edges[(edges >= timing.steady) & (edges + apertures[phase] <= timing.stop - UI)]
        sampled = measure.decision_samples(t, data["v(rx_core)"], edges, apertures[phase], START + launch, UI,
                                           len(sent))
        for store, value in zip((values, slots, offsets), sampled):
            store.append(value)
    values, slots, offsets = (np.concatenate(store) for store in (values, slots, offsets))
    bits = np.array(sent)[slots]
    previous = np.array(sent)[slots - 1]
    figures["eye_height_mv"] = measure.eye_height(values, bits, previous, h1) * 1e3
    figures["sample_offset_ps"] = float(np.mean(offsets)) * 1e12
    figures["sample_spread_ps"] = float(np.ptp(offsets)) * 1e12
    figures["clock_pin_offset_ps"] = figures["sample_offset_ps"] - float(np.mean(list(apertures.values()))) * 1e12

    steady = t >= timing.steady
    enables = []
    for name in ENABLES:
        rise = measure.crossings(t[steady], data[name][steady], half)
        fall = measure.crossings(t[steady], data[name][steady], half, rising=False)
        enables += [rise, fall]
    figures["latch_gap_ps"] = latch_gap(*enables) * 1e12

    periods = int((timing.stop - timing.steady) / PERIOD) - 1
    stop = timing.steady + periods * PERIOD
    total, each = measure.energy_pj_per_bit(data, SUPPLIES, timing.steady, stop, 2 * periods)
    figures["energy_pj_per_bit"] = total
    for current, value in each.items():
        figures[f"energy_{current[2:-1]}_pj_per_bit"] = value
    return figures, compared


def compared_bits(offset, count, first, launch):
    """Indices in the sent stream of the compared bits.

    The first compared bit is the latest bit at the alignment's offset whose pulse peaks before the first
    compared word is read at first, since the demux passes a bit on well within a pattern's length.
    """
    latest = math.floor((first - START - launch) / UI)
    start = latest - (latest - offset) % PATTERN
    if start < 1:
        raise ValueError("the first compared bit lies before the sent stream")
    return np.arange(start, start + count)


def selection_figures(sent, data, timing, launch, apertures, compared):
    """Selection errors of both phases, and each slicer's errors against the bits sent.

    apertures gives each slicer's delay from its clock pin's crossing to its decision instant.
    A slicer holds a decision until it decides again, so each decision is read at the slicer's next
    decision instant. A selected decision is read halfway through its latch's hold. The selections
    checked must cover every bit in compared, the sent stream's indices of the bits compared.
    """
    t = data["time"]
    high = float(np.median(data["v(vdd_rx)"]))
    half = high / 2
    edges, following, held = {}, {}, {}
    for phase, enable, selected in zip(("a", "b"), ENABLES, SELECTED):
        every = measure.crossings(t, data[f"v(clk{phase})"], half)
        # one period before the steady state, where the other phase's first check looks back
        keep = np.flatnonzero((every[:-1] >= timing.steady - PERIOD) & (every[:-1] + PERIOD + UI <= t[-1]))
        if len(keep) == 0:
            raise ValueError(f"no clk{phase} edge to check a selection at")
        edges[phase], following[phase] = every[keep], every[keep + 1]
        closes = measure.crossings(t, data[enable], half, rising=False)
        opens = measure.crossings(t, data[enable], half)
        instants = measure.hold_instants(edges[phase], closes, opens, PERIOD)
        held[phase] = measure.logic_levels(t, data[selected], instants, high)

    figures = {"selection_errors": 0, "selections_checked": 0, "slicer_disagreements": 0}
    covered = []
    for phase, other in (("a", "b"), ("b", "a")):
        checked = edges[phase] >= timing.steady
        previous = measure.previous_decisions(edges[phase][checked], edges[other], held[other], PERIOD)
        decisions = {}
        for slicer in SLICERS:
            if phase_of(slicer) != phase:
                continue
            instants = following[phase][checked] + apertures[slicer]
            decisions[slicer] = measure.logic_levels(t, data[f"v(xrx.q_{slicer})"], instants, high)
            _, slots, _ = measure.decision_samples(t, data["v(rx_core)"], edges[phase][checked], apertures[slicer],
                                                   START + launch, UI, len(sent))
            chosen = previous if slicer.startswith("hi") else 1 - previous
            when_selected, when_not = measure.slicer_errors(decisions[slicer], np.array(sent)[slots], chosen)
            figures[f"slicer_errors_{slicer}_selected"] = when_selected
            figures[f"slicer_errors_{slicer}_unselected"] = when_not
            covered.append(slots)
        result = measure.selection_errors(held[phase][checked], decisions[f"hi_{phase}"], decisions[f"lo_{phase}"],
                                          previous)
        figures["selection_errors"] += result["errors"]
        figures["selections_checked"] += result["checked"]
        figures["slicer_disagreements"] += result["split"]
    unchecked = np.setdiff1d(compared, np.concatenate(covered))
    if len(unchecked):
        raise ValueError(f"{len(unchecked)} compared bits have no selection checked, the first bit {unchecked[0]}")
    return figures


def choose_receiver(bench, shape):
    """Receiver codes from the lane's own block runs, for use while no training on the model exists."""
    table = dac_table(bench)
    h1_code = nearest_h1(table, shape["h1"])
    trims = trim_search(TrimRun(bench, h1_code))
    codes = {"h1": h1_code, "ref": REF_CODE}
    codes.update({f"trim_{slicer}": trims[slicer] for slicer in SLICERS})
    return codes, table[h1_code]


def choose_delay(bench, target):
    """Delay code that puts the clock a whole number of unit intervals after target, and its delay."""
    top = (1 << DELAY_BITS) - 1
    delays = {0: clock_delay(bench, 0, FIRST_REACH)}
    delays[top] = clock_delay(bench, top, delays[0] + top * STEP_BOUND)
    target = choose_target(target, delays[0], delays[top])
    code = nearest_code(lambda code: clock_delay(bench, code, delays[top]), target, delays)
    return code, delays[code]


MODULES = ("model.tables", "model.figures", "logic.train")
CONTROLS = ("cal", "force_en", "force_val")


class Training:
    """The model's tables, the logic's training on them and the model's figures at the trained codes."""

    def __init__(self):
        self.tables, self.figures, self.train = (importlib.import_module(name) for name in MODULES)

    @staticmethod
    def built():
        # both must be the project's own packages, not a namesake elsewhere on the path
        for name in MODULES:
            spec = importlib.util.find_spec(name)
            if spec is None or spec.origin is None or not Path(spec.origin).resolve().is_relative_to(spice.ROOT):
                return False
        return True

    def run(self, corner, folder, header, netlist):
        """Codes, status, model figures and the model's own views of the lane, from tables built
        and a lane trained in folder."""
        tables = self.tables.build(corner, folder, header, netlist)
        result = self.trained(tables, Path(folder) / "tables.npz", folder)
        (Path(folder) / "training.json").write_text(json.dumps(result, indent=1, default=float))
        return result["codes"], result["status"], result["model"], result["found"]

    def trained(self, tables, path, folder):
        results = self.train.train(path, 1, folder)
        if len(results) != 1:
            raise ValueError(f"training returned {len(results)} lanes for one")
        result = results[0]
        codes = check_codes(result)
        # the model takes the controls too, which the lane holds in mission mode
        model = self.figures.figures(tables, {**codes, **{name: int(result[name]) for name in CONTROLS}})
        status = {name: int(result[name]) for name in ("done", "fail", "cal_fail")}
        # the model's own slicer apertures and clock path, where the lane reads its eye
        apertures = {slicer: float(value) for slicer, value in zip(SLICERS, tables.aperture)}
        clock = float(np.mean(tables.clock_delay[:, codes["delay"]]))
        row = tables.dac_row(codes["ref"])
        h1 = float(tables.dac_high[row, codes["h1"]] - tables.dac_low[row, codes["h1"]]) / 2
        offsets = {slicer: float(tables.offset[index, codes[f"trim_{slicer}"]]) for index, slicer in enumerate(SLICERS)}
        return {"codes": codes, "status": status, "model": model,
                "found": {"apertures": apertures, "clock": clock, "h1": h1, "offsets": offsets}}


def main():
    parser = argparse.ArgumentParser(description="the lane at one corner: the model's training and figures, then the "
                                                 "transistor lane at the trained codes")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--model", action="store_true", help="stop after the model's figures (the model bench)")
    parser.add_argument("--own-codes", action="store_true",
                        help="choose the codes from the lane's own block runs, with no training on the model")
    args = parser.parse_args()
    if args.model and args.own_codes:
        parser.error("the model bench takes its codes from training")

    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        folder = spice.ROOT / "build/run/lane" / args.corner
        header, netlist = spice.setup(folder, args.corner, CELLS)
    bench = Bench(folder.resolve(), header.resolve(), netlist.resolve())

    figures = {}
    # The pulse deck runs beside the table build and the trip deck beside the lane, each in a
    # worker process that is reaped only at the end, so neither adds to the CPU seconds that
    # the table build and the lane read from their own children. Both keep the bench's priority,
    # because at a lower one the trip deck ended minutes after the transient.
    with ProcessPoolExecutor(max_workers=1) as beside:
        status = run(args, bench, folder, header, netlist, figures, beside)
    report(figures, folder)
    return status


def run(args, bench, folder, header, netlist, figures, beside):
    """The bench's figures into figures; the exit status."""
    if not args.model:
        pulse_job = beside.submit(pulse, bench)
    try:
        if Training.built() and not args.own_codes:
            codes, status, model, found = Training().run(args.corner, folder, header, netlist)
            figures.update(status)
            figures["trained"] = int(status["done"] == 1 and status["fail"] == 0)
            if args.model:
                figures.update(model)
                figures.update(code_figures(codes))
                return 0 if figures["trained"] else 1
            if not figures["trained"]:
                print("lane: training on the model did not finish, so the lane has no codes to run", file=sys.stderr)
                return 1
        elif args.model:
            print("lane: the model or the logic is not built, so the model bench has nothing to run", file=sys.stderr)
            return 1
        else:
            model = None

        shape = pulse_job.result()
        figures.update(pulse_figures(shape))
        if model is None:
            codes, h1 = choose_receiver(bench, shape)
            trips_job = beside.submit(mission_trips, bench, codes, h1)
            apertures = {slicer: value["mean"] for slicer, value in slicer_apertures(bench, codes, trips_job.result()).items()}
            # the decision instant, not the clock pin, goes to the middle of the pulse
            codes["delay"], clock = choose_delay(bench, shape["centre"] - float(np.mean(list(apertures.values()))))
        else:
            clock, h1, apertures = found["clock"], found["h1"], found["apertures"]
            trips_job = beside.submit(mission_trips, bench, codes, h1)
        figures.update({"clock_delay_ps": clock * 1e12, "h1_dac_mv": h1 * 1e3})
        figures.update(code_figures(check_codes(codes)))
        phases = {phase: float(np.mean([apertures[slicer] for slicer in SLICERS if phase_of(slicer) == phase]))
                  for phase in ("a", "b")}

        timing = Timing(clock)
        sent, data, cpu = lane(bench, timing, codes, shape["driver"])
        trips = trips_job.result()
        for slicer in SLICERS:
            figures[f"mission_offset_{slicer}_mv"] = trips[slicer]["offset"] * 1e3
            figures[f"hysteresis_{slicer}_mv"] = trips[slicer]["hysteresis"] * 1e3
            if model is not None:
                figures[f"model_offset_{slicer}_mv"] = found["offsets"][slicer] * 1e3
            figures[f"aperture_{slicer}_ps"] = apertures[slicer] * 1e12
        measured, compared = lane_figures(sent, data, timing, shape["launch"], h1, phases)
        figures.update(measured)
        figures.update(selection_figures(sent, data, timing, shape["launch"], apertures, compared))
        figures["cpu_seconds"] = cpu
        if model is not None:
            figures.update(compare_model(figures, model))
    except (RuntimeError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


def code_figures(codes):
    return {name if name.startswith("trim") else f"{name}_code": value for name, value in codes.items()}


def compare_model(figures, model):
    """The model's figures beside the transistors', and their differences."""
    compared = {f"model_{name}": value for name, value in model.items()}
    if not figures["eye_height_mv"] > 0:
        raise ValueError(f"the transistor eye height is {figures['eye_height_mv']:g} mV, so no error against it exists")
    transistors = figures["eye_height_mv"]
    compared["eye_height_error_pct"] = 100 * abs(model["eye_height_mv"] - transistors) / transistors
    compared["sample_time_difference_ps"] = figures["sample_offset_ps"] - model["sample_time_ps"]
    return compared


def report(figures, folder):
    lines = [f"{name} = {value:g}" for name, value in figures.items()]
    print("\n".join(lines))
    # the eye plot reads the apertures from here
    (Path(folder) / FIGURES).write_text("".join(f"{line}\n" for line in lines))


if __name__ == "__main__":
    sys.exit(main())
