* ----------------------------------------------------------------------------
* tgpair.spice  both sides' switches of a differential pair, one driver
* ----------------------------------------------------------------------------
* The switches are tgate's (n units of a 1/0.15 um NMOS and a wp/0.35 um PMOS); the driver is
* twice tgate's, for the two, and ld lengthens it where the pair must open slowly.
.subckt tgpair ap bp an bn en vdda vss n=1 wp=2 ld=0.15

* ---------------------------------------------------------------- driver, for both switches
xmp1 enb   en  vdda vdda sky130_fd_pr__pfet_01v8 L={ld} W={2*n*1} nf={2*n}
+ ad={n*0.29} as={(n+1)*0.29} pd={2*n*1.29} ps={2*(n+1)*1.29}
xmn1 enb   en  vss  vss  sky130_fd_pr__nfet_01v8 L={ld} W={2*n*0.5} nf={2*n}
+ ad={n*0.145} as={(n+1)*0.145} pd={2*n*0.79} ps={2*(n+1)*0.79}
xmp2 enbuf enb vdda vdda sky130_fd_pr__pfet_01v8 L={ld} W={2*n*1} nf={2*n}
+ ad={n*0.29} as={(n+1)*0.29} pd={2*n*1.29} ps={2*(n+1)*1.29}
xmn2 enbuf enb vss  vss  sky130_fd_pr__nfet_01v8 L={ld} W={2*n*0.5} nf={2*n}
+ ad={n*0.145} as={(n+1)*0.145} pd={2*n*0.79} ps={2*(n+1)*0.79}

* ---------------------------------------------------------------- switches
xmnsp ap enbuf bp vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W={n*1} nf={n}
+ ad={int((n+1)/2)*0.29} as={int((n+2)/2)*0.29} pd={2*int((n+1)/2)*1.29} ps={2*int((n+2)/2)*1.29}
xmpsp bp enb   ap vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W={n*wp} nf={n}
+ ad={int((n+1)/2)*0.29*wp} as={int((n+2)/2)*0.29*wp} pd={2*int((n+1)/2)*(wp+0.29)} ps={2*int((n+2)/2)*(wp+0.29)}
xmnsn an enbuf bn vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W={n*1} nf={n}
+ ad={int((n+1)/2)*0.29} as={int((n+2)/2)*0.29} pd={2*int((n+1)/2)*1.29} ps={2*int((n+2)/2)*1.29}
xmpsn bn enb   an vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W={n*wp} nf={n}
+ ad={int((n+1)/2)*0.29*wp} as={int((n+2)/2)*0.29*wp} pd={2*int((n+1)/2)*(wp+0.29)} ps={2*int((n+2)/2)*(wp+0.29)}
.ends tgpair
