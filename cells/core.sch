v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=xp}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=xn}
C {opin.sym} -700 -240 0 0 {name=p3 lab=yp}
C {opin.sym} -700 -210 0 0 {name=p4 lab=yn}
C {iopin.sym} -700 -180 0 0 {name=p5 lab=ap}
C {iopin.sym} -700 -150 0 0 {name=p6 lab=an}
C {iopin.sym} -700 -120 0 0 {name=p7 lab=bp}
C {iopin.sym} -700 -90 0 0 {name=p8 lab=bn}
C {iopin.sym} -700 -60 0 0 {name=p9 lab=cp}
C {iopin.sym} -700 -30 0 0 {name=p10 lab=cn}
C {iopin.sym} -700 0 0 0 {name=p11 lab=dp}
C {iopin.sym} -700 30 0 0 {name=p12 lab=dn}
C {iopin.sym} -700 60 0 0 {name=p13 lab=ep}
C {iopin.sym} -700 90 0 0 {name=p14 lab=en}
C {iopin.sym} -700 120 0 0 {name=p15 lab=fp}
C {iopin.sym} -700 150 0 0 {name=p16 lab=fn}
C {ipin.sym} -700 180 0 0 {name=p17 lab=cm1}
C {ipin.sym} -700 210 0 0 {name=p18 lab=cm2}
C {ipin.sym} -700 240 0 0 {name=p19 lab=vbn}
C {ipin.sym} -700 270 0 0 {name=p20 lab=vbnc}
C {ipin.sym} -700 300 0 0 {name=p21 lab=vbp}
C {ipin.sym} -700 330 0 0 {name=p22 lab=vbpc}
C {ipin.sym} -700 360 0 0 {name=p23 lab=vcm}
C {iopin.sym} -700 390 0 0 {name=p24 lab=vdda}
C {iopin.sym} -700 420 0 0 {name=p25 lab=vss}
T {------------------------------------------------------------
core.sch  OTA, CMFB and capacitor array
------------------------------------------------------------
Every capacitor plate is a port: the switches between the plates and X, Y,
vcm and the references are outside core. X = xp/xn (OTA inputs),
Y = yp/yn (OTA outputs).} -700 -620 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=xn}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=vcmfb}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=vbnc}
C {lab_pin.sym} -80 40 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -80 60 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} 80 -60 0 1 {name=l8 lab=yp}
C {lab_pin.sym} 80 -40 0 1 {name=l9 lab=yn}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=vss}
C {cmfb.sym} 0 300 0 0 {name=x2}
C {lab_pin.sym} -70 270 0 0 {name=l12 lab=yp}
C {lab_pin.sym} -70 290 0 0 {name=l13 lab=yn}
C {lab_pin.sym} -70 310 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} -70 330 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 70 270 0 1 {name=l16 lab=vcmfb}
C {lab_pin.sym} -10 230 0 0 {name=l17 lab=cm1}
C {lab_pin.sym} 10 230 0 1 {name=l18 lab=cm2}
C {lab_pin.sym} -10 370 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 10 370 0 1 {name=l20 lab=vss}
C {caparray.sym} 500 100 0 0 {name=x3}
C {lab_pin.sym} 430 50 0 0 {name=l21 lab=ap}
C {lab_pin.sym} 430 70 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 430 90 0 0 {name=l23 lab=cp}
C {lab_pin.sym} 430 110 0 0 {name=l24 lab=dp}
C {lab_pin.sym} 430 130 0 0 {name=l25 lab=ep}
C {lab_pin.sym} 430 150 0 0 {name=l26 lab=fp}
C {lab_pin.sym} 570 50 0 1 {name=l27 lab=an}
C {lab_pin.sym} 570 70 0 1 {name=l28 lab=bn}
C {lab_pin.sym} 570 90 0 1 {name=l29 lab=cn}
C {lab_pin.sym} 570 110 0 1 {name=l30 lab=dn}
C {lab_pin.sym} 570 130 0 1 {name=l31 lab=en}
C {lab_pin.sym} 570 150 0 1 {name=l32 lab=fn}
C {lab_pin.sym} 490 190 0 0 {name=l33 lab=vss}
T {Drawn in layout/core.tcl: wire loads come from the extraction.} -300 620 0 0 0.2 0.2 {}
