from pathlib import Path

import numpy as np
import pytest

from model import blocks, figures, link, tables
from model.lane import LaneModel

UI = blocks.UI
OFFSETS_MV = (7.0, -12.0, 3.0, -20.0)
TRIM_STEP_MV = 2.1


def synthetic_tables(offsets_mv=OFFSETS_MV):
    """A small linear link: 50 ohm driver, RL lines with pad capacitance, 50 ohm terminations."""
    frequency = blocks.frequencies()
    omega = 2j * np.pi * frequency
    series = 150.0 + omega * 4e-9
    pad = omega * 5e-12
    network = np.zeros((len(frequency), 6, 6), dtype=complex)
    for tx, rx in ((0, 3), (1, 4), (2, 5)):
        network[:, tx, tx] += 1 / series + pad
        network[:, rx, rx] += 1 / series + pad
        network[:, tx, rx] -= 1 / series
        network[:, rx, tx] -= 1 / series
    for aggressor in (4, 5):
        coupling = omega * 0.05e-12
        network[:, 3, 3] += coupling
        network[:, aggressor, aggressor] += coupling
        network[:, 3, aggressor] -= coupling
        network[:, aggressor, 3] -= coupling
    delay = 150e-12
    drive = 0.6 * UI * np.sinc(frequency * UI) * np.sinc(frequency * 40e-12) * np.exp(-omega * (delay + UI / 2))
    receiver = 1 / (1 / 50.0 + omega * 0.1e-12)
    codes = np.arange(blocks.TRIM_CODES)
    offset = np.array([(value + (codes - 32) * TRIM_STEP_MV + 0.01 * (codes - 32) ** 2) * 1e-3
                       for value in offsets_mv])
    h1 = (np.arange(blocks.H1_CODES) - 0.5) * 2.82e-3
    refs = np.arange(blocks.REF_CODES)
    reference = 0.060 + (refs - 4) * 0.012
    fields = {
        "frequency": frequency, "driver_spectrum": drive, "driver_impedance": np.full(len(frequency), 50.0 + 0j),
        "driver_low": 0.0, "driver_delay": delay, "aggressor_high": 0.6, "network": network,
        "receiver_impedance": receiver, "termination_impedance": np.full(len(frequency), 50.0 + 0j),
        "dac_default": 4, "dac_high": reference[:, None] + h1[None, :], "dac_low": reference[:, None] - h1[None, :],
        "dac_reference": reference, "offset": offset, "hysteresis": np.full(4, 1e-3), "aperture": np.full(4, 20e-12),
        "resolution_input": np.array([0.5e-3, 1e-3, 5e-3, 20e-3]),
        "resolution_time": np.tile([600e-12, 500e-12, 350e-12, 250e-12], (4, 1)),
        "clock_delay": np.array([1.2e-9 + np.arange(128) * 12e-12, 1.2e-9 + np.arange(128) * 12e-12 + 3e-12]),
        "clock_spread": 1e-12, "pulse_error_pct": 0.5, "cpu_seconds": 1.0,
    }
    return tables.Tables("tt", "tt", **fields)


def base_codes(built, **changes):
    pulses = link.compose(built)
    # delay code whose sample lands nearest the pulse's peak, one UI later per two codes of 12 ps
    offsets = built.clock_delay[0] + built.aperture[0] - pulses.launch
    phase = offsets - UI * np.round(offsets / UI)
    codes = {"delay": int(np.argmin(np.abs(phase))), "h1": 4, "ref": 4, "trim_hi_a": 32, "trim_lo_a": 32,
             "trim_hi_b": 32, "trim_lo_b": 32, "cal": 0, "force_en": 0, "force_val": 0}
    codes.update(changes)
    return codes


def centred(built):
    """Codes that cancel each slicer's offset and set Vref at the mid level."""
    pulses = link.compose(built)
    codes = base_codes(built)
    mid = pulses.dc_high() / 2
    codes["ref"] = int(np.argmin(np.abs(built.dac_reference - mid)))
    for row, name in enumerate(("trim_hi_a", "trim_lo_a", "trim_hi_b", "trim_lo_b")):
        codes[name] = int(np.argmin(np.abs(built.offset[row])))
    h1 = float(pulses.value(pulses.victim, pulses.launch + UI)) / 2
    row = codes["ref"]
    codes["h1"] = int(np.argmin(np.abs((built.dac_high[row] - built.dac_low[row]) / 2 - h1)))
    return codes


