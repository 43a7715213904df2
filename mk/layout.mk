# =============================================================================
# layout.mk  Drawn cells, written as GDS under build/layout
# =============================================================================

MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: layout pictures

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout: $@ was not written, see build/layout/$*.log"; exit 1; }

# -----------------------------------------------------------------------------
# Pictures
# -----------------------------------------------------------------------------

pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# The dividers draw their string from the schematic and place the tap selector's GDS
build/layout/ccp_divider.gds: layout/common/divider.tcl netlist/ccp_divider.spice build/layout/ccp_tapsel.gds
build/layout/ccp3_divider.gds: layout/common/divider.tcl netlist/ccp3_divider.spice build/layout/ccp_tapsel.gds

# The reservoirs place their MIM units through a shared file
build/layout/ccp_cout.gds build/layout/ccp3_cout.gds: layout/common/mim.tcl
