import re

import numpy as np
import pytest

from simulation.measure import (compare, crossings, decision_samples, energy_pj_per_bit, eye_height, flip_instant,
                                hold_instants, logic_levels, peak_time, prbs7, previous_decisions, pulse_cursors,
                                read_wrdata, sample_bits, selection_errors, slicer_errors, trip_point)


# prbs7

def test_prbs7_first_bits():
    # from all ones the register shifts in six zeros before the first one
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_recurrence_period_and_balance():
    bits = prbs7(3 * 127)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[127:] == bits[:-127]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64
    assert sum(bits[200:327]) == 64


def test_prbs7_other_state_is_a_shift():
    pattern = prbs7(127)
    other = prbs7(127, state=0x01)
    assert other != pattern
    assert any(other == pattern[shift:] + pattern[:shift] for shift in range(127))


@pytest.mark.parametrize("state", [0, 0x80, -1, 1.5])
def test_prbs7_bad_state(state):
    with pytest.raises(ValueError):
        prbs7(10, state)


# read_wrdata

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = (" time            v(xrx.dout0)    i(vdd_rx)      \n"
        " 0.00000000e+00  1.80000000e+00 -1.00000000e-03 \n"
        " 1.00000000e-12  9.00000000e-01 -2.50000000e-03 \n"
        " 3.00000000e-12  0.00000000e+00  2.16840434e-19 \n")


def test_read_wrdata(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD))
    assert list(data) == ["time", "v(xrx.dout0)", "i(vdd_rx)"]
    assert data["time"].tolist() == [0.0, 1e-12, 3e-12]
    assert data["v(xrx.dout0)"].tolist() == [1.8, 0.9, 0.0]
    assert data["i(vdd_rx)"][1] == -2.5e-3


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD.replace(" time            v(xrx.dout0)    i(vdd_rx)      \n", ""), "header"),
    (GOOD.replace("i(vdd_rx)", "v(xrx.dout0)"), "more than once"),
    (GOOD.replace(" -2.50000000e-03", ""), "line 3: 2 fields"),
    (GOOD.replace("9.00000000e-01", "9.0000e-0x"), "line 3: '9.0000e-0x'"),
    (GOOD.replace("9.00000000e-01", "9.00000000e-"), "line 3: '9.00000000e-'"),
    (GOOD.replace("9.00000000e-01", "9_00000000e-01"), "line 3: '9_00000000e-01'"),
    (GOOD.replace("9.00000000e-01", "nan"), "line 3: 'nan'"),
    (GOOD.replace("9.00000000e-01", "-inf"), "line 3: '-inf'"),
    (GOOD.replace("9.00000000e-01", "1e999"), "line 3: value is not finite"),
    (GOOD.replace("3.00000000e-12", "1.00000000e-12"), "line 4: time does not increase"),
    (GOOD.replace("3.00000000e-12", "5.00000000e-13"), "line 4: time does not increase"),
    ("".join(GOOD.splitlines(keepends=True)[:2]), "fewer than 2 rows"),
], ids=["empty", "no header", "duplicate name", "missing column", "garbled", "cut number", "underscore", "nan",
        "inf", "overflow", "repeated time", "time backwards", "one row"])
def test_read_wrdata_refuses(tmp_path, text, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_on_a_ramp():
    t = np.array([0.0, 0.1, 0.25, 0.7, 1.0]) * 1e-9
    v = t / 1e-9
    assert crossings(t, v, 0.3) == pytest.approx([0.3e-9], abs=1e-16)
    assert len(crossings(t, v, 0.3, rising=False)) == 0


def test_crossings_rising_and_falling():
    t = np.linspace(0, 2e-9, 11)
    v = 1 - abs(t / 1e-9 - 1)
    assert crossings(t, v, 0.3) == pytest.approx([0.3e-9], abs=1e-16)
    assert crossings(t, v, 0.3, rising=False) == pytest.approx([1.7e-9], abs=1e-16)


def test_crossings_garbled():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 2], 0.5)


