import argparse
import sys
from pathlib import Path

from bench import spice


def main():
    parser = argparse.ArgumentParser(description="run one block bench at one corner")
    parser.add_argument("bench", help="name of a deck in benches/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/run/BENCH-CORNER)")
    args = parser.parse_args()

    folder = Path(args.folder or spice.ROOT / "build/run" / f"{args.bench}-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = (spice.ROOT / "benches" / f"{args.bench}.sp").read_text()
    (folder / "header.spice").write_text(spice.header(args.corner))
    (folder / "cells.spice").write_text(spice.netlist(spice.cells_used(deck)))
    log = spice.run(spice.compose(folder / "header.spice", folder / "cells.spice", deck), folder)
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    sys.exit(main())
