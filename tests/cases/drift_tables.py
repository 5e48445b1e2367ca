import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parents[1])]

from model import tables  # noqa: E402
from test_model_lane import synthetic_tables  # noqa: E402

# the drift case's clock drift and the pulse's height at the hot end, as on the current cells' tables
CLOCK_DRIFT = 514e-12
PULSE_RATIO = 0.73


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/run/logic/synthetic")
    cold = synthetic_tables()
    fields = dict(cold.fields)
    fields["clock_delay"] = cold.clock_delay + CLOCK_DRIFT
    fields["driver_spectrum"] = cold.driver_spectrum * PULSE_RATIO
    hot = tables.Tables("tt", "tt", **fields)
    print(cold.save(folder / "cold.npz"))
    print(hot.save(folder / "hot.npz"))


if __name__ == "__main__":
    main()
