# layouts: make layout and make layout-plot for the core, make vco-layout and make vco-plot for the oscillator,
# make lef for the abstracts of both

KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot

# Always redrawn: it takes seconds, and a planted fault patches the script in a copy.
layout:
	mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/core.py

layout-plot: layout
	$(KLAYOUT_ENV) klayout -zz -r docs/plot_layout.py

signoff: layout

# Magic's extraction with the fingers merged back, which signoff simulates in place of its
# own finger-by-finger netlist (about 80 times slower in ngspice)
.PHONY: extracted
extracted: layout
	signoff extract layout/extract.toml hak24e_core
	python3 layout/merge_fingers.py build/extracted/hak24e_core.spice build/extracted/hak24e_core_merged.spice

signoff: extracted

# The oscillator, drawn and extracted the same way. vco-caps prints the tank nodes' extracted
# capacitance, which moves the carrier by about 0.2% a femtofarad.
.PHONY: vco-layout vco-plot vco-extracted vco-caps

vco-layout:
	mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/vco.py

vco-plot: vco-layout
	LAYOUT_CELL=vco $(KLAYOUT_ENV) klayout -zz -r docs/plot_layout.py

vco-extracted: vco-layout
	signoff extract layout/extract.toml vco
	python3 layout/merge_fingers.py build/extracted/vco.spice build/extracted/vco_merged.spice

vco-caps: vco-extracted
	python3 layout/net_caps.py build/extracted/vco_merged.spice TANKP TANKN

signoff: vco-extracted

# LEF abstracts of both drawn blocks
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: lef

lef: layout vco-layout
	mkdir -p build/lef
	for cell in vco hak24e_core; do \
	  rm -f build/lef/$$cell.lef; \
	  LEF_GDS=build/gds/$$cell.gds LEF_CELL=$$cell LEF_OUT=build/lef/$$cell.lef \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > build/lef/$$cell.log 2>&1 \
	    || { cat build/lef/$$cell.log; exit 1; }; \
	  test -s build/lef/$$cell.lef || { cat build/lef/$$cell.log; echo "lef: no build/lef/$$cell.lef"; exit 1; }; \
	done

signoff: lef
