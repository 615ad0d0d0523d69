v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=iref}
C {opin.sym} -700 -170 0 0 {name=p2 lab=vbn}
C {opin.sym} -700 -140 0 0 {name=p3 lab=vbnc}
C {opin.sym} -700 -110 0 0 {name=p4 lab=vbp}
C {opin.sym} -700 -80 0 0 {name=p5 lab=vbpc}
C {opin.sym} -700 -50 0 0 {name=p6 lab=vbc1}
C {opin.sym} -700 -20 0 0 {name=p7 lab=vbc2}
C {iopin.sym} -700 10 0 0 {name=p8 lab=vdda}
C {iopin.sym} -700 40 0 0 {name=p9 lab=vss}
T {------------------------------------------------------------
bias.sch  wide-swing cascode bias from a bench current
------------------------------------------------------------
NMOS reference, self-biased: iref flows through R0 and R1 into the cascode MNRC
and the diode-like MNR (gate at the bottom of R1). vbnc - vbn = 10 uA x R1,
so MNR's Vds = vbnc - Vgs(MNRC), about 0.25 V: the OTA's sinks copy it.
Branch A copies the NMOS reference into the PMOS wide-swing reference (vbp);
branch B makes vbpc on the diode MPB. Every current comes from iref through
mirrors, with no loop, so there is no zero-current state and no start-up circuit.
Own current at tt: 10 (A) + 10 (B) + 2 x 10 (vbc1, vbc2) = 40 uA, plus iref.} -700 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 -350 0 0 {name=R0 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -380 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -300 -320 0 1 {name=l2 lab=vbnc}
C {lab_pin.sym} -320 -350 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=R1 W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -230 0 1 {name=l4 lab=vbnc}
C {lab_pin.sym} -300 -170 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=vss}
T {R0 (res_high_po 0.35 x 5 um, about 5 kOhm): keeps the bench pin
iref a node apart from vbnc (50 mV).
R1 (0.35 x 31 um, about 32 kOhm at tt): 10 uA x R1 sets vbnc - vbn
= 0.32 V, leaving 0.20-0.31 V across MNR and the OTA's sinks (ss_rclow ..
ff_rchigh), 0.1 V or more above their Vdsat. At 35 um MNAC was left 83 mV
against a Vdsat of 92 mV at ss_cold, where vbp is lowest.} -250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 0 0 {name=MNRC W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -50 0 0 {name=l7 lab=vbnc}
C {lab_pin.sym} -280 -80 0 1 {name=l8 lab=vbn}
C {lab_pin.sym} -280 -20 0 1 {name=l9 lab=nr1}
C {lab_pin.sym} -280 -50 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNR W=13 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 100 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} -280 70 0 1 {name=l12 lab=nr1}
C {lab_pin.sym} -280 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l14 lab=vss}
T {MNR: 4 fingers of the NMOS unit (3.25/2 um, 2.5 uA), moderate
inversion (Vdsat 0.11 V). MNRC: 2 fingers of the cascode unit (4/1 um, 5 uA).} -250 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MPR W=24 L=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -350 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 320 -380 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 320 -320 0 1 {name=l17 lab=pr1}
C {lab_pin.sym} 320 -350 0 1 {name=l18 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPRC W=24 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -200 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 320 -230 0 1 {name=l20 lab=pr1}
C {lab_pin.sym} 320 -170 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 320 -200 0 1 {name=l22 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MNAC W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -50 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 320 -80 0 1 {name=l24 lab=vbp}
C {lab_pin.sym} 320 -20 0 1 {name=l25 lab=na1}
C {lab_pin.sym} 320 -50 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNA W=13 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 100 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 320 70 0 1 {name=l28 lab=na1}
C {lab_pin.sym} 320 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l30 lab=vss}
T {Branch A: MNA/MNAC copy the reference (10 uA) into the PMOS
wide-swing reference MPR/MPRC, whose gate (vbp) is at MPRC's drain.
MPR: 2 fingers of the PMOS unit (12/3 um, 5 uA); MPRC: 2 fingers of the
PMOS cascode unit (12/1 um). PMOS Vt is near 1 V (1.2 V at ss_cold), so
vbp sits at 0.38 V at ss_cold: MNAC keeps 0.11 V (Vdsat 0.09 V) above na1.} 350 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPB W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -200 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 920 -230 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 920 -170 0 1 {name=l33 lab=vbpc}
C {lab_pin.sym} 920 -200 0 1 {name=l34 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNB W=13 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 100 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 920 70 0 1 {name=l36 lab=vbpc}
C {lab_pin.sym} 920 130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l38 lab=vss}
T {Branch B: MPB (8/4 um) is a diode at about 1/8 of the cascodes'
W/L at 10 uA: vbpc = vdda - Vsg(MPB) puts the PMOS cascodes' sources
(and so the sources' Vsd) 0.22-0.29 V below vdda. MNB: 4 NMOS unit
fingers, no cascode: vbpc is only 0.21 V at ss_cold.} 950 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=MPO1 W=24 L=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -350 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1520 -380 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 1520 -320 0 1 {name=l41 lab=po1}
C {lab_pin.sym} 1520 -350 0 1 {name=l42 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPOC1 W=24 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -200 0 0 {name=l43 lab=vbpc}
C {lab_pin.sym} 1520 -230 0 1 {name=l44 lab=po1}
C {lab_pin.sym} 1520 -170 0 1 {name=l45 lab=vbc1}
C {lab_pin.sym} 1520 -200 0 1 {name=l46 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 0 {name=MPO2 W=24 L=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -350 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1820 -380 0 1 {name=l48 lab=vdda}
C {lab_pin.sym} 1820 -320 0 1 {name=l49 lab=po2}
C {lab_pin.sym} 1820 -350 0 1 {name=l50 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPOC2 W=24 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -200 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 1820 -230 0 1 {name=l52 lab=po2}
C {lab_pin.sym} 1820 -170 0 1 {name=l53 lab=vbc2}
C {lab_pin.sym} 1820 -200 0 1 {name=l54 lab=vdda}
T {MPO/MPOC: cascoded PMOS copies of MPR/MPRC: vbc1 and vbc2 each
source 10 uA into a comparator's diode-connected NMOS (0.5-1.3 V).} 1450 -130 0 0 0.2 0.2 {}
