v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 60 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 40 120 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 40 150 0 0 {name=p6 lab=VBPC}
T {MIRROR INPUT} 300 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MB1 L=3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 270 0 0 {name=l3 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 240 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {four fingers for 2u, the follower source has nine of the same size} 260 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 240 0 0 {name=MB2 L=0.5 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 210 0 0 {name=l5 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 540 240 0 1 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 580 270 0 0 {name=l7 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 580 240 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {low Vt cascode, 1u fingers as in the follower cascode, leaves MB1 its drain voltage} 520 285 0 0 0.15 0.15 {}
T {CASCODE GATE OFFSET} 300 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 460 0 0 {name=RB1 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 460 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 430 0 0 {name=l10 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 300 490 0 0 {name=l11 sig_type=std_logic lab=drop1}
T {nine segments, each 38 mV at 2u (tt) and 35 to 40 mV over corners} 260 505 0 0 0.15 0.15 {}
T {more segments move headroom from MC1 to MC2 in the follower, nine balance them at ss_cold} 260 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 460 0 0 {name=RB2 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 460 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 430 0 0 {name=l13 sig_type=std_logic lab=drop1}
C {devices/lab_pin.sym} 560 490 0 0 {name=l14 sig_type=std_logic lab=drop2}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 460 0 0 {name=RB3 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 460 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 430 0 0 {name=l16 sig_type=std_logic lab=drop2}
C {devices/lab_pin.sym} 820 490 0 0 {name=l17 sig_type=std_logic lab=drop3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 460 0 0 {name=RB4 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l19 sig_type=std_logic lab=drop3}
C {devices/lab_pin.sym} 1080 490 0 0 {name=l20 sig_type=std_logic lab=drop4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 460 0 0 {name=RB5 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l22 sig_type=std_logic lab=drop4}
C {devices/lab_pin.sym} 1340 490 0 0 {name=l23 sig_type=std_logic lab=drop5}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 460 0 0 {name=RB6 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 460 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l25 sig_type=std_logic lab=drop5}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l26 sig_type=std_logic lab=drop6}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 460 0 0 {name=RB7 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 460 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 430 0 0 {name=l28 sig_type=std_logic lab=drop6}
C {devices/lab_pin.sym} 1860 490 0 0 {name=l29 sig_type=std_logic lab=drop7}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 460 0 0 {name=RB8 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l31 sig_type=std_logic lab=drop7}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l32 sig_type=std_logic lab=drop8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 460 0 0 {name=RB9 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 460 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 430 0 0 {name=l34 sig_type=std_logic lab=drop8}
C {devices/lab_pin.sym} 2380 490 0 0 {name=l35 sig_type=std_logic lab=VBP}
T {POWER DOWN} 300 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=MEN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 650 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 680 0 1 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 710 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 680 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {long channel, cuts the bench current path} 260 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 680 0 0 {name=MPU1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 650 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 680 0 1 {name=l41 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 710 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 680 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {small pull-up, only holds VBP at VDD} 520 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 680 0 0 {name=MPU2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 650 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 680 0 1 {name=l45 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 840 710 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 840 680 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {small pull-up, only holds VBPC at VDD} 780 725 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 300 850 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 900 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 300 870 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 300 930 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {wire estimate} 260 945 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 900 0 0 {name=C2 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 560 870 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 560 930 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {wire estimate} 520 945 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 900 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 820 870 0 0 {name=l52 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 930 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {wire estimate} 780 945 0 0 0.15 0.15 {}
