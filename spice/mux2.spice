* mux2: differential 2:1 input multiplexer of OKERA, hand-written above the tgate cell.
* Its outputs are C1's b plates: en0/en1 are the sequencer's bm0/bm1, so the mux switch is
* itself the sampling switch of plate b and no second switch sits in series.
* Two tgate units per switch (1.3 kOhm at 0.9 V at tt, 5.5 kOhm at ss_cold): the 1 us track
* window needs only tau < 90 ns into about 1.3 pF, and a larger switch would couple the idle
* channel onto b through its off capacitance (crosstalk budget 0.1 LSB).
.subckt mux2 in0p in0n in1p in1n en0 en1 outp outn vdda vss
x0p in0p outp en0 vdda vss tgate n=2
x0n in0n outn en0 vdda vss tgate n=2
x1p in1p outp en1 vdda vss tgate n=2
x1n in1n outn en1 vdda vss tgate n=2
.ends mux2
