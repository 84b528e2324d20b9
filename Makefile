# doorbell-strobe: top-level Makefile. Each tool's rules live in mk/NAME.mk.
#   make              the parent cells' netlists, the logic (rtl) and the drawn line (layout)
#   make netlist      build/netlist/line.spice and build/netlist/mdll_core.spice from xschem/
#   make schematics   regenerates xschem/ (symbols, line.sch, mdll_core.sch) from xschem/gen_schematics.py
#   make clean        removes build/
# A file in mk/ that needs more cleaning adds a prerequisite to clean (clean: clean-NAME).

.DEFAULT_GOAL := all
.PHONY: all clean

all: netlist rtl layout

include mk/*.mk

clean:
	rm -rf build
