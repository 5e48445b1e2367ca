import heapq
import itertools
import resource
import threading
import time
import zipfile
from pathlib import Path

import numpy as np

from model import blocks, link
from simulation import measure

FORMAT = "nepad-dfe-rx model tables 1"
SLICERS = blocks.SLICERS
PORTS = 6

# name: shape, with "frequencies" and "inputs" sized by the tables themselves
FIELDS = {
    "frequency": ("frequencies",),
    "driver_spectrum": ("frequencies",),
    "driver_impedance": ("frequencies",),
    "driver_low": (),
    "driver_delay": (),
    "aggressor_high": (),
    "network": ("frequencies", PORTS, PORTS),
    "receiver_impedance": ("frequencies",),
    "termination_impedance": ("frequencies",),
    "dac_default": (),
    "dac_high": (blocks.REF_CODES, blocks.H1_CODES),
    "dac_low": (blocks.REF_CODES, blocks.H1_CODES),
    "dac_reference": (blocks.REF_CODES,),
    "offset": (len(SLICERS), blocks.TRIM_CODES),
    "hysteresis": (len(SLICERS),),
    "aperture": (len(SLICERS),),
    "resolution_input": ("inputs",),
    "resolution_time": (len(SLICERS), "inputs"),
    "clock_delay": (2, blocks.DELAY_CODES),
    "clock_spread": (),
    "pulse_error_pct": (),
    "cpu_seconds": (),
}
# a field that a build may leave unmeasured as nan, for a bench that never reads it
UNMEASURED = {"pulse_error_pct"}
COMPLEX = {"driver_spectrum", "driver_impedance", "network", "receiver_impedance", "termination_impedance"}
TEXT = ("format", "far_corner", "near_corner")

# parts that belong to the far die when two corners are combined
FAR = ("driver_spectrum", "driver_impedance", "driver_low", "driver_delay", "aggressor_high")


class TablesError(ValueError):
    pass


class Tables:
    def __init__(self, far_corner, near_corner, **fields):
        self.far_corner = far_corner
        self.near_corner = near_corner
        self.fields = {name: np.asarray(value) for name, value in fields.items()}
        check(self.fields, f"tables {far_corner}/{near_corner}")

    def __getattr__(self, name):
        fields = self.__dict__.get("fields", {})
        if name in fields:
            return fields[name]
        raise AttributeError(name)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "wb") as handle:
            np.savez(handle, format=np.array(FORMAT), far_corner=np.array(self.far_corner),
                     near_corner=np.array(self.near_corner), **self.fields)
        return path

    def dac_row(self, ref):
        if not 0 <= ref < blocks.REF_CODES:
            raise KeyError(f"no DAC table at ref code {ref}")
        return int(ref)

    def thresholds(self, h1, ref):
        row = self.dac_row(ref)
        return float(self.dac_high[row, h1]), float(self.dac_low[row, h1])


