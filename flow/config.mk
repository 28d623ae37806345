# shaper_logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = shaper_logic
export DESIGN_NICKNAME = shaper_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/shaper_logic.sv
# the retiming flops are kit cells under SYNTHESIS
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE = $(FLOW_DIR)/shaper_logic.sdc
export SHAPER_SDC = $(SDC_FILE)

# synthesis
# Yosys maps with the typical Liberty, where the kit's OR cells look fine. At
# ss_n40C_1v60 an or3 behind a flop takes 1.0 ns and an or2 0.6 ns, against
# 0.6 ns for a nor3 and an inverter, so we keep Yosys and the resizer away
# from them.
export DONT_USE_CELLS = sky130_fd_sc_hd__or2_* sky130_fd_sc_hd__or2b_* \
    sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
    sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_*
# Each retime_flop instance stays a module of its own until Yosys has mapped
# it, because a flat synthesis merges the equal retiming flops.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 1

# corners
# ss_n40C_1v60 is the slower of the kit's two 1.60 V ss views for this block.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# ports
# Left to itself, buffer_ports picks a delay cell (clkdlybuf4s15_1), which
# adds 0.4 ns and a slow edge in front of every pre-driver.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# repair
# Timing is repaired after the tree only once the port budgets have moved to
# the flops' mean clock arrival.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# hooks
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl
