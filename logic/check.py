"""Short check of the RTL around the behavioural lane in Verilator."""

import argparse
import sys
from pathlib import Path

from logic import train


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/run/logic/check")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = train.build(folder)
    result = train.simulate(runner, folder, "check", {"words_per_point": train.WORDS_PER_POINT,
                                                      "seed": arguments.seed})
    for lane, entry in enumerate(result["lanes"]):
        print(f"lane{lane}: delay={entry['delay']} driven={entry['gray_delay']} h1={entry['h1']} "
              f"eye_run={entry['eye_run']} trained={int(entry['trained'])}")
    trained = sum(entry["trained"] for entry in result["lanes"])
    print(f"check_lanes_trained = {trained} of {len(result['lanes'])}")
    if not result["checks"]["check_lanes"]:
        print("logic check failed: a lane did not train centred on the delay it drives")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
