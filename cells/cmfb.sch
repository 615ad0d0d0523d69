v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=yp}
C {ipin.sym} -600 -170 0 0 {name=p2 lab=yn}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=vcm}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 -80 0 0 {name=p5 lab=vcmfb}
C {ipin.sym} -600 -50 0 0 {name=p6 lab=cm1}
C {ipin.sym} -600 -20 0 0 {name=p7 lab=cm2}
C {iopin.sym} -600 10 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 40 0 0 {name=p9 lab=vss}
T {cmfb: switched-capacitor common-mode feedback.
CC senses each output onto vcmfb. CS is charged between vcm and vbn in cm1
and put in parallel with CC in cm2. In steady state
  vcmfb - (yp + yn)/2 = vbn - vcm,
so the output CM sits at vcm when the OTA's sinks carry their current at vbn,
which the bias cell's reference copies. No DC path: vcmfb is set by charge.
cm1, cm2: sequencer phases, never high together, one clock each in four,
changing at falling clock edges only, running at all times. The switches are drawn here, not from the tgate cell, so that
core's netlist holds no second copy of a cell that the top level also uses.} -600 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CCp model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vcmfb}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=yp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CSp model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l3 lab=stp}
C {lab_pin.sym} 300 -70 0 1 {name=l4 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CCn model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l29 lab=vcmfb}
C {lab_pin.sym} 700 -270 0 1 {name=l30 lab=yn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CSn model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l31 lab=stn}
C {lab_pin.sym} 1000 -70 0 1 {name=l32 lab=sbn}
T {CCp, CCn: sense capacitors, 80.6 fF (6.2 x 6.2 um). With the sinks'
400 fF on vcmfb they pass about 0.3 of an output CM step to the sinks' gate
(CM loop crossover a few MHz). Bottom plate (c1, met3) on the output,
the low-impedance side.} 1400 -460 0 0 0.2 0.2 {}
T {CSp, CSn: switched capacitors, 80.6 fF (6.2 x 6.2 um), equal to CC.
The sequencer refreshes them once every four clocks (cm1 and cm2 change at
falling edges only, a clock apart), so a stored CM error falls by
CC/(CC + CS) = 1/2 each 4 us: 0.9 V to under 10 mV in 7 refreshes, 26 us.
Load on Y: CC + CS + switches, about 170 fF per side while cm2 is on.
Bottom plate on the vcm/Y side.} 1400 -320 0 0 0.2 0.2 {}
T {Drawn in layout/core.tcl: plate parasitics and wire loads come from
the extraction.} 1400 -20 0 0 0.2 0.2 {}
T {Phase inverters: cm1b, cm2b for the PMOS halves; minimum size,
they drive only four small gates.} -600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 450 0 0 {name=MPI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 420 0 1 {name=lMPI1_t lab=vdda}
C {lab_pin.sym} -520 450 0 0 {name=lMPI1_g lab=cm1}
C {lab_pin.sym} -480 450 0 1 {name=lMPI1_b lab=vdda}
C {lab_pin.sym} -480 480 0 1 {name=lMPI1_s lab=cm1b}
C {sky130_fd_pr/nfet_01v8.sym} -500 550 0 0 {name=MNI1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 520 0 1 {name=lMNI1_t lab=cm1b}
C {lab_pin.sym} -520 550 0 0 {name=lMNI1_g lab=cm1}
C {lab_pin.sym} -480 550 0 1 {name=lMNI1_b lab=vss}
C {lab_pin.sym} -480 580 0 1 {name=lMNI1_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 450 0 0 {name=MPI2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 420 0 1 {name=lMPI2_t lab=vdda}
C {lab_pin.sym} -320 450 0 0 {name=lMPI2_g lab=cm2}
C {lab_pin.sym} -280 450 0 1 {name=lMPI2_b lab=vdda}
C {lab_pin.sym} -280 480 0 1 {name=lMPI2_s lab=cm2b}
C {sky130_fd_pr/nfet_01v8.sym} -300 550 0 0 {name=MNI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 520 0 1 {name=lMNI2_t lab=cm2b}
C {lab_pin.sym} -320 550 0 0 {name=lMNI2_g lab=cm2}
C {lab_pin.sym} -280 550 0 1 {name=lMNI2_b lab=vss}
C {lab_pin.sym} -280 580 0 1 {name=lMNI2_s lab=vss}
T {Switches, 80 fF of CS each way: size is no concern (a 100 kOhm switch
still settles 80 fF in 8 ns). sb moves between vcm and Y (0.55-1.25 V), so
its switches are low-Vt CMOS pairs, unit size; st moves between vbn and vcmfb
(0.6-0.7 V), where an NMOS alone has over 1 V of gate drive.} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MS1Np W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 1 {name=lMS1Np_t lab=sbp}
C {lab_pin.sym} -20 450 0 0 {name=lMS1Np_g lab=cm1}
C {lab_pin.sym} 20 450 0 1 {name=lMS1Np_b lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=lMS1Np_s lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 450 0 0 {name=MS1Pp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 420 0 1 {name=lMS1Pp_t lab=vcm}
C {lab_pin.sym} 130 450 0 0 {name=lMS1Pp_g lab=cm1b}
C {lab_pin.sym} 170 450 0 1 {name=lMS1Pp_b lab=vdda}
C {lab_pin.sym} 170 480 0 1 {name=lMS1Pp_s lab=sbp}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MS2Np W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 420 0 1 {name=lMS2Np_t lab=stp}
C {lab_pin.sym} 280 450 0 0 {name=lMS2Np_g lab=cm1}
C {lab_pin.sym} 320 450 0 1 {name=lMS2Np_b lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=lMS2Np_s lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 450 0 0 {name=MS3Np W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 420 0 1 {name=lMS3Np_t lab=sbp}
C {lab_pin.sym} 430 450 0 0 {name=lMS3Np_g lab=cm2}
C {lab_pin.sym} 470 450 0 1 {name=lMS3Np_b lab=vss}
C {lab_pin.sym} 470 480 0 1 {name=lMS3Np_s lab=yp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=MS3Pp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 420 0 1 {name=lMS3Pp_t lab=yp}
C {lab_pin.sym} 580 450 0 0 {name=lMS3Pp_g lab=cm2b}
C {lab_pin.sym} 620 450 0 1 {name=lMS3Pp_b lab=vdda}
C {lab_pin.sym} 620 480 0 1 {name=lMS3Pp_s lab=sbp}
C {sky130_fd_pr/nfet_01v8.sym} 750 450 0 0 {name=MS4Np W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 420 0 1 {name=lMS4Np_t lab=stp}
C {lab_pin.sym} 730 450 0 0 {name=lMS4Np_g lab=cm2}
C {lab_pin.sym} 770 450 0 1 {name=lMS4Np_b lab=vss}
C {lab_pin.sym} 770 480 0 1 {name=lMS4Np_s lab=vcmfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MS1Nn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 720 0 1 {name=lMS1Nn_t lab=sbn}
C {lab_pin.sym} -20 750 0 0 {name=lMS1Nn_g lab=cm1}
C {lab_pin.sym} 20 750 0 1 {name=lMS1Nn_b lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=lMS1Nn_s lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 750 0 0 {name=MS1Pn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 720 0 1 {name=lMS1Pn_t lab=vcm}
C {lab_pin.sym} 130 750 0 0 {name=lMS1Pn_g lab=cm1b}
C {lab_pin.sym} 170 750 0 1 {name=lMS1Pn_b lab=vdda}
C {lab_pin.sym} 170 780 0 1 {name=lMS1Pn_s lab=sbn}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MS2Nn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 720 0 1 {name=lMS2Nn_t lab=stn}
C {lab_pin.sym} 280 750 0 0 {name=lMS2Nn_g lab=cm1}
C {lab_pin.sym} 320 750 0 1 {name=lMS2Nn_b lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=lMS2Nn_s lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 750 0 0 {name=MS3Nn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 720 0 1 {name=lMS3Nn_t lab=sbn}
C {lab_pin.sym} 430 750 0 0 {name=lMS3Nn_g lab=cm2}
C {lab_pin.sym} 470 750 0 1 {name=lMS3Nn_b lab=vss}
C {lab_pin.sym} 470 780 0 1 {name=lMS3Nn_s lab=yn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MS3Pn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 720 0 1 {name=lMS3Pn_t lab=yn}
C {lab_pin.sym} 580 750 0 0 {name=lMS3Pn_g lab=cm2b}
C {lab_pin.sym} 620 750 0 1 {name=lMS3Pn_b lab=vdda}
C {lab_pin.sym} 620 780 0 1 {name=lMS3Pn_s lab=sbn}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=MS4Nn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 720 0 1 {name=lMS4Nn_t lab=stn}
C {lab_pin.sym} 730 750 0 0 {name=lMS4Nn_g lab=cm2}
C {lab_pin.sym} 770 750 0 1 {name=lMS4Nn_b lab=vss}
C {lab_pin.sym} 770 780 0 1 {name=lMS4Nn_s lab=vcmfb}
