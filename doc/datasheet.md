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

TBD_RESULTS

## 6. Curves

TBD_CURVES

## 7. Blocks

TBD_BLOCKS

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

The figures below come from `signoff run signoff/okera_core.toml` (the picture from
doc/plots/core_layout.py).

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
(decisions set by the bench, `make xfer`) fits each cycle's error Y(k+1) − (2·Y(k) − d(k)·Vref)
to an offset, a gain error and an error per decision (ref_err), and gives the largest single
error (cycle_err).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_err (mV per decision) | +0.11 | +0.32 | +0.19 |
| gain_err (%) | −0.109 | −0.108 | −0.096 |
| cycle_err (mV) | 0.42 | 0.22 | 0.26 |

The core_gain bench measures the OTA's open-loop DC gain inside the core, with the CMFB
clocked and C1 and C3 on Y, as the lowest slope of Y over X between −0.5 and +0.5 V.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| core_gain, extracted (dB) | 67.7 | 67.5 | 67.7 | ≥ 66 |

The same bench gives 68.4 dB on the schematic at tt and 68.3 dB at ss_cold, against 79.3 dB
from ota_ac, whose bench holds the output common mode with an ideal amplifier. The difference
is the switched CMFB. Its CS of 322 fF, refreshed once every 4 µs, loads each output like
about 12 MΩ, and in the extraction the plate parasitics at sb add to CS. The row keeps 1.5 dB
of margin.

## 9. Integration notes

- **Reference and vcm.** vrefp, vrefn and vcm are sampled onto plate b in every P2 and onto the
  CMFB's capacitors every four clocks. The benches drive them through 10 Ω (references) and
  20 Ω (vcm), the output of an on-chip buffer. cmpref's ladder (8 × 50.7 kΩ) loads the
  references by 2.5 µA.
- **Bias.** iref takes 10 µA into the pin from a current source referred to vdda. The bias cell
  mirrors it to the OTA, the CMFB and the comparators.
- **Start-up.** After the supplies reach their level, the output common mode settles within
  10 mV of vcm in the startup row's time; hold rst_n low and keep the clock running for at
  least that long before the first start.
- **Reset.** A reset in the middle of a word discards it. The next start converts normally.
- **Inputs.** The inputs are sampled on C1 (1.25 pF a side) through the mux during S. The
  benches drive each input through 1 kΩ.

## 10. Verification

TBD_VERIFICATION
