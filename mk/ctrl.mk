# =============================================================================
# ctrl.mk  Build and test rules of the ccp_ctrl logic
# =============================================================================

YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

CTRL_RTL     := rtl/ccp_ctrl.sv
CTRL_SCRIPTS := scripts/synth_ctrl.tcl scripts/ctrl_spice.tcl
CTRL_TB      := tests/ctrl_tb.sv
CTRL_KIT_V   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: ctrl ctrl-test ctrl-gate-test

# -----------------------------------------------------------------------------
# Mapping
# -----------------------------------------------------------------------------

ctrl: build/ccp_ctrl.spice build/ccp_ctrl.v

build/ccp_ctrl.spice: $(CTRL_RTL) $(CTRL_SCRIPTS)
	@mkdir -p build
	$(YOSYS) -q -l build/ccp_ctrl.synth.log -c scripts/synth_ctrl.tcl

build/ccp_ctrl.v: build/ccp_ctrl.spice

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

ctrl-test: $(CTRL_RTL) $(CTRL_TB)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/ctrl_tb.vvp $(CTRL_TB) $(CTRL_RTL)
	$(VVP) -n build/ctrl_tb.vvp

# The same testbench on the mapped netlist, with the kit's functional models
ctrl-gate-test: build/ccp_ctrl.v $(CTRL_TB)
	$(IVERILOG) -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 \
	  -o build/ctrl_gate_tb.vvp $(CTRL_TB) build/ccp_ctrl.v \
	  $(CTRL_KIT_V)/primitives.v $(CTRL_KIT_V)/sky130_fd_sc_hd.v
	$(VVP) -n build/ctrl_gate_tb.vvp
