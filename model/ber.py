import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, figures, lane, link, tables
from simulation import spice

CELLS = ["tx_mux2", "tx_sst", "tx_ckdrv", "pad_esd", "rx_term", "rx_ckrx", "rx_dly", "rx_dac",
         "rx_slicer_pair", "rx_dfe_sel"]
NOTE = "estimates from the model, with 2 mV rms noise at the slicer input and 5 ps rms clock jitter"


def setup(corner, folder):
    if "SIGNOFF_HEADER" in os.environ and corner == os.environ.get("SIGNOFF_CORNER"):
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return spice.setup(folder, corner, CELLS)


def read_pulse(path):
    """A pulse CSV with the columns time_s and volts, the volts above the all-zeros level.

    Lines that begin with # are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such pulse file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or [name.strip() for name in lines[0].split(",")] != ["time_s", "volts"]:
        raise ValueError(f"{path}: first line must name the columns time_s,volts")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: {line!r} is not two numbers") from None
        if len(fields) != 2 or not np.isfinite(rows[-1]).all():
            raise ValueError(f"{path} line {number}: {line!r} is not two finite numbers")
    table = np.array(rows)
    if len(table) < 8 or not (np.diff(table[:, 0]) > 0).all():
        raise ValueError(f"{path}: fewer than 8 rows, or time does not increase")
    return table[:, 0], table[:, 1]


def pulse_link(time, volts, step=link.STEP):
    """A link that carries the given pulse alone, padded so that it does not wrap onto itself."""
    span = time[-1] - time[0]
    count = int(np.ceil((span + 16 * blocks.UI) / step))
    grid = time[0] + np.arange(count) * step
    values = np.interp(grid, time, volts, right=0.0)
    zeros = np.zeros(count)
    return link.Link(grid - time[0], values, [zeros, zeros], 0.0)


def pulse_figures(path, target, stretch, seed):
    time, volts = read_pulse(path)
    pulses = pulse_link(time, volts)
    # ideal slicers at the mid level, with a one-tap DFE at the pulse's own first post-cursor
    reference = pulses.dc_high() / 2
    h1 = float(pulses.value(pulses.victim, pulses.launch + blocks.UI)) / 2
    receiver = figures.Receiver.ideal(reference, h1)
    width, drawn = figures.eye_width(pulses, receiver, target, seed)
    width_stretch, more = figures.eye_width(pulses, receiver, stretch, seed)
    return {"eye_width_ui": width, "eye_width_1e15_ui": width_stretch, "pulse_h0_mv": pulses.peak * 1e3,
            "pulse_h1_mv": 2 * h1 * 1e3, "samples": drawn + more}


def trained_codes(tables_path, folder):
    from logic import train
    result = train.train(str(tables_path), 1, folder)[0]
    codes = {name: int(result[name]) for name in lane.CODES}
    return codes, int(bool(result.get("done")) and not result.get("fail"))


def main():
    parser = argparse.ArgumentParser(description="the model's error-rate estimate and eye width")
    parser.add_argument("--target", type=float, required=True, help="error rate at which the eye is measured")
    parser.add_argument("--corner", default="tt", help="corner of the receiver, and of the far end unless --far")
    parser.add_argument("--far", help="corner of the far end's driver")
    parser.add_argument("--pulse", help="CSV of time_s,volts: that pulse alone, ideal slicers, one-tap DFE")
    parser.add_argument("--tables", help="tables saved by an earlier run, at their own corners, in place of building them")
    parser.add_argument("--stretch", type=float, default=1e-15)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--decks", type=int, choices=(1, 2, 3), default=3, help="table decks run at a time")
    args = parser.parse_args()
    if not 0 < args.target < 1:
        parser.error(f"target {args.target} is not a probability")
    if args.tables and (args.far or args.pulse):
        parser.error("saved tables hold both dies' corners already, and a pulse takes no tables")

    try:
        if args.pulse:
            values = pulse_figures(args.pulse, args.target, args.stretch, args.seed)
        else:
            if args.tables:
                combined = tables.load(args.tables)
                path = Path(args.tables)
                folder = spice.ROOT / "build/run/model/ber-saved"
            else:
                far = args.far or args.corner
                name = args.corner if far == args.corner else f"{far}-{args.corner}"
                folder = spice.ROOT / "build/run/model" / f"ber-{name}"
                near = tables.build(args.corner, folder / args.corner, *setup(args.corner, folder / args.corner),
                                    decks=args.decks)
                if far != args.corner:
                    near = tables.combine(tables.far_end(far, folder / far, *setup(far, folder / far)), near)
                combined = near
                path = combined.save(folder / "tables.npz")
            codes, trained = trained_codes(path, folder / "train")
            values = figures.figures(combined, codes, args.target, args.stretch, args.seed)
            values.update({f"code_{key}": value for key, value in codes.items()})
            values["trained"] = trained
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1

    print(f"# {NOTE}")
    print(f"target = {args.target:g}")
    print(f"noise_mv = {lane.NOISE * 1e3:g}")
    print(f"jitter_ps = {lane.JITTER * 1e12:g}")
    for key, value in values.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
