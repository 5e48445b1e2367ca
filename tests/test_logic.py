import subprocess

import numpy as np
import pytest

from logic import train
from logic.harness import Source, field, gray_to_binary
from logic.stub import StubLane, prbs7
from logic.testbench import centred, control_word, h1_ideal, trim_polarity

CODES = {"delay": 64, "h1": 8, "ref": 4, "trim_hi_a": 32, "trim_lo_a": 32, "trim_hi_b": 32, "trim_lo_b": 32,
         "cal": 0, "force_en": 0, "force_val": 0}


def test_prbs7_period_and_recurrence():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_gray_to_binary_round_trip():
    assert gray_to_binary(0b1000000) == 127
    assert gray_to_binary(0b0000001) == 1
    for code in range(128):
        assert gray_to_binary(code ^ (code >> 1)) == code


def test_field_takes_each_lane_in_turn():
    packed = (5 << 0) | (17 << 7) | (127 << 14)
    assert [field(packed, lane, 7) for lane in range(3)] == [5, 17, 127]


def test_control_word_bits():
    assert control_word(4, start=True) == 0x0441
    assert control_word(12, track=False, override=True, force_en=1, force_val=1, cal=1, polarity=1) == 0x0C3E


def test_idle_and_high_sources():
    assert not Source("idle").take(16).any()
    assert Source("high").take(16).all()
    source = Source(start=5)
    assert np.array_equal(np.concatenate([source.take(100), source.take(154)]), np.roll(prbs7(127), -5)[
        np.arange(254) % 127])


def test_stub_calibration_sign():
    lane = StubLane(seed=1)
    low = dict(CODES, cal=1, force_en=1, force_val=1, trim_hi_a=0, trim_hi_b=0)
    high = dict(CODES, cal=1, force_en=1, force_val=1, trim_hi_a=63, trim_hi_b=63)
    # a low trim code puts the trip point far below the input, so every decision is 1
    assert lane.run(low, np.zeros(256, np.uint8)).all()
    assert not lane.run(high, np.zeros(256, np.uint8)).any()
    assert trim_polarity(lane) == 0


def test_centred_tells_the_middle_from_the_edge():
    lane = StubLane(seed=2)
    middle, run = centred(lane, dict(CODES, delay=47))
    assert middle and run[0] < 47 < run[1]
    edge, _ = centred(lane, dict(CODES, delay=run[1]))
    assert not edge
    other_edge, _ = centred(lane, dict(CODES, delay=run[0]))
    assert not other_edge


def test_train_refuses_a_missing_tables_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        train.train(tmp_path / "missing.npz", 1, tmp_path)
    with pytest.raises(ValueError):
        train.train(None, 17, tmp_path)


def test_stub_band_code_errs_once_a_period():
    codes = dict(CODES, delay=50)
    sent = Source().take(1000)
    plain = StubLane(seed=4, clock_ps=-600.0, delay_step=8.0).run(codes, sent)
    banded = StubLane(seed=4, clock_ps=-600.0, delay_step=8.0, band_code=50).run(codes, sent)
    assert np.array_equal(np.flatnonzero(plain != banded), np.arange(0, 1000, 100))
    elsewhere = dict(codes, delay=51)
    assert np.array_equal(StubLane(seed=4, band_code=50).run(elsewhere, sent),
                          StubLane(seed=4).run(elsewhere, sent))


def test_h1_ideal_is_the_first_post_cursor_in_codes():
    # a bit moves the level by half its post-cursor, and code c taps (c - 0.5) steps
    lane = StubLane(h0=0.0, tail_cursor=0.0, post_cursor=2 * 2.82 * 4, h1_step=2.82, clock_ps=0.0)
    assert h1_ideal(lane, dict(CODES, delay=0)) == pytest.approx(4.5)
    lane.post_cursor = -lane.post_cursor
    assert h1_ideal(lane, dict(CODES, delay=0)) == pytest.approx(-3.5)


def test_rtl_elaborates_in_icarus(tmp_path):
    # the reset test runs in Icarus, which refuses a name used before its declaration
    result = subprocess.run(["iverilog", "-g2012", "-s", "rx_logic", "-o", str(tmp_path / "rx_logic.vvp"),
                             *map(str, train.rtl_sources())], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