# sample_bits

def ramps(t, levels, times, edge=60e-12):
    # a level that changes at each given time with a 60 ps edge centred there
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times):
        points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    return np.interp(t, *zip(*points))


def demux_record():
    # clock edges at 1, 3 and 5 ns, each word settling 0.2 ns after its edge
    t = np.arange(0, 6.5e-9, 10e-12)
    edges = np.array([1, 3, 5]) * 1e-9
    clock = ramps(t, [0, 1.8, 0, 1.8, 0, 1.8, 0], np.arange(1, 7) * 1e-9)
    dout0 = ramps(t, [0, 1.8, 0, 1.8], edges + 0.2e-9)
    dout1 = ramps(t, [0, 0, 1.8, 1.8], edges + 0.2e-9)
    return {"time": t, "v(clk)": clock, "v(dout0)": dout0, "v(dout1)": dout1}


def test_sample_bits_order_and_delay():
    data = demux_record()
    assert sample_bits(data, "v(clk)", ["v(dout0)", "v(dout1)"], 0.9, delay=0.5e-9) == [1, 0, 0, 1, 1, 1]
    assert sample_bits(data, "v(clk)", ["v(dout1)", "v(dout0)"], 0.9, delay=0.5e-9) == [0, 1, 1, 0, 1, 1]
    assert sample_bits(data, "v(clk)", ["v(dout0)", "v(dout1)"], 0.9) == [0, 0, 1, 0, 0, 1]
    assert sample_bits(data, "v(clk)", ["v(dout0)", "v(dout1)"], 0.9, delay=1.6e-9) == [1, 0, 0, 1]


def test_sample_bits_missing_vector_or_edge():
    data = demux_record()
    with pytest.raises(ValueError):
        sample_bits(data, "v(clk)", ["v(dout0)", "v(dout2)"], 0.9)
    with pytest.raises(ValueError):
        sample_bits(data, "v(clkb)", ["v(dout0)"], 0.9)
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        sample_bits(data, "v(clk)", ["v(dout0)"], 0.9)


# compare

def stream(offset, count):
    pattern = prbs7(127)
    return [pattern[(offset + index) % 127] for index in range(count)]


@pytest.mark.parametrize("position", [0, 100, 253])
def test_compare_single_error(position):
    received = stream(40, 254)
    received[position] ^= 1
    result = compare(prbs7(127), received, period=127)
    assert result == {"bit_errors": 1, "bits_compared": 254, "offset": 40, "second_best": 127}


def test_compare_clean_and_skip():
    received = [0] * 20 + stream(5, 200)
    result = compare(prbs7(254), received, skip=20, period=127)
    assert (result["bit_errors"], result["bits_compared"], result["offset"]) == (0, 200, 5)
    assert compare(prbs7(127), received, period=127)["bit_errors"] > 0


def test_compare_inverted_is_not_a_pass():
    received = [1 - bit for bit in stream(0, 127)]
    result = compare(prbs7(127), received, period=127)
    assert result["bit_errors"] == 63
    assert result["second_best"] == 63


def test_compare_refuses():
    with pytest.raises(ValueError):
        compare(prbs7(127), stream(0, 126), period=127)
    with pytest.raises(ValueError):
        compare(prbs7(127), stream(0, 137), skip=11, period=127)
    with pytest.raises(ValueError):
        compare(prbs7(127), stream(0, 127)[:-1] + [2], period=127)
    sent = prbs7(254)
    sent[200] ^= 1
    with pytest.raises(ValueError):
        compare(sent, stream(0, 200), period=127)


# energy_pj_per_bit

def supply_record():
    t = np.array([0.0, 3.0, 7.0, 20.0]) * 1e-9
    return {"time": t, "v(vdd)": np.full(4, 1.0), "i(vdd_rx)": np.full(4, -1e-3),
            "v(vddl)": np.full(4, 0.6), "i(vddl_tx)": -2e-3 * t / 20e-9}


