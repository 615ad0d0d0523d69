# OKERA datasheet

## 1. Description

OKERA is a 10-bit, two-channel cyclic ADC in SKY130 for a single-phase electricity meter. One
switched-capacitor loop around one fully differential folded-cascode OTA resolves 1.5 bits per
cycle in three clock phases. The capacitor that holds the residue is the one that receives the
doubled residue, so no capacitor ratio enters the code and no trim is needed. The two channels
(voltage and current) share the converter through a 2:1 mux and are converted in turn from one
start, ch1 sampled exactly 32 µs after ch0.

Full scale is ±0.5 V differential around vcm = 0.9 V with a 0.5 V reference, so 1 LSB is
0.977 mV. A word takes 32 clocks of the 1 MHz clock. The converter runs from 1.7 to 1.9 V
between −40 and 85 °C and draws about 0.34 mW from its analog supply.

Every figure in this datasheet names the run that made it and says whether it comes from the
**extracted** core (the drawn OTA, CMFB and capacitor array, extracted by Magic, with every
other block as schematic transistors), the **schematic** (xschem netlists with junction areas
and estimated wire loads) or the **model** (the real-number SystemVerilog model with parameters
from transistor runs at the corner).

## 2. Block diagram

```
              +--------+  plates b  +---------------------- core (drawn) ---------------------+
 in0p,in0n ---|  mux2  |----------->|  C1 a,b   C2 c,d   C3 e,f     (every plate is a port)   |
 in1p,in1n ---|        |            |  X --> OTA (folded cascode) + SC CMFB --> Y             |
              +--------+            +-----------------------------------------------+--------+
                                      ^ plate switches (tgpair: both sides, one      |
                                      | driver), dly/mkdly delays on enable lines,   |
 vrefp, vcm, vrefn ------------------+ gap short yy (Y), X equaliser xx             | Y
 vrefp, vrefn --> cmpref --> +-Vref/4, 0 --> comparator hi, comparator lo <---------+
 iref (10 uA) --> bias --> OTA, CMFB and comparator biases        | cmp_hi, cmp_lo
                                                                  v
 clk, rst_n, start ---------------------------------------> okera_seq --> enables, cmp_clk
                                                                      \-> code[9:0], code_ch,
                                                                          code_valid, busy
```

Each cycle compares the residue Y with ±Vref/4: d = +1 above +Vref/4, −1 below −Vref/4, else 0.
Cycle 10 is a sign decision at Y = 0. In P1 C1 restores the residue, in P2 C2 takes C1's charge
less d·Vref, and in P3 C3 holds the result flipped around the OTA while C1 samples it again, so
that Y' = 2Y − d·Vref with only C1 in the result. The code is
(Σ d_k·2^(10−k) + s + 1023)/2, which equals ⌊Vin/LSB⌋ + 512 for an ideal loop.

## 3. Pins

The converter's ports are listed in the table below (spice/okera.spice).

| pin | direction | description |
|---|---|---|
| in0p, in0n | analog in | channel 0, differential, around vcm |
| in1p, in1n | analog in | channel 1, differential, around vcm |
| vrefp, vrefn | analog in | reference, 1.15 V and 0.65 V (Vref = 0.5 V) |
| vcm | analog in | common mode, 0.9 V |
| iref | analog in | bias current, 10 µA into the pin |
| clk | digital in | 1 MHz, 50 % duty |
| rst_n | digital in | asynchronous reset, low active |
| start | digital in | converts ch0 then ch1 |
| code[9:0] | digital out | result, offset binary |
| code_ch | digital out | channel of the result on code |
| code_valid | digital out | high for one clock when code is updated |
| busy | digital out | high for the 64 clocks of a frame |
| vdda, vddd, vss | supply | analog and logic supplies, 1.7 to 1.9 V, and ground |

## 4. Timing

### 4.1 A word

Clock n of a word runs from its rising edge R_n to R_n+1, with the falling edge F_n in the
middle. A switch that ends a phase opens at R_n, one that begins a phase closes at F_n, and a
switch on in two consecutive phases stays on. The phases of a word are listed below.

