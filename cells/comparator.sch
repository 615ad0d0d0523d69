v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -540 0 0 {name=p3 lab=refp}
C {ipin.sym} -700 -510 0 0 {name=p4 lab=refn}
C {ipin.sym} -700 -480 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -450 0 0 {name=p6 lab=outp}
C {opin.sym} -700 -420 0 0 {name=p7 lab=outn}
C {iopin.sym} -700 -390 0 0 {name=p8 lab=vb}
C {iopin.sym} -700 -360 0 0 {name=p9 lab=vdda}
C {iopin.sym} -700 -330 0 0 {name=p10 lab=vss}
T {------------------------------------------------------------
comparator.sch  preamplifier, StrongARM latch and hold latch
------------------------------------------------------------
Decides the sign of (inp - inn) - (refp - refn): outp = 1, outn = 0 when it is positive.
clk rising presets the hold latch to outp = 0, outn = 1 and strobes the latch through a
transistor delay (>= 2 ns at every corner), after the residue's sampling switch, opened on
the same edge, has opened. The StrongARM evaluates for an 11-15 ns window and resets; the
hold latch keeps the decision, or the preset state when the evaluation did not resolve,
until the next strobe.
vb: 10 uA from the bias block into the diode MB; the preamplifier's tail mirrors 4x from it.} -700 -1000 0 0 0.3 0.3 {}
T {MB: the diode that takes the bias block's 10 uA.
MT: 4x MB (40 uA): W/L 16 at L = 2 um keeps
Vdsat near 0.1 V, as the tail node sits at
0.25 V at ss_cold (0.9 V input CM, LVT pairs).} -700 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MB W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -620 -100 0 0 {name=l1 lab=vb}
C {lab_pin.sym} -580 -130 0 1 {name=l2 lab=vb}
C {lab_pin.sym} -580 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -450 -100 0 0 {name=MT W=32 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -470 -100 0 0 {name=l5 lab=vb}
C {lab_pin.sym} -430 -130 0 1 {name=l6 lab=ta}
C {lab_pin.sym} -430 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -430 -100 0 1 {name=l8 lab=vss}
T {MA1/MA2 (inp, inn) and MR1/MR2 (refp, refn): two equal pairs
on one tail, drains summed crosswise (o1: inp + refn, o2: inn + refp).
Equal devices on a shared tail make the zero of the summed current
fall exactly at (inp - inn) = (refp - refn), whatever the pairs' non-
linearity, with no tail mismatch term. LVT: 0.9 V input CM at ss_cold
1.7 V leaves 0.25 V for the tail. W/L = 8/2: Vov near 0.2 V, so a pair
still has 80 % of its gm at 125 mV (the +-Vref/4 thresholds);
16 um2 each for offset (sigma of the whole comparator ~5 mV).} -300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 -100 0 0 {name=MA1 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -270 -100 0 0 {name=l9 lab=inp}
C {lab_pin.sym} -230 -130 0 1 {name=l10 lab=o1}
C {lab_pin.sym} -230 -70 0 1 {name=l11 lab=ta}
C {lab_pin.sym} -230 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -100 0 0 {name=MA2 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -100 0 0 {name=l13 lab=inn}
C {lab_pin.sym} -80 -130 0 1 {name=l14 lab=o2}
C {lab_pin.sym} -80 -70 0 1 {name=l15 lab=ta}
C {lab_pin.sym} -80 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 -100 0 0 {name=MR1 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 30 -100 0 0 {name=l17 lab=refp}
C {lab_pin.sym} 70 -130 0 1 {name=l18 lab=o2}
C {lab_pin.sym} 70 -70 0 1 {name=l19 lab=ta}
C {lab_pin.sym} 70 -100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MR2 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -100 0 0 {name=l21 lab=refn}
C {lab_pin.sym} 220 -130 0 1 {name=l22 lab=o1}
C {lab_pin.sym} 220 -70 0 1 {name=l23 lab=ta}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=vss}
T {Loads: LVT PMOS diode ML (8/4) with cross-coupled MX (4/4), k = 0.5:
gain ~3.6 at the threshold with no hysteresis. L = 4 um: the loads'
mismatch dominated the offset at L = 1 um (sigma 9 mV -> 5 mV).
LVT keeps o1/o2 at 0.6 V (ss_cold) to 1.05 V (ff_hot).} -300 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -450 0 0 {name=ML1 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -270 -450 0 0 {name=l25 lab=o1}
C {lab_pin.sym} -230 -480 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} -230 -420 0 1 {name=l27 lab=o1}
C {lab_pin.sym} -230 -450 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -450 0 0 {name=ML2 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -450 0 0 {name=l29 lab=o2}
C {lab_pin.sym} -80 -480 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} -80 -420 0 1 {name=l31 lab=o2}
C {lab_pin.sym} -80 -450 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -450 0 0 {name=MX1 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 30 -450 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 70 -480 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 70 -420 0 1 {name=l35 lab=o1}
C {lab_pin.sym} 70 -450 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -450 0 0 {name=MX2 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -450 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 220 -480 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 220 -420 0 1 {name=l39 lab=o2}
C {lab_pin.sym} 220 -450 0 1 {name=l40 lab=vdda}
T {C1, C2: 2 x 100 fF MIM across o1-o2, antiparallel so each
side carries one bottom plate. They limit the preamplifier to
~7 MHz: its noise at the latch is ~120 uV rms input-referred
(estimate from .noise), and it still recovers from a full-scale
input within 200 ns (the residue's large move comes 500 ns before the strobe). CB*: MIM bottom plate, 7.3 x 7.3 um met3:
53 um2 x 12.4 aF + 29 um x 41 aF = 1.9 fF, plain C (estimate).
CW*: wire-load estimates, plain C.} 350 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l41 lab=o1}
C {lab_pin.sym} 400 -370 0 1 {name=l42 lab=o2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -400 0 0 {name=C2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 1 {name=l43 lab=o2}
C {lab_pin.sym} 480 -370 0 1 {name=l44 lab=o1}
C {capa.sym} 560 -400 0 0 {name=CB1 m=1 value=1.9f}
C {lab_pin.sym} 560 -430 0 1 {name=l45 lab=o2}
C {lab_pin.sym} 560 -370 0 1 {name=l46 lab=vss}
C {capa.sym} 640 -400 0 0 {name=CB2 m=1 value=1.9f}
C {lab_pin.sym} 640 -430 0 1 {name=l47 lab=o1}
C {lab_pin.sym} 640 -370 0 1 {name=l48 lab=vss}
C {capa.sym} 400 -250 0 0 {name=CWo1 m=1 value=3f}
C {lab_pin.sym} 400 -280 0 1 {name=l49 lab=o1}
C {lab_pin.sym} 400 -220 0 1 {name=l50 lab=vss}
C {capa.sym} 480 -250 0 0 {name=CWo2 m=1 value=3f}
C {lab_pin.sym} 480 -280 0 1 {name=l51 lab=o2}
C {lab_pin.sym} 480 -220 0 1 {name=l52 lab=vss}
T {Strobe delay: two inverters at L = 3 um (W = 0.42 um), each loading the
next; delay ~ L^2, and long-L inverters vary little with corner (higher
mobility at -40 C offsets the slow process): clk rising to clkdb falling
3.6 ns at ff_hot, 4.0 ns at tt, 4.6 ns at ss_cold, and 2.6 ns (ff_cold) to
5.9 ns (ss_hot) at the crossings (comparator_tb). D3, D4
restore fast edges; the NAND MD5/MD6 (3 um each) drives the latch's tail and
reset gates (~8 fF).} -700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 350 0 0 {name=MD1p W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -670 350 0 0 {name=l53 lab=clk}
C {lab_pin.sym} -630 320 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} -630 380 0 1 {name=l55 lab=d1}
C {lab_pin.sym} -630 350 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -650 450 0 0 {name=MD1n W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -670 450 0 0 {name=l57 lab=clk}
C {lab_pin.sym} -630 420 0 1 {name=l58 lab=d1}
C {lab_pin.sym} -630 480 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -630 450 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 350 0 0 {name=MD2p W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 350 0 0 {name=l61 lab=d1}
C {lab_pin.sym} -500 320 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} -500 380 0 1 {name=l63 lab=d2}
C {lab_pin.sym} -500 350 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -520 450 0 0 {name=MD2n W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 450 0 0 {name=l65 lab=d1}
C {lab_pin.sym} -500 420 0 1 {name=l66 lab=d2}
C {lab_pin.sym} -500 480 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -500 450 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -390 350 0 0 {name=MD3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -410 350 0 0 {name=l69 lab=d2}
C {lab_pin.sym} -370 320 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} -370 380 0 1 {name=l71 lab=d3}
C {lab_pin.sym} -370 350 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -390 450 0 0 {name=MD3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -410 450 0 0 {name=l73 lab=d2}
C {lab_pin.sym} -370 420 0 1 {name=l74 lab=d3}
C {lab_pin.sym} -370 480 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -370 450 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 350 0 0 {name=MD4p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 350 0 0 {name=l77 lab=d3}
C {lab_pin.sym} -240 320 0 1 {name=l78 lab=vdda}
C {lab_pin.sym} -240 380 0 1 {name=l79 lab=clkd}
C {lab_pin.sym} -240 350 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -260 450 0 0 {name=MD4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 450 0 0 {name=l81 lab=d3}
C {lab_pin.sym} -240 420 0 1 {name=l82 lab=clkd}
C {lab_pin.sym} -240 480 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -240 450 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -130 350 0 0 {name=MD5p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -150 350 0 0 {name=l85 lab=clkd}
C {lab_pin.sym} -110 320 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} -110 380 0 1 {name=l87 lab=clkdb}
C {lab_pin.sym} -110 350 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -130 450 0 0 {name=MD5n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -150 450 0 0 {name=l89 lab=clkd}
C {lab_pin.sym} -110 420 0 1 {name=l90 lab=clkdb}
C {lab_pin.sym} -110 480 0 1 {name=l91 lab=nw}
C {lab_pin.sym} -110 450 0 1 {name=l92 lab=vss}
C {capa.sym} 0 400 0 0 {name=CWck m=1 value=3f}
C {lab_pin.sym} 0 370 0 1 {name=l93 lab=clkdb}
C {lab_pin.sym} 0 430 0 1 {name=l94 lab=vss}
T {StrongARM latch, PMOS input: o1/o2 sit at 0.6..1.05 V, where
PMOS (LVT, 2/0.5 um) input devices are well on at every corner.
clkdb low fires it: the side whose gate is lower (more current)
pulls its output (lp or ln) high. S3/S4 (PMOS 2 um) and S5/S6
(NMOS 1 um) regenerate; R1-R4 reset all four nodes to vss while
clkdb is high. At 1 mV overdrive the hold latch has the decision
1.3 ns (ff_cold) to 2.4 ns (ss_cold) after clkdb falls.} 0 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=MS0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 380 0 0 {name=l95 lab=clkdb}
C {lab_pin.sym} 120 350 0 1 {name=l96 lab=vdda}
C {lab_pin.sym} 120 410 0 1 {name=l97 lab=ts}
C {lab_pin.sym} 120 380 0 1 {name=l98 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 500 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 30 500 0 0 {name=l99 lab=o1}
C {lab_pin.sym} 70 470 0 1 {name=l100 lab=ts}
C {lab_pin.sym} 70 530 0 1 {name=l101 lab=x1}
C {lab_pin.sym} 70 500 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 500 0 0 {name=l103 lab=o2}
C {lab_pin.sym} 220 470 0 1 {name=l104 lab=ts}
C {lab_pin.sym} 220 530 0 1 {name=l105 lab=x2}
C {lab_pin.sym} 220 500 0 1 {name=l106 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 50 620 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 30 620 0 0 {name=l107 lab=ln}
C {lab_pin.sym} 70 590 0 1 {name=l108 lab=x1}
C {lab_pin.sym} 70 650 0 1 {name=l109 lab=lp}
C {lab_pin.sym} 70 620 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MS4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 620 0 0 {name=l111 lab=lp}
C {lab_pin.sym} 220 590 0 1 {name=l112 lab=x2}
C {lab_pin.sym} 220 650 0 1 {name=l113 lab=ln}
C {lab_pin.sym} 220 620 0 1 {name=l114 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 50 740 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 30 740 0 0 {name=l115 lab=ln}
C {lab_pin.sym} 70 710 0 1 {name=l116 lab=lp}
C {lab_pin.sym} 70 770 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 70 740 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MS6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 740 0 0 {name=l119 lab=lp}
C {lab_pin.sym} 220 710 0 1 {name=l120 lab=ln}
C {lab_pin.sym} 220 770 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 220 740 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 740 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 330 740 0 0 {name=l123 lab=clkdb}
C {lab_pin.sym} 370 710 0 1 {name=l124 lab=lp}
C {lab_pin.sym} 370 770 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 370 740 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 740 0 0 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 430 740 0 0 {name=l127 lab=clkdb}
C {lab_pin.sym} 470 710 0 1 {name=l128 lab=ln}
C {lab_pin.sym} 470 770 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 470 740 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 740 0 0 {name=MR5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 530 740 0 0 {name=l131 lab=clkdb}
C {lab_pin.sym} 570 710 0 1 {name=l132 lab=x1}
C {lab_pin.sym} 570 770 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 570 740 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 740 0 0 {name=MR6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 630 740 0 0 {name=l135 lab=clkdb}
C {lab_pin.sym} 670 710 0 1 {name=l136 lab=x2}
C {lab_pin.sym} 670 770 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 670 740 0 1 {name=l138 lab=vss}
C {capa.sym} 350 620 0 0 {name=CWlp m=1 value=1f}
C {lab_pin.sym} 350 590 0 1 {name=l139 lab=lp}
C {lab_pin.sym} 350 650 0 1 {name=l140 lab=vss}
C {capa.sym} 450 620 0 0 {name=CWln m=1 value=1f}
C {lab_pin.sym} 450 590 0 1 {name=l141 lab=ln}
C {lab_pin.sym} 450 650 0 1 {name=l142 lab=vss}
C {capa.sym} 550 620 0 0 {name=CWx1 m=1 value=1f}
C {lab_pin.sym} 550 590 0 1 {name=l143 lab=x1}
C {lab_pin.sym} 550 650 0 1 {name=l144 lab=vss}
C {capa.sym} 650 620 0 0 {name=CWx2 m=1 value=1f}
C {lab_pin.sym} 650 590 0 1 {name=l145 lab=x2}
C {lab_pin.sym} 650 650 0 1 {name=l146 lab=vss}
T {I1, I2: one equal inverter on each of lp and ln, so each latch node
sees the same load whatever the held state (a NAND gate straight on
lp/ln loads them by its state: the latch then decided the same way at
+1 mV and -1 mV). Low-Vt PMOS 2/0.35 against NMOS 0.42/1: they switch at
1.0 V (ss_cold) to 1.36 V (ff_hot), above the 0.78-0.81 V where lp and ln
sit together in an evaluation that does not resolve, so such an
evaluation leaves spb and rpb high and the preset state stands. With
the 1/0.15, 0.5/0.15 pair the threshold was 0.80 V at ss_cold.
N*, P*: NAND SR latch; spb low sets outp, rpb low (or preb low) sets
outn; spb and rpb are high in reset. Full-swing CMOS outputs for the
sequencer's inputs.} 750 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 380 0 0 {name=MI1p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 380 0 0 {name=l147 lab=lp}
C {lab_pin.sym} 820 350 0 1 {name=l148 lab=vdda}
C {lab_pin.sym} 820 410 0 1 {name=l149 lab=spb}
C {lab_pin.sym} 820 380 0 1 {name=l150 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MI1n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 480 0 0 {name=l151 lab=lp}
C {lab_pin.sym} 820 450 0 1 {name=l152 lab=spb}
C {lab_pin.sym} 820 510 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 380 0 0 {name=MI2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 380 0 0 {name=l155 lab=ln}
C {lab_pin.sym} 950 350 0 1 {name=l156 lab=vdda}
C {lab_pin.sym} 950 410 0 1 {name=l157 lab=rpb}
C {lab_pin.sym} 950 380 0 1 {name=l158 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 930 480 0 0 {name=MI2n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 480 0 0 {name=l159 lab=ln}
C {lab_pin.sym} 950 450 0 1 {name=l160 lab=rpb}
C {lab_pin.sym} 950 510 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 950 480 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 380 0 0 {name=MP1a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 380 0 0 {name=l163 lab=spb}
C {lab_pin.sym} 1120 350 0 1 {name=l164 lab=vdda}
C {lab_pin.sym} 1120 410 0 1 {name=l165 lab=outp}
C {lab_pin.sym} 1120 380 0 1 {name=l166 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1230 380 0 0 {name=MP1b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1210 380 0 0 {name=l167 lab=outn}
C {lab_pin.sym} 1250 350 0 1 {name=l168 lab=vdda}
C {lab_pin.sym} 1250 410 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 1250 380 0 1 {name=l170 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MN1a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 480 0 0 {name=l171 lab=spb}
C {lab_pin.sym} 1120 450 0 1 {name=l172 lab=outp}
C {lab_pin.sym} 1120 510 0 1 {name=l173 lab=n1}
C {lab_pin.sym} 1120 480 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=MN1b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 580 0 0 {name=l175 lab=outn}
C {lab_pin.sym} 1120 550 0 1 {name=l176 lab=n1}
C {lab_pin.sym} 1120 610 0 1 {name=l177 lab=n3}
C {lab_pin.sym} 1120 580 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=MP2a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 380 0 0 {name=l179 lab=rpb}
C {lab_pin.sym} 1420 350 0 1 {name=l180 lab=vdda}
C {lab_pin.sym} 1420 410 0 1 {name=l181 lab=outn}
C {lab_pin.sym} 1420 380 0 1 {name=l182 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1530 380 0 0 {name=MP2b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 380 0 0 {name=l183 lab=outp}
C {lab_pin.sym} 1550 350 0 1 {name=l184 lab=vdda}
C {lab_pin.sym} 1550 410 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 1550 380 0 1 {name=l186 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MN2a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 480 0 0 {name=l187 lab=rpb}
C {lab_pin.sym} 1420 450 0 1 {name=l188 lab=outn}
C {lab_pin.sym} 1420 510 0 1 {name=l189 lab=n2}
C {lab_pin.sym} 1420 480 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 580 0 0 {name=MN2b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 580 0 0 {name=l191 lab=outp}
C {lab_pin.sym} 1420 550 0 1 {name=l192 lab=n2}
C {lab_pin.sym} 1420 610 0 1 {name=l193 lab=n4}
C {lab_pin.sym} 1420 580 0 1 {name=l194 lab=vss}
T {Evaluation window: MD5 and MD6 make a NAND of clkd and clkwb, clkd delayed
by four more long-L inverters (MW1-MW4) and inverted (MW5). So clkdb
is low, and the StrongARM evaluates, only from clkd rising until 11 ns (ff_hot)
to 15 ns (ss_cold) later (8.8 to 18 ns at the crossings), several times the decision
time at 1 mV,
then resets; the NAND latch holds the decision. Held open for the whole
500 ns of clk high, the winning node floated once its input device turned
off, and a residue that moved in the open-loop gap flipped the decision.} -700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 760 0 0 {name=MW1p W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 730 0 1 {name=l_MW1p_t lab=vdda}
C {lab_pin.sym} -670 760 0 0 {name=l_MW1p_g lab=clkd}
C {lab_pin.sym} -630 760 0 1 {name=l_MW1p_b lab=vdda}
C {lab_pin.sym} -630 790 0 1 {name=l_MW1p_s lab=w1}
C {sky130_fd_pr/nfet_01v8.sym} -650 860 0 0 {name=MW1n W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 830 0 1 {name=l_MW1n_t lab=w1}
C {lab_pin.sym} -670 860 0 0 {name=l_MW1n_g lab=clkd}
C {lab_pin.sym} -630 860 0 1 {name=l_MW1n_b lab=vss}
C {lab_pin.sym} -630 890 0 1 {name=l_MW1n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 760 0 0 {name=MW2p W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 730 0 1 {name=l_MW2p_t lab=vdda}
C {lab_pin.sym} -540 760 0 0 {name=l_MW2p_g lab=w1}
C {lab_pin.sym} -500 760 0 1 {name=l_MW2p_b lab=vdda}
C {lab_pin.sym} -500 790 0 1 {name=l_MW2p_s lab=w2}
C {sky130_fd_pr/nfet_01v8.sym} -520 860 0 0 {name=MW2n W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 830 0 1 {name=l_MW2n_t lab=w2}
C {lab_pin.sym} -540 860 0 0 {name=l_MW2n_g lab=w1}
C {lab_pin.sym} -500 860 0 1 {name=l_MW2n_b lab=vss}
C {lab_pin.sym} -500 890 0 1 {name=l_MW2n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -390 760 0 0 {name=MW3p W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -370 730 0 1 {name=l_MW3p_t lab=vdda}
C {lab_pin.sym} -410 760 0 0 {name=l_MW3p_g lab=w2}
C {lab_pin.sym} -370 760 0 1 {name=l_MW3p_b lab=vdda}
C {lab_pin.sym} -370 790 0 1 {name=l_MW3p_s lab=w3}
C {sky130_fd_pr/nfet_01v8.sym} -390 860 0 0 {name=MW3n W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -370 830 0 1 {name=l_MW3n_t lab=w3}
C {lab_pin.sym} -410 860 0 0 {name=l_MW3n_g lab=w2}
C {lab_pin.sym} -370 860 0 1 {name=l_MW3n_b lab=vss}
C {lab_pin.sym} -370 890 0 1 {name=l_MW3n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 760 0 0 {name=MW4p W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 730 0 1 {name=l_MW4p_t lab=vdda}
C {lab_pin.sym} -280 760 0 0 {name=l_MW4p_g lab=w3}
C {lab_pin.sym} -240 760 0 1 {name=l_MW4p_b lab=vdda}
C {lab_pin.sym} -240 790 0 1 {name=l_MW4p_s lab=w4}
C {sky130_fd_pr/nfet_01v8.sym} -260 860 0 0 {name=MW4n W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 830 0 1 {name=l_MW4n_t lab=w4}
C {lab_pin.sym} -280 860 0 0 {name=l_MW4n_g lab=w3}
C {lab_pin.sym} -240 860 0 1 {name=l_MW4n_b lab=vss}
C {lab_pin.sym} -240 890 0 1 {name=l_MW4n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -130 760 0 0 {name=MW5p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -110 730 0 1 {name=l_MW5p_t lab=vdda}
C {lab_pin.sym} -150 760 0 0 {name=l_MW5p_g lab=w4}
C {lab_pin.sym} -110 760 0 1 {name=l_MW5p_b lab=vdda}
C {lab_pin.sym} -110 790 0 1 {name=l_MW5p_s lab=clkwb}
C {sky130_fd_pr/nfet_01v8.sym} -130 860 0 0 {name=MW5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -110 830 0 1 {name=l_MW5n_t lab=clkwb}
C {lab_pin.sym} -150 860 0 0 {name=l_MW5n_g lab=w4}
C {lab_pin.sym} -110 860 0 1 {name=l_MW5n_b lab=vss}
C {lab_pin.sym} -110 890 0 1 {name=l_MW5n_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MD6p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 1 {name=l_MD6p_t lab=vdda}
C {lab_pin.sym} -20 760 0 0 {name=l_MD6p_g lab=clkwb}
C {lab_pin.sym} 20 760 0 1 {name=l_MD6p_b lab=vdda}
C {lab_pin.sym} 20 790 0 1 {name=l_MD6p_s lab=clkdb}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MD6n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 1 {name=l_MD6n_t lab=nw}
C {lab_pin.sym} -20 860 0 0 {name=l_MD6n_g lab=clkwb}
C {lab_pin.sym} 20 860 0 1 {name=l_MD6n_b lab=vss}
C {lab_pin.sym} 20 890 0 1 {name=l_MD6n_s lab=vss}
T {Preset: MQ1/MQ2 make preb, the NAND of clk and d3 (clkd inverted), so preb is low
from clk rising until the delayed clock arrives, just before clkdb falls. While it is low
the hold latch is forced to outp = 0, outn = 1 (MP2c, MN2c), the state that an evaluation
which does not resolve leaves. An instance that needs the other state takes its inputs and
its outputs swapped. A decision that overlaps the end of preb still wins: with spb low both
outputs are high until preb rises, and outn then falls.} -700 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 1160 0 0 {name=MQ1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 1130 0 1 {name=l_MQ1p_s lab=vdda}
C {lab_pin.sym} -670 1160 0 0 {name=l_MQ1p_g lab=clk}
C {lab_pin.sym} -630 1160 0 1 {name=l_MQ1p_b lab=vdda}
C {lab_pin.sym} -630 1190 0 1 {name=l_MQ1p_d lab=preb}
C {sky130_fd_pr/pfet_01v8.sym} -520 1160 0 0 {name=MQ2p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 1130 0 1 {name=l_MQ2p_s lab=vdda}
C {lab_pin.sym} -540 1160 0 0 {name=l_MQ2p_g lab=d3}
C {lab_pin.sym} -500 1160 0 1 {name=l_MQ2p_b lab=vdda}
C {lab_pin.sym} -500 1190 0 1 {name=l_MQ2p_d lab=preb}
C {sky130_fd_pr/nfet_01v8.sym} -650 1260 0 0 {name=MQ1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 1230 0 1 {name=l_MQ1n_d lab=preb}
C {lab_pin.sym} -670 1260 0 0 {name=l_MQ1n_g lab=clk}
C {lab_pin.sym} -630 1260 0 1 {name=l_MQ1n_b lab=vss}
C {lab_pin.sym} -630 1290 0 1 {name=l_MQ1n_s lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} -650 1360 0 0 {name=MQ2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -630 1330 0 1 {name=l_MQ2n_d lab=q1}
C {lab_pin.sym} -670 1360 0 0 {name=l_MQ2n_g lab=d3}
C {lab_pin.sym} -630 1360 0 1 {name=l_MQ2n_b lab=vss}
C {lab_pin.sym} -630 1390 0 1 {name=l_MQ2n_s lab=vss}
T {MP1c, MN1c: dummies that make the outp gate a NAND3 like the outn gate,
so spb and rpb see the same load.} 1100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 380 0 0 {name=MP1c W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 350 0 1 {name=l_MP1c_s lab=vdda}
C {lab_pin.sym} 1680 380 0 0 {name=l_MP1c_g lab=vdda}
C {lab_pin.sym} 1720 380 0 1 {name=l_MP1c_b lab=vdda}
C {lab_pin.sym} 1720 410 0 1 {name=l_MP1c_d lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1100 740 0 0 {name=MN1c W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 710 0 1 {name=l_MN1c_d lab=n3}
C {lab_pin.sym} 1080 740 0 0 {name=l_MN1c_g lab=vdda}
C {lab_pin.sym} 1120 740 0 1 {name=l_MN1c_b lab=vss}
C {lab_pin.sym} 1120 770 0 1 {name=l_MN1c_s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1830 380 0 0 {name=MP2c W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1850 350 0 1 {name=l_MP2c_s lab=vdda}
C {lab_pin.sym} 1810 380 0 0 {name=l_MP2c_g lab=preb}
C {lab_pin.sym} 1850 380 0 1 {name=l_MP2c_b lab=vdda}
C {lab_pin.sym} 1850 410 0 1 {name=l_MP2c_d lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 740 0 0 {name=MN2c W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 710 0 1 {name=l_MN2c_d lab=n4}
C {lab_pin.sym} 1380 740 0 0 {name=l_MN2c_g lab=preb}
C {lab_pin.sym} 1420 740 0 1 {name=l_MN2c_b lab=vss}
C {lab_pin.sym} 1420 770 0 1 {name=l_MN2c_s lab=vss}
