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

TBD_README_RESULTS

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make conv` | builds everything and converts the four levels and mid-scale on both channels at tt, on transistors with the core extracted |
| `make test` | the measurement code's tcltest tests, then `signoff run` whole on each configuration in signoff/ |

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
