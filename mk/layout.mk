# =============================================================================
# layout.mk  Drawn cells, written as GDS under build/layout
# =============================================================================

MAGIC       ?= magic
MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout: $@ was not written, see build/layout/$*.log"; exit 1; }
