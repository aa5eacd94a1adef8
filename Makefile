# Errand-Stim: build the search logic for d_cosim, run the whole circuit, run sign-off

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
PYTHON_EXE ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

COSIM  := build/logic/errand_logic_cosim.so
BUF    := build/stdcells/sky130_fd_sc_hd__buf_2.spice
LAYOUT := build/layout/output_stage.mag
MAGIC  ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all top test unit plots datasheet clean

all: $(COSIM) $(BUF) $(LAYOUT)

# Verilator library for ngspice's d_cosim; vlnggen names it after the first .v file
LOGIC := rtl/errand_logic.sv rtl/stim_seq.sv rtl/sar_cal.sv
$(COSIM): rtl/errand_logic_cosim.sv $(LOGIC)
	rm -rf build/logic && mkdir -p build/logic
	cp rtl/errand_logic_cosim.sv build/logic/errand_logic_cosim.v
	cp $(LOGIC) build/logic/
	cd build/logic && $(NGSPICE) -b -- vlnggen --top-module errand_logic_cosim -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL errand_logic_cosim.v $(notdir $(LOGIC)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/logic/vlnggen.log; exit 1; }

# Run-time copy of the kit's buffer cell, which the top cell includes
$(BUF): $(STDCELLS)
	mkdir -p build/stdcells
	awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' $< > $@
	grep -q '^\.ends' $@

# Drawn core, from the kit's device generators
$(LAYOUT): layout/output_stage.tcl
	rm -rf build/layout && mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/output_stage.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	test -f $@ || { cat build/layout.log; exit 1; }

top: all
	$(SIGNOFF) sim signoff/errand_stim.toml top --corner typical --samples 0

# Short tests of the project's own measurement and report scripts, then sign-off
test: all unit
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

# Committed plots: the calibration from the top bench at typical (needs matplotlib), and the drawn
# stage through KLayout's Python module
plots: all
	$(SIGNOFF) sim signoff/errand_stim.toml top --corner typical --samples 0
	$(SIGNOFF) sim signoff/errand_stim.toml closed_loop zout short --corner typical --samples 0 --out build/plots -j 2
	python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib numpy
	build/venv/bin/python doc/plot_calibration.py build/signoff/errand_stim.sim.top/spec/top/typical doc/calibration_typical.png
	@set -e; for bench in closed_loop zout short; do \
	  build/venv/bin/python doc/plot_curves.py $$bench build/plots/spec/$$bench/typical doc/$$bench.png; done
	$(PYTHON_EXE) doc/plot_layout.py build/layout/output_stage.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout_output_stage.png

# Datasheet from the last full sign-off run (make test), and the README's table from the same reader
datasheet:
	python3 doc/datasheet.py signoff/errand_stim.toml build/signoff/errand_stim signoff/output_stage.toml build/signoff/output_stage doc/datasheet.md
	python3 doc/results_table.py signoff/errand_stim.toml build/signoff/errand_stim/spec > build/results_table.md

clean:
	rm -rf build

# Recorded runs (doc/runs.md), not run in CI: whole-circuit ramps and block benches at the range crossings
# (the voltage mode's blocks, then the current mode's: stim_dac at codes 1 and 63 and PW 1 and 80,
# stim_compliance, stim_dnl and watchdog)
RUNS_OUT  ?= build/runs
RUNS_JOBS ?= 4
CROSSINGS := slow_hot_low_supply,slow_hot_high_supply,fast_cold_low_supply,fast_cold_high_supply,fast_passives_high,slow_passives_low
RAMP_FIGURES := cal_time_us|offset_mv|code|pre_release_peak_mv|done_before_release_v|done_supply_v|reset_release_supply_v

.PHONY: ramps crossings pairs

