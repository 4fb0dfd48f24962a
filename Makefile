# Khaviq build and checks

SHELL := bash
PYTHON ?= python3
CELLS := khaviq_unit khaviq_ota khaviq_diodes khaviq_pdswitch khaviq_driver khaviq_levelshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/khaviq_seq_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DAC_RUN := build/signoff/khaviq.sim.dac/spec/dac/tt

.PHONY: all netlists rtl layout picture plots test signoff check dac pending crossings hold-sweep flow clean

all: netlists rtl layout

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

# Block benches at the crossings, outside CI
crossings: all
	bash crossings/run.sh

# Wake-up at ss_cold for several HOLD counts, outside CI
hold-sweep: all
	bash crossings/hold_sweep.sh

# Sequencer through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

clean:
	rm -rf build

# Source array layout, drawn by Magic with the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/khaviq_array.gds

build/layout/khaviq_array.gds: layout/khaviq_array.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/magic.log 2>&1 || true
	@grep "^khaviq_array:" build/layout/magic.log || true
	@test -f $@ || (tail -5 build/layout/magic.log; exit 1)

# Picture of the array from the built layout
picture: build/layout/khaviq_array.gds
	$(PYTHON_EXE) layout/plot_array.py $< doc/khaviq_array.png

# Datasheet plots from the sign-off runs
PLOT_RUNS ?= build/signoff/khaviq/spec

plots: picture
	$(PYTHON) benches/plot_datasheet.py --runs $(PLOT_RUNS) --out doc
