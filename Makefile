# ==============================================================================
# Makefile  Build, benches and tests of the ccp charge pump
# ==============================================================================

SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup regulate test unit sizing widths crossings clean

all: ctrl layout

# Missing tools come from Debian; signoff and the PDK must be on the machine
setup:
	bash .ci/setup

include mk/ctrl.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/logic.mk
include mk/datasheet.mk
include mk/widths.mk

# ------------------------------------------------------------------------------
# Main bench
# ------------------------------------------------------------------------------

regulate: setup ctrl
	$(SIGNOFF) sim signoff/ccp.toml regulate --corner tt --samples 0

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit: setup ctrl-test ctrl-gate-test flow-test logic build/layout/ccp_clkbuf.gds
	$(TCLSH) tests/widen_test.tcl
	$(TCLSH) tests/model_test.tcl
	$(TCLSH) tests/measures_test.tcl
	$(TCLSH) tests/ci_times_test.tcl
	PYTHON_EXE=$(PYTHON_EXE) $(TCLSH) tests/pictures_test.tcl

# ccp3 runs beside ccp, and the drawn blocks run one after another beside both
# on one core. Each run is timed (wall, user and system seconds) into
# build/test/NAME.time. The cores are split between ccp and ccp3 about as their
# processor time (five to three), because ngspice runs slow each other down
# when there are more of them than cores.
BLOCK_CONFIGS := $(filter-out signoff/ccp.toml signoff/ccp3.toml,$(CONFIGS))
CORES      := $(shell nproc)
CCP_CORES  := $(shell echo $$(( ($(CORES) * 5 + 7) / 8 )))
CCP3_CORES := $(shell echo $$(( $(CORES) > $(CCP_CORES) ? $(CORES) - $(CCP_CORES) : 1 )))
TIMED = /usr/bin/time -f "%e %U %S" -o build/test/$$name.time

test: setup ctrl layout unit
	@mkdir -p build/test
	@status=0; \
	name=ccp3; $(TIMED) $(SIGNOFF) run signoff/ccp3.toml -j $(CCP3_CORES) > build/test/ccp3.txt 2>&1 & ccp3=$$!; \
	( failed=0; for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(TIMED) $(SIGNOFF) run $$config -j 1 > build/test/$$name.txt 2>&1 || failed=1; \
	  done; exit $$failed ) & blocks=$$!; \
	name=ccp; $(TIMED) $(SIGNOFF) run signoff/ccp.toml -j $(CCP_CORES) || status=1; \
	wait $$ccp3 || status=1; \
	wait $$blocks || status=1; \
	for config in signoff/ccp3.toml $(BLOCK_CONFIGS); do \
	  cat build/test/$$(basename $$config .toml).txt; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

sizing:
	$(SIGNOFF) sim bench/sizing.toml sizing --corner tt --samples 0

# Whole-circuit and block benches where the ranges cross, recorded in
# doc/crossings.rst
crossings: setup ctrl layout
	$(SIGNOFF) sim bench/crossings.toml regulate startup --out build/signoff/crossings \
	  --corner ss_hot,ff_cold,ff_low_supply,ss_high_supply
	$(SIGNOFF) sim bench/crossings.toml comparator divider --out build/signoff/crossings_blocks \
	  --corner ss_hot,ff_cold,ff_low_supply,sf_cold,fs_cold,ss_cold_res_low,ff_hot_res_high,tt_low_supply,tt_high_supply

clean:
	rm -rf build spec
