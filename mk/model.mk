# =============================================================================
# model.mk  Recorded runs of the pump model
# =============================================================================

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_BENCH   := bench/model_stages.sp bench/model_open.sp model/ccp_pump.sv \
                 model/pump_open_tb.sv scripts/model.tcl
MODEL_LOOP    := model/ccp_pump.sv model/pump_loop_tb.sv rtl/ccp_ctrl.sv scripts/model.tcl

.PHONY: model-records model-load model-trim model-step

model-records: model-load model-trim model-step
model-load: build/model/load.txt
model-trim: build/model/trim.txt
model-step: build/model/step.txt

# -----------------------------------------------------------------------------
# Fitted parameters
# -----------------------------------------------------------------------------

# The model bench writes the plusargs of its corner into build/model
build/model/%.args: $(MODEL_BENCH) $(LAYOUT_CELLS:%=build/layout/%.gds)
	$(SIGNOFF) sim signoff/ccp.toml model --corner $*
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

build/model/%.txt: $(MODEL_CORNERS:%=build/model/%.args) $(MODEL_LOOP)
	$(TCLSH) scripts/model.tcl records $*
