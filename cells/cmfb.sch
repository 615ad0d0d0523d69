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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CCp model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=lCCp_t lab=vcmfb}
C {lab_pin.sym} 0 -270 0 1 {name=lCCp_b lab=yp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -300 0 0 {name=CSp1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -330 0 1 {name=lCSp1_t lab=stp}
C {lab_pin.sym} 150 -270 0 1 {name=lCSp1_b lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CSp2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=lCSp2_t lab=stp}
C {lab_pin.sym} 300 -270 0 1 {name=lCSp2_b lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -300 0 0 {name=CSp3 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -330 0 1 {name=lCSp3_t lab=stp}
C {lab_pin.sym} 450 -270 0 1 {name=lCSp3_b lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CSp4 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=lCSp4_t lab=stp}
C {lab_pin.sym} 600 -270 0 1 {name=lCSp4_b lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CCn model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=lCCn_t lab=vcmfb}
C {lab_pin.sym} 700 -270 0 1 {name=lCCn_b lab=yn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -300 0 0 {name=CSn1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -330 0 1 {name=lCSn1_t lab=stn}
C {lab_pin.sym} 850 -270 0 1 {name=lCSn1_b lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CSn2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=lCSn2_t lab=stn}
C {lab_pin.sym} 1000 -270 0 1 {name=lCSn2_b lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -300 0 0 {name=CSn3 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -330 0 1 {name=lCSn3_t lab=stn}
C {lab_pin.sym} 1150 -270 0 1 {name=lCSn3_b lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=CSn4 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=lCSn4_t lab=stn}
C {lab_pin.sym} 1300 -270 0 1 {name=lCSn4_b lab=sbn}
C {sky130_fd_pr/pfet_01v8.sym} -600 450 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 420 0 1 {name=lMPB1_d lab=vdda}
C {lab_pin.sym} -620 450 0 0 {name=lMPB1_g lab=cm1}
C {lab_pin.sym} -580 450 0 1 {name=lMPB1_b lab=vdda}
C {lab_pin.sym} -580 480 0 1 {name=lMPB1_s lab=cm1b}
C {sky130_fd_pr/nfet_01v8.sym} -600 550 0 0 {name=MNB1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 520 0 1 {name=lMNB1_d lab=cm1b}
C {lab_pin.sym} -620 550 0 0 {name=lMNB1_g lab=cm1}
C {lab_pin.sym} -580 550 0 1 {name=lMNB1_b lab=vss}
C {lab_pin.sym} -580 580 0 1 {name=lMNB1_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 450 0 0 {name=MPD1 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 420 0 1 {name=lMPD1_d lab=vdda}
C {lab_pin.sym} -420 450 0 0 {name=lMPD1_g lab=cm1b}
C {lab_pin.sym} -380 450 0 1 {name=lMPD1_b lab=vdda}
C {lab_pin.sym} -380 480 0 1 {name=lMPD1_s lab=cm1d}
C {sky130_fd_pr/nfet_01v8.sym} -400 550 0 0 {name=MND1 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 520 0 1 {name=lMND1_d lab=cm1d}
C {lab_pin.sym} -420 550 0 0 {name=lMND1_g lab=cm1b}
C {lab_pin.sym} -380 550 0 1 {name=lMND1_b lab=vss}
C {lab_pin.sym} -380 580 0 1 {name=lMND1_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 450 0 0 {name=MPE1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 420 0 1 {name=lMPE1_d lab=vdda}
C {lab_pin.sym} -220 450 0 0 {name=lMPE1_g lab=cm1d}
C {lab_pin.sym} -180 450 0 1 {name=lMPE1_b lab=vdda}
C {lab_pin.sym} -180 480 0 1 {name=lMPE1_s lab=cm1db}
C {sky130_fd_pr/nfet_01v8.sym} -200 550 0 0 {name=MNE1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 520 0 1 {name=lMNE1_d lab=cm1db}
C {lab_pin.sym} -220 550 0 0 {name=lMNE1_g lab=cm1d}
C {lab_pin.sym} -180 550 0 1 {name=lMNE1_b lab=vss}
C {lab_pin.sym} -180 580 0 1 {name=lMNE1_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 850 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 820 0 1 {name=lMPB2_d lab=vdda}
C {lab_pin.sym} -620 850 0 0 {name=lMPB2_g lab=cm2}
C {lab_pin.sym} -580 850 0 1 {name=lMPB2_b lab=vdda}
C {lab_pin.sym} -580 880 0 1 {name=lMPB2_s lab=cm2b}
C {sky130_fd_pr/nfet_01v8.sym} -600 950 0 0 {name=MNB2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 920 0 1 {name=lMNB2_d lab=cm2b}
C {lab_pin.sym} -620 950 0 0 {name=lMNB2_g lab=cm2}
C {lab_pin.sym} -580 950 0 1 {name=lMNB2_b lab=vss}
C {lab_pin.sym} -580 980 0 1 {name=lMNB2_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 850 0 0 {name=MPD2 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 820 0 1 {name=lMPD2_d lab=vdda}
C {lab_pin.sym} -420 850 0 0 {name=lMPD2_g lab=cm2b}
C {lab_pin.sym} -380 850 0 1 {name=lMPD2_b lab=vdda}
C {lab_pin.sym} -380 880 0 1 {name=lMPD2_s lab=cm2d}
C {sky130_fd_pr/nfet_01v8.sym} -400 950 0 0 {name=MND2 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 920 0 1 {name=lMND2_d lab=cm2d}
C {lab_pin.sym} -420 950 0 0 {name=lMND2_g lab=cm2b}
C {lab_pin.sym} -380 950 0 1 {name=lMND2_b lab=vss}
C {lab_pin.sym} -380 980 0 1 {name=lMND2_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 850 0 0 {name=MPE2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 820 0 1 {name=lMPE2_d lab=vdda}
C {lab_pin.sym} -220 850 0 0 {name=lMPE2_g lab=cm2d}
C {lab_pin.sym} -180 850 0 1 {name=lMPE2_b lab=vdda}
C {lab_pin.sym} -180 880 0 1 {name=lMPE2_s lab=cm2db}
C {sky130_fd_pr/nfet_01v8.sym} -200 950 0 0 {name=MNE2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 920 0 1 {name=lMNE2_d lab=cm2db}
C {lab_pin.sym} -220 950 0 0 {name=lMNE2_g lab=cm2d}
C {lab_pin.sym} -180 950 0 1 {name=lMNE2_b lab=vss}
C {lab_pin.sym} -180 980 0 1 {name=lMNE2_s lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 450 0 0 {name=MS1Np W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 420 0 1 {name=lMS1Np_d lab=sbp}
C {lab_pin.sym} 280 450 0 0 {name=lMS1Np_g lab=cm1d}
C {lab_pin.sym} 320 450 0 1 {name=lMS1Np_b lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=lMS1Np_s lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 450 0 0 {name=MS1Pp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 420 0 1 {name=lMS1Pp_d lab=sbp}
C {lab_pin.sym} 430 450 0 0 {name=lMS1Pp_g lab=cm1db}
C {lab_pin.sym} 470 450 0 1 {name=lMS1Pp_b lab=vdda}
C {lab_pin.sym} 470 480 0 1 {name=lMS1Pp_s lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MS2Np W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 420 0 1 {name=lMS2Np_d lab=stp}
C {lab_pin.sym} 580 450 0 0 {name=lMS2Np_g lab=cm1}
C {lab_pin.sym} 620 450 0 1 {name=lMS2Np_b lab=vss}
C {lab_pin.sym} 620 480 0 1 {name=lMS2Np_s lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 450 0 0 {name=MS3Np W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 420 0 1 {name=lMS3Np_d lab=sbp}
C {lab_pin.sym} 730 450 0 0 {name=lMS3Np_g lab=cm2d}
C {lab_pin.sym} 770 450 0 1 {name=lMS3Np_b lab=vss}
C {lab_pin.sym} 770 480 0 1 {name=lMS3Np_s lab=yp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 450 0 0 {name=MS3Pp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 420 0 1 {name=lMS3Pp_d lab=sbp}
C {lab_pin.sym} 880 450 0 0 {name=lMS3Pp_g lab=cm2db}
C {lab_pin.sym} 920 450 0 1 {name=lMS3Pp_b lab=vdda}
C {lab_pin.sym} 920 480 0 1 {name=lMS3Pp_s lab=yp}
C {sky130_fd_pr/nfet_01v8.sym} 1050 450 0 0 {name=MS4Np W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 420 0 1 {name=lMS4Np_d lab=stp}
C {lab_pin.sym} 1030 450 0 0 {name=lMS4Np_g lab=cm2}
C {lab_pin.sym} 1070 450 0 1 {name=lMS4Np_b lab=vss}
C {lab_pin.sym} 1070 480 0 1 {name=lMS4Np_s lab=vcmfb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MD4Np W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 420 0 1 {name=lMD4Np_d lab=vcmfb}
C {lab_pin.sym} 1180 450 0 0 {name=lMD4Np_g lab=cm2b}
C {lab_pin.sym} 1220 450 0 1 {name=lMD4Np_b lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=lMD4Np_s lab=vcmfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 850 0 0 {name=MS1Nn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 820 0 1 {name=lMS1Nn_d lab=sbn}
C {lab_pin.sym} 280 850 0 0 {name=lMS1Nn_g lab=cm1d}
C {lab_pin.sym} 320 850 0 1 {name=lMS1Nn_b lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=lMS1Nn_s lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 850 0 0 {name=MS1Pn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 820 0 1 {name=lMS1Pn_d lab=sbn}
C {lab_pin.sym} 430 850 0 0 {name=lMS1Pn_g lab=cm1db}
C {lab_pin.sym} 470 850 0 1 {name=lMS1Pn_b lab=vdda}
C {lab_pin.sym} 470 880 0 1 {name=lMS1Pn_s lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MS2Nn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 820 0 1 {name=lMS2Nn_d lab=stn}
C {lab_pin.sym} 580 850 0 0 {name=lMS2Nn_g lab=cm1}
C {lab_pin.sym} 620 850 0 1 {name=lMS2Nn_b lab=vss}
C {lab_pin.sym} 620 880 0 1 {name=lMS2Nn_s lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 850 0 0 {name=MS3Nn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 820 0 1 {name=lMS3Nn_d lab=sbn}
C {lab_pin.sym} 730 850 0 0 {name=lMS3Nn_g lab=cm2d}
C {lab_pin.sym} 770 850 0 1 {name=lMS3Nn_b lab=vss}
C {lab_pin.sym} 770 880 0 1 {name=lMS3Nn_s lab=yn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 850 0 0 {name=MS3Pn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 820 0 1 {name=lMS3Pn_d lab=sbn}
C {lab_pin.sym} 880 850 0 0 {name=lMS3Pn_g lab=cm2db}
C {lab_pin.sym} 920 850 0 1 {name=lMS3Pn_b lab=vdda}
C {lab_pin.sym} 920 880 0 1 {name=lMS3Pn_s lab=yn}
C {sky130_fd_pr/nfet_01v8.sym} 1050 850 0 0 {name=MS4Nn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 820 0 1 {name=lMS4Nn_d lab=stn}
C {lab_pin.sym} 1030 850 0 0 {name=lMS4Nn_g lab=cm2}
C {lab_pin.sym} 1070 850 0 1 {name=lMS4Nn_b lab=vss}
C {lab_pin.sym} 1070 880 0 1 {name=lMS4Nn_s lab=vcmfb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MD4Nn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 820 0 1 {name=lMD4Nn_d lab=vcmfb}
C {lab_pin.sym} 1180 850 0 0 {name=lMD4Nn_g lab=cm2b}
C {lab_pin.sym} 1220 850 0 1 {name=lMD4Nn_b lab=vss}
C {lab_pin.sym} 1220 880 0 1 {name=lMD4Nn_s lab=vcmfb}
T {------------------------------------------------------------
cmfb.sch  switched-capacitor common-mode feedback
------------------------------------------------------------} -600 -640 0 0 0.3 0.3 {}
T {CC senses each output onto vcmfb. CS takes vbn - vcm in cm1 and is put
beside CC in cm2, so the output CM settles where vcmfb - ycm = vbn - vcm.
vcmfb has no DC path: it is set by charge alone.} -600 -520 0 0 0.2 0.2 {}
T {sense and switched capacitors} 0 -400 0 0 0.2 0.2 {}
T {CCp, CCn: one 6.2 um MIM unit (80.6 fF), bottom plate on Y.
CSp, CSn: four units each (322 fF), bottom plate on sb. A refresh leaves
CC/(CC + CS) = 1/5 of a CM error, so the 0.65 V left by the supply ramp
is inside 10 mV after three refreshes. Only CS sets the static error:
the charge that the top switches leave on st moves the output CM by q/CS.} 1400 -400 0 0 0.2 0.2 {}
T {phase drivers} -600 350 0 0 0.2 0.2 {}
T {cm1d and cm2d reach the bottom-plate switches 0.5 ns after cm1 and cm2 reach
the top-plate ones (MPD1/MND1, MPD2/MND2: L = 2 um). The top switch then fixes
the charge on st and vcmfb, and the bottom switch's charge only moves a
floating plate pair.} -600 1230 0 0 0.2 0.2 {}
T {switches} 300 350 0 0 0.2 0.2 {}
T {MS2, MS4: top-plate switches, regular NMOS 0.84/0.15 um. They are kept equal:
the channel charge that MS2 leaves on st at the end of cm1 balances the share
of MS4's that st carries away at the end of cm2.
MD4: dummy, half of MS4, drain and source on vcmfb, gate cm2b. When cm2 falls
it takes back the half of MS4's charge that lands on vcmfb. Without it the
output CM rides 6 mV high for three clocks in four (ff_hot).
MS1, MS3: bottom-plate switches on vcm and Y (0.55-1.25 V), low-Vt CMOS.} 1400 350 0 0 0.2 0.2 {}
