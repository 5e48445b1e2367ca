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
# the decision instant is searched 1 ps apart over one UI either side of the peak, with the
# tap 0.1 mV apart from 0 to half of h0
SCAN_STEP = 1e-12
TAP_STEP = 1e-4
# an eye open by less than this is closed, which keeps rounding out of the runs
OPEN_MARGIN = 1e-6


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


def widest_open_run(opening):
    """First and last index of the widest run of open points bounded by closed points, the earliest of equal runs."""
    closed = np.flatnonzero(~(opening > OPEN_MARGIN))
    if len(closed) < 2:
        return None
    lengths = np.diff(closed) - 1
    widest = int(np.argmax(lengths))
    if lengths[widest] == 0:
        return None
    return closed[widest] + 1, closed[widest + 1] - 1


def decision_instant(time, wave, peak):
    """Instant against the peak at which training on this pulse alone decides, and h0, h1, h2 there.

    Training takes the widest error-free run of sampling instants, at the tap that first gives
    it, sets the tap to half the first post-cursor at the run's middle, and takes the middle of
    the widest run at that tap, whose first post-cursor sets the trained tap. Here a sampling
    instant is open when the noise-free eye of the worst pattern of every other cursor is open,
    with ideal slicers at the mid level plus and minus the tap after a 1 and a 0.
    """
    offsets = np.arange(-UNIT, UNIT, SCAN_STEP)
    first = int(np.ceil((time[0] - peak - offsets[0]) / UNIT))
    last = int(np.floor((time[-1] - peak - offsets[-1]) / UNIT))
    if first > -1 or last < 2:
        raise ValueError("the run does not hold the cursors either side of the decision instant")
    ranks = np.arange(first, last + 1)
    cursors = np.interp(peak + offsets[None, :] + UNIT * ranks[:, None], time, wave)
    main, post = cursors[ranks == 0][0], cursors[ranks == 1][0]
    rest = np.sum(np.abs(cursors[(ranks != 0) & (ranks != 1)]), axis=0)

    def opening(tap):
        return main - np.abs(post - 2 * tap) - rest

    # widest run over every tap, the lowest tap first, as the sweep finds it
    taps = np.arange(0, np.max(main) / 2, TAP_STEP)
    if len(taps) == 0:
        raise ValueError("the pulse never rises above its baseline")
    best = None
    for tap in taps:
        run = widest_open_run(opening(tap))
        if run is not None and (best is None or run[1] - run[0] > best[1] - best[0]):
            best = run
    if best is None:
        raise ValueError("the pulse's eye is closed at every instant and tap")
    middle = int(round((best[0] + best[1]) / 2))
    run = widest_open_run(opening(post[middle] / 2))
    if run is None:
        raise ValueError("the pulse's eye is closed at the tap centred on its first post-cursor")
    instant = peak + (offsets[run[0]] + offsets[run[1]]) / 2
    return instant - peak, [sample(time, wave, instant + k * UNIT) for k in (0, 1, 2)]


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
    decision, decided = decision_instant(time, victim, peak)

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
        "decision_offset_ps": 1e12 * decision,
        "decision_h0_mv": 1e3 * decided[0],
        "decision_h1_mv": 1e3 * decided[1],
        "decision_h2_mv": 1e3 * decided[2],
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
