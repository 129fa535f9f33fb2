CONFIG := signoff/gopowersense.toml
CORE_CONFIG := signoff/gopowersense_core.toml
CROSSINGS := crossings/gopowersense_crossings.toml
CORNERS := tt_027C_1v80,ss_000C_1v62,ff_070C_1v98
CROSSING_CORNERS := ff_070C_1v62,ss_000C_1v62_rc_low,ff_070C_1v98_rc_high
BENCHES := offset gain ripple noise power powerdown wake stability typ
CROSSING_BENCHES := core_headroom core_chop vtoi_gm filter_af bias_currents clock_phases sequencer_wake
BLOCKS := core_chop core_headroom core_loop core_noise core_edges clock_phases sequencer_wake \
  clock_receivers bias_currents corner_filter vtoi_gm filter_af backend_chain backend_wake backend_notch
SEQUENCER := build/spice/gopowersense_sequencer.spice
GDS := build/gds/gopowersense_core.gds
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all gds typ wake sequencer corners mc blocks crossings test layout flow model datasheet clean

all: $(SEQUENCER) $(GDS)

gds: $(GDS)

$(GDS): layout/gopowersense_core.py
	mkdir -p build/gds
	$(PYTHON) layout/gopowersense_core.py $@

$(SEQUENCER): rtl/gopowersense_sequencer.sv synth/sequencer.ys scripts/sequencer_spice.py
	mkdir -p build/sequencer build/spice
	TMPDIR=/tmp yosys -q -s synth/sequencer.ys
	$(PYTHON) scripts/sequencer_spice.py build/sequencer/gopowersense_sequencer.v $@

typ: $(SEQUENCER) $(GDS)
	signoff sim $(CONFIG) typ --corner tt_027C_1v80 --out build/typ | tee build/typ.log
	$(PYTHON) scripts/plot_run.py typ build/typ --run build/typ/spec/typ/tt_027C_1v80

wake: $(SEQUENCER) $(GDS)
	signoff sim $(CONFIG) wake --corner tt_027C_1v80 --out build/wake | tee build/wake.log
	$(PYTHON) scripts/plot_run.py wake build/wake --run build/wake/spec/wake/tt_027C_1v80

# the sequencer's Icarus testbench and reset test, through the command bench that the rows read
sequencer: $(SEQUENCER)
	signoff sim $(CONFIG) sequencer --out build/sequencer_bench | tee build/sequencer_bench.log

corners: $(SEQUENCER) $(GDS)
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --out build/corners | tee build/corners.log

# offset on 30 seeds a corner of the default draw and ripple on 10, judged by mean, sigma and the largest
mc: $(SEQUENCER) $(GDS)
	mkdir -p build/mc
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 30 --out build/mc/offset/$$corner | tee build/mc/offset.$$corner.log; \
	  signoff sim $(CONFIG) ripple --corner $$corner --samples 10 --out build/mc/ripple/$$corner | tee build/mc/ripple.$$corner.log; \
	done
	$(PYTHON) scripts/mc_summary.py build/mc/offset/* | tee build/mc/summary.txt
	$(PYTHON) scripts/mc_summary.py build/mc/ripple/* --bench ripple --figures ripple_uvpp | tee -a build/mc/summary.txt

blocks: $(SEQUENCER) $(GDS)
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNERS) --schematic --out build/blocks | tee build/blocks.log

# each block's shortest bench at the corners that the ranges allow beyond the three signed off
crossings: $(SEQUENCER) $(GDS)
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --schematic --out build/crossings | tee build/crossings.log
	$(PYTHON) scripts/crossings_table.py build/crossings > doc/crossings.rst

# both halves always run; the target fails if either fails
test: $(SEQUENCER) $(GDS)
	status=0; $(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIG) $(CORE_CONFIG); do signoff run $$config || status=1; done; exit $$status

# the core's own configuration (DRC, LVS, extraction, core_gain) and the picture of its layout
layout: $(GDS)
	signoff run $(CORE_CONFIG) | tee build/layout.log
	$(PYTHON) scripts/layout_png.py $(GDS) doc/plots/core_layout.png

# the sequencer through the stock OpenROAD flow into build/flow, and its figures as the flow bench prints them
flow: $(SEQUENCER)
	flow/run.sh

# the model bench at the three corners, then its transfer curves, noise densities and summary in build/model
model: $(SEQUENCER) $(GDS)
	mkdir -p build/model
	signoff sim $(CONFIG) model --corner $(CORNERS) --out build/model/runs | tee build/model/sim.log
	$(PYTHON) scripts/model_records.py build/model/runs/spec/model build/model | tee build/model/summary.txt

# tables and plots of doc/datasheet.rst and the README's results, from the last make test and make model
datasheet: $(GDS)
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build

comma := ,