| clocks n | phase | what happens |
|---|---|---|
| 0, 1 | S | C1 tracks the selected channel; ac opens at F_1 and fixes the sample |
| 3k − 1 (k = 1..10) | P1 | restore: Y = 2V − d·Vref (cycle 1: Y = Vin); strobe at R_3k |
| 3k (k = 1..9) | P2 | park: C2 takes C1's charge less d·Vref; d registered at F_3k |
| 3k + 1 (k = 1..9) | P3 | resample: C3 flipped, Y = V, C1 samples V |
| 30, 31 | IDLE | cycle 10's sign decided at R_30; code updated at F_30 |

Each phase has a 500 ns active window from F_n to R_n+1, and its residue settles within it (the
settle row). Between windows the loop is open, and two switches act in the gap. The gap short yy
joins Yp to Yn from a make delay after R (once the comparators hold) to F, in every gap through
clock 30. The X equaliser xx joins Xp to Xn in the gaps that end P2 and P3 (clocks 3k + 1 and
3k + 2), where X is joined to no plate.

At each rising edge the switches open in a fixed order, so that no switch whose charge depends
on the signal or on d opens onto a plate while X is still joined to it. Transistor delay cells
on the enable lines make the order, as given in the table below (delays from cells_tb at tt,
schematic).

| edge | first | then |
|---|---|---|
| end of P1 | fc at R | by and dc (dly l = 2 µm, 3.6 ns break), ey at F |
| end of P2 | cx at R, on a 3.8 ns slow edge | ax, brp, brn (dly l = 3 µm, 7.5 ns break), brc (l = 5 µm), dy at F |
| end of P3 | ac at R | fx (dly l = 2 µm) |
| start of P1 | xx breaks at F | ax makes 4.6 ns and cx 22 ns after F (mkdly) |

The comparators are strobed at R_3k through a delay inside the comparator cell, and their hold
latch keeps the decision until the next strobe. An evaluation that does not resolve presets
the latch so that the pair reads d = 0, which the redundancy corrects.

### 4.2 A frame

A start, seen through a two-flop synchroniser and an edge detector, begins a word at the third
rising clock edge after it (2 to 3 clocks of latency, 1 clock of sampling uncertainty). The
frame converts ch0 and then ch1 back to back: ch1 is sampled exactly 32 µs after ch0, and the
meter's phase compensation must take this fixed skew into account. busy is high for 64 clocks;
the meter's 7.68 kHz frame (128 samples per 60 Hz cycle, 130.2 µs) leaves the rest IDLE. A start
while busy is ignored. start must be high for at least one clock period and low for one clock
period between starts.

### 4.3 Reset

rst_n low puts every enable into IDLE at once, with the X–Y switch closed and every capacitor
emptied. Its release is synchronised to a rising edge. The CMFB's phases run from clk at all
times, in reset too, so the output common mode settles while the converter is held.

## 5. Characteristics

The figures in this section come from one `.ci/run` on a clean clone with an empty HOME
(commit 5b044ad; the later commits change only documents and two comments), which ran `signoff run` on signoff/okera.toml and signoff/okera_core.toml and ended in
SIGNOFF PASS for both. Every converter bench simulates the **extracted** core with the other
cells as schematic transistors. The sequencer runs in Icarus through d_cosim. The model rows
come from the **model** with its parameters from that run's transistor benches at each corner.
The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.7 V, −40 °C, resistors and capacitors high)
and ff_hot (ff, 1.9 V, 85 °C, low).

### 5.1 Main figures

The specification's rows are listed below with the bench that judges each. The startup bench
ramps vdda and vddd from 0 in 10 µs with the references already up, rst_n low and the clock
running, and counts from the end of the ramp; a faster ramp takes longer (section 9).

