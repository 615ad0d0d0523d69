* ----------------------------------------------------------------------------
* tgate.spice  CMOS transmission gate with its enable driver
* ----------------------------------------------------------------------------
* n sets the size in units of a 1/0.15 um NMOS and a wp/0.35 um PMOS, one finger a unit; the
* driver grows with it so that the gate edge stays near 0.3 ns. ld lengthens the driver's
* devices where a switch must open slowly.
.subckt tgate a b en vdda vss n=1 wp=2 ld=0.15

* ---------------------------------------------------------------- driver
xmp1 enb   en  vdda vdda sky130_fd_pr__pfet_01v8 L={ld} W={n*1} nf={n}
+ ad={int((n+1)/2)*0.29} as={int((n+2)/2)*0.29} pd={2*int((n+1)/2)*1.29} ps={2*int((n+2)/2)*1.29}
xmn1 enb   en  vss  vss  sky130_fd_pr__nfet_01v8 L={ld} W={n*0.5} nf={n}
+ ad={int((n+1)/2)*0.145} as={int((n+2)/2)*0.145} pd={2*int((n+1)/2)*0.79} ps={2*int((n+2)/2)*0.79}
xmp2 enbuf enb vdda vdda sky130_fd_pr__pfet_01v8 L={ld} W={n*1} nf={n}
+ ad={int((n+1)/2)*0.29} as={int((n+2)/2)*0.29} pd={2*int((n+1)/2)*1.29} ps={2*int((n+2)/2)*1.29}
xmn2 enbuf enb vss  vss  sky130_fd_pr__nfet_01v8 L={ld} W={n*0.5} nf={n}
+ ad={int((n+1)/2)*0.145} as={int((n+2)/2)*0.145} pd={2*int((n+1)/2)*0.79} ps={2*int((n+2)/2)*0.79}

* ---------------------------------------------------------------- switch
* low-Vt pair: at ss_cold (1.7 V, -40 C) regular-Vt devices pass nothing near 0.9 V;
* a unit is 2.6 kOhm at 0.9 V at tt, 11 kOhm at ss_cold
xmns a enbuf b vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W={n*1} nf={n}
+ ad={int((n+1)/2)*0.29} as={int((n+2)/2)*0.29} pd={2*int((n+1)/2)*1.29} ps={2*int((n+2)/2)*1.29}
xmps b enb   a vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W={n*wp} nf={n}
+ ad={int((n+1)/2)*0.29*wp} as={int((n+2)/2)*0.29*wp} pd={2*int((n+1)/2)*(wp+0.29)} ps={2*int((n+2)/2)*(wp+0.29)}
.ends tgate