# A row that a run misses makes signoff exit 1; the figures are printed all the same.
ramps: all
	-$(SIGNOFF) sim runs/ramps.toml top --corner typical,slow_cold,fast_hot --at tramp=20u,1m --at bias_supply=2.0 --samples 0 --out $(RUNS_OUT)/ramps_bias_up -j $(RUNS_JOBS)
	-$(SIGNOFF) sim runs/ramps.toml top --corner slow_cold,fast_hot --at tramp=20u,1m --samples 0 --out $(RUNS_OUT)/ramps -j $(RUNS_JOBS)
	-$(SIGNOFF) sim runs/ramps.toml top --corner slow_cold --at vdd=5.0 --at tlogic=0,200u --samples 0 --out $(RUNS_OUT)/ramps_logic -j $(RUNS_JOBS)
	@for log in $(RUNS_OUT)/ramps_bias_up/spec/top/*/run.log $(RUNS_OUT)/ramps/spec/top/*/run.log $(RUNS_OUT)/ramps_logic/spec/top/*/run.log; do \
	  awk -v run=$$(basename $$(dirname $$log)) '$$2 == "=" && $$1 ~ /^($(RAMP_FIGURES))$$/ { line = line " " $$1 "=" $$3 } \
	    /^error:/ { line = line " " $$0 } END { print run ":" line }' $$log; \
	done | tee $(RUNS_OUT)/ramps.txt

crossings: all
	-$(SIGNOFF) sim runs/crossings.toml untrimmed stability short swing por --corner $(CROSSINGS) --samples 0 --out $(RUNS_OUT)/crossings -j $(RUNS_JOBS)
	-$(SIGNOFF) sim runs/crossings.toml swing --corner slow_hot_high_supply,fast_cold_high_supply,fast_passives_high --at vdd=5.0 --samples 0 --out $(RUNS_OUT)/crossings_swing -j $(RUNS_JOBS)
	-$(SIGNOFF) sim runs/crossings.toml stim_dac --corner $(CROSSINGS) --at code=1,63 --at pw=1,80 --samples 0 --out $(RUNS_OUT)/crossings_stim_dac -j $(RUNS_JOBS)
	-$(SIGNOFF) sim runs/crossings.toml stim_compliance stim_dnl watchdog --corner $(CROSSINGS) --samples 0 --out $(RUNS_OUT)/crossings_mode -j $(RUNS_JOBS)
	@for log in $(RUNS_OUT)/crossings/spec/*/*/run.log $(RUNS_OUT)/crossings_swing/spec/*/*/run.log \
	  $(RUNS_OUT)/crossings_stim_dac/spec/*/*/run.log $(RUNS_OUT)/crossings_mode/spec/*/*/run.log; do \
	  awk -v run=$$(basename $$(dirname $$(dirname $$log)))/$$(basename $$(dirname $$log)) '/^[A-Za-z_][A-Za-z0-9_]* *= *[-0-9.]/ { sub(/ *= */, "="); line = line " " $$1 } \
	    /^error:/ { line = line " " $$0 } END { print run ":" line }' $$log; \
	done | tee $(RUNS_OUT)/crossings.txt

# Two pairs at code 63 and PW 255, the second fired on BUSY's fall, at typical and fast_hot
PAIR_FIGURES := mismatch_pct|residual_mv|clip_high|second_delay_us|second_mismatch_pct|second_start_mv|second_residual_mv
pairs: all
	-$(SIGNOFF) sim runs/pairs.toml stim --corner typical,fast_hot --at pairs=2 --at pw=255 --at amp_gap=63 --at pw_gap=255 --samples 0 --out $(RUNS_OUT)/pairs -j $(RUNS_JOBS)
	@for log in $(RUNS_OUT)/pairs/spec/stim/*/run.log; do \
	  awk -v run=$$(basename $$(dirname $$log)) '$$2 == "=" && $$1 ~ /^($(PAIR_FIGURES))$$/ { line = line " " $$1 "=" $$3 } \
	    /^error:/ { line = line " " $$0 } END { print run ":" line }' $$log; \
	done | tee $(RUNS_OUT)/pairs.txt

# Model records (doc/runs.md), not run in CI: the final code over an offset sweep, and settling
RECORDS ?= build/records
MODEL := model/errand_stim_rnm.sv rtl/sar_cal.sv

.PHONY: model-sweep model-settle

model-sweep:
	mkdir -p $(RECORDS)
	iverilog -g2012 -s errand_stim_sweep_tb -o $(RECORDS)/model_sweep.vvp model/sweep_tb.sv $(MODEL)
	vvp -n $(RECORDS)/model_sweep.vvp > $(RECORDS)/model_sweep.txt || { cat $(RECORDS)/model_sweep.txt; exit 1; }
	grep -q '^rows ' $(RECORDS)/model_sweep.txt || { cat $(RECORDS)/model_sweep.txt; exit 1; }
	cat $(RECORDS)/model_sweep.txt

model-settle:
	mkdir -p $(RECORDS)
	iverilog -g2012 -s errand_stim_settle_tb -o $(RECORDS)/model_settle.vvp model/settle_tb.sv $(MODEL)
	vvp -n $(RECORDS)/model_settle.vvp > $(RECORDS)/model_settle.txt || { cat $(RECORDS)/model_settle.txt; exit 1; }
	grep -q '^step_peak_current_ma = ' $(RECORDS)/model_settle.txt || { cat $(RECORDS)/model_settle.txt; exit 1; }
	cat $(RECORDS)/model_settle.txt
