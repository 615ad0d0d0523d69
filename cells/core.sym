v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -80 150 -80 {}
L 4 -150 80 150 80 {}
L 4 -150 -80 -150 80 {}
L 4 150 -80 150 80 {}
L 4 -170 -60 -150 -60 {}
T {xp} -147 -65 0 0 0.12 0.12 {}
L 4 -170 -40 -150 -40 {}
T {xn} -147 -45 0 0 0.12 0.12 {}
L 4 170 -60 150 -60 {}
T {yp} 147 -65 0 1 0.12 0.12 {}
L 4 170 -40 150 -40 {}
T {yn} 147 -45 0 1 0.12 0.12 {}
L 4 -110 100 -110 80 {}
T {ap} -113 68 0 0 0.12 0.12 {}
L 4 -90 100 -90 80 {}
T {an} -93 68 0 0 0.12 0.12 {}
L 4 -70 100 -70 80 {}
T {bp} -73 68 0 0 0.12 0.12 {}
L 4 -50 100 -50 80 {}
T {bn} -53 68 0 0 0.12 0.12 {}
L 4 -30 100 -30 80 {}
T {cp} -33 68 0 0 0.12 0.12 {}
L 4 -10 100 -10 80 {}
T {cn} -13 68 0 0 0.12 0.12 {}
L 4 10 100 10 80 {}
T {dp} 7 68 0 0 0.12 0.12 {}
L 4 30 100 30 80 {}
T {dn} 27 68 0 0 0.12 0.12 {}
L 4 50 100 50 80 {}
T {ep} 47 68 0 0 0.12 0.12 {}
L 4 70 100 70 80 {}
T {en} 67 68 0 0 0.12 0.12 {}
L 4 90 100 90 80 {}
T {fp} 87 68 0 0 0.12 0.12 {}
L 4 110 100 110 80 {}
T {fn} 107 68 0 0 0.12 0.12 {}
L 4 -110 -100 -110 -80 {}
T {cm1} -113 -77 0 0 0.12 0.12 {}
L 4 -90 -100 -90 -80 {}
T {cm2} -93 -77 0 0 0.12 0.12 {}
L 4 -170 -20 -150 -20 {}
T {vbn} -147 -25 0 0 0.12 0.12 {}
L 4 -170 0 -150 0 {}
T {vbnc} -147 -5 0 0 0.12 0.12 {}
L 4 -170 20 -150 20 {}
T {vbp} -147 15 0 0 0.12 0.12 {}
L 4 -170 40 -150 40 {}
T {vbpc} -147 35 0 0 0.12 0.12 {}
L 4 -170 60 -150 60 {}
T {vcm} -147 55 0 0 0.12 0.12 {}
L 4 -70 -100 -70 -80 {}
T {vdda} -73 -77 0 0 0.12 0.12 {}
L 4 -50 -100 -50 -80 {}
T {vss} -53 -77 0 0 0.12 0.12 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=xp dir=inout}
B 5 -172.5 -42.5 -167.5 -37.5 {name=xn dir=inout}
B 5 167.5 -62.5 172.5 -57.5 {name=yp dir=out}
B 5 167.5 -42.5 172.5 -37.5 {name=yn dir=out}
B 5 -112.5 97.5 -107.5 102.5 {name=ap dir=inout}
B 5 -92.5 97.5 -87.5 102.5 {name=an dir=inout}
B 5 -72.5 97.5 -67.5 102.5 {name=bp dir=inout}
B 5 -52.5 97.5 -47.5 102.5 {name=bn dir=inout}
B 5 -32.5 97.5 -27.5 102.5 {name=cp dir=inout}
B 5 -12.5 97.5 -7.5 102.5 {name=cn dir=inout}
B 5 7.5 97.5 12.5 102.5 {name=dp dir=inout}
B 5 27.5 97.5 32.5 102.5 {name=dn dir=inout}
B 5 47.5 97.5 52.5 102.5 {name=ep dir=inout}
B 5 67.5 97.5 72.5 102.5 {name=en dir=inout}
B 5 87.5 97.5 92.5 102.5 {name=fp dir=inout}
B 5 107.5 97.5 112.5 102.5 {name=fn dir=inout}
B 5 -112.5 -102.5 -107.5 -97.5 {name=cm1 dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=cm2 dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=vbn dir=in}
B 5 -172.5 -2.5 -167.5 2.5 {name=vbnc dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=vbp dir=in}
B 5 -172.5 37.5 -167.5 42.5 {name=vbpc dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=vcm dir=in}
B 5 -72.5 -102.5 -67.5 -97.5 {name=vdda dir=inout}
B 5 -52.5 -102.5 -47.5 -97.5 {name=vss dir=inout}
T {@name} -150 -115 0 0 0.2 0.2 {}
T {core} -150 112 0 0 0.15 0.15 {}
