v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
T {vrefp} -76 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {vrefn} -76 -6 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {th_hi} 76 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {th_mid} 76 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {th_lo} 76 14 0 1 0.15 0.15 {}
L 4 0 60 0 40 {}
T {vss} 3 26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vrefp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vrefn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=th_hi dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=th_mid dir=out}
B 5 97.5 17.5 102.5 22.5 {name=th_lo dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {cmpref} -70 -10 0 0 0.2 0.2 {}
