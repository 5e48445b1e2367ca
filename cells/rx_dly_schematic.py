"""Writes cells/rx_dly.sch, the switched-load delay line, as a flat xschem leaf schematic."""
import argparse
import math

import xschem_sheet


def ruler_bit(position, bits=7):
    # position 1..127 along the line; odd positions belong to the top bit, so every carry
    # swaps loads that sit side by side and an edge in flight never sees more than one unit of error
    trailing = (position & -position).bit_length() - 1
    return bits - 1 - trailing


def split_groups(count, single):
    for bit in sorted(count, reverse=True):
        if single:
            for index in range(count[bit]):
                yield bit, 1, f"_{index}"
        else:
            yield bit, count[bit], ""


class Sheet(xschem_sheet.Sheet):
    def __init__(self):
        super().__init__("rx_dly_schematic.py", 12)
        self.latch_p = 0.84

    def inverter(self, name, input_net, output_net, n_width, p_width, note="", length=0.15):
        self.mos("p", f"P{name}", output_net, input_net, "vdd", "vdd", p_width, length, note)
        self.mos("n", f"N{name}", output_net, input_net, "vss", "vss", n_width, length, note and "")

    def flop(self, name, data, output, note=""):
        # clocked-inverter master and slave, output on the slave's dynamic node; the register
        # clock runs every cycle, so the dynamic nodes are refreshed long before they leak
        self.latch(f"{name}_master", data, f"{name}_master", "clock", "clock_bar", note)
        self.latch(f"{name}_slave", f"{name}_master", output, "clock_bar", "clock")

    def latch(self, name, data, output, low, high, note=""):
        # clocked inverter, transparent while low is low and high is high
        self.mos("p", f"P{name}_data", f"{name}_pull_up", data, "vdd", "vdd", self.latch_p, note=note)
        self.mos("p", f"P{name}_clock", output, low, f"{name}_pull_up", "vdd", self.latch_p)
        self.mos("n", f"N{name}_clock", output, high, f"{name}_pull_down", "vss", 0.42)
        self.mos("n", f"N{name}_data", f"{name}_pull_down", data, "vss", "vss", 0.42)

    def gate(self, name, output, data, on_high, on_low, note=""):
        # transmission gate, on while on_high is high and on_low is low
        self.mos("n", f"N{name}", output, on_high, data, "vss", 0.64, note=note)
        self.mos("p", f"P{name}", output, on_low, data, "vdd", 1.28)

