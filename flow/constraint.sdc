# Search logic, 1 MHz on VLOGIC
current_design sar_cal

set clock_period 1000.0

# Clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# cmp and rst_n come through the thick-oxide down shifter, a weak inverter, so the smallest kit
# inverter stands in for it. Each output drives one kit buffer ahead of its up shifter.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {cmp rst_n}]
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

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
