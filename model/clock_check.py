import argparse
import sys
import time

import numpy as np

from model import ber, blocks, tables
from simulation import measure, spice


def main():
    parser = argparse.ArgumentParser(description="the spliced clock table against every code stepped on whole edges")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--decks", type=int, choices=(1, 2, 3), default=3, help="ngspice runs at a time")
    args = parser.parse_args()
    folder = spice.ROOT / "build/run/model" / f"clock-check-{args.corner}"
    bench = blocks.Bench(folder, *ber.setup(args.corner, folder))
    began = time.monotonic()
    try:
        groups = blocks.splice_groups()
        pool = tables.Pool(bench, args.decks)
        figures = {}

        # the whole path with the line at code 0 anchors the stepped deck, and the path to the spines
        # anchors the spliced ones as in a build
        def line():
            figures["line"] = blocks.whole_clock(bench, line=True)
            pool.add(0, "stepped", lambda: blocks.stepped_start(bench, figures["line"]).wait())

        def spines():
            figures["spines"] = blocks.whole_clock(bench)
            # the records are read once every deck has ended, so that a spliced deck that can't be
            # read does not stop the stepped one
            for index, codes in enumerate(groups):
                pool.add(1, f"clock_line_{index}", lambda codes=codes, index=index: blocks.splice_start(
                    bench, figures["spines"], codes, f"clock_line_{index}").wait())
            pool.add(1, "anchor", lambda: blocks.anchor_start(bench, figures["spines"]).wait())

        pool.add(0, "line", line)
        pool.add(0, "spines", spines)
        results = pool.run()
        line, clock = figures["line"], figures["spines"]
        stepped, _ = blocks.stepped_finish(results["stepped"], line)
        spliced, spread = blocks.splice_table(clock, groups, [
            blocks.splice_delays(measure.read_wrdata(results[f"clock_line_{index}"]), codes, clock[2])
            for index, codes in enumerate(groups)], blocks.anchor_delays(measure.read_wrdata(results["anchor"]), clock[2]))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"clock_check: {error}", file=sys.stderr)
        return 1
    difference = spliced - stepped
    print(f"corner = {args.corner}")
    worst = 0.0
    for row, name in enumerate(("clka", "clkb")):
        code = int(np.argmax(np.abs(difference[row])))
        worst = max(worst, abs(difference[row, code]))
        print(f"largest_difference_{name}_ps = {difference[row, code] * 1e12:.2f}")
        print(f"largest_difference_{name}_code = {code}")
    print(f"whole_edge_check_ps = {spread * 1e12:.2f}")
    print(f"cpu_whole_s = {bench.cpu['clock_whole']:.0f}")
    print(f"cpu_spine_s = {bench.cpu['clock_spine']:.0f}")
    print(f"cpu_anchor_s = {bench.cpu['clock_anchor']:.0f}")
    print(f"cpu_stepped_s = {bench.cpu['clock_stepped']:.0f}")
    for index in range(len(groups)):
        print(f"cpu_spliced_{index}_s = {bench.cpu[f'clock_line_{index}']:.0f}")
    print(f"cpu_spliced_s = {sum(bench.cpu[f'clock_line_{index}'] for index in range(len(groups))):.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    np.savez(folder / "clock_tables.npz", stepped=stepped, spliced=spliced)
    if worst > blocks.SPLICE_TOLERANCE:
        print(f"clock_check: the spliced table is {worst * 1e12:.2f} ps off the stepped one, more than "
              f"{blocks.SPLICE_TOLERANCE * 1e12:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
