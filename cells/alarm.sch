v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 60 0 0 {name=p3 lab=TRIPA}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=TRIPB}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=CLR}
C {devices/opin.sym} 40 150 0 0 {name=p6 lab=ALARM}
T {SET GATE} 300 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MSP1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l2 sig_type=std_logic lab=TRIPA}
C {devices/lab_pin.sym} 320 270 0 0 {name=l3 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 320 240 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {three-high stack} 260 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 240 0 0 {name=MSP2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 210 0 0 {name=l5 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l6 sig_type=std_logic lab=TRIPB}
C {devices/lab_pin.sym} 580 270 0 0 {name=l7 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 580 240 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {three-high stack} 520 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 240 0 0 {name=MSP3 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 210 0 0 {name=l9 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 800 240 0 1 {name=l10 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 840 270 0 0 {name=l11 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 840 240 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {three-high stack} 780 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l13 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l14 sig_type=std_logic lab=TRIPA}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {long channel, off while idle} 1040 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 240 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 210 0 0 {name=l17 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l18 sig_type=std_logic lab=TRIPB}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {long channel, off while idle} 1300 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 280 400 0 1 {name=l22 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {long channel, off while idle} 260 445 0 0 0.15 0.15 {}
T {CLEAR GATE} 300 570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=MRP1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 620 0 1 {name=l26 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 320 650 0 0 {name=l27 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 320 620 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {two-high stack} 260 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 620 0 0 {name=MRP2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 590 0 0 {name=l29 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 540 620 0 1 {name=l30 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 580 650 0 0 {name=l31 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 580 620 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {two-high stack} 520 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 620 0 0 {name=MRN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 590 0 0 {name=l33 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 800 620 0 1 {name=l34 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 840 650 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 620 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {short, CLR must win the fight} 780 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 620 0 0 {name=MRN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 590 0 0 {name=l37 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l38 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 1100 650 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {long channel, off once set} 1040 665 0 0 0.15 0.15 {}
T {OUTPUT BUFFER} 300 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 840 0 0 {name=MB1P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 840 0 1 {name=l42 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 320 870 0 0 {name=l43 sig_type=std_logic lab=alarm_n}
C {devices/lab_pin.sym} 320 840 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {long channel, light load} 260 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=MB1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 810 0 0 {name=l45 sig_type=std_logic lab=alarm_n}
C {devices/lab_pin.sym} 540 840 0 1 {name=l46 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 580 870 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 840 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {long channel, light load} 520 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 840 0 0 {name=MB2P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 810 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 840 0 1 {name=l50 sig_type=std_logic lab=alarm_n}
C {devices/lab_pin.sym} 840 870 0 0 {name=l51 sig_type=std_logic lab=ALARM}
C {devices/lab_pin.sym} 840 840 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {drives one kit buffer input} 780 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 840 0 0 {name=MB2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l53 sig_type=std_logic lab=ALARM}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l54 sig_type=std_logic lab=alarm_n}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {drives one kit buffer input} 1040 885 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 300 1010 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 1060 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l57 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire estimate} 260 1105 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 1060 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l59 sig_type=std_logic lab=state_n}
C {devices/lab_pin.sym} 560 1090 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire estimate} 520 1105 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 1060 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l61 sig_type=std_logic lab=alarm_n}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire estimate} 780 1105 0 0 0.15 0.15 {}
