import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = ROOT / "signoff/lane.limits.toml"


def corner(name):
    for entry in tomllib.loads(CORNERS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner {name} in {CORNERS}")


def header(name, vdd=None, temp=None):
    """The model set that signoff writes for a corner, for runs outside it, optionally at another
    supply and temperature."""
    entry = corner(name)
    scale = 1.0 if vdd is None else vdd / entry["vdd"]
    res = {"high": "high", "low": "low"}.get(entry.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(entry.get("cap"), "nom")
    rescap = "typical__cap_typical" if res == "nom" else f"{res}__cap_{cap}"
    process = entry["process"]
    lines = [f"* {name}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    lines += [f".include {COMBINED / f}" for f in files]
    lines += [".option seed=1", f".temp {entry['temp'] if temp is None else temp}",
              f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    # a param named vdd-something is a supply and keeps its ratio to vdd, as the locked corners do
    lines += [f".param {k}={round(v * scale, 6) if k.startswith('vdd') and vdd is not None else v}"
              for k, v in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist(cells):
    # leaf netlists with the kit's standard cells from its SPICE netlist; signoff hands a command bench
    # those cells extracted from the kit's layouts instead
    text = [(ROOT / "build/netlist" / f"{cell}.spice").read_text() for cell in cells]
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return f".include {stdcells}\n" + "\n".join(text)


def setup(folder, corner, cells, vdd=None, temp=None):
    """The corner's models and the cells in a run folder, as signoff gives them to a command bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, vdd, temp))
    (folder / "cells.spice").write_text(netlist(cells))
    return folder / "header.spice", folder / "cells.spice"


def run_bench(name, corner, folder=None):
    """One deck of benches/ at one corner in its own run folder; returns the folder and the log."""
    folder = Path(folder or ROOT / "build/run" / f"{name}-{corner}")
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    files = setup(folder, corner, cells_used(deck))
    return folder, run(compose(*files, deck), folder)


def cells_used(deck):
    """Netlisted leaf cells named in a deck or in the levels it includes."""
    text = deck
    levels = re.findall(r"^\.include\s+\$ROOT/(\S+)", deck, re.M)
    for level in levels:
        text += (ROOT / level).read_text()
    words = set(re.findall(r"\w+", text))
    return sorted(p.stem for p in (ROOT / "build/netlist").glob("*.spice")
                  if p.stem in words and f"build/netlist/{p.name}" not in levels)


def compose(header_file, netlist_file, deck):
    """A bench deck as signoff runs it: its title, the corner's models, the cells, then the deck."""
    title, _, rest = deck.partition("\n")
    rest = rest.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header_file}\n.include {netlist_file}\n{rest}"


def run(deck, folder, name="run", timeout=3600):
    """Run one ngspice deck in batch mode, one thread; return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M):
        raise RuntimeError(f"ngspice failed in {path} (exit {result.returncode}), see {name}.log")
    return log


def figures(log):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
