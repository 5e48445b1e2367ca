import copy
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from logic import harness as bench
from logic.harness import CTRL, Harness, Source
from logic.stub import UI_PS, StubLane, pulse

TRAIN_LIMIT_CYCLES = 600_000


def control_word(words_per_point, start=False, track=True, override=False, force_en=0, force_val=0, cal=0,
                 polarity=0):
    return (int(start) | int(override) << 1 | force_en << 2 | force_val << 3 | cal << 4 | polarity << 5
            | int(track) << 6 | (words_per_point & 0xFF) << 8)


def trim_polarity(model):
    """0 where a higher trim code raises the slicer's trip point, as the RTL assumes by default."""
    return 0 if model.offset_mv("hi_a", 63) > model.offset_mv("hi_a", 0) else 1


def stub_lanes(count, seed):
    """Stub lanes with each its own slicer offsets, mid level and clock phase."""
    random = np.random.default_rng(seed)
    lanes = []
    for lane in range(count):
        lanes.append(StubLane(seed=seed * 100 + lane, offsets=random.normal(0.0, 5.0, 4),
                              mid=99.0 + random.normal(0.0, 4.0), clock_ps=random.uniform(-900.0, -300.0)))
    return lanes


def model_lanes(tables_path, count, seed, module=False):
    """Model lanes with each its own noise and jitter, or stub lanes without tables.

    With module set they are the first count lanes of the model's module, each also with its own
    clock skew and slicer offsets.
    """
    if tables_path is None and module:
        raise ValueError("the model's module needs tables, and none were given")
    if tables_path is None:
        return stub_lanes(count, seed)
    from model.tables import load
    tables = load(tables_path)
    if module:
        from model.module import Module
        return Module(tables, seed, lanes=count).lanes
    from model.lane import LaneModel
    return [LaneModel(tables, seed * 100 + lane) for lane in range(count)]


def config():
    with open(os.environ["LOGIC_CONFIG"]) as file:
        return json.load(file)


def save(result):
    with open(os.environ["LOGIC_RESULT"], "w") as file:
        json.dump(result, file, indent=1)


async def lane_result(harness, lane):
    codes = await harness.trained_codes(lane)
    status = await harness.status(lane)
    outputs = harness.codes[lane]
    result = dict(codes)
    result.update({name: outputs[name] for name in ("cal", "force_en", "force_val")})
    result.update({name: status[name] for name in ("done", "fail", "cal_fail", "timeout", "lock", "state")})
    result["gray_delay"] = outputs["delay"]
    return result


@cocotb.test()
async def train(dut):
    settings = config()
    lanes = settings["lanes"]
    models = model_lanes(settings["tables"], lanes, settings["seed"], settings.get("module", False))
    harness = Harness(dut, models)
    await harness.start()
    cocotb.start_soon(harness.drive())
    for lane in range(lanes):
        await harness.write(lane, CTRL, control_word(settings["words_per_point"], start=True, track=False,
                                                     polarity=trim_polarity(models[lane])))
    waited = await harness.wait_finished(range(lanes), TRAIN_LIMIT_CYCLES)
    results = [await lane_result(harness, lane) for lane in range(lanes)]
    harness.running = False
    save({"lanes": results, "host_cycles": waited, "batches": harness.batches})


# cases of the logic bench

TRACK_CYCLES = 8_000
PAUSE_CYCLES = 2_000
# the lane moves from the cold to the hot tables in DRIFT_STEPS equal steps over DRIFT_CYCLES, slow
# against tracking's one delay step a burst, and then tracks on the hot tables for SETTLE_CYCLES
DRIFT_CYCLES = 160_000
DRIFT_STEPS = 40
SETTLE_CYCLES = 20_000
BAND_CODE = 68
PRBS_PERIOD = 127
# each edge of the passing h1 codes is found to one code, and the lower of two middles is taken
H1_TOLERANCE = 2.0


async def pause_tracking(harness, lanes, words, polarities=None):
    """Tracking held at the centre codes, because a lane drives a probe's codes during a burst."""
    for lane in lanes:
        polarity = 0 if polarities is None else polarities[lane]
        await harness.write(lane, CTRL, control_word(words, track=False, polarity=polarity))
    await Timer(PAUSE_CYCLES * bench.HOST_PERIOD_PS, unit="ps")


