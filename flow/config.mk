# Tokap calibration logic on sky130hd

export DESIGN_NAME = tokap_cal
export DESIGN_NICKNAME = tokap_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/tokap_cal.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time the corners that sign-off uses for sky130hd
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