def best_lag(sent, received):
    errors = [np.count_nonzero(received[lag:] != sent[:len(sent) - lag]) for lag in range(40)]
    lag = int(np.argmin(errors))
    return lag, errors[lag]


def test_save_and_load(tmp_path):
    built = synthetic_tables()
    path = built.save(tmp_path / "tables.npz")
    loaded = tables.load(path)
    assert np.array_equal(loaded.offset, built.offset)
    assert loaded.near_corner == "tt"


def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TablesError):
        tables.load(tmp_path / "none.npz")


def test_garbled_tables_fail(tmp_path):
    path = synthetic_tables().save(tmp_path / "tables.npz")
    data = bytearray(path.read_bytes())
    data[len(data) // 2:len(data) // 2 + 64] = b"\x00" * 64
    path.write_bytes(bytes(data))
    with pytest.raises(tables.TablesError):
        tables.load(path)


def test_tables_without_a_field_fail(tmp_path):
    built = synthetic_tables()
    fields = dict(built.fields)
    del fields["hysteresis"]
    with pytest.raises(tables.TablesError):
        tables.Tables("tt", "tt", **fields)
    fields = dict(built.fields)
    fields["offset"] = fields["offset"][:, :32]
    with pytest.raises(tables.TablesError):
        tables.Tables("tt", "tt", **fields)


def test_lane_decides_the_sent_bits():
    built = synthetic_tables()
    model = LaneModel(built, seed=5)
    sent = np.random.default_rng(1).integers(0, 2, 4000)
    received = np.concatenate([model.run(centred(built), sent[:1500]), model.run(centred(built), sent[1500:])])
    assert len(received) == len(sent)
    lag, errors = best_lag(sent, received)
    assert errors <= 2


def test_lane_with_swapped_dfe_fails():
    built = synthetic_tables()
    model = LaneModel(built, seed=5)
    sent = np.random.default_rng(1).integers(0, 2, 4000)
    # a large h1, which leaves a narrow eye only when each threshold is selected the right way round
    codes = dict(centred(built), h1=16)
    swapped = synthetic_tables()
    swapped.fields["dac_high"], swapped.fields["dac_low"] = built.dac_low.copy(), built.dac_high.copy()
    good = best_lag(sent, LaneModel(built, seed=5).run(codes, sent))[1]
    bad = best_lag(sent, LaneModel(swapped, seed=5).run(codes, sent))[1]
    assert good <= 5
    assert bad > 100
    assert model.run(codes, sent[:10]).dtype.kind in "iu"


def test_margins_of_centred_codes():
    built = synthetic_tables()
    model = LaneModel(built, seed=5)
    timing, threshold = model.margins(centred(built))
    assert abs(timing) < 12
    assert abs(threshold) < 8
    _, raised = model.margins(dict(centred(built), ref=centred(built)["ref"] + 1))
    assert raised == pytest.approx(threshold + 12, abs=0.5)


def trim_search(model, codes, name, force_value):
    """Successive approximation on one trim code with the calibration switch on, 64 decisions a step."""
    low, high = 0, blocks.TRIM_CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        trial = dict(codes, **{name: middle})
        decisions = model.run(trial, np.zeros(128, dtype=int))
        phase = 0 if name.endswith("_a") else 1
        ones = int(np.sum(decisions[phase::2]))
        # a higher code raises the trip point, so a slicer that still decides one needs more
        if ones * 2 > len(decisions[phase::2]):
            low = middle
        else:
            high = middle
    return high


def test_trims_land_at_the_tables_zero_crossing():
    built = synthetic_tables()
    model = LaneModel(built, seed=9)
    for row, name in enumerate(("trim_hi_a", "trim_lo_a", "trim_hi_b", "trim_lo_b")):
        force_value = 1 if "_hi_" in name else 0
        codes = base_codes(built, cal=1, force_en=1, force_val=force_value)
        found = trim_search(model, codes, name, force_value)
        crossing = int(np.flatnonzero(built.offset[row] > 0)[0])
        assert abs(found - crossing) <= 1


def test_figures_of_a_linear_link():
    built = synthetic_tables()
    values = figures.figures(built, centred(built))
    assert 0.3 < values["eye_width_ui"] < 1.0
    assert values["eye_width_1e15_ui"] < values["eye_width_ui"]
    assert values["eye_height_mv"] > 0
    assert abs(values["sample_time_ps"]) < 0.5 * UI * 1e12
    # the pulse's h1 is more than three of the DAC's 2.82 mV steps, so the eye shuts in without the tap
    assert values["eye_width_h1_zero_ui"] < values["eye_width_ui"] - 0.05
    target = values["decision_h1_mv"] / 2 / 2.82 + 0.5
    assert values["h1_code_offset"] == pytest.approx(centred(built)["h1"] - target, abs=1e-9)


def test_h1_code_offset_of_a_known_step():
    built = synthetic_tables()
    # 14.1 mV of h1 needs 2.5 steps of 2.82 mV of threshold offset, which code 3 gives
    assert figures.h1_code_offset(built, base_codes(built, h1=4), 14.1e-3) == pytest.approx(1.0, abs=1e-9)
    assert figures.h1_code_offset(built, base_codes(built, h1=2), 14.1e-3) == pytest.approx(-1.0, abs=1e-9)
    # the step is read at the codes' own ref code, here twice as large, which code 1.75 gives
    scaled = synthetic_tables()
    reference = scaled.dac_reference[2]
    scaled.fields["dac_high"][2] = reference + 2 * (built.dac_high[2] - reference)
    scaled.fields["dac_low"][2] = reference + 2 * (built.dac_low[2] - reference)
    assert figures.h1_code_offset(scaled, base_codes(built, h1=4, ref=2), 14.1e-3) == pytest.approx(2.25, abs=1e-9)
    assert figures.h1_code_offset(scaled, base_codes(built, h1=4), 14.1e-3) == pytest.approx(1.0, abs=1e-9)


def test_h1_code_offset_of_a_reversed_dac():
    built = synthetic_tables()
    codes = base_codes(built, h1=4)
    # swapped taps keep the step's size, so the target code is the design's and code 4 is still one above it
    swapped = synthetic_tables()
    swapped.fields["dac_high"], swapped.fields["dac_low"] = built.dac_low.copy(), built.dac_high.copy()
    assert figures.h1_code_offset(swapped, codes, 14.1e-3) == pytest.approx(1.0, abs=1e-9)
    # training on swapped taps picks a low code, which the figure shows far below the target
    assert figures.h1_code_offset(swapped, base_codes(built, h1=0), 14.1e-3) == pytest.approx(-3.0, abs=1e-9)
    flat = synthetic_tables()
    flat.fields["dac_high"] = np.tile(flat.dac_reference[:, None], (1, built.dac_high.shape[1]))
    flat.fields["dac_low"] = flat.fields["dac_high"].copy()
    with pytest.raises(ValueError):
        figures.h1_code_offset(flat, codes, 14.1e-3)


def test_composed_pulse_of_a_known_network():
    """50 ohm source, 100 ohm in series, 50 ohm with 2 pF at the far end: a first-order low-pass."""
    built = synthetic_tables()
    frequency = built.frequency
    omega = 2j * np.pi * frequency
    network = np.zeros((len(frequency), 6, 6), dtype=complex)
    network[:, 0, 0] = network[:, 3, 3] = 1 / 100.0
    network[:, 0, 3] = network[:, 3, 0] = -1 / 100.0
    for port in (1, 2, 4, 5):
        network[:, port, port] = 1e-9
    fields = dict(built.fields, network=network, receiver_impedance=1 / (1 / 50.0 + omega * 2e-12),
                  driver_impedance=np.full(len(frequency), 50.0 + 0j),
                  driver_spectrum=UI * np.sinc(frequency * UI) * np.sinc(frequency * 20e-12) * np.exp(-omega * UI))
    pulses = link.compose(tables.Tables("tt", "tt", **fields))
    # the same circuit stepped in time: a 1 V bit centred on UI with 20 ps edges
    step = 0.1e-12
    time = np.arange(0, 8e-9, step)
    source = np.clip((np.minimum(time - (UI / 2 - 10e-12), 1.5 * UI + 10e-12 - time)) / 20e-12, 0, 1)
    volts = np.zeros_like(time)
    for k in range(1, len(time)):
        current = (source[k - 1] - volts[k - 1]) / 150.0 - volts[k - 1] / 50.0
        volts[k] = volts[k - 1] + step * current / 2e-12
    composed = pulses.value(pulses.victim, time)
    assert np.max(np.abs(composed - volts)) < 0.01 * np.max(volts)
    assert np.max(volts) == pytest.approx(0.25 * (1 - np.exp(-UI / (2e-12 * 37.5))), rel=0.02)


def test_resolution_margin_of_a_latch():
    from model.slicer import resolution_margin
    inputs = np.array([0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3])
    # a latch that regenerates with 30 ps per e-fold and needs 300 ps at 20 mV
    times = 300e-12 + 30e-12 * np.log(20e-3 / inputs)
    assert resolution_margin(inputs, times, 400e-12) == pytest.approx(20e-3 * np.exp(-100 / 30), rel=1e-6)
    assert resolution_margin(inputs, times, 450e-12) == pytest.approx(20e-3 * np.exp(-150 / 30), rel=1e-6)
    assert resolution_margin(inputs, times, 290e-12) > 20e-3
    assert resolution_margin(inputs, np.full(6, 700e-12), 600e-12) == float("inf")


def test_clock_table_from_stepped_codes():
    """Edges of a line whose delay grows 15 ps a code, whose registers switch three edges after a
    code is applied, and whose edges in flight at a switch come out 80 ps early."""
    applied, periods = blocks.code_schedule()
    cycles = blocks.SKIP + 1 + periods
    inputs = np.array([time for time, level in blocks.clock_edges(cycles, skip=blocks.SKIP) if level == 1])
    delay = 1.9e-9 + 15e-12 * np.arange(blocks.DELAY_CODES)
    switches = applied + 3 * blocks.PERIOD
    outputs = []
    for time in inputs:
        code = int(np.searchsorted(switches, time, side="right")) - 1
        out = time + delay[max(code, 0)]
        if code + 1 < len(switches) and time < switches[code + 1] < out:
            out -= 80e-12
        outputs.append(out)
    table, spread = blocks.delays_by_code(np.array(outputs), inputs, applied)
    assert np.allclose(table, delay, atol=0.5e-12)
    assert spread < 1e-12
    # a line whose code 1 never settles can't show when its registers switch
    wobbly = np.array(outputs) + np.where(np.arange(len(outputs)) % 2, 3e-12, 0.0)
    with pytest.raises(blocks.DeckError):
        blocks.delays_by_code(wobbly, inputs, applied)


def test_far_end_from_another_corner():
    near = synthetic_tables()
    driver = {name: near.fields[name] for name in tables.FAR}
    driver["driver_spectrum"] = 1.1 * driver["driver_spectrum"]
    driver["aggressor_high"] = 0.66
    driver["cpu_seconds"] = 2.0
    combined = tables.combine(("ss", driver), near)
    assert (combined.far_corner, combined.near_corner) == ("ss", "tt")
    assert link.compose(combined).peak == pytest.approx(1.1 * link.compose(near).peak, rel=1e-9)
    assert np.array_equal(combined.offset, near.offset)
    assert float(combined.cpu_seconds) == pytest.approx(3.0)


def test_received_levels_of_a_clock_leg():
    """A clock between 0.12 V and 0.43 V with 60 ps edges, sampled unevenly as a transient is."""
    stop = blocks.START + 8 * blocks.PERIOD
    edges = [(time, 0.43 if level else 0.12) for time, level in blocks.clock_edges(8)]
    words = blocks.pwl(edges, 0.12).split()
    corners = np.array([float(word[:-1]) * 1e-12 for word in words[0::2]])
    # dense on the edges and sparse between them
    t = np.unique(np.concatenate([np.linspace(0, stop, 400), (corners[1:, None] + np.linspace(-5e-12, 5e-12, 5)).ravel()]))
    v = np.interp(t, corners, np.array([float(word) for word in words[1::2]]))
    assert blocks.received_levels(t, v, stop) == pytest.approx((0.12, 0.43), abs=1e-6)
    with pytest.raises(blocks.DeckError):
        blocks.received_levels(t, np.full(len(t), 0.2), stop)


def test_whole_path_delay_at_code_zero():
    cycles = blocks.WHOLE_SKIP + 1 + blocks.WHOLE
    inputs = np.array([time for time, level in blocks.clock_edges(cycles, skip=blocks.WHOLE_SKIP) if level == 1])
    # the first edge after the missing period comes out 3 ps late
    outputs = inputs + 2.148e-9
    outputs[blocks.WHOLE_SKIP] += 3e-12
    assert blocks.settled_delay(outputs, inputs) == pytest.approx(2.148e-9, abs=1e-15)
    outputs[-1] += 3e-12
    with pytest.raises(blocks.DeckError):
        blocks.settled_delay(outputs, inputs)
