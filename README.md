# OKERA

OKERA is a 10-bit, two-channel, ratio-independent cyclic ADC in SKY130 for a single-phase
electricity meter. One switched-capacitor loop around one fully differential folded-cascode OTA
resolves 1.5 bits per cycle in three clock phases. The capacitor that holds the residue is the
one that receives the doubled residue, so no capacitor ratio enters the code and no trim is
needed. A word takes 32 clocks of 1 MHz, and the two channels are converted in turn through a
2:1 mux, ch1 sampled exactly 32 µs after ch0. Full scale is 1 V differential with a 0.5 V
reference (1 LSB = 0.98 mV), from a 1.7 to 1.9 V supply between −40 and 85 °C. The datasheet is
doc/datasheet.md.

## Block diagram

```
              +--------+  plates b  +---------------------- core (drawn) ---------------------+
 in0p,in0n ---|  mux2  |----------->|  C1 a,b   C2 c,d   C3 e,f     (every plate is a port)   |
 in1p,in1n ---|        |            |  X --> OTA (folded cascode) + SC CMFB --> Y             |
              +--------+            +-----------------------------------------------+--------+
                                      ^ plate switches (tgpair), delay cells (dly,   |
                                      | mkdly), gap short yy, X equaliser xx         |
 vrefp, vcm, vrefn ------------------+                                              | Y
 vrefp, vrefn --> cmpref --> +-Vref/4, 0 --> comparator hi, comparator lo <---------+
 iref (10 uA) --> bias --> OTA, CMFB and comparator biases        | cmp_hi, cmp_lo
                                                                  v
 clk, rst_n, start ---------------------------------------> okera_seq --> enables, cmp_clk
                                                                      \-> code[9:0], code_ch,
                                                                          code_valid, busy
```

## Results

The figures below come from one `.ci/run` on a clean clone with an empty HOME (commit 5b044ad; the later commits change only documents and two comments), which
ended in SIGNOFF PASS for signoff/okera.toml and signoff/okera_core.toml. The converter benches
simulate the **extracted** core with every other cell as schematic transistors. The model rows
come from the real-number **model** with its parameters from that run's transistor benches.
The datasheet (doc/datasheet.md) gives every figure with its bench.

| row | requirement | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conv_err_tt | worst code error ≤ 1 LSB at tt (extracted) | **1 LSB** | – | – |
| conv_err | worst code error ≤ 2 LSB (extracted) | 1 LSB | 1 LSB | 1 LSB |
| mismatch_err | ≤ 2 LSB in 8 fixed-seed mismatch samples (extracted) | 1 LSB | – | – |
| skew_move | a 1 % capacitor skew moves no code by > 1 LSB (extracted) | 0 LSB | 0 LSB | 1 LSB |
| settle | residue within 0.25 LSB in ≤ 400 ns (extracted) | 170 ns | 212 ns | 160 ns |
| ota_gain | OTA DC gain ≥ 66 dB (schematic) | 79.0 dB | 79.1 dB | 77.4 dB |
| ota_pm | closed-loop phase margin ≥ 60° (schematic) | 85.6° | 90.0° | 83.0° |
| startup | output CM within 10 mV of vcm ≤ 50 µs after a 10 µs supply ramp (extracted) | 8.0 µs | 8.0 µs | 4.1 µs |
| power | analog power ≤ 1.2 mW at tt (extracted) | 0.342 mW | – | – |
| sndr | SNDR ≥ 56 dB on a sine and a mains wave (model, noise an estimate) | 56.9 dB | 57.2 dB | 56.2 dB |
| sndr_stretch | SNDR ≥ 59 dB (printed only) | missed | missed | missed |
| model_agree | model within 1 LSB of the transistors (model, extracted) | 1 LSB | 1 LSB | 1 LSB |
| seq_fail, seq_unknown | sequencer bench and reset test (Icarus) | 0, 0 | | |
| flow_* | sequencer routed with no violation, slack ≥ 0 with a 5 % derate (OpenROAD) | 0 violations, 0.320 ns slow, 0.164 ns fast | | |
| core | DRC, LVS, OTA gain in the drawn core ≥ 66 dB (extracted) | clean, matched, 67.7 dB | 67.3 dB | 67.7 dB |

That run took 1546 s (26 min) of wall time and 11 227 s of CPU time on the eight cores of this
machine, with nothing else running; a second run, of commit 6074b82 (two comments changed),
took 1668 s (28 min) and 11 729 s of CPU time on the same cores. Commit 5b044ad on two cores of
their own (`taskset -c 0,1 .ci/run`) took 5762 s (96 min) of wall time and 11 353 s of CPU time.
`conv` simulates 364 µs of the converter. At tt it took 467 s on a core of its own (the two-core
run of commit 68273ed, the same deck), 0.78 µs simulated a second with the core extracted.

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make conv` | builds everything and converts the four levels and mid-scale on both channels at tt, on transistors with the core extracted |
| `make test` | the measurement code's tcltest tests, then `signoff run` whole on each configuration in signoff/, all at once, each one's output printed in turn |

`.ci/run` installs what it needs, builds from source, runs `make test` and prints
signoff/pending with its own wall and CPU time.

The project needs the `signoff` command, which is its sign-off: it runs the benches of
signoff/okera.toml (kind models) and signoff/okera_core.toml (kind analog: DRC, LVS and the
extracted core) at every corner and judges each figure against the locked limits in
signoff/okera.limits.toml. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending. The other tools are ngspice 45 with
d_cosim, Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts
in $FLOW_HOME, Yosys and tclsh with tcllib, with the SKY130 kit under $PDK_ROOT.

Runs outside CI are make targets, and their results are recorded in the datasheet:

| target | run |
|---|---|
| `make reference` | conv with a tight step (gear, reltol 1e-4, 5 ns) against conv as CI runs it, at three corners |
| `make xfer` | one frame's residue transfer with decisions set by the bench, at three corners |
| `make ramp` | 64 code-centre levels across the range at tt |
| `make blocks` | each block's bench at the three corners |
| `make crossings` | each block's bench at the five crossings of the ranges |
| `make layout` | the core's GDS from layout/core.tcl |
| `make flow` | the sequencer through ORFS on sky130hd, with its slow and fast reports (also a CI bench) |
| `make skew_conv` | conv at tt and ss_cold with the routed sequencer's worst enable skew |
| `make model-records` | the model's parameters at three corners, then INL and DNL, SNDR against the OTA's gain, noise and capacitor size, and offset (doc/model.md) |

## Files

The sources are arranged as listed below.

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells (ota, cmfb, caparray, core, comparator, cmpref, bias, mkdly) |
| spice/ | hand-written SPICE: tgate, tgpair, dly, mux2 and the converter okera |
| rtl/ | the sequencer okera_seq and its d_cosim wrappers |
| model/ | the real-number model of the loop |
| layout/ | the core's Magic script |
| benches/ | ngspice decks |
| meas/ | Tcl measurement code and its tcltest tests |
| tests/ | the sequencer's benches, planted faults, inputs, the crossings and reference configurations |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, plots |
