# ==============================================================================
# Makefile : build, tests and sign-off of awahold
# ==============================================================================

TCLSH   ?= tclsh
PYTHON  ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
JOBS    ?= $(shell nproc)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := cells/awahold_array.spice cells/awahold.spice benches/array_powerup.inc
STIMULUS  := benches/checker_stimulus.inc
TRIMDECK  := benches/trim.sp

.PHONY: all netlists rtl test unit signoff pending retention mc-compare margins crossings clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

netlists: $(GENERATED) $(STIMULUS) $(TRIMDECK)

$(GENERATED) &: tools/gen_netlists.tcl
	$(TCLSH) tools/gen_netlists.tcl

$(STIMULUS): tools/gen_stimulus.tcl
	$(TCLSH) tools/gen_stimulus.tcl

$(TRIMDECK): tools/trim_deck.tcl
	$(TCLSH) tools/trim_deck.tcl > $@

rtl: build/rtl/awahold_trim.vvp build/rtl/awahold_trim_1vote.vvp

build/rtl/awahold_trim.vvp: rtl/awahold_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

# one vote per code, for the transistor-level trim bench
build/rtl/awahold_trim_1vote.vvp: rtl/awahold_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -P awahold_trim.VOTES=1 -o $@ $<

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit signoff pending

unit:
	$(TCLSH) tests/run_tcl_tests.tcl
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Main job and long records
# ------------------------------------------------------------------------------

retention: all
	$(SIGNOFF) sim signoff/awahold.toml retention --corner tt --at pattern=0,1

mc-compare:
	$(PYTHON) -m holdfail.mc_compare

margins:
	$(PYTHON) -m holdfail.margins

crossings: all
	$(TCLSH) tools/crossings.tcl

clean:
	rm -rf build
