# Counter logic views

COUNTER_RTL := rtl/counter.sv
COUNTER_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
COUNTER_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: logic
logic: build/counter_cosim.so build/counter_gates.sp build/model/Vmodel_run

# vlnggen names its library after the first source whose name ends in .v,
# so the wrapper is linked under that name in a private folder.
build/counter_cosim.so: rtl/counter_cosim.sv $(COUNTER_RTL)
	rm -rf build/counter_cosim
	mkdir -p build/counter_cosim
	ln -s $(CURDIR)/rtl/counter_cosim.sv build/counter_cosim/counter_cosim.v
	cd build/counter_cosim && ngspice vlnggen -- --top-module counter_cosim \
		counter_cosim.v $(CURDIR)/$(COUNTER_RTL) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f build/counter_cosim/counter_cosim.so || { tail -30 build/counter_cosim/vlnggen.log; exit 1; }
	mv build/counter_cosim/counter_cosim.so $@

build/counter_gates.json: $(COUNTER_RTL) rtl/synth.tcl $(COUNTER_LIBERTY)
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/counter_synth.log -c rtl/synth.tcl

build/counter_gates.sp: build/counter_gates.json rtl/gates_to_spice.py $(COUNTER_KIT_SPICE)
	python3 rtl/gates_to_spice.py $< $(COUNTER_KIT_SPICE) $@

# Stop stepped across the synchronizer's sampling edge, outside CI
.PHONY: stop-edge
stop-edge: setup build/counter_gates.sp
	$(PYTHON) benches/stop_edge.py

# Real-number pixel model around the counter's RTL
MODEL_SOURCES := model/model_run.sv model/pixel_model.sv $(COUNTER_RTL)

.PHONY: model
model: build/model/Vmodel_run

build/model/Vmodel_run: $(MODEL_SOURCES)
	rm -rf build/model
	verilator --binary --timing -Wno-fatal -j 2 -Mdir build/model --top-module model_run \
		$(MODEL_SOURCES) > build/model.log 2>&1 || { tail -30 build/model.log; exit 1; }
