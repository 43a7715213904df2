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
