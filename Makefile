CONFIG := signoff/pmu.toml
PYTHON ?= python3
BUILD := build
RUNS := doc/runs

.PHONY: all rtl layout main test lint signoff pending clean startup-forced overload clock-sweep tolerances harvest-flat overstress-long crossings

all: main

rtl: $(BUILD)/rtl/pmu_ctrl.vvp

# the layout script needs klayout.db, which the kit's python holds
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout: $(BUILD)/layout/column.gds

$(BUILD)/layout/column.gds: layout/column.py
	$(LAYOUT_PYTHON) layout/column.py

$(BUILD)/rtl/pmu_ctrl.vvp: rtl/pmu_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# whole circuit at typical: V_X1, efficiency and battery current at 10 uA and the top clock
main: rtl
	signoff sim $(CONFIG) main --corner tt | tee $(BUILD)/main.log
	@grep -E "vx1_mean_v|efficiency_pct|ibat_ua" $(BUILD)/main.log >/dev/null || { echo "main: figures missing"; exit 1; }

lint: rtl
	verilator --lint-only -Wall rtl/pmu_ctrl.sv
	yosys -q -p "read_slang rtl/pmu_ctrl.sv; synth -top pmu_ctrl" > $(BUILD)/rtl/synth.log

test: rtl lint
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

CORNERS := tt ss_cold ff_hot

# longer runs outside CI; each writes its figures, failures too, to doc/runs
startup-forced: rtl
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do for pattern in 0 1 2 3; do \
	  signoff sim $(CONFIG) forced --corner $$corner --at pattern=$$pattern; \
	done; done 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/startup_forced.txt

# 30 ua behind load_en at the corner's active code, the eff search's first code
overload: rtl
	mkdir -p $(RUNS)
	for run in tt:10 ss_cold:11 ff_hot:10; do \
	  signoff sim $(CONFIG) overload --corner $${run%:*} --at act=$${run#*:}; \
	done 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/overload.txt

# charge into a flat battery at 3.1 V at every corner
harvest-flat: rtl
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) harvest --corner $$corner --at vdd=3.1; \
	done 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/harvest_flat_battery.txt

# main, droop and the ramp at tt under ngspice's default tolerances and under ci's
tolerances: rtl
	mkdir -p $(RUNS)
	{ for bench in main main_default; do \
	    signoff sim $(CONFIG) $$bench --corner tt; \
	    signoff sim $(CONFIG) $$bench --corner tt --at vdd=3.4; \
	  done; \
	  signoff sim $(CONFIG) ramp --corner tt; \
	  signoff sim $(CONFIG) ramp_default --corner tt; \
	} 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/tolerances_tt.txt

clock-sweep:
	mkdir -p $(RUNS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) clock_sweep --corner $$corner; \
	done 2>&1 | tee $(RUNS)/clock_sweep.txt

clean:
	rm -rf $(BUILD)

# every 1.8 V device of the ramp and of the forced states, outside ci
overstress-long: rtl
	mkdir -p $(RUNS)
	{ for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) overstress_ramp --corner $$corner; \
	    for pattern in 0 1 2 3; do \
	      signoff sim $(CONFIG) overstress_forced --corner $$corner --at pattern=$$pattern; \
	    done; \
	  done; } 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/overstress_long.txt

# each block's shortest bench at the crossings of the specification's ranges, outside ci
CROSSINGS := ss_cold_high ff_hot_low ff_rc_high ss_rc_low
crossings: rtl
	mkdir -p $(RUNS)
	for corner in $(CROSSINGS); do for bench in clock15 ring_bias column bod xgood main; do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner; \
	done; done 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/crossings.txt
