# ------------------------------------------------------------------------------
# Makefile   Build, main run and tests of the Tyrkey macro
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
HOST    := $(BUILD)/seq/tk_macro_host.vvp
CORES   ?= $(shell nproc)
MACRO   := $(BUILD)/signoff/tyrkey.sim.macro/spec/macro/tt_sample_1

.PHONY: all build levels layout macro test unit seq signoff crossings row-mismatch offset-table detector-table idle-check responses agree-study datasheet pending clean

# ------------------------------------------------------------------------------
# Main job: the whole macro at typical
# ------------------------------------------------------------------------------

all: macro

macro: build
	$(SIGNOFF) sim signoff/tyrkey.toml macro --corner tt
	$(PYTHON) tests/bitmap.py $(MACRO)

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: levels layout $(HOST)

levels:
	$(PYTHON) cells/gen_levels.py

# Magic in batch; a script that stops early leaves no GDS
layout:
	rm -f $(BUILD)/layout/tk_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tk_core.tcl < /dev/null
	test -s $(BUILD)/layout/tk_core.gds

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

# Both configurations run side by side. The macro's share of the cores is
# capped at six, because a whole-macro run holds about 3.3 GB. On three cores
# or fewer the macro takes them all and tk_core's short run shares one.
MACRO_CORES := $(shell n=$$(( $(CORES) > 3 ? $(CORES) - 2 : $(CORES) )); echo $$(( n > 6 ? 6 : n )))
CORE_CORES  := $(shell echo $$(( $(CORES) > 3 ? 2 : 1 )))

signoff: build
	@mkdir -p $(BUILD)
	@$(SIGNOFF) run -j $(CORE_CORES) signoff/tk_core.toml > $(BUILD)/tk_core.signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j $(MACRO_CORES) signoff/tyrkey.toml; macro=$$?; \
	wait $$core; core_status=$$?; \
	cat $(BUILD)/tk_core.signoff.log; \
	echo "tyrkey: exit $$macro, tk_core: exit $$core_status"; \
	test $$macro -eq 0 -a $$core_status -eq 0

# ------------------------------------------------------------------------------
# Records outside CI: each writes a table under doc/tables
# ------------------------------------------------------------------------------

crossings: build
	$(PYTHON) sweeps/record.py crossings_powerup
	$(PYTHON) sweeps/record.py crossings_reset
	$(PYTHON) sweeps/record.py crossings_row
	$(PYTHON) sweeps/record.py crossings_inrush

offset-table: build
	$(PYTHON) sweeps/record.py offset

detector-table: build
	$(PYTHON) benches/detector_table.py

row-mismatch: build
	$(PYTHON) sweeps/record.py row_mismatch

idle-check: build
	$(PYTHON) sweeps/idle_rows.py

# The sequencer bench's responses are drawn from the model's P(one) at tt,
# sample 1, and committed with the command that drew them.
RESPONSES := $(BUILD)/responses/spec/model/tt_sample_1

responses: build
	$(SIGNOFF) sim signoff/tyrkey.toml model --corner tt -j 2 --out $(BUILD)/responses
	{ echo "# Copied by make responses from $(RESPONSES)/p_one.txt"; cat $(RESPONSES)/p_one.txt; } > tests/cases/p_one.txt
	$(PYTHON) model/responses.py tests/cases/p_one.txt tests/cases/seq_responses.txt --seed 1

# The agree bench with a grid of forced points around the decision point. A
# missed row still writes the table, which records it.
agree-study: build
	-AGREE_STUDY=1 $(SIGNOFF) sim signoff/tyrkey.toml agree --corner tt -j 2 --out $(BUILD)/agree_study
	$(PYTHON) model/agree_table.py $(BUILD)/agree_study > doc/tables/agree_points.md

# ------------------------------------------------------------------------------
# Datasheet from a finished run
# ------------------------------------------------------------------------------
# RUN and CORE are the run folders of signoff/tyrkey.toml and tk_core.toml,
# and RUN_NAME the words that name the run beside every table.
RUN  ?= $(BUILD)/signoff/tyrkey
CORE ?= $(BUILD)/signoff/tk_core

datasheet:
	$(if $(RUN_NAME),,$(error give RUN_NAME, the words that name the run))
	$(PYTHON) doc/plots/plot_powerup.py $(RUN) --run-name "$(RUN_NAME)"
	$(PYTHON) doc/plots/plot_energy.py $(RUN) --run-name "$(RUN_NAME)"
	$(PYTHON) doc/plots/plot_cells.py $(RUN) --run-name "$(RUN_NAME)"
	$(PYTHON) doc/make_datasheet.py --run $(RUN) --core $(CORE) --run-name "$(RUN_NAME)"

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
