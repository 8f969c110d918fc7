v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 -130 150 130 150 {}
L 4 -130 -150 -130 150 {}
L 4 130 -150 130 150 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -150 -130 -130 -130 {}
T {VDD} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -150 -110 -130 -110 {}
T {VSS} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=PHI dir=in sim_pinnumber=3}
L 4 -150 -90 -130 -90 {}
T {PHI} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=INW dir=in sim_pinnumber=4}
L 4 -150 -70 -130 -70 {}
T {INW} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=INR dir=in sim_pinnumber=5}
L 4 -150 -50 -130 -50 {}
T {INR} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=BIT[4:0] dir=in sim_pinnumber=6}
L 4 -150 -30 -130 -30 {}
T {BIT[4:0]} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=BITB[4:0] dir=in sim_pinnumber=7}
L 4 -150 -10 -130 -10 {}
T {BITB[4:0]} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=OUTW dir=out sim_pinnumber=8}
L 4 150 -130 130 -130 {}
T {OUTW} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=OUTR dir=out sim_pinnumber=9}
L 4 150 -110 130 -110 {}
T {OUTR} 125 -114 0 1 0.2 0.2 {}
