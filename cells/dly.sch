v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=in}
C {opin.sym} -500 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=vdda}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=vss}
T {dly: both edges of in delayed alike, about 3.6 ns at tt (3.1 ns ff_hot, 4.6 ns ss_cold).
Delay line: two inverters at L = 2 um (W = 0.42 um), each loading the next; long-L
inverters vary little over the corners. A plain inverter (NMOS 1 um, PMOS 2 um) and the
output inverter (NMOS 1.5 um, PMOS 3 um) restore ~0.1 ns edges into 8 tgate driver units
and 15 fF of wire.} -500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MD1p W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} -380 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MD1n W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} -380 70 0 1 {name=l6 lab=d1}
C {lab_pin.sym} -380 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -270 0 0 0 {name=MD2p W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -290 0 0 0 {name=l9 lab=d1}
C {lab_pin.sym} -250 -30 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -250 30 0 1 {name=l11 lab=ind}
C {lab_pin.sym} -250 0 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -270 100 0 0 {name=MD2n W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -290 100 0 0 {name=l13 lab=d1}
C {lab_pin.sym} -250 70 0 1 {name=l14 lab=ind}
C {lab_pin.sym} -250 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -250 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MB2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 0 0 0 {name=l17 lab=ind}
C {lab_pin.sym} -80 -30 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} -80 30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} -80 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 100 0 0 {name=l21 lab=ind}
C {lab_pin.sym} -80 70 0 1 {name=l22 lab=nb}
C {lab_pin.sym} -80 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MO2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 320 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=out}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MO1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 100 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 320 70 0 1 {name=l38 lab=out}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=vss}