def test_energy_constant_current():
    total, each = energy_pj_per_bit(supply_record(), [("v(vdd)", "i(vdd_rx)", 1)], 5e-9, 15e-9, 16)
    assert total == pytest.approx(0.625, rel=1e-12)
    assert each == {"i(vdd_rx)": pytest.approx(0.625, rel=1e-12)}


def test_energy_weight_and_ramp_window():
    # the vddl ramp averages 1 mA inside the window
    supplies = [("v(vdd)", "i(vdd_rx)", 1 / 16), ("v(vddl)", "i(vddl_tx)", 1)]
    total, each = energy_pj_per_bit(supply_record(), supplies, 5e-9, 15e-9, 16)
    assert each["i(vdd_rx)"] == pytest.approx(0.0390625, rel=1e-12)
    assert each["i(vddl_tx)"] == pytest.approx(0.375, rel=1e-12)
    assert total == pytest.approx(0.4140625, rel=1e-12)
    _, early = energy_pj_per_bit(supply_record(), supplies[1:], 0, 10e-9, 16)
    assert early["i(vddl_tx)"] == pytest.approx(0.1875, rel=1e-12)


def test_energy_refuses():
    data = supply_record()
    supplies = [("v(vdd)", "i(vdd_rx)", 1)]
    data["i(vdd_rx)"] = -data["i(vdd_rx)"]
    with pytest.raises(ValueError, match="reversed"):
        energy_pj_per_bit(data, supplies, 5e-9, 15e-9, 16)
    data = supply_record()
    with pytest.raises(ValueError):
        energy_pj_per_bit(data, supplies, 5e-9, 25e-9, 16)
    with pytest.raises(ValueError):
        energy_pj_per_bit(data, [("v(vdd)", "i(vdd_tx)", 1)], 5e-9, 15e-9, 16)
    with pytest.raises(ValueError):
        energy_pj_per_bit(data, supplies * 2, 5e-9, 15e-9, 16)
    with pytest.raises(ValueError):
        energy_pj_per_bit(data, supplies, 5e-9, 15e-9, 0)


# eye_height

H1 = 0.05


def dfe_samples(corrected, previous):
    return [value + H1 * (1 if before else -1) for value, before in zip(corrected, previous)]


@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_worst_first_and_last(order):
    corrected = [0.25, 0.30, 0.28, -0.20, -0.22, -0.15][::order]
    bits = [1, 1, 1, 0, 0, 0][::order]
    previous = [1, 0, 1, 0, 1, 1][::order]
    assert eye_height(dfe_samples(corrected, previous), bits, previous, H1) == pytest.approx(0.40)


def test_eye_height_h1_sign():
    assert eye_height([0.35, -0.25], [1, 0], [1, 0], H1) == pytest.approx(0.50)
    assert eye_height([0.10, 0.25], [1, 0], [1, 0], H1) == pytest.approx(-0.25)


def test_eye_height_refuses():
    with pytest.raises(ValueError, match="ones and zeros"):
        eye_height([0.1, 0.2], [1, 1], [0, 1], H1)
    with pytest.raises(ValueError, match="ones and zeros"):
        eye_height([-0.1, -0.2], [0, 0], [0, 1], H1)
    with pytest.raises(ValueError):
        eye_height([0.1, -0.2], [1, 0, 1], [0, 1, 1], H1)
    with pytest.raises(ValueError):
        eye_height([0.1, np.nan], [1, 0], [0, 1], H1)


# peak_time

def test_peak_time_parabola_uneven_steps():
    t = np.array([0.0, 0.4, 0.9, 1.1, 1.6, 2.5]) * 1e-9
    v = 0.2 - ((t - 1.234e-9) / 1e-9) ** 2
    assert peak_time(t, v) == pytest.approx(1.234e-9, abs=1e-18)


