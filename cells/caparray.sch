v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=ap}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=an}
C {iopin.sym} -600 -140 0 0 {name=p3 lab=bp}
C {iopin.sym} -600 -110 0 0 {name=p4 lab=bn}
C {iopin.sym} -600 -80 0 0 {name=p5 lab=cp}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=cn}
C {iopin.sym} -600 -20 0 0 {name=p7 lab=dp}
C {iopin.sym} -600 10 0 0 {name=p8 lab=dn}
C {iopin.sym} -600 40 0 0 {name=p9 lab=ep}
C {iopin.sym} -600 70 0 0 {name=p10 lab=en}
C {iopin.sym} -600 100 0 0 {name=p11 lab=fp}
C {iopin.sym} -600 130 0 0 {name=p12 lab=fn}
C {iopin.sym} -600 160 0 0 {name=p13 lab=vss}
T {------------------------------------------------------------
caparray.sch  C1, C2 and C3 of both sides
------------------------------------------------------------
C1, C2, C3 of each side, each four separate unit MIMs
(cap_mim_m3_1, 12.35 x 12.35 um, 312.5 fF each: 1.25 pF per capacitor),
so that every unit takes its own mismatch draw. C1 between a and b,
C2 between c and d, C3 between e and f. The bottom plate (c1, met3) is on
a, c and f, the plates that sit at X or vcm, so its parasitic to substrate
moves no signal charge; the top plate (capm, c0, to met4) is on b, d, e.
1.25 pF: kT/C and settling both hold with margin (1 - 1.5 pF allowed).} -600 -640 0 0 0.3 0.3 {}
T {Drawn in layout/core.tcl: plate parasitics and wire loads come from
the extraction. vss reaches only the dummy units there.} -600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1p1 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=bp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 0 0 0 {name=C1p2 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l3 lab=bp}
C {lab_pin.sym} 80 30 0 1 {name=l4 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C1p3 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l5 lab=bp}
C {lab_pin.sym} 160 30 0 1 {name=l6 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1p4 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l7 lab=bp}
C {lab_pin.sym} 240 30 0 1 {name=l8 lab=ap}
T {C1p: bp (top) to ap (bottom)} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2p1 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2p2 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 600 30 0 1 {name=l16 lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=C2p3 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l17 lab=dp}
C {lab_pin.sym} 680 30 0 1 {name=l18 lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=C2p4 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 760 30 0 1 {name=l20 lab=cp}
T {C2p: dp (top) to cp (bottom)} 520 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C3p1 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l25 lab=ep}
C {lab_pin.sym} 1040 30 0 1 {name=l26 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C3p2 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l27 lab=ep}
C {lab_pin.sym} 1120 30 0 1 {name=l28 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3p3 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l29 lab=ep}
C {lab_pin.sym} 1200 30 0 1 {name=l30 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C3p4 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l31 lab=ep}
C {lab_pin.sym} 1280 30 0 1 {name=l32 lab=fp}
T {C3p: ep (top) to fp (bottom)} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C1n1 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l37 lab=bn}
C {lab_pin.sym} 1560 30 0 1 {name=l38 lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=C1n2 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l39 lab=bn}
C {lab_pin.sym} 1640 30 0 1 {name=l40 lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=C1n3 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 1720 30 0 1 {name=l42 lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1n4 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l43 lab=bn}
C {lab_pin.sym} 1800 30 0 1 {name=l44 lab=an}
T {C1n: bn (top) to an (bottom)} 1560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=C2n1 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 1 {name=l49 lab=dn}
C {lab_pin.sym} 2080 30 0 1 {name=l50 lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=C2n2 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 2160 30 0 1 {name=l52 lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=C2n3 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l53 lab=dn}
C {lab_pin.sym} 2240 30 0 1 {name=l54 lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 0 0 0 {name=C2n4 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l55 lab=dn}
C {lab_pin.sym} 2320 30 0 1 {name=l56 lab=cn}
T {C2n: dn (top) to cn (bottom)} 2080 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C3n1 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l61 lab=en}
C {lab_pin.sym} 2600 30 0 1 {name=l62 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 0 0 0 {name=C3n2 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 1 {name=l63 lab=en}
C {lab_pin.sym} 2680 30 0 1 {name=l64 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 0 0 0 {name=C3n3 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 1 {name=l65 lab=en}
C {lab_pin.sym} 2760 30 0 1 {name=l66 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 0 0 0 {name=C3n4 model=cap_mim_m3_1 W=12.35 L=12.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 -30 0 1 {name=l67 lab=en}
C {lab_pin.sym} 2840 30 0 1 {name=l68 lab=fn}
T {C3n: en (top) to fn (bottom)} 2600 -90 0 0 0.2 0.2 {}
