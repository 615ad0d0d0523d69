v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -50 -20 50 20 {}
L 4 -70 0 -50 0 {}
T {in} -46 -6 0 0 0.15 0.15 {}
L 4 50 0 70 0 {}
T {out} 46 -6 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
T {vdda} 3 -18 0 0 0.15 0.15 {}
L 4 0 40 0 20 {}
T {vss} 3 6 0 0 0.15 0.15 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=in dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdda dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -50 -65 0 0 0.2 0.2 {}
T {mkdly} -40 -10 0 0 0.2 0.2 {}
