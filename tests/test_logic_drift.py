import numpy as np
import pytest

from logic import bench
from model import tables
from model.lane import LaneModel
from simulation import spice
from test_model_lane import best_lag, centred, synthetic_tables


def shifted(built, delay):
    """The same tables with the clock path delay ps slower at every code."""
    fields = dict(built.fields)
    fields["clock_delay"] = built.clock_delay + delay * 1e-12
    return tables.Tables("tt", "tt", **fields)


def test_header_names_another_supply_and_temperature():
    text = spice.header("tt", 1.71, 105)
    lines = text.splitlines()
    assert ".temp 105" in lines and ".param vdd=1.71" in lines and ".param vddl=0.57" in lines
    assert ".temp 27" not in lines and ".param vdd=1.8" not in lines
    assert any(line.endswith("corners/tt.spice") for line in lines)
    assert not any(line.endswith("corners/ss.spice") for line in lines)
    cold = spice.header("tt", 1.89, 0).splitlines()
    assert ".temp 0" in cold and ".param vdd=1.89" in cold and ".param vddl=0.63" in cold


def test_header_at_the_corners_own_supply_is_the_corner():
    for name in ("tt", "ss", "ff"):
        entry = spice.corner(name)
        assert spice.header(name, entry["vdd"], entry["temp"]) == spice.header(name)
    with pytest.raises(KeyError):
        spice.header("nokit", 1.8, 27)


def test_drift_ends_take_the_corners_supply_and_temperature():
    assert (spice.corner(bench.DRIFT_ENDS["cold"])["vdd"], spice.corner(bench.DRIFT_ENDS["cold"])["temp"]) == (1.89, 0)
    assert (spice.corner(bench.DRIFT_ENDS["hot"])["vdd"], spice.corner(bench.DRIFT_ENDS["hot"])["temp"]) == (1.71, 105)


def test_blend_interpolates_every_field():
    cold = synthetic_tables()
    hot = shifted(cold, 400.0)
    quarter = tables.blend(cold, hot, 0.25)
    assert np.allclose(quarter.clock_delay - cold.clock_delay, 100e-12)
    assert tables.blend(cold, hot, 1).near_corner == hot.near_corner
    with pytest.raises(ValueError):
        tables.blend(cold, hot, 1.5)
    fields = dict(hot.fields)
    fields["dac_default"] = 3
    with pytest.raises(tables.TablesError):
        tables.blend(cold, tables.Tables("tt", "tt", **fields), 0.5)


def test_moved_lane_decides_with_the_new_tables():
    cold = synthetic_tables()
    codes = centred(cold)
    fields = dict(cold.fields)
    # every trip point 300 mV up, so each decision is a zero
    fields["offset"] = cold.offset + 0.3
    hot = tables.Tables("tt", "tt", **fields)
    lane = LaneModel(cold, seed=5, later=[hot])
    sent = np.random.default_rng(1).integers(0, 2, 6000)
    _, before = best_lag(sent[:3000], lane.run(codes, sent[:3000]))
    lane.move(hot)
    after = lane.run(codes, sent[3000:])
    assert before <= 2
    assert not after.any()


def test_move_needs_the_latency_of_later_tables():
    cold = synthetic_tables()
    late = shifted(cold, 2000.0)
    with pytest.raises(ValueError):
        LaneModel(cold, seed=5).move(late)
    lane = LaneModel(cold, seed=5, later=[late])
    assert lane.latency > LaneModel(cold, seed=5).latency
    lane.move(late)


def test_missing_or_garbled_drift_tables_fail(tmp_path):
    good = synthetic_tables().save(tmp_path / "cold.npz")
    drift = {"tracked_codes": centred(synthetic_tables()), "trained_codes": centred(synthetic_tables())}
    with pytest.raises(tables.TablesError):
        bench.drift_figures(good, tmp_path / "none.npz", drift)
    garbled = tmp_path / "hot.npz"
    garbled.write_bytes(good.read_bytes()[:1000])
    with pytest.raises(tables.TablesError):
        bench.drift_figures(good, garbled, drift)
