# =============================================================================
# datasheet.mk  Runs behind the datasheet curves
# =============================================================================

DATASHEET_RUNS := build/datasheet

.PHONY: datasheet datasheet-ccp3

# Transistor curves at tt, load points at 10 and 40 uA beside the 20 uA of the
# curve run, the model's load record, then the PNGs in doc/
datasheet: setup ctrl layout model-load
	$(SIGNOFF) sim signoff/ccp.toml startup regulate trim --corner tt --samples 0 \
	  --out $(DATASHEET_RUNS)/curves
	$(SIGNOFF) sim signoff/ccp.toml regulate --corner tt --samples 0 --at iload=10u,40u \
	  --out $(DATASHEET_RUNS)/load
	$(TCLSH) scripts/datasheet_plots.tcl $(DATASHEET_RUNS) build/model/load.txt doc

# The same for ccp3: start-up and load curves
datasheet-ccp3: setup ctrl layout model-load-ccp3
	$(SIGNOFF) sim signoff/ccp3.toml startup regulate --corner tt --samples 0 \
	  --out $(DATASHEET_RUNS)/ccp3/curves
	$(SIGNOFF) sim signoff/ccp3.toml regulate --corner tt --samples 0 --at iload=10u,40u \
	  --out $(DATASHEET_RUNS)/ccp3/load
	$(TCLSH) scripts/datasheet_plots.tcl $(DATASHEET_RUNS)/ccp3 build/model/ccp3/load.txt doc ccp3
