# ciia_cal on sky130hd
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ciia_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/ciia_cal.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in ps, which the flow cannot read from an SDC with variables
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Repair at both ends of the supply and temperature range
# The kit has no library at 1.62 V or 1.98 V, so slow is 1.60 V at 100 C and fast is the
# nearest it ships, 1.95 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
