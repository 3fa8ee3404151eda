# balpix

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The pixel and the column run side by side with the cores shared out, and
# the drawn blocks' configurations one after another beside them
WIDE := signoff/balpix.toml signoff/column.toml
NARROW := $(filter-out $(WIDE),$(CONFIGS))
WIDE_CORES := 4
NARROW_CORES := 2

.PHONY: all setup run test pytest signoff crossings clean

all: logic

include logic.mk
include layout.mk
include sweeps.mk
include logicbench.mk
include flow.mk

# Python environment with the package and its tests
setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# One whole-pixel conversion at typical, codes against the formula
run: setup logic layout
	signoff sim signoff/balpix.toml conversion --corner tt
	@grep -hE "^  code|_vpd0_v|_delay_ns|error" build/signoff/balpix.sim.conversion/spec/conversion/tt/command.log

pytest: setup logic
	$(PYTHON) -m pytest -q

# Every configuration, whole, after the unit tests. Each run's output is
# kept in build/ci and printed once all have ended.
signoff: setup logic layout
	@mkdir -p build/ci; status=0; pids=""; \
	for config in $(WIDE); do \
	  signoff run $$config -j $(WIDE_CORES) > build/ci/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for config in $(NARROW); do \
	  signoff run $$config -j $(NARROW_CORES) > build/ci/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  cat build/ci/$$(basename $$config .toml).log; \
	done; exit $$status

test: pytest signoff

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup logic layout
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
