Doowell StrongARM core regeneration from PHI to a 0.9 V split

.include build/lib/kitcells.spice

.param tper=25n tpulse=4n tfirst=5n tstop=90n
.param vcm=0.7 vdiff=5m rsource=10k
.csparam half={vdd/2}
.csparam supply={vdd}

* NAND INPUT OF THE OUTPUT LATCH
* Each core output drives two of these in the strongarm's logic leaf.
.subckt nandin IN VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cout OUT VSS 2f
.ends nandin

* SUPPLIES
* The core draws through its own ammeter, so its energy leaves out the buffer and the NAND inputs.
Vdd VDD 0 {vdd}
Vcore VDD VDDC 0

* PHASE
* A kit buffer gives PHI a real edge, a 4 ns evaluation pulse every 25 ns.
Vphi PHIS 0 PULSE(0 {vdd} {tfirst} 50p 50p {tpulse} {tper})
Xphi PHIS 0 0 VDD VDD PHI sky130_fd_sc_hd__buf_2

* INPUTS
* The followers' output resistance and the wire to the other latch, with INW 5 mV above INR.
Vinw INWS 0 {vcm+vdiff/2}
Vinr INRS 0 {vcm-vdiff/2}
Rinw INWS INW {rsource}
Rinr INRS INR {rsource}
Cinw INW 0 15f
Cinr INR 0 15f

* BALANCE CODE 12
Vb4 B4 0 0
Vb3 B3 0 {vdd}
Vb2 B2 0 {vdd}
Vb1 B1 0 0
Vb0 B0 0 0
Vbb4 BB4 0 {vdd}
Vbb3 BB3 0 0
Vbb2 BB2 0 0
Vbb1 BB1 0 {vdd}
Vbb0 BB0 0 {vdd}

Xcore VDDC 0 PHI INW INR B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 OUTW OUTR strongarm_core
Xlw1 OUTW VDD 0 nandin
Xlw2 OUTW VDD 0 nandin
Xlr1 OUTR VDD 0 nandin
Xlr2 OUTR VDD 0 nandin

.save v(phi) v(outw) v(outr) i(vcore)
.option method=gear
.tran 5p {tstop}

.control
set num_threads=1
run

* FOURTH DECISION
* The PHI edge of the fourth pulse is at 80 ns; earlier decisions start from the operating point.
let split = abs(v(outw) - v(outr))
meas tran regen trig v(phi) val=$&half rise=4 targ split val=0.9 rise=4
meas tran outw_low find v(outw) at=83n
meas tran outr_low find v(outr) at=83n
let regen_ns = regen*1e9
print regen_ns outw_low outr_low

* ENERGY PER EVALUATION
* From just before the fourth PHI edge to the end of its precharge
meas tran charge integ i(vcore) from=79n to=90n
let energy_fj = charge*$&supply*1e15
print energy_fj
.endc
.end
