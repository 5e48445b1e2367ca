import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from simulation import lane
from simulation.lane import PERIOD, START, UI


def points(text):
    values = text.split()
    return [(float(time[:-1]) * 1e-12, level) for time, level in zip(values[::2], values[1::2])]


def test_pwl_centres_each_edge_on_its_time():
    assert points(lane.pwl([(1e-9, "{vdd}"), (2e-9, 0)], 0, edge=60e-12)) == [
        (0.0, "0"), (0.97e-9, "0"), (1.03e-9, "{vdd}"), (1.97e-9, "{vdd}"), (2.03e-9, "0")]


def test_pwl_skips_repeated_levels_and_refuses_overlap():
    assert len(points(lane.pwl([(1e-9, 1), (1.5e-9, 1), (2e-9, 0)], 0))) == 5
    with pytest.raises(ValueError):
        lane.pwl([(1e-9, 1), (1.05e-9, 0)], 0, edge=60e-12)


def test_gray_steps_one_bit_at_a_time():
    assert [lane.gray(code) for code in range(5)] == [0, 1, 3, 2, 6]
    assert lane.gray(63) ^ lane.gray(64) == 64
    assert all(bin(lane.gray(code) ^ lane.gray(code + 1)).count("1") == 1 for code in range(127))


def test_code_bits_msb_first_and_range():
    assert lane.code_bits(5, 4) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(32, 5)
    with pytest.raises(ValueError):
        lane.code_bits(-1, 5)


def test_code_lines_tie_each_pin_through_1k():
    lines = lane.code_lines({"h1_code": (6, 3)}).splitlines()
    assert lines == ["rh1_code2 code_high h1_code2 1k", "rh1_code1 code_high h1_code1 1k", "rh1_code0 0 h1_code0 1k"]


def test_fill_refuses_a_missing_value():
    assert lane.fill("a @X@ b", {"X": 3}) == "a 3 b"
    with pytest.raises(ValueError):
        lane.fill("a @X@ @Y@", {"X": 3})


def test_clock_edges_skip_one_cycle():
    edges = lane.clock_edges(4, skip=2)
    assert len(edges) == 6
    assert edges[0] == (START, 1) and edges[1] == (START + UI, 0)
    assert edges[4] == (START + 3 * PERIOD, 1)


def test_data_bit_is_held_one_ui_either_side_of_its_edge():
    bits = [0, 1, 0, 0, 1]
    even, odd = (points(text) for text in lane.data_sources(bits, high=1))
    # bit 1 (odd) rises around edge 0 and is captured at edge 1
    assert odd[1][0] == pytest.approx(START - lane.EDGE / 2)
    # bit 4 (even) rises one UI before its capture edge 4
    assert even[-1] == (pytest.approx(START + 3 * UI + lane.EDGE / 2), "1")
    assert len(even) == 3 and len(odd) == 5


def edge_list(delay, cycles=12, skip=5):
    source = np.array([START + 2 * cycle * UI for cycle in range(cycles) if cycle != skip])
    return source + delay, source


@pytest.mark.parametrize("delay", [100e-12, 1.9e-9, 3.3e-9])
def test_edge_delay_matches_edges_across_whole_periods(delay):
    output, source = edge_list(delay)
    # output edges delayed by more than a period still pair with their own source edges
    assert lane.edge_delay(output[output > START + 2 * PERIOD], source[source > START + 2 * PERIOD]) == \
        pytest.approx(delay)


def test_edge_delay_ignores_a_stretch_while_the_code_loads():
    output, source = edge_list(1.2e-9)
    output = output.copy()
    output[2:] += 1.1e-9
    assert lane.edge_delay(output, source) == pytest.approx(2.3e-9)


def test_edge_delay_needs_the_missing_cycle():
    source = np.array([START + cycle * PERIOD for cycle in range(10)])
    with pytest.raises(ValueError):
        lane.edge_delay(source + 1e-10, source)


