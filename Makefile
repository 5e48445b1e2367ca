CELLS := tx_mux2 tx_sst tx_ckdrv pad_esd rx_term rx_ckrx rx_dly rx_dac rx_slicer_pair rx_dfe_sel rx_demux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

.PHONY: netlist block lane test

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem comments out a top cell's .subckt line, its continuation and .ends, and some
# runs exit 1 with no netlist where HOME has no .xschem, so both are mended here
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt/,/^[^*]/s/^\*+/+/' $@
	grep -q '^\.subckt $* ' $@

block:
	$(PYTHON) -m simulation.block $(BENCH) --corner $(CORNER)

lane: netlist
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# every configuration in signoff/, then the open items
test: netlist
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the model's error-rate estimate at the codes that training finds on it; FAR=corner puts the
# far end's driver at another corner, and PULSE=file.csv takes that pulse alone with ideal slicers
TARGET ?= 1e-12
.PHONY: ber
ber: $(if $(PULSE),,netlist)
	$(PYTHON) -m model.ber --target $(TARGET) --corner $(CORNER) $(if $(FAR),--far $(FAR)) $(if $(PULSE),--pulse $(PULSE))

# the logic trained around the model in Verilator, with the model's tables built at CORNER first
LANES ?= 16
.PHONY: train
train: netlist
	$(PYTHON) -m logic.train --corner $(CORNER) --lanes $(LANES) --folder build/run/logic/train-$(CORNER)

# the RTL around the behavioural lane, two lanes trained, in a few CPU minutes
.PHONY: logic-check
logic-check:
	$(PYTHON) -m logic.check --folder build/run/logic/check
