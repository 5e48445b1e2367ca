import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from logic.stub import prbs7

LANES = 16
HOST_PERIOD_PS = 10000
LANE_PERIOD_PS = 5000
CYCLES_PER_BATCH = 8
BATCH_PS = CYCLES_PER_BATCH * HOST_PERIOD_PS // 2
COMMON_PHASE_PS = 1650

CTRL, STATUS, FIFO, TRIM0, TRIM1, CODES0, CODES1, ERRORS, WORDS = range(9)
TRIM_NAMES = ["trim_hi_a", "trim_lo_a", "trim_hi_b", "trim_lo_b"]
STATES = ["idle", "cal", "ref", "sweep", "centre", "lock", "track", "fail", "h1"]


def gray_to_binary(value):
    result = value
    shift = value >> 1
    while shift:
        result ^= shift
        shift >>= 1
    return result


def field(value, lane, width):
    return (value >> (lane * width)) & ((1 << width) - 1)


class Source:
    """Bits the far end sends on one lane: PRBS7 from a lane's own start, or a line held at 0 or 1."""

    def __init__(self, kind="prbs", start=0):
        self.kind = kind
        self.pattern = np.roll(prbs7(127), -start)
        self.position = 0
        # the pattern repeated past a batch, so that a batch is one slice from any position
        self.repeated = np.resize(self.pattern, 127 + 8 * CYCLES_PER_BATCH)

    def take(self, count):
        if self.kind == "idle":
            return np.zeros(count, np.uint8)
        if self.kind == "high":
            return np.ones(count, np.uint8)
        if self.position + count <= len(self.repeated):
            bits = self.repeated[self.position:self.position + count].copy()
        else:
            bits = self.pattern[(self.position + np.arange(count)) % 127]
        self.position = (self.position + count) % 127
        return bits


