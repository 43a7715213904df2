# =============================================================================
# datasheet.mk  Runs behind the datasheet curves
# =============================================================================

DATASHEET_RUNS := build/datasheet

.PHONY: datasheet

# Transistor curves at tt, load points at 10 and 40 uA beside the 20 uA of the
# curve run, the model's load record, then the PNGs in doc/
datasheet: setup ctrl layout model-load
	$(SIGNOFF) sim signoff/ccp.toml startup regulate trim --corner tt --samples 0 \
	  --out $(DATASHEET_RUNS)/curves
	$(SIGNOFF) sim signoff/ccp.toml regulate --corner tt --samples 0 --at iload=10u,40u \
	  --out $(DATASHEET_RUNS)/load
	$(TCLSH) scripts/datasheet_plots.tcl $(DATASHEET_RUNS) build/model/load.txt doc