| row | requirement | tt | ss_cold | ff_hot | bench, source |
|---|---|---|---|---|---|
| conv_err_tt | worst code error ≤ 1 LSB at tt | **1 LSB** | – | – | conv, extracted |
| conv_err | worst code error ≤ 2 LSB | 1 LSB | 1 LSB | 1 LSB | conv, extracted |
| mismatch_err | ≤ 2 LSB in 8 fixed-seed mismatch samples | 1 LSB in each | – | – | conv, extracted |
| power | analog power ≤ 1.2 mW at tt | 0.342 mW | (0.321) | (0.375) | conv, extracted |
| offset | mid-scale offset, untrimmed (reported) | 0 LSB without mismatch; −12 to +8 LSB in the 8 mismatch samples | 0 LSB without mismatch | 0 LSB without mismatch | conv, extracted |
| skew_move | a 1 % capacitor skew moves no code by > 1 LSB | 0 LSB | 0 LSB | 1 LSB | skew, extracted |
| settle | residue within 0.25 LSB in ≤ 400 ns, worst of P1–P3 | 170 ns | 212 ns | 160 ns | settle, extracted |
| ota_gain | OTA DC gain ≥ 66 dB, lowest over ±0.5 V | 79.0 dB | 79.1 dB | 77.4 dB | ota_ac, schematic |
| ota_pm | closed-loop margin ≥ 60°, lowest of IDLE/S, P1–P3, CMFB | 85.6° | 90.0° | 83.0° | ota_loop, schematic |
| startup | output CM within 10 mV of vcm ≤ 50 µs after a 10 µs ramp of vdda and vddd | 8.0 µs | 8.0 µs | 4.1 µs | startup, extracted |
| sndr | SNDR ≥ 56 dB, lower of a 60 Hz sine and the mains wave | 56.9 dB | 57.2 dB | 56.2 dB | model (noise an estimate) |
| sndr_stretch | SNDR ≥ 59 dB (printed only) | missed | missed | missed | model |
| model_agree | model codes within 1 LSB of the transistors on the four levels | 1 LSB | 1 LSB | 1 LSB | model against a transistor run of the four levels, extracted |
| seq_fail, seq_unknown | sequencer bench and reset test | 0, 0 | | | seq, Icarus |
| flow_violations | routed with no violation | 0 | | | flow, OpenROAD |
| flow_slack_slow, flow_slack_fast | slack ≥ 0 with a 5 % derate | 0.320 ns (ss_n40C_1v60) | | 0.164 ns (ff_n40C_1v95) | flow, OpenROAD |
| seq_area | sequencer area (reported) | 11 581 µm² (die), 5 074 µm² (cells) | | | flow, OpenROAD |

The codes of the ten words of conv at tt are 512 (mid), 123 (12 %), 389 (38 %), 645 (63 %) and
900 (88 %) on both channels, against x = 122.38, 388.62, 644.62 and 900.62 (each 0.12 LSB from a code edge), so the
12 % and 88 % levels read +1 and −1 LSB.

conv's eight fixed-seed mismatch samples at tt, which mismatch_err judges, read mid-scale
offsets of 0, +8, −2, −1, −6, −12, −1 and −9 LSB, the same on both channels, with the worst code
error at 1 LSB in each once the offset is removed (the CI run of commit 52a1cb5, whose circuits
and benches differ from those of 5b044ad in two comments). Mismatch thus moves the untrimmed
offset by several LSB, and a meter that needs mid-scale accuracy corrects it. The OTA's input
offset alone enters it about 3.7 times (OKERA behavioural model, section 5.4); the share of each
source in these samples is not measured.

### 5.2 The project's own rows

These rows hold every decision to be the circuit's and the CMFB's static error to its budget.

| row | requirement | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conv_unresolved, conv_wrong_decisions | no unresolved evaluation, no decision against Y by > 20 mV | 0, 0 | 0, 0 | 0, 0 |
| mismatch_unresolved, mismatch_wrong_decisions | the same in each mismatch sample | 0, 0 | – | – |
| skew_unresolved, skew_wrong_decisions | the same in both skew converters | 0, 0 | 0, 0 | 0, 0 |
| startup_cm_static | output CM − vcm within ±5 mV once settled | −0.55 mV | +1.85 mV | −3.01 mV |

