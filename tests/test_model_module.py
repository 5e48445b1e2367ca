import numpy as np
import pytest

from model import module
from test_model_lane import synthetic_tables


def test_lane_tables_add_skew_and_offsets_at_every_code():
    built = synthetic_tables()
    lane = module.lane_tables(built, 12e-12, [1e-3, -2e-3, 3e-3, -4e-3])
    assert np.allclose(lane.clock_delay - built.clock_delay, 12e-12)
    assert np.allclose(lane.offset - built.offset, np.array([1e-3, -2e-3, 3e-3, -4e-3])[:, None])
    assert np.array_equal(lane.dac_high, built.dac_high)


def test_lanes_differ_and_repeat_from_their_seeds():
    built = synthetic_tables()
    first = module.Module(built, lanes=4)
    again = module.Module(built, lanes=4)
    assert np.array_equal(first.skews, again.skews) and np.array_equal(first.offsets, again.offsets)
    assert len(set(np.round(first.skews * 1e15))) == 4
    assert len(set(np.round(first.offsets[:, 0] * 1e6))) == 4
    # a shorter module is the first lanes of a longer one
    longer = module.Module(built, lanes=8)
    assert np.array_equal(longer.skews[:4], first.skews)


def test_draws_follow_the_corners_mismatch():
    built = synthetic_tables()
    lanes = module.Module(built, lanes=16)
    offset_rms, skew_rms = module.MISMATCH["tt"]
    assert 0.5 * offset_rms < np.std(lanes.offsets) * 1e3 < 1.5 * offset_rms
    assert 0.5 * skew_rms < np.std(lanes.skews) * 1e12 < 1.5 * skew_rms


def test_a_corner_without_mismatch_figures_fails():
    with pytest.raises(KeyError):
        module.Module(synthetic_tables(), corner="nokit")
