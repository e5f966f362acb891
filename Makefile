# Build, main job and tests of the OTP column
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COLUMN_RUN := build/signoff/otp_column.sim.column/spec/column/tt

.PHONY: all rtl column test unit signoff pending clean

all: rtl

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/otp_sequencer.sv benches/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# main job: the whole column and its sequencer at the typical corner
column: rtl
	$(SIGNOFF) sim signoff/otp_column.toml column --corner tt
	$(PYTHON) benches/column_bits.py --table $(COLUMN_RUN)

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: rtl
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: unit pending signoff

clean:
	rm -rf build