def check(fields, source):
    missing = sorted(set(FIELDS) - set(fields))
    if missing:
        raise TablesError(f"{source}: no {', '.join(missing)}")
    extra = sorted(set(fields) - set(FIELDS))
    if extra:
        raise TablesError(f"{source}: unknown fields {', '.join(extra)}")
    sizes = {}
    for name, shape in FIELDS.items():
        value = fields[name]
        if value.ndim != len(shape):
            raise TablesError(f"{source}: {name} has {value.ndim} dimensions, {len(shape)} expected")
        for axis, size in enumerate(shape):
            if isinstance(size, str):
                size = sizes.setdefault(size, value.shape[axis])
            if value.shape[axis] != size:
                raise TablesError(f"{source}: {name} has shape {value.shape}, axis {axis} should be {size}")
        kind = "c" if name in COMPLEX else "fiu"
        if value.dtype.kind not in kind:
            raise TablesError(f"{source}: {name} holds {value.dtype}, not numbers of kind {kind}")
        if not np.isfinite(value).all() and not (name in UNMEASURED and np.isnan(value).all()):
            raise TablesError(f"{source}: {name} holds a value that is not finite")
    frequency = fields["frequency"]
    if len(frequency) < 16 or frequency[0] != 0 or not np.allclose(np.diff(frequency), frequency[1]):
        raise TablesError(f"{source}: frequency is not a uniform grid from 0")
    if not (fields["clock_delay"] > 0).all():
        raise TablesError(f"{source}: a clock delay is not positive")
    if not (fields["resolution_time"] > 0).all() or not (np.diff(fields["resolution_input"]) > 0).all():
        raise TablesError(f"{source}: resolution table is not positive and ordered by input")
    if not 0 <= fields["dac_default"] < blocks.REF_CODES or int(fields["dac_default"]) != fields["dac_default"]:
        raise TablesError(f"{source}: the DAC's default ref code is not one of 0 to {blocks.REF_CODES - 1}")
    if np.abs(fields["offset"]).max() > 0.5 or np.abs(fields["hysteresis"]).max() > 0.1:
        raise TablesError(f"{source}: slicer offset or hysteresis beyond any plausible value")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"{path}: no such tables file")
    try:
        with np.load(path, allow_pickle=False) as archive:
            stored = {name: archive[name] for name in archive.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError, KeyError) as error:
        raise TablesError(f"{path}: not a readable tables file ({error})") from None
    for name in TEXT:
        if name not in stored or stored[name].dtype.kind != "U":
            raise TablesError(f"{path}: no {name}")
    if str(stored["format"]) != FORMAT:
        raise TablesError(f"{path}: format {str(stored['format'])!r}, {FORMAT!r} expected")
    far, near = str(stored.pop("far_corner")), str(stored.pop("near_corner"))
    stored.pop("format")
    try:
        return Tables(far, near, **stored)
    except TablesError as error:
        raise TablesError(f"{path}: {error}") from None


def blend(first, second, weight):
    """Tables a fraction weight of the way from first to second, every field interpolated.

    Both must share the frequency grid, the resolution inputs and the DAC's default ref code.
    """
    if not 0 <= weight <= 1:
        raise ValueError(f"blend weight {weight} lies outside 0 to 1")
    for name in ("frequency", "resolution_input", "dac_default"):
        if np.shape(first.fields[name]) != np.shape(second.fields[name]) or not np.allclose(
                first.fields[name], second.fields[name]):
            raise TablesError(f"tables {first.near_corner} and {second.near_corner} differ in {name}")
    fields = {name: first.fields[name] + weight * (second.fields[name] - first.fields[name])
              for name in FIELDS if name not in ("frequency", "resolution_input", "dac_default")}
    for name in ("frequency", "resolution_input", "dac_default"):
        fields[name] = first.fields[name]
    if weight == 0:
        return Tables(first.far_corner, first.near_corner, **fields)
    if weight == 1:
        return Tables(second.far_corner, second.near_corner, **fields)
    return Tables(f"{first.far_corner} to {second.far_corner} at {weight:g}",
                  f"{first.near_corner} to {second.near_corner} at {weight:g}", **fields)


