# Calibrator at 40 MHz. The 5% derate is in derate.tcl, which the flow sources after each read of
# its SDC, since the flow's write_sdc drops it.
# Latch A decides at the rising edge and is read at the falling edge; latch B the other way round.
# A code must reach its trim latches within 3 ns of the edge that sets it, while the other latch's
# decision is held (TAKE), so the outputs get 3 ns after their launching edge.
set period 25.0
set decision_ns 6.0
set code_ns 3.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# RST_N and EN are asynchronous: they reach only the synchronisers' asynchronous clears.
set_false_path -from [get_ports {RST_N EN}]

# A latch's TRIP settles within its evaluation pulse, at most decision_ns after its edge.
set_input_delay -max $decision_ns -clock clk [get_ports TRIPA]
set_input_delay -min 0 -clock clk [get_ports TRIPA]
set_input_delay -max $decision_ns -clock clk -clock_fall [get_ports TRIPB]
set_input_delay -min 0 -clock clk -clock_fall [get_ports TRIPB]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {TRIPA TRIPB RST_N EN}]

set_output_delay -max [expr {$period - $code_ns}] -clock clk -clock_fall [get_ports {TRIMA[*]}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {TRIMA[*]}]
set_output_delay -max [expr {$period - $code_ns}] -clock clk [get_ports {TRIMB[*] CLR CAL_DONE CAL_ERR}]
set_output_delay -min 0 -clock clk [get_ports {TRIMB[*] CLR CAL_DONE CAL_ERR}]
set_load 0.02 [all_outputs]
