# Generates channel_loss.png from its own ac run of the channel models.
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from simulation import spice  # noqa: E402

DECK = """channel insertion loss, 10 MHz to 6 GHz
.include $ROOT/spice/channel_3line.spice
.include $ROOT/spice/channel_line.spice

* victim, aggressors terminated
vvictim victim_source 0 dc 0 ac 1
rvictim_source victim_source victim_tx 50
rvictim_load victim_rx 0 50
ragg1_near agg1_tx 0 50
ragg2_near agg2_tx 0 50
ragg1_far agg1_rx 0 50
ragg2_far agg2_rx 0 50
xvictim victim_tx agg1_tx agg2_tx victim_rx agg1_rx agg2_rx 0 channel_3line

* single clock leg
vclock clock_source 0 dc 0 ac 1
rclock_source clock_source clock_tx 50
rclock_load clock_rx 0 50
xclock clock_tx clock_rx 0 channel_line

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 6g
wrdata loss.txt db(2*v(victim_rx)) db(2*v(clock_rx))
.endc
.end
"""


def main():
    folder = spice.ROOT / "build/run/channel/channel_loss-tt"
    spice.run(spice.compose(*spice.setup(folder, "tt", []), DECK), folder)

    data = np.loadtxt(folder / "loss.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 200 or not np.all(np.isfinite(data)):
        raise ValueError("loss.txt is not a full sweep")
    frequency, victim, clock = data[:, 0], data[:, 1], data[:, 2]
    marker = np.interp(np.log(800e6), np.log(frequency), victim)
    low = np.interp(np.log(10e6), np.log(frequency), victim)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequency / 1e9, victim, label="data victim, aggressors terminated")
    axes.semilogx(frequency / 1e9, clock, "--", label="clock leg, uncoupled")
    axes.plot([0.01, 0.8], [low, marker], "o", color="black")
    axes.annotate(f"{low:.2f} dB at 10 MHz", (0.01, low), textcoords="offset points", xytext=(8, -16))
    axes.annotate(f"{marker:.2f} dB at 800 MHz", (0.8, marker), textcoords="offset points", xytext=(-130, -18))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0.01, 6)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"))
    print(f"loss_db_800mhz = {-marker:.4g}")
    print(f"loss_db_10mhz = {-low:.4g}")


if __name__ == "__main__":
    sys.exit(main())
