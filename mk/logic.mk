# ==============================================================================
# logic.mk  Logic bench of ccp_ctrl around the pump model
# ==============================================================================

LOGIC_DIR := build/logic

.PHONY: logic logic-bench

logic:
	$(TCLSH) tests/logic_test.tcl

# The signoff command bench, run by hand into build/logic
logic-bench: build/ccp_ctrl.v
	@mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(LOGIC_DIR) $(TCLSH) scripts/logic.tcl run