def test_peak_time_sampled_pulse():
    t = np.arange(0, 2.5e-9, 20e-12)
    v = 0.1 * np.exp(-((t - 1.207e-9) / 0.3e-9) ** 2)
    assert peak_time(t, v) == pytest.approx(1.207e-9, abs=0.2e-12)
    assert peak_time(t, v[::-1]) == pytest.approx(t[-1] - 1.207e-9, abs=0.2e-12)


def test_peak_time_at_the_end():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="end of the record"):
        peak_time(t, t)
    with pytest.raises(ValueError, match="end of the record"):
        peak_time(t, -t)


# pulse_cursors

UNIT = 625e-12
LAUNCH = 5e-9


def bump(t, centre, height, width=80e-12):
    return height * np.exp(-((t - centre) / width) ** 2)


def pulse_record(base=0.03, h0=0.17, post=0.02, drift=None):
    # a peak 300 ps after the launch and a second bump one unit interval later
    t = np.arange(0, 16e-9, 2e-12)
    v = base + bump(t, LAUNCH + 300e-12, h0) + bump(t, LAUNCH + 300e-12 + UNIT, post)
    if drift is not None:
        v = v + drift(t)
    return t, v


def test_pulse_cursors_known_pulse():
    t, v = pulse_record()
    result = pulse_cursors(t, v, LAUNCH, UNIT)
    assert result["baseline"] == pytest.approx(0.03, abs=1e-6)
    assert result["h0"] == pytest.approx(0.17, abs=2e-4)
    assert result["peak"] == pytest.approx(LAUNCH + 300e-12, abs=2e-12)
    assert result["cursors"][0] == result["h0"]
    assert result["cursors"][1] == pytest.approx(0.02, abs=2e-4)
    assert result["cursors"][2] == pytest.approx(0.0, abs=1e-4)
    assert result["cursors"][-1] == pytest.approx(0.0, abs=1e-4)
    assert result["centre"] == pytest.approx(LAUNCH + 300e-12, abs=1e-12)


def test_pulse_cursors_centre_of_a_late_peak():
    # a flat top that creeps up to a peak near its end, as a low-loss line gives
    t = np.arange(0, 16e-9, 1e-12)
    top = np.clip((t - LAUNCH - 200e-12) / 50e-12, 0, 1) * np.clip((LAUNCH + 900e-12 - t) / 50e-12, 0, 1)
    v = 0.12 * top * (1 + 0.1 * np.clip((t - LAUNCH - 200e-12) / 650e-12, 0, 1))
    result = pulse_cursors(t, v, LAUNCH, UNIT)
    assert result["peak"] == pytest.approx(LAUNCH + 850e-12, abs=3e-12)
    assert result["centre"] == pytest.approx(LAUNCH + 551e-12, abs=3e-12)


def test_pulse_cursors_refuses_a_decaying_baseline():
    # the line still discharging from a high start, as a mux that powers up high leaves it
    t, v = pulse_record(drift=lambda t: 0.1 * np.exp(-t / 2e-9))
    with pytest.raises(ValueError, match="baseline moves"):
        pulse_cursors(t, v, LAUNCH, UNIT)


def test_pulse_cursors_refuses_a_negative_h0():
    # with the baseline check opened wide, the discharge puts the peak below the baseline
    t, v = pulse_record(h0=0.005, post=0.0, drift=lambda t: 0.2 * np.exp(-t / 2e-9))
    with pytest.raises(ValueError, match="h0 = -"):
        pulse_cursors(t, v, LAUNCH, UNIT, tolerance=0.1)


@pytest.mark.parametrize("first, second, named", [(0.1, 0.02, 1), (0.02, -0.1, 2)])
def test_pulse_cursors_refuses_a_post_cursor_over_half_h0(first, second, named):
    t = np.arange(0, 16e-9, 2e-12)
    v = bump(t, LAUNCH + 300e-12, 0.17) + bump(t, LAUNCH + 300e-12 + UNIT, first)
    v += bump(t, LAUNCH + 300e-12 + 2 * UNIT, second)
    with pytest.raises(ValueError, match=f"post-cursor {named} is"):
        pulse_cursors(t, v, LAUNCH, UNIT)


