* Doowell channel

.subckt channel VDD VSS WELL IBIAS EN CLK
+ TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ CLR TRIPA TRIPB ALARM

* FRONT END
Xsampler WELL LGND VSS sampler
Xbias VDD VSS IBIAS EN VBP VBPC bias
Xfolw VDD VSS VBP VBPC EN WELL INW follower
Xfolr VDD VSS VBP VBPC EN LGND INR follower

* STRONGARM
* The drawn core with its pair and trim array, and the trim latches and output latch beside it.
.subckt strongarm VDD VSS PHI INW INR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAKE VALID TRIP
Xcore VDD VSS PHI INW INR BIT4 BIT3 BIT2 BIT1 BIT0 BITB4 BITB3 BITB2 BITB1 BITB0 OUTW OUTR strongarm_core
Xlogic VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAKE OUTW OUTR BIT4 BIT3 BIT2 BIT1 BIT0 BITB4 BITB3 BITB2 BITB1 BITB0
+ VALID TRIP strongarm_logic
.ends strongarm

* LATCHES
* Each latch takes its code while the other one holds its decision.
Xphase VDD VSS CLK EN PHIA PHIB phasegen
Xsa VDD VSS PHIA INW INR TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 VALIDB VALIDA TRIPA strongarm
Xsb VDD VSS PHIB INW INR TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0 VALIDA VALIDB TRIPB strongarm
Xalarm VDD VSS TRIPA TRIPB CLR ALARM alarm

* ESTIMATED WIRE LOADS
* INW and INR run past both latches, about 150 um each.
Cinw INW VSS 15f
Cinr INR VSS 15f
Cwell WELL VSS 5f
Clgnd LGND VSS 5f
Cvbp VBP VSS 10f
Cvbpc VBPC VSS 10f
Cphia PHIA VSS 8f
Cphib PHIB VSS 8f
Cvalida VALIDA VSS 4f
Cvalidb VALIDB VSS 4f
Ctripa TRIPA VSS 4f
Ctripb TRIPB VSS 4f
.ends channel
