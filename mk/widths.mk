# =============================================================================
# widths.mk  Stage switch width sweep, recorded in doc/sizing.rst
# =============================================================================

WIDTHS_CORNERS := ss_cold,tt,ff_hot
WIDTHS_RUNS    := build/widths

.PHONY: widths widths-schematic

# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

# One corner a process, each running its five widths one after the other
widths: setup layout
	$(SIGNOFF) sim bench/widths.toml widths --corner $(WIDTHS_CORNERS) --samples 0 -j 3 \
	  --out $(WIDTHS_RUNS)/extracted

widths-schematic: setup
	$(SIGNOFF) sim bench/widths.toml widths --corner $(WIDTHS_CORNERS) --samples 0 -j 3 \
	  --schematic --out $(WIDTHS_RUNS)/schematic
