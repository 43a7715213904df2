# =============================================================================
# model.mk  Recorded runs of the pump model
# =============================================================================

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SHARED  := $(wildcard bench/model_*.inc) model/ccp_pump.sv model/pump_open_tb.sv \
                 scripts/model.tcl
MODEL_BENCH   := bench/model_stages.sp bench/model_open.sp $(MODEL_SHARED)
MODEL3_BENCH  := bench/ccp3/model_stages.sp bench/ccp3/model_open.sp $(MODEL_SHARED)
MODEL_LOOP    := model/ccp_pump.sv model/pump_loop_tb.sv rtl/ccp_ctrl.sv scripts/model.tcl

.PHONY: model-records model-load model-trim model-step
.PHONY: model-records-ccp3 model-load-ccp3 model-trim-ccp3 model-step-ccp3

model-records: model-load model-trim model-step
model-load: build/model/load.txt
model-trim: build/model/trim.txt
model-step: build/model/step.txt

model-records-ccp3: model-load-ccp3 model-trim-ccp3 model-step-ccp3
model-load-ccp3: build/model/ccp3/load.txt
model-trim-ccp3: build/model/ccp3/trim.txt
model-step-ccp3: build/model/ccp3/step.txt

# -----------------------------------------------------------------------------
# Fitted parameters
# -----------------------------------------------------------------------------

# The model bench writes the plusargs of its corner into build/model, and
# those of ccp3 into build/model/ccp3. The ccp3 rules have the shorter stem,
# so make takes them over the ccp rules for files under build/model/ccp3.
build/model/%.args: $(MODEL_BENCH) $(LAYOUT_CELLS:%=build/layout/%.gds)
	$(SIGNOFF) sim signoff/ccp.toml model --corner $*
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

build/model/ccp3/%.args: $(MODEL3_BENCH) $(LAYOUT_CELLS:%=build/layout/%.gds)
	$(SIGNOFF) sim signoff/ccp3.toml model --corner $*
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

build/model/%.txt: $(MODEL_CORNERS:%=build/model/%.args) $(MODEL_LOOP)
	$(TCLSH) scripts/model.tcl records $*

build/model/ccp3/%.txt: $(MODEL_CORNERS:%=build/model/ccp3/%.args) $(MODEL_LOOP)
	$(TCLSH) scripts/model.tcl records $* ccp3
