# ------------------------------------------------------------------------------
# Makefile   Build, main run and tests of the Tyrkey macro
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
HOST    := $(BUILD)/seq/tk_macro_host.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO   := $(BUILD)/signoff/tyrkey.sim.macro/spec/macro/tt

.PHONY: all build levels macro test unit seq signoff pending clean

# ------------------------------------------------------------------------------
# Main job: the whole macro at typical
# ------------------------------------------------------------------------------

all: macro

macro: build
	$(SIGNOFF) sim signoff/tyrkey.toml macro --corner tt --samples 1
	$(PYTHON) tests/bitmap.py $(MACRO)

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: levels $(HOST)

levels:
	$(PYTHON) cells/gen_levels.py

$(HOST): tb/tk_macro_host.sv rtl/tk_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Tests: what CI runs
# ------------------------------------------------------------------------------

test: build unit seq signoff pending

unit:
	$(PYTHON) -m pytest -q tests

seq:
	$(PYTHON) tb/seq_bench.py

signoff: build
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
