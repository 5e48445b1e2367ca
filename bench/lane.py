import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bench import measure, spice

CELLS = ["tx_mux2", "tx_sst", "tx_ckdrv", "pad_esd", "rx_term", "rx_ckrx", "rx_dly", "rx_dac",
         "rx_slicer_pair", "rx_dfe_sel", "rx_demux"]
DECKS = Path(__file__).resolve().parent / "decks"

UI = 625e-12
PERIOD = 2 * UI
EDGE = 60e-12
START = 2e-9
PATTERN = 127

DELAY_BITS = 7
H1_BITS = 5
TRIM_BITS = 6
SLICERS = ["hi_a", "lo_a", "hi_b", "lo_b"]
SLICER_NODES = {"hi_a": "v(xrx.q_hi_a)", "lo_a": "v(xrx.q_lo_a)", "hi_b": "v(xrx.q_hi_b)", "lo_b": "v(xrx.q_lo_b)"}
AGGRESSOR_STATES = (0x35, 0x4b)

# pulse bench
PULSE_BIT = 8
PULSE_STOP = START + 20 * UI

# clock bench: cycle SKIP is left out, and edges 2 to 4 after the gap are timed
SKIP = 8
CLOCK_CYCLES = 20
TIMED_EDGES = range(2, 5)

# trim bench
TRIM_CYCLES = 10
TRIM_COUNTED = range(3, 10)

# lane run
RESET_RELEASE = START + 6 * PERIOD
VALID = RESET_RELEASE + 4 * PERIOD
WORDS = 17
LANE_STOP = VALID + WORDS * 4 * PERIOD + PERIOD
SUPPLIES = [("v(vdd_tx)", "i(vdd_tx)", 1.0), ("v(vddl_tx)", "i(vddl_tx)", 1.0),
            ("v(vdd_ckdrv)", "i(vdd_ckdrv)", 1 / 16), ("v(vddl_ckdrv)", "i(vddl_ckdrv)", 1 / 16),
            ("v(vdd_ckrx)", "i(vdd_ckrx)", 1 / 16), ("v(vdd_dly)", "i(vdd_dly)", 1.0),
            ("v(vdd_rx)", "i(vdd_rx)", 1.0), ("v(vddl_rx)", "i(vddl_rx)", 1.0)]
DOUT = [f"v(dout{bit})" for bit in range(8)]
ENABLES = ("v(xrx.xselect_a.enable)", "v(xrx.xselect_b.enable)")


class Bench:
    def __init__(self, corner, folder, header, netlist):
        self.corner = corner
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def run(self, template, name, **values):
        values["OUTPUT"] = f"{name}.dat"
        deck = spice.compose(self.header, self.netlist, fill((DECKS / f"{template}.sp").read_text(), values))
        log = spice.run(deck, self.folder, name)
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


def control_lines(cal=0, force_en=0, force_val=0, reset=None):
    lines = [f"r{name} {'code_high' if level else '0'} {name} 1k"
             for name, level in (("cal", cal), ("force_en", force_en), ("force_val", force_val))]
    if reset is not None:
        lines.append(f"rrst {'code_high' if reset else '0'} rst 1k")
    return "\n".join(lines)


def receiver_codes(h1, trims):
    codes = {"h1_code": (h1, H1_BITS)}
    for slicer in SLICERS:
        level, phase = slicer.split("_")
        codes[f"trim_{level}_{phase}"] = (trims[slicer], TRIM_BITS)
    return codes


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
    """Mean delay from source edges to output edges, both with one missing cycle to match them up."""
    output = np.asarray(output, dtype=float)
    source = np.asarray(source, dtype=float)
    gaps = []
    for times in (output, source):
        if len(times) < 4:
            raise ValueError(f"{len(times)} edges, too few to find the missing cycle")
        spacing = np.diff(times)
        longest = int(np.argmax(spacing))
        if spacing[longest] < 1.5 * np.median(spacing):
            raise ValueError("no missing cycle among the edges")
        gaps.append(longest + 1)
    delays = []
    for k in TIMED_EDGES:
        if gaps[0] + k >= len(output) or gaps[1] + k >= len(source):
            raise ValueError(f"edge {k} after the missing cycle is not in the record")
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


def nearest_code(delay, target, low=0, high=(1 << DELAY_BITS) - 1):
    """Code whose delay is nearest the target, by bisection on a delay that rises with the code."""
    known = {low: delay(low), high: delay(high)}
    if not known[low] <= target <= known[high]:
        raise ValueError(f"target {target:g} s lies outside {known[low]:g} to {known[high]:g} s")
    while high - low > 1:
        middle = (low + high) // 2
        known[middle] = delay(middle)
        if known[middle] < target:
            low = middle
        else:
            high = middle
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


def wrap(offset):
    return (offset + UI / 2) % UI - UI / 2


