import threading

import numpy as np
import pytest

from model import blocks, figures, tables
from simulation import measure

PERIOD = blocks.PERIOD
HIGH = 1.8
STEP = 5e-12
# a node's edge runs 40 ps from rail to rail
EDGE = 40e-12
# registers to line nets, and the line nets' ramp
LATENCY = 1.75 * PERIOD
RAMP = 200e-12
# a unit switched off loads its node on the node's first transition after the switch
STALE = 25e-12


def stage_delay(node, code):
    """110 ps a node, and 1.5 ps more a code on every third node."""
    return 110e-12 + (1.5e-12 * code if node % 3 == 0 else 0.0)


def line_record(codes, stale=STALE, stop=None):
    """Every node of both lines and the line nets, with each edge timed by the code in effect
    when it leaves the node before, as a spliced deck through codes writes them."""
    applied, periods = blocks.splice_schedule(codes)
    end = blocks.START + periods * PERIOD if stop is None else stop
    t = np.arange(0.0, end + STEP / 2, STEP)
    switches = np.array([-1.0] + [time + LATENCY + RAMP / 2 for time in applied[1:]])
    off = [False] + [blocks.switches_off(previous, code) for previous, code in zip(codes, codes[1:])]
    data = {"time": t}
    edges = blocks.clock_edges(periods + 1)
    opened = np.array([switch for switch, opens in zip(switches, off) if opens])
    for phase, sense in (("a", 1), ("b", 0)):
        names = blocks.LINE_NODES[phase]
        times = [[] for _ in names]
        last = np.full(len(names), -1.0)
        for time, level in edges:
            rising = level == sense
            previous = time
            for node in range(len(names)):
                index = int(np.searchsorted(switches, previous, side="right")) - 1
                previous += stage_delay(node, codes[index])
                if ((opened > last[node]) & (opened < previous)).any():
                    previous += stale
                last[node] = previous
                times[node].append((previous, rising if node % 2 == 0 else not rising))
        for node, name in enumerate(names):
            data[f"v({name})"] = waveform(t, times[node])
    for bit, net in enumerate(blocks.LINE_NETS):
        points = [(0.0, HIGH * ((codes[0] >> bit) & 1))]
        for code, time in zip(codes[1:], applied[1:]):
            level = HIGH * ((code >> bit) & 1)
            if level != points[-1][1]:
                points += [(time + LATENCY, points[-1][1]), (time + LATENCY + RAMP, level)]
        times, levels = zip(*points)
        data[f"v({net})"] = np.interp(t, times, levels)
    return data


def waveform(t, crossings):
    points = [(0.0, 0.0 if crossings[0][1] else HIGH)]
    for time, rising in crossings:
        low, high = (0.0, HIGH) if rising else (HIGH, 0.0)
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def expected(code):
    return sum(stage_delay(node, code) for node in range(len(blocks.LINE_NODES["a"])))


CODES = [40, 41, 42, 43, 44]


def test_splice_of_a_line_whose_edges_outrun_a_code():
    """A line of 2.6 periods, codes held two periods (three where 41 to 42 and 43 to 44 switch
    units off), each edge timed by the code it meets at every node."""
    delays, spread = blocks.splice_delays(line_record(CODES), CODES, HIGH / 2)
    want = [expected(code) for code in CODES]
    assert expected(CODES[0]) > 2.5 * PERIOD
    assert np.allclose(delays, [want, want], atol=0.1e-12)
    assert spread < 0.1e-12


def test_splice_of_a_record_with_stale_loads():
    """The first transition after a switch that opens units comes out 60 ps late at each node."""
    stale = blocks.splice_delays(line_record(CODES, stale=60e-12), CODES, HIGH / 2)[0]
    assert np.allclose(stale, blocks.splice_delays(line_record(CODES, stale=0.0), CODES, HIGH / 2)[0], atol=0.1e-12)


def stale_trace(start, late):
    """A line of 29 nodes at 100 ps each, whose edges come out late by late at every node where
    they make the node's first transition after start; with each node's first transition."""
    trace = np.array([[edge * PERIOD + node * 100e-12 for node in range(30)] for edge in range(12)])
    first = np.array([np.flatnonzero(trace[:, node] >= start)[0] for node in range(30)])
    for node in range(1, 30):
        trace[first[node], node:] += late
    opened = np.array([trace[first[node], node] for node in range(1, 30)])
    return trace, opened


