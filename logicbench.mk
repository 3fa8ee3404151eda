# Counter bench around the pixel model

LOGIC_BENCH_SOURCES := benches/logic_bench.py benches/logic_bench.sv model/pixel_model.sv \
	rtl/counter.sv tests/cases/pixel_typical.txt

# Build and run the bench in build/logic_bench, every time
.PHONY: logic-bench
logic-bench: $(LOGIC_BENCH_SOURCES)
	python3 benches/logic_bench.py