def codes_for(result):
    codes = {name: result[name] for name in ("delay", "h1", "ref", "trim_hi_a", "trim_lo_a", "trim_hi_b", "trim_lo_b")}
    codes.update(cal=0, force_en=0, force_val=0)
    return codes


def stream_errors(model, codes, bits=16384, seed=7):
    """Decision errors of a copy of the lane at fixed codes, over a PRBS7 stream at the best bit lag.

    Every lag of one PRBS7 period is tried, because the model's latency grows with its pulse's reach.
    """
    # tables stay shared, and only the lane's own state arrays are copied
    lane = copy.copy(model)
    for name, value in vars(model).items():
        if isinstance(value, np.ndarray):
            setattr(lane, name, value.copy())
    lane.random = np.random.default_rng(seed)
    sent = Source().take(bits)
    decisions = lane.run(codes, sent)
    return min(int(np.count_nonzero(decisions[lag:] != sent[:bits - lag])) for lag in range(PRBS_PERIOD))


def eye_run(model, codes):
    """The error-free run of delay codes around the trained one, at the other trained codes."""
    trial = dict(codes)
    clean = []
    for delay in range(128):
        trial["delay"] = delay
        clean.append(stream_errors(model, trial, bits=2048) == 0)
    low = high = codes["delay"]
    if not clean[low]:
        return None
    while low > 0 and clean[low - 1]:
        low -= 1
    while high < 127 and clean[high + 1]:
        high += 1
    return low, high


def centred(model, result):
    """Whether the delay lies in the middle half of the error-free run around it, and that run."""
    run = eye_run(model, codes_for(result))
    if run is None:
        return False, None
    low, high = run
    tolerance = max(3.0, (high - low) / 4)
    return abs(result["delay"] - (low + high) / 2) <= tolerance and low > 0 and high < 127, run


def h1_ideal(model, codes):
    """The h1 code whose tap equals the stub's first post-cursor at the trained sampling instant."""
    tau, _ = model.sample_time(codes["delay"])
    # a bit moves the level by half the pulse either way, and code 0 lies half a step below zero
    post = pulse(model, tau + UI_PS) / 2
    return post / model.h1_step + 0.5


def trained(result):
    return bool(result["done"] and not result["fail"] and result["lock"])


@cocotb.test()
async def lanes(dut):
    """Sixteen lanes train, among them an eye across code 0, a start in the closed eye, a mid level
    40 mV below Vref and an eye split by a band that short sweep points often read clean."""
    settings = config()
    models = stub_lanes(16, settings["seed"])
    models[1].clock_ps = -70.0
    models[2].clock_ps = -685.0
    models[3].mid = 59.0
    # an eye of about 70 codes with its middle code wrong once in 100 bits
    models[4].clock_ps = -600.0
    models[4].delay_step = 8.0
    models[4].band_code = BAND_CODE
    harness = Harness(dut, models)
    await harness.start()
    cocotb.start_soon(harness.drive())
    for lane in range(16):
        await harness.write(lane, CTRL, control_word(settings["words_per_point"], start=True))
    waited = await harness.wait_finished(range(16), TRAIN_LIMIT_CYCLES)
    await Timer(TRACK_CYCLES * bench.HOST_PERIOD_PS, unit="ps")
    await pause_tracking(harness, range(16), settings["words_per_point"])
    results = [await lane_result(harness, lane) for lane in range(16)]
    harness.running = False

    report = {"host_cycles": waited, "lanes": results, "checks": {}}
    checks = report["checks"]
    for lane, (model, result) in enumerate(zip(models, results)):
        ok, run = centred(model, result)
        result["eye_run"] = run
        result["centred"] = ok
        result["gray_ok"] = result["gray_delay"] == result["delay"]
        _, result["threshold_error_mv"] = model.margins(codes_for(result))
        result["h1_ideal"] = h1_ideal(model, codes_for(result))
        result["trained"] = trained(result) and ok and result["gray_ok"]
    report["lanes_trained"] = sum(result["trained"] for result in results)
    checks["sixteen_lanes"] = report["lanes_trained"] == 16
    checks["h1_centred"] = all(result["trained"] and abs(result["h1"] - result["h1_ideal"]) <= H1_TOLERANCE
                               for result in results)
    checks["eye_across_code_0"] = results[1]["trained"] and results[1]["eye_run"][0] > 0
    checks["closed_start"] = results[2]["trained"]
    checks["mid_level_40mv"] = results[3]["trained"] and abs(results[3]["threshold_error_mv"]) < 5.0
    split = results[4]
    checks["split_eye"] = split["trained"] and not split["eye_run"][0] <= BAND_CODE <= split["eye_run"][1]
    save(report)