def test_nodes_read_after_their_first_transition():
    start = 3.8e-9
    trace, opened = stale_trace(start, 25e-12)
    # a window of two periods reads stale edges unless each node waits for its first transition
    assert blocks.spliced_delay(trace, start, start + 2 * PERIOD) > 2.95e-9
    with pytest.raises(blocks.DeckError):
        blocks.spliced_delay(trace, start, start + 2 * PERIOD, opened)
    assert blocks.spliced_delay(trace, start, start + 2.6 * PERIOD, opened) == pytest.approx(2.9e-9, abs=0.01e-12)


def test_anchor_at_code_0_from_the_spine():
    """Spine to clock is the 28 stages after the spine, 110 ps each at code 0."""
    data = line_record([0], stop=blocks.START + blocks.ANCHOR * PERIOD)
    assert blocks.anchor_delays(data, HIGH / 2) == pytest.approx([28 * 110e-12] * 2, abs=0.1e-12)
    short = line_record([0], stop=blocks.START + (blocks.ANCHOR - 1) * PERIOD)
    with pytest.raises(blocks.DeckError):
        blocks.anchor_delays(short, HIGH / 2)


def test_first_code_read_before_the_first_ramp():
    delays, _ = blocks.splice_delays(line_record([7, 8]), [7, 8], HIGH / 2)
    assert delays[0, 0] == pytest.approx(expected(7), abs=0.1e-12)
    assert delays[1, 1] == pytest.approx(expected(8), abs=0.1e-12)


def test_short_record_fails():
    applied, periods = blocks.splice_schedule(CODES)
    short = line_record(CODES, stop=blocks.START + (periods - 3) * PERIOD)
    with pytest.raises(blocks.DeckError):
        blocks.splice_delays(short, CODES, HIGH / 2)


def test_record_without_a_switch_fails():
    data = line_record(CODES)
    for net in blocks.LINE_NETS:
        data[f"v({net})"] = np.zeros_like(data["time"])
    with pytest.raises(blocks.DeckError):
        blocks.splice_delays(data, CODES, HIGH / 2)


def test_record_with_a_node_stuck_fails():
    data = line_record(CODES)
    data["v(xdelay.a12)"] = np.full_like(data["time"], HIGH)
    with pytest.raises(blocks.DeckError):
        blocks.splice_delays(data, CODES, HIGH / 2)


def test_record_without_a_node_fails():
    data = line_record(CODES)
    del data["v(xdelay.b3)"]
    with pytest.raises(KeyError):
        blocks.splice_delays(data, CODES, HIGH / 2)


def test_window_too_short_for_the_line_fails():
    trace = blocks.trace_edges(np.arange(10) * PERIOD, [np.arange(10) * PERIOD + (node + 1) * 100e-12
                                                        for node in range(29)])
    assert blocks.spliced_delay(trace, 0.0, 9 * PERIOD) == pytest.approx(2.9e-9)
    with pytest.raises(blocks.DeckError):
        blocks.spliced_delay(trace, 2 * PERIOD, 2.4 * PERIOD)


def test_groups_cover_every_code_once():
    groups = blocks.splice_groups()
    assert len(groups) == blocks.SPLICE_DECKS
    assert sum(groups, []) == list(range(blocks.DELAY_CODES))
    lengths = [blocks.splice_schedule(codes)[1] for codes in groups]
    assert max(lengths) - min(lengths) <= 4


def test_table_from_groups():
    groups = [[0, 1], [2, 3]]
    spliced = [(np.array([[2.0e-9, 2.1e-9], [2.0e-9, 2.2e-9]]), 1e-12),
               (np.array([[2.3e-9, 2.4e-9], [2.3e-9, 2.5e-9]]), 3e-12)]
    anchor = np.array([1.5e-9, 1.6e-9])
    table, spread = blocks.splice_table((np.array([1.5e-9, 1.5e-9]), None, 0.9), groups, spliced, anchor)
    assert np.allclose(table, [[3.0e-9, 3.1e-9, 3.3e-9, 3.4e-9], [3.1e-9, 3.3e-9, 3.4e-9, 3.6e-9]])
    assert spread == 3e-12
    spliced[1] = (spliced[1][0], 12e-12)
    with pytest.raises(blocks.DeckError):
        blocks.splice_table((np.array([1.5e-9, 1.5e-9]), None, 0.9), groups, spliced, anchor)


