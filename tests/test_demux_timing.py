import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import demux_timing  # noqa: E402

REPORT = """max_delay/setup group asynchronous

Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
x6/RESET_B (sky130_fd_sc_hd__dfrbp_1)    1.99    0.99    1.01 (MET)

max_delay/setup group clka

Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
x19/DE (sky130_fd_sc_hd__edfxtp_1)      1.14    1.61   -0.47 (VIOLATED)

min_delay/hold group clka

Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
x16/D (sky130_fd_sc_hd__dfxtp_1)        0.60    1.27    0.67 (MET)
"""


def test_worst_slack_over_groups():
    assert demux_timing.slacks(REPORT) == (-0.47, 0.67)


def test_report_without_hold_table_fails():
    with pytest.raises(ValueError):
        demux_timing.slacks(REPORT.split("min_delay")[0])


def test_demux_meets_setup_and_hold(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/demux_timing.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 2 * len(demux_timing.LIBERTY)
    assert all(float(value) >= 0 for value in figures.values())
