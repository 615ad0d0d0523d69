v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vrefn}
C {opin.sym} -500 -240 0 0 {name=p3 lab=th_hi}
C {opin.sym} -500 -210 0 0 {name=p4 lab=th_mid}
C {opin.sym} -500 -180 0 0 {name=p5 lab=th_lo}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
cmpref.sch  the comparators' reference ladder
------------------------------------------------------------
Eight equal segments of
res_high_po_0p35 (L = 50 um, ~50.7 kOhm each, 406 kOhm in all at tt) from
vrefn (0.65 V) to vrefp (1.15 V); taps at 3/8 (th_lo, 0.8375 V), 1/2 (th_mid,
0.9 V) and 5/8 (th_hi, 0.9625 V) of the way from vrefn.
Ladder current 1.15 / 1.23 / 1.35 uA at ss_cold / tt / ff_hot: through 10 Ohm
on each of vrefp and vrefn the reference moves by 23 / 25 / 27 uV (< 49 uV,
0.05 LSB). Taps see ~95 kOhm Thevenin; with the comparators' gates (~60 fF)
they settle in tens of ns. The segments are equal devices, so the taps are
ratios of matched resistors and track process and temperature.
High-sheet poly (not xhigh, whose ngspice model loses its tempco);
bodies to vss.} -500 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 0 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=vrefn}
C {lab_pin.sym} -220 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 0 0 0 {name=R2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -80 -30 0 1 {name=l4 lab=n2}
C {lab_pin.sym} -80 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 0 0 0 {name=R3 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -30 0 1 {name=l7 lab=th_lo}
C {lab_pin.sym} 40 30 0 1 {name=l8 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 0 0 0 {name=R4 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 1 {name=l10 lab=th_mid}
C {lab_pin.sym} 160 30 0 1 {name=l11 lab=th_lo}
C {lab_pin.sym} 140 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 0 0 0 {name=R5 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -30 0 1 {name=l13 lab=th_hi}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=th_mid}
C {lab_pin.sym} 260 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R6 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l16 lab=n6}
C {lab_pin.sym} 400 30 0 1 {name=l17 lab=th_hi}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=R7 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l19 lab=n7}
C {lab_pin.sym} 520 30 0 1 {name=l20 lab=n6}
C {lab_pin.sym} 500 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 0 0 0 {name=R8 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l22 lab=vrefp}
C {lab_pin.sym} 640 30 0 1 {name=l23 lab=n7}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