class Harness:
    def __init__(self, dut, models, sources=None, own_clocks=(), phases_ps=None):
        self.dut = dut
        self.models = list(models) + [None] * (LANES - len(models))
        self.sources = sources or [Source(start=11 * lane) for lane in range(LANES)]
        # every lane clock lies strictly inside the 5 ns that each dout value is held
        self.phases_ps = phases_ps or [150 + 300 * lane for lane in range(LANES)]
        self.clocks = [None] * LANES
        self.selected = sum(1 << lane for lane in own_clocks)
        self.codes = [None] * LANES
        self.calibrated = [None] * LANES
        self.batches = 0
        self.running = True
        # each lane's codes word as last read
        self.words = np.full(LANES, -1, np.int64)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.batch_words.value = 0
        dut.batch_toggle.value = 0
        dut.bus_lane.value = 0
        dut.bus_address.value = 0
        dut.bus_write.value = 0
        dut.bus_write_data.value = 0
        dut.lane_select.value = self.selected
        for lane in range(LANES):
            getattr(dut, f"lane_clk_{lane}").value = 0
        Clock(dut.clk, HOST_PERIOD_PS, unit="ps").start(start_high=False)
        await RisingEdge(dut.clk)
        await Timer(COMMON_PHASE_PS, unit="ps")
        Clock(dut.lane_clk_common, LANE_PERIOD_PS, unit="ps").start(start_high=True)
        for lane in range(LANES):
            if self.selected >> lane & 1:
                await self.start_lane_clock(lane)
        for _ in range(5):
            await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        for _ in range(5):
            await RisingEdge(dut.clk)

    async def start_lane_clock(self, lane):
        # aligned to the host clock's rising edge, then shifted by the lane's phase
        await RisingEdge(self.dut.clk)
        clock = Clock(getattr(self.dut, f"lane_clk_{lane}"), LANE_PERIOD_PS, unit="ps")
        phase = self.phases_ps[lane]
        if phase:
            await Timer(phase, unit="ps")
        clock.start(start_high=True)
        self.clocks[lane] = clock

    def stop_lane_clock(self, lane):
        self.clocks[lane].stop()
        getattr(self.dut, f"lane_clk_{lane}").value = 0
        self.clocks[lane] = None

    # register bus
    async def write(self, lane, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.bus_lane.value = lane
        dut.bus_address.value = address
        dut.bus_write_data.value = value
        dut.bus_write.value = 1
        await FallingEdge(dut.clk)
        dut.bus_write.value = 0

    async def read(self, lane, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.bus_lane.value = lane
        dut.bus_address.value = address
        await RisingEdge(dut.clk)
        await ReadOnly()
        return int(dut.bus_read_data.value)

    async def status(self, lane):
        value = await self.read(lane, STATUS)
        return {
            "state": STATES[value & 0xF] if (value & 0xF) < len(STATES) else str(value & 0xF),
            "done": (value >> 4) & 1,
            "fail": (value >> 5) & 1,
            "timeout": (value >> 6) & 1,
            "lock": (value >> 7) & 1,
            "clock_present": (value >> 8) & 1,
            "cal_fail": (value >> 9) & 0xF,
        }

    async def trained_codes(self, lane):
        trim0 = await self.read(lane, TRIM0)
        trim1 = await self.read(lane, TRIM1)
        codes0 = await self.read(lane, CODES0)
        codes1 = await self.read(lane, CODES1)
        offset = codes1 & 0x7F
        return {
            "delay": codes0 & 0x7F,
            "h1": (codes0 >> 8) & 0x1F,
            "ref": (codes0 >> 13) & 0x7,
            "trim_hi_a": trim0 & 0x3F,
            "trim_lo_a": (trim0 >> 8) & 0x3F,
            "trim_hi_b": trim1 & 0x3F,
            "trim_lo_b": (trim1 >> 8) & 0x3F,
            "offset": offset - 128 if offset & 0x40 else offset,
        }

    def read_codes(self):
        """Each lane's codes from its 64-bit word of lane_codes, decoded again where the word changed."""
        value = int(self.dut.lane_codes.value)
        words = np.frombuffer(value.to_bytes(8 * LANES, "little"), dtype="<i8")
        for lane in np.flatnonzero(words != self.words):
            word = int(words[lane])
            trim = (word >> 24) & 0xFFFFFF
            previous = self.codes[lane]
            self.codes[lane] = {
                "delay": gray_to_binary(word & 0x7F),
                "h1": (word >> 8) & 0x1F,
                "ref": (word >> 16) & 0x7,
                "trim_hi_a": trim & 0x3F,
                "trim_lo_a": (trim >> 6) & 0x3F,
                "trim_hi_b": (trim >> 12) & 0x3F,
                "trim_lo_b": (trim >> 18) & 0x3F,
                "cal": (word >> 48) & 1,
                "force_en": (word >> 49) & 1,
                "force_val": (word >> 50) & 1,
            }
            # trims as calibration leaves them, before any common offset
            if previous is not None and previous["cal"] and not self.codes[lane]["cal"]:
                self.calibrated[lane] = {name: self.codes[lane][name] for name in TRIM_NAMES}
        self.words = words

    async def drive(self):
        """Each 5 ns, one byte of decisions a lane; the models run once a batch of cycles.

        The bench top starts a batch on the rising edge of clk after it is handed over, and the
        codes for the next are read on the falling edge that ends it.
        """
        dut = self.dut
        bits_per_batch = 8 * CYCLES_PER_BATCH
        toggle = 0
        while self.running:
            self.read_codes()
            frame = np.zeros((LANES, bits_per_batch), np.uint8)
            for lane, model in enumerate(self.models):
                if model is not None:
                    frame[lane] = model.run(self.codes[lane], self.sources[lane].take(bits_per_batch))
            packed = np.packbits(frame.reshape(LANES, CYCLES_PER_BATCH, 8), axis=2, bitorder="little")
            # word w of a batch in bits 128 w up, lane n's byte in bits 8 n up of its word
            words = packed.reshape(LANES, CYCLES_PER_BATCH).T
            dut.batch_words.value = int.from_bytes(words.tobytes(), "little")
            toggle ^= 1
            dut.batch_toggle.value = toggle
            self.batches += 1
            # each timer ends between edges, so that the edge after it ends the batch
            if self.batches > 1:
                await Timer(BATCH_PS - HOST_PERIOD_PS // 4, unit="ps")
            else:
                await RisingEdge(dut.clk)
                await Timer(BATCH_PS - 3 * HOST_PERIOD_PS // 4, unit="ps")
            await FallingEdge(dut.clk)

    async def wait_finished(self, lanes, limit_cycles, poll_cycles=2000):
        """Host cycles until every lane in lanes is done or failed; None past the limit."""
        dut = self.dut
        waited = 0
        mask = sum(1 << lane for lane in lanes)
        while waited < limit_cycles:
            await Timer(poll_cycles * HOST_PERIOD_PS, unit="ps")
            waited += poll_cycles
            finished = int(dut.done.value) | int(dut.fail.value)
            if finished & mask == mask:
                return waited
        return None
