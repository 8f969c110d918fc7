Doowell phase pulses on the latch loads

.include build/lib/kitcells.spice
.include benches/lib/fixtures.spice
.include spice/channel.spice

.param tper=25n tfirst=5n tstop=205n
.csparam half={vdd/2}

* SUPPLIES
Vdd VDD 0 {vdd}
Vddf VDDF 0 {vdd}

* STIMULUS
Vclk CLKS 0 PULSE(0 {vdd} {tfirst-25p} 50p 50p {tper/2-50p} {tper})
Xclk CLKS CLK VDDF 0 driver
Ven ENS 0 {vdd}
Xen ENS EN VDDF 0 driver
Vclr CLRS 0 {vdd}
Xclr CLRS CLR VDDF 0 driver
Xsink IBIAS VDDF 0 biassink ibias=2u
Xwell WELL VDDF 0 wellmodel

* CODES AT 20
Vhigh HIGHS 0 {vdd}
Vlow LOWS 0 0
Xa4 HIGHS TRIMA4 VDDF 0 driver
Xa3 LOWS TRIMA3 VDDF 0 driver
Xa2 HIGHS TRIMA2 VDDF 0 driver
Xa1 LOWS TRIMA1 VDDF 0 driver
Xa0 LOWS TRIMA0 VDDF 0 driver
Xb4 HIGHS TRIMB4 VDDF 0 driver
Xb3 LOWS TRIMB3 VDDF 0 driver
Xb2 HIGHS TRIMB2 VDDF 0 driver
Xb1 LOWS TRIMB1 VDDF 0 driver
Xb0 LOWS TRIMB0 VDDF 0 driver

Xch VDD 0 WELL IBIAS EN CLK TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ CLR TRIPA TRIPB ALARM channel
Xla TRIPA VDDF 0 load
Xlb TRIPB VDDF 0 load
Xlal ALARM VDDF 0 load

.save v(clk) v(xch.phia) v(xch.phib)
.option method=gear
* A 20 ps step stops ngspice with a time step too small at the CLK edge near 80 ns, and 50 ps
* moves the delays by about 10 ps, so the step is 25 ps.
.tran 25p {tstop}

.control
* One OpenMP thread: a second one took 1.8 times the CPU time and saved no wall time.
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata phases.dat v(clk) v(xch.phia) v(xch.phib)

* SIXTH CYCLE
* Phase A is read from its rising clock edge at 130 ns, phase B from the falling edge at 142.5 ns.
meas tran rise_a trig v(clk) val=$&half rise=1 td=127.5n targ v(xch.phia) val=$&half rise=1 td=127.5n
meas tran width_a trig v(xch.phia) val=$&half rise=1 td=127.5n targ v(xch.phia) val=$&half fall=1 td=127.5n
meas tran rise_b trig v(clk) val=$&half fall=1 td=140n targ v(xch.phib) val=$&half rise=1 td=140n
meas tran width_b trig v(xch.phib) val=$&half rise=1 td=140n targ v(xch.phib) val=$&half fall=1 td=140n

let delay_a_ns = rise_a*1e9
let delay_b_ns = rise_b*1e9
let pulse_a_ns = width_a*1e9
let pulse_b_ns = width_b*1e9
let skew_ns = delay_b_ns - delay_a_ns
print pulse_a_ns pulse_b_ns delay_a_ns delay_b_ns skew_ns
.endc
.end
