v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
T {inp} -76 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {inn} -76 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {refp} -76 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {refn} -76 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {clk} -76 24 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {outp} 76 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {outn} 76 -36 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {vb} -76 44 0 0 0.15 0.15 {}
L 4 0 -90 0 -70 {}
T {vdda} 3 -68 0 0 0.15 0.15 {}
L 4 0 90 0 70 {}
T {vss} 3 56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=refp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=refn dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=vb dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdda dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@name} -80 -115 0 0 0.2 0.2 {}
T {comparator} -70 -10 0 0 0.2 0.2 {}
