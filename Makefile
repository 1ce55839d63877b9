SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic logic-test tables test-measure calibrate signoff test clean

all: logic

LOGIC_SOURCES := logic/elliq_logic.sv logic/elliq_sar.sv logic/sg13g2_lgcp_1.sv
LOGIC_BUILD := build/logic
LOGIC_LIB := $(LOGIC_BUILD)/elliq_logic.so
NGSPICE_SHIM := $(shell dirname "$$(command -v ngspice)")/../share/ngspice/scripts/src

# logic: d_cosim library for ngspice, built from logic/ by ngspice vlnggen
# The stock shim shifts an int by the bit index, so output bits 32 and up read
# bits 0 to 19. vlnggen is pointed at a copy with 64-bit shifts instead.
# vlnggen names the library after a .v source only, and writes .so for .sv.
logic: $(LOGIC_LIB)

$(LOGIC_LIB): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_BUILD)/vlnggen $@
	mkdir -p $(LOGIC_BUILD)/vlnggen
	cp -r $(NGSPICE_SHIM) $(LOGIC_BUILD)/vlnggen/src
	sed -i 's/(1 << /(1ULL << /g' $(LOGIC_BUILD)/vlnggen/src/verilator_shim.cpp
	grep -q '(1ULL << i)' $(LOGIC_BUILD)/vlnggen/src/verilator_shim.cpp
	echo 'set sourcepath = ( $(CURDIR)/$(LOGIC_BUILD)/vlnggen $$sourcepath )' > $(LOGIC_BUILD)/vlnggen/.spiceinit
	cd $(LOGIC_BUILD)/vlnggen && ngspice vlnggen $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	grep -q -- '-I$(CURDIR)/$(LOGIC_BUILD)/vlnggen/src' $(LOGIC_BUILD)/vlnggen/vlnggen.log \
		|| { echo "vlnggen did not build with the patched shim"; exit 1; }
	test -s $(LOGIC_BUILD)/vlnggen/.so || { tail -30 $(LOGIC_BUILD)/vlnggen/vlnggen.log; exit 1; }
	cp $(LOGIC_BUILD)/vlnggen/.so $@

# logic-test: self-checking Icarus bench of the SAR
logic-test:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/tb_elliq_sar.vvp \
		logic/elliq_sar.sv logic/sg13g2_lgcp_1.sv logic/tb_elliq_sar.sv
	@vvp -n $(LOGIC_BUILD)/tb_elliq_sar.vvp | tee $(LOGIC_BUILD)/tb_elliq_sar.log
	@tail -n 1 $(LOGIC_BUILD)/tb_elliq_sar.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# tables: gm/ID and delay tables at the three corners
tables:
	$(PYTHON) benches/tables.py

test-measure:
	$(PYTHON) -m pytest -q tests

calibrate: logic
	signoff sim signoff/elliq.toml calibration --corner tt

signoff: logic
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: logic logic-test test-measure signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
