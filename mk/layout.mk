# hak24e_core layout: make layout, make layout-plot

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
