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

TBD_LAYOUT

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
