v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -70 -30 -50 -30 {}
T {yp} -47 -35 0 0 0.12 0.12 {}
L 4 -70 -10 -50 -10 {}
T {yn} -47 -15 0 0 0.12 0.12 {}
L 4 -70 10 -50 10 {}
T {vcm} -47 5 0 0 0.12 0.12 {}
L 4 -70 30 -50 30 {}
T {vbn} -47 25 0 0 0.12 0.12 {}
L 4 70 -30 50 -30 {}
T {vcmfb} 47 -35 0 1 0.12 0.12 {}
L 4 -10 -70 -10 -50 {}
T {cm1} -13 -47 0 0 0.12 0.12 {}
L 4 10 -70 10 -50 {}
T {cm2} 7 -47 0 0 0.12 0.12 {}
L 4 -10 70 -10 50 {}
T {vdda} -13 38 0 0 0.12 0.12 {}
L 4 10 70 10 50 {}
T {vss} 7 38 0 0 0.12 0.12 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=yp dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=yn dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=vcm dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=vbn dir=in}
B 5 67.5 -32.5 72.5 -27.5 {name=vcmfb dir=out}
B 5 -12.5 -72.5 -7.5 -67.5 {name=cm1 dir=in}
B 5 7.5 -72.5 12.5 -67.5 {name=cm2 dir=in}
B 5 -12.5 67.5 -7.5 72.5 {name=vdda dir=inout}
B 5 7.5 67.5 12.5 72.5 {name=vss dir=inout}
T {@name} -50 -85 0 0 0.2 0.2 {}
T {cmfb} -50 82 0 0 0.15 0.15 {}