# first post-cursors of the h1 case, in mV, on a main pulse narrow enough to add nothing at one UI
POST_CURSORS_MV = (1.0, 2.0, 4.0, 7.0, 10.0, 14.0, 19.0, 25.0)
NARROW_WIDTH_PS = 0.4 * UI_PS
H1_CASE_TOLERANCE = 1.0
# a last lane whose eye is so tall that DFE code 31 still passes, with Vref above its mid level
TALL_EYE = {"h0": 240.0, "post_cursor": 10.0, "mid": 95.0}


@cocotb.test()
async def h1(dut):
    """Lanes whose first post-cursor runs from 1 to 25 mV, and one whose eye is taller than the DAC's
    range, train h1 to within one code of half of it."""
    settings = config()
    models = stub_lanes(len(POST_CURSORS_MV) + 1, settings["seed"] + 2)
    for lane, post_cursor in zip(models, POST_CURSORS_MV + (TALL_EYE["post_cursor"],)):
        lane.post_cursor = post_cursor
        lane.tail_cursor = 0.0
        lane.main_width = NARROW_WIDTH_PS
    models[-1].h0 = TALL_EYE["h0"]
    models[-1].mid = TALL_EYE["mid"]
    harness = Harness(dut, models)
    await harness.start()
    cocotb.start_soon(harness.drive())
    for lane in range(len(models)):
        await harness.write(lane, CTRL, control_word(settings["words_per_point"], start=True, track=False))
    waited = await harness.wait_finished(range(len(models)), TRAIN_LIMIT_CYCLES)
    results = [await lane_result(harness, lane) for lane in range(len(models))]
    harness.running = False
    for model_lane, result, post_cursor in zip(models, results, POST_CURSORS_MV + (TALL_EYE["post_cursor"],)):
        result["post_cursor_mv"] = post_cursor
        result["h1_ideal"] = h1_ideal(model_lane, codes_for(result))
        result["trained"] = trained(result)
    checks = {"h1_post_cursors": all(result["trained"] and abs(result["h1"] - result["h1_ideal"]) <= H1_CASE_TOLERANCE
                                     for result in results)}
    save({"host_cycles": waited, "lanes": results, "checks": checks})


@cocotb.test()
async def model(dut):
    """Sixteen lanes of the model's module train, each with its own noise, jitter, skew and offsets."""
    settings = config()
    models = model_lanes(settings["tables"], 16, settings["seed"], module=True)
    harness = Harness(dut, models)
    await harness.start()
    cocotb.start_soon(harness.drive())
    for lane in range(16):
        await harness.write(lane, CTRL, control_word(settings["words_per_point"], start=True,
                                                     polarity=trim_polarity(models[lane])))
    waited = await harness.wait_finished(range(16), TRAIN_LIMIT_CYCLES)
    await Timer(TRACK_CYCLES * bench.HOST_PERIOD_PS, unit="ps")
    await pause_tracking(harness, range(16), settings["words_per_point"], [trim_polarity(lane) for lane in models])
    results = [await lane_result(harness, lane) for lane in range(16)]
    harness.running = False
    for model_lane, result in zip(models, results):
        ok, run = centred(model_lane, result) if trained(result) else (False, None)
        result["eye_run"] = run
        result["centred"] = ok
        result["gray_ok"] = result["gray_delay"] == result["delay"]
        result["trained"] = trained(result) and ok and result["gray_ok"]
    lanes_trained = sum(result["trained"] for result in results)
    save({"host_cycles": waited, "lanes": results, "lanes_trained": lanes_trained,
          "checks": {"sixteen_lanes_model": lanes_trained == 16}})


