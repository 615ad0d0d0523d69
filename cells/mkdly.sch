v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=in}
C {opin.sym} -700 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -700 -240 0 0 {name=p3 lab=vdda}
C {iopin.sym} -700 -210 0 0 {name=p4 lab=vss}
T {------------------------------------------------------------
mkdly.sch  make delay on an enable line
------------------------------------------------------------
out = in AND (in delayed): a falling edge of in passes
at once (the NAND's series NMOS on in), a rising edge only after the chain.
It holds the gap short yy open until the comparators have decided on Y: the
strobe delay is 3.4-4.3 ns and the latch's window ends about 7 ns later, so
the rising edge must come at least 12 ns after in rises at every corner.} -700 -460 0 0 0.3 0.3 {}
T {MK1-MK4: four inverters at L = 4 um, W = 0.42 um, each loading the next:
delay per stage ~ L^2 (about 3 ns at ff_hot), and long-L inverters vary
little with corner (mobility at -40 C offsets the slow process).
MK5: restores a fast edge for the NAND. MN1/MN2, MP1/MP2: NAND(in, dl);
MO: output inverter, 2/1 um, drives a tgate of two units and its wire.} -700 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 100 0 0 {name=MK1p W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 70 0 1 {name=l_MK1p_t lab=vdda}
C {lab_pin.sym} -670 100 0 0 {name=l_MK1p_g lab=in}
C {lab_pin.sym} -630 100 0 1 {name=l_MK1p_b lab=vdda}
C {lab_pin.sym} -630 130 0 1 {name=l_MK1p_s lab=k1}
C {sky130_fd_pr/nfet_01v8.sym} -650 200 0 0 {name=MK1n W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 170 0 1 {name=l_MK1n_t lab=k1}
C {lab_pin.sym} -670 200 0 0 {name=l_MK1n_g lab=in}
C {lab_pin.sym} -630 200 0 1 {name=l_MK1n_b lab=vss}
C {lab_pin.sym} -630 230 0 1 {name=l_MK1n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 100 0 0 {name=MK2p W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 70 0 1 {name=l_MK2p_t lab=vdda}
C {lab_pin.sym} -540 100 0 0 {name=l_MK2p_g lab=k1}
C {lab_pin.sym} -500 100 0 1 {name=l_MK2p_b lab=vdda}
C {lab_pin.sym} -500 130 0 1 {name=l_MK2p_s lab=k2}
C {sky130_fd_pr/nfet_01v8.sym} -520 200 0 0 {name=MK2n W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 170 0 1 {name=l_MK2n_t lab=k2}
C {lab_pin.sym} -540 200 0 0 {name=l_MK2n_g lab=k1}
C {lab_pin.sym} -500 200 0 1 {name=l_MK2n_b lab=vss}
C {lab_pin.sym} -500 230 0 1 {name=l_MK2n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -390 100 0 0 {name=MK3p W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -370 70 0 1 {name=l_MK3p_t lab=vdda}
C {lab_pin.sym} -410 100 0 0 {name=l_MK3p_g lab=k2}
C {lab_pin.sym} -370 100 0 1 {name=l_MK3p_b lab=vdda}
C {lab_pin.sym} -370 130 0 1 {name=l_MK3p_s lab=k3}
C {sky130_fd_pr/nfet_01v8.sym} -390 200 0 0 {name=MK3n W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -370 170 0 1 {name=l_MK3n_t lab=k3}
C {lab_pin.sym} -410 200 0 0 {name=l_MK3n_g lab=k2}
C {lab_pin.sym} -370 200 0 1 {name=l_MK3n_b lab=vss}
C {lab_pin.sym} -370 230 0 1 {name=l_MK3n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 100 0 0 {name=MK4p W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 70 0 1 {name=l_MK4p_t lab=vdda}
C {lab_pin.sym} -280 100 0 0 {name=l_MK4p_g lab=k3}
C {lab_pin.sym} -240 100 0 1 {name=l_MK4p_b lab=vdda}
C {lab_pin.sym} -240 130 0 1 {name=l_MK4p_s lab=k4}
C {sky130_fd_pr/nfet_01v8.sym} -260 200 0 0 {name=MK4n W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 170 0 1 {name=l_MK4n_t lab=k4}
C {lab_pin.sym} -280 200 0 0 {name=l_MK4n_g lab=k3}
C {lab_pin.sym} -240 200 0 1 {name=l_MK4n_b lab=vss}
C {lab_pin.sym} -240 230 0 1 {name=l_MK4n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -130 100 0 0 {name=MK5p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -110 70 0 1 {name=l_MK5p_t lab=vdda}
C {lab_pin.sym} -150 100 0 0 {name=l_MK5p_g lab=k4}
C {lab_pin.sym} -110 100 0 1 {name=l_MK5p_b lab=vdda}
C {lab_pin.sym} -110 130 0 1 {name=l_MK5p_s lab=dlb}
C {sky130_fd_pr/nfet_01v8.sym} -130 200 0 0 {name=MK5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -110 170 0 1 {name=l_MK5n_t lab=dlb}
C {lab_pin.sym} -150 200 0 0 {name=l_MK5n_g lab=k4}
C {lab_pin.sym} -110 200 0 1 {name=l_MK5n_b lab=vss}
C {lab_pin.sym} -110 230 0 1 {name=l_MK5n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MK6p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l_MK6p_t lab=vdda}
C {lab_pin.sym} -20 100 0 0 {name=l_MK6p_g lab=dlb}
C {lab_pin.sym} 20 100 0 1 {name=l_MK6p_b lab=vdda}
C {lab_pin.sym} 20 130 0 1 {name=l_MK6p_s lab=dl}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MK6n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l_MK6n_t lab=dl}
C {lab_pin.sym} -20 200 0 0 {name=l_MK6n_g lab=dlb}
C {lab_pin.sym} 20 200 0 1 {name=l_MK6n_b lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l_MK6n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 130 100 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 70 0 1 {name=l_MP1_t lab=vdda}
C {lab_pin.sym} 110 100 0 0 {name=l_MP1_g lab=in}
C {lab_pin.sym} 150 100 0 1 {name=l_MP1_b lab=vdda}
C {lab_pin.sym} 150 130 0 1 {name=l_MP1_s lab=ob}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 70 0 1 {name=l_MP2_t lab=vdda}
C {lab_pin.sym} 240 100 0 0 {name=l_MP2_g lab=dl}
C {lab_pin.sym} 280 100 0 1 {name=l_MP2_b lab=vdda}
C {lab_pin.sym} 280 130 0 1 {name=l_MP2_s lab=ob}
C {sky130_fd_pr/nfet_01v8.sym} 130 200 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 170 0 1 {name=l_MN1_t lab=ob}
C {lab_pin.sym} 110 200 0 0 {name=l_MN1_g lab=in}
C {lab_pin.sym} 150 200 0 1 {name=l_MN1_b lab=vss}
C {lab_pin.sym} 150 230 0 1 {name=l_MN1_s lab=nq}
C {sky130_fd_pr/nfet_01v8.sym} 130 300 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 270 0 1 {name=l_MN2_t lab=nq}
C {lab_pin.sym} 110 300 0 0 {name=l_MN2_g lab=dl}
C {lab_pin.sym} 150 300 0 1 {name=l_MN2_b lab=vss}
C {lab_pin.sym} 150 330 0 1 {name=l_MN2_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 390 100 0 0 {name=MOp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 410 70 0 1 {name=l_MOp_t lab=vdda}
C {lab_pin.sym} 370 100 0 0 {name=l_MOp_g lab=ob}
C {lab_pin.sym} 410 100 0 1 {name=l_MOp_b lab=vdda}
C {lab_pin.sym} 410 130 0 1 {name=l_MOp_s lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 390 200 0 0 {name=MOn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 410 170 0 1 {name=l_MOn_t lab=out}
C {lab_pin.sym} 370 200 0 0 {name=l_MOn_g lab=ob}
C {lab_pin.sym} 410 200 0 1 {name=l_MOn_b lab=vss}
C {lab_pin.sym} 410 230 0 1 {name=l_MOn_s lab=vss}