### 5.3 Design figures of the same run

The figures below are printed by the same benches and judged by no row.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| largest cycle error, Y(k+1) − (2Y(k) − d·Vref) (mV) | 0.39 | 0.18 | 0.34 | conv |
| fitted reference error per decision (mV) | +0.05 | +0.29 | +0.09 | conv |
| fitted gain error per cycle (%) | −0.080 | −0.098 | −0.055 | conv |
| differential Y at the end of an open-loop gap (mV) | 2.4 | 7.7 | 1.4 | conv |
| break order fc → by, cx → ax, ax → ref(d), ac → fx (ns) | 3.6, 3.7, 11.9, 3.6 | 4.3, 4.8, 15.3, 4.4 | 2.9, 2.9, 9.1, 2.7 | conv |
| settling of P1, P3, P2 (ns) | 170, 99, 81 | 212, 118, 96 | 160, 88, 68 | settle |
| vcmfb − vbn (mV) | −0.71 | +1.71 | −3.45 | startup |
| OTA unity-gain frequency (MHz), open-loop margin (°) | 30.1, 75.9 | 30.5, 76.4 | 30.9, 75.0 | ota_ac |
| CMFB loop margin (°) | 85.6 | 91.7 | 83.6 | ota_loop |

The run took 1546 s (26 min) of wall time and 11 227 s of CPU time on the eight cores of this
machine, with nothing else running; a second run, of commit 6074b82 (two comments changed),
took 1668 s (28 min) and 11 729 s of CPU time. Commit 5b044ad on two cores of its own took
5762 s (96 min) of wall time.
`conv` simulates 364 µs of the converter. At tt it took 467 s on a core of its own (the
two-core run of commit 68273ed, the same deck), 0.78 µs simulated a second with the core
extracted.

## 6. Curves

The main curves are shown below, each with the run that made it.

![Residue of one conversion](plots/residue.png)

*Residue Y over the 88 % word at tt, red dots at each strobe, dashed lines at ±Vref/4 (conv
bench of the CI run of section 5, core extracted). Between phases the gap short holds Y near
zero. Drawn by doc/plots/make_plots.py.*

![Settling](plots/settle.png)

*Settling of P1, P2 and P3 from the real gap state, each phase held 5 µs for its final value
(settle bench at tt of the same run, core extracted). The dashed line is 0.25 LSB, the dotted
one 400 ns. Drawn by doc/plots/make_plots.py.*

![Model spectrum on the mains wave](plots/model_spectrum.png)

*Spectrum of the model's codes on the mains wave at tt, 2048 samples, coherent, no window, noise
on (model, parameters from the model bench at tt; `make model-plots`). The noise is an estimate
from .noise.*

![INL and DNL](plots/model_inl_dnl.png)

*INL and DNL of every code from a slow ramp at tt, noise off (model; `make model-plots`).*

The core's layout is shown in section 8 and the routed sequencer in section 7.

## 7. Blocks

The blocks and the reasons for their sizes are given in the schematics (cells/) and the SPICE
cells (spice/). Their main choices and figures are listed below. The figures come from the
block benches of `make blocks` (tests/crossings/crossings.toml at the three corners, core
extracted where it is used, other cells schematic) and from the CI run of section 5 where the
bench is a sign-off bench.

