import numpy as np

from model import tables as tables_module
from model.lane import LaneModel

LANES = 16
SEED = 16
# corner: rms of one slicer's offset before trim in mV and of one lane's delay-line skew in ps,
# from two fixed-seed mismatch samples of the slicer_offset and rx_dly_spacing benches
MISMATCH = {
    "tt": (5.75, 1.14),
    "ss": (7.59, 3.33),
    "ff": (8.32, 0.85),
}


class Module:
    """Sixteen lanes on one forwarded clock, each with its own clock skew and slicer offsets.

    Every lane's skew adds to both of its clocks at every delay code, and its offsets add to its
    four slicers' trip points at every trim code. Both are drawn once per lane from the corner's
    mismatch with fixed seeds, so a module is the same on every run.
    """

    def __init__(self, tables, seed=1, lanes=LANES, corner=None):
        # tables at another supply and temperature are named after their devices' corner first
        corner = corner or tables.near_corner.split()[0]
        if corner not in MISMATCH:
            raise KeyError(f"no mismatch figures for corner {corner!r}")
        offset_rms, skew_rms = MISMATCH[corner]
        draws = [np.random.default_rng([SEED, lane]) for lane in range(lanes)]
        self.skews = np.array([draw.normal(0.0, skew_rms) for draw in draws]) * 1e-12
        self.offsets = np.array([draw.normal(0.0, offset_rms, 4) for draw in draws]) * 1e-3
        self.tables = [lane_tables(tables, skew, offsets) for skew, offsets in zip(self.skews, self.offsets)]
        self.lanes = [LaneModel(each, seed * 100 + lane) for lane, each in enumerate(self.tables)]


def lane_tables(tables, skew, offsets):
    """One lane's tables: the module's tables with its clock skew in s and slicer offsets in V."""
    fields = dict(tables.fields)
    fields["clock_delay"] = tables.clock_delay + skew
    fields["offset"] = tables.offset + np.asarray(offsets)[:, None]
    return tables_module.Tables(tables.far_corner, tables.near_corner, **fields)
