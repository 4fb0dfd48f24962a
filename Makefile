# Khaviq build and checks

SHELL := bash
PYTHON ?= python3
CELLS := khaviq_unit khaviq_ota khaviq_diodes khaviq_pdswitch khaviq_driver khaviq_levelshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/khaviq_seq_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DAC_RUN := build/signoff/khaviq.sim.dac/spec/dac/tt

.PHONY: all netlists rtl test signoff check dac pending clean

all: netlists rtl

# Leaf netlists from the schematics
netlists: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=xschem/%.sch) benches/xschem_netlist.sh
	bash benches/xschem_netlist.sh build/xschem

# Sequencer for d_cosim
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/khaviq_seq.sv rtl/khaviq_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s khaviq_seq_cosim -o $@ $^

# Unit tests of the bench figures and the sequencer
test: all
	$(PYTHON) -m pytest -q tests

# Every configuration, whole
signoff: all
	@for config in $(CONFIGS); do echo "make: signoff run $$config"; signoff run $$config || exit $$?; done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: test signoff pending

# Main job: the whole macro at tt, and its plot
dac: all
	signoff sim signoff/khaviq.toml dac --corner tt --samples 0
	$(PYTHON) benches/plot_dac.py $(DAC_RUN) doc/dac_wakeup.png

clean:
	rm -rf build
