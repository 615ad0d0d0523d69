* ----------------------------------------------------------------------------
* mux2.spice  differential 2:1 input multiplexer onto C1's b plates
* ----------------------------------------------------------------------------
* en0 and en1 are the sequencer's bm0 and bm1, so the mux switch is itself plate b's sampling
* switch and no second switch sits in series. Two units a switch (1.6 kOhm at tt, 4.9 kOhm at
* ss_cold): the 1 us track window needs only tau < 90 ns into about 1.3 pF, and a larger switch
* would couple the idle channel onto b through its off capacitance.
.subckt mux2 in0p in0n in1p in1n en0 en1 outp outn vdda vss
x0 in0p outp in0n outn en0 vdda vss tgpair n=2
x1 in1p outp in1n outn en1 vdda vss tgpair n=2
.ends mux2
