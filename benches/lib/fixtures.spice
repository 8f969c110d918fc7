* Doowell bench fixtures

* PROTECTED WELL
* The well is 2 pF to the deep n-well. At full area the kit's pw2dn junction shows a
* conductance of about 240 uS from the well to ground in ngspice 45, which would load R_s,
* so the junction is kept at its perimeter for leakage and a kit MIM capacitor gives the 2 pF.
* A strike is the double exponential of a pulse of width W and amplitude I, whose charge is I W.
* The ramp source walks the well up slowly for threshold staircases.
.subckt wellmodel WELL DNW VSS amp=0 t0=1 width=10n ramp0=0 ramp1=0 rstart=1n rstop=2n
Xjunction PW DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=351
Xcapacitance PW DNW sky130_fd_pr__cap_mim_m3_1 w=30.7 l=30.7
Xtap PW WELL sky130_fd_pr__res_generic_po w=1 l=1.96
Istrike DNW PW EXP(0 {amp} {t0} {width/20} {t0+width} {width/20})
Iramp DNW PW PWL(0 {ramp0} {rstart} {ramp0} {rstop} {ramp1})
.ends wellmodel

* BIAS CURRENT SINK
* A long-channel kit mirror sinks the bias current from the pin.
.subckt biassink IBIAS VDDF VSS ibias=2u
Iref VDDF NREF {ibias}
XMref NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMout IBIAS NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends biassink

* LOGIC DRIVER AND LOAD
* Every logic input of the channel is driven by a kit buffer, and every logic output loads one.
.subckt driver IN OUT VDDF VSS
X1 IN VSS VSS VDDF VDDF OUT sky130_fd_sc_hd__buf_2
.ends driver

.subckt load IN VDDF VSS
X1 IN VSS VSS VDDF VDDF OPEN sky130_fd_sc_hd__buf_2
.ends load
