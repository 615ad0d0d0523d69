# OKERA datasheet

10-bit, two-channel, ratio-independent cyclic ADC in SKY130 for single-phase metering.
Every figure below names the bench that made it and says where it comes from: **schematic**
(the cells' xschem netlists with junction areas and estimated wire loads, all analog blocks as
transistors, the sequencer in Icarus through ngspice's d_cosim), **extracted** (the drawn core
alone, in its own section; the converter still runs its schematic) or **model** (none yet: the real-number model is not built). Figures come from
one `signoff run signoff/okera.toml`, made by `.ci/run` on a clean clone (the run's report is
build/signoff/okera/report.json there).

## Operation

| item | value |
|---|---|
| resolution | 10 bits, code = ⌊Vin/LSB⌋ + 512 for an ideal loop |
| full scale | ±0.5 V differential (1 V), reference vrefp − vrefn = 0.5 V, 1 LSB = 0.977 mV |
| input and output common mode | vcm = 0.9 V |
| clock | 1 MHz, 50 % duty; a word is 32 clocks (S 2 clocks, 10 cycles of P1, P2, P3) |
| channels | 2, converted in turn from one start; ch1 sampled exactly 32 µs after ch0 |
| start | through a two-flop synchroniser: R_0 of the word is the third rising clock edge after start rises (2 to 3 clocks, 1 clock of sampling uncertainty); minimum pulse 1 clock plus setup |
| supply, temperature | 1.7–1.9 V, −40 to 85 °C |
| bias | 10 µA into iref |

Each cycle resolves 1.5 bits: d = +1 if Y > +Vref/4, −1 if Y < −Vref/4, else 0; cycle 10 is a
sign decision at Y = 0. The residue is doubled on C1 alone (restore in P1, park on C2 in P2,
resample with C3 flipped in P3), so capacitor ratios do not enter the code.

![Residue of one conversion](plots/residue.png)

*Residue Y over the 88 % word at tt (conv bench, schematic), red dots at each strobe; the
dashed lines are the ±Vref/4 thresholds. Between phases Y is held near zero by the gap short.*

![Settling](plots/settle.png)

*Settling of P1, P2 and P3 from the real gap state, each phase held 5 µs for its final value
(settle bench at tt, schematic). The dashed line is 0.25 LSB, the dotted one 400 ns.*

Both plots are drawn by doc/plots/make_plots.py from the records of the run above.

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
| flow_violations, flow_slack_slow, flow_slack_fast, seq_area | sequencer through ORFS, routed | 0 violations; slack 0.320 ns slow, 0.164 ns fast; 11,581 µm² | | | flow (OpenROAD) | met (not from the CI run above: `signoff sim signoff/okera.toml flow --corner tt`) |