def build(args):
    sheet = Sheet()
    sheet.latch_p = args.latch_p
    ports = [("ipin", "cka_in"), ("ipin", "ckb_in")] + [("ipin", f"code{bit}") for bit in range(6, -1, -1)]
    ports += [("opin", n) for n in ("clka", "clkb", "clka_d", "clkb_d")] + [("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, index, net)

    stages = args.stages
    units = (1 << 7) - 1
    # consecutive positions to each stage, so that on every stage a bit's units and the
    # units of all lower bits differ by at most one and a carry keeps each stage's load
    counts = [dict() for _ in range(stages)]
    for position in range(1, units + 1):
        bit = ruler_bit(position)
        stage = (position - 1) * stages // units
        counts[stage][bit] = counts[stage].get(bit, 0) + 1
    groups = [(stage + 1, count) for stage, count in enumerate(counts)]
    # register clocks, one from each input so both see the same load
    sheet.inverter("clock_bar", "cka_in", "clock_bar", 0.84, 2.1, "register clock, small input load")
    sheet.inverter("clock", "ckb_in", "clock", 0.84, 2.1)
    # each runs past the 21 flops of the seven bit rows
    sheet.wire("clock_wire", "clock", "vss", 100)
    sheet.wire("clock_bar_wire", "clock_bar", "vss", 100)
    sheet.newline()

    # two-flop synchroniser on each gray bit
    for bit in range(6, -1, -1):
        sheet.flop(f"meta{bit}", f"code{bit}", f"meta{bit}", "two-flop synchroniser")
        sheet.flop(f"sync{bit}", f"meta{bit}", f"sync{bit}")
        sheet.inverter(f"gray_bar{bit}", f"sync{bit}", f"gray_bar{bit}", 0.64, 1.28)
        sheet.inverter(f"gray{bit}", f"gray_bar{bit}", f"gray{bit}", 0.64, 1.28)
        sheet.newline()

    # gray to binary in both polarities, each bit passing the next gray bit or its complement;
    # no gate stands in the carry path, so the code settles well inside one cycle at ss
    for bit in range(5, -1, -1):
        higher, higher_bar = ("gray6", "gray_bar6") if bit == 5 else (f"binary{bit + 1}", f"binary_bar{bit + 1}")
        true, false = f"binary{bit}", f"binary_bar{bit}"
        sheet.gate(f"keep{bit}", true, f"gray{bit}", higher_bar, higher, "gray to binary" if bit == 5 else "")
        sheet.gate(f"flip{bit}", true, f"gray_bar{bit}", higher, higher_bar)
        sheet.gate(f"keep_bar{bit}", false, f"gray_bar{bit}", higher_bar, higher)
        sheet.gate(f"flip_bar{bit}", false, f"gray{bit}", higher, higher_bar)
        sheet.newline()

    # line registers one cycle after the synchroniser. The line drivers are weak and every
    # line carries about the same capacitance, so all lines ramp together over a few hundred
    # picoseconds and each new load is charged through its stage inverter without a glitch
    for bit in range(6, -1, -1):
        if args.buffered:
            data = "gray6" if bit == 6 else f"binary{bit}"
        else:
            data = "gray_bar6" if bit == 6 else f"binary_bar{bit}"
        gates = 2 * (1 << bit) * args.switch * 1.6
        load = gates + args.line_wire / 10
        padding = max(0.0, args.line_cap - load)
        driver_n = round(args.line_n * max(gates, args.line_cap) / args.line_cap, 2)
        if args.buffered:
            sheet.flop(f"held{bit}", data, f"held{bit}", f"line {bit} register")
            buffer_n = round(max(0.42, driver_n / 3), 2)
            sheet.inverter(f"held_bar{bit}", f"held{bit}", f"held_bar{bit}", buffer_n, round(2.5 * buffer_n, 2))
        else:
            sheet.flop(f"held{bit}", data, f"held_bar{bit}", f"line {bit} register")
        sheet.inverter(f"line{bit}", f"held_bar{bit}", f"line{bit}", driver_n, round(2.5 * driver_n, 2),
                       f"weak, drives {2 << bit} switches" if bit in (6, 0) else "", length=args.line_length)
        # every line runs the length of both delay lines
        sheet.wire(f"line_wire{bit}", f"line{bit}", "vss", args.line_wire)
        if padding > 2:
            side = round(math.sqrt(padding / 2.0), 2)
            sheet.cap(f"line_padding{bit}", f"line{bit}", "vss", side, side, "ramp padding" if bit == 0 else "")
        sheet.newline()

    # two lines, one for each clock, cross-coupled at every node so that mismatch and the
    # inverters' own skew between rising and falling edges can't pull them apart
    ratio = args.cross
    for phase, source in (("a", "cka_in"), ("b", "ckb_in")):
        sheet.inverter(f"input_{phase}", source, f"input_{phase}", args.input_n, args.input_p,
                       "input, small cka_in load" if phase == "a" else "")
        sheet.inverter(f"buffer_{phase}", f"input_{phase}", f"{phase}0", args.stage_n, args.stage_p)
    sheet.inverter("couple_input_a", "input_a", "input_b", 0.42, 1.05, "cross pair")
    sheet.inverter("couple_input_b", "input_b", "input_a", 0.42, 1.05)
    sheet.inverter("couple0_a", "a0", "b0", ratio * args.stage_n, ratio * args.stage_p)
    sheet.inverter("couple0_b", "b0", "a0", ratio * args.stage_n, ratio * args.stage_p)
    sheet.newline()
    side = args.unit
    for stage, count in groups:
        for phase in ("a", "b"):
            previous = f"{phase}{stage - 1}"
            node = f"{phase}{stage}"
            sheet.inverter(f"stage{stage}_{phase}", previous, node, args.stage_n, args.stage_p,
                           "stage" if stage == 1 and phase == "a" else "")
            sheet.wire(f"wire{stage}_{phase}", node, "vss", args.stage_wire)
            for bit, number, suffix in split_groups(count, args.single):
                bottom = f"bottom{stage}_{phase}{bit}{suffix}"
                note = "switched at its bottom plate" if stage == 1 and bit == 6 and phase == "a" else ""
                if args.top:
                    sheet.mos("n", f"switch{stage}_{phase}{bit}{suffix}", node, f"line{bit}", bottom, "vss",
                              round(args.switch * number, 3))
                    sheet.cap(f"load{stage}_{phase}{bit}{suffix}", bottom, "vss", side, side, note, number)
                else:
                    sheet.cap(f"load{stage}_{phase}{bit}{suffix}", node, bottom, side, side, note, number)
                    sheet.mos("n", f"switch{stage}_{phase}{bit}{suffix}", bottom, f"line{bit}", "vss", "vss",
                              round(args.switch * number, 3))
        sheet.inverter(f"couple{stage}_a", f"a{stage}", f"b{stage}", ratio * args.stage_n, ratio * args.stage_p,
                       "cross pair" if stage == 1 else "")
        sheet.inverter(f"couple{stage}_b", f"b{stage}", f"a{stage}", ratio * args.stage_n, ratio * args.stage_p)
        sheet.newline()

    # output drivers, the lines end on the clocks' own polarity
    last = stages
    for phase in ("a", "b"):
        sheet.inverter(f"drive_{phase}", f"{phase}{last}", f"drive_{phase}", args.split_n, args.split_p,
                       "output taper" if phase == "a" else "")
        sheet.inverter(f"out_{phase}", f"drive_{phase}", f"clk{phase}", args.out_n, args.out_p,
                       "drives the lane's clock loads" if phase == "a" else "")
    sheet.inverter("couple_drive_a", "drive_a", "drive_b", ratio * args.split_n, ratio * args.split_p, "cross pair")
    sheet.inverter("couple_drive_b", "drive_b", "drive_a", ratio * args.split_n, ratio * args.split_p)
    sheet.inverter("couple_out_a", "clka", "clkb", ratio * args.out_n, ratio * args.out_p)
    sheet.inverter("couple_out_b", "clkb", "clka", ratio * args.out_n, ratio * args.out_p)
    sheet.newline()

    # 80 ps copies, rising edge timed
    for phase in ("a", "b"):
        sheet.inverter(f"late_{phase}", f"clk{phase}", f"late_{phase}", 1.1, 1.5, "skewed, rising edge timed")
        sheet.inverter(f"delayed_{phase}", f"late_{phase}", f"clk{phase}_d", 1, 5)
    return sheet, groups


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--stages", type=int, default=24)
    parser.add_argument("--unit", type=float, default=2.0)
    parser.add_argument("--switch", type=float, default=0.42)
    parser.add_argument("--stage-n", type=float, default=1.0)
    parser.add_argument("--stage-p", type=float, default=2.0)
    parser.add_argument("--input-n", type=float, default=1.0)
    parser.add_argument("--input-p", type=float, default=2.0)
    parser.add_argument("--split-n", type=float, default=1.0)
    parser.add_argument("--split-p", type=float, default=2.0)
    parser.add_argument("--cross", type=float, default=0.35)
    parser.add_argument("--out-n", type=float, default=4)
    parser.add_argument("--line-cap", type=float, default=30)
    parser.add_argument("--line-wire", type=float, default=200, help="um of metal on each line")
    parser.add_argument("--stage-wire", type=float, default=30, help="um of metal on each stage node")
    parser.add_argument("--single", action="store_true")
    parser.add_argument("--top", action="store_true")
    parser.add_argument("--buffered", action="store_true")
    parser.add_argument("--latch-p", type=float, default=0.84)
    parser.add_argument("--line-n", type=float, default=0.42)
    parser.add_argument("--line-length", type=float, default=0.15)
    parser.add_argument("--out-p", type=float, default=9.6)
    args = parser.parse_args()
    sheet, groups = build(args)
    with open(args.output, "w") as handle:
        handle.write(sheet.text())
    print(f"devices {sheet.count}")
    for stage, count in groups:
        print(stage, dict(sorted(count.items())))


if __name__ == "__main__":
    main()
