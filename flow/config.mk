# The IP's logic, search and sequencer, through the stock flow on sky130hd
FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = errand_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(addprefix $(FLOW_SOURCE_DIR)/../rtl/,errand_logic.sv stim_seq.sv sar_cal.sv))
export SDC_FILE      = $(FLOW_SOURCE_DIR)/constraint.sdc

# ABC reads the period in ps; the SDC's is in ns
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Corners
# VLOGIC spans 1.71 to 1.89 V over -20 to 85 C. The nearest libraries outside that span are ss at
# 1.60 V and ff at 1.95 V. At 1.60 V the cold ss library is the slower one (temperature inversion),
# at 1.95 V the cold ff library has the faster registers and buffers, so both corners are at -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# Routed, the cells take 5000 um2, half of a 100 um core, which holds four of each of the
# stock grid's met4 and met5 straps (27 um apart from 13.6 um in).
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 5 5 105 105
export PLACE_DENSITY = 0.5

# Hold repair
# A margin of 0.1 ns left 0.09 ns of removal slack at the fast corner once routed; 0.2 ns costs
# three hold buffers.
export HOLD_SLACK_MARGIN = 0.2
