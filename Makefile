# ==============================================================================
# Makefile : build, tests and sign-off of awahold
# ==============================================================================

TCLSH   ?= tclsh
PYTHON  ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
KLAYOUT ?= klayout
JOBS    ?= $(shell nproc)

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := cells/awahold_array.spice cells/awahold.spice benches/array_powerup.inc
STIMULUS  := benches/checker_stimulus.inc
HOLDSTIM  := benches/leakage_stimulus.inc benches/wake_stimulus.inc
TRIMDECK  := benches/trim.sp

.PHONY: all netlists rtl layout pex rules layout-png test unit signoff pending retention mc-compare margins pfail-vret leakage-temp offset-spread fused-drift plots crossings clean

all: netlists rtl layout pex

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

netlists: $(GENERATED) $(STIMULUS) $(HOLDSTIM) $(TRIMDECK)

$(GENERATED) &: tools/gen_netlists.tcl
	$(TCLSH) tools/gen_netlists.tcl

$(STIMULUS): tools/gen_stimulus.tcl tools/pwl.tcl
	$(TCLSH) tools/gen_stimulus.tcl

$(HOLDSTIM) &: tools/gen_hold_stimulus.tcl tools/pwl.tcl
	$(TCLSH) tools/gen_hold_stimulus.tcl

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
# Layout
# ------------------------------------------------------------------------------

layout: build/gds/awahold_sa.gds

build/gds/awahold_sa.gds: layout/awahold_sa.py cells/awahold_sa.spice
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/awahold_sa.py -rd netlist=cells/awahold_sa.spice -rd gds=$@

# The macro benches simulate the drawn amplifier: signoff's extraction with its
# parallel fingers merged by m (tools/merge_fingers.tcl says why).
pex: build/pex/awahold_sa.spice

build/pex/awahold_sa.spice: build/gds/awahold_sa.gds tools/merge_fingers.tcl signoff/awahold_sa.toml
	$(SIGNOFF) extract signoff/awahold_sa.toml awahold_sa
	$(TCLSH) tools/merge_fingers.tcl build/extracted/awahold_sa.spice $@

rules: build/gds/awahold_sa.gds
	$(KLAYOUT) -zz -r tools/rule_check.py -rd gds=build/gds/awahold_sa.gds

layout-png: build/gds/awahold_sa.gds
	$(KLAYOUT) -zz -r layout/layout_png.py -rd gds=build/gds/awahold_sa.gds -rd png=doc/awahold_sa_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit rules signoff pending

unit:
	$(TCLSH) tests/run_tcl_tests.tcl
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, so the short
# drawn-amplifier run fills cores that the macro's tail leaves idle.
signoff: all
	@mkdir -p build; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run -j $(JOBS) $$config > build/signoff-$$name.log 2>&1; \
	      echo $$? > build/signoff-$$name.status ) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== $(SIGNOFF) run $$config"; cat build/signoff-$$name.log; \
	    [ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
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

pfail-vret:
	$(PYTHON) -m holdfail.vret_sweep

leakage-temp:
	$(PYTHON) -m holdfail.leakage_temp

offset-spread:
	$(TCLSH) tools/offset_spread.tcl

# codes found at 25 C and 1.2 V, residual at every corner's own temperature
# and supply, into runs/fused_drift.txt
FUSED_WORK ?= build/fused_drift
fused-drift: all
	$(TCLSH) tools/fused_drift.tcl -jobs 1 -work $(FUSED_WORK)

# datasheet curves from the newest signoff run and the records in runs/
plots:
	$(TCLSH) tools/plots.tcl

crossings: all
	$(TCLSH) tools/crossings.tcl

clean:
	rm -rf build
