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
T {CLOCK INPUT BUFFER} 300 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MI1P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 270 0 0 {name=l3 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 320 240 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {small input load, PMOS at 0.25 to cut leakage} 260 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 210 0 0 {name=l5 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 540 240 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 580 270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 240 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {small input load, PMOS at 0.25 to cut leakage} 520 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 240 0 0 {name=MI2P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 210 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 240 0 1 {name=l10 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 840 270 0 0 {name=l11 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 840 240 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {small, PMOS at 0.25 to cut leakage} 780 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l13 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l14 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {small, PMOS at 0.25 to cut leakage} 1040 285 0 0 0.15 0.15 {}
T {PHASE A GATE} 300 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 460 0 0 {name=MNAP1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 460 0 1 {name=l18 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 320 490 0 0 {name=l19 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 320 460 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {L=0.25 against leakage} 260 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 460 0 0 {name=MNAP2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 430 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 460 0 1 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 490 0 0 {name=l23 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 580 460 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {L=0.25 against leakage} 520 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 460 0 0 {name=MNAP3 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 430 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 460 0 1 {name=l26 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 840 490 0 0 {name=l27 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 840 460 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {L=0.25 against leakage} 780 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=MNAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l29 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l30 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l31 sig_type=std_logic lab=stack_a1}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {minimum, the next gate is small} 1040 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 460 0 0 {name=MNAN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l33 sig_type=std_logic lab=stack_a1}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l34 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l35 sig_type=std_logic lab=stack_a2}
C {devices/lab_pin.sym} 1360 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {minimum, the next gate is small} 1300 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=MNAN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 0 {name=l37 sig_type=std_logic lab=stack_a2}
C {devices/lab_pin.sym} 280 620 0 1 {name=l38 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 650 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 620 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum, the next gate is small} 260 665 0 0 0.15 0.15 {}
T {PHASE A DELAY AND DRIVER} 300 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 840 0 0 {name=MDA1PS L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 840 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 870 0 0 {name=l43 sig_type=std_logic lab=delay_a1_p}
C {devices/lab_pin.sym} 320 840 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {long and always on, sets the delay without loading the input} 260 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 840 0 0 {name=MDA1P L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 810 0 0 {name=l45 sig_type=std_logic lab=delay_a1_p}
C {devices/lab_pin.sym} 540 840 0 1 {name=l46 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 580 870 0 0 {name=l47 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 580 840 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {small input, L=0.25 against leakage} 520 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 840 0 0 {name=MDA1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 810 0 0 {name=l49 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 800 840 0 1 {name=l50 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 840 870 0 0 {name=l51 sig_type=std_logic lab=delay_a1_n}
C {devices/lab_pin.sym} 840 840 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {minimum input} 780 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 840 0 0 {name=MDA1NS L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l53 sig_type=std_logic lab=delay_a1_n}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {long and always on, sets the delay without loading the input} 1040 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 840 0 0 {name=MDA2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l58 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l59 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 1360 840 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {long channel adds to the gap} 1300 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MDA2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l61 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l62 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {long channel adds to the gap} 260 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1000 0 0 {name=MOAP L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l66 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l67 sig_type=std_logic lab=PHIA}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {drives 40f of latch clock, PMOS at 0.25 against leakage} 520 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1000 0 0 {name=MOAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l69 sig_type=std_logic lab=PHIA}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l70 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {drives 40f of latch clock, PMOS at 0.25 against leakage} 780 1045 0 0 0.15 0.15 {}
T {PHASE B GATE} 300 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1220 0 0 {name=MNBP1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1190 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1220 0 1 {name=l74 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l75 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {L=0.25 against leakage} 260 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1220 0 0 {name=MNBP2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1190 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1220 0 1 {name=l78 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l79 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {L=0.25 against leakage} 520 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1220 0 0 {name=MNBP3 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1190 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1220 0 1 {name=l82 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 840 1250 0 0 {name=l83 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 840 1220 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {L=0.25 against leakage} 780 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1220 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1190 0 0 {name=l85 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 1060 1220 0 1 {name=l86 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 1100 1250 0 0 {name=l87 sig_type=std_logic lab=stack_b1}
C {devices/lab_pin.sym} 1100 1220 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum, the next gate is small} 1040 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1220 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1190 0 0 {name=l89 sig_type=std_logic lab=stack_b1}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l90 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 1360 1250 0 0 {name=l91 sig_type=std_logic lab=stack_b2}
C {devices/lab_pin.sym} 1360 1220 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {minimum, the next gate is small} 1300 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1380 0 0 {name=MNBN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l93 sig_type=std_logic lab=stack_b2}
C {devices/lab_pin.sym} 280 1380 0 1 {name=l94 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {minimum, the next gate is small} 260 1425 0 0 0.15 0.15 {}
T {PHASE B DELAY AND DRIVER} 300 1550 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MDB1PS L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l99 sig_type=std_logic lab=delay_b1_p}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {long and always on, sets the delay without loading the input} 260 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=MDB1P L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1570 0 0 {name=l101 sig_type=std_logic lab=delay_b1_p}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l102 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 580 1630 0 0 {name=l103 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {small input, L=0.25 against leakage} 520 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1600 0 0 {name=MDB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l105 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l106 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l107 sig_type=std_logic lab=delay_b1_n}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {minimum input} 780 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1600 0 0 {name=MDB1NS L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l109 sig_type=std_logic lab=delay_b1_n}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {long and always on, sets the delay without loading the input} 1040 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1600 0 0 {name=MDB2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1570 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l114 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 1360 1630 0 0 {name=l115 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {long channel adds to the gap} 1300 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1760 0 0 {name=MDB2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l117 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l118 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {long channel adds to the gap} 260 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1760 0 0 {name=MOBP L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1730 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l122 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 580 1790 0 0 {name=l123 sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {drives 40f of latch clock, PMOS at 0.25 against leakage} 520 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1760 0 0 {name=MOBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1730 0 0 {name=l125 sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l126 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1760 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {drives 40f of latch clock, PMOS at 0.25 against leakage} 780 1805 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 300 1930 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 1980 0 0 {name=C1 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 300 1950 0 0 {name=l129 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 300 2010 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire estimate} 260 2025 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 1980 0 0 {name=C2 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 560 1950 0 0 {name=l131 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 560 2010 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire estimate} 520 2025 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 1980 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l133 sig_type=std_logic lab=nand_a}
C {devices/lab_pin.sym} 820 2010 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire estimate} 780 2025 0 0 0.15 0.15 {}
C {devices/capa.sym} 1080 1980 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1080 1950 0 0 {name=l135 sig_type=std_logic lab=nand_b}
C {devices/lab_pin.sym} 1080 2010 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire estimate} 1040 2025 0 0 0.15 0.15 {}
C {devices/capa.sym} 1340 1980 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1340 1950 0 0 {name=l137 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 1340 2010 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {wire estimate} 1300 2025 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 2140 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2110 0 0 {name=l139 sig_type=std_logic lab=delay_a2}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {wire estimate} 260 2185 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 2140 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 560 2110 0 0 {name=l141 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 560 2170 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {wire estimate} 520 2185 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 2140 0 0 {name=C8 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 820 2110 0 0 {name=l143 sig_type=std_logic lab=delay_b2}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {wire estimate} 780 2185 0 0 0.15 0.15 {}
