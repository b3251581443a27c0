# -----------------------------------------------------------------------------
# layout.mk  Column slice layout and its picture
# -----------------------------------------------------------------------------

PDK_ROOT       ?= /opt/pdk
PYTHON_EXE     ?= python3
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_COLORS  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYOUT_GDS     := build/layout/column_slice.gds

.PHONY: layout plots-layout

# Magic exits 0 even when the script stops on an error, so the old GDS is
# removed first and its absence fails the target.
layout:
	@echo "== column slice drawn by Magic (build/layout)"
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/column_slice.tcl \
	    < /dev/null > build/layout/column_slice.log 2>&1
	@test -s $(LAYOUT_GDS) || { tail -20 build/layout/column_slice.log; exit 1; }

plots-layout: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_GDS) doc/column_slice_layout.png \
	    --layers $(LAYOUT_COLORS)