def test_pulse_cursors_short_record():
    t, v = pulse_record()
    with pytest.raises(ValueError, match="post-cursors"):
        pulse_cursors(t, v, LAUNCH, UNIT, count=20)
    with pytest.raises(ValueError, match="baseline window"):
        pulse_cursors(t, v, 1e-9, UNIT)


# flip_instant

SWEEP = np.arange(-100, 301, 10) * 1e-12


@pytest.mark.parametrize("early", [0, 1])
def test_flip_instant_known_aperture(early):
    decisions = np.where(SWEEP < 47e-12, early, 1 - early)
    assert flip_instant(SWEEP, decisions, early) == pytest.approx(45e-12)


def test_flip_instant_refuses_a_sweep_without_one_flip():
    with pytest.raises(ValueError):
        flip_instant(SWEEP, np.ones(len(SWEEP), dtype=int), 1)
    with pytest.raises(ValueError):
        flip_instant(SWEEP, np.where((SWEEP < 0) | (SWEEP > 100e-12), 1, 0), 1)
    with pytest.raises(ValueError):
        flip_instant(SWEEP, np.where(SWEEP < 47e-12, 0, 1), 1)
    with pytest.raises(ValueError):
        flip_instant(SWEEP[::-1], np.where(SWEEP < 47e-12, 1, 0), 1)


# decision_samples

def test_decision_samples_read_at_the_aperture():
    # triangular pulses of 0.1 V peaking at first + n unit, clock edges 40 ps before each peak
    bits = np.array(prbs7(60))
    first = 1e-9
    t = np.arange(0, first + 62 * UNIT, 1e-12)
    v = sum(bit * 0.1 * np.clip(1 - np.abs(t - first - n * UNIT) / UNIT, 0, None) for n, bit in enumerate(bits))
    edges = first + np.arange(2, 58) * UNIT - 40e-12
    values, slots, offsets = decision_samples(t, v, edges, 40e-12, first, UNIT, len(bits))
    assert slots.tolist() == list(range(2, 58))
    assert np.abs(offsets).max() < 1e-15
    assert eye_height(values, bits[slots], bits[slots - 1], 0.0) == pytest.approx(0.1, abs=1e-4)
    values, slots, offsets = decision_samples(t, v, edges, 0.0, first, UNIT, len(bits))
    assert offsets.mean() == pytest.approx(-40e-12)
    assert eye_height(values, bits[slots], bits[slots - 1], 0.0) == pytest.approx(0.1 * (1 - 2 * 40 / 625), abs=1e-4)


def test_decision_samples_refuses_instants_outside():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.zeros_like(t)
    with pytest.raises(ValueError):
        decision_samples(t, v, [9.99e-9], 40e-12, 1e-9, UNIT, 20)
    with pytest.raises(ValueError):
        decision_samples(t, v, [1.1e-9], 0.0, 1e-9, UNIT, 20)
    with pytest.raises(ValueError):
        decision_samples(t, v, [], 0.0, 1e-9, UNIT, 20)


# trip_point

def test_trip_point_in_both_orders():
    values = np.linspace(0.08, 0.12, 41)
    decisions = (values > 0.1045).astype(int)
    assert trip_point(values, decisions) == pytest.approx((0.1045, 0.001), abs=1e-9)
    assert trip_point(values[::-1], decisions[::-1]) == pytest.approx((0.1045, 0.001), abs=1e-9)
    assert trip_point(values, 1 - decisions, overlap=1.0)[0] == pytest.approx(0.1, abs=1e-9)


def test_trip_point_refuses():
    values = np.linspace(0.08, 0.12, 41)
    with pytest.raises(ValueError, match="never changes"):
        trip_point(values, np.ones(41, dtype=int))
    with pytest.raises(ValueError, match="overlap"):
        trip_point(values, (values < 0.1).astype(int))
    with pytest.raises(ValueError):
        trip_point(values[:-1], (values > 0.1).astype(int))


# selection

