"""Errors at every point of one lane's delay and h1 sweep, from the RTL in Verilator; writes training_trace.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
SWEEP = 3
VERIFY_STEP = 4
sys.path.insert(0, str(HERE.parents[1]))
from logic import train  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", help="the model's tables; the logic's stub lane without it")
    parser.add_argument("--folder", default="build/run/logic/trace")
    parser.add_argument("--output", default=str(HERE / "training_trace.png"))
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = train.build(folder)
    config = {"tables": arguments.tables, "lanes": 1, "words_per_point": train.WORDS_PER_POINT, "seed": 1}
    result = train.simulate(runner, folder, "trace", config)
    # a candidate run measured again comes at steps from VERIFY_STEP on
    points = [point for point in result["points"] if point["state"] == SWEEP and point["step"] < VERIFY_STEP]
    # the delay row swept again at the centred h1 follows the grid
    if len(points) not in (128 * 32, 128 * 33):
        raise RuntimeError(f"the sweep recorded {len(points)} points, not {128 * 32} and one row")
    points = points[:128 * 32]

    errors = np.full((32, 128), np.nan)
    for point in points:
        errors[point["h1"], point["delay"]] = point["errors"]
    lane = result["lane"]
    figure, axes = plt.subplots(figsize=(8, 4.2))
    image = axes.imshow(np.log10(errors + 1), origin="lower", aspect="auto", cmap="viridis",
                        extent=(-0.5, 127.5, -0.5, 31.5))
    axes.plot(lane["delay"], lane["h1"], "r+", markersize=14, markeredgewidth=2, label="picked codes")
    axes.set_xlabel("delay code")
    axes.set_ylabel("h1 code")
    source = "model tables" if arguments.tables else "stub lane"
    axes.set_title(f"training sweep of one lane, RTL in Verilator on the {source}, "
                   f"{train.WORDS_PER_POINT} words a point")
    axes.legend(loc="upper right")
    figure.colorbar(image, ax=axes, label="log10(errors + 1)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=110)
    print(f"picked delay = {lane['delay']}")
    print(f"picked h1 = {lane['h1']}")


if __name__ == "__main__":
    main()
