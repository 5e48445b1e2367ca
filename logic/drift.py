"""The logic bench's drift case alone, with every tracking burst's probe counts printed."""

import argparse
import sys
from pathlib import Path

from logic import train


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cold", required=True, help="tables the lane trains on")
    parser.add_argument("--hot", required=True, help="tables the lane drifts to")
    parser.add_argument("--fields", help="table fields that drift, with commas between them; all without it")
    parser.add_argument("--folder", default="build/run/logic/drift")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (arguments.cold, arguments.hot):
        if not Path(path).is_file():
            raise FileNotFoundError(f"no tables file {path}")
    runner = train.build(folder)
    config = {"words_per_point": train.WORDS_PER_POINT, "seed": arguments.seed,
              "cold": str(Path(arguments.cold).resolve()), "hot": str(Path(arguments.hot).resolve()),
              "drift_fields": arguments.fields.split(",") if arguments.fields else None}
    result = train.simulate(runner, folder, "drift", config)
    for burst in result["bursts"]:
        print("# burst " + " ".join(f"{name}={value}" for name, value in burst.items()))
    drift = result["drift"]
    for name in ("trained", "tracked"):
        codes = drift[f"{name}_codes"]
        print(f"# {name}: " + " ".join(f"{code}={codes[code]}" for code in train.CODE_NAMES[:7]))
    for name in ("lane_trained", "tracked_errors", "untracked_errors", "trained_delay", "tracked_delay"):
        print(f"drift_{name} = {int(drift[name])}")
    for name in ("tracked_timing_ps", "tracked_threshold_mv", "untracked_timing_ps", "untracked_threshold_mv"):
        print(f"drift_{name} = {drift[name]:.4g}")
    return 0 if drift["lane_trained"] and drift["tracked_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
