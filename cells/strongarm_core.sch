v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1560 -620 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1560 -590 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1560 -560 0 0 {name=p3 lab=PHI}
C {devices/ipin.sym} -1560 -530 0 0 {name=p4 lab=INW}
C {devices/ipin.sym} -1560 -500 0 0 {name=p5 lab=INR}
C {devices/ipin.sym} -1560 -470 0 0 {name=p6 lab=BIT[4:0]}
C {devices/ipin.sym} -1560 -440 0 0 {name=p7 lab=BITB[4:0]}
C {devices/opin.sym} -1560 -410 0 0 {name=p8 lab=OUTW}
C {devices/opin.sym} -1560 -380 0 0 {name=p9 lab=OUTR}
T {LATCH} -60 -560 0 0 0.4 0.4 {}
N -320 -460 320 -460 {lab=VDD}
C {devices/lab_pin.sym} 0 -460 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -340 -400 0 0 {name=MPRESET_OUTW L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -400 0 0 {name=l2 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} -320 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -320 -460 -320 -430 {lab=VDD}
N -320 -370 -320 -340 {lab=OUTW}
T {restores the output
well inside reset} -470 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -400 0 1 {name=MPCROSS_W L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
N -200 -460 -200 -430 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=MPCROSS_R L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 200 -460 200 -430 {lab=VDD}
T {regeneration,
decision in 1.4 ns} -60 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 1 {name=MPRESET_OUTR L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l6 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 320 -460 320 -430 {lab=VDD}
N 320 -370 320 -340 {lab=OUTR}
T {matches MPRESET_OUTW} 370 -380 0 0 0.15 0.15 {}
N -420 -340 -200 -340 {lab=OUTW}
C {devices/lab_pin.sym} -420 -340 0 0 {name=l8 sig_type=std_logic lab=OUTW}
N -200 -370 -200 -310 {lab=OUTW}
N 420 -340 200 -340 {lab=OUTR}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l9 sig_type=std_logic lab=OUTR}
N 200 -370 200 -310 {lab=OUTR}
N -160 -400 -160 -280 {lab=OUTR}
N -160 -340 -120 -340 {lab=OUTR}
C {devices/lab_pin.sym} -120 -340 0 1 {name=l10 sig_type=std_logic lab=OUTR}
N 160 -400 160 -280 {lab=OUTW}
N 160 -340 120 -340 {lab=OUTW}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l11 sig_type=std_logic lab=OUTW}
C {sky130_fd_pr/pfet_01v8.sym} -340 -220 0 0 {name=MPRESET_DRAINW L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -220 0 0 {name=l12 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} -320 -220 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l14 sig_type=std_logic lab=VDD}
N -320 -190 -320 -160 {lab=DRAINW}
N -320 -160 -200 -160 {lab=DRAINW}
T {precharges the pair's
drains within reset} -470 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -280 0 1 {name=MNCROSS_W L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -200 -250 -200 -120 {lab=DRAINW}
C {sky130_fd_pr/nfet_01v8.sym} 180 -280 0 0 {name=MNCROSS_R L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 200 -250 200 -120 {lab=DRAINR}
T {offset small
beside the pair} -60 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -220 0 1 {name=MPRESET_DRAINR L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l17 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 320 -190 320 -160 {lab=DRAINR}
N 320 -160 200 -160 {lab=DRAINR}
T {matches MPRESET_DRAINW} 370 -200 0 0 0.15 0.15 {}
T {The drain precharge devices keep the pair
from integrating a leftover imbalance.} -60 -180 0 0 0.2 0.2 {}
T {TAIL} -60 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=MTAIL L=0.15 W=6 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 240 0 0 {name=l20 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 0 240 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 270 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 0 140 0 210 {lab=TAIL}
T {narrower tails lose
the step at ss_cold} 40 250 0 0 0.15 0.15 {}
T {INPUT PAIR AND TRIM} -1460 -200 0 0 0.4 0.4 {}
N -1460 -120 -200 -120 {lab=DRAINW}
C {devices/lab_pin.sym} -1460 -120 0 0 {name=l23 sig_type=std_logic lab=DRAINW}
N 200 -120 1460 -120 {lab=DRAINR}
C {devices/lab_pin.sym} 1460 -120 0 1 {name=l24 sig_type=std_logic lab=DRAINR}
N -1460 140 1460 140 {lab=TAIL}
C {devices/lab_pin.sym} -1460 140 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 80 0 0 {name=MMAIN_W L=0.3 W=5.04 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -240 80 0 0 {name=l27 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -200 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -200 -120 -200 50 {lab=DRAINW}
N -200 110 -200 140 {lab=TAIL}
T {twelve units, holds the bend
of the step near 2 mV a code} -270 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 80 0 1 {name=MMAIN_R L=0.3 W=5.04 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 80 0 1 {name=l29 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 200 80 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 200 -120 200 50 {lab=DRAINR}
N 200 110 200 140 {lab=TAIL}
T {matches MMAIN_W} 130 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 80 0 1 {name=MUNIT_FIXED_R[0:6] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 80 0 1 {name=l31 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1400 110 1400 140 {lab=TAIL}
N 1400 -10 1400 50 {lab=LEG_FIXED_R[0:6]}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l33 sig_type=std_logic lab=LEG_FIXED_R[0:6]}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -40 0 1 {name=MSWITCH_FIXED_R[0:6] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -40 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1400 -120 1400 -70 {lab=DRAINR}
T {fixed skew, always on,
balance at code 12} 1330 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1420 80 0 0 {name=MUNIT_DUMMY_W[0:6] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1440 80 0 0 {name=l36 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -1400 80 0 1 {name=l37 sig_type=std_logic lab=VSS}
N -1400 110 -1400 140 {lab=TAIL}
N -1400 -10 -1400 50 {lab=LEG_DUMMY_W[0:6]}
C {devices/lab_pin.sym} -1400 20 0 1 {name=l38 sig_type=std_logic lab=LEG_DUMMY_W[0:6]}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -40 0 0 {name=MSWITCH_DUMMY_W[0:6] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1440 -40 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1400 -40 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -1400 -120 -1400 -70 {lab=DRAINW}
T {dummies, always off, even
the drain and gate load} -1470 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 80 0 0 {name=MUNIT_W4[0:15] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -440 80 0 0 {name=l41 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -400 80 0 1 {name=l42 sig_type=std_logic lab=VSS}
N -400 110 -400 140 {lab=TAIL}
N -400 -10 -400 50 {lab=LEG_W4[0:15]}
C {devices/lab_pin.sym} -400 20 0 1 {name=l43 sig_type=std_logic lab=LEG_W4[0:15]}
C {sky130_fd_pr/nfet_01v8.sym} -420 -40 0 0 {name=MSWITCH_W4[0:15] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -40 0 0 {name=l44 sig_type=std_logic lab=BITB[4]}
C {devices/lab_pin.sym} -400 -40 0 1 {name=l45 sig_type=std_logic lab=VSS}
N -400 -120 -400 -70 {lab=DRAINW}
T {units of one step, switches
short for a small drain load} -470 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 80 0 1 {name=MUNIT_R4[0:15] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 80 0 1 {name=l46 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 400 80 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 400 110 400 140 {lab=TAIL}
N 400 -10 400 50 {lab=LEG_R4[0:15]}
C {devices/lab_pin.sym} 400 20 0 0 {name=l48 sig_type=std_logic lab=LEG_R4[0:15]}
C {sky130_fd_pr/nfet_01v8.sym} 420 -40 0 1 {name=MSWITCH_R4[0:15] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l49 sig_type=std_logic lab=BIT[4]}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 400 -120 400 -70 {lab=DRAINR}
T {units of one step, switches
short for a small drain load} 330 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 80 0 0 {name=MUNIT_W3[0:7] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -640 80 0 0 {name=l51 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -600 80 0 1 {name=l52 sig_type=std_logic lab=VSS}
N -600 110 -600 140 {lab=TAIL}
N -600 -10 -600 50 {lab=LEG_W3[0:7]}
C {devices/lab_pin.sym} -600 20 0 1 {name=l53 sig_type=std_logic lab=LEG_W3[0:7]}
C {sky130_fd_pr/nfet_01v8.sym} -620 -40 0 0 {name=MSWITCH_W3[0:7] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -640 -40 0 0 {name=l54 sig_type=std_logic lab=BITB[3]}
C {devices/lab_pin.sym} -600 -40 0 1 {name=l55 sig_type=std_logic lab=VSS}
N -600 -120 -600 -70 {lab=DRAINW}
T {as W4} -670 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 80 0 1 {name=MUNIT_R3[0:7] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 80 0 1 {name=l56 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 600 80 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 600 110 600 140 {lab=TAIL}
N 600 -10 600 50 {lab=LEG_R3[0:7]}
C {devices/lab_pin.sym} 600 20 0 0 {name=l58 sig_type=std_logic lab=LEG_R3[0:7]}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 1 {name=MSWITCH_R3[0:7] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l59 sig_type=std_logic lab=BIT[3]}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 600 -120 600 -70 {lab=DRAINR}
T {as R4} 530 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 80 0 0 {name=MUNIT_W2[0:3] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -840 80 0 0 {name=l61 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -800 80 0 1 {name=l62 sig_type=std_logic lab=VSS}
N -800 110 -800 140 {lab=TAIL}
N -800 -10 -800 50 {lab=LEG_W2[0:3]}
C {devices/lab_pin.sym} -800 20 0 1 {name=l63 sig_type=std_logic lab=LEG_W2[0:3]}
C {sky130_fd_pr/nfet_01v8.sym} -820 -40 0 0 {name=MSWITCH_W2[0:3] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 -40 0 0 {name=l64 sig_type=std_logic lab=BITB[2]}
C {devices/lab_pin.sym} -800 -40 0 1 {name=l65 sig_type=std_logic lab=VSS}
N -800 -120 -800 -70 {lab=DRAINW}
T {as W4} -870 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 80 0 1 {name=MUNIT_R2[0:3] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 80 0 1 {name=l66 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 800 80 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 800 110 800 140 {lab=TAIL}
N 800 -10 800 50 {lab=LEG_R2[0:3]}
C {devices/lab_pin.sym} 800 20 0 0 {name=l68 sig_type=std_logic lab=LEG_R2[0:3]}
C {sky130_fd_pr/nfet_01v8.sym} 820 -40 0 1 {name=MSWITCH_R2[0:3] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -40 0 1 {name=l69 sig_type=std_logic lab=BIT[2]}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 800 -120 800 -70 {lab=DRAINR}
T {as R4} 730 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1020 80 0 0 {name=MUNIT_W1[0:1] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1040 80 0 0 {name=l71 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -1000 80 0 1 {name=l72 sig_type=std_logic lab=VSS}
N -1000 110 -1000 140 {lab=TAIL}
N -1000 -10 -1000 50 {lab=LEG_W1[0:1]}
C {devices/lab_pin.sym} -1000 20 0 1 {name=l73 sig_type=std_logic lab=LEG_W1[0:1]}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -40 0 0 {name=MSWITCH_W1[0:1] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -40 0 0 {name=l74 sig_type=std_logic lab=BITB[1]}
C {devices/lab_pin.sym} -1000 -40 0 1 {name=l75 sig_type=std_logic lab=VSS}
N -1000 -120 -1000 -70 {lab=DRAINW}
T {as W4} -1070 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 80 0 1 {name=MUNIT_R1[0:1] L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l76 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l77 sig_type=std_logic lab=VSS}
N 1000 110 1000 140 {lab=TAIL}
N 1000 -10 1000 50 {lab=LEG_R1[0:1]}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l78 sig_type=std_logic lab=LEG_R1[0:1]}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -40 0 1 {name=MSWITCH_R1[0:1] L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -40 0 1 {name=l79 sig_type=std_logic lab=BIT[1]}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 1000 -120 1000 -70 {lab=DRAINR}
T {as R4} 930 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1220 80 0 0 {name=MUNIT_W0 L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1240 80 0 0 {name=l81 sig_type=std_logic lab=INW}
C {devices/lab_pin.sym} -1200 80 0 1 {name=l82 sig_type=std_logic lab=VSS}
N -1200 110 -1200 140 {lab=TAIL}
N -1200 -10 -1200 50 {lab=LEG_W0}
C {devices/lab_pin.sym} -1200 20 0 1 {name=l83 sig_type=std_logic lab=LEG_W0}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -40 0 0 {name=MSWITCH_W0 L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1240 -40 0 0 {name=l84 sig_type=std_logic lab=BITB[0]}
C {devices/lab_pin.sym} -1200 -40 0 1 {name=l85 sig_type=std_logic lab=VSS}
N -1200 -120 -1200 -70 {lab=DRAINW}
T {as W4} -1270 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 80 0 1 {name=MUNIT_R0 L=0.3 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l86 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 1200 110 1200 140 {lab=TAIL}
N 1200 -10 1200 50 {lab=LEG_R0}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l88 sig_type=std_logic lab=LEG_R0}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -40 0 1 {name=MSWITCH_R0 L=0.15 W=0.45 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l89 sig_type=std_logic lab=BIT[0]}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l90 sig_type=std_logic lab=VSS}
N 1200 -120 1200 -70 {lab=DRAINR}
T {as R4} 1130 160 0 0 0.15 0.15 {}
T {Low-threshold units at 0.42/0.3 give a step near 5.8 mV with INW near 1 V. Each unit's switch sits in its drain leg,
so its source stays on the tail whether it is on or off, and its gate load on INW and INR does not depend on the code.
The main devices need no switch. Every unit array is a vectored instance, so each unit draws its own mismatch.} -1460 240 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -1460 400 0 0 0.4 0.4 {}
C {devices/capa.sym} -1400 500 0 0 {name=CWIRE0 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -1400 470 0 0 {name=l91 sig_type=std_logic lab=DRAINW}
C {devices/lab_pin.sym} -1400 530 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -1260 500 0 0 {name=CWIRE1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -1260 470 0 0 {name=l93 sig_type=std_logic lab=DRAINR}
C {devices/lab_pin.sym} -1260 530 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -1120 500 0 0 {name=CWIRE2 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -1120 470 0 0 {name=l95 sig_type=std_logic lab=OUTW}
C {devices/lab_pin.sym} -1120 530 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -980 500 0 0 {name=CWIRE3 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -980 470 0 0 {name=l97 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} -980 530 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -840 500 0 0 {name=CWIRE4 value=6f lvs_ignore=open}
C {devices/lab_pin.sym} -840 470 0 0 {name=l99 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -840 530 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -700 500 0 0 {name=CWIRE5 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -700 470 0 0 {name=l101 sig_type=std_logic lab=BIT[0]}
C {devices/lab_pin.sym} -700 530 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -560 500 0 0 {name=CWIRE6 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -560 470 0 0 {name=l103 sig_type=std_logic lab=BITB[0]}
C {devices/lab_pin.sym} -560 530 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -420 500 0 0 {name=CWIRE7 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -420 470 0 0 {name=l105 sig_type=std_logic lab=BIT[1]}
C {devices/lab_pin.sym} -420 530 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -280 500 0 0 {name=CWIRE8 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -280 470 0 0 {name=l107 sig_type=std_logic lab=BITB[1]}
C {devices/lab_pin.sym} -280 530 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -140 500 0 0 {name=CWIRE9 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -140 470 0 0 {name=l109 sig_type=std_logic lab=BIT[2]}
C {devices/lab_pin.sym} -140 530 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 500 0 0 {name=CWIRE10 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 0 470 0 0 {name=l111 sig_type=std_logic lab=BITB[2]}
C {devices/lab_pin.sym} 0 530 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 140 500 0 0 {name=CWIRE11 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 140 470 0 0 {name=l113 sig_type=std_logic lab=BIT[3]}
C {devices/lab_pin.sym} 140 530 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 280 500 0 0 {name=CWIRE12 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 280 470 0 0 {name=l115 sig_type=std_logic lab=BITB[3]}
C {devices/lab_pin.sym} 280 530 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 500 0 0 {name=CWIRE13 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 420 470 0 0 {name=l117 sig_type=std_logic lab=BIT[4]}
C {devices/lab_pin.sym} 420 530 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 500 0 0 {name=CWIRE14 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 560 470 0 0 {name=l119 sig_type=std_logic lab=BITB[4]}
C {devices/lab_pin.sym} 560 530 0 0 {name=l120 sig_type=std_logic lab=VSS}
