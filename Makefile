# Build, main job and tests of the OTP column
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := sense_amp precharge reference
COLUMN_RUN := build/signoff/otp_column.sim.column/spec/column/tt
CROSSINGS := ss_cold_bcs,ff_hot_low_wcs,ss_hot,ff_cold_high

.PHONY: all rtl layout plots column test unit signoff pending crossings clean

all: rtl layout

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/otp_sequencer.sv benches/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# drawn blocks, one script each
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py
	$(LAYOUT_PYTHON) $<

# pictures of the drawn blocks for the documents
plots: layout
	$(LAYOUT_PYTHON) layout/plot.py $(DRAWN)

# main job: the whole column and its sequencer at the typical corner
column: rtl layout
	$(SIGNOFF) sim signoff/otp_column.toml column --corner tt
	$(PYTHON) benches/column_bits.py --table $(COLUMN_RUN)

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: rtl layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# crossings of the specified ranges, by hand and outside CI; the figures go to doc/records
crossings: rtl layout
	status=0; \
	$(SIGNOFF) sim signoff/crossings/otp_column_crossings.toml read_cells trip cell_path pulse program \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings/column || status=1; \
	$(SIGNOFF) sim signoff/crossings/sense_amp_crossings.toml sense_offset --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/sense_amp || status=1; \
	$(SIGNOFF) sim signoff/crossings/precharge_crossings.toml release --corner $(CROSSINGS) \
	    --out build/crossings/precharge || status=1; \
	$(SIGNOFF) sim signoff/crossings/reference_crossings.toml leg --corner $(CROSSINGS) \
	    --out build/crossings/reference || status=1; \
	exit $$status

test: unit pending signoff

clean:
	rm -rf build
