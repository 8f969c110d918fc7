Doowell channel leakage with the clock stopped, EN low, CLR high and no bias current

.include build/lib/kitcells.spice
.include benches/lib/fixtures.spice
.include spice/channel.spice

* SUPPLIES
* The deep n-well of the well model is on the fixture supply, so its junction leakage is not counted.
Vdd VDD 0 {vdd}
Vddf VDDF 0 {vdd}

* STOPPED INPUTS
Vclk CLKS 0 0
Xclk CLKS CLK VDDF 0 driver
Ven ENS 0 0
Xen ENS EN VDDF 0 driver
Vclr CLRS 0 {vdd}
Xclr CLRS CLR VDDF 0 driver
Xsink IBIAS VDDF 0 biassink ibias=0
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

.save i(vdd)
.option method=gear
.tran 1n 3u

.control
* One OpenMP thread: a second one took 1.8 times the CPU time and saved no wall time.
set num_threads=1
run
meas tran ileak avg i(vdd) from=2u to=3u
let leak_na = -ileak*1e9
print leak_na
.endc
.end
