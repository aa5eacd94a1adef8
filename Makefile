# Errand-Stim: build the search logic for d_cosim, run the whole circuit, run sign-off

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

COSIM := build/sar/sar_cal_cosim.so
BUF   := build/stdcells/sky130_fd_sc_hd__buf_2.spice

.PHONY: all top test plots clean

all: $(COSIM) $(BUF)

# Verilator library for ngspice's d_cosim; vlnggen names it after the first .v file
$(COSIM): rtl/sar_cal_cosim.sv rtl/sar_cal.sv
	rm -rf build/sar && mkdir -p build/sar
	cp rtl/sar_cal_cosim.sv build/sar/sar_cal_cosim.v
	cp rtl/sar_cal.sv build/sar/sar_cal.sv
	cd build/sar && $(NGSPICE) -b -- vlnggen --top-module sar_cal_cosim -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL sar_cal_cosim.v sar_cal.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/sar/vlnggen.log; exit 1; }

# Run-time copy of the kit's buffer cell, which the top cell includes
$(BUF): $(STDCELLS)
	mkdir -p build/stdcells
	awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' $< > $@
	grep -q '^\.ends' $@

top: all
	$(SIGNOFF) sim signoff/errand_stim.toml top --corner typical --samples 0

test: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Committed plot of the calibration, from the top bench at typical (needs matplotlib)
plots: all
	$(SIGNOFF) sim signoff/errand_stim.toml top --corner typical --samples 0
	python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib numpy
	build/venv/bin/python doc/plot_calibration.py build/signoff/errand_stim.sim.top/spec/top/typical doc/calibration_typical.png

clean:
	rm -rf build
