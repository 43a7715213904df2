# =============================================================================
# flow.mk  Place and route of the ccp_ctrl logic
# =============================================================================

.PHONY: flow flow-test

# The whole ORFS flow, in an emptied build/flow
flow:
	$(TCLSH) flow/run.tcl run

flow-test:
	$(TCLSH) tests/flow_test.tcl