class Stoppable:
    def __init__(self):
        self.stopped = threading.Event()

    def stop(self):
        self.stopped.set()


def test_pool_runs_the_lowest_rank_first():
    order = []
    pool = tables.Pool(Stoppable(), 1)
    for rank, name in ((2, "short"), (0, "long"), (1, "middle")):
        pool.add(rank, name, lambda name=name: order.append(name) or name)
    assert pool.run() == {"long": "long", "middle": "middle", "short": "short"}
    assert order == ["long", "middle", "short"]


def test_pool_task_adds_tasks_ahead_of_the_queue():
    order = []
    pool = tables.Pool(Stoppable(), 1)

    def first():
        order.append("first")
        pool.add(0, "added", lambda: order.append("added"))

    pool.add(0, "first", first)
    pool.add(1, "other", lambda: order.append("other"))
    pool.run()
    assert order == ["first", "added", "other"]


def test_pool_stops_the_others_when_one_fails():
    bench = Stoppable()
    pool = tables.Pool(bench, 3)
    started = threading.Barrier(3)

    def long():
        started.wait()
        if not bench.stopped.wait(timeout=30):
            return "ran to its end"
        raise blocks.DeckError("stopped")

    def failing():
        started.wait()
        raise blocks.DeckError("no edge crosses line node 12")

    pool.add(0, "long", long)
    pool.add(0, "other", long)
    pool.add(1, "failing", failing)
    pool.add(2, "never", lambda: "ran")
    with pytest.raises(blocks.DeckError, match="node 12"):
        pool.run()
    assert bench.stopped.is_set()
    assert "never" not in pool.results


def patch_decks(monkeypatch, calls):
    """Every table deck replaced by fields of the synthetic tables, each slicer run counted in calls."""
    from test_model_lane import synthetic_tables
    fields = synthetic_tables().fields

    class Finished:
        def __init__(self, codes):
            self.codes = codes

        def wait(self):
            return self.codes

    def pick(*names):
        return lambda *arguments: {name: fields[name] for name in names}

    monkeypatch.setattr(blocks, "whole_clock", lambda bench: (np.array([2.0e-9, 2.1e-9]), None, 0.9))
    monkeypatch.setattr(blocks, "splice_start", lambda bench, clock, codes, name: Finished(codes))
    monkeypatch.setattr(blocks, "anchor_start", lambda bench, clock: Finished("anchor"))
    monkeypatch.setattr(blocks, "anchor_delays", lambda record, threshold: np.array([1.0e-9, 1.1e-9]))
    monkeypatch.setattr(tables.measure, "read_wrdata", lambda codes: codes)
    monkeypatch.setattr(blocks, "splice_delays", lambda codes, group, threshold: (
        np.array([1e-9 + 10e-12 * np.array(group), 1e-9 + 11e-12 * np.array(group)]), 1e-12))
    def slicer_table(bench):
        calls.append("slicers")
        return {"offset": fields["offset"], "hysteresis": fields["hysteresis"]}, 0.1

    monkeypatch.setattr(blocks, "slicer_table", slicer_table)
    monkeypatch.setattr(blocks, "timing_table", lambda bench, table, level: {
        name: fields[name] for name in ("resolution_input", "resolution_time", "aperture")})
    monkeypatch.setattr(blocks, "driver_table", pick("driver_spectrum", "driver_impedance", "driver_low",
                                                     "driver_delay", "aggressor_high"))
    monkeypatch.setattr(blocks, "network_table", pick("network"))
    monkeypatch.setattr(blocks, "receiver_table", pick("receiver_impedance", "termination_impedance"))
    monkeypatch.setattr(blocks, "dac_table", pick("dac_default", "dac_high", "dac_low", "dac_reference"))
    monkeypatch.setattr(blocks, "whole_pulse", lambda bench: (np.arange(4) * 1e-12, np.zeros(4)))
    monkeypatch.setattr(tables.link, "pulse_error_pct", lambda built, whole: 0.25)


