CELLS := tx_mux2 tx_sst tx_ckdrv pad_esd rx_term rx_ckrx rx_dly rx_dac rx_slicer_pair rx_dfe_sel rx_demux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

# one stamp for each interpreter, so a fresh virtual environment gets its own install; the
# command benches of signoff/lane.toml run the python3 first on PATH, which PYTHON must match
PYTHON_PREFIX := $(shell $(PYTHON) -c 'import sys; print(sys.prefix)' 2>/dev/null)
PACKAGES := build/requirements$(subst /,-,$(PYTHON_PREFIX)).stamp

.PHONY: netlist packages block lane test layout slicer-layout demux-timing

netlist: $(CELLS:%=build/netlist/%.spice)

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# xschem comments out a top cell's .subckt line, its continuation and .ends, and some
# runs exit 1 with no netlist where HOME has no .xschem, so both are mended here
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt/,/^[^*]/s/^\*+/+/' $@
	grep -q '^\.subckt $* ' $@

# the slicer pair's GDS from its own drawing script, in a Python that has KLayout's module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout: build/layout/rx_slicer_pair.gds build/layout/rx_slicer_pair_merged.spice

build/layout/rx_slicer_pair.gds: layout/rx_slicer_pair.py
	@mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/rx_slicer_pair.py $@

# the lane's benches simulate Magic's extraction with each set of parallel unit devices as one
# instance, because the 448 drawn devices cost ngspice several times the schematic's CPU
build/layout/rx_slicer_pair_merged.spice: build/layout/rx_slicer_pair.gds build/netlist/rx_slicer_pair.spice layout/merge_parallel.py
	signoff extract signoff/slicer_pair.toml rx_slicer_pair
	$(PYTHON) layout/merge_parallel.py build/extracted/rx_slicer_pair.spice $@

# draws, checks and extracts the slicer pair, then reruns the lane on it at CORNER
slicer-layout: netlist layout $(PACKAGES)
	signoff run signoff/slicer_pair.toml
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# rx_demux's 800 MHz paths in OpenSTA against the kit's Liberty, beside its transistor bench
demux-timing: build/netlist/rx_demux.spice
	$(PYTHON) benches/demux_timing.py

block: $(PACKAGES)
	$(PYTHON) -m simulation.block $(BENCH) --corner $(CORNER)

lane: netlist layout $(PACKAGES)
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# every configuration in signoff/, then the open items
# the tests run beside the sign-off run, and their log is printed when it ends
test: netlist layout $(PACKAGES)
	@mkdir -p build; $(PYTHON) -m pytest -q tests > build/tests.log 2>&1 & tests=$$!; \
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	wait $$tests || status=1; echo "tests:"; cat build/tests.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the model's error-rate estimate at the codes that training finds on it; FAR=corner puts the
# far end's driver at another corner, PULSE=file.csv takes that pulse alone with ideal slicers,
# TABLES=file.npz takes tables saved by an earlier run in place of building them, and DECKS=n runs
# n table decks at a time
TARGET ?= 1e-12
DECKS ?= 3
.PHONY: ber
ber: $(PACKAGES) $(if $(PULSE)$(TABLES),,netlist)
	$(PYTHON) -m model.ber --target $(TARGET) --corner $(CORNER) --decks $(DECKS) $(if $(FAR),--far $(FAR)) $(if $(PULSE),--pulse $(PULSE)) $(if $(TABLES),--tables $(TABLES))

# the logic trained around the model in Verilator, with the model's tables built at CORNER first
LANES ?= 16
.PHONY: train
train: netlist $(PACKAGES)
	$(PYTHON) -m logic.train --corner $(CORNER) --lanes $(LANES) --folder build/run/logic/train-$(CORNER)

# the spliced clock table against every code stepped on whole edges at CORNER, with the CPU of
# each; the stepped deck alone costs more than a whole table build, so CI does not run it
.PHONY: clock-table-check
clock-table-check: netlist $(PACKAGES)
	$(PYTHON) -m model.clock_check --corner $(CORNER) --decks $(DECKS)

# the slicer benches' calibration with the sequencer's 64-decision majority beside the benches'
# three-decision one, on the mismatch samples; too long for CI, its result is kept in the design
# note on calibration in the slicer benches
SAMPLES ?= 5
.PHONY: slicer-majority-check
slicer-majority-check: netlist layout $(PACKAGES)
	signoff sim signoff/lane.toml slicer_offset --corner $(CORNER) --samples $(SAMPLES) --at majority=3,64 -j 3 \
	  --out build/run/slicer-majority-$(CORNER)

# the RTL around the behavioural lane, two lanes trained, in a few CPU minutes
.PHONY: logic-check
logic-check: $(PACKAGES)
	$(PYTHON) -m logic.check --folder build/run/logic/check
