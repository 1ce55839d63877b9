SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup logic logic-test model layout tables plots test-measure calibrate step-check calibrate-crossed flow signoff run-times test clean

all: logic

# setup: system and Python packages that the build and the benches use
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync >/dev/null
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	@for tool in ngspice verilator iverilog klayout magic openroad yosys signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing kit: ihp-sg13g2 under PDK_ROOT"; exit 1; }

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

# logic-test: self-checking Icarus bench of the SAR with a stand-in comparator.
# The model bench and the reset test are the logic bench of signoff/elliq.toml.
logic-test:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/tb_elliq_sar.vvp \
		logic/elliq_sar.sv logic/sg13g2_lgcp_1.sv logic/tb_elliq_sar.sv
	@vvp -n $(LOGIC_BUILD)/tb_elliq_sar.vvp | tee $(LOGIC_BUILD)/tb_elliq_sar.log
	@tail -n 1 $(LOGIC_BUILD)/tb_elliq_sar.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# model: the real-number model around the SAR RTL, built once for every bench that runs it
MODEL_SOURCES := model/elliq_model_run.sv model/elliq_model.sv logic/elliq_sar.sv logic/sg13g2_lgcp_1.sv
MODEL_BUILD := build/model

model: $(MODEL_BUILD)/elliq_model

$(MODEL_BUILD)/elliq_model: $(MODEL_SOURCES)
	$(PYTHON) -c 'import sys; sys.path.insert(0, "."); from model import run; run.build("$(MODEL_BUILD)")'

# layout: filter and mux GDS from the kit's PCells, placed and wired by gdstk,
# then Magic's extraction with the gate fingers merged back into the schematic's
# devices, which is what signoff/elliq.toml simulates
DRAWN := filter mux

layout:
	$(PYTHON) layout/core.py
	signoff extract signoff/core.toml $(DRAWN)
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/merge.py build/extracted/$$cell.spice analog/$$cell.spice build/layout/$$cell.spice || exit 1; \
	done

# tables: gm/ID and delay tables at the three corners
tables:
	$(PYTHON) benches/tables.py

# plots: the datasheet's curves, from a run of the curves testbench and from
# the calibration transient of the last sign-off run
plots:
	signoff sim signoff/elliq.toml curves --corner tt,slow,fast --samples 0 -j 3 --out build/plots
	$(PYTHON) doc/plots.py build/signoff/elliq build/plots

test-measure:
	$(PYTHON) -m pytest -q tests

calibrate: logic layout model
	signoff sim signoff/elliq.toml calibration --corner tt

# one-time checks, recorded in doc/ and kept out of make test
step-check: logic layout
	signoff sim signoff/elliq.toml step_check --corner tt,slow,fast

# three crossings that bound the tuning range and the four hot low-supply points
CROSSED_CALIBRATION := ff_res_wcs_cap_bcs_cold,ss_res_bcs_cap_wcs_hot,ss_res_bcs_cap_bcs_cold,ss_hot,ss_res_wcs_cap_bcs_hot,sf_hot,sf_res_bcs_cap_wcs_hot

calibrate-crossed: logic layout model
	signoff sim signoff/crossed.toml calibration --corner $(CROSSED_CALIBRATION) --at tone=0.05 -j 7 --out build/calibrate-crossed

# flow: the SAR through the stock OpenROAD flow, with slack and power
flow:
	signoff sim signoff/elliq.toml flow

signoff: logic layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

run-times:
	$(PYTHON) benches/run_times.py build/signoff

test: layout logic model logic-test test-measure signoff
	@$(MAKE) --no-print-directory run-times
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
