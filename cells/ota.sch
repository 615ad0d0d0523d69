v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=xp}
C {ipin.sym} -1000 -270 0 0 {name=p2 lab=xn}
C {opin.sym} -1000 -240 0 0 {name=p3 lab=yp}
C {opin.sym} -1000 -210 0 0 {name=p4 lab=yn}
C {ipin.sym} -1000 -180 0 0 {name=p5 lab=vcmfb}
C {ipin.sym} -1000 -150 0 0 {name=p6 lab=vbn}
C {ipin.sym} -1000 -120 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -1000 -90 0 0 {name=p8 lab=vbp}
C {ipin.sym} -1000 -60 0 0 {name=p9 lab=vbpc}
C {iopin.sym} -1000 -30 0 0 {name=p10 lab=vdda}
C {iopin.sym} -1000 0 0 0 {name=p11 lab=vss}
T {------------------------------------------------------------
ota.sch  fully differential folded-cascode OTA
------------------------------------------------------------
NMOS low-Vt input pair, each device cascoded by an NMOS whose gate sits at vdda;
PMOS sources and cascodes fold the signal to the outputs; NMOS cascoded sinks
take their gate from the switched-capacitor CMFB (vcmfb).
xp rising pulls yp down: xp is the inverting input of the yp side.
Currents (tt): 15 uA per input device, 15 uA per output branch, 30 uA per PMOS
source: 60 uA in all. Every device is a whole number of the bias cell's unit
fingers at the bias cell's current density, so the OTA copies the bias voltages.} -1000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 W=72 L=3 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=fp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 W=72 L=3 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -300 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 220 -330 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=fn}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=vdda}
T {M3, M4: PMOS sources, 6 fingers of the 5 uA unit
(12/3 um) = 30 uA each. L = 3 um for output resistance;
wide, so Vdsat (about 0.17 V) stays below the 0.22-0.29 V
that the cascode leaves across them (ss_cold .. ff_hot).} 320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M5 W=36 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=vbpc}
C {lab_pin.sym} 20 -180 0 1 {name=l10 lab=fp}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=yp}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M6 W=36 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -150 0 0 {name=l13 lab=vbpc}
C {lab_pin.sym} 220 -180 0 1 {name=l14 lab=fn}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=yn}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=vdda}
T {M5, M6: PMOS cascodes, 3 fingers of the 5 uA unit (12/1 um),
the density of the bias cell's MPRC, so M3's Vsd copies MPR's.
Weak inversion: gm*ro near 300, Vdsat near 0.11 V, so the output
keeps its gain up to 1.15 V at ss_cold.} 320 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M7 W=12 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=yp}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M8 W=12 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=vbnc}
C {lab_pin.sym} 220 -30 0 1 {name=l22 lab=yn}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=vss}
T {M7, M8: NMOS cascodes, 3 fingers of the 5 uA unit (4/1 um),
the density of the bias cell's MNRC, so the sinks' Vds copies
MNR's (about 0.29 V at tt). gm*ro near 170.} 320 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M9 W=19.5 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 150 0 0 {name=l25 lab=vcmfb}
C {lab_pin.sym} 20 120 0 1 {name=l26 lab=sp}
C {lab_pin.sym} 20 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M10 W=19.5 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 150 0 0 {name=l29 lab=vcmfb}
C {lab_pin.sym} 220 120 0 1 {name=l30 lab=sn}
C {lab_pin.sym} 220 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l32 lab=vss}
T {M9, M10: sinks, 6 fingers of the 2.5 uA unit (3.25/2 um) = 15 uA.
Their gate is vcmfb, which the CMFB holds near vbn: the whole sink
is under CM control, so a current error dI moves the output CM by
only dI/gm (about 1 mV per % at 15 uA). L = 2 um keeps vcmfb's load
near 400 fF for both.} 320 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -150 0 0 {name=M1C W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -620 -150 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -580 -180 0 1 {name=l34 lab=fp}
C {lab_pin.sym} -580 -120 0 1 {name=l35 lab=dp}
C {lab_pin.sym} -580 -150 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=M2C W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 -150 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} -380 -180 0 1 {name=l38 lab=fn}
C {lab_pin.sym} -380 -120 0 1 {name=l39 lab=dn}
C {lab_pin.sym} -380 -150 0 1 {name=l40 lab=vss}
T {M1C, M2C: input cascodes, gate at vdda. They hold the input
drains near vdda - 0.85 V, so the input devices' output
conductance no longer loads the folding node: +2 dB of gain
(77.6 to 79.8 dB at tt), which the 78 dB target needs.
With the gate at vdda both they and the input devices keep
0.3 V or more of Vds at every corner, with no extra bias line.} -700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=M1 W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -620 0 0 0 {name=l41 lab=xp}
C {lab_pin.sym} -580 -30 0 1 {name=l42 lab=dp}
C {lab_pin.sym} -580 30 0 1 {name=l43 lab=tail}
C {lab_pin.sym} -580 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M2 W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 0 0 0 {name=l45 lab=xn}
C {lab_pin.sym} -380 -30 0 1 {name=l46 lab=dn}
C {lab_pin.sym} -380 30 0 1 {name=l47 lab=tail}
C {lab_pin.sym} -380 0 0 1 {name=l48 lab=vss}
T {M1, M2: input pair, low-Vt NMOS. At 0.9 V input CM the tail
node stays at 0.27 V even at ss_cold (1.7 V, -40 C), where a
standard-Vt pair would leave the tail no headroom. Weak inversion:
gm near 290 uS at 15 uA, for a closed-loop tau near 15 ns.
L = 1 um keeps the gate near 110 fF (part of X's parasitic budget).} -700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 150 0 0 {name=M0 W=39 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -520 150 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} -480 120 0 1 {name=l50 lab=tail}
C {lab_pin.sym} -480 180 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -480 150 0 1 {name=l52 lab=vss}
T {M0: tail, 12 fingers of the 2.5 uA unit = 30 uA.} -420 190 0 0 0.2 0.2 {}
