"""Static timing of rx_demux's 800 MHz paths against the kit's Liberty, a second view beside its bench.

The schematic's netlist becomes a Verilog netlist of the same kit cells, and OpenSTA times every
register-to-register path of the clka domain with the clock buffers' delays propagated. The inputs
da and db come from the selectors' retiming latches and the phase b word runs on a clock divided from
the counter, so both are left to the transistor bench.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = ["ss_100C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "ff_n40C_1v95"]
PERIOD_NS = 1.25
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}
TIES = {"vdd": "1'b1", "vss": "1'b0"}


def kit_ports():
    text = (KIT / "spice/sky130_fd_sc_hd.spice").read_text()
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def verilog(netlist):
    """The leaf netlist's kit cells as a structural module; capacitors are left out."""
    text = netlist.read_text()
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    if head is None:
        raise ValueError(f"no subcircuit in {netlist}")
    name = head.group(1)
    inputs = re.findall(r"^\*\.ipin (\S+)", text, re.M)
    outputs = re.findall(r"^\*\.opin (\S+)", text, re.M)
    ports = kit_ports()
    nets, cells = set(), []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        cell = fields[-1]
        if cell not in ports:
            raise ValueError(f"{fields[0]} is no kit cell: {cell}")
        pins = dict(zip(ports[cell], fields[1:-1]))
        pins = {pin: TIES.get(net, net) for pin, net in pins.items() if pin not in SUPPLY_PINS}
        nets.update(net for net in pins.values() if net not in TIES.values())
        cells.append(f"  {cell} {fields[0]} (" + ", ".join(f".{pin}({net})" for pin, net in pins.items()) + ");")
    lines = [f"module {name} (" + ", ".join(inputs + outputs) + ");"]
    lines += [f"  input {net};" for net in inputs] + [f"  output {net};" for net in outputs]
    lines += [f"  wire {net};" for net in sorted(nets - set(inputs) - set(outputs))]
    return name, "\n".join(lines + cells + ["endmodule"]) + "\n"


def script(module, netlist_file, liberty):
    return f"""read_liberty {KIT / 'lib' / f'sky130_fd_sc_hd__{liberty}.lib'}
read_verilog {netlist_file}
link_design {module}
create_clock -name clka -period {PERIOD_NS} [get_ports clka]
set_propagated_clock [all_clocks]
set_input_transition 0.06 [get_ports clka]
set_load 0.009 [all_outputs]
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
"""


def slacks(report):
    """Worst setup and hold slack in ns over the report's path groups, recovery and removal among them."""
    worst = {}
    for kind, table in re.findall(r"^(max_delay/setup|min_delay/hold) group \S+\n(.*?)(?=^\S+_delay/|\Z)", report, re.M | re.S):
        found = re.findall(r"^\S+\s+\(\S+\)\s+-?[\d.]+\s+-?[\d.]+\s+(-?[\d.]+)\s+\((?:MET|VIOLATED)\)", table, re.M)
        if len(found) != 1:
            raise ValueError(f"a {kind} table of the timing report has {len(found)} endpoints, not one")
        worst[kind] = min(worst.get(kind, float("inf")), float(found[0]))
    if set(worst) != {"max_delay/setup", "min_delay/hold"}:
        raise ValueError("the timing report lacks a setup or a hold table")
    return worst["max_delay/setup"], worst["min_delay/hold"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build/run/demux_timing"))
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    module, text = verilog(ROOT / "build/netlist/rx_demux.spice")
    (folder / "rx_demux.v").write_text(text)
    failed = False
    for liberty in LIBERTY:
        (folder / f"{liberty}.tcl").write_text(script(module, folder / "rx_demux.v", liberty))
        result = subprocess.run(["sta", "-no_splash", "-exit", str(folder / f"{liberty}.tcl")],
                                capture_output=True, text=True, timeout=300)
        (folder / f"{liberty}.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise RuntimeError(f"sta failed at {liberty}, see {folder / f'{liberty}.log'}")
        setup, hold = slacks(result.stdout)
        print(f"setup_slack_ns_{liberty} = {setup:.3f}")
        print(f"hold_slack_ns_{liberty} = {hold:.3f}")
        failed |= setup < 0 or hold < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