def test_logic_levels_read_each_instant():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert logic_levels(t, v, [0.1e-9, 0.9e-9, 2e-9, 2.9e-9], 1.8).tolist() == [0, 1, 1, 0]


def test_logic_levels_refuse_a_level_between_0_and_1():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 1.8])
    with pytest.raises(ValueError, match="neither"):
        logic_levels(t, v, [0.5e-9], 1.8)
    with pytest.raises(ValueError, match="outside"):
        logic_levels(t, v, [1.1e-9], 1.8)
    with pytest.raises(ValueError):
        logic_levels(t, v, [], 1.8)


def test_hold_instants_middle_of_each_hold():
    edges = np.array([0.0, 1.25e-9])
    closes = np.array([0.63e-9, 1.88e-9])
    opens = np.array([0.08e-9, 1.33e-9, 2.58e-9])
    assert hold_instants(edges, closes, opens, 1.25e-9) == pytest.approx([0.98e-9, 2.23e-9])


def test_hold_instants_refuse_a_missing_close_or_open():
    with pytest.raises(ValueError, match="close"):
        hold_instants([0.0, 1.25e-9], [0.63e-9, 3.2e-9], [1.33e-9, 3.5e-9], 1.25e-9)
    with pytest.raises(ValueError, match="close"):
        hold_instants([0.0, 1.25e-9], [0.63e-9], [1.33e-9], 1.25e-9)
    with pytest.raises(ValueError, match="open"):
        hold_instants([0.0, 1.25e-9], [0.63e-9, 1.88e-9], [1.33e-9], 1.25e-9)


@pytest.mark.parametrize("shift", [-0.625e-9, 0.625e-9])
def test_previous_decisions_in_both_phase_orders(shift):
    edges = np.arange(4) * 1.25e-9 + 3e-9
    other = edges + shift
    decisions = np.array([1, 0, 0, 1])
    found = previous_decisions(edges[1:], other, decisions, 1.25e-9)
    # the other phase's latest edge, whichever phase leads
    assert found.tolist() == ([0, 0, 1] if shift < 0 else [1, 0, 0])


def test_previous_decisions_refuse_a_missing_edge():
    edges = np.arange(4) * 1.25e-9
    with pytest.raises(ValueError, match="before it"):
        previous_decisions(edges, edges + 0.625e-9, [1, 0, 1, 1], 1.25e-9)
    with pytest.raises(ValueError, match="missing"):
        previous_decisions(edges[1:], np.delete(edges - 0.625e-9, 2), [1, 0, 1], 1.25e-9)
    with pytest.raises(ValueError):
        previous_decisions(edges, edges - 0.625e-9, [1, 0], 1.25e-9)


def test_selection_errors_one_wrong():
    high = [1, 1, 0, 1, 0]
    low = [1, 0, 0, 0, 0]
    previous = [0, 1, 1, 0, 1]
    assert selection_errors([1, 1, 0, 0, 0], high, low, previous) == {"errors": 0, "checked": 5, "split": 2}
    assert selection_errors([1, 0, 0, 0, 0], high, low, previous)["errors"] == 1
    # an inverted select errs wherever the slicers disagree
    assert selection_errors([1, 0, 0, 1, 0], high, low, previous)["errors"] == 2


def test_selection_errors_refuse():
    with pytest.raises(ValueError):
        selection_errors([1, 0], [1, 0], [1, 0], [1])
    with pytest.raises(ValueError):
        selection_errors([], [], [], [])
    with pytest.raises(ValueError):
        selection_errors([2, 0], [1, 0], [1, 0], [1, 0])


def test_slicer_errors_split_by_selection():
    assert slicer_errors([1, 0, 1, 1], [1, 1, 0, 1], [1, 1, 0, 0]) == (1, 1)
    assert slicer_errors([0, 0, 1, 1], [1, 1, 0, 1], [1, 1, 0, 0]) == (2, 1)
    with pytest.raises(ValueError):
        slicer_errors([1, 0], [1, 0, 1], [1, 1])
