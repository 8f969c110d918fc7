v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 7.5 -97.5 12.5 {name=WELL dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=LGND dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -10 {}
L 4 -100 10 -80 10 {}
T {WELL} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {LGND} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} 0 80 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -30 0 0 0.25 0.25 {}
