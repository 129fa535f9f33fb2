CONFIG := signoff/gopowersense.toml
CORNERS := tt_027C_1v80 ss_000C_1v62 ff_070C_1v98
BENCHES := offset gain ripple noise power powerdown wake stability typ
SEQUENCER := build/spice/gopowersense_sequencer.spice
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all typ wake corners mc blocks test layout model datasheet clean

all: $(SEQUENCER)

$(SEQUENCER): rtl/gopowersense_sequencer.sv synth/sequencer.ys scripts/sequencer_spice.py
	mkdir -p build/sequencer build/spice
	TMPDIR=/tmp yosys -q -s synth/sequencer.ys
	$(PYTHON) scripts/sequencer_spice.py build/sequencer/gopowersense_sequencer.v $@

typ: $(SEQUENCER)
	signoff sim $(CONFIG) typ --corner tt_027C_1v80 | tee build/typ.log
	$(PYTHON) scripts/plot_run.py typ build/typ

wake: $(SEQUENCER)
	signoff sim $(CONFIG) wake --corner tt_027C_1v80 | tee build/wake.log
	$(PYTHON) scripts/plot_run.py wake build/wake

corners: $(SEQUENCER)
	mkdir -p build/corners
	for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner > build/corners/$$bench.$$corner.log 2>&1 \
	    && echo "$$bench $$corner done" || echo "$$bench $$corner FAILED, see build/corners/$$bench.$$corner.log"; \
	done; done

# fixed seeds 1 to 10, as the offset row draws them
mc: $(SEQUENCER)
	mkdir -p build/mc
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 10 | tee build/mc/offset.$$corner.log; \
	done

blocks: $(SEQUENCER)
	status=0; for deck in benches/blocks/*.sp; do for corner in $(CORNERS); do \
	  echo "== $$deck $$corner"; $(PYTHON) scripts/run_block.py $$deck $$corner || status=1; \
	done; done; exit $$status

# both halves always run; the target fails if either fails
test: $(SEQUENCER)
	status=0; $(PYTHON) -m pytest -q tests || status=1; \
	signoff run $(CONFIG) || status=1; exit $$status

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
