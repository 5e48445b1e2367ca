"""Writes cells/rx_dac.sch, the threshold DAC, as a flat xschem leaf schematic."""
import argparse

import xschem_sheet

H1_BITS = 5
REF_BITS = 3
TAPS = 62

# units of each ref_code segment, from the string's top (between ref_tap7 and ref_tap6) down to
# ref_tap0, sized so that Vref = 35 units over the whole string moves in nearly equal steps
SEGMENTS = [16, 20, 25, 34, 47, 70, 113]
FIXED_TOP = 84


class Sheet(xschem_sheet.Sheet):
    def __init__(self):
        super().__init__("rx_dac_schematic.py", 16)
        self.count["res"] = 0

    def res(self, name, lower, upper, note=""):
        x, y = self.place()
        self.count["res"] += 1
        self.lines.append(f"C {{sky130_fd_pr/res_high_po_2p85.sym}} {x} {y} 0 0 {{name=R{name} L=1.5 mult=1}}")
        self.label(x, y + 30, 0, 20, lower)
        self.label(x, y - 30, 0, -20, upper)
        self.label(x - 20, y, -20, 0, "vss")
        self.note(x, y, note)

    def cap(self, name, top, bottom, multiple, note=""):
        super().cap(name, top, bottom, 30, 30, note, multiple)

    def buffer(self, name, bit, note=""):
        # inverted and true copies of a static code bit on vdd levels
        self.mos("n", f"{name}1", f"{bit}_inv", bit, "vss", "vss", 0.42, note=note)
        self.mos("p", f"{name}2", f"{bit}_inv", bit, "vdd", "vdd", 0.84)
        self.mos("n", f"{name}3", f"{bit}_buf", f"{bit}_inv", "vss", "vss", 0.42)
        self.mos("p", f"{name}4", f"{bit}_buf", f"{bit}_inv", "vdd", "vdd", 0.84)

    def tree(self, name, prefix, output, leaves, bits, start, width, note=""):
        # binary pass-switch tree, leaf k reaches output when the bits read k
        level = leaves
        for depth, bit in enumerate(bits):
            last = depth == len(bits) - 1
            branches = []
            for index in range(len(level) // 2):
                branch = output if last else f"{prefix}{depth + 1}_{index}"
                self.mos("n", f"{name}{start}", branch, f"{bit}_inv", level[2 * index], "vss", width, note=note)
                self.mos("n", f"{name}{start + 1}", branch, f"{bit}_buf", level[2 * index + 1], "vss", width)
                note = ""
                start += 2
                branches.append(branch)
            level = branches
        return start



def string(sheet):
    index = 1
    below = ["vss"] + [f"bottom{k}" for k in range(1, 5)]
    for lower, upper in zip(below, below[1:]):
        sheet.res(index, lower, upper, "4.5 units below the lowest tap" if index == 1 else "")
        index += 1
    for copy in range(2):
        sheet.res(index, "bottom4", "tap0", "half step, two units in parallel since m has no effect" if copy == 0 else "")
        index += 1
    for tap in range(TAPS // 2 - 1):
        sheet.res(index, f"tap{tap}", f"tap{tap + 1}", "unit, one h1 step, about 314 ohm" if tap == 0 else "")
        index += 1
    for copy in range(2):
        sheet.res(index, f"tap{TAPS // 2 - 1}", "vref", "vref splits the centre step" if copy == 0 else "")
        index += 1
    for copy in range(2):
        sheet.res(index, "vref", f"tap{TAPS // 2}")
        index += 1
    for tap in range(TAPS // 2, TAPS - 1):
        sheet.res(index, f"tap{tap}", f"tap{tap + 1}")
        index += 1
    for copy in range(2):
        sheet.res(index, f"tap{TAPS - 1}", "top1")
        index += 1
    above = [f"top{k}" for k in range(1, FIXED_TOP + 1)] + ["ref_tap7"]
    for lower, upper in zip(above, above[1:]):
        sheet.res(index, lower, upper, f"{FIXED_TOP + 0.5:g} units above the top tap" if lower == "top1" else "")
        index += 1


def segments(sheet):
    index = 1
    for position, units in enumerate(SEGMENTS):
        upper, lower = f"ref_tap{7 - position}", f"ref_tap{6 - position}"
        nets = [upper] + [f"{upper}_{k}" for k in range(1, units)] + [lower]
        for step in range(units):
            note = f"{units} units down to ref_tap{6 - position}" if step == 0 else ""
            sheet.res(f"S{index}", nets[step], nets[step + 1], note)
            index += 1


def build():
    sheet = Sheet()
    ports = [("ipin", f"code{bit}") for bit in range(H1_BITS - 1, -1, -1)]
    ports += [("ipin", f"ref_code{bit}") for bit in range(REF_BITS - 1, -1, -1)]
    ports += [("opin", net) for net in ("vth_hi", "vth_lo", "vref")]
    ports += [("iopin", net) for net in ("vdd", "vddl", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, index, net)

    string(sheet)
    sheet.newline()

    # h1 code buffers and the two tap trees
    for bit in range(H1_BITS):
        sheet.buffer(f"{bit}", f"code{bit}", "minimum size, static code" if bit == 0 else "")
    half = TAPS // 2
    high = [f"tap{half - 1 + code}" for code in range(1 << H1_BITS)]
    low = [f"tap{half - code}" for code in range(1 << H1_BITS)]
    bits = [f"code{bit}" for bit in range(H1_BITS)]
    start = sheet.tree("S", "hi_branch", "vth_hi", high, bits, 1, 1, "pass switch, carries no dc current")
    sheet.tree("S", "lo_branch", "vth_lo", low, bits, start, 1)
    sheet.cap(1, "vth_hi", "vss", 2, "3.6 pF against kickback")
    sheet.cap(2, "vth_lo", "vss", 2, "3.6 pF against kickback")
    sheet.cap(3, "vref", "vss", 1, "1.8 pF decoupling")
    sheet.newline()

    # ref_code buffers, segments and the one-of-eight tree to vddl
    for bit in range(REF_BITS):
        sheet.buffer(f"R{bit}", f"ref_code{bit}", "minimum size, static code" if bit == 0 else "")
    sheet.newline()
    segments(sheet)
    sheet.newline()
    leaves = [f"ref_tap{code}" for code in range(1 << REF_BITS)]
    sheet.tree("W", "ref_branch", "vddl", leaves, [f"ref_code{bit}" for bit in range(REF_BITS)], 1, 20,
               "carries the string current, about 80 ohm on")
    return sheet


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    args = parser.parse_args()
    sheet = build()
    with open(args.output, "w") as handle:
        handle.write(sheet.text())
    print(f"devices {sheet.count}")


if __name__ == "__main__":
    main()
