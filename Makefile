# mace-driver build

BUILD := build
IVERILOG := iverilog
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: all deps rtl logic flow clean-logic layout gmid driver crossings curves model-plots offset-budget test signoff pytest review-r3 review-r5 review-b5 review-c2 tolerance-compare clean

all: rtl layout

# Calibration logic
# The d_cosim model loads the .vvp into ngspice's libvvp.so, which is Icarus
# 13, so the iverilog 13 on PATH must compile it.
CAL_SAR_RTL := rtl/cal_sar.sv
CAL_SAR_COSIM := $(BUILD)/cal_sar_cosim.vvp

rtl: $(CAL_SAR_COSIM)

$(CAL_SAR_COSIM): tb/cal_sar_cosim.sv $(CAL_SAR_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_sar_cosim -o $@ $^

logic:
	python3 benches/logic.py --require-pass

# Stock OpenROAD flow of the logic, in build/flow
flow:
	python3 flow/run.py

clean-logic:
	rm -rf $(CAL_SAR_COSIM) $(BUILD)/logic

$(BUILD):
	mkdir -p $@

# Drawn OTA core, trim DAC and gain network
# The scripts run on python3 with gdstk and call KLayout for the kit's PCells.
LAYOUT_GDS := $(BUILD)/gds/ota_core.gds $(BUILD)/gds/trim_dac.gds $(BUILD)/gds/gain_network.gds

# The benches simulate the DAC's and the gain network's own extractions, without their shorted dummies.
SIM_NETLISTS := $(BUILD)/sim/trim_dac.spice $(BUILD)/sim/gain_network.spice

layout: $(LAYOUT_GDS) $(SIM_NETLISTS)

$(BUILD)/gds/ota_core.gds: layout/ota_core.py layout/pcells.py
	python3 layout/ota_core.py --out $@

$(BUILD)/gds/trim_dac.gds: layout/trim_dac.py layout/pcells.py
	python3 layout/trim_dac.py --out $@

$(BUILD)/gds/gain_network.gds: layout/gain_network.py layout/pcells.py
	python3 layout/gain_network.py --out $@

$(BUILD)/sim/%.spice: $(BUILD)/gds/%.gds layout/sim_netlist.py spice/%.spice
	mkdir -p $(dir $@)
	python3 layout/sim_netlist.py $* --gds $< --out $@

# Analog design
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff

gmid:
	python3 scripts/gmid_table.py --plot doc/plots/gmid.png

driver: deps rtl layout
	$(SIGNOFF) sim signoff/mace_driver.toml driver --corner typical --samples 0

# Tests and sign-off
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: deps
	$(MAKE) all pytest signoff

# Review cases
review-r3: rtl
	python3 scripts/review_cases.py r3

review-r5: rtl
	python3 scripts/review_cases.py r5

review-b5: rtl layout
	python3 scripts/review_cases.py b5

review-c2: rtl layout
	python3 scripts/review_cases.py c2

# Driver and track benches at their own tolerance against signoff's, over CI's runs
# Rerun and record it whenever a netlist changes, because that redraws every sample's mismatch.
tolerance-compare: rtl layout
	python3 scripts/tolerance_compare.py --bench driver
	python3 scripts/tolerance_compare.py --bench track --samples 0

# Datasheet curves and the model's plots, at typical
curves: rtl layout
	python3 scripts/datasheet_curves.py

model-plots: layout
	python3 scripts/model_plots.py

# Offset and common-mode budgets by source of mismatch, 20 samples at typical and slow
offset-budget: rtl layout
	python3 scripts/offset_budget.py run --standard

# Crossings of the specification's ranges
crossings: rtl layout
	python3 scripts/crossings.py

clean:
	rm -rf $(BUILD)
