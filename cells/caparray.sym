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
T {ap} -47 -55 0 0 0.12 0.12 {}
L 4 70 -50 50 -50 {}
T {an} 47 -55 0 1 0.12 0.12 {}
L 4 -70 -30 -50 -30 {}
T {bp} -47 -35 0 0 0.12 0.12 {}
L 4 70 -30 50 -30 {}
T {bn} 47 -35 0 1 0.12 0.12 {}
L 4 -70 -10 -50 -10 {}
T {cp} -47 -15 0 0 0.12 0.12 {}
L 4 70 -10 50 -10 {}
T {cn} 47 -15 0 1 0.12 0.12 {}
L 4 -70 10 -50 10 {}
T {dp} -47 5 0 0 0.12 0.12 {}
L 4 70 10 50 10 {}
T {dn} 47 5 0 1 0.12 0.12 {}
L 4 -70 30 -50 30 {}
T {ep} -47 25 0 0 0.12 0.12 {}
L 4 70 30 50 30 {}
T {en} 47 25 0 1 0.12 0.12 {}
L 4 -70 50 -50 50 {}
T {fp} -47 45 0 0 0.12 0.12 {}
L 4 70 50 50 50 {}
T {fn} 47 45 0 1 0.12 0.12 {}
L 4 -10 90 -10 70 {}
T {vss} -13 58 0 0 0.12 0.12 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=ap dir=inout}
B 5 67.5 -52.5 72.5 -47.5 {name=an dir=inout}
B 5 -72.5 -32.5 -67.5 -27.5 {name=bp dir=inout}
B 5 67.5 -32.5 72.5 -27.5 {name=bn dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=cp dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=cn dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=dp dir=inout}
B 5 67.5 7.5 72.5 12.5 {name=dn dir=inout}
B 5 -72.5 27.5 -67.5 32.5 {name=ep dir=inout}
B 5 67.5 27.5 72.5 32.5 {name=en dir=inout}
B 5 -72.5 47.5 -67.5 52.5 {name=fp dir=inout}
B 5 67.5 47.5 72.5 52.5 {name=fn dir=inout}
B 5 -12.5 87.5 -7.5 92.5 {name=vss dir=inout}
T {@name} -50 -105 0 0 0.2 0.2 {}
T {caparray} -50 102 0 0 0.15 0.15 {}
