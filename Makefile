CONFIG := signoff/pmu.toml
PYTHON ?= python3
BUILD := build
RUNS := doc/runs

.PHONY: all rtl main test lint signoff pending clean startup-forced overload load-step clock-sweep

all: main

rtl: $(BUILD)/rtl/pmu_ctrl.vvp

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

# longer runs at typical, outside CI; each writes its figures to doc/runs
startup-forced: rtl
	mkdir -p $(RUNS)
	for pattern in 0 1 2 3; do \
	  signoff sim $(CONFIG) forced --corner tt --at pattern=$$pattern; \
	done 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/startup_forced_tt.txt

overload: rtl
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) overload --corner tt 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/overload_tt.txt

load-step: rtl
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) load_step --corner ss_cold 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/load_step_ss_cold.txt

clock-sweep:
	mkdir -p $(RUNS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) clock_sweep --corner $$corner; \
	done 2>&1 | tee $(RUNS)/clock_sweep.txt

clean:
	rm -rf $(BUILD)
