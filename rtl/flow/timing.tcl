# Timing of the routed calibrator at one corner: the flow's final database and extracted parasitics,
# the design's own SDC and the 5% derate. doowell/flow.py runs it once for each corner with
# CORNER_LIB (that corner's Liberty), FLOW_RESULTS (the flow's results folder) and FLOW_DIR set.
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_DIR)/calibrator.sdc
source $::env(FLOW_DIR)/derate.tcl
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
report_power -digits 6
