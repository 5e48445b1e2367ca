import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_schematic_is_the_generator_output(tmp_path):
    output = tmp_path / "rx_dac.sch"
    subprocess.run([sys.executable, str(ROOT / "cells/rx_dac_schematic.py"), str(output)], check=True,
                   capture_output=True)
    assert output.read_text() == (ROOT / "cells/rx_dac.sch").read_text()
