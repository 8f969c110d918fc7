v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 60 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=VBPC}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} 40 150 0 0 {name=p6 lab=IN}
C {devices/opin.sym} 40 180 0 0 {name=p7 lab=OUT}
T {CASCODE CURRENT SOURCE} 300 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 270 0 0 {name=MC1 L=3 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 240 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 270 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 300 0 0 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 320 270 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {nine fingers of the bias unit, 4.5u, long so the two followers match} 260 315 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 270 0 0 {name=MC2 L=0.5 W=18 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 240 0 0 {name=l5 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 540 270 0 1 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 580 300 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 270 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {low Vt cascode, short and twice the source's finger count to save headroom} 520 315 0 0 0.15 0.15 {}
T {keeps 116 mV over saturation at ss_cold with a 100 mV well, MC1 107 mV} 520 330 0 0 0.15 0.15 {}
T {SOURCE FOLLOWER} 300 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 490 0 0 {name=MF L=6 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 460 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 490 0 1 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 520 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 490 0 0 {name=l12 sig_type=std_logic lab=OUT}
T {own well on OUT, W/L lifts INW near 1 V, long so the pair matches} 260 535 0 0 0.15 0.15 {}
T {OUTPUT CLAMP} 300 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 710 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 680 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 710 0 1 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 740 0 0 {name=l15 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 320 710 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {minimum, static} 260 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 710 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 680 0 0 {name=l17 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 540 710 0 1 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 740 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 710 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {long channel, leaks while EN is low} 520 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 710 0 0 {name=MCL L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 680 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 800 710 0 1 {name=l22 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 840 740 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 710 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {small, OUT has no other drive when off} 780 755 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 300 880 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 930 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 900 0 0 {name=l25 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 300 960 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {wire estimate} 260 975 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 930 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 560 900 0 0 {name=l27 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 560 960 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {wire estimate} 520 975 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 930 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 820 900 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 960 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {n-well of MF to substrate, not in the device model} 780 975 0 0 0.15 0.15 {}
