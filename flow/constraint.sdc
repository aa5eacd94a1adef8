# The IP's logic, 1 MHz on VLOGIC
current_design errand_logic

set clock_period 1000.0

# Clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# The host's MODE, STIM, AMP and PW arrive as CLK does, through a kit buffer. cmp, rst_n, clip_det
# and wd come through the thick-oxide down shifter, a weak inverter, so the smallest kit inverter
# stands in for it. Each output drives one kit buffer ahead of its up shifter.
set host_inputs [get_ports {mode stim amp[*] pw[*]}]
set analog_inputs [get_ports {clip_det wd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {cmp rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $analog_inputs
set_load 0.01 [all_outputs]

# Comparator result
# cmp follows cmp_clk, a register of this block, through the up shifter, the StrongARM and the down
# shifter, which get half the period. It may change right after an edge, hence no minimum.
set_input_delay -clock clk -max [expr {0.5 * $clock_period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Outputs to the up shifters
# The shifters and the switches behind them hold no clock of this block; half the period leaves
# them the rest of the cycle to settle.
set_output_delay -clock clk -max [expr {0.5 * $clock_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Power-on reset
# rst_n comes from the POR and the ready flags, asynchronous to clk, and reaches only the reset
# synchroniser, so its release gets a bound on the wire and no hold check. The input delay only
# gives the port a clock; the bound replaces its recovery check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay [expr {0.5 * $clock_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Host and analog inputs
# MODE, STIM, clip_det and wd are asynchronous to clk and reach their two-flip-flop synchronisers;
# wd also turns the phase outputs off without a clock. AMP and PW are read only on the edge that
# accepts STIM, three edges after STIM rose, and the host holds them from before that rise. So as
# for rst_n, the input delay only gives each port a clock and a bound on the wire replaces the
# clocked checks.
set_input_delay -clock clk 0.0 [concat $host_inputs $analog_inputs]
set_max_delay [expr {0.5 * $clock_period}] -ignore_clock_latency -from [concat $host_inputs $analog_inputs]
set_false_path -hold -from [concat $host_inputs $analog_inputs]
# wd's way through the block to the phase outputs gets the period, less the half that the output
# delay keeps for the shifters.
set_max_delay $clock_period -ignore_clock_latency -from [get_ports wd] -to [get_ports {phase_c phase_a}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
