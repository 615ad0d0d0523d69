v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 -50 70 50 70 {}
L 4 -50 -70 -50 70 {}
L 4 50 -70 50 70 {}
L 4 -70 -50 -50 -50 {}
T {iref} -47 -55 0 0 0.12 0.12 {}
L 4 70 -50 50 -50 {}
T {vbn} 47 -55 0 1 0.12 0.12 {}
L 4 70 -30 50 -30 {}
T {vbnc} 47 -35 0 1 0.12 0.12 {}
L 4 70 -10 50 -10 {}
T {vbp} 47 -15 0 1 0.12 0.12 {}
L 4 70 10 50 10 {}
T {vbpc} 47 5 0 1 0.12 0.12 {}
L 4 70 30 50 30 {}
T {vbc1} 47 25 0 1 0.12 0.12 {}
L 4 70 50 50 50 {}
T {vbc2} 47 45 0 1 0.12 0.12 {}
L 4 -10 -90 -10 -70 {}
T {vdda} -13 -67 0 0 0.12 0.12 {}
L 4 -10 90 -10 70 {}
T {vss} -13 58 0 0 0.12 0.12 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=iref dir=inout}
B 5 67.5 -52.5 72.5 -47.5 {name=vbn dir=out}
B 5 67.5 -32.5 72.5 -27.5 {name=vbnc dir=out}
B 5 67.5 -12.5 72.5 -7.5 {name=vbp dir=out}
B 5 67.5 7.5 72.5 12.5 {name=vbpc dir=out}
B 5 67.5 27.5 72.5 32.5 {name=vbc1 dir=out}
B 5 67.5 47.5 72.5 52.5 {name=vbc2 dir=out}
B 5 -12.5 -92.5 -7.5 -87.5 {name=vdda dir=inout}
B 5 -12.5 87.5 -7.5 92.5 {name=vss dir=inout}
T {@name} -50 -105 0 0 0.2 0.2 {}
T {bias} -50 102 0 0 0.15 0.15 {}
