# ==============================================================================
# Makefile  Build, benches and tests of the ccp charge pump
# ==============================================================================

SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all regulate test unit sizing clean

all: ctrl

include mk/ctrl.mk

# ------------------------------------------------------------------------------
# Main bench
# ------------------------------------------------------------------------------

regulate: ctrl
	$(SIGNOFF) sim signoff/ccp.toml regulate --corner tt --samples 0

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit: ctrl-test
	$(TCLSH) tests/widen_test.tcl

test: ctrl unit
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

sizing:
	$(SIGNOFF) sim bench/sizing.toml sizing --corner tt --samples 0

clean:
	rm -rf build spec