def test_choose_target_keeps_whole_uis_and_prefers_the_middle():
    target = lane.choose_target(300e-12, 500e-12, 2500e-12)
    assert target == pytest.approx(300e-12 + 2 * UI)
    assert lane.choose_target(300e-12, 100e-12, 700e-12) == pytest.approx(300e-12)
    with pytest.raises(ValueError):
        lane.choose_target(300e-12, 400e-12, 500e-12)


def search(delay, target):
    calls = []

    def probe(code):
        calls.append(code)
        return delay(code)

    known = {0: delay(0), 127: delay(127)}
    return lane.nearest_code(probe, target, known), calls


def test_nearest_code_interpolates_a_linear_delay():
    def delay(code):
        return 500e-12 + 12e-12 * code

    assert search(delay, delay(70.4)) == (70, [70])
    code, calls = search(delay, delay(70.6))
    assert code == 71 and len(calls) <= 2
    with pytest.raises(ValueError):
        search(delay, 100e-12)


def test_nearest_code_brackets_an_uneven_delay():
    def delay(code):
        return 500e-12 + 10e-12 * code + (300e-12 if code >= 64 else 0)

    code, calls = search(delay, delay(63) + 4e-12)
    assert code == 63
    assert len(calls) <= 9


def test_nearest_code_halves_when_interpolation_stalls():
    def delay(code):
        # flat, then a cliff above code 120
        return 500e-12 + 1e-12 * code + (2e-9 if code > 120 else 0)

    target = delay(121) + 3e-12
    code, calls = search(delay, target)
    step = (delay(127) - delay(0)) / 127
    assert abs(delay(code) - target) <= step / 2
    assert len(calls) <= 10


def test_nearest_h1():
    table = [(code - 0.5) * 2.82e-3 for code in range(32)]
    assert lane.nearest_h1(table, 7.6e-3) == 3
    assert lane.nearest_h1(table, -5e-3) == 0
    assert lane.nearest_h1(table, 1.0) == 31


def slicers(offsets, step=2e-3, raises=True):
    """Decisions with the input at the threshold: 1 while the trimmed trip point is below it."""
    def decide(codes):
        return {name: int(offsets[name] + (1 if raises else -1) * (codes[name] - 32) * step < 0)
                for name in lane.SLICERS}
    return decide


@pytest.mark.parametrize("raises", [True, False])
def test_trim_search_finds_each_flip(raises):
    offsets = {"hi_a": 6.1e-3, "lo_a": -3.1e-3, "hi_b": -20.1e-3, "lo_b": 0.9e-3}
    codes = lane.trim_search(slicers(offsets, raises=raises))
    for name, offset in offsets.items():
        exact = 32 - (offset / 2e-3 if raises else -offset / 2e-3)
        assert abs(codes[name] - exact) < 1, name


@pytest.mark.parametrize("raises", [True, False])
def test_trim_search_pins_an_offset_beyond_range_to_the_right_end(raises):
    offsets = {"hi_a": 90e-3, "lo_a": -90e-3, "hi_b": 1e-3, "lo_b": -1e-3}
    codes = lane.trim_search(slicers(offsets, raises=raises))
    assert codes["hi_a"] == (0 if raises else 63)
    assert codes["lo_a"] == (63 if raises else 0)


def test_trim_search_fails_when_no_slicer_flips():
    with pytest.raises(ValueError):
        lane.trim_search(lambda codes: {name: 1 for name in lane.SLICERS})


def test_quiet_delay_lands_between_transitions():
    edges = np.arange(10) * 5e-9
    transitions = np.concatenate([edges + 0.4e-9, edges + 0.45e-9])
    assert lane.quiet_delay(edges, np.sort(transitions), 5e-9) == pytest.approx(2.925e-9)
    transitions = edges[1:] - 0.3e-9
    assert lane.quiet_delay(edges, transitions, 5e-9) == pytest.approx(2.2e-9)
    with pytest.raises(ValueError):
        lane.quiet_delay(edges, np.array([]), 5e-9)


