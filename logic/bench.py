"""Self-checking logic bench: cases in Verilator around the model and the stub lane, and the reset test in Icarus."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import Future, ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

import cocotb_tools.runner
from cocotb_tools.runner import get_runner

from logic import train

RESET_TIMEOUT_S = 600


def reset_test(folder):
    """Unknown output bits of rx_logic in and after reset, in Icarus."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = train.BUILD_JOBS
    runner = get_runner("icarus")
    runner.build(sources=train.rtl_sources(), hdl_toplevel="rx_logic", build_dir=folder / "icarus",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), log_file=folder / "icarus_build.log")
    result_path = folder / "reset_result.json"
    if result_path.exists():
        result_path.unlink()
    environment = {"LOGIC_RESULT": str(result_path), "PYTHONPATH": os.pathsep.join([str(train.ROOT)] + sys.path)}
    runner.test(test_module="logic.reset_test", hdl_toplevel="rx_logic", build_dir=folder / "icarus",
                test_dir=folder, extra_env=environment, results_xml=str(folder / "reset_results.xml"),
                log_file=folder / "reset.log")
    if not result_path.exists():
        raise RuntimeError(f"the reset test wrote no result; see {folder / 'reset.log'}")
    return json.loads(result_path.read_text())


def model_tables(folder, decks=2):
    """The model's tables at the typical corner, from the models and cells signoff gives or the project's own."""
    from model import tables
    from simulation import lane, spice

    folder = Path(folder) / "tables-tt"
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header, netlist = spice.setup(folder, "tt", lane.CELLS)
    path = folder / "tables.npz"
    # the bench reads no pulse error, so the whole pulse deck is not run
    tables.build("tt", folder, header, netlist, decks=decks, pulse=False)
    return path


# the drift case's lane has typical devices at the supply and temperature of these corners
DRIFT_DEVICES = "tt"
DRIFT_ENDS = {"cold": "ff", "hot": "ss"}
# tables built at once, each two decks at a time, beside the cases that need none; the bench
# starts late in a sign-off run, because its rows follow the lane's and the blocks' in the locked limits
TABLE_BUILDS = 3
# the cases' configuration names each table's path
CONFIG_KEYS = {"tt": "tables", "cold": "cold", "hot": "hot"}
# cases simulated at a time, the behavioural lane's on one thread and the model's on the other
CASE_THREADS = 2
# clock path code at which the drift in clock delay is printed
DRIFT_CODE = 64
# Added niceness of the whole bench. In a sign-off run it starts beside the lanes' transients,
# which end the run, so it yields to them.
BENCH_NICE = 5


def drift_tables(folder, end, decks=2):
    """The model's tables with typical devices at one end of the drift case, built in folder."""
    from model import tables
    from simulation import lane, spice

    supply = spice.corner(DRIFT_ENDS[end])
    folder = Path(folder) / f"tables-{end}"
    header, netlist = spice.setup(folder, DRIFT_DEVICES, lane.CELLS, supply["vdd"], supply["temp"])
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    path = folder / "tables.npz"
    name = f"{DRIFT_DEVICES} at {supply['vdd']} V {supply['temp']} C"
    # the drift case reads no pulse error, so the whole pulse deck is not run
    tables.build(name, folder, header, netlist, decks=decks, pulse=False)
    return path


def start_tables(pool, folder, given):
    """Futures of the typical, cold and hot tables' paths, each built in folder unless given."""
    jobs = {"tt": (model_tables, folder, 2), "cold": (drift_tables, folder, "cold", 2),
            "hot": (drift_tables, folder, "hot", 2)}
    futures = {}
    for name, job in jobs.items():
        if given.get(name):
            futures[name] = Future()
            futures[name].set_result(Path(given[name]).resolve())
        else:
            futures[name] = pool.submit(*job)
    return futures


def run_cases(folder, runner, config, tables):
    """Each case's result. The stub cases run on one thread while the tables build, and the
    model's cases on another as their tables come."""

    def case(name, needs):
        paths = {CONFIG_KEYS[key]: str(tables[key].result()) for key in needs}
        # each case has a runner of its own on the one build, since a runner keeps a test's settings
        return train.simulate(get_runner("verilator") if name != "model" else runner, folder, name,
                              {**config, **paths})

    with ThreadPoolExecutor(max_workers=CASE_THREADS) as pool:
        model = [pool.submit(case, "model", ("tt",))]
        stubs = pool.submit(lambda: {name: case(name, ()) for name in ("fifo", "lanes", "h1", "faults")})
        model.append(pool.submit(case, "drift", ("cold", "hot")))
        runs = stubs.result()
        runs.update({"model": model[0].result(), "drift": model[1].result()})
    return runs


