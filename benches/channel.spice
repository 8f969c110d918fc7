Doowell channel with the calibrator in the loop

.include build/lib/kitcells.spice
.include benches/lib/fixtures.spice
.include benches/lib/calibrator.spice
.include spice/channel.spice

.model calibrator_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator.vvp"] delay=100p

* SCHEDULE
* Reset for four cycles, calibration within 65 cycles of release, 100 idle cycles,
* an 80 uA strike of 10 ns, then EN low for ten cycles and 40 cycles awake.
.param tper=25n tfirst=5n trel=111n tidle=1755n tstrike=4262.5n tenlow=4362.5n tenhigh=4612.5n tstop=5612.5n
.param strike=80u width=10n

* SUPPLIES
Vdd VDD 0 {vdd}
Vddf VDDF 0 {vdd}

* STIMULUS
Vclk CLKS 0 PULSE(0 {vdd} {tfirst-25p} 50p 50p {tper/2-50p} {tper})
Xclk CLKS CLK VDDF 0 driver
Vrst RSTS 0 PWL(0 0 {trel} 0 {trel+50p} {vdd})
Xrst RSTS RST_N VDDF 0 driver
Ven ENS 0 PWL(0 {vdd} {tenlow} {vdd} {tenlow+50p} 0 {tenhigh} 0 {tenhigh+50p} {vdd})
Xen ENS EN VDDF 0 driver
Xsink IBIAS VDDF 0 biassink ibias=2u
Xwell WELL VDDF 0 wellmodel amp={strike} t0={tstrike} width={width}

* CHANNEL AND CALIBRATOR
Xch VDD 0 WELL IBIAS EN CLK TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ CLR TRIPA TRIPB ALARM channel
Xcal VDDF 0 CLK RST_N EN TRIPA TRIPB TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ CLR CAL_DONE CAL_ERR calibrator
Xla TRIPA VDDF 0 load
Xlb TRIPB VDDF 0 load
Xlal ALARM VDDF 0 load

.save v(clk) v(rst_n) v(en) v(tripa) v(tripb) v(alarm) v(clr) v(cal_done) v(cal_err) v(well)
+ v(xch.inw) v(xch.inr) i(vdd)
+ v(trima4) v(trima3) v(trima2) v(trima1) v(trima0) v(trimb4) v(trimb3) v(trimb2) v(trimb1) v(trimb0)
.option method=gear reltol=5e-4 xtrtol=1.5 klu bypass=1
* A largest step over 0.25 ns lets a decided latch flip to its other state in a quiet stretch.
.tran 100p 5612.5n 0 0.25n

.control
* One OpenMP thread: a second one took 1.8 times the CPU time and saved no wall time.
set num_threads=1
* A calibration error decides the run: it ends two cycles after CAL_ERR rises, and the post
* reports the calibration alone. 1.3 V lies above an undriven bridge's half supply and below the
* lowest supply; 5.6 us lies inside the last cycle of the schedule (tstop).
stop when v(cal_err) > 1.3
run
let reached = time[length(time) - 1]
if reached < 5.6e-6
  let until = reached + 50e-9
  delete all
  stop when time > $&until
  resume
end
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(rst_n) v(en) v(tripa) v(tripb) v(alarm) v(clr) v(cal_done) v(cal_err) v(well) v(xch.inw) v(xch.inr) i(vdd) v(trima4) v(trima3) v(trima2) v(trima1) v(trima0) v(trimb4) v(trimb3) v(trimb2) v(trimb1) v(trimb0)
.endc
.end
