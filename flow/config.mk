# koulock logic through the kit's stock OpenROAD flow (ORFS), sky130hd

KOULOCK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KOULOCK_LOGIC := $(abspath $(KOULOCK_FLOW)/../logic)

export DESIGN_NAME = koulock_logic
export DESIGN_NICKNAME = koulock_logic
export PLATFORM = sky130hd

# Logic sources
export VERILOG_FILES = $(sort $(wildcard $(KOULOCK_LOGIC)/*.sv))
export SDC_FILE = $(KOULOCK_FLOW)/koulock_logic.sdc

# Packed arrays and typedefs need the slang frontend, as in make -C logic synth.
export SYNTH_HDL_FRONTEND = slang

# Yosys's generic ABC pass (synth, step fine) ran past 13 minutes here and
# was stopped. The flow's own ABC maps to the cells after it.
export SYNTH_ARGS = -noabc

# The flow would read the SDC's 10 as picoseconds. mon_clk is the faster clock.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Corners, as signoff's sky130hd defaults
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