| block | choice | figures at tt / ss_cold / ff_hot |
|---|---|---|
| ota | folded cascode with a low-Vt NMOS input pair at 15 µA a side, each device cascoded; PMOS sources of 30 µA (12/3 µm fingers), PMOS and NMOS cascodes, NMOS sinks (3.25/2 µm fingers) under vcmfb; 60 µA in all | gain 79.0 / 79.1 / 77.4 dB, unity gain 30 MHz (ota_ac); inside the drawn core 67.7 / 67.3 / 67.7 dB with the CMFB clocked (core_gain) |
| cmfb | switched capacitor: CC one 6.2 µm MIM unit (80.6 fF) a side, CS four units (322 fF), refreshed once every four clocks; a half-size dummy on vcmfb and bottom-plate switches 0.5 ns late | output CM − vcm −0.55 / +1.85 / −3.01 mV, settled 8.0 / 8.0 / 4.1 µs after a 10 µs ramp of vdda and vddd with the references up, longer after a faster ramp (startup); loop margin 85.6 / 91.7 / 83.6° (ota_loop) |
| caparray | C1, C2 and C3 of each side, four 12.35 µm cap_mim_m3_1 units each (1.25 pF), bottom plates on a, c and f | see section 8 |
| comparator | differential-difference preamplifier, StrongARM latch, NAND hold latch preset at each strobe; strobe delay inside the cell | strobe delay 4.0 / 4.6 / 3.6 ns, evaluation window 13.0 / 15.3 / 11.2 ns, decision 1.6 / 2.3 / 1.4 ns; every one of 54 decisions right, 1 mV from each threshold and beyond, with the preset holding where the latch is kept from resolving; 39 µA (comparator_tb) |
| cmpref | eight 50.7 kΩ high-sheet poly segments, taps at 3/8, 1/2 and 5/8 of the reference | taps at their fractions to within 1 nV; the references move 25 / 23 / 27 µV through 10 Ω when the comparators strobe (comparator_tb) |
| tgate, tgpair | low-Vt NMOS 1/0.15 µm and PMOS 2/0.35 µm per unit with its driver; tgpair puts both sides of a pair on one driver; 6 units on X and Y, 4 on the references, 2 elsewhere, 1 for xx | Ron at 0.5-1.3 V, 6 / 4 / 2 / 1 units: 0.56 / 0.83 / 1.66 / 3.27 kΩ at tt, 1.64 / 2.47 / 4.87 / 9.18 kΩ at ss_cold, 0.52 / 0.77 / 1.54 / 3.03 kΩ at ff_hot; cx's slow break 3.8 / 4.5 / 3.4 ns (cells_tb) |
| dly | two long-channel inverters and two short ones, delaying both edges; l = 2, 3 and 5 µm | make and break: l = 2 µm 2.5 and 3.6 / 3.0 and 4.4 / 2.2 and 3.0 ns; l = 3 µm 4.6 and 7.5 / 5.4 and 9.3 / 4.1 and 6.2 ns; l = 5 µm 10.6 and 19.4 / 12.0 and 24.5 / 9.7 and 15.7 ns (cells_tb) |
| mkdly | delays the rising edge only, for cx, yy and xx | 22.1 / 25.9 / 19.3 ns (cells_tb) |
| bias | wide-swing cascode mirror from the 10 µA bench current | 40.2 / 39.9 / 40.4 µA from the supply (72 µW at tt), copy error −0.01 / −0.08 / +0.03 %, lowest saturation margin 82 / 23 / 93 mV (bias_tb) |
| mux2 | two tgate units a switch, itself plate b's sampling switch | 1.6 kΩ at tt, 4.9 kΩ at ss_cold |
| okera_seq | counters, decoder with non-overlapping enables, correction; sky130hd | 0 violations, slack 0.320 ns slow and 0.164 ns fast, 107.6 µm square (flow) |

![sequencer layout](plots/seq_layout.png)

*The routed sequencer, 107.6 µm square, drawn by `make flow-plot` from the flow's GDS.*

## 8. Core layout

The core (OTA, CMFB and capacitor array) is drawn in Magic by layout/core.tcl, with the kit's
device generators and explicit wires, and `make layout` writes build/layout/core.gds. The
capacitor array lies above the OTA and the CMFB. Its 24 units of C1, C2 and C3 (12.35 µm
cap_mim_m3_1, four a capacitor) form a 6 × 4 common-centroid block in which every capacitor has
one unit in each row, its p and n units side by side, and the column centroid in the middle. A
ring of 24 dummy units, both plates on vss, surrounds it. In the OTA the matched pairs stand
side by side (M3|M4, M5|M6, M7|M8, M9|M10) and the input pair is a cross-coupled quad of
two-finger halves.

