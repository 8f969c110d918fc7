* The deck defines the parameter vdd and the d_cosim model calibrator_rtl, with an explicit
* delay and the absolute path of build/cosim/calibrator.vvp. A relative path is taken from
* the directory that ngspice runs in, and a file that is not found only gives a warning and
* a calibrator whose outputs stay low.
* VDD sets no level here, because the bridges take their levels from vdd.
.subckt calibrator VDD VSS CLK RST_N EN TRIPA TRIPB
+ TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ CLR CAL_DONE CAL_ERR

* INPUT PINS
* About one standard-cell flop input on each pin
cpin_clk CLK VSS 2f
cpin_rst_n RST_N VSS 2f
cpin_en EN VSS 2f
cpin_tripa TRIPA VSS 2f
cpin_tripb TRIPB VSS 2f

* INPUT BRIDGES
* The first bit of a d_cosim vector is its most significant bit.
ainput [%vd(TRIPB VSS) %vd(TRIPA VSS) %vd(EN VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [din4 din3 din2 din1 din0] calibrator_input
.model calibrator_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* LOGIC
alogic [din4 din3 din2 din1 din0]
+ [dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ calibrator_rtl

* OUTPUT BRIDGES
aoutput [dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [%vd(drive_cal_err VSS) %vd(drive_cal_done VSS) %vd(drive_clr VSS)
+ %vd(drive_trimb4 VSS) %vd(drive_trimb3 VSS) %vd(drive_trimb2 VSS) %vd(drive_trimb1 VSS)
+ %vd(drive_trimb0 VSS) %vd(drive_trima4 VSS) %vd(drive_trima3 VSS) %vd(drive_trima2 VSS)
+ %vd(drive_trima1 VSS) %vd(drive_trima0 VSS)] calibrator_output
.model calibrator_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p

* SERIES RESISTORS
* About 1 kOhm of generic poly on each output, so the pins see a real source impedance
xr_cal_err drive_cal_err CAL_ERR sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_cal_done drive_cal_done CAL_DONE sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_clr drive_clr CLR sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trimb4 drive_trimb4 TRIMB4 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trimb3 drive_trimb3 TRIMB3 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trimb2 drive_trimb2 TRIMB2 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trimb1 drive_trimb1 TRIMB1 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trimb0 drive_trimb0 TRIMB0 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trima4 drive_trima4 TRIMA4 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trima3 drive_trima3 TRIMA3 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trima2 drive_trima2 TRIMA2 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trima1 drive_trima1 TRIMA1 sky130_fd_pr__res_generic_po w=0.5 l=11.5
xr_trima0 drive_trima0 TRIMA0 sky130_fd_pr__res_generic_po w=0.5 l=11.5
.ends calibrator
