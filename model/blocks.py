import functools
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from simulation import measure, spice
from simulation.lane import clock_edges, clock_sources, fill, gray, pwl

DECKS = Path(__file__).resolve().parent / "decks"

UI = 625e-12
PERIOD = 2 * UI
EDGE = 60e-12
START = 2e-9

SLICERS = ("hi_a", "lo_a", "hi_b", "lo_b")
DELAY_CODES = 128
H1_CODES = 32
REF_CODES = 8
TRIM_CODES = 64
TRIM_MIDDLE = 32
# the ref code at which the h1 rows are measured (h1_dac bench)
DEFAULT_REF = 4

# stepped reference deck: the period SKIP is left out, codes 0 and 1 are held FIRST_HOLD periods, every
# later code HOLD periods, and the top code TAIL periods more. An edge that is still in the line
# when its registers switch comes out neither code's. Code 1 switches a unit in the middle of the
# line, so the first edge that shows its delay can still have been in flight at the switch, and
# each code is read one period after that edge; HOLD leaves a line up to 3.7 periods long (ss, top
# code) before the next switch.
SKIP = 3
FIRST_HOLD = 10
HOLD = 5
TAIL = 8
# codes short enough that two edges pass the line between switches, whose agreement is checked
SHORT_CODES = 32
SETTLED_EDGES = 2


class DeckError(RuntimeError):
    pass


class Bench:
    """Model decks run in one folder with one corner's models and cells."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lock = threading.Lock()
        self.running = []
        self.stopped = False
        # CPU seconds of each deck that has ended, by name
        self.cpu = {}

    def run(self, template, name, **values):
        running = self.start(template, name, **values)
        output = running.wait()
        return Path(running.log.name).read_text(), output

    def start(self, template, name, **values):
        """A deck started in the background, for a long run beside the others."""
        values["OUTPUT"] = f"{name}.dat"
        deck = fill((DECKS / f"{template}.sp").read_text(), values)
        path = self.folder / f"{name}.sp"
        path.write_text(spice.compose(self.header, self.netlist, deck))
        with self.lock:
            if self.stopped:
                raise DeckError(f"{name} not started, because another deck of the tables failed")
            log = open(self.folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=log,
                                       stderr=subprocess.STDOUT, text=True)
            running = Running(process, log, path, self.folder / f"{name}.dat")
            running.record, running.name = self.cpu, name
            self.running.append(running)
        return running

    def stop(self):
        """Every deck of this bench stopped, and no more started."""
        with self.lock:
            self.stopped = True
            for running in self.running:
                running.stop()

    def ports(self, cell):
        """Port names of a cell as the netlist gives them."""
        text = self.netlist.read_text()
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
        if not match:
            raise DeckError(f"no subcircuit {cell} in {self.netlist}")
        words = match.group(1).replace("\n+", " ").split()
        return [word for word in words if "=" not in word]

    def instance(self, name, cell, nets):
        """An instance line that connects each port by name, so a port list in a new order still fits."""
        ports = self.ports(cell)
        missing = [port for port in ports if port not in nets]
        if missing:
            raise DeckError(f"{cell} has ports {', '.join(missing)} that the deck does not connect")
        return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


class Running:
    def __init__(self, process, log, path, output):
        self.process, self.log, self.path, self.output = process, log, path, output
        self.record, self.name = {}, path.stem

    def wait(self):
        """The deck's output once ngspice has ended, with its CPU seconds in record."""
        try:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = code = os.waitstatus_to_exitcode(status)
            self.record[self.name] = usage.ru_utime + usage.ru_stime
        finally:
            self.log.close()
        text = Path(self.log.name).read_text()
        if code != 0 or re.search(r"^\s*(Error|error):", text, re.M):
            raise DeckError(f"ngspice failed in {self.path} (exit {code}), see {Path(self.log.name).name}")
        return self.output

    def stop(self):
        # the thread that waits on the deck reaps it
        if self.process.returncode is None:
            self.process.kill()


def bit_lines(prefix, width, levels, high="{vdd}"):
    """One PWL source a bit, through 1 kohm, from (time, value) steps of a code."""
    lines = []
    for bit in range(width):
        steps = [(time, high if (value >> bit) & 1 else 0) for time, value in levels[1:]]
        first = high if (levels[0][1] >> bit) & 1 else 0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 pwl({pwl(steps, first)})")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return "\n".join(lines)


def static_lines(prefix, width, value):
    return "\n".join(f"r{prefix}{bit} {'code_high' if (value >> bit) & 1 else '0'} {prefix}{bit} 1k"
                     for bit in range(width))


def check_end(data, stop):
    if data["time"][-1] < stop * (1 - 1e-6):
        raise DeckError(f"the transient stopped at {data['time'][-1]:g} s, before {stop:g} s")


def code_schedule():
    """Times at which each binary delay code is applied, a quarter period after a far-end rising edge."""
    times = [0.0, START + FIRST_HOLD * PERIOD + PERIOD / 4]
    for code in range(2, DELAY_CODES):
        times.append(times[1] + (FIRST_HOLD + (code - 2) * HOLD) * PERIOD)
    periods = 2 * FIRST_HOLD + (DELAY_CODES - 2) * HOLD + TAIL
    return np.array(times), periods


def match_edges(outputs, inputs):
    """Pairs of output and input edges after the missing period, which both records show as a long gap."""
    pairs = []
    for times in (outputs, inputs):
        times = np.asarray(times, dtype=float)
        if len(times) < 4:
            raise DeckError(f"{len(times)} clock edges, too few to find the missing period")
        spacing = np.diff(times)
        long = np.flatnonzero(spacing > 1.5 * np.median(spacing))
        if len(long) == 0:
            raise DeckError("no missing period among the clock edges")
        pairs.append(times[long[-1] + 1:])
    count = min(len(pairs[0]), len(pairs[1]))
    return pairs[0][:count], pairs[1][:count]


def delays_by_code(outputs, inputs, applied):
    """Delay of every code, each read on the first edge that enters the line after its switch.

    The registers switch a fixed time after a code is applied. That time is found from code 1,
    which is held long enough to show a plateau: its switch lies before the plateau's first edge.
    Returns the table and the largest spread between the first two edges of the short codes.
    """
    outputs, inputs = match_edges(outputs, inputs)
    delays = outputs - inputs
    held = (inputs > applied[1]) & (inputs < applied[2])
    if np.count_nonzero(held) < FIRST_HOLD - 1:
        raise DeckError("code 1 is not held long enough in the record to find the switching time")
    # the last edge held at code 1 is still in the line when code 2 switches, and came out 3 ps
    # early at 1.89 V and 0 C, so it is neither in the plateau nor a candidate first edge
    index = np.flatnonzero(held)[:-1]
    plateau = delays[index][FIRST_HOLD // 2:]
    level = float(np.median(plateau))
    if np.ptp(plateau) > PLATEAU_SPREAD:
        raise DeckError(f"code 1 does not settle to one delay while it is held, its edges spread {np.ptp(plateau) * 1e12:.2f} ps")
    steady = np.abs(delays[index] - level) <= PLATEAU_SPREAD
    # the first edge from which code 1's delay holds to the plateau
    first = index[len(steady) - int(np.argmin(steady[::-1]))] if not steady.all() else index[0]
    latency = inputs[first] - applied[1] + PERIOD
    table = np.zeros(DELAY_CODES)
    table[0] = float(np.median(delays[(inputs < applied[1]) & (inputs > applied[1] - FIRST_HOLD // 2 * PERIOD)]))
    worst = 0.0
    for code in range(1, DELAY_CODES):
        after = np.flatnonzero(inputs >= applied[code] + latency - PERIOD / 8)
        if len(after) < SETTLED_EDGES:
            raise DeckError(f"no edge enters the line after code {code} has switched")
        table[code] = delays[after[0]]
        if code < SHORT_CODES:
            worst = max(worst, float(abs(delays[after[1]] - delays[after[0]])))
    return table, worst


# The clock path is split at the spines. The path to the spines runs WHOLE periods after the
# missing period, and gives the far-end edge to each spine, the levels that the clock legs deliver
# across their terminations and the spines' edges. The anchor deck gives the spines to the clocks at
# code 0, and the codes are stepped in decks of the delay line alone, all driven by those spine
# edges, and each code adds its difference from code 0. The stepped reference deck keeps the pads,
# terminations and receiver, driven by the legs' far ends, and the whole path with the line at code 0
# anchors it.
WHOLE_SKIP = 3
# The RC clock legs still settle after the missing period, so at ss the last three of six periods
# spread 3.0 ps and those of eight 0.6 ps.
WHOLE = 8
# whole path edges that must agree at code 0, after the first one that follows the missing period
WHOLE_EDGES = 3
# largest spread of those edges, and of code 1's edges while it is held; the whole path still moves
# about 1 ps at ss and the stepped deck's 20 ps time step leaves about 2 ps on an edge, against a
# code step of 6 ps or more
WHOLE_SPREAD = 2e-12
PLATEAU_SPREAD = 2.5e-12
# maximum time step of the stepped and spliced decks
LINE_STEP = 20e-12


def received_levels(t, v, stop):
    """Low and high level of a received clock leg over its last WHOLE_EDGES periods, on a uniform grid."""
    grid = np.arange(stop - WHOLE_EDGES * PERIOD, stop, 1e-12)
    values = np.interp(grid, t, v)
    if np.ptp(values) < 0.05:
        raise DeckError(f"the received clock swings {1e3 * np.ptp(values):.1f} mV, too little to be a clock")
    middle = (values.max() + values.min()) / 2
    low, high = float(np.median(values[values < middle])), float(np.median(values[values >= middle]))
    return low, high


def settled_delay(outputs, inputs):
    """Delay of the last WHOLE_EDGES edges after the missing period, which must agree."""
    outputs, inputs = match_edges(outputs, inputs)
    if len(outputs) < WHOLE_EDGES + 1:
        raise DeckError(f"{len(outputs)} clock edges after the missing period, {WHOLE_EDGES + 1} needed")
    settled = (outputs - inputs)[-WHOLE_EDGES:]
    if np.ptp(settled) > WHOLE_SPREAD:
        raise DeckError(f"the clock path does not settle at code 0, its last edges differ by {np.ptp(settled) * 1e12:.2f} ps")
    return float(np.mean(settled))


def whole_clock(bench, line=False):
    """Far-end edge to each spine at its mid level, or with line to clka and clkb at code 0, each
    received leg's low and high level, and the threshold at which the clocks are timed."""
    cycles = WHOLE_SKIP + 1 + WHOLE
    ck, ckb = clock_sources(cycles, skip=WHOLE_SKIP)
    stop = START + cycles * PERIOD
    if line:
        codes = "vcode_high code_high 0 {vdd}\n" + static_lines("code", 7, 0)
        _, output = bench.run("clock", "clock_whole", CK=ck, CKB=ckb, CODES=codes, STOP=f"{stop * 1e9:.4f}n")
        return whole_figures(measure.read_wrdata(output), "xclock.", ("clka", "clkb"))
    _, output = bench.run("clock_spine", "clock_spine", CK=ck, CKB=ckb, STOP=f"{stop * 1e9:.4f}n")
    return whole_figures(measure.read_wrdata(output), "", ("spine_a", "spine_b"), spines=True)


def whole_figures(data, prefix, outputs, spines=False):
    """whole_clock's figures from its record, with each spine's open-circuit period when spines."""
    cycles = WHOLE_SKIP + 1 + WHOLE
    stop = START + cycles * PERIOD
    check_end(data, stop)
    t = data["time"]
    half = float(np.median(data["v(ck)"][data["v(ck)"] > 0.5 * data["v(ck)"].max()])) / 2
    edges = clock_edges(cycles, skip=WHOLE_SKIP)
    # spine_b, like clkb, rises on the far end's falling edge
    delays = [settled_delay(measure.crossings(t, data[f"v({name})"], half), [time for time, value in edges if value == level])
              for name, level in zip(outputs, (1, 0))]
    levels = [received_levels(t, data[f"v({prefix}{name})"], stop) for name in ("rxp_core", "rxn_core")]
    periods = None
    if spines:
        # The spliced deck drives each spine through SPINE_RESISTANCE into the same load, so its
        # source is the spine plus the drop that the recorded current makes across that resistance.
        periods = {phase: spine_period(t, data["v(rxp_core)"],
                                       data[f"v(spine_{phase})"] + SPINE_RESISTANCE * data[f"i(vsense_{phase})"],
                                       levels[0], stop)
                   for phase in "ab"}
    return np.array(delays), levels, half, periods


# the spliced deck's source resistance of each spine, about the receiver's output resistance
SPINE_RESISTANCE = 50.0
# largest difference between a kept point's line and the record
SPINE_FIT = 2e-3


def spine_period(t, received, spine, received_range, stop):
    """One period of a spine's record, from the received leg's last settled rising edge at its mid
    level, as (phase, volts) points whose lines stay within SPINE_FIT of the record."""
    low, high = received_range
    rising = measure.crossings(t, received, (low + high) / 2, True)
    rising = rising[rising <= stop - 2 * PERIOD]
    if len(rising) == 0 or rising[-1] < stop - WHOLE_EDGES * PERIOD:
        raise DeckError("no settled rising edge of the received clock leg two periods before the end")
    start = rising[-1]
    grid = np.arange(0.0, PERIOD + 0.5e-12, 1e-12)
    values = np.interp(start + grid, t, spine)
    again = np.interp(start + PERIOD + grid, t, spine)
    if np.ptp(values) < 0.05:
        raise DeckError(f"the spine swings {1e3 * np.ptp(values):.1f} mV, too little to be a clock")
    middle = (values.max() + values.min()) / 2
    moved = []
    for rising in (True, False):
        first, second = (measure.crossings(grid, wave, middle, rising) for wave in (values, again))
        if len(first) != 1 or len(second) != 1:
            raise DeckError("the spine does not cross its mid level once each way in a period")
        moved.append(abs(second[0] - first[0]))
    if max(moved) > WHOLE_SPREAD:
        raise DeckError(f"the spine's edges move {max(moved) * 1e12:.2f} ps from one period to the next")
    # the period closes on its own first value, so that it repeats without a step
    values[-1] = values[0]
    kept = [0]
    while kept[-1] < len(grid) - 1:
        first = kept[-1]
        end = first + 1
        while end + 1 < len(grid):
            line = np.interp(grid[first:end + 2], grid[[first, end + 1]], values[[first, end + 1]])
            if np.abs(line - values[first:end + 2]).max() > SPINE_FIT:
                break
            end += 1
        kept.append(end)
    return [(float(grid[index]), float(values[index])) for index in kept]


def spine_sources(spines):
    """The spines' sources for the clock_line deck: each spine's recorded period repeated from
    START, the received edge at every far-end edge, and held at its first value before that. The
    sources are expressions of time with no breakpoints, which would each cut the time step."""
    sources = []
    for phase in "ab":
        points = spines[phase]
        if points[0][0] != 0.0 or abs(points[-1][0] - PERIOD) > 1e-15:
            raise DeckError(f"spine {phase}'s points do not span one period")
        phase_time = f"time - {START:.6e} - {PERIOD:.6e} * floor((time - {START:.6e}) / {PERIOD:.6e})"
        pairs = ", ".join(f"{time:.6e}, {value:.6g}" for time, value in points)
        sources.append(f"time < {START:.6e} ? {points[0][1]:.6g} : pwl({phase_time}, {pairs})")
    return sources


def line_sources(levels, edges):
    """The clock legs' far ends for the clock_line deck, from the levels that whole_clock measured."""
    # a 50 ohm source into a 50 ohm termination delivers half its open-circuit level
    (p_low, p_high), (n_low, n_high) = levels
    rxp = pwl([(time, 2 * (p_high if level else p_low)) for time, level in edges], 2 * p_low)
    rxn = pwl([(time, 2 * (n_low if level else n_high)) for time, level in edges], 2 * n_high)
    return rxp, rxn


def stepped_start(bench, clock):
    """Every code stepped in one deck and read on whole edges, started in the background. clock is
    whole_clock's result. This deck is the reference that the spliced table is checked against."""
    levels = clock[1]
    applied, periods = code_schedule()
    cycles = SKIP + 1 + periods
    rxp, rxn = line_sources(levels, clock_edges(cycles, skip=SKIP))
    codes_levels = [(time, gray(code)) for code, time in enumerate(applied)]
    codes = "vcode_high code_high 0 {vdd}\n" + bit_lines("code", 7, codes_levels)
    stop = START + cycles * PERIOD
    return bench.start("clock_stepped", "clock_stepped", RXP=rxp, RXN=rxn, CODES=codes, SAVE="v(rxp_source) v(clka) v(clkb)",
                       STOP=f"{stop * 1e9:.4f}n", STEP=f"{LINE_STEP * 1e12:g}p")


def stepped_finish(output, clock):
    """The stepped table from the deck's record and whole_clock's result."""
    whole, threshold = clock[0], clock[2]
    applied, periods = code_schedule()
    cycles = SKIP + 1 + periods
    data = measure.read_wrdata(output)
    check_end(data, START + cycles * PERIOD)
    t = data["time"]
    edges = clock_edges(cycles, skip=SKIP)
    table = []
    spreads = []
    for row, (name, level) in enumerate((("v(clka)", 1), ("v(clkb)", 0))):
        outputs = measure.crossings(t, data[name], threshold)
        inputs = [time for time, value in edges if value == level]
        delays, spread = delays_by_code(outputs, inputs, applied)
        table.append(whole[row] + delays - delays[0])
        spreads.append(spread)
    return np.array(table), max(spreads)


# Spliced decks: the codes run in SPLICE_DECKS decks, one because each more deck's first and last
# codes and its start cost 18 periods and 9 CPU seconds. A deck holds its
# first code SPLICE_FIRST periods from the operating point, each later code two periods, and its last
# code long enough that whole edges cross the line. A code's delay is spliced from the edges that
# cross the line while its loads are settled, each piece following one edge.
SPLICE_DECKS = 1
SPLICE_FIRST = 8
SPLICE_HOLD = 2
# A code that switches units off is held three periods, because each node is read only after its
# first transition under the code. An earlier splice that held these codes two periods found no
# edge to read at 55 of them at ss.
SPLICE_OFF_HOLD = 3
# the last code of a deck holds whole edges of the longest line (3.7 periods at ss) after its ramp
SPLICE_CHECK = 6
# a piece ends this many nodes before the last node its edge reaches under the code, and begins as
# many after the first, so that its ends see the same code on both sides
SPLICE_MARGIN = 2
# largest difference between a whole edge and the splice at a deck's last code, a sixth of the
# sampling agreement's reach
SPLICE_TOLERANCE = 10e-12
# registers to line nets, at most; edges of each line net between 10 % and 90 % of the supply
SPLICE_LATENCY = 4
RAMP_LOW, RAMP_HIGH = 0.1, 0.9
LINE_NETS = [f"xdelay.line{bit}" for bit in range(7)]
LINE_NODES = {phase: [f"spine_{phase}", f"xdelay.input_{phase}"] + [f"xdelay.{phase}{stage}" for stage in range(25)]
              + [f"xdelay.drive_{phase}", f"clk{phase}"] for phase in "ab"}


def switches_off(previous, code):
    """True where the step from previous to code opens a switch that was closed."""
    return previous & ~code != 0


def splice_groups(count=SPLICE_DECKS):
    """Codes 0 to DELAY_CODES - 1 in count runs, split where the longest run is shortest in periods."""
    @functools.cache
    def longest(first, runs):
        # the shortest longest run that splits codes first to DELAY_CODES - 1 into runs, and its split
        if runs == 1:
            return splice_schedule(list(range(first, DELAY_CODES)))[1], (DELAY_CODES,)
        best = None
        for bound in range(first + 1, DELAY_CODES - runs + 2):
            rest, bounds = longest(bound, runs - 1)
            length = max(splice_schedule(list(range(first, bound)))[1], rest)
            if best is None or length < best[0]:
                best = (length, (bound,) + bounds)
        return best

    bounds = (0,) + longest(0, count)[1]
    return [list(range(first, last)) for first, last in zip(bounds, bounds[1:])]


def splice_schedule(codes):
    """Times at which each code of a deck is applied, three quarters of a period after a far-end
    rising edge, and the deck's length in periods."""
    # A code applied a quarter period after the edge meets the registers' sampling edge, and some
    # codes then reach the line a period later than others, which leaves the code before them one
    # period to be read in.
    times = [0.0]
    time = START + SPLICE_FIRST * PERIOD + 3 * PERIOD / 4
    for previous, code in zip(codes, codes[1:]):
        times.append(time)
        time += (SPLICE_OFF_HOLD if switches_off(previous, code) else SPLICE_HOLD) * PERIOD
    stop = times[-1] + (SPLICE_LATENCY + SPLICE_CHECK) * PERIOD
    return np.array(times), int(np.ceil((stop - START) / PERIOD))


def ramps(t, nets, high, applied):
    """Start and end of the line nets' ramp at each switch after a deck's first code, from the
    times at which any line net crosses 10 % or 90 % of the supply."""
    events = []
    for v in nets:
        for level in (RAMP_LOW * high, RAMP_HIGH * high):
            for rising in (True, False):
                events.append(measure.crossings(t, v, level, rising))
    events = np.sort(np.concatenate(events))
    events = events[events > applied[1]] if len(applied) > 1 else events[:0]
    if len(events) == 0:
        if len(applied) > 1:
            raise DeckError("no line net switches after the first code")
        return np.zeros((0, 2))
    gaps = np.flatnonzero(np.diff(events) > PERIOD / 2)
    starts = np.concatenate([[events[0]], events[gaps + 1]])
    ends = np.concatenate([events[gaps], [events[-1]]])
    if len(starts) != len(applied) - 1:
        raise DeckError(f"the line nets switch {len(starts)} times for {len(applied) - 1} code changes")
    if not (starts - applied[1:] > 0).all() or not (starts - applied[1:] < SPLICE_LATENCY * PERIOD).all():
        raise DeckError("a line net ramp does not follow its code within the registers' latency")
    return np.column_stack([starts, ends])


def trace_edges(sources, crossings):
    """Times at which each source edge crosses every node, the source first and the nodes in line
    order, each node's crossings in the direction that the edge takes there; nan once lost."""
    trace = np.full((len(sources), len(crossings) + 1), np.nan)
    trace[:, 0] = sources
    for node, times in enumerate(crossings):
        times = np.asarray(times, dtype=float)
        if len(times) == 0:
            raise DeckError(f"line node {node} never switches")
        index = np.searchsorted(times, trace[:, node], side="right")
        following = times[np.minimum(index, len(times) - 1)]
        found = (index < len(times)) & (following - trace[:, node] < PERIOD / 2)
        trace[:, node + 1] = np.where(found, following, np.nan)
    return trace


def spliced_delay(trace, start, stop, opened=None):
    """Source to last node under one code, spliced from the edges of trace that cross the line
    between start and stop.

    opened gives, for a code that switches units off, the time of each node's first transition
    under the code, after which the node is read. Each piece follows one edge and the next begins
    at the node where it ends, on the edge that reaches furthest from there.
    """
    last = trace.shape[1] - 1
    if opened is None:
        inside = (trace >= start) & (trace <= stop)
    else:
        floor = np.concatenate([[start], np.maximum(start, opened)])
        inside = (trace > floor) & (trace <= stop)
        inside[:, 0] = (trace[:, 0] >= start) & (trace[:, 0] <= stop)
    pieces = []
    for edge, row in enumerate(inside):
        nodes = np.flatnonzero(row)
        if len(nodes) == 0:
            continue
        for run in np.split(nodes, np.flatnonzero(np.diff(nodes) > 1) + 1):
            first = run[0] if run[0] == 0 else run[0] + SPLICE_MARGIN
            end = run[-1] if run[-1] == last else run[-1] - SPLICE_MARGIN
            if end > first:
                pieces.append((first, end, edge))
    node, delay = 0, 0.0
    while node < last:
        reach = [(end, edge) for first, end, edge in pieces if first <= node < end]
        if not reach:
            raise DeckError(f"no edge crosses line node {node} between {start:g} and {stop:g} s")
        end, edge = max(reach)
        delay += trace[edge, end] - trace[edge, node]
        node = end
    return delay


def whole_edge(trace, start, stop):
    """Source to last node on the last edge that crosses the whole line between start and stop."""
    whole = np.flatnonzero(((trace >= start) & (trace <= stop)).all(axis=1))
    if len(whole) == 0:
        raise DeckError(f"no edge crosses the whole line between {start:g} and {stop:g} s")
    return float(trace[whole[-1], -1] - trace[whole[-1], 0])


def splice_start(bench, clock, codes, name):
    """One spliced deck through codes, started in the background."""
    applied, periods = splice_schedule(codes)
    spine_a, spine_b = spine_sources(clock[3])
    steps = [(time, gray(code)) for code, time in zip(codes, applied)]
    lines = "vcode_high code_high 0 {vdd}\n" + bit_lines("code", 7, steps)
    nodes = " ".join(f"v({node})" for node in LINE_NODES["a"] + LINE_NODES["b"] + LINE_NETS)
    stop = START + periods * PERIOD
    running = bench.start("clock_line", name, SPINE_A=spine_a, SPINE_B=spine_b, CODES=lines, SAVE=nodes,
                          STOP=f"{stop * 1e9:.4f}n", STEP=f"{LINE_STEP * 1e12:g}p")
    running.codes = codes
    return running


def splice_delays(data, codes, threshold):
    """Source to clka and clkb delay of every code of one spliced deck, the last one on a whole
    edge, and the largest difference between that edge and the splice at the last code."""
    applied, periods = splice_schedule(codes)
    check_end(data, START + periods * PERIOD)
    t = data["time"]
    high = float(np.max(data["v(clka)"]))
    ramp = ramps(t, [data[f"v({net})"] for net in LINE_NETS], high, applied)
    edges = clock_edges(periods + 1)
    delays = np.zeros((2, len(codes)))
    worst = 0.0
    for row, (phase, level) in enumerate((("a", 1), ("b", 0))):
        sources = np.array([time for time, value in edges if value == level])
        names = LINE_NODES[phase]
        crossings = [measure.crossings(t, data[f"v({node})"], threshold, rising=index % 2 == 0)
                     for index, node in enumerate(names)]
        trace = trace_edges(sources, crossings)
        # the first edges after the operating point cross a line whose registers still settle
        first_stop = ramp[0, 0] if len(ramp) else t[-1]
        delays[row, 0] = spliced_delay(trace, first_stop - SPLICE_HOLD * PERIOD, first_stop)
        for index in range(1, len(codes)):
            off = switches_off(codes[index - 1], codes[index])
            start = ramp[index - 1, 1]
            if index < len(ramp):
                stop = ramp[index, 0]
            else:
                # the last code is spliced over the window that a code held as long as the others has
                stop = ramp[index - 1, 0] + (SPLICE_OFF_HOLD if off else SPLICE_HOLD) * PERIOD
            opened = None
            if off:
                opened = np.array([first_after(t, data[f"v({node})"], threshold, start) for node in names])
            delays[row, index] = spliced_delay(trace, start, stop, opened)
        if len(codes) > 1:
            # and read on its last whole edge, which checks the splice
            whole = whole_edge(trace, ramp[-1, 1], t[-1])
            worst = max(worst, abs(whole - delays[row, -1]))
            delays[row, -1] = whole
    return delays, worst


def first_after(t, v, level, start):
    """Time of a node's first transition after start, in either direction."""
    both = np.concatenate([measure.crossings(t, v, level, rising) for rising in (True, False)])
    later = both[both > start]
    if len(later) == 0:
        raise DeckError(f"a line node does not switch after {start:g} s")
    return float(later.min())


# The anchor deck runs the delay line alone at code 0 from the same spine sources, at the whole
# path's time step, over ANCHOR periods, and gives each spine to its clock at code 0. The spliced
# deck's 20 ps time step leaves an error on a whole edge that cancels in the difference between codes.
ANCHOR = 8
ANCHOR_STEP = 5e-12


def anchor_start(bench, clock, step=ANCHOR_STEP):
    """The delay line at code 0 driven by the spine sources, started in the background."""
    spine_a, spine_b = spine_sources(clock[3])
    lines = "vcode_high code_high 0 {vdd}\n" + static_lines("code", 7, 0)
    nodes = " ".join(f"v({node})" for node in LINE_NODES["a"] + LINE_NODES["b"])
    stop = START + ANCHOR * PERIOD
    return bench.start("clock_line", "clock_anchor", SPINE_A=spine_a, SPINE_B=spine_b, CODES=lines, SAVE=nodes,
                       STOP=f"{stop * 1e9:.4f}n", STEP=f"{step * 1e12:g}p")


def anchor_delays(data, threshold):
    """Spine to clka and clkb at code 0 on the last WHOLE_EDGES edges that cross the whole line,
    which must agree."""
    check_end(data, START + ANCHOR * PERIOD)
    t = data["time"]
    edges = clock_edges(ANCHOR + 1)
    delays = []
    for phase, level in (("a", 1), ("b", 0)):
        sources = np.array([time for time, value in edges if value == level])
        crossings = [measure.crossings(t, data[f"v({node})"], threshold, rising=index % 2 == 0)
                     for index, node in enumerate(LINE_NODES[phase])]
        trace = trace_edges(sources, crossings)
        whole = trace[np.isfinite(trace).all(axis=1)]
        if len(whole) < WHOLE_EDGES:
            raise DeckError(f"{len(whole)} edges cross the whole line {phase} at code 0, {WHOLE_EDGES} needed")
        settled = (whole[:, -1] - whole[:, 1])[-WHOLE_EDGES:]
        if np.ptp(settled) > WHOLE_SPREAD:
            raise DeckError(f"the line at code 0 does not settle, its last edges differ by {np.ptp(settled) * 1e12:.2f} ps")
        delays.append(float(np.mean(settled)))
    return np.array(delays)


def splice_table(clock, groups, spliced, anchor):
    """Far-end clock edge to clka and clkb rising for every delay code, and the largest difference
    between a whole edge and the splice at the groups' last codes. The far-end edge to the spines
    comes from whole_clock's result, the spines to the clocks at code 0 from anchor_delays' result,
    and each code's difference from code 0 from splice_delays' result for each group of codes."""
    whole = clock[0]
    table = np.full((2, sum(len(codes) for codes in groups)), np.nan)
    worst = 0.0
    for codes, (delays, spread) in zip(groups, spliced):
        table[:, codes] = delays
        worst = max(worst, spread)
    if worst > SPLICE_TOLERANCE:
        raise DeckError(f"a whole edge differs from the splice by {worst * 1e12:.2f} ps at a spliced deck's last code")
    if not np.isfinite(table).all():
        raise DeckError("the spliced decks leave a delay code out")
    return whole[:, None] + anchor[:, None] + table - table[:, :1], worst


# offset decks: each threshold is moved by a successive approximation in the transient itself,
# one halving step a period, so a code needs only as many periods as it has steps
IDLE = 3
WIDE_STEPS = (64e-3, 32e-3, 16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3)
SLOPE_STEPS = (16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3)
KICK_STEPS = (4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3)
NEXT_STEPS = (1e-3, 0.5e-3, 0.25e-3)
CARRY_STEPS = (4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3)
# a step that carries into bit 2 or above may miss the slope's prediction by more than NEXT_STEPS reach
CARRY_BITS = 2
SLOPE_CODES = (28, 36)
# kicks stop at ground, because a line end driven below it forward-biases the pad's diode
KICK = {1: 0.15, -1: -0.1}
MID = 0.1
# Each decision is integrated over a short window once q has settled, so that the threshold has
# moved and settled again before the next edge of its clock.
SETTLED = 0.6e-9
WINDOW = 0.25e-9


class Schedule:
    """Levels of an offset deck, built period by period."""

    def __init__(self, code):
        self.period = 0
        self.steps = []
        self.trims = [(0.0, code)]
        self.line = []
        self.marks = {}
        self.reach = {}

    def edge(self, period, phase):
        return START + period * PERIOD + (UI if phase == "b" else 0.0)

    def approximate(self, steps, mark, kick=0):
        for step in steps:
            if kick:
                for phase in "ab":
                    edge = self.edge(self.period, phase)
                    self.line += [(edge - 0.2e-9, kick), (edge + 0.25e-9, 0)]
                self.steps.append(0.0)
                self.period += 1
            self.steps.append(step)
            self.period += 1
        self.marks[mark] = self.period
        self.reach[mark] = sum(steps)

    def idle(self, periods):
        self.steps += [0.0] * periods
        self.period += periods

    def trim(self, code):
        # codes change half a UI before phase a's edge, away from both sampling edges
        self.trims.append((self.edge(self.period, "a") - UI / 2, code))

    def gate(self, phase):
        points = []
        for period, step in enumerate(self.steps):
            if step:
                start = self.edge(period, phase) + SETTLED
                points += [(start, step * PERIOD / WINDOW), (start + WINDOW, 0.0)]
        return pwl(points, 0.0, 20e-12)


def hysteresis_schedule():
    plan = Schedule(TRIM_MIDDLE)
    plan.idle(IDLE)
    plan.approximate(WIDE_STEPS, "start")
    plan.approximate(KICK_STEPS, "after_one", kick=1)
    plan.approximate(KICK_STEPS, "after_zero", kick=-1)
    for code in SLOPE_CODES:
        plan.trim(code)
        plan.approximate(SLOPE_STEPS, f"code_{code}")
    plan.idle(1)
    return plan


def sweep_schedule():
    plan = Schedule(0)
    plan.idle(IDLE)
    for code in range(TRIM_CODES):
        if code:
            plan.trim(code)
        if code == 0:
            steps = WIDE_STEPS
        elif (code ^ (code - 1)) >> CARRY_BITS:
            steps = CARRY_STEPS
        else:
            steps = NEXT_STEPS
        plan.approximate(steps, f"code_{code}")
    plan.idle(1)
    return plan


def offset_run(bench, name, plan, start, half=None, slope=None):
    """One offset deck. Each slicer's threshold starts at level - start and, with slope, moves by the
    predicted trim step at each code change; with half, it is offset by half the hysteresis toward
    the slicer's last decision, so every comparison meets the mean of the two trip points."""
    stop = START + plan.period * PERIOD
    edges = clock_edges(plan.period + 1)
    clka = pwl([(time, "{vdd}" if level else 0) for time, level in edges], 0)
    clkb = pwl([(time + UI, "{vdd}" if level else 0) for time, level in edges], 0)
    line = pwl([(time, 2 * (MID + KICK.get(sign, 0.0))) for time, sign in plan.line], 2 * MID)
    loops = []
    for row, slicer in enumerate(SLICERS):
        phase = slicer[-1]
        first = plan.trims[0][1]
        steps = [(time, -slope[row] * (code - first)) for time, code in plan.trims[1:]] if slope is not None else []
        hysteresis = half[row] if half is not None else 0.0
        loops += [f"ctrack_{slicer} track_{slicer} 0 1p",
                  f"vinitial_{slicer} initial_{slicer} 0 {MID - start[row]:.6f}",
                  f"rinitial_{slicer} initial_{slicer} track_{slicer} 1e9",
                  f"btrack_{slicer} 0 track_{slicer} i = {1e-12 / PERIOD:.6g} * v(gate_{phase})"
                  f" * tanh(20 * (v(q_{slicer}) - {{vdd/2}}))",
                  f"vforward_{slicer} forward_{slicer} 0 pwl({pwl(steps, 0.0, 20e-12)})",
                  f"bcentre_{slicer} centre_{slicer} 0 v = v(track_{slicer}) + v(forward_{slicer})",
                  f"bbuffer_{slicer} buffer_{slicer} 0 v = v(centre_{slicer})"
                  f" + {hysteresis:.6g} * tanh(20 * (v(q_{slicer}) - {{vdd/2}}))",
                  f"rthreshold_{slicer} buffer_{slicer} vth_{slicer} 5",
                  f"xdecouple_{slicer} vth_{slicer} 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2"]
    codes = []
    for slicer in SLICERS:
        level, phase = slicer.split("_")
        codes.append(bit_lines(f"trim_{level}_{phase}", 6, plan.trims))
    _, output = bench.run("offset", name, LINE=line, CLKA=clka, CLKB=clkb, GATE_A=plan.gate("a"),
                          GATE_B=plan.gate("b"), LOOPS="\n".join(loops), CODES="\n".join(codes),
                          STOP=f"{stop * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, stop)
    t = data["time"]
    level = float(np.median(data["v(in)"][t > plan.edge(IDLE, "a")]))

    def trip(slicer, mark):
        # The loop node after the last step of an approximation, before the next one starts, plus
        # the forward step of its own code, which the next code replaces half a UI before phase a's
        # edge, while phase b's last step is still being integrated.
        period = plan.marks[mark]
        track = float(np.interp(plan.edge(period, slicer[-1]) + SETTLED - 5e-12, t, data[f"v(track_{slicer})"]))
        forward = float(np.interp(plan.edge(period, "a") - UI / 2 - 25e-12, t, data[f"v(forward_{slicer})"]))
        return level - track - forward

    return {mark: np.array([trip(slicer, mark) for slicer in SLICERS]) for mark in plan.marks}, level


def slicer_table(bench):
    """Each slicer's trip point at every trim code, and its hysteresis, from two transients.

    The first finds the hysteresis and the trim step about the middle code, the second sweeps
    every code with both taken out of its search.
    """
    plan = hysteresis_schedule()
    first, level = offset_run(bench, "hysteresis", plan, np.zeros(len(SLICERS)))
    hysteresis = first["after_zero"] - first["after_one"]
    low, high = SLOPE_CODES
    slope = (first[f"code_{high}"] - first[f"code_{low}"]) / (high - low)
    start = first[f"code_{low}"] - low * slope

    plan = sweep_schedule()
    trips, level = offset_run(bench, "offset", plan, start, hysteresis / 2, slope)
    offset = np.array([trips[f"code_{code}"] for code in range(TRIM_CODES)]).T

    # a trip point that the sweep's short search could not reach is searched again from wide
    missed = []
    for code in range(1, TRIM_CODES):
        reach = plan.reach[f"code_{code}"]
        if (np.abs(offset[:, code] - offset[:, code - 1] - slope) > reach - 0.25e-3).any():
            missed.append(code)
    if missed:
        plan = Schedule(missed[0])
        plan.idle(IDLE)
        for code in missed:
            if code != missed[0]:
                plan.trim(code)
            plan.approximate(WIDE_STEPS, f"code_{code}")
        plan.idle(1)
        again, _ = offset_run(bench, "offset_again", plan, offset[:, missed[0]], hysteresis / 2)
        for code in missed:
            offset[:, code] = again[f"code_{code}"]
    return {"offset": offset, "hysteresis": hysteresis}, level


# timing deck
RESOLUTION_INPUTS = (0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3)
APERTURE_STEP = 10e-3
APERTURE_TIMES = np.arange(-40e-12, 201e-12, 8e-12)
LATCH_DELAY = 80e-12


def timing_table(bench, trips, level):
    """Resolution time of each slicer against input, and its aperture delay, from one transient.

    trips holds the offset deck's trip points and hysteresis, level the slicer input's mid level there.
    """
    offsets = trips["offset"][:, TRIM_MIDDLE]
    hysteresis = trips["hysteresis"]
    signed = [(sign, size) for size in reversed(RESOLUTION_INPUTS) for sign in (-1, 1)]
    first = IDLE
    aperture_first = first + len(signed)
    periods = aperture_first + len(APERTURE_TIMES) + 1

    def edge(period, phase):
        return START + period * PERIOD + (UI if phase == "b" else 0.0)

    # the line's source sees the termination as a divider, which the offset deck's level gives
    divider = level / (2 * MID)
    line = []
    for index, delay in enumerate(APERTURE_TIMES):
        for phase in "ab":
            instant = edge(aperture_first + index, phase) + delay
            line += [(instant, (level + APERTURE_STEP) / divider), (instant + 0.3e-9, (level - APERTURE_STEP) / divider)]
    line = [(edge(aperture_first, "a") - UI / 2, (level - APERTURE_STEP) / divider)] + line
    thresholds = []
    for row, slicer in enumerate(SLICERS):
        phase = slicer[-1]
        points = []
        for index, (sign, size) in enumerate(signed):
            # decisions alternate, so the last one is always the other sign
            trip = offsets[row] + (hysteresis[row] / 2 if sign > 0 else -hysteresis[row] / 2)
            points.append((edge(first + index, phase) - UI / 2, level - trip - sign * size))
        points.append((edge(aperture_first, phase) - UI / 2, level - offsets[row]))
        text = pwl(points, level - offsets[row], 20e-12)
        thresholds += [f"vth_{slicer} vth_{slicer}_source 0 pwl({text})",
                       f"rth_{slicer} vth_{slicer}_source vth_{slicer} 5",
                       f"xdecouple_{slicer} vth_{slicer} 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2"]

    cycles = periods + 1
    edges = clock_edges(cycles)
    clocks = {}
    for name, shift in (("CLKA", 0.0), ("CLKB", UI), ("CLKA_D", LATCH_DELAY), ("CLKB_D", UI + LATCH_DELAY)):
        clocks[name] = pwl([(time + shift, "{vdd}" if value else 0) for time, value in edges], 0)
    codes = "\n".join(static_lines(f"trim_{slicer.split('_')[0]}_{slicer[-1]}", 6, TRIM_MIDDLE) for slicer in SLICERS)
    stop = START + periods * PERIOD
    _, output = bench.run("timing", "timing", LINE=pwl(line, level / divider, 20e-12), THRESHOLDS="\n".join(thresholds),
                          CODES=codes, STOP=f"{stop * 1e9:.4f}n", **clocks)
    data = measure.read_wrdata(output)
    check_end(data, stop)
    return timing_figures(data, signed, first, aperture_first, level, edge)


def timing_figures(data, signed, first, aperture_first, level, edge):
    t = data["time"]
    half = float(np.max(data["v(clka)"])) / 2
    clock_names = {"a": "v(clka)", "b": "v(clkb)"}
    crossings = {phase: measure.crossings(t, data[name], half) for phase, name in clock_names.items()}

    def clock_at(period, phase):
        near = crossings[phase][np.abs(crossings[phase] - edge(period, phase)) < UI / 2]
        if len(near) != 1:
            raise DeckError(f"no single clock crossing of phase {phase} in period {period}")
        return float(near[0])

    def settle(name, start):
        both = np.concatenate([measure.crossings(t, data[name], half, rising) for rising in (True, False)])
        after = np.sort(both[(both > start) & (both < start + PERIOD)])
        return float(after[0] - start) if len(after) else PERIOD

    # selector delay, q to d, at the largest inputs
    selector = {}
    for phase, slicer in (("a", "v(q_hi_a)"), ("b", "v(q_lo_b)")):
        delays = []
        for index in range(1, 4):
            clock = clock_at(first + index, phase)
            delays.append(settle(f"v(d_{phase})", clock) - settle(slicer, clock))
        selector[phase] = float(np.median(delays))

    times = np.zeros((len(SLICERS), len(RESOLUTION_INPUTS)))
    apertures = np.zeros(len(SLICERS))
    for row, slicer in enumerate(SLICERS):
        phase = slicer[-1]
        by_size = {size: [] for size in RESOLUTION_INPUTS}
        for index, (sign, size) in enumerate(signed):
            if index == 0:
                continue
            clock = clock_at(first + index, phase)
            decided = float(np.interp(clock + PERIOD - 0.1e-9, t, data[f"v(q_{slicer})"])) > half
            if decided != (sign > 0):
                # an input within the trip point's own error was decided the other way, so it times nothing
                by_size[size].append(np.nan)
                continue
            by_size[size].append(settle(f"v(q_{slicer})", clock) + selector[phase])
        timed = np.array([np.max(by_size[size]) for size in RESOLUTION_INPUTS])
        valid = np.flatnonzero(np.isfinite(timed))
        if len(valid) < 2 or valid[0] != len(timed) - len(valid):
            raise DeckError(f"{slicer} decided fewer than the two largest inputs, or not the largest ones, as sent")
        # inputs below the smallest one decided as sent are extrapolated as a latch's log of its input
        low, high = valid[0], valid[1]
        slope = (timed[high] - timed[low]) / np.log(RESOLUTION_INPUTS[high] / RESOLUTION_INPUTS[low])
        for index in range(low):
            timed[index] = timed[low] + slope * np.log(RESOLUTION_INPUTS[index] / RESOLUTION_INPUTS[low])
        times[row] = timed

        steps, ones = [], []
        for index in range(len(APERTURE_TIMES)):
            clock = clock_at(aperture_first + index, phase)
            rising = measure.crossings(t, data["v(in)"], level)
            step = rising[(rising > clock + APERTURE_TIMES[index] - 60e-12) &
                          (rising < clock + APERTURE_TIMES[index] + 160e-12)]
            if len(step) == 0:
                raise DeckError(f"no input step near period {aperture_first + index}")
            steps.append(float(step[0]) - clock)
            ones.append(float(np.interp(clock + 0.9e-9, t, data[f"v(q_{slicer})"])) > half)
        order = np.argsort(steps)
        steps, ones = np.array(steps)[order], np.array(ones)[order]
        count = int(np.sum(ones))
        if count == 0 or count == len(ones):
            raise DeckError(f"{slicer} decides the same for every input step, so its aperture lies outside the sweep")
        apertures[row] = (steps[count - 1] + steps[count]) / 2
    return {"resolution_input": np.array(RESOLUTION_INPUTS), "resolution_time": times, "aperture": apertures}


# frequency grid of the link's tables, from 0 with the pulse's period as its spacing
FREQUENCY_POINTS = 801
FREQUENCY_TOP = 20e9
# the far-end mux starts with the clocks and the line rings for some nanoseconds, so the bit waits
PULSE_BIT = 16
IDLE_PERIODS = 4
DRIVER_STOP = START + (PULSE_BIT + 16) * UI
BIAS = 0.1


def frequencies():
    return np.linspace(0.0, FREQUENCY_TOP, FREQUENCY_POINTS)


def read_ac(path, count):
    """Complex vectors of an ngspice wrdata file of an ac analysis, which has a real and an imaginary column each."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DeckError(f"{path}: {error}") from None
    if table.shape[1] != 1 + 2 * count or not np.isfinite(table).all():
        raise DeckError(f"{path}: {table.shape[1]} columns, {1 + 2 * count} expected, or a value not finite")
    if not np.allclose(table[:, 0], frequencies()[:len(table)]) or len(table) != FREQUENCY_POINTS:
        raise DeckError(f"{path}: frequencies are not the tables' grid")
    return [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]


def data_sources(bits, high="{vdd}"):
    """d_even and d_odd, each bit held from one UI before its far-end capture edge to one after."""
    even = [(START + (j - 1) * UI, high if bit else 0) for j, bit in enumerate(bits) if j % 2 == 0]
    odd = [(START + (j - 1) * UI, high if bit else 0) for j, bit in enumerate(bits) if j % 2 == 1]
    return pwl(even, 0), pwl(odd, 0)


def one_bit(stop):
    bits = [0] * (2 * int((stop - START) / UI))
    bits[PULSE_BIT] = 1
    cycles = int((stop - START) / PERIOD) + 1
    return clock_sources(cycles), data_sources(bits)


def idle_pattern(t, v, launch, periods=IDLE_PERIODS, step=1e-12):
    """The waveform of the idle line over the clock periods before launch, one row a period.

    The far-end mux couples each clock edge onto its output even while the data stays low, so
    the idle line carries a ripple that repeats every clock period rather than a flat baseline.
    """
    phases = np.arange(0.0, PERIOD, step)
    return np.array([np.interp(launch - (k + 1) * PERIOD + phases, t, v) for k in range(periods)])


def settled_pulse(t, v, launch, stop):
    """The pulse from the launching edge on, with the idle line's periodic ripple taken out.

    The ripple must repeat within 1 % of the pulse's peak over the periods before launch, and
    the pulse must have returned to it by the end of the record.
    """
    rows = idle_pattern(t, v, launch)
    ripple = rows.mean(axis=0)
    after = t >= launch
    phase = np.mod(t[after] - launch, PERIOD)
    pulse = v[after] - np.interp(phase, np.arange(len(ripple)) * PERIOD / len(ripple), ripple, period=PERIOD)
    peak = float(np.max(pulse))
    if peak <= 0:
        raise DeckError("the pulse has no positive peak")
    if np.max(np.ptp(rows, axis=0)) > 0.01 * peak:
        raise DeckError("the idle line does not repeat from period to period before the pulse, so it had not settled")
    if abs(float(pulse[-1])) > 0.01 * peak:
        raise DeckError(f"the pulse has not returned to the idle line by {stop:g} s")
    return t[after] - launch, pulse, ripple


def uniform(t, v, launch, step=1e-12):
    """Samples on a grid of step from the launching edge, padded with zeros to the grid's period."""
    count = int(round(1 / ((FREQUENCY_TOP / (FREQUENCY_POINTS - 1)) * step)))
    grid = launch + np.arange(count) * step
    values = np.interp(grid, t, v, right=0.0)
    return values


def driver_table(bench):
    """Open-circuit one-bit pulse and output impedance of the far-end mux and driver.

    The pulse is simulated into pads, a line and a termination like the link's, and moved to an
    open circuit with that load's impedance and the mean of the driver's low and high output
    impedances.
    """
    (ck, ckb), (even, odd) = one_bit(DRIVER_STOP)
    _, output = bench.run("driver", "driver", CK=ck, CKB=ckb, EVEN=even, ODD=odd,
                          STOP=f"{DRIVER_STOP * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, DRIVER_STOP)
    launch = START + PULSE_BIT * UI
    time, pulse, _ = settled_pulse(data["time"], data["v(tx_core)"], launch, DRIVER_STOP)
    rising = measure.crossings(time, pulse, float(np.max(pulse)) / 2)
    if len(rising) != 1:
        raise DeckError(f"the driver output rises {len(rising)} times for one bit")
    step = 1e-12
    loaded = np.fft.rfft(uniform(time, pulse, 0.0, step))[:FREQUENCY_POINTS] * step

    log, _ = bench.run("source", "source", POINTS=FREQUENCY_POINTS, FIRST=0, LAST=FREQUENCY_TOP)
    figures = spice.figures(log)
    for name in ("driver_low", "driver_high", "aggressor_high"):
        if name not in figures:
            raise DeckError(f"the source deck printed no {name}")
    low, high, load = read_ac(bench.folder / "source.dat", 3)
    impedance = (low + high) / 2
    return {"driver_spectrum": loaded * (impedance + load) / load, "driver_impedance": impedance,
            "driver_low": figures["driver_low"], "driver_delay": float(rising[0]),
            "aggressor_high": figures["aggressor_high"]}


def network_table(bench):
    sweep = ["op"]
    for port in range(6):
        sweep += [f"alter vport{k} acmag = {1 if k == port else 0}" for k in range(6)]
        sweep += [f"ac lin {FREQUENCY_POINTS} 0 {FREQUENCY_TOP:g}",
                  f"wrdata network_{port}.dat " + " ".join(f"i(vport{k})" for k in range(6))]
    bench.run("network", "network", BIAS=BIAS, SWEEP="\n".join(sweep))
    network = np.zeros((FREQUENCY_POINTS, 6, 6), dtype=complex)
    for port in range(6):
        currents = read_ac(bench.folder / f"network_{port}.dat", 6)
        for k in range(6):
            # a source's current flows into its positive node, so the port takes the negative
            network[:, k, port] = -currents[k]
    return {"network": network}


def receiver_table(bench):
    bench.run("receiver", "receiver", MID=BIAS, CODES=static_lines("trim", 6, TRIM_MIDDLE),
              POINTS=FREQUENCY_POINTS, FIRST=0, LAST=FREQUENCY_TOP)
    receiver, termination = read_ac(bench.folder / "receiver.dat", 2)
    return {"receiver_impedance": receiver, "termination_impedance": termination}


def dac_table(bench):
    """Thresholds at every h1 code and ref code, and Vref at every ref code."""
    nets = {f"code{bit}": f"h1_code{bit}" for bit in range(5)}
    nets.update({f"ref_code{bit}": f"ref_code{bit}" for bit in range(3)})
    nets.update({"vth_hi": "vth_hi", "vth_lo": "vth_lo", "vref": "vref", "vdd": "vdd_rx", "vddl": "vddl_rx",
                 "vss": "0"})
    lines = [f"vh1_code{bit} h1_source{bit} 0 0\nrh1_code{bit} h1_source{bit} h1_code{bit} 1k" for bit in range(5)]
    lines += [f"vref_code{bit} ref_source{bit} 0 0\nrref_code{bit} ref_source{bit} ref_code{bit} 1k" for bit in range(3)]
    sweep = ["op", "let high = v(vdd_rx)", 'set high = "$&high"']

    def setting(prefix, width, value):
        return [f"alter v{prefix}{bit} dc = {'$high' if (value >> bit) & 1 else 0}" for bit in range(width)]

    # The h1 step scales with the string's current, which ref_code sets. The string is linear, so
    # each ref code's row is the default row scaled by its span at the top h1 code.
    sweep += setting("ref_code", 3, DEFAULT_REF)
    for code in range(H1_CODES):
        sweep += setting("h1_code", 5, code)
        sweep += ["op", f'echo "high_{code} = $&v(vth_hi)"', f'echo "low_{code} = $&v(vth_lo)"']
    for ref in range(REF_CODES):
        sweep += setting("ref_code", 3, ref)
        sweep += ["op", f'echo "reference_{ref} = $&v(vref)"', f'echo "top_high_{ref} = $&v(vth_hi)"',
                  f'echo "top_low_{ref} = $&v(vth_lo)"']
    log, _ = bench.run("dac", "dac", DAC=bench.instance("xdac", "rx_dac", nets), CODES="\n".join(lines),
                       SWEEP="\n".join(sweep))
    figures = spice.figures(log)
    names = [f"{kind}_{code}" for kind in ("high", "low") for code in range(H1_CODES)]
    names += [f"{kind}_{ref}" for kind in ("reference", "top_high", "top_low") for ref in range(REF_CODES)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DeckError(f"the DAC sweep printed no {', '.join(missing[:4])}")
    reference = np.array([figures[f"reference_{ref}"] for ref in range(REF_CODES)])
    span = np.array([figures[f"top_high_{ref}"] - figures[f"top_low_{ref}"] for ref in range(REF_CODES)])
    scale = (span / span[DEFAULT_REF])[:, None]
    high = np.array([figures[f"high_{code}"] for code in range(H1_CODES)]) - reference[DEFAULT_REF]
    low = np.array([figures[f"low_{code}"] for code in range(H1_CODES)]) - reference[DEFAULT_REF]
    return {"dac_default": DEFAULT_REF, "dac_high": reference[:, None] + scale * high[None, :],
            "dac_low": reference[:, None] + scale * low[None, :], "dac_reference": reference}


def whole_pulse(bench):
    """The one-bit pulse at the slicer input with driver, pads, channel and receiver in one transient."""
    stop = START + (PULSE_BIT + 20) * UI
    (ck, ckb), (even, odd) = one_bit(stop)
    _, output = bench.run("pulse", "pulse", CK=ck, CKB=ckb, EVEN=even, ODD=odd, MID=BIAS,
                          CODES=static_lines("trim", 6, TRIM_MIDDLE), STOP=f"{stop * 1e9:.4f}n")
    data = measure.read_wrdata(output)
    check_end(data, stop)
    launch = START + PULSE_BIT * UI
    time, pulse, _ = settled_pulse(data["time"], data["v(rx_core)"], launch, stop)
    return time, pulse
