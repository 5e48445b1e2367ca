"""Training of the lanes by the RTL in Verilator, each lane's loop closed around a lane model."""

import argparse
import json
import os
import sys
from pathlib import Path

import cocotb_tools.runner
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["reset_sync", "rx_gearbox", "rx_fifo", "rx_clock_monitor", "prbs7_generator", "prbs7_checker",
           "rx_sequencer", "rx_lane", "rx_registers", "rx_logic"]
BUILD_JOBS = 2
WORDS_PER_POINT = 4
DISCARD_WORDS = 16
CODE_NAMES = ["delay", "h1", "ref", "trim_hi_a", "trim_lo_a", "trim_hi_b", "trim_lo_b", "cal", "force_en", "force_val"]


def rtl_sources():
    return [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]


def build(folder):
    """Verilator build of bench_top under folder/verilator."""
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = get_runner("verilator")
    # the runner makes every signal public, and the bench's control file names the few it reads
    runner.build(sources=rtl_sources() + [ROOT / "logic" / "bench_top.sv"], hdl_toplevel="bench_top",
                 build_dir=Path(folder) / "verilator",
                 build_args=["-Wno-fatal", "--x-assign", "0", "--x-initial", "0", "--no-public-flat-rw",
                             str(ROOT / "logic" / "bench_top.vlt")],
                 timescale=("1ps", "1ps"), log_file=Path(folder) / "verilator_build.log")
    return runner


def simulate(runner, folder, testcase, config):
    """Runs one cocotb test of logic.testbench with config, and returns what it wrote."""
    folder = Path(folder).resolve()
    config_path = folder / f"{testcase}_config.json"
    result_path = folder / f"{testcase}_result.json"
    config_path.write_text(json.dumps(config))
    if result_path.exists():
        result_path.unlink()
    environment = {"LOGIC_CONFIG": str(config_path), "LOGIC_RESULT": str(result_path),
                   "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    runner.test(test_module="logic.testbench", hdl_toplevel="bench_top", hdl_toplevel_lang="verilog", testcase=testcase,
                build_dir=folder / "verilator", test_dir=folder, extra_env=environment,
                results_xml=str(folder / f"{testcase}_results.xml"), log_file=folder / f"{testcase}.log")
    if not result_path.exists():
        raise RuntimeError(f"the {testcase} simulation wrote no result; see {folder / (testcase + '.log')}")
    return json.loads(result_path.read_text())


def train(tables_path, lanes, folder, words_per_point=WORDS_PER_POINT, seed=1, module=False):
    """Codes of each lane trained by the RTL around LaneModel, with done, fail and cal_fail.

    tables_path None closes the loops on the logic's own stub lane in place of the model. With
    module set the lanes are those of model.module, each with its own skew and slicer offsets.
    """
    if not 1 <= lanes <= 16:
        raise ValueError(f"lanes must be 1 to 16, not {lanes}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if tables_path is not None:
        tables_path = str(Path(tables_path).resolve())
        if not Path(tables_path).is_file():
            raise FileNotFoundError(f"no tables file {tables_path}")
    runner = build(folder)
    config = {"tables": tables_path, "lanes": lanes, "words_per_point": words_per_point, "seed": seed,
              "module": module}
    result = simulate(runner, folder, "train", config)
    if len(result["lanes"]) != lanes:
        raise RuntimeError(f"training returned {len(result['lanes'])} lanes, not {lanes}")
    return result["lanes"]


def corner_tables(corner, folder):
    """Tables of the model built at one corner in folder, from the netlisted cells."""
    from model import tables
    from simulation import lane, spice

    folder = Path(folder).resolve() / f"tables-{corner}"
    header, netlist = spice.setup(folder, corner, lane.CELLS)
    path = folder / "tables.npz"
    tables.build(corner, folder, header, netlist)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--tables", help="tables file from model.tables")
    source.add_argument("--corner", help="builds the model's tables at this corner first")
    source.add_argument("--stub", action="store_true", help="the logic's own stub lane in place of the model")
    parser.add_argument("--lanes", type=int, default=1)
    parser.add_argument("--folder", default="build/run/logic/train")
    parser.add_argument("--words", type=int, default=WORDS_PER_POINT, help="words per sweep point")
    arguments = parser.parse_args()
    tables_path = arguments.tables
    if arguments.corner:
        tables_path = corner_tables(arguments.corner, arguments.folder)
    drawn = None
    if not arguments.stub:
        from model.module import Module
        from model.tables import load
        drawn = Module(load(tables_path), lanes=arguments.lanes)
    results = train(None if arguments.stub else tables_path, arguments.lanes, arguments.folder, arguments.words,
                    module=not arguments.stub)
    trained = 0
    for lane, result in enumerate(results):
        if drawn is not None:
            print(f"lane{lane}_skew_ps = {drawn.skews[lane] * 1e12:.1f}")
            print(f"lane{lane}_offsets_mv = " + " ".join(f"{value * 1e3:.1f}" for value in drawn.offsets[lane]))
        for name in CODE_NAMES + ["done", "fail", "cal_fail"]:
            print(f"lane{lane}_{name} = {result[name]}")
        trained += result["done"] and not result["fail"]
    print(f"lanes_trained = {trained}")
    return 0 if trained == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