def pulses(first, width, count, period=1.25e-9):
    rise = first + np.arange(count) * period
    return rise, rise + width


def test_latch_gap_takes_the_smaller_side():
    rise_a, fall_a = pulses(0.08e-9, 0.545e-9, 5)
    rise_b, fall_b = pulses(0.705e-9, 0.500e-9, 5)
    assert lane.latch_gap(rise_a, fall_a, rise_b, fall_b) == pytest.approx(80e-12)
    assert lane.latch_gap(rise_b, fall_b, rise_a, fall_a) == pytest.approx(80e-12)
    rise_b, fall_b = pulses(0.705e-9, 0.670e-9, 5)
    assert lane.latch_gap(rise_a, fall_a, rise_b, fall_b) == pytest.approx(-45e-12)
    assert lane.latch_gap(rise_b, fall_b, rise_a, fall_a) == pytest.approx(-45e-12)


def test_latch_gap_sees_overlap_in_one_pulse():
    rise_a, fall_a = pulses(0.08e-9, 0.545e-9, 5)
    rise_b, fall_b = pulses(0.705e-9, 0.500e-9, 5)
    fall_a = fall_a.copy()
    fall_a[3] += 0.1e-9
    assert lane.latch_gap(rise_a, fall_a, rise_b, fall_b) == pytest.approx(-20e-12)


def test_latch_gap_needs_pulses():
    with pytest.raises(ValueError):
        lane.latch_gap(np.array([]), np.array([]), np.array([1e-9]), np.array([1.5e-9]))


CODES = {"delay": 70, "h1": 9, "ref": 4, "trim_hi_a": 30, "trim_lo_a": 33, "trim_hi_b": 0, "trim_lo_b": 63}


def test_check_codes_takes_whole_numbers_in_range():
    assert lane.check_codes({**CODES, "done": 1}) == CODES
    for name, value in (("delay", 128), ("h1", -1), ("ref", 8), ("trim_lo_b", 64), ("delay", 3.5), ("h1", True)):
        with pytest.raises(ValueError, match=name):
            lane.check_codes({**CODES, name: value})
    with pytest.raises(ValueError, match="no ref"):
        lane.check_codes({name: value for name, value in CODES.items() if name != "ref"})


def test_lane_codes_send_the_delay_in_gray():
    lines = lane.lane_codes(CODES).splitlines()
    delay = [line for line in lines if line.startswith("rdelay_code")]
    # 70 is 1000110, its Gray code 1100101
    assert [line.split()[1] != "0" for line in delay] == [True, True, False, False, True, False, True]
    assert "rref_code2 code_high ref_code2 1k" in lines and "rref_code0 0 ref_code0 1k" in lines
    assert "rtrim_lo_b5 code_high trim_lo_b5 1k" in lines and "rtrim_hi_b5 0 trim_hi_b5 1k" in lines


def test_trip_ramp_goes_up_and_back():
    ramp, start, top, end = lane.trip_ramp(10)
    assert start == pytest.approx(START + lane.WARM_CYCLES * PERIOD)
    assert top - start == pytest.approx(10 * PERIOD) and end - top == pytest.approx(10 * PERIOD)
    assert [level for _, level in points(ramp)] == ["{ramp_low}", "{ramp_low}", "{ramp_high}", "{ramp_low}"]


def test_aperture_steps_sit_at_their_offsets():
    offsets = np.array([-50e-12, 0.0, 100e-12])
    text, first, second, stop = lane.aperture_steps(offsets)
    steps = points(text)[1:]
    rises = [time for time, level in steps[1::2] if level == "{step_high}"]
    falls = [time for time, level in steps[1::2] if level == "{step_low}"]
    # first sweep: phase a's edges see rising steps and phase b's falling ones
    for k, offset in enumerate(offsets):
        assert first + k * PERIOD + offset + lane.EDGE / 2 == pytest.approx(rises[k])
        assert first + k * PERIOD + UI + offset + lane.EDGE / 2 == pytest.approx(falls[k])
    # second sweep, after the return to the high level: phase a falls, phase b rises
    assert rises[len(offsets)] == pytest.approx(second - PERIOD + UI / 2 + lane.EDGE / 2)
    for k, offset in enumerate(offsets):
        assert falls[len(offsets) + k] == pytest.approx(second + k * PERIOD + offset + lane.EDGE / 2)
        assert rises[len(offsets) + 1 + k] == pytest.approx(second + k * PERIOD + UI + offset + lane.EDGE / 2)
    assert stop > second + len(offsets) * PERIOD


