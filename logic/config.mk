# mautrim_trim_sar on the stock flow

export DESIGN_NAME = mautrim_trim_sar
export DESIGN_NICKNAME = mautrim_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/mautrim_trim_sar.sv
export SDC_FILE = $(LOGIC_DIR)/mautrim_trim_sar.sdc

# slow and fast Liberty, as signoff's corners; synthesis still maps with the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
