import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice  # noqa: E402

POINTS = 4096
STEP = 5e-12
UNIT = 625e-12
EDGE = 60e-12
START = 1e-9
SWING = 0.6
FFT_LIMIT_PCT = 1.0


def source(time):
    rise = np.clip((time - START) / EDGE, 0, 1)
    fall = np.clip((time - START - UNIT) / EDGE, 0, 1)
    return SWING * (rise - fall)


def table(path, columns):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: expected {columns} finite columns")
    return data


def response(folder):
    dc = table(folder / "response_dc.txt", 3)
    ac = table(folder / "response.txt", 3)
    grid = np.arange(1, POINTS // 2 + 1) / (POINTS * STEP)
    if len(dc) != 1 or len(ac) != len(grid) or not np.allclose(ac[:, 0], grid, rtol=1e-6):
        raise ValueError("ac points are not on the FFT grid")
    return np.concatenate([[dc[0, 1] + 1j * dc[0, 2]], ac[:, 1] + 1j * ac[:, 2]])


def sample(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise ValueError(f"sample at {at:g} s lies outside the run")
    return np.interp(at, time, wave)


def figures(folder):
    # columns by name, with the time axis checked whole
    pulse = measure.read_wrdata(folder / "pulse.txt")
    time = pulse["time"]
    if abs(time[1] - time[0] - 1e-12) > 1e-15 or time[-1] < (POINTS - 1) * STEP:
        raise ValueError("transient is not on a 1 ps grid over the FFT window")
    try:
        bare, victim, crosstalk = (pulse[f"v({name})"] - pulse[f"v({name})"][0]
                                   for name in ("bare_rx", "victim_rx", "xtalk_rx"))
    except KeyError as missing:
        raise ValueError(f"pulse.txt has no column {missing}") from None

    # ac response times the source spectrum, against the transient of the same trace
    grid = np.arange(POINTS) * STEP
    predicted = np.fft.irfft(np.fft.rfft(source(grid)) * response(folder), n=POINTS)
    simulated = np.interp(grid, time, bare)
    difference = np.max(np.abs(predicted - simulated)) / np.max(np.abs(simulated))

    # cursors at the peak of the received pulse
    peak = time[np.argmax(victim)]
    if peak <= START or peak + 2 * UNIT > time[-1]:
        raise ValueError("received pulse has no peak inside the run")
    cursors = {offset: sample(time, victim, peak + offset * UNIT) for offset in (-1, 0, 1, 2)}

    # crosstalk of every bit summed at its worst sign, at the victim's cursor and at every phase of the UI
    shifts = STEP * np.arange(-int(UNIT / 2 // STEP), int(UNIT / 2 // STEP) + 1)
    bits = np.arange(np.ceil((time[0] - peak - shifts[0]) / UNIT), np.floor((time[-1] - peak - shifts[-1]) / UNIT) + 1)
    worst = [np.sum(np.abs(np.interp(peak + shift + UNIT * bits, time, crosstalk))) for shift in shifts]

    return {
        "fft_difference_pct": 100 * difference,
        "pulse_peak_ps": (peak - START) * 1e12,
        "h0_mv": 1e3 * cursors[0],
        "h1_mv": 1e3 * cursors[1],
        "h2_mv": 1e3 * cursors[2],
        "precursor_mv": 1e3 * cursors[-1],
        "crosstalk_cursor_mv": 1e3 * sample(time, crosstalk, peak),
        "crosstalk_peak_mv": 1e3 * np.max(np.abs(crosstalk)),
        "crosstalk_worst_mv": 1e3 * worst[len(shifts) // 2],
        "crosstalk_worst_ui_mv": 1e3 * max(worst),
    }


def main():
    parser = argparse.ArgumentParser(description="channel pulse against the FFT of its S21, cursors and crosstalk")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="read this finished run instead of simulating")
    args = parser.parse_args()

    # a run that signoff made, or one of its own outside it
    if args.folder or os.environ.get("SIGNOFF_DIR"):
        folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    else:
        folder, _ = spice.run_bench("channel_pulse", args.corner)

    result = figures(folder)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    if result["fft_difference_pct"] > FFT_LIMIT_PCT:
        print(f"error: pulse differs from the FFT of S21 by more than {FFT_LIMIT_PCT} % of its peak")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
