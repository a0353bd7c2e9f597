LOGIC_BUILD := build/logic

PYTHON_EXE ?= /opt/eda/bin/python3
GDS_BUILD := build/gds
BLOCKS := $(basename $(notdir $(wildcard layout/*.py)))

.PHONY: logic test-rtl layout

# logic netlist, Verilog and SPICE
logic: $(LOGIC_BUILD)/ledtrip_ctrl.v $(LOGIC_BUILD)/ledtrip_ctrl.sp

$(LOGIC_BUILD)/ledtrip_ctrl.v $(LOGIC_BUILD)/ledtrip_ctrl.json &: rtl/ledtrip_ctrl.sv flow/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/ledtrip_ctrl.sp: $(LOGIC_BUILD)/ledtrip_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< -o $@

# each drawn block from its klayout.db script
layout: $(BLOCKS:%=$(GDS_BUILD)/%.gds)

$(GDS_BUILD)/%.gds: layout/%.py
	mkdir -p $(GDS_BUILD)
	$(PYTHON_EXE) $< -o $@

$(GDS_BUILD)/ladder.gds: scripts/ladder_units.py

# icarus bench on the rtl and on the synthesised netlist
test-rtl: $(LOGIC_BUILD)/ledtrip_ctrl.v
	python3 tests/rtl/run_bench.py rtl/ledtrip_ctrl.sv
	python3 tests/rtl/run_bench.py $(LOGIC_BUILD)/ledtrip_ctrl.v

# script tests, and the committed ladder against its generator
.PHONY: all unit signoff test rules picture
all: logic

unit:
	python3 -m pytest -q scripts/tests
	python3 scripts/ladder_units.py --check

# every configuration in signoff/, whole; the limits files are includes, not configurations
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# the project's own measurement of LU.b and the wide-line spacing on every drawn block
rules: layout
	python3 scripts/layout_rules.py $(GDS_BUILD)/*.gds

# doc/layout.png, generated from the drawn blocks
picture: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(GDS_BUILD)/*.gds -o doc/layout.png

test: unit test-rtl test-logic rules signoff

# each block's shortest bench once at the range crossings, outside CI; results go to doc/crossings.rst
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_res_bcs ff_res_wcs
CROSSING_BENCHES := ladder_op tapmux mux_ron decision offset capture_delay

.PHONY: crossings
crossings: logic layout
	mkdir -p build/crossings
	@# one bench's corners in series, because a bench's runs share one folder under build/signoff
	@echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
	  'for corner in $(CROSSING_CORNERS); do signoff sim benches/crossings.toml BENCH --corner $$corner \
	  --samples 0 > build/crossings/BENCH.$$corner.log 2>&1; echo "BENCH $$corner exit $$?"; done'
	@grep -h "^[a-z_]* [a-z_]*:" build/crossings/*.log

# the logic around the real-number model, on the rtl and on the synthesised netlist
.PHONY: test-logic flow
test-logic: $(LOGIC_BUILD)/ledtrip_ctrl.v
	python3 tests/rtl/run_bench.py rtl/ledtrip_ctrl.sv --bench tests/rtl/tb_ledtrip_logic.sv
	python3 tests/rtl/run_bench.py $(LOGIC_BUILD)/ledtrip_ctrl.v --bench tests/rtl/tb_ledtrip_logic.sv

# the stock OpenROAD flow on the logic in build/flow, and the model bench on its routed netlist
flow:
	python3 flow/run_flow.py
	python3 tests/rtl/run_bench.py build/flow/results/ihp-sg13g2/ledtrip_ctrl/base/6_final.v \
	  --bench tests/rtl/tb_ledtrip_logic.sv
