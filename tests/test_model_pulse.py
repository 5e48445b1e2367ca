import subprocess
import sys
from math import erfc, sqrt
from pathlib import Path

import numpy as np
import pytest

from model import ber, blocks

UI = blocks.UI
CASE = Path(__file__).resolve().parent / "cases/model_pulse.csv"


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()
            if "=" in line and not line.startswith("#")}


def exact_eye_width(time, volts, target, noise=2e-3, jitter=5e-12):
    """Eye width of a pulse with ideal slicers and a one-tap DFE, by summing every pattern and
    integrating the jitter by Gauss-Hermite quadrature."""
    nodes, weights = np.polynomial.hermite_e.hermegauss(40)
    weights = weights / weights.sum()
    peak = time[np.argmax(volts)]
    area = np.sum(np.interp(peak + np.arange(-20, 40) * UI, time, volts, left=0.0, right=0.0))
    h1 = np.interp(peak + UI, time, volts) / 2
    reference = area / 2
    indices = np.arange(-1, 8)
    patterns = np.array(list(np.ndindex(*([2] * len(indices)))))
    main, previous = list(indices).index(0), list(indices).index(1)
    q = np.frompyfunc(lambda x: 0.5 * erfc(x / sqrt(2)), 1, 1)

    def rate(offset):
        cursors = np.interp(offset + indices[None, :] * UI + jitter * nodes[:, None], time, volts, left=0.0, right=0.0)
        values = patterns @ cursors.T
        threshold = (reference + h1 * (2 * patterns[:, previous] - 1))[:, None]
        margin = np.where(patterns[:, main][:, None] == 1, values - threshold, threshold - values)
        return float(np.mean(q(margin / noise).astype(float) @ weights))

    assert rate(peak) <= target
    edges = []
    for outside in (peak - 0.75 * UI, peak + 0.75 * UI):
        assert rate(outside) > target
        good, bad = peak, outside
        for _ in range(30):
            middle = (good + bad) / 2
            good, bad = (middle, bad) if rate(middle) <= target else (good, middle)
        edges.append(good)
    return (edges[1] - edges[0]) / UI


def test_pulse_path_against_direct_sum():
    result = subprocess.run([sys.executable, "-m", "model.ber", "--target", "1e-12", "--pulse", str(CASE)],
                            capture_output=True, text=True, check=True)
    values = figures(result.stdout)
    time, volts = ber.read_pulse(CASE)
    exact = exact_eye_width(time, volts, 1e-12)
    assert 0.5 < exact < 0.95
    # the model opens a phase by its upper bound, so it may read a little narrower, never wider
    assert exact - 0.03 <= values["eye_width_ui"] <= exact + 0.01
    assert values["samples"] > 0


def test_pulse_file_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        ber.read_pulse(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("time_s,volts\n0,0\n1e-11,zero\n")
    with pytest.raises(ValueError):
        ber.read_pulse(garbled)
    unnamed = tmp_path / "unnamed.csv"
    unnamed.write_text("0,0\n1e-11,0.1\n")
    with pytest.raises(ValueError):
        ber.read_pulse(unnamed)
    result = subprocess.run([sys.executable, "-m", "model.ber", "--target", "1e-12", "--pulse", str(garbled)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_saved_tables_missing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.ber", "--target", "1e-12", "--tables",
                             str(tmp_path / "none.npz")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such tables file" in result.stderr
