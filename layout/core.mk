# Core layout targets
#
# Draw pa_cell, pa_ref and pa_core (layout/pa_core.tcl), then
# drc, lvs, pex and the segment's row (signoff/pa_cell.toml).
#   make -f layout/core.mk core-draw    draws only (the fault's rebuild)
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/pa_cell.gds build/layout/pa_ref.gds build/layout/pa_core.gds
# cores for signoff's simulations (make JOBS=8 on a machine of one's own)
JOBS ?= 2

.PHONY: core-draw core-layout core-plot
core-draw:
	@mkdir -p build/layout
	@rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl < /dev/null > build/layout/pa_core.log 2>&1 || true
	@grep -q '^LAYOUT DONE$$' build/layout/pa_core.log || { grep -i 'error' build/layout/pa_core.log; echo "layout/pa_core.tcl did not finish: see build/layout/pa_core.log"; exit 1; }
	@for f in $(CORE_GDS); do test -s $$f || { echo "$$f not written"; exit 1; }; done
	@grep '^pa_\|^strap\|^emitter' build/layout/pa_core.log

core-layout: build/xschem/pa_cell.spice build/xschem/pa_ref.spice core-draw
	signoff run -j $(JOBS) signoff/pa_cell.toml

# the layout plots of doc/plots (committed)
core-plot: core-draw
	@mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=build/layout/pa_cell.gds -rd cell=pa_cell -rd png=doc/plots/pa_cell_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/pa_core.gds -rd cell=pa_core -rd png=doc/plots/pa_core_layout.png