def pulse(bench):
    bits = [0] * (2 * int((PULSE_STOP - START) / UI))
    bits[PULSE_BIT] = 1
    ck, ckb = clock_sources(int((PULSE_STOP - START) / PERIOD) + 1)
    even, odd = data_sources(bits)
    codes = code_lines(receiver_codes(0, {slicer: 32 for slicer in SLICERS})) + "\n" + control_lines(reset=1)
    _, output = bench.run("pulse", "pulse", CK=ck, CKB=ckb, EVEN=even, ODD=odd, CODES=codes,
                          STOP=f"{PULSE_STOP * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, PULSE_STOP)
    t, v = data["time"], data["v(rx_core)"]
    launch_edge = START + PULSE_BIT * UI
    base = float(np.interp(START, t, v))
    window = t > launch_edge
    peak = measure.peak_time(t[window], v[window])
    if peak + UI > t[-1]:
        raise ValueError("the pulse peaks too late to read its first post-cursor")
    tx = data["v(tx_core)"]
    half = (tx.max() + tx.min()) / 2
    rising = measure.crossings(t, tx, half)
    if len(rising) != 1:
        raise ValueError(f"the driver output rises {len(rising)} times for one bit")
    return {"launch": peak - launch_edge, "driver": rising[0] - launch_edge,
            "h0": float(np.interp(peak, t, v)) - base,
            # the data swings from ground, so the DFE tap is half the pulse's first post-cursor
            "h1": (float(np.interp(peak + UI, t, v)) - base) / 2}


def clock_delay(bench, code):
    ck, ckb = clock_sources(CLOCK_CYCLES, skip=SKIP)
    codes = code_lines({"delay_code": (gray(code), DELAY_BITS)})
    codes += "\n" + code_lines(receiver_codes(0, {slicer: 32 for slicer in SLICERS}))
    codes += "\n" + control_lines(reset=1)
    stop = START + CLOCK_CYCLES * PERIOD
    _, output = bench.run("clock", f"clock_{code:03d}", CK=ck, CKB=ckb, CODES=codes, STOP=f"{stop * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, stop)
    t = data["time"]
    half = data["v(clka)"].max() / 2
    edges = clock_edges(CLOCK_CYCLES, skip=SKIP)
    # the delay line loads its code over the first cycles, so earlier edges are not matched
    settled = START + (SKIP - 1) * PERIOD
    delays = []
    for name, level in (("v(clka)", 1), ("v(clkb)", 0)):
        source = [time for time, value in edges if value == level and time > settled]
        output = measure.crossings(t, data[name], half)
        delays.append(edge_delay(output[output > settled], source))
    return sum(delays) / 2


def dac_table(bench):
    sources = "\n".join(f"vh1_code{bit} h1_source{bit} 0 0\nrh1_code{bit} h1_source{bit} h1_code{bit} 1k"
                        for bit in range(H1_BITS))
    sweep = ["op", "let high = v(vdd_rx)"]
    for code in range(1 << H1_BITS):
        for bit, level in zip(reversed(range(H1_BITS)), code_bits(code, H1_BITS)):
            sweep.append(f"alter vh1_code{bit} dc = {'$&high' if level else 0}")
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
        edges = clock_edges(TRIM_CYCLES)
        delayed = [(time + 80e-12, level) for time, level in edges]
        clka_d = pwl([(time, "{vdd}" if level else 0) for time, level in delayed], 0)
        clkb_d = pwl([(time, 0 if level else "{vdd}") for time, level in delayed], "{vdd}")
        codes = code_lines(receiver_codes(self.h1, trims)) + "\n" + control_lines(cal=1, reset=1)
        stop = START + TRIM_CYCLES * PERIOD
        self.count += 1
        _, output = self.bench.run("trim", f"trim_{self.count}", CLKA=clka, CLKB=clkb, CLKA_D=clka_d,
                                   CLKB_D=clkb_d, CODES=codes, STOP=f"{stop * 1e9:.4f}n")
        data = measure.read_wrdata(output)
        check_end(data, stop)
        half = data["v(clka)"].max() / 2
        decisions = {}
        for slicer in SLICERS:
            # read each decision just before its own slicer's next sampling edge
            phase = 0 if slicer.endswith("a") else UI
            instants = [START + 2 * cycle * UI + phase - 20e-12 for cycle in TRIM_COUNTED]
            levels = np.interp(instants, data["time"], data[SLICER_NODES[slicer]])
            decisions[slicer] = int(np.sum(levels > half) * 2 > len(levels))
        return decisions


def check_end(data, stop):
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"the transient stopped at {data['time'][-1]:g} s, before {stop:g} s")


def lane(bench, delay_code, h1_code, trims, driver_delay):
    count = int((LANE_STOP - START) / UI) + 2
    sent = measure.prbs7(count)
    ck, ckb = clock_sources(count // 2 + 1)
    even, odd = data_sources(sent)
    aggressors = [serial_source(measure.prbs7(count, state), driver_delay) for state in AGGRESSOR_STATES]
    reset = pwl([(RESET_RELEASE, 0)], "{vdd}")
    codes = code_lines({"delay_code": (gray(delay_code), DELAY_BITS)})
    codes += "\n" + code_lines(receiver_codes(h1_code, trims)) + "\n" + control_lines()
    vectors = ["v(ck)", "v(rx_core)", "v(clka)", "v(clkb)", "v(clk200)", *DOUT, *ENABLES]
    vectors += [name for supply in SUPPLIES for name in supply[:2]]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, output = bench.run("lane", "lane", CK=ck, CKB=ckb, EVEN=even, ODD=odd, AGGRESSOR1=aggressors[0],
                          AGGRESSOR2=aggressors[1], RESET=reset, CODES=codes, SAVE=" ".join(vectors),
                          STOP=f"{LANE_STOP * 1e9:.4f}n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = measure.read_wrdata(output)
    check_end(data, LANE_STOP)
    return sent, data, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def lane_figures(sent, data, launch, h1):
    t = data["time"]
    high = float(np.median(data["v(vdd_rx)"]))
    half = high / 2
    figures = {}

    clk200 = measure.crossings(t, data["v(clk200)"], half)
    transitions = np.sort(np.concatenate([measure.crossings(t, data[name], half, rising)
                                          for name in DOUT for rising in (True, False)]))
    delay = quiet_delay(clk200, transitions, 4 * PERIOD)
    received = measure.sample_bits(data, "v(clk200)", DOUT, half, delay)
    skip = 8 * int(np.sum(clk200 + delay < VALID))
    result = measure.compare(sent, received, skip=skip, period=PATTERN)
    figures["bit_errors"] = result["bit_errors"]
    figures["bits_compared"] = result["bits_compared"]
    figures["alignment_margin"] = result["second_best"]

    steady = (t >= RESET_RELEASE)
    instants = np.sort(np.concatenate([measure.crossings(t, data[name], half) for name in ("v(clka)", "v(clkb)")]))
    instants = instants[(instants >= RESET_RELEASE) & (instants <= LANE_STOP - UI)]
    slots = np.round((instants - START - launch) / UI).astype(int)
    offsets = instants - (START + slots * UI + launch)
    if np.any(slots < 1) or np.any(slots >= len(sent)):
        raise ValueError("a sampling instant falls outside the sent pattern")
    values = np.interp(instants, t, data["v(rx_core)"])
    bits = np.array(sent)[slots]
    previous = np.array(sent)[slots - 1]
    figures["eye_height_mv"] = measure.eye_height(values, bits, previous, h1) * 1e3
    figures["sample_offset_ps"] = float(np.mean(offsets)) * 1e12
    figures["sample_spread_ps"] = float(np.ptp(offsets)) * 1e12

    enables = []
    for name in ENABLES:
        rise = measure.crossings(t[steady], data[name][steady], half)
        fall = measure.crossings(t[steady], data[name][steady], half, rising=False)
        enables += [rise, fall]
    figures["latch_gap_ps"] = latch_gap(*enables) * 1e12

    periods = int((LANE_STOP - RESET_RELEASE) / PERIOD) - 1
    stop = RESET_RELEASE + periods * PERIOD
    total, each = measure.energy_pj_per_bit(data, SUPPLIES, RESET_RELEASE, stop, 2 * periods)
    figures["energy_pj_per_bit"] = total
    for current, value in each.items():
        figures[f"energy_{current[2:-1]}_pj_per_bit"] = value
    return figures


def main():
    parser = argparse.ArgumentParser(description="the lane on transistors at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        folder = spice.ROOT / "build/run" / f"lane-{args.corner}"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text(spice.header(args.corner))
        netlist.write_text(spice.netlist(CELLS))
    bench = Bench(args.corner, folder, header, netlist)

    try:
        shape = pulse(bench)
        delays = {}

        def delay(code):
            delays[code] = clock_delay(bench, code)
            return delays[code]

        low, high = delay(0), delay((1 << DELAY_BITS) - 1)
        target = choose_target(shape["launch"], low, high)
        delay_code = nearest_code(lambda code: delays[code] if code in delays else delay(code), target)
        table = dac_table(bench)
        h1_code = nearest_h1(table, shape["h1"])
        trims = trim_search(TrimRun(bench, h1_code))
        sent, data, cpu = lane(bench, delay_code, h1_code, trims, shape["driver"])
        figures = lane_figures(sent, data, shape["launch"], table[h1_code])
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    figures.update({"delay_code": delay_code, "h1_code": h1_code, "cpu_seconds": cpu,
                    "launch_ps": shape["launch"] * 1e12, "clock_delay_ps": delays[delay_code] * 1e12,
                    "pulse_h0_mv": shape["h0"] * 1e3, "h1_tap_mv": shape["h1"] * 1e3,
                    "h1_dac_mv": table[h1_code] * 1e3})
    figures.update({f"trim_{slicer}": trims[slicer] for slicer in SLICERS})
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
