v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=WELL}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=LGND}
C {devices/iopin.sym} 40 60 0 0 {name=p3 lab=VSS}
T {SAMPLING RESISTOR} 300 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 150 0 0 {name=RS1 L=1.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 150 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 120 0 0 {name=l2 sig_type=std_logic lab=WELL}
C {devices/lab_pin.sym} 300 180 0 0 {name=l3 sig_type=std_logic lab=segment1}
T {L=1.55 puts four segments at 10k} 260 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 150 0 0 {name=RS2 L=1.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 120 0 0 {name=l5 sig_type=std_logic lab=segment1}
C {devices/lab_pin.sym} 560 180 0 0 {name=l6 sig_type=std_logic lab=segment2}
T {L=1.55 puts four segments at 10k} 520 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 150 0 0 {name=RS3 L=1.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 120 0 0 {name=l8 sig_type=std_logic lab=segment2}
C {devices/lab_pin.sym} 820 180 0 0 {name=l9 sig_type=std_logic lab=segment3}
T {L=1.55 puts four segments at 10k} 780 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 150 0 0 {name=RS4 L=1.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l11 sig_type=std_logic lab=segment3}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l12 sig_type=std_logic lab=LGND}
T {L=1.55 puts four segments at 10k} 1040 195 0 0 0.15 0.15 {}
T {END DUMMIES} 300 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 370 0 0 {name=RD1 L=1.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 370 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 340 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {same as a segment, edge matching} 260 415 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 370 0 0 {name=RD2 L=1.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 370 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 340 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {same as a segment, edge matching} 520 415 0 0 0.15 0.15 {}
T {GROUND STRAP} 300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_m1.sym} 300 590 0 0 {name=RM1 W=1 L=2 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 300 560 0 0 {name=l19 sig_type=std_logic lab=LGND}
C {devices/lab_pin.sym} 300 620 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {0.25 ohm, senses the resistor's own ground} 260 635 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 300 760 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 810 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 780 0 0 {name=l21 sig_type=std_logic lab=segment1}
C {devices/lab_pin.sym} 300 840 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {wire estimate} 260 855 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 810 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 560 780 0 0 {name=l23 sig_type=std_logic lab=segment2}
C {devices/lab_pin.sym} 560 840 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wire estimate} 520 855 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 810 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 820 780 0 0 {name=l25 sig_type=std_logic lab=segment3}
C {devices/lab_pin.sym} 820 840 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {wire estimate} 780 855 0 0 0.15 0.15 {}