def far_end(corner, folder, header, netlist):
    """The far die's driver at its own corner, from the driver decks alone."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    fields = blocks.driver_table(blocks.Bench(folder, header, netlist))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    fields["cpu_seconds"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return corner, fields


def combine(far, near):
    """Tables with the far die's driver from one corner (far, from far_end) and the rest from near.

    The clock path stays at the near corner's, because one deck holds the far-end clock driver
    and the receiver's clock path together.
    """
    corner, driver = far
    fields = dict(near.fields)
    for name in FAR:
        fields[name] = np.asarray(driver[name])
    fields["cpu_seconds"] = float(driver["cpu_seconds"]) + float(near.cpu_seconds)
    return Tables(corner, near.near_corner, **fields)


class Pool:
    """Tasks run on a few threads, each task one deck at a time, the lowest rank first. The first
    failure stops every deck of the bench and is raised when all threads have ended."""

    def __init__(self, bench, threads):
        self.bench, self.threads = bench, threads
        self.condition = threading.Condition()
        self.queue = []
        self.active = 0
        self.failure = None
        self.results = {}
        self.order = itertools.count()

    def add(self, rank, name, task):
        with self.condition:
            heapq.heappush(self.queue, (rank, next(self.order), name, task))
            self.condition.notify()

    def worker(self):
        while True:
            with self.condition:
                while not self.queue and self.active and self.failure is None:
                    self.condition.wait()
                if self.failure is not None or not self.queue:
                    self.condition.notify_all()
                    return
                _, _, name, task = heapq.heappop(self.queue)
                self.active += 1
            try:
                result = task()
            except BaseException as error:
                with self.condition:
                    if self.failure is None:
                        self.failure = error
                self.bench.stop()
                result = None
            with self.condition:
                self.results[name] = result
                self.active -= 1
                self.condition.notify_all()

    def run(self):
        threads = [threading.Thread(target=self.worker) for _ in range(self.threads)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if self.failure is not None:
            raise self.failure
        return self.results


def build(corner, folder, header, netlist, decks=3, pulse=True):
    """Run the corner's table decks in folder, save the tables there as tables.npz and return them.

    Up to decks ngspice runs at a time, the longest first. The clock path to the spines starts at
    once, because the spliced clock deck needs its spine edges, and that deck goes ahead of the rest
    when it ends. Every bench builds its own tables in its own folder and reads none from another.
    Without pulse the whole pulse deck is not run and pulse_error_pct is nan, for a bench that never
    reads it.
    """
    if decks not in (1, 2, 3):
        raise ValueError(f"decks at a time is 1 to 3, not {decks}")
    bench = blocks.Bench(folder, header, netlist)
    pool = Pool(bench, decks)
    groups = blocks.splice_groups()

    def clock():
        whole = blocks.whole_clock(bench)
        for index, codes in enumerate(groups):
            pool.add(0, f"clock_line_{index}", lambda codes=codes, index=index: spliced(whole, codes, index))
        pool.add(0, "anchor", lambda: blocks.anchor_delays(
            measure.read_wrdata(blocks.anchor_start(bench, whole).wait()), whole[2]))
        return whole

    def spliced(whole, codes, index):
        running = blocks.splice_start(bench, whole, codes, f"clock_line_{index}")
        return blocks.splice_delays(measure.read_wrdata(running.wait()), codes, whole[2])

    def slicers():
        table, level = blocks.slicer_table(bench)
        return table, blocks.timing_table(bench, table, level)

    # ranks from the CPU seconds of each deck at tt
    pool.add(0, "clock", clock)
    pool.add(1, "slicers", slicers)
    if pulse:
        pool.add(2, "pulse", lambda: blocks.whole_pulse(bench))
    pool.add(3, "driver", lambda: blocks.driver_table(bench))
    pool.add(4, "network", lambda: blocks.network_table(bench))
    pool.add(5, "receiver", lambda: blocks.receiver_table(bench))
    pool.add(6, "dac", lambda: blocks.dac_table(bench))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    results = pool.run()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # CPU seconds of each deck and the build's wall seconds, for the record of a run
    lines = [f"{name} = {seconds:.1f}" for name, seconds in bench.cpu.items()]
    lines += [f"cpu = {cpu:.1f}", f"wall = {time.monotonic() - began:.1f}"]
    (bench.folder / "seconds.txt").write_text("\n".join(lines) + "\n")

    clock_delay, clock_spread = blocks.splice_table(
        results["clock"], groups, [results[f"clock_line_{index}"] for index in range(len(groups))], results["anchor"])
    slicer_fields, timing = results["slicers"]
    fields = {"frequency": blocks.frequencies(), **results["driver"], **results["network"], **results["receiver"],
              **results["dac"], **slicer_fields, **timing, "clock_delay": clock_delay, "clock_spread": clock_spread,
              "pulse_error_pct": np.nan, "cpu_seconds": cpu}
    tables = Tables(corner, corner, **fields)
    if pulse:
        tables.fields["pulse_error_pct"] = np.asarray(link.pulse_error_pct(tables, results["pulse"]))
    tables.save(bench.folder / "tables.npz")
    return tables