The converter's result follows from charge on plates that float in some phases, so no plate
may couple to a plate of another capacitor, and every plate is shielded. Each signal unit sits
in a window of a vss frame of metal3 (the bottom-plate metal) 1.35 µm clear of its capm, and a
metal4 vss line stands in every column gap. The dummies lie inside the frame. The block is
split between its third and fourth columns by a field of twelve metal2 trunks, one per plate,
with a vss line between any two. The channels between the rows carry the top plates of the row
below and the bottom plates of the row above to the field, on metal4 tracks that each run
between two metal4 vss lines. On each side of the field the tracks of a row nest, the unit
nearest the field on the track nearest its row, so that a stub crosses only vss lines, which
are broken around it. A metal3 vss sheet lies between the tracks and the trunks where they
cross in the field. The channels themselves hold no metal3, because a plate's capacitance to
vss loads Y or X and moves the residue: with a metal3 sheet under every track each plate had
105–127 fF to vss, and ref_err at tt (below) was −0.10 mV. C2, whose top plate d is the most
sensitive to that load, sits next to the field and has the shortest tracks.

The CMFB is a separate procedure of the script and lies east of the OTA, inside the array's
width. Its phase drivers stand in a row at the bottom under a channel of their own. The
switches stand in a second row under the main channel, mirrored about the vbn riser between
MS2p and MS2n. The ten MIM units (6.2 µm) form one row over the switches: each side's CS is a
2 × 2 block of mirror-image units on its own side, and CCp and CCn stand side by side in the
middle. The switches' sb risers end on the CS bottom plates. vcmfb runs to the OTA between yp
and yn, so that it couples to both alike. vcmfb floats and is set by charge alone, so its
risers are metal2 under metal3 strips tied to a vss bus that separates the phase buses from
the rest of the channel. What is left of each phase line's coupling onto vcmfb sits at the
switches, and a short arm of vcmfb under each MS4 gate riser makes cm2's coupling equal to that
of its complement cm2b (0.365 and 0.369 fF), so that their feedthrough cancels.

![core layout](plots/core_layout.png)