Design-review figures of the same run (conv, tt / ss_cold / ff_hot): held decision against the
registered d, 0 mismatches of 90 at each corner; each bottom-plate partner opens 3.3–3.7 ns
(break-delay partners) or 500 ns (the sequencer's) after its constant-potential switch at tt;
the differential Y left at the end of an open-loop gap, 4.0 / 12.8 / 3.1 mV.

Speed (a benchmark, not a test): `conv` simulates 382 µs of the converter; alone on one thread
at tt it took 513 s before the comparator's evaluation window and the gap short were added
(0.74 µs/s) and 942 s after, with three other simulations sharing the machine (0.41 µs/s),
against the plan's 1 µs/s. The CI log prints the wall time of each `signoff run`.

## Blocks (schematic)

The block figures come from the sign-off run above where the bench is a sign-off bench (ota_ac,
ota_loop, startup, conv); the comparator's, the tgate's and the delay cells' figures come from
block runs by hand at the three corners (benches/comparator_tb.sp, runs/top/ron, runs/top/mk),
also on the schematic.

| block | choice | figures (bench, schematic) |
|---|---|---|
| ota | folded cascode, low-Vt NMOS input pair 24/1 µm at 15 µA a side, PMOS sources 72/3, cascodes 36/1 and 12/1, NMOS sinks 19.5/2; 60 µA | ota_ac: lowest gain over ±0.5 V out 79.8 dB tt, 79.5 ss_cold, 78.9 ff_hot; 30 MHz unity gain into 1.47 pF |
| cmfb | switched capacitor, CC = CS = 80.6 fF a side, refreshed once every four clocks at falling edges | startup: CM within 10 mV of vcm 36 µs after the ramp at tt |
| caparray | C1, C2, C3 of four 12.35 µm MIM units each (1.25 pF), bottom plates on a, c, f | |
| comparator | differential-difference preamplifier, StrongARM with an 11–15 ns evaluation window, NAND hold latch; strobe delay 3.6–4.5 ns (comparator_tb); offset sigma 4.1–5.1 mV (16 seeds); 39 µA plus 10 µA into vb | |
| cmpref | 8 × 50.7 kΩ high-sheet poly ladder, taps 3/8, 1/2, 5/8 | reference moves < 30 µV through 10 Ω |
| tgate | low-Vt NMOS 1/0.15 + PMOS 2/0.35 with its driver; m per use | Ron at 0.9 V: 2.6 kΩ tt, 11 kΩ ss_cold, 1.5 kΩ ff_hot per unit |
| brkdly | break delay, about 3 ns, on by, dc, ax, brp/brc/brn, fx | conv: each partner opens 3.3–3.7 ns after its constant-potential switch at tt |
| mkdly | make delay, 19–26 ns, on the gap short yy | |
| bias | feed-forward cascode mirror from iref; 40 µA | |

## Core layout (extracted)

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
and yn, so that it couples to both alike.

![core layout](plots/core_layout.png)

The figures below come from `signoff run signoff/okera_core.toml` (the picture from
doc/plots/core_layout.py).

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation (antenna and density rules not run) |
| LVS, Magic extraction against build/xschem/core.spice | 73 devices and 25 ports match |
| area (bounding box) | 31 176 µm², 147.3 × 211.7 µm |
| extracted wiring capacitance | 1657 fF |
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

## Sequencer layout (routed)

The sequencer okera_seq goes through the kit's stock OpenROAD flow (ORFS, platform sky130hd)
by `make flow`, which runs flow/flow.tcl on the configuration flow/config.mk and the
constraints flow/okera_seq.sdc. The flow repairs the slow and the fast corner together. The
figures come from one OpenROAD session a corner on the routed design with its extracted
parasitics, a 5 % derate on cells and nets (early 0.95, late 1.05) and propagated clocks.

The slow corner is ss_n40C_1v60, the view just below the product's 1.7 V; at 1.6 V its flops
and rising edges are slower than those of ss_100C_1v60, and −40 °C is inside the product's
range. The fast corner is ff_n40C_1v95, whose flops are quicker than at 100 °C, so hold is
closest there.

The constraints are listed below.

| item | constraint |
|---|---|
| clock | 1 MHz, 50 % duty, 1 ns setup uncertainty |
| cmp_hi, cmp_lo | valid 2 to 44 ns after the rising edge that strobes the comparators; registered at the falling edge |
| start, rst_n | asynchronous: at most 20 ns to the first flop, no hold check |
| outputs | each within 20 ns of the clock edge that moves it, never before it; 30 fF load |
| design rules | max transition 1 ns, max fanout 12, with Liberty's own limits |

The figures of `signoff sim signoff/okera.toml flow --corner tt` are given in the next table.

| figure | value |
|---|---|
| violations: detailed router's DRC, KLayout DRC of the GDS, antennas, max slew, capacitance and fanout at both corners | 0 |
| worst slack at ss_n40C_1v60 (setup 15.94 ns, hold 0.320 ns) | 0.320 ns |
| worst slack at ff_n40C_1v95 (setup 18.07 ns, hold 0.164 ns) | 0.164 ns |
| block (die) area, 107.6 × 107.6 µm at 40 % core utilisation | 11,581 µm² |
| standard-cell area | 5,074 µm² |
| largest clock-to-output difference between a constant-potential enable and a partner on its capacitor, ss_n40C_1v60 | 0.611 ns (ac against bm1, rising) |

Setup slack is what is left of the outputs' 20 ns budget. Hold is set at both corners by the
removal check of the internal reset (rst_q) at a switch flop. The pairs compared for the skew
are fc with ey, cx with dy, and ac with bm0, bm1 and xy; each enable's delay is its longest
path from either clock edge. The flow runs on two threads; `make flow` took 3 min 22 s of wall time and 286 s of
CPU on this machine, shared with other runs (detailed routing 88 s, its pin access 34 s of it).

`make skew_conv` runs conv (schematic, outside CI) with that skew, 0.611 ns, added to ac, cx
and fc by a digital buffer between the sequencer and their bridges, so that each
constant-potential switch opens that much later against all its partners. Its results are
given in the next table, beside a conv run at tt on the same sources without the skew.

| figure | tt, skewed | ss_cold, skewed | tt, no skew |
|---|---|---|---|
| err_lsb | 1 LSB | 1 LSB | 1 LSB (the same ten codes) |
| unresolved | 0 | 0 | 0 |
| wrong_decisions | 0 | 0 | 0 |
| shortest break-delay order (fc to dc) | 2.87 ns | 3.71 ns | 3.52 ns |
| per-cycle error, cycle_err_mv | 0.439 mV | 0.176 mV | 0.386 mV |

The 1 LSB at tt is the 12 % level on both channels (code 123), with and without the skew; the
skew moves no code. Each run took 10 to 11 minutes on one thread.

![sequencer layout](plots/seq_layout.png)

*The routed sequencer, 107.6 µm square (drawn by `make flow-plot` from the flow's GDS).*

## Not yet

The model (SNDR, agreement with the transistors), the core's
extraction in the converter, and the planted circuit fault that moves a model figure are not built; signoff/pending lists them with every row that is not met.
Noise figures will be estimates from .noise (ngspice's devices are silent in a transient).