@cocotb.test()
async def faults(dut):
    """Calibration beyond and just inside the trim range, an idle line, a stuck-high line and a lost
    forwarded clock."""
    settings = config()
    models = stub_lanes(6, settings["seed"] + 1)
    step = models[0].trim_step
    models[0].offsets = np.array([37.0 * step, 0.0, 0.0, -37.0 * step])
    models[5].offsets = np.array([30.6 * step, 0.0, 0.0, -30.6 * step])
    sources = [Source(start=11 * lane) for lane in range(16)]
    sources[1] = Source("idle")
    sources[2] = Source("high")
    harness = Harness(dut, models, sources=sources, own_clocks=[3])
    await harness.start()
    cocotb.start_soon(harness.drive())
    words = settings["words_per_point"]
    for lane in range(6):
        await harness.write(lane, CTRL, control_word(words, start=True))
    report = {"checks": {}}
    checks = report["checks"]

    # lost forwarded clock during the sweep
    await Timer(100_000_000, unit="ps")
    harness.stop_lane_clock(3)
    await Timer(20_000_000, unit="ps")
    stopped = await harness.status(3)
    stopped_codes = await harness.trained_codes(3)
    report["stopped"] = {"status": stopped, "codes": stopped_codes}
    await harness.start_lane_clock(3)
    await Timer(5_000_000, unit="ps")
    await harness.write(3, CTRL, control_word(words, start=True))

    await harness.wait_finished(range(6), TRAIN_LIMIT_CYCLES)
    await pause_tracking(harness, range(6), words)
    results = [await lane_result(harness, lane) for lane in range(6)]
    harness.running = False
    report["lanes"] = results

    beyond = results[0]
    checks["cal_beyond_range"] = bool(beyond["fail"] and beyond["cal_fail"] == 0b1001 and not beyond["lock"])
    checks["idle_line"] = bool(results[1]["fail"] and not results[1]["lock"] and not results[1]["done"])
    checks["stuck_high_line"] = bool(results[2]["fail"] and not results[2]["lock"] and not results[2]["done"])
    checks["clock_stopped"] = bool(stopped["fail"] and stopped["timeout"] and not stopped["clock_present"]
                                   and stopped["state"] == "fail" and trained(results[3]))
    inside = results[5]
    ideal = [32 - offset / step for offset in models[5].offsets]
    calibrated = harness.calibrated[5]
    inside["trim_error"] = None if calibrated is None else max(abs(calibrated[name] - target) for name, target in
                                                               zip(bench.TRIM_NAMES, ideal))
    checks["trim_just_inside"] = bool(inside["cal_fail"] == 0 and calibrated is not None
                                      and inside["trim_error"] <= 1.0)
    save(report)


