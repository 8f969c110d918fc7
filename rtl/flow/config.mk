# The calibrator through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME), sky130hd at 40 MHz.
# Run by doowell/flow.py, which sets FLOW_DIR to this folder and WORK_HOME under build/flow.
export DESIGN_NAME = calibrator
export DESIGN_NICKNAME = calibrator
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../calibrator.sv
export SDC_FILE = $(FLOW_DIR)/calibrator.sdc
# Yosys's own reader cannot parse the SystemVerilog.
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# The codes' 3 ns budget at the slow corner is the tightest path: repair it with some margin, and buffer
# the ports with a plain buffer (the resizer's own pick was a delay buffer of 0.6 ns).
export SETUP_SLACK_MARGIN = 0.3
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# The platform's setRC.tcl and the 5% derate, sourced after every read of the SDC.
export LAYER_PARASITICS_FILE = $(FLOW_DIR)/derate.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