def test_build_assembles_the_tables_from_the_pool(monkeypatch, tmp_path):
    patch_decks(monkeypatch, [])
    groups = blocks.splice_groups()
    built = tables.build("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    codes = np.arange(blocks.DELAY_CODES)
    # far end to spine, then spine to clock at code 0, then each code's difference from code 0
    assert np.allclose(built.clock_delay, [3.0e-9 + 10e-12 * codes, 3.2e-9 + 11e-12 * codes])
    assert built.clock_spread == 1e-12
    assert float(built.pulse_error_pct) == 0.25
    assert sum(len(codes) for codes in groups) == blocks.DELAY_CODES
    assert (tmp_path / "seconds.txt").read_text().splitlines()[-1].startswith("wall = ")
    assert np.array_equal(tables.load(tmp_path / "tables.npz").clock_delay, built.clock_delay)


def test_build_without_the_pulse_deck_leaves_the_pulse_error_unmeasured(monkeypatch, tmp_path):
    patch_decks(monkeypatch, [])

    def whole_pulse(bench):
        raise AssertionError("the pulse deck ran")

    monkeypatch.setattr(blocks, "whole_pulse", whole_pulse)
    built = tables.build("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", pulse=False)
    assert np.isnan(built.pulse_error_pct)
    assert "pulse" not in (tmp_path / "seconds.txt").read_text()
    loaded = tables.load(tmp_path / "tables.npz")
    with pytest.raises(ValueError, match="pulse"):
        figures.pulse_error(loaded)


def test_unmeasured_is_only_the_pulse_error():
    from test_model_lane import synthetic_tables
    fields = dict(synthetic_tables().fields)
    fields["hysteresis"] = np.full_like(fields["hysteresis"], np.nan)
    with pytest.raises(tables.TablesError, match="hysteresis"):
        tables.Tables("tt", "tt", **fields)


def test_each_build_runs_every_deck_in_its_own_folder(monkeypatch, tmp_path):
    calls = []
    patch_decks(monkeypatch, calls)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    for name in ("lane", "model"):
        tables.build("tt", tmp_path / name, header, netlist)
        assert (tmp_path / name / "tables.npz").is_file()
    assert calls == ["slicers", "slicers"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lane", "model"]




def ramp_wave(t, transitions, initial, width):
    """Levels joined by linear ramps of the given full width, each centred on its time."""
    points = [(0.0, initial)]
    for time, level in transitions:
        points += [(time - width / 2, points[-1][1]), (time + width / 2, level)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def spine_record(rise_delay=250e-12, fall_delay=262e-12, fall_span=40e-12, rise_span=24e-12):
    """A received leg between 0.05 and 0.35 V and a spine that falls rise_delay after each rising
    received edge and rises fall_delay after each falling one, over the whole deck's length."""
    cycles = blocks.WHOLE_SKIP + 1 + blocks.WHOLE
    stop = blocks.START + cycles * PERIOD
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    edges = [(time + 300e-12, level) for time, level in blocks.clock_edges(cycles, skip=blocks.WHOLE_SKIP)]
    received = ramp_wave(t, [(time, 0.35 if level else 0.05) for time, level in edges], 0.05, 60e-12)
    points = [(0.0, HIGH)]
    for time, rising in edges:
        width = (fall_span if rising else rise_span) / 0.8
        centre = time + (rise_delay if rising else fall_delay)
        points += [(centre - width / 2, points[-1][1]), (centre + width / 2, 0.0 if rising else HIGH)]
    times, levels = zip(*points)
    return t, received, np.interp(t, times, levels), stop


def spine_value(source, time):
    """The value of a spine source expression at one time, read as ngspice reads it."""
    condition, rest = source.split(" ? ")
    before, table = rest.split(" : pwl(", 1)
    start = float(condition.split("<")[1])
    if time < start:
        return float(before)
    argument, pairs = table.rstrip(")").split(", ", 1)
    phase = eval(argument.replace("floor", "np.floor"), {"np": np, "time": time})
    numbers = [float(word) for word in pairs.split(", ")]
    return float(np.interp(phase, numbers[0::2], numbers[1::2]))


def test_spine_period_keeps_the_spine_within_its_fit():
    t, received, spine, stop = spine_record()
    points = blocks.spine_period(t, received, spine, (0.05, 0.35), stop)
    phases, values = np.array(points).T
    assert phases[0] == 0.0 and phases[-1] == pytest.approx(PERIOD, abs=1e-15)
    assert values[0] == values[-1] == pytest.approx(HIGH)
    assert len(points) < 40
    # the spine falls 250 ps after the received rising edge and rises 262 ps after the falling one
    grid = np.arange(0.0, PERIOD, 1e-12)
    wave = np.interp(grid, phases, values)
    assert measure.crossings(grid, wave, HIGH / 2, False)[0] == pytest.approx(250e-12, abs=0.5e-12)
    assert measure.crossings(grid, wave, HIGH / 2, True)[0] == pytest.approx(blocks.UI + 262e-12, abs=0.5e-12)
    # the other way round
    t, received, spine, stop = spine_record(rise_delay=262e-12, fall_delay=250e-12)
    wave = np.interp(grid, *np.array(blocks.spine_period(t, received, spine, (0.05, 0.35), stop)).T)
    assert measure.crossings(grid, wave, HIGH / 2, False)[0] == pytest.approx(262e-12, abs=0.5e-12)


def test_spine_that_is_flat_or_unsettled_fails():
    t, received, spine, stop = spine_record()
    with pytest.raises(blocks.DeckError):
        blocks.spine_period(t, received, np.full_like(t, HIGH), (0.05, 0.35), stop)
    # a spine whose last two periods come 5 ps later than the ones before
    late = spine.copy()
    tail = t > stop - 2 * PERIOD
    late[tail] = np.interp(t[tail] - 5e-12, t, spine)
    with pytest.raises(blocks.DeckError):
        blocks.spine_period(t, received, late, (0.05, 0.35), stop)
    with pytest.raises(blocks.DeckError):
        blocks.spine_period(t, np.zeros_like(t), spine, (0.05, 0.35), stop)


def test_spine_sources_repeat_the_period_after_every_far_end_edge():
    t, received, spine, stop = spine_record()
    points = blocks.spine_period(t, received, spine, (0.05, 0.35), stop)
    inverted = [(phase, HIGH - value) for phase, value in points]
    first, second = blocks.spine_sources({"a": points, "b": inverted})
    assert spine_value(first, blocks.START - 1e-12) == pytest.approx(HIGH)
    assert spine_value(second, 0.0) == pytest.approx(0.0, abs=1e-9)
    for cycle in (0, 5, 40):
        edge = blocks.START + cycle * PERIOD
        assert spine_value(first, edge + 250e-12) == pytest.approx(HIGH / 2, abs=0.05)
        assert spine_value(first, edge + 200e-12) > HIGH - 0.01
        assert spine_value(first, edge + blocks.UI + 262e-12) == pytest.approx(HIGH / 2, abs=0.05)
        assert spine_value(second, edge + 300e-12) > HIGH - 0.01
    with pytest.raises(blocks.DeckError):
        blocks.spine_sources({"a": points[:-1], "b": inverted})



def test_spine_source_leads_the_spine_by_its_load():
    """A spine load of 300 fF behind 50 ohm moves the source's mid crossing 15 ps ahead of the spine's."""
    t, received, spine, stop = spine_record()
    cycles = blocks.WHOLE_SKIP + 1 + blocks.WHOLE
    far = [(time, HIGH if level else 0.0) for time, level in blocks.clock_edges(cycles, skip=blocks.WHOLE_SKIP)]
    inverted = [(time, HIGH - level) for time, level in far]
    data = {"time": t, "v(ck)": ramp_wave(t, far, 0.0, 60e-12), "v(ckb)": ramp_wave(t, inverted, HIGH, 60e-12),
            "v(rxp_core)": received, "v(rxn_core)": 0.4 - received, "v(spine_a)": HIGH - spine, "v(spine_b)": spine}
    for phase in "ab":
        data[f"i(vsense_{phase})"] = 300e-15 * np.gradient(data[f"v(spine_{phase})"], t)
    delays, levels, half, periods = blocks.whole_figures(data, "", ("spine_a", "spine_b"), spines=True)
    assert delays == pytest.approx([300e-12 + 250e-12, 300e-12 + 262e-12], abs=0.5e-12)
    assert levels[0] == pytest.approx((0.05, 0.35), abs=1e-3)
    grid = np.arange(0.0, PERIOD, 1e-12)
    wave = np.interp(grid, *np.array(periods["a"]).T)
    assert measure.crossings(grid, wave, HIGH / 2, True)[0] == pytest.approx(250e-12 - 15e-12, abs=1e-12)
    # without the current the period is the spine's own
    data["i(vsense_a)"] = np.zeros_like(t)
    wave = np.interp(grid, *np.array(blocks.whole_figures(data, "", ("spine_a", "spine_b"), spines=True)[3]["a"]).T)
    assert measure.crossings(grid, wave, HIGH / 2, True)[0] == pytest.approx(250e-12, abs=0.5e-12)