@cocotb.test()
async def drift(dut):
    """A model lane trained on the cold tables and moved to the hot ones while it tracks."""
    from model.lane import LaneModel
    from model.tables import Tables, blend, load

    settings = config()
    cold, hot = load(settings["cold"]), load(settings["hot"])
    drifting = settings.get("drift_fields")

    def conditions(weight):
        # fields left out of drift_fields stay at the cold end
        blended = blend(cold, hot, weight)
        if drifting is None:
            return blended
        fields = {name: (blended if name in drifting else cold).fields[name] for name in cold.fields}
        return Tables(blended.far_corner, blended.near_corner, **fields)

    end = conditions(1.0)
    lane = LaneModel(cold, settings["seed"] * 100, later=[hot, end])
    words = settings["words_per_point"]
    polarity = trim_polarity(lane)
    harness = Harness(dut, [lane] + [None] * 15)
    await harness.start()
    cocotb.start_soon(harness.drive())
    bursts = []
    cocotb.start_soon(record_bursts(dut, 0, bursts, harness))
    await harness.write(0, CTRL, control_word(words, start=True, polarity=polarity))
    waited = await harness.wait_finished([0], TRAIN_LIMIT_CYCLES)
    await pause_tracking(harness, [0], words, [polarity])
    trained_result = await lane_result(harness, 0)
    await harness.write(0, CTRL, control_word(words, polarity=polarity))
    # tables fields interpolated between the ends, so the clock path moves a fraction of a code a step
    for step in range(1, DRIFT_STEPS + 1):
        await Timer(DRIFT_CYCLES * bench.HOST_PERIOD_PS // DRIFT_STEPS, unit="ps")
        lane.move(conditions(step / DRIFT_STEPS))
        harness.drift_step = step
    lane.move(end)
    await Timer(SETTLE_CYCLES * bench.HOST_PERIOD_PS, unit="ps")
    await pause_tracking(harness, [0], words, [polarity])
    tracked_result = await lane_result(harness, 0)
    harness.running = False

    tracked, untracked = codes_for(tracked_result), codes_for(trained_result)
    report = {"host_cycles": waited, "trained": trained_result, "tracked": tracked_result, "bursts": bursts,
              "checks": {}}
    report["drift"] = {
        "trained_codes": untracked,
        "tracked_codes": tracked,
        "tracked_errors": stream_errors(lane, tracked, bits=65536),
        "untracked_errors": stream_errors(lane, untracked, bits=65536),
        "tracked_timing_ps": lane.margins(tracked)[0],
        "tracked_threshold_mv": lane.margins(tracked)[1],
        "untracked_timing_ps": lane.margins(untracked)[0],
        "untracked_threshold_mv": lane.margins(untracked)[1],
        "trained_delay": untracked["delay"],
        "tracked_delay": tracked["delay"],
        "lane_trained": trained(trained_result) and trained(tracked_result),
    }
    save(report)


CHECK_LANES = 2


@cocotb.test()
async def check(dut):
    """A short check of the RTL: two behavioural lanes train centred, and each drives the delay it reports."""
    settings = config()
    models = stub_lanes(CHECK_LANES, settings["seed"])
    harness = Harness(dut, models)
    await harness.start()
    cocotb.start_soon(harness.drive())
    for lane in range(CHECK_LANES):
        await harness.write(lane, CTRL, control_word(settings["words_per_point"], start=True, track=False))
    waited = await harness.wait_finished(range(CHECK_LANES), TRAIN_LIMIT_CYCLES)
    results = [await lane_result(harness, lane) for lane in range(CHECK_LANES)]
    harness.running = False
    for model_lane, result in zip(models, results):
        ok, run = centred(model_lane, result) if trained(result) else (False, None)
        result["eye_run"] = run
        result["gray_ok"] = result["gray_delay"] == result["delay"]
        result["trained"] = trained(result) and ok and result["gray_ok"]
    save({"host_cycles": waited, "lanes": results,
          "checks": {"check_lanes": all(result["trained"] for result in results)}})


class Passthrough:
    """A lane whose decisions are the bits sent, for the FIFO."""

    def run(self, codes, sent):
        return np.asarray(sent, np.uint8)


@cocotb.test()
async def fifo(dut):
    """Every lane on its own clock phase: no word lost or repeated; then the latency of a code change."""
    harness = Harness(dut, [Passthrough() for _ in range(16)], own_clocks=range(16))
    await harness.start()
    cocotb.start_soon(harness.drive())
    await Timer(2_000_000, unit="ps")
    counts = []
    for lane in range(16):
        await harness.write(lane, CTRL, control_word(4))
        counts.append((await harness.read(lane, bench.WORDS), get_sim_time("ns")))
    await Timer(20_000_000, unit="ps")
    lanes_report = []
    for lane in range(16):
        errors = await harness.read(lane, bench.ERRORS)
        words = await harness.read(lane, bench.WORDS)
        # one word a host cycle between the two reads of WORDS
        expected = round((get_sim_time("ns") - counts[lane][1]) / (bench.HOST_PERIOD_PS / 1000))
        fifo_state = await harness.read(lane, bench.FIFO)
        lanes_report.append({"phase_ps": harness.phases_ps[lane], "errors": errors, "expected": expected,
                             "words": (words - counts[lane][0]) % 65536, "overflow": fifo_state >> 4 & 1,
                             "level": fifo_state & 0xF})
    lost = [abs(entry["words"] - entry["expected"]) > 1 or entry["errors"] or entry["overflow"]
            for entry in lanes_report]
    report = {"lanes": lanes_report, "checks": {"fifo_phases": not any(lost)}}

    # code-change latency at the checker
    harness.models[0] = StubLane(seed=3)
    await harness.write(0, bench.TRIM0, 0 | 63 << 8)
    await harness.write(0, bench.TRIM1, 0 | 63 << 8)
    ones = control_word(4, override=True, force_en=1, force_val=1, cal=1)
    zeros = control_word(4, override=True, force_en=1, force_val=0, cal=1)
    await harness.write(0, CTRL, ones)
    await Timer(1_000_000, unit="ps")
    checked = dut.logic_top.lanes[0].lane_logic.checked_word
    await harness.write(0, CTRL, zeros)
    latency = None
    for cycle in range(200):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(checked.value) == 0:
            latency = cycle
            break
    harness.running = False
    report["latency_words"] = latency
    save(report)


TRACK_STATE, LOCK_STATE = bench.STATES.index("track"), bench.STATES.index("lock")
BURST_REGISTERS = ("errors_early", "errors_late", "errors_low", "errors_high", "errors_h1_low", "errors_h1_high",
                   "delay_centre", "early_probe", "late_probe", "h1_pick", "h1_high_probe")
SIGNED_REGISTERS = ("offset_centre", "low_probe", "high_probe", "h1_low_probe")


async def record_bursts(dut, lane, bursts, harness=None):
    """Error counts at the probes of each tracking burst, and the centre codes it leaves."""
    sequencer = dut.logic_top.lanes[lane].lane_logic.sequencer
    previous = int(sequencer.state.value)
    while True:
        await sequencer.state.value_change
        state = int(sequencer.state.value)
        if previous == TRACK_STATE and state == LOCK_STATE:
            burst = {name: int(getattr(sequencer, name).value) for name in BURST_REGISTERS
                     if hasattr(sequencer, name)}
            for name in SIGNED_REGISTERS:
                if hasattr(sequencer, name):
                    value = int(getattr(sequencer, name).value)
                    burst[name] = value - 256 if value & 0x80 else value
            burst["time_us"] = get_sim_time("us")
            burst["drift_step"] = getattr(harness, "drift_step", 0)
            bursts.append(burst)
        previous = state


async def record_measurements(dut, lane, points):
    """State, codes and errors of one lane at the end of each of its measurements."""
    sequencer = dut.logic_top.lanes[lane].lane_logic.sequencer
    measuring = 0
    while True:
        await RisingEdge(dut.clk)
        now = int(sequencer.measuring.value)
        if measuring and not now:
            offset = int(sequencer.offset.value)
            points.append({"state": int(sequencer.state.value), "step": int(sequencer.step.value),
                           "delay": int(sequencer.delay.value), "h1": int(sequencer.h1.value),
                           "ref": int(sequencer.reference.value),
                           "offset": offset - 256 if offset & 0x80 else offset,
                           "errors": int(sequencer.error_sum.value)})
        measuring = now


@cocotb.test()
async def trace(dut):
    """One lane trained with the errors of every sweep point recorded."""
    settings = config()
    # lane n of the model case, with its seed and its PRBS start
    lane = settings.get("lane", 0)
    models = model_lanes(settings["tables"], lane + 1, settings["seed"])
    models[:lane] = [None] * lane
    harness = Harness(dut, models)
    await harness.start()
    cocotb.start_soon(harness.drive())
    points = []
    cocotb.start_soon(record_measurements(dut, lane, points))
    await harness.write(lane, CTRL, control_word(settings["words_per_point"], start=True, track=False,
                                                 polarity=trim_polarity(models[lane])))
    await harness.wait_finished([lane], TRAIN_LIMIT_CYCLES)
    result = await lane_result(harness, lane)
    harness.running = False
    save({"lane": result, "points": points})