def test_nearest_matches_within_a_window():
    times = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert lane.nearest(times, np.array([2.1e-9, 0.95e-9]), 0.2e-9).tolist() == [2e-9, 1e-9]
    with pytest.raises(ValueError):
        lane.nearest(times, np.array([2.5e-9]), 0.2e-9)
    with pytest.raises(ValueError):
        lane.nearest(np.array([]), np.array([2e-9]), 0.2e-9)


def test_check_clock_refuses_a_stretched_period():
    edges = START + np.arange(20) * PERIOD
    lane.check_clock(edges, START)
    stretched = edges.copy()
    stretched[12:] += 20e-12
    with pytest.raises(ValueError, match="20.0 ps off"):
        lane.check_clock(stretched, START)
    lane.check_clock(stretched, edges[12])
    with pytest.raises(ValueError):
        lane.check_clock(edges, edges[-1] + 1e-9)


def test_compare_model_error_against_the_transistors():
    figures = {"eye_height_mv": 100.0, "sample_offset_ps": 12.0}
    compared = lane.compare_model(figures, {"eye_height_mv": 85.0, "sample_time_ps": -20.0})
    assert compared["eye_height_error_pct"] == pytest.approx(15.0)
    assert compared["sample_time_difference_ps"] == pytest.approx(32.0)
    assert compared["model_eye_height_mv"] == 85.0
    assert lane.compare_model(figures, {"eye_height_mv": 115.0, "sample_time_ps": 0.0})["eye_height_error_pct"] == \
        pytest.approx(15.0)
    with pytest.raises(ValueError):
        lane.compare_model({"eye_height_mv": -3.0, "sample_offset_ps": 0.0},
                           {"eye_height_mv": 85.0, "sample_time_ps": 0.0})


