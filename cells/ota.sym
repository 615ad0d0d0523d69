v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
T {xp} -57 -65 0 0 0.12 0.12 {}
L 4 -80 -40 -60 -40 {}
T {xn} -57 -45 0 0 0.12 0.12 {}
L 4 80 -60 60 -60 {}
T {yp} 57 -65 0 1 0.12 0.12 {}
L 4 80 -40 60 -40 {}
T {yn} 57 -45 0 1 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
T {vcmfb} -57 -25 0 0 0.12 0.12 {}
L 4 -80 0 -60 0 {}
T {vbn} -57 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vbnc} -57 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {vbp} -57 35 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
T {vbpc} -57 55 0 0 0.12 0.12 {}
L 4 -20 -100 -20 -80 {}
T {vdda} -23 -77 0 0 0.12 0.12 {}
L 4 -20 100 -20 80 {}
T {vss} -23 68 0 0 0.12 0.12 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=xp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=xn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=yp dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=yn dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcmfb dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbnc dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vbpc dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdda dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss dir=inout}
T {@name} -60 -115 0 0 0.2 0.2 {}
T {ota} -60 112 0 0 0.15 0.15 {}
