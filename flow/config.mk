# pa_ctrl on sky130hd for the stock OpenROAD flow; DESIGN_CONFIG must be an absolute path
FLOW_DESIGN_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)../rtl/pa_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both library corners, which bracket VDDL (1.6 V to 1.95 V at the analog corners)
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.6

# Spare sites beside every cell. Without them a few met1 shorts between neighbouring pins
# kept the detailed router in stubborn-tile iterations for minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