def signoff_folder(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_model_bench_fails_without_training(tmp_path, monkeypatch, capsys):
    signoff_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(lane.Training, "built", staticmethod(lambda: False))
    monkeypatch.setattr("sys.argv", ["lane", "--model"])
    assert lane.main() == 1
    assert "trained" not in capsys.readouterr().out


def test_model_bench_refuses_its_own_codes(monkeypatch):
    monkeypatch.setattr("sys.argv", ["lane", "--model", "--own-codes"])
    with pytest.raises(SystemExit):
        lane.main()


def test_model_bench_prints_training_and_fails_when_it_did_not_finish(tmp_path, monkeypatch, capsys):
    signoff_folder(tmp_path, monkeypatch)

    class Training:
        def run(self, corner, folder, header, netlist):
            return CODES, {"done": 0, "fail": 1, "cal_fail": 0}, {"eye_width_ui": 0.5}, {}

        built = staticmethod(lambda: True)

    monkeypatch.setattr(lane, "Training", Training)
    monkeypatch.setattr("sys.argv", ["lane", "--model"])
    assert lane.main() == 1
    out = capsys.readouterr().out
    assert "trained = 0" in out and "eye_width_ui = 0.5" in out and "delay_code = 70" in out
    assert (tmp_path / lane.FIGURES).read_text() == out


def test_training_hands_the_model_every_code_and_reads_its_tables(tmp_path):
    class Tables:
        aperture = np.array([70e-12, 72e-12, 74e-12, 76e-12])
        clock_delay = np.vstack([np.linspace(1e-9, 4e-9, 128), np.linspace(1.1e-9, 4.1e-9, 128)])
        dac_high = np.tile(0.1 + np.arange(32) * 3e-3, (8, 1))
        dac_low = np.tile(0.1 - np.arange(32) * 3e-3, (8, 1))
        offset = np.tile((np.arange(64) - 32) * 2e-3, (4, 1))

        def save(self, path):
            np.savez(path, aperture=self.aperture, clock_delay=self.clock_delay)

        def dac_row(self, ref):
            return ref

    seen = {}

    def figures(tables, codes):
        seen.update(codes)
        return {"eye_height_mv": 100.0, "sample_time_ps": 0.0}

    builds = []

    def build(corner, folder, header, netlist):
        builds.append(Path(folder))
        Path(folder).mkdir(parents=True, exist_ok=True)
        Tables().save(Path(folder) / "tables.npz")
        return Tables()

    trainings = []

    def train(path, lanes, folder):
        trainings.append(folder)
        return [{**CODES, "cal": 0, "force_en": 0, "force_val": 0, "done": 1, "fail": 0, "cal_fail": 0, "lock": 1}]

    training = lane.Training.__new__(lane.Training)
    training.tables = SimpleNamespace(build=build)
    training.train = SimpleNamespace(train=train)
    training.figures = SimpleNamespace(figures=figures)
    codes, status, model, found = training.run("tt", tmp_path / "lane", "header", "netlist")
    # the other bench of the corner builds and trains its own
    again = training.run("tt", tmp_path / "model", "header", "netlist")
    assert builds == [tmp_path / "lane", tmp_path / "model"]
    assert trainings == [tmp_path / "lane", tmp_path / "model"]
    assert again == (codes, status, model, found)
    assert json.loads((tmp_path / "model" / "training.json").read_text())["codes"] == CODES
    assert codes == CODES
    assert {name: seen[name] for name in ("cal", "force_en", "force_val")} == {"cal": 0, "force_en": 0, "force_val": 0}
    assert status == {"done": 1, "fail": 0, "cal_fail": 0}
    assert found["apertures"] == {"hi_a": 70e-12, "lo_a": 72e-12, "hi_b": 74e-12, "lo_b": 76e-12}
    assert found["clock"] == pytest.approx((Tables.clock_delay[0, 70] + Tables.clock_delay[1, 70]) / 2)
    assert found["h1"] == pytest.approx(9 * 3e-3)
    assert found["offsets"]["lo_b"] == pytest.approx(62e-3) and found["offsets"]["hi_b"] == pytest.approx(-64e-3)


def test_trip_reach_covers_the_trims():
    span, cycles = lane.trip_reach({**CODES, "trim_hi_b": 30, "trim_lo_b": 37}, 5e-3)
    assert span == pytest.approx(5e-3 + lane.TRIP_SPAN + 5 * lane.TRIM_STEP_BOUND)
    assert cycles == 32
    assert lane.trip_reach({**CODES, "trim_hi_b": 30, "trim_lo_b": 28}, -5e-3)[0] == pytest.approx(
        5e-3 + lane.TRIP_SPAN + 4 * lane.TRIM_STEP_BOUND)


RAIL = 1.8
APERTURES = {"hi_a": 70e-12, "lo_a": 72e-12, "hi_b": 74e-12, "lo_b": 76e-12}
HOLD_OPENS = 100e-12
SETTLES = 300e-12


def wave(t, initial, transitions, edge=20e-12):
    times, levels = [0.0], [initial]
    for time, level in transitions:
        times += [time - edge / 2, time + edge / 2]
        levels += [levels[-1], level]
    return np.interp(t, times, levels)


def selection_record(sent, decide=None, select=None, cut=None):
    """A lane record whose slicers decide the bits sent and whose selectors follow the previous selected bit.

    Bit j is sampled at the clock edge START + (j + 1) UI, phase a on the odd edges. decide(slicer, j, bit)
    and select(j, selected, high, low) change a slicer's or a selector's decision, and cut drops a vector.
    """
    count = len(sent)
    t = np.arange(0, START + (count + 3) * UI, 2e-12)
    edges = START + (np.arange(count) + 1) * UI
    data = {"time": t, "v(vdd_rx)": np.full(len(t), RAIL), "v(rx_core)": np.zeros(len(t))}
    for phase, first in (("a", 0), ("b", 1)):
        own = edges[first::2]
        data[f"v(clk{phase})"] = wave(t, 0, [(time + shift, level) for time in own
                                             for shift, level in ((0, RAIL), (UI, 0))])
        data[f"v(xrx.xselect_{phase}.enable)"] = wave(t, 0, [(time + shift, level) for time in own
                                                             for shift, level in ((HOLD_OPENS, RAIL), (UI, 0))])
    decisions = {slicer: [] for slicer in SLICER_NAMES}
    selected = []
    for j, bit in enumerate(sent):
        phase = "a" if j % 2 == 0 else "b"
        high = decide(f"hi_{phase}", j, bit) if decide else bit
        low = decide(f"lo_{phase}", j, bit) if decide else bit
        decisions[f"hi_{phase}"].append((edges[j] + SETTLES, high))
        decisions[f"lo_{phase}"].append((edges[j] + SETTLES, low))
        chosen = high if j == 0 or selected[-1][1] else low
        if select:
            chosen = select(j, [level for _, level in selected], high, low)
        selected.append((edges[j] + HOLD_OPENS + 50e-12, chosen))
    for slicer, changes in decisions.items():
        data[f"v(xrx.q_{slicer})"] = wave(t, 0, [(time, RAIL * level) for time, level in changes])
    for phase, first in (("a", 0), ("b", 1)):
        data[f"v(xrx.d_{phase})"] = wave(t, 0, [(time, RAIL * level) for time, level in selected[first::2]])
    if cut:
        del data[cut]
    # the launch puts bit j's pulse peak at its decision instant
    return data, SimpleNamespace(steady=edges[4]), np.mean(list(APERTURES.values())) + UI


SLICER_NAMES = ["hi_a", "lo_a", "hi_b", "lo_b"]
SENT = [int(bit) for bit in "0110100111010001011001110100"]


def selections(data, timing, launch, compared=np.arange(4, 26)):
    return lane.selection_figures(SENT, data, timing, launch, APERTURES, compared)


def test_selection_figures_clean_record():
    figures = selections(*selection_record(SENT))
    assert figures["selection_errors"] == 0
    assert figures["slicer_disagreements"] == 0
    assert all(figures[f"slicer_errors_{slicer}_{kind}"] == 0 for slicer in SLICER_NAMES
               for kind in ("selected", "unselected"))


def chosen_after(before, high, low, back=1):
    return high if len(before) < back or before[-back] else low


def one_slicer_wrong(name, bit_index):
    return lambda slicer, j, bit: 1 - bit if (slicer.startswith(name) and j == bit_index) else bit


def test_selection_figures_count_every_bit_of_both_phases():
    # bits 4 to 25, the last edge of each phase has no next decision instant in the record
    assert selections(*selection_record(SENT))["selections_checked"] == 22


def test_selection_figures_one_wrong_selection_gives_one():
    def select(j, before, high, low):
        chosen = chosen_after(before, high, low)
        return 1 - chosen if j == 12 else chosen

    assert selections(*selection_record(SENT, select=select))["selection_errors"] == 1


def test_selection_figures_stale_select():
    # bit 16 follows a 1 and the bit three back is a 0, so a select that is two bits stale picks the low slicer
    assert SENT[15] == 1 and SENT[13] == 0

    def select(j, before, high, low):
        return chosen_after(before, high, low, back=3)

    figures = selections(*selection_record(SENT, decide=one_slicer_wrong("lo", 16), select=select))
    assert figures["selection_errors"] == 1
    assert figures["slicer_disagreements"] == 1
    assert figures["slicer_errors_lo_a_unselected"] == 1 and figures["slicer_errors_lo_a_selected"] == 0


def split_slicers(slicer, j, bit):
    # high slicers wrong after the zeros before bits 11 and 14, the low slicer after the one before bit 18
    return 1 - bit if (slicer.startswith("hi") and j in (11, 14)) or (slicer.startswith("lo") and j == 18) else bit


@pytest.mark.parametrize("inverted, errors", [(False, 0), (True, 3)])
def test_selection_figures_inverted_select(inverted, errors):
    assert [SENT[j - 1] for j in (11, 14, 18)] == [0, 0, 1]

    def select(j, before, high, low):
        return chosen_after(before, low, high) if inverted else chosen_after(before, high, low)

    figures = selections(*selection_record(SENT, decide=split_slicers, select=select))
    assert figures["selection_errors"] == errors
    assert figures["slicer_disagreements"] == 3
    assert figures["slicer_errors_hi_a_unselected"] == 1 and figures["slicer_errors_hi_b_unselected"] == 1
    assert figures["slicer_errors_lo_a_unselected"] == 1


def test_selection_figures_show_a_wrong_slicer_that_selection_hides():
    # bit 13 follows a 0, so the low slicer is the selected one and the selector passes its error on
    assert SENT[12] == 0
    figures = selections(*selection_record(SENT, decide=one_slicer_wrong("lo", 13)))
    assert figures["selection_errors"] == 0
    assert figures["slicer_errors_lo_b_selected"] == 1
    assert sum(value for name, value in figures.items() if name.startswith("slicer_errors")) == 1


@pytest.mark.parametrize("first", [4, 5])
def test_selection_figures_in_both_phase_orders(first):
    def select(j, before, high, low):
        chosen = chosen_after(before, high, low)
        return 1 - chosen if j in (12, 17) else chosen

    data, timing, launch = selection_record(SENT, select=select)
    timing.steady = START + (first + 1) * UI
    figures = selections(data, timing, launch, np.arange(first, 26))
    assert figures["selection_errors"] == 2
    assert figures["selections_checked"] == 26 - first


@pytest.mark.parametrize("cut", ["v(xrx.d_b)", "v(xrx.q_lo_a)", "v(xrx.xselect_a.enable)"])
def test_selection_figures_fail_on_a_missing_vector(cut):
    with pytest.raises(KeyError):
        selections(*selection_record(SENT, cut=cut))


def test_selection_figures_fail_on_an_unreadable_decision():
    data, timing, launch = selection_record(SENT)
    t = data["time"]
    hold = (t > START + 13 * UI + 200e-12) & (t < START + 15 * UI)
    data["v(xrx.d_a)"][hold] = RAIL / 2
    with pytest.raises(ValueError, match="neither"):
        selections(data, timing, launch)


def test_selection_figures_fail_on_a_latch_that_stays_closed():
    data, timing, launch = selection_record(SENT)
    t = data["time"]
    data["v(xrx.xselect_b.enable)"][t > START + 14 * UI] = 0
    with pytest.raises(ValueError, match="latch"):
        selections(data, timing, launch)


@pytest.mark.parametrize("compared", [np.arange(4, 27), np.arange(3, 20)])
def test_selection_figures_fail_when_a_compared_bit_is_unchecked(compared):
    with pytest.raises(ValueError, match="no selection checked"):
        selections(*selection_record(SENT), compared=compared)


def test_compared_bits_take_the_latest_bit_at_the_offset():
    launch = 0.5e-9
    first = START + launch + 200.3 * UI
    assert lane.compared_bits(10, 128, first, launch).tolist() == list(range(137, 265))
    assert lane.compared_bits(200 % lane.PATTERN, 3, first, launch).tolist() == [200, 201, 202]
    assert lane.compared_bits(74, 3, first, launch).tolist() == [74, 75, 76]
    with pytest.raises(ValueError):
        lane.compared_bits(90, 3, START + launch + 60.2 * UI, launch)