The figures below come from `signoff run signoff/okera_core.toml` in the CI run of section 5 (the
picture from doc/plots/core_layout.py).

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation (antenna and density rules not run) |
| LVS, Magic extraction against build/xschem/core.spice | 73 devices and 25 ports match |
| area (bounding box) | 31 176 µm², 147.3 × 211.7 µm |
| extracted wiring capacitance | 1670 fF |
| planted layout fault (the vss line nearest each row drawn across the top plates' stubs) | caught by LVS |

The plates' capacitances below are read from the netlist that `signoff extract
signoff/okera_core.toml core` writes (Magic, capacitance only).

| capacitance | extracted |
|---|---|
| between plates of different capacitors, or of the two sides (largest of the 60 pairs) | 0.023 fF (track ends facing across the field, such as bp–en and dp–ep) |
| from xp or xn to any plate | none |
| between the two plates of one capacitor, beside its MIM units | 53.5–53.6 fF |
| from a plate to vss | 47 fF (dp, dn) to 79 fF (ap, fn) |

With this extraction in the converter, the `xfer` bench of tests/crossings/crossings.toml
(decisions set by the bench, run by `make blocks` and `make xfer`) fits each cycle's error Y(k+1) − (2·Y(k) − d(k)·Vref)
to an offset, a gain error and an error per decision (ref_err), and gives the largest single
error (cycle_err).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_err (mV per decision) | +0.06 | +0.30 | +0.14 |
| gain_err (%) | −0.101 | −0.102 | −0.082 |
| cycle_err (mV) | 0.45 | 0.20 | 0.27 |

The core_gain bench measures the OTA's open-loop DC gain inside the core, with the CMFB
clocked and C1 and C3 on Y, as the lowest slope of Y over X between −0.5 and +0.5 V.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| core_gain, extracted (dB) | 67.7 | 67.3 | 67.7 | ≥ 66 |

The same bench on the schematic (`signoff sim signoff/okera_core.toml core_gain --schematic`, run
before the last layout change) gave 68.4 dB at tt and 68.3 dB at ss_cold, against 79.0 dB from
ota_ac, whose bench holds the output common mode with an ideal amplifier. The difference
is the switched CMFB. Its CS of 322 fF, refreshed once every 4 µs, loads each output like
about 12 MΩ, and in the extraction the plate parasitics at sb add to CS. The row keeps 1.3 dB
of margin.

## 9. Integration notes

- **Reference and vcm.** vrefp, vrefn and vcm are sampled onto plate b in every P2 and onto the
  CMFB's capacitors every four clocks. The benches drive them through 10 Ω (references) and
  20 Ω (vcm), the output of an on-chip buffer. cmpref's ladder (8 × 50.7 kΩ) loads the
  references by 2.5 µA.
- **Bias.** iref takes 10 µA into the pin from a current source referred to vdda. The bias cell
  mirrors it to the OTA, the CMFB and the comparators.
- **Start-up.** Once vdda, vddd, the references, vcm and iref are up, hold rst_n low with the
  clock running for 50 µs, the startup row's limit, before the first start. The row's figures
  follow the 10 µs ramp of section 5.1; the common mode settles over whole CMFB refreshes
  counted from power-up and a slow ramp holds part of them, so after a faster ramp it takes
  longer.
- **Reset.** A reset in the middle of a word discards it. The next start converts normally.
- **Inputs.** The inputs are sampled on C1 (1.25 pF a side) through the mux during S. The
  benches drive each input through 1 kΩ.

## 10. Verification

### 10.1 Step control

A latch's decision in a long transient must be the circuit's and not the integrator's. The
converter decks (conv, skew, settle, xfer, ramp) run trapezoidal integration at ngspice's
default reltol, KLU, a 200 ns maximum step and trtol 2, which ngspice's XSPICE option xtrtol
sets when event-driven devices are present. `make reference` runs conv with gear integration,
reltol 1e-4, xtrtol 1 and a 5 ns maximum step beside conv as CI runs it, at the three corners,
and compares them word by word and strobe by strobe (extracted core). The results are given
below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| codes that differ (of 10 words) | 0 | 0 | 0 |
| decisions that differ (of 100 strobes) | 0 | 0 | 0 |
| largest residue difference at a strobe (mV) | 5.95 | 1.22 | 8.83 |
| the same referred to the input, Y_k / 2^(k−1) (LSB) | 0.014 | 0.013 | 0.018 |
| largest difference of a cycle error (mV) | 0.066 | 0.030 | 0.047 |
| wall time, reference / CI step, other runs on the machine (min) | 50 / 8.8 | 38 / 9.2 | 43 / 12 |

The residue differences at a strobe are largest in the late cycles, where a millivolt weighs
1/256 LSB or less. comparator_tb repeats its 18 strobes of three comparators (inputs 1 to 50 mV
from each threshold) at trtol 1 and 2 with the converter's 200 ns step, against a 10 ps
reference (`make blocks` and `make crossings`). At tt, ss_cold and four of the crossings every
decision agrees. At ff_hot and at ff_rchigh trtol 2 takes one decision of the sign comparator,
+1 mV from its threshold just after a −50 mV input, the wrong way, where the reference and trtol 1
take it right. This is a listed miss (signoff/pending): the converter decks keep trtol 2, since
the reference run of the whole converter above gives the same decisions at every strobe.
A sign decision of cycle 10 within 1 mV of zero moves the code only for an input within
0.002 LSB of a code edge.

### 10.2 Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges
(`make crossings`, core extracted, the other cells schematic). The startup figures come from
`signoff sim tests/crossings/crossings.toml startup` on the final core layout. Every block works
at every crossing, and the rows of the specification hold there, as the table below shows.

| figure | ss_hot | ff_cold | ff_hot_lv | ff_rchigh | ss_rclow |
|---|---|---|---|---|---|
| process, supply, temperature, passives | ss, 1.7 V, 85 °C, high | ff, 1.9 V, −40 °C, low | ff, 1.7 V, 85 °C, low | ff, 1.9 V, 85 °C, high | ss, 1.7 V, −40 °C, low |
| ota_ac gain (dB, ≥ 66) | 75.7 | 80.3 | 74.9 | 79.0 | 78.3 |
| ota_loop margin (deg, ≥ 60) | 89.0 | 81.8 | 84.7 | 85.1 | 86.3 |
| settle (ns, ≤ 400) | 228 | 126 | 169 | 191 | 174 |
| startup settling after the 10 µs ramp (µs, ≤ 50) | 8.0 | 8.0 | 8.0 | 4.0 | 8.1 |
| startup output CM − vcm (mV, within ±5) | +1.5 | −2.4 | −3.4 | −2.0 | +1.2 |
| comparator_tb wrong / unresolved / preset failures | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| comparator strobe delay, window (ns) | 5.9, 18.4 | 2.6, 8.8 | 4.4, 13.9 | 3.6, 11.2 | 4.6, 15.3 |
| comparator_tb decisions differing at trtol 2 (of 54) | 0 | 0 | 0 | **1** | 0 |
| bias_tb lowest saturation margin (mV) | 85 | 77 | 90 | 91 | 70 |
| tgate Ron, 6 / 4 / 2 units (kΩ) | 0.96 / 1.45 / 2.96 | 0.43 / 0.65 / 1.29 | 0.53 / 0.80 / 1.59 | 0.52 / 0.77 / 1.54 | 1.64 / 2.47 / 4.87 |
| dly break, l = 2 / 3 µm (ns) | 5.2 / 10.2 | 2.5 / 5.3 | 3.8 / 7.8 | 3.0 / 6.2 | 4.4 / 9.3 |
| dly l = 5 µm make (ns), after l = 3 µm break | 15.3 > 10.2 | 7.0 > 5.3 | 11.8 > 7.8 | 9.7 > 6.2 | 12.0 > 9.3 |
| mkdly (ns) | 30.8 | 15.1 | 23.9 | 19.3 | 25.9 |
| xfer cycle_err (mV), ref_err (mV), gain_err (%) | 0.34, +0.24, −0.134 | 0.21, +0.21, −0.077 | 0.61, +0.13, −0.154 | 0.37, +0.05, −0.075 | 0.28, +0.42, −0.135 |

### 10.3 Ramp

`make ramp` converts 64 levels at code centres from −500.5 to +500.5 LSB at tt (core
extracted, 2.2 ms of converter time, 56 min on one thread). 62 codes equal ⌊Vin/LSB⌋ + 512.
The two highest levels, +484.5 and +500.5 LSB (codes 996 and 1012), read one code low, which is
the transfer's gain error at the top of the range; both are listed misses.

### 10.4 Enable skew of the routed sequencer

The routed sequencer's largest difference in clock-to-output delay between a
constant-potential enable and a partner on its capacitor is 0.611 ns at ss_n40C_1v60 (ac
against bm1, rising), from `make flow`. `make skew_conv` adds it to ac, cx and fc in conv, so
that each partner opens earlier against its constant-potential switch, and converts at tt and
ss_cold (core extracted). Both give err_lsb 1 with no unresolved or wrong decision, and the
codes at tt equal those without the skew. The shortest break order, fc to dc, falls from
3.52 ns to 2.87 ns at tt and is 3.71 ns at ss_cold.

### 10.5 Planted faults

Each planted fault is a patch in tests/faults/ that sign-off applies to a copy. Every one must
make the row it names fail, as listed below.

| fault | slip | row that catches it |
|---|---|---|
| ota_cascode_bias | the OTA's PMOS cascodes biased from the sources' line | ota_gain (about 61 dB) |
| cmpref_taps_swapped | cmpref's 3/8 and 5/8 taps exchanged, so each comparator sits past the redundancy's reach | sndr (22 dB at tt) |
| seq_ey_early | ey opens with fc at the end of P1, half a clock early | seq_fail (3193 failures) |
| stub_over_vss_line | the vss line nearest each row drawn across the top plates' stubs | LVS of okera_core |
