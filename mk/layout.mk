# The drawn line: Magic draws it from layout/*.tcl into build/layout/line.gds (never committed).
#   make layout   the GDS, its extraction with the fingers merged (build/layout/line.spice, the netlist that the
#                 sign-off simulates), and the line's LVS schematic build/netlist/line_lvs.spice (also made by make netlist)

MAGIC      ?= magic
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LINE_LEAVES := mux_front dcell tap_buf line_loads

.PHONY: layout

layout: $(LAYOUT_DIR)/line.gds $(LAYOUT_DIR)/line.spice build/netlist/line_lvs.spice

netlist: build/netlist/line_lvs.spice

# Magic runs in a fresh folder of its own and exits non-zero on any Tcl error in the script.
$(LAYOUT_DIR)/line.gds: $(wildcard layout/*.tcl) mk/layout.mk
	@mkdir -p $(@D)
	@tmp=$$(mktemp -d "$(abspath $(@D))/.line.XXXXXX") || exit 1; \
	if ! (cd "$$tmp" && LAYOUT_SRC=$(abspath layout) LAYOUT_OUT="$$tmp/line.gds" \
	      $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/line.tcl) </dev/null >magic.log 2>&1) \
	   || ! [ -s "$$tmp/line.gds" ]; then \
	  tail -20 "$$tmp/magic.log"; echo "magic failed on layout/line.tcl"; rm -rf "$$tmp"; exit 1; fi; \
	mv -f "$$tmp/line.gds" $@ && mv -f "$$tmp/magic.log" $(@D)/line.log && rm -rf "$$tmp" && echo "layout: $@"

# line's netlist with the leaf blocks it holds, for LVS and for the DC decks that probe its devices
build/netlist/line_lvs.spice: build/netlist/line.spice $(LINE_LEAVES:%=blocks/%.sp) mk/layout.mk
	@mkdir -p $(@D)
	cat $(filter %.spice %.sp,$^) | grep -v '^\.end$$' > $@.tmp && mv -f $@.tmp $@

# Magic's C-only extraction by signoff (it matches the schematic and names the nets as there), then merged
$(LAYOUT_DIR)/line.spice: $(LAYOUT_DIR)/line.gds build/netlist/line_lvs.spice layout/merge_fingers.py mk/extract.toml
	signoff extract mk/extract.toml line
	python3 layout/merge_fingers.py build/extracted/line.spice $@
