# OKERA

OKERA is a 10-bit, two-channel, ratio-independent cyclic ADC in SKY130 for a single-phase
electricity-metering chip. One switched-capacitor loop around one fully differential
folded-cascode OTA resolves 1.5 bits per cycle in three clock phases; the capacitor that holds
the residue is the one that receives the doubled residue, so no capacitor ratio enters the code
and no trim is needed. A word takes 32 clocks of 1 MHz (32 µs); the two channels are converted in
turn through a 2:1 mux, ch1 sampled exactly 32 µs after ch0. Full scale is 1 V differential with a
0.5 V reference (1 LSB = 0.98 mV), supply 1.7–1.9 V, −40 to 85 °C.

## Block diagram

```
              +--------+   b plates   +--------------------- core ----------------------+
 in0p,in0n ---|  mux2  |------------->|  C1 a,b   C2 c,d   C3 e,f  (every plate a port)  |
 in1p,in1n ---|        |              |  X --> OTA (folded cascode) + SC CMFB --> Y     |
              +--------+              +------------------------------------------------+
                                         ^  plate switches (tgate), some behind brkdly, |
                                         |  and the gap short yy (Yp-Yn) behind mkdly  |
 vrefp, vcm, vrefn ---- tgate -----------+                                             | Y
 vrefp, vrefn --> cmpref --> +-Vref/4, 0 --> comparator hi, comparator lo <------------+
 iref (10 uA) --> bias --> OTA, CMFB and comparator biases          | cmp_hi, cmp_lo
                                                                    v
 clk, rst_n, start -----------------------------------------> okera_seq --> sw[19:0], cmp_clk
                                                                        \-> code[9:0], code_ch,
                                                                            code_valid, busy
```

| cell | view | file |
|---|---|---|
| `core` = `ota` + `cmfb` + `caparray` | xschem | cells/core.sch, cells/ota.sch, cells/cmfb.sch, cells/caparray.sch |
| `comparator` (×2), `cmpref`, `tgate`, `brkdly`, `mkdly`, `bias` | xschem | cells/*.sch |
| `mux2`, `okera` (the converter) | SPICE above the cells | spice/mux2.spice, spice/okera.spice |
| `okera_seq` (sequencer) | SystemVerilog | rtl/okera_seq.sv (rtl/okera_cosim.sv wraps it for ngspice's d_cosim) |
| `okera_seq` layout | ORFS sky130hd | flow/config.mk, flow/okera_seq.sdc, flow/flow.tcl (`make flow`) |
| loop model (the ideal seed of the behavioural model) | real-number SystemVerilog | model/okera_loop.sv |
| benches | plain ngspice decks; the seq bench in Icarus | benches/, tests/seq/ |
| sign-off configuration | `signoff` | signoff/okera.toml (kind models), signoff/pending |
| `core` layout | Magic Tcl with the kit's generators (`make layout`) | layout/core.tcl, signoff/okera_core.toml (kind analog) |
| measurement code | Tcl, tested with tcltest | meas/ |

## Results

All figures are from one `signoff run signoff/okera.toml`, the one that `.ci/run` made on a clean
clone of this project with an empty HOME (2208 s wall on this machine's 8 cores), and come
from the **schematic** (cells netlisted from xschem with junction areas and estimated wire loads,
every analog block as transistors, the sequencer in Icarus through d_cosim). No block is drawn,
so nothing here is extracted; the model is not built. Corners: tt (1.8 V, 27 °C), ss_cold (1.7 V,
−40 °C, res and cap high), ff_hot (1.9 V, 85 °C, res and cap low).

| row | requirement | tt | ss_cold | ff_hot | bench | state |
|---|---|---|---|---|---|---|
| conv_err_tt | worst code error ≤ 1 LSB at tt | **0 LSB** | – | – | conv | met |
| conv_err | worst code error ≤ 2 LSB, core extracted | 0 LSB | 1 LSB | 1 LSB | conv | met on the schematic; extraction pending |
| mismatch_err | ≤ 2 LSB in 8 fixed-seed mismatch samples | 0–1 LSB in 7 samples, 394 LSB in sample 2 | – | – | conv | missed: pending |
| power | analog power ≤ 1.2 mW at tt | 0.340 mW | (0.320) | (0.373) | conv | met |
| offset | mid-scale offset, reported | 0 LSB | 0 LSB | 0 LSB | conv | reported |
| skew_move | a 1 % capacitor skew moves no code by > 1 LSB | 1 LSB | 390 LSB | 3 LSB | skew | missed at ss_cold and ff_hot: pending |
| settle | residue within 0.25 LSB in ≤ 400 ns, worst of P1–P3 | 148 ns | 191 ns | 138 ns | settle | met on the schematic; extraction pending |
| ota_gain | OTA DC gain ≥ 66 dB, lowest over ±0.5 V | 79.3 dB | 79.2 dB | 78.3 dB | ota_ac | met |
| ota_pm | closed-loop margin ≥ 60°, lowest of IDLE/S, P1–P3, CMFB | 86.4° | 87.4° | 83.2° | ota_loop | met |
| startup | output CM within 10 mV of vcm ≤ 50 µs after the ramp | 36.0 µs | 28.0 µs | never (settles at +12.9 mV) | startup | missed at ff_hot: pending |
| seq_fail, seq_unknown | sequencer bench and reset test | 0, 0 | | | seq (Icarus) | met |
| sndr, sndr_stretch, model_agree | model | not built | | | model | pending |
| flow_violations, flow_slack_slow, flow_slack_fast, seq_area | sequencer through ORFS, routed | 0 violations; slack 0.320 ns slow, 0.164 ns fast; 11,581 µm² | | | flow (OpenROAD) | met |

Design-review figures of the same run (conv, tt / ss_cold / ff_hot): held decision against the
registered d, 0 mismatches of 90 at each corner; each bottom-plate partner opens 3.3–3.7 ns
(break-delay partners) or 500 ns (the sequencer's) after its constant-potential switch at tt;
the differential Y left at the end of an open-loop gap, 4.0 / 12.8 / 3.1 mV.

Speed (a benchmark, not a test): `conv` simulates 382 µs of the converter; alone on one thread
at tt it took 513 s before the comparator's evaluation window and the gap short were added
(0.74 µs/s) and 942 s after, with three other simulations sharing the machine (0.41 µs/s),
against the plan's 1 µs/s. The CI log prints the wall time of each `signoff run`.

## Set-up

The machine needs ngspice 45 with d_cosim and Icarus Verilog, xschem, tclsh with tcllib, the
SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD, Yosys
and KLayout), and `signoff`, the project's sign-off command (`signoff help`).
`signoff run` ends with one verdict line: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed stands on signoff/pending.

```
make conv     # the main job: the whole converter on transistors at typical, printing its codes
make test     # the measurement code's tests, then `signoff run` on each configuration in signoff/
```

`.ci/run` installs what it uses, builds everything from source, runs `make test` and prints
signoff/pending. The datasheet is doc/datasheet.md; the review table doc/review.md; each
design failure met, with its cause and fix, doc/failures.md. The schematics were first laid
out by a throwaway script and are edited as schematics since; they are the sources.
