# Core layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCK_LAYOUTS := pd_reset comparator bias_mirror stop_latch

.PHONY: layout
layout: $(BLOCK_LAYOUTS:%=build/layout/%.gds) build/layout/core.gds layout-column

# Each script writes its cell's .mag and .gds into build/layout
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
		< /dev/null > $*.log 2>&1 || { tail -30 $*.log; exit 1; }
	test -s $@ || { tail -30 build/layout/$*.log; exit 1; }

build/layout/core.gds: $(BLOCK_LAYOUTS:%=build/layout/%.gds)

# Plot of the drawn core for the documentation, with KLayout's Python module
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout-png
layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/plot_core.py build/layout/core.gds doc/core_layout.png

build/layout/pd_reset.gds build/layout/comparator.gds build/layout/stop_latch.gds: layout/draw.tcl

# Dark-current source
build/layout/dark_source.gds: layout/draw.tcl

# Column-mode cells. trim_mirror is drawn by the bias_mirror script from its
# own array map, chosen by CELL.
.PHONY: layout-column
layout-column: build/layout/trim_mirror.gds build/layout/column_bias.gds build/layout/dark_source.gds \
	build/layout/core_col.gds

build/layout/trim_mirror.gds: layout/bias_mirror.tcl
	mkdir -p build/layout
	cd build/layout && CELL=trim_mirror magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
		< /dev/null > trim_mirror.log 2>&1 || { tail -30 trim_mirror.log; exit 1; }
	test -s $@ || { tail -30 build/layout/trim_mirror.log; exit 1; }

build/layout/column_bias.gds: layout/draw.tcl

# core_col is drawn by the core script, chosen by CELL
build/layout/core_col.gds: layout/core.tcl build/layout/trim_mirror.gds build/layout/dark_source.gds \
		build/layout/pd_reset.gds build/layout/comparator.gds build/layout/stop_latch.gds
	cd build/layout && CELL=core_col magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
		< /dev/null > core_col.log 2>&1 || { tail -30 core_col.log; exit 1; }
	test -s $@ || { tail -30 build/layout/core_col.log; exit 1; }
