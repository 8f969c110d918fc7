v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 60 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 40 120 0 0 {name=p5 lab=PHIA}
C {devices/opin.sym} 40 150 0 0 {name=p6 lab=PHIB}
T {CLOCK SPLIT} 300 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 290 0 0 {name=MI1P L=0.25 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 260 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 290 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 320 0 0 {name=l3 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 320 290 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {rises with the pass gate, L=0.25 against leakage} 260 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 290 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 260 0 0 {name=l5 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 540 290 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 580 320 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 290 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, its edge starts a ramp} 520 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 290 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 260 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 800 290 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 320 0 0 {name=l11 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 840 290 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {minimum, always on} 780 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 290 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l13 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {minimum, always on, passes the high level} 1040 335 0 0 0.15 0.15 {}
T {The pass gate stands in for a second inverter, and each phase starts one stage after its CLK edge.} 300 380 0 0 0.2 0.2 {}
T {Both split nodes carry the same loads. MI1P is sized for equal rising edges at tt, ss_cold and ff_hot.} 300 405 0 0 0.2 0.2 {}
T {PHASE A RAMP} 300 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 590 0 0 {name=MRAP L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 560 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 590 0 1 {name=l18 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 320 620 0 0 {name=l19 sig_type=std_logic lab=feed_a}
C {devices/lab_pin.sym} 320 590 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {feeds the resistor, L=0.25 against leakage} 260 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 590 0 0 {name=RA L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 590 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 560 0 0 {name=l22 sig_type=std_logic lab=feed_a}
C {devices/lab_pin.sym} 560 620 0 0 {name=l23 sig_type=std_logic lab=ramp_a}
T {0.34 MOhm, sets the pulse width with its own poly capacitance} 520 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 590 0 0 {name=MRAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 560 0 0 {name=l24 sig_type=std_logic lab=ramp_a}
C {devices/lab_pin.sym} 800 590 0 1 {name=l25 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 840 620 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 590 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {minimum, clears the ramp between pulses} 780 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 590 0 0 {name=MFAP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 560 0 0 {name=l28 sig_type=std_logic lab=feed_a}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l29 sig_type=std_logic lab=stop_a}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l30 sig_type=std_logic lab=ramp_a}
C {devices/lab_pin.sym} 1100 590 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {minimum, snaps the ramp high once sensed} 1040 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 590 0 0 {name=MSAP L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l33 sig_type=std_logic lab=ramp_a}
C {devices/lab_pin.sym} 1360 620 0 0 {name=l34 sig_type=std_logic lab=stop_a}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {strong, lifts the trip point where its threshold is low} 1300 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MSAN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l36 sig_type=std_logic lab=stop_a}
C {devices/lab_pin.sym} 280 750 0 1 {name=l37 sig_type=std_logic lab=ramp_a}
C {devices/lab_pin.sym} 320 780 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 750 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {long and weak against MSAP} 260 795 0 0 0.15 0.15 {}
T {The strong PMOS and long NMOS of the sense inverter trip it later on the ramp at ff and 105 C, where the PMOS threshold is low.} 300 840 0 0 0.2 0.2 {}
T {That makes up for part of the lower resistance and higher supply there and holds the pulse within 3.6 to 5.2 ns over corners.} 300 865 0 0 0.2 0.2 {}
T {The resistor is poly because the current of an always-on PMOS rises by about 45 % from 1.8 to 1.98 V, which cut the pulse to 3.2 ns at ff_hot.} 300 890 0 0 0.2 0.2 {}
T {PHASE A GATE AND DRIVER} 300 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=MNAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l41 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l42 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {minimum, source and drain high when idle} 260 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1050 0 0 {name=MNAP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1050 0 1 {name=l45 sig_type=std_logic lab=stop_a}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l46 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {minimum, source and drain high when idle} 520 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1050 0 0 {name=MNAP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1020 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l49 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 840 1080 0 0 {name=l50 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 840 1050 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {minimum, source and drain high when idle} 780 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1050 0 0 {name=MNAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l52 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 1060 1050 0 1 {name=l53 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l54 sig_type=std_logic lab=stack_a1}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {minimum, starts the pulse from the top} 1040 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1050 0 0 {name=MNAN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1020 0 0 {name=l56 sig_type=std_logic lab=stack_a1}
C {devices/lab_pin.sym} 1320 1050 0 1 {name=l57 sig_type=std_logic lab=stop_a}
C {devices/lab_pin.sym} 1360 1080 0 0 {name=l58 sig_type=std_logic lab=stack_a2}
C {devices/lab_pin.sym} 1360 1050 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {minimum, ends the pulse} 1300 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1210 0 0 {name=MNAN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l60 sig_type=std_logic lab=stack_a2}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l61 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {minimum, holds the phase low without EN} 260 1255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1210 0 0 {name=MOAP L=0.25 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l65 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l66 sig_type=std_logic lab=PHIA}
C {devices/lab_pin.sym} 580 1210 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {fast edge on the latch tail, slow ones cost step at ss_cold; two fingers share the PHI drain} 520 1255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1210 0 0 {name=MOAN L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1180 0 0 {name=l68 sig_type=std_logic lab=PHIA}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l69 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 840 1240 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {matched to the PMOS for an even pulse; two fingers} 780 1255 0 0 0.15 0.15 {}
T {PHASE B RAMP} 300 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1420 0 0 {name=MRBP L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1420 0 1 {name=l73 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l74 sig_type=std_logic lab=feed_b}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {feeds the resistor, L=0.25 against leakage} 260 1465 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 1420 0 0 {name=RB L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1420 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 1390 0 0 {name=l77 sig_type=std_logic lab=feed_b}
C {devices/lab_pin.sym} 560 1450 0 0 {name=l78 sig_type=std_logic lab=ramp_b}
T {0.34 MOhm, sets the pulse width with its own poly capacitance} 520 1465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1420 0 0 {name=MRBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1390 0 0 {name=l79 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l80 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 840 1450 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1420 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {minimum, clears the ramp between pulses} 780 1465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1420 0 0 {name=MFBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1390 0 0 {name=l83 sig_type=std_logic lab=feed_b}
C {devices/lab_pin.sym} 1060 1420 0 1 {name=l84 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 1100 1450 0 0 {name=l85 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {minimum, snaps the ramp high once sensed} 1040 1465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1420 0 0 {name=MSBP L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1390 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l88 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 1360 1450 0 0 {name=l89 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 1360 1420 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {strong, lifts the trip point where its threshold is low} 1300 1465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1580 0 0 {name=MSBN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l91 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 280 1580 0 1 {name=l92 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 320 1610 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {long and weak against MSBP} 260 1625 0 0 0.15 0.15 {}
T {PHASE B GATE AND DRIVER} 300 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1790 0 0 {name=MNBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l96 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l97 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {minimum, source and drain high when idle} 260 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1790 0 0 {name=MNBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l100 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l101 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 580 1790 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {minimum, source and drain high when idle} 520 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1790 0 0 {name=MNBP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1760 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l104 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 840 1820 0 0 {name=l105 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {minimum, source and drain high when idle} 780 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1790 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l107 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l108 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 1100 1820 0 0 {name=l109 sig_type=std_logic lab=stack_b1}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {minimum, starts the pulse from the top} 1040 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1790 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1760 0 0 {name=l111 sig_type=std_logic lab=stack_b1}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l112 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 1360 1820 0 0 {name=l113 sig_type=std_logic lab=stack_b2}
C {devices/lab_pin.sym} 1360 1790 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {minimum, ends the pulse} 1300 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1950 0 0 {name=MNBN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1920 0 0 {name=l115 sig_type=std_logic lab=stack_b2}
C {devices/lab_pin.sym} 280 1950 0 1 {name=l116 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 1980 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {minimum, holds the phase low without EN} 260 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1950 0 0 {name=MOBP L=0.25 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1920 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1950 0 1 {name=l120 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 580 1980 0 0 {name=l121 sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {fast edge on the latch tail, slow ones cost step at ss_cold; two fingers share the PHI drain} 520 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1950 0 0 {name=MOBN L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1920 0 0 {name=l123 sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 800 1950 0 1 {name=l124 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 840 1980 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1950 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {matched to the PMOS for an even pulse; two fingers} 780 1995 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 300 2060 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 2160 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2130 0 0 {name=l127 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 300 2190 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire estimate} 260 2205 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 2160 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 560 2130 0 0 {name=l129 sig_type=std_logic lab=clock_passed}
C {devices/lab_pin.sym} 560 2190 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire estimate} 520 2205 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 2160 0 0 {name=C3 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l131 sig_type=std_logic lab=ramp_a}
C {devices/lab_pin.sym} 820 2190 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire estimate} 780 2205 0 0 0.15 0.15 {}
C {devices/capa.sym} 1080 2160 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 1080 2130 0 0 {name=l133 sig_type=std_logic lab=stop_a}
C {devices/lab_pin.sym} 1080 2190 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire estimate} 1040 2205 0 0 0.15 0.15 {}
C {devices/capa.sym} 1340 2160 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 1340 2130 0 0 {name=l135 sig_type=std_logic lab=pulse_a_n}
C {devices/lab_pin.sym} 1340 2190 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire estimate} 1300 2205 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 2320 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2290 0 0 {name=l137 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 300 2350 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {wire estimate} 260 2365 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 2320 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 560 2290 0 0 {name=l139 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 560 2350 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {wire estimate} 520 2365 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 2320 0 0 {name=C8 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 820 2290 0 0 {name=l141 sig_type=std_logic lab=pulse_b_n}
C {devices/lab_pin.sym} 820 2350 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {wire estimate} 780 2365 0 0 0.15 0.15 {}
