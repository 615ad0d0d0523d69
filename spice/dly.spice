* ----------------------------------------------------------------------------
* dly.spice  delay of both edges of an enable line
* ----------------------------------------------------------------------------
* Two long-channel inverters set the delay and two short ones restore the edge. l is their
* length: 2 um gives 2.6 ns (rising) and 3.6 ns (falling) at tt; the delay grows about as l^2
* and varies little with the corner, since mobility and threshold move in opposite senses.
.subckt dly in out vdda vss l=2

* ---------------------------------------------------------------- delay line
xmd1p d1  in  vdda vdda sky130_fd_pr__pfet_01v8 L={l} W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd1n d1  in  vss  vss  sky130_fd_pr__nfet_01v8 L={l} W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2p ind d1  vdda vdda sky130_fd_pr__pfet_01v8 L={l} W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2n ind d1  vss  vss  sky130_fd_pr__nfet_01v8 L={l} W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output, ~0.1 ns edges into 8 tgate units and 15 fF
xmb2  nb  ind vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmb1  nb  ind vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmo2  out nb  vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
xmo1  out nb  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dly
