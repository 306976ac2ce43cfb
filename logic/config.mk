# mautrim_trim_sar on the stock flow

export DESIGN_NAME = mautrim_trim_sar
export DESIGN_NICKNAME = mautrim_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/mautrim_trim_sar.sv
export SDC_FILE = $(LOGIC_DIR)/mautrim_trim_sar.sdc

# slow and fast Liberty, as signoff's corners; synthesis still maps with the typical library
export CORNERS = slow fast
# logic/flow.py sets SLOW_LIBERTY and FAST_LIBERTY, the files that it also times the routed block with
export SLOW_LIB_FILES = $(SLOW_LIBERTY)
export FAST_LIB_FILES = $(FAST_LIBERTY)
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