def drift_figures(cold_path, hot_path, drift):
    """The model's estimates on the hot tables at the tracked and the trained codes."""
    from model import figures, link, tables

    cold, hot = tables.load(cold_path), tables.load(hot_path)
    # both estimates at once, since they end the bench
    with ProcessPoolExecutor(max_workers=2) as pool:
        estimates = {name: pool.submit(figures.estimate_at_codes, hot, drift[f"{codes}_codes"])
                     for name, codes in (("tracked", "tracked"), ("untracked", "trained"))}
        values = {f"drift_{name}_{figure}": value for name, job in estimates.items()
                  for figure, value in job.result().items()}
    values["drift_clock_ps"] = float(np.mean(hot.clock_delay[:, DRIFT_CODE] - cold.clock_delay[:, DRIFT_CODE])) * 1e12
    values["drift_launch_ps"] = (link.compose(hot).launch - link.compose(cold).launch) * 1e12
    values["drift_target"] = figures.TARGET
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/run/logic/bench"))
    parser.add_argument("--tables", help="the model's tables; built at the typical corner without it")
    parser.add_argument("--cold", help="the drift case's cold-high tables; built without it")
    parser.add_argument("--hot", help="the drift case's hot-low tables; built without it")
    parser.add_argument("--words", type=int, default=train.WORDS_PER_POINT, help="words per sweep point")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    os.nice(BENCH_NICE)
    started = time.monotonic()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    given = {"tt": arguments.tables, "cold": arguments.cold, "hot": arguments.hot}
    config = {"words_per_point": arguments.words, "seed": arguments.seed, "tables": None, "cold": None, "hot": None}
    with ProcessPoolExecutor(max_workers=TABLE_BUILDS) as builds:
        tables = start_tables(builds, folder, given)
        runs = run_cases(folder, train.build(folder), config, tables)
        paths = {name: job.result() for name, job in tables.items()}
    reset = reset_test(folder)

    drift = runs["drift"]["drift"]
    estimates = drift_figures(paths["cold"], paths["hot"], drift)
    checks = {}
    for run in runs.values():
        checks.update(run["checks"])
    latency = runs["fifo"]["latency_words"]
    checks["latency_below_discard"] = latency is not None and latency < train.DISCARD_WORDS
    checks["drift_tracked"] = bool(drift["lane_trained"] and drift["tracked_errors"] == 0
                                   and estimates["drift_tracked_ber_upper"] <= estimates["drift_target"])
    for name, passed in checks.items():
        print(f"case_{name} = {int(bool(passed))}")
    for run in ("model", "lanes"):
        for lane, result in enumerate(runs[run]["lanes"]):
            codes = " ".join(f"{name}={result[name]}" for name in train.CODE_NAMES[:7])
            print(f"# {run} lane {lane}: {codes} offset={result['offset']} trained={int(result['trained'])}")
    for lane, result in enumerate(runs["h1"]["lanes"]):
        print(f"# h1 lane {lane}: post_cursor={result['post_cursor_mv']:g} mV h1={result['h1']} "
              f"half_post_cursor={result['h1_ideal']:.2f} trained={int(result['trained'])}")
    for name in ("trained", "tracked"):
        codes = drift[f"{name}_codes"]
        print(f"# drift {name}: " + " ".join(f"{code}={codes[code]}" for code in train.CODE_NAMES[:7]))
    print(f"drift_lane_trained = {int(drift['lane_trained'])}")
    print(f"drift_tracked_errors = {drift['tracked_errors']}")
    print(f"drift_untracked_errors = {drift['untracked_errors']}")
    print(f"drift_delay_steps = {drift['tracked_delay'] - drift['trained_delay']}")
    for name, value in estimates.items():
        print(f"{name} = {value:.6g}")
    for name in ("tracked_timing_ps", "tracked_threshold_mv", "untracked_timing_ps", "untracked_threshold_mv"):
        print(f"drift_{name} = {drift[name]:.4g}")
    print(f"latency_words = {latency if latency is not None else -1}")
    print(f"discard_words = {train.DISCARD_WORDS}")
    print(f"training_host_cycles = {runs['lanes']['host_cycles'] or -1}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"stub_lanes_trained = {runs['lanes']['lanes_trained']}")
    print(f"lanes_trained = {runs['model']['lanes_trained']}")
    print(f"cases = {len(checks)}")
    print(f"failures = {sum(not passed for passed in checks.values())}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"wall_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
