import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the command line of the design note "Delay line"
SIZES = ["--buffered", "--latch-p", "1.4", "--line-n", "6", "--single", "--stages", "24", "--unit", "2.1",
         "--stage-n", "2", "--stage-p", "5", "--split-n", "2", "--split-p", "5", "--out-n", "6", "--out-p", "14",
         "--input-n", "1", "--input-p", "2.5", "--line-cap", "90"]


def test_committed_schematic_is_the_generator_output(tmp_path):
    output = tmp_path / "rx_dly.sch"
    subprocess.run([sys.executable, str(ROOT / "cells/rx_dly_schematic.py"), str(output)] + SIZES, check=True,
                   capture_output=True)
    assert output.read_text() == (ROOT / "cells/rx_dly.sch").read_text()
