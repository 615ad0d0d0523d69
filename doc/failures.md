# Design failures

Each entry: what failed, its cause, and its fix. Newest at the end.

## Sequencer in ngspice: a 33-bit d_cosim port stops the simulation (okera_cosim)
- Failed: with the sequencer's outputs as one 33-bit port, dout[32:0], ngspice made no
  progress at all: 0.4 us of transient did not finish in a minute. The same module with a
  32-bit port ran in 0.05 s.
- Cause: the shim that joins Icarus to d_cosim (ivlng) keeps one 32-bit aval/bval word per
  port, so a port wider than 32 bits is not supported.
- Fix: dout's top bit (busy) is a port of its own, declared before dout[31:0]. d_cosim joins
  ports in their declared order, each most significant bit first, so a deck still lists the
  33 outputs from bit 32 down as one word. A frame now runs in about 1 s.

## Sequencer in ngspice: extra clock edges from the adc_bridge's unknown band
- Failed: through d_cosim the word came out 2 clocks short and the codes were wrong
  (725 and 1023 for a pattern that gives 724 and 682).
- Cause: adc_bridge with in_low = 0.8 V and in_high = 1.0 V gives an unknown output between
  the two. Whenever a time step fell inside a 2 ns clock edge, the flops saw 0 -> x -> 1:
  two rising edges.
- Fix: in_low = in_high = 0.9 V on every bridge into the sequencer: a threshold with no
  unknown band. The codes are then 724 and 682.

## Sequencer: CMFB phase high in the wrong half clock at power-up
- Failed: the seq bench saw cm2 high right after the first rising edge (cm1/cm2 must both be
  low after R).
- Cause: the simulator power-up values of the free-running divider (cm_r = 0, cm_f = 1) were
  those of a first half clock, while the clock starts low (a second half).
- Fix: cm_f starts equal to cm_r, the state of a second half.

## OTA: 70 dB instead of 78 dB, PMOS sources in triode (ota, bias)
- Failed: the first sizing gave 70.4 dB open-loop gain at tt (ota_ac, 0 V).
- Cause: the PMOS sources (50/4 um at 25 uA) had Vdsat 0.22 V but only 0.20 V across them
  (the folding node sat that close to vdda), so they were in triode: gds 30 uS on the folding
  node, against about 1 uS for the rest.
- Fix: wider, shorter sources (72/3 um, Vdsat 0.17 V); the vbpc diode MPB narrowed to 8/4 um
  so the sources keep 0.22-0.29 V; R1 lengthened so the sinks keep 0.26-0.31 V. Gain is now
  79.8 dB at tt and 78.9 dB at the worst corner (ff_hot), lowest over +-0.5 V.

## Core transient: the switched-capacitor CMFB has no defined operating point (core)
- Failed: a closed-loop transient of core from an operating point never settled: Y sat at
  0.06 V for the whole 8 us.
- Cause: vcmfb has no DC path, so ngspice's operating point put it at 0.9 V (0.24 V above
  vbn); the sinks then pulled Y to the rail, and with X tied to Y in IDLE the input pair was
  off, so the OTA could not follow while the CMFB moved vcmfb 0.1 V per 2 us clock.
- Fix (benches): start from a supply ramp (the real case: the CM settles within 10 mV in
  18-20 us), or set vcmfb and the CS plates with .ic.

## Core with the project's tgate: switches far above 2 kOhm at ss_cold (tgate, outside core)
- Failed: a P1 full-scale step through m = 2 tgates on X and Y settled to 0.25 mV in 1016 ns
  at ss_cold (223 ns at tt); an AC loop-gain estimate with those switches gives negative phase
  margin in P1, P2 and P3 at ss_cold.
- Cause: the unit tgate measures 10 kOhm at 0.9 V at tt and 385 kOhm at ss_cold (NMOS at
  threshold with 0.8 V of gate drive, PMOS Vt near 1.2 V), not the 2 kOhm the architecture
  asks for over 0.5-1.3 V. The switch's RC with 1.25 pF then sits inside the OTA's loop.
- Fix: open, in the tgate cell. For reference, a unit of nfet_01v8_lvt 1/0.15 um with
  pfet_01v8_lvt 2/0.35 um measures 11 kOhm at 0.9 V at ss_cold (m = 6 for 2 kOhm); with such
  switches the same step settles in 188-217 ns over the three corners and the loop margin is
  above 80 deg in IDLE, P1, P2 and P3. The CMFB's own switches (40 fF) work with the unit
  tgate at every corner.

## ngspice: tgate included twice breaks the kit's m parameter (benches)
- Failed: a deck that included build/xschem/core.spice and build/xschem/tgate.spice stopped
  with "Undefined parameter [m]" on the kit MIM and poly-resistor lines.
- Cause: core.spice already holds tgate; the second definition is ignored with a warning, and
  numparam then loses the m of the nested instances.
- Fix: include each netlist's subcircuits once (core.spice alone for core).

## Correction to "tgate included twice" above (benches)
- The failure depends on include order, not on the second definition alone: with a deck that
  instantiates core and top-level tgates with m = 2, includes in the order core, bias, tgate
  (or bias, tgate, core) fail with "Undefined parameter [m]"; core, tgate, bias and tgate,
  core, bias run, as does core without tgate.spice. The cause inside ngspice was not traced;
  keep tgate.spice ahead of bias.spice, or leave it out when core.spice is included.

## Top level: the subcircuit after a repeated definition disappears (ngspice 45)
- Failed: conv stopped with "unknown subckt ... cmpref" although cmpref's netlist was there.
- Cause: the cells' netlists are joined into one file, and core's netlist carried its own copy
  of tgate (the CMFB used it) beside tgate's. ngspice warns "redefinition of .subckt tgate,
  ignored" and, in this circuit, also loses the subcircuit that follows the repeated one.
- Fix: the CMFB draws its own switches, so no cell's netlist holds a second copy of another
  listed cell; a bench reaches either core or its parts, never both.

## Switches: regular-Vt transmission gates do not pass mid-supply at ss_cold (tgate)
- Failed: the unit tgate (regular-Vt NMOS 1/0.15, PMOS 2/0.15) was 10 kOhm at 0.9 V at tt and
  385 kOhm at ss_cold (core's closed-loop checks): loops through two of them were unstable.
- Cause: at 1.7 V and -40 C neither device has gate drive left at 0.9 V.
- Fix: low-Vt switch devices (NMOS 1/0.15, PMOS 2/0.35): 2.6 kOhm at tt, 11 kOhm at ss_cold,
  1.5 kOhm at ff_hot at 0.9 V (runs/top/ron); the loop switches take m = 6.

## CMFB phases ended on the rising edge that samples C3 (okera_seq, cmfb)
- Failed (found by reading the core's closed-loop runs): cm2 opened at R, the edge where fc
  opens and C3 takes its charge from Y, and its switches move Y by about 1.5 mV.
- Cause: cm1/cm2 were high over the active windows (F to R) of alternate clocks.
- Fix: cm1 and cm2 change at falling edges only, one clock each in four with a clock between
  them; CS made equal to CC so that the slower refresh still settles a CM error in 26 us.

## conv: garbage codes from a CMFB with no operating point
- Failed: the first frame read 677 for mid-scale; Y's common mode sat at 1.74 V for 30 us.
- Cause: vcmfb has no DC path; the operating point left it where the sinks were off, and the
  CMFB then took tens of microseconds to recover while the converter was already converting.
- Fix (benches): every converter bench ramps the supplies from 0 with rst_n low, as the chip
  does, and starts converting after 40 us; `startup` measures that settling.

## Converter benches: seven times the time steps with XSPICE devices
- Failed: conv ran at 0.33 us of circuit time per second, a third of the plan's speed.
- Cause: ngspice lowers trtol from 7 to 1 when XSPICE devices are present (the sequencer's
  d_cosim and bridges), and the decks' 20 ns print step also capped the time step at 20 ns.
- Fix: `set xtrtol=7` in the configuration's [spice] init, and a 200 ns step cap in the
  converter decks (20 ns in settle): 0.68 us per second on a 12 us piece of conv.

## Comparator: the SR latch's load made the StrongARM decide one way (comparator)
- Failed: at +1 mV and -1 mV overdrive the latch gave the same decision every time (first
  transient, tt).
- Cause: the NAND pair sat straight on the latch nodes lp/ln. A NAND input's capacitance
  depends on the state it holds (the series NMOS below it on or off), so the two latch nodes
  carried unequal loads, worth tens of mV of offset, always toward the held state.
- Fix: one equal inverter on each latch node, and the NAND latch behind them. The decisions
  then follow the input at +-1 mV at every corner.

## Comparator: 55 ns decision at ss_cold with an NMOS-input latch (comparator)
- Failed: after the preamplifier's loads were lengthened to L = 4 um (for offset), the
  decision at 1 mV took 53-58 ns at ss_cold (limit 20 ns).
- Cause: the LVT PMOS diode loads drop 1.1 V at ss_cold, so the preamplifier's outputs sit
  at 0.61 V, where the NMOS inputs of the StrongARM latch (Vt about 0.7 V) are barely on.
- Fix: a PMOS-input StrongARM (LVT inputs, reset to vss): the same 0.6-1.05 V gates give
  0.9-1.1 V of source-gate voltage. Decision at 1 mV: 1.25 ns at ss_cold.

## Comparator: offset sigma 11 mV at the +-Vref/4 thresholds (comparator)
- Failed: a 16-seed mismatch run gave an offset sigma of 11 mV at the hi and lo thresholds
  and 7.6 mV at the mid one (first sizing: a tail per pair, loads 2/1 and 1/1 um).
- Cause: two terms. Separate tails: their current mismatch scales pair B's output, an
  error proportional to the reference difference (about 0.17 V x the tail mismatch). And the
  small LVT PMOS loads (2 and 1 um2) dominated what was left.
- Fix: one shared tail for both pairs (with equal pairs the zero of the summed current is
  still exactly at (inp - inn) = (refp - refn)) and loads at L = 4 um. Sigma 4.6-5.5 mV
  at the three thresholds (16 seeds, earlier sizing; see the run record for the final one).

## Comparator bench: the integrator held the latch at its balanced point (comparator_tb)
- Failed: at ff_hot, 18 wrong or invalid outputs in the comparator bench (tran with 1 ns
  steps): after some strobes lp and ln both sat at 0.81 V for the whole evaluation half, and
  outp/outn were not logic levels. With trapezoidal steps the latch nodes rang step by step.
- Cause: numerical, not the circuit. The latch regenerates with a time constant of tens of
  ps; with the default truncation-error control the steps stayed near 0.1 ns, and an
  implicit integrator with steps several times the (unstable) time constant makes the
  balanced point look stable. A 10 ps fixed-step run of the same case decides correctly.
- Fix: .option method=gear trtol=1 reltol=1e-4 in the bench (0 wrong at every corner,
  about 1 min a run). Any deck that simulates the comparator with long steps (the whole
  converter) needs the same care, or its decisions may be the integrator's.

## Comparator: the preamplifier needs 150-200 ns after a full-scale input (comparator)
- Failed: with the input moved from +-0.5 V to 2 mV past the threshold only 100 ns before
  the strobe, the decisions were wrong at tt.
- Cause: the 2 x 100 fF across the preamplifier's outputs (for noise) and its full-swing
  outputs after a full-scale input: about 20 ns of slewing and 6-7 time constants of 23 ns.
- Fix: none needed in the converter, where the residue's large move comes at the start of
  P1's 500 ns window; the bench's large-step test applies the near-threshold input 200 ns
  before the strobe and passes at every corner.

## Loop gain: 1e12 Ohm operating-point fixtures lost to gmin (ota_loop)
- Failed: with 1e12 Ohm resistors holding X (from Y) and vcmfb (at the CMFB's steady state)
  for the AC operating point, Y sat at 1.74 V at tt in every configuration.
- Cause: ngspice's gmin, 1e-12 S across every junction of the switches and gates on those
  nodes, is as strong as the fixture, so the fixture did not set the node.
- Fix: the fixtures are 1e12 H inductors: a short at DC, 6e14 Ohm at the sweep's 100 Hz
  start against 1-3e9 Ohm of the nodes' own capacitance.

## Loop gain: the bias cell's dead operating point (ota_loop)
- Failed: at ss_cold, 14 of the 22 operating points of the loop bench (P1-P3 at +-0.5 V and
  some at 0 V) converged, after gmin stepping, with vbn at -0.84 V, every OTA device off and Y
  floating at 0.85 V; an AC run on such a point measures nothing real.
- Cause: the bias cell has a second DC solution, unreachable from a supply ramp: Iref's
  10 uA flows into the forward-biased drain junctions on vbn with every NMOS off. The solver
  reached it whenever its first Newton try failed; that try failed because the CMFB fixture
  (vcmfb = vbn + ycm - vcm) let its first steps, with Y far from vcm, turn the sinks off, and
  because the bias nodes' nodesets (tt values) sat 0.1-0.2 V off at ss_cold.
- Fix (bench): the fixture's difference passes through 50 mV * tanh(x / 50 mV) (x itself at
  the solution), nodesets only for X, Y and the OTA's folding nodes (those from {vdd}); every
  operating point is checked (Y's level, Y's and X's common mode within 20 mV of vcm,
  vbn > 0.3 V) and tried again with gmin 1e-10 if it fails; a point that still fails writes
  no record, and loop_post.tcl then fails. All 22 points now converge at the first try at
  ss_cold and ff_hot.

## conv: sixteen decisions flipped after the strobe (comparator)
- Failed: conv at tt read 677 for mid-scale's neighbours and 16 held decisions differed from
  the registered d; comparator lo's output fell 340 ns after its strobe, while clk was high.
- Cause: the StrongARM stayed in evaluation for the whole 500 ns of clk high. Once its input
  device turned off, the winning node was held only by charge, and as Y ran away in the
  open-loop gap (below) the latch regenerated the other way; the NAND latch followed it.
- Fix: the strobe is an evaluation window: clkdb is the NAND of the delayed clock and a copy
  delayed by four more long-L inverters, so the StrongARM evaluates for 11-15 ns and then
  resets, and only the NAND latch holds the decision. The flip did not come back in a run of
  the same stretch with a 20 ns step cap, nor in comparator_tb, so its first cause may be the
  step control (the entry "Comparator decisions under the converter deck's step control").

## conv: Y ran to the rails in every open-loop gap (okera, okera_seq)
- Failed: with the decisions fixed, the 12 % and 88 % levels read 3 LSB inside their codes;
  between R and F of a conversion clock Y moved by up to 1.9 V differential (gap_dy_mv 1714),
  and the settle bench's P2 took 3.8 us to settle after such a gap.
- Cause: the switches that open at R leave a differential step on the floating X of about
  5.5 % of Y (by's channel charge on plate b, signal-dependent), and the open-loop OTA,
  lightly loaded in the gap, integrates it for 500 ns; the OTA then recovers slowly, and the
  floating plates follow Y towards the rails.
- Fix: a gap short yy (Yp to Yn, m = 2) in every conversion gap, from R plus a transistor make
  delay (mkdly, 19-26 ns, after the comparators hold) to F. Every plate on Y in a gap has its
  partner floating, so no stored charge moves.

## Build: xschem failed on cmpref, and make then took the netlist it had written
- Failed: a clean `make netlists` stopped at cmpref; a second `make` passed.
- Cause: the symbol gave vrefp/vrefn direction in, the schematic's pins are inout: xschem
  reports the mismatch, exits 10 and still writes the netlist, which make then took as built.
- Fix: the symbol's pins are inout; the Makefile has .DELETE_ON_ERROR so that a failed recipe
  leaves no target.

## Comparator decisions under the converter deck's step control (comparator_tb, conv)
- Failed: comparator_tb run with the step control of the conv deck (trapezoidal, trtol 7 as
  set by xtrtol=7, 200 ns maximum step) at tt, no mismatch: wrong or invalid outputs at
  strobes 2, 3, 4, 6 and 14, among them comparator hi holding 0 with its input 75 mV above
  the threshold.
- Cause: the integrator artefact above: steps far longer than the latch's regeneration time
  let the implicit integrator hold the StrongARM near balance until its evaluation window
  closes, and the NAND latch keeps the previous decision.
- Fix (for any deck with the comparators): method=gear with trtol=1. The same conv-like run
  with .option method=gear trtol=1 (and reltol=1e-4) and the 200 ns maximum step gives 0
  wrong, the same figures as the 1 ns runs, in about 2x the time of the unsafe run. Not yet
  applied to conv: a comparator that "kept its previous decision" there may be this.

## Core layout: the CMFB's risers shorted yp, yn and the CS plates
- Failed: LVS of the first whole core found yp and yn shorted, with stp, sbp and vcm merged
  into them.
- Cause: the CMFB's NMOS switches stood in a row under its bus channel and the PMOS halves in a
  row above it, at the same pitch and starting point. A metal3 riser going up from an NMOS and
  one coming down from the PMOS above it shared their x and met inside the channel.
- Fix: every CMFB transistor stands in one row under the channel, PMOS after NMOS, so all
  risers go up and each has its own x.

## Core layout: the dummy rows joined ap and an to vss
- Failed: LVS found the ports ap, an and vss shorted.
- Cause: the metal4 band that ties the top and bottom dummy rows to the vss trunks was drawn as
  a path. A path's ends extend half its width (2 um) past its end points, onto the ap and an
  trunks next to the vss trunks.
- Fix: the band is a rectangle that ends on the vss trunks. The path is kept as the planted
  layout fault (tests/faults/dummy_row_on_trunk.patch).

## Core layout: Magic DRC errors at the first draw
- Failed: mcon width and spacing errors at the corners of every guard ring, metal1 spacing at
  the short-channel CMFB switches, and metal1 area at their unused gate pads.
- Cause: the kit's generator, asked for metal1 on all four sides of a guard ring, overlaps the
  mcon rows at the corners. On a 0.15 um device the two via1 pads on the drain and source stripes
  are 0.08 um apart when their wider enclosure lies sideways, and a lone gate pad there is
  0.067 um2 of metal1 against 0.083.
- Fix: metal1 on the top and bottom of each ring only, with the script's own mcon where a
  source strap meets a ring side; via1 pads with the wider enclosure above and below; metal1
  added over the unused gate pad.

## CMFB: its own switch charge held the output CM 6-13 mV above vcm (cmfb)
- Failed: startup at ff_hot never entered the 10 mV band. The output CM sat within 1 mV of
  vcm for the one clock in four that cm2 is high, and 13.7 mV above it for the other three
  (mean 9.4 mV at ff_hot, 6.2 mV at tt), with vcmfb - vbn under 1 mV.
- Cause: when cm2 falls, MS4 (NMOS 1/0.15 um between st and vcmfb) leaves about half of its
  channel charge on vcmfb. The loop puts vcmfb back by moving Y, so the output CM steps by
  that charge over CC (80.6 fF) until the next refresh. The charge that the top switches leave
  on st cancels over a cycle (MS2's at the end of cm1 against MS4's share at the end of cm2);
  the bottom-plate switches opened at the same edge as the top ones.
- Fix: MD4, a dummy of half MS4's width on vcmfb driven by cm2b, takes that charge back; MS2
  and MS4 are 0.84/0.15 um and stay equal; the bottom-plate switches are driven 0.5 ns late
  (long-L inverter), so the top switch fixes the charge on st and vcmfb; CS is four units
  (322 fF), which also cuts a CM error to 1/5 a refresh. Without the dummy the same cell still
  sits 6.1 mV high at ff_hot. Static CM error is now -1.1 to +0.1 mV at the three corners and
  the five crossings, and the CM is within 10 mV 4-8 us after the ramp (startup).

## Bias: MNAC in triode at ss_cold (bias)
- Failed: bias_tb at ss_cold gave MNAC (branch A's cascode) 83 mV of Vds against a Vdsat of
  92 mV (margin -11 mV). The copy error was still small (-0.14 %), but the cascode had no
  margin left.
- Cause: MNAC sits between na1, which copies MNR's Vds (0.31 V at ss_cold, res high), and
  vbp, the PMOS reference's gate, 0.38 V at ss_cold (1.7 V less the PMOS Vsg at -40 C).
- Fix: R1 from 35 to 31 um, so MNR, MNA and the OTA's sinks keep 0.20-0.31 V (0.1 V or more
  above their Vdsat) and MNAC keeps 23 mV of margin at ss_cold. Dropping MNAC instead made
  branch A 1-5 % high (MNA's Vds at vbp), which moved vcmfb - vbn by up to 6 mV; a tap on R1
  for MNAC's gate gave the same margin with a copy error of -0.8 %. The shorter R1 costs the
  OTA 0.3 dB of gain at tt and 0.9 dB at ff_hot (ota_ac: 79.0 and 77.4 dB).

## Core layout: DRC errors in the redrawn CMFB (core)
- Failed: KLayout and Magic found metal1 spacing errors between the switch row's vss rail and
  the rings of the low-Vt PMOS switches, and metal2 spacing errors at MD4p and MD4n.
- Cause: the kit's transistor generator draws the metal1 bars of a guard ring 0.115 um
  outside the cell's fixed bounding box, which the script took as the ring's extent. On
  MD4, whose finger is 0.42 um wide, the gate pad lies 0.485 um above the finger's middle,
  and the via1 pads of gate and stripes, both with their wider enclosure up and down, came
  0.125 um apart.
- Fix: the switch row's vss rail is moved down, 0.35 um clear of the ring bars. The gate via1
  and via2 of the CMFB's devices take their wider enclosure sideways (gatevia in
  layout/core.tcl).

## Benches: every corner ran at 1.8 V (all converter and block decks)
- Failed: the decks' own `.param vdd=1.8 vddd=1.8` came after the corner's parameters in the
  netlist that the sign-off tool builds, and ngspice keeps the last definition, so ss_cold and
  ff_hot ran at 1.8 V instead of 1.7 V and 1.9 V. A two-line deck with `.param a=1.7` then
  `.param a=1.8` gives 1.8 V.
- Cause: the decks were written to run alone as well.
- Fix: no deck defines vdd or vddd; the corner sets them. Every corner figure made before this
  fix was at 1.8 V and has been made again.

## Reference transfer: -d*3.6 mV a decision at tt (okera)
- Failed: with the simulator's own step control (trtol 1), every decision added -d*3.5 to
  3.9 mV to the next residue, and conv read 3 LSB off at 12 % and 88 % (conv's ref_err_mv,
  cycle_err_mv at tt; the deck at trtol 7 had hidden it).
- Cause: ref(d) opened together with aX, after cX, so its channel charge reached the floating X
  through C1.
- Fix: ref(d) breaks one delay after aX. That left -d*1.3 mV (xfer at tt), found next.

## Reference transfer: X's own charge and cX's charge share followed d and the residue (okera)
- Failed: with ref(d) after aX, xfer at tt still gave -1.3 mV a decision. Splitting each cycle
  at its P2 and P3 values showed -0.55 mV*d entering in P3 and -0.9 mV*d in the next P1.
- Cause: when aX and fX open onto an isolated X they leave part of their channel charge on X's
  own capacitance (about 140 fF a side); the part depends on what the far side of the switch
  sees, which depends on d and on the residue (X moved by +4.8 mV with d = +1, -0.05 mV with
  d = 0, -4.7 mV with d = -1), and X carries that charge into the next phase. cX, opening on a
  fast edge at the end of P2, left on C2 a share of its charge that followed Y (0.2 % of Y2).
  Larger or balanced reference switches (n = 12, or a wider PMOS) changed nothing, which ruled
  out the reference's on-resistance.
- Fix: the X equaliser xx (Xp to Xn in the gaps that end P2 and P3) clears X's own charge, and
  cX opens on a slow edge (its driver at L = 2 um, 3.5-4.6 ns) so that the loop takes up its
  charge. xfer: cycle_err_mv 0.25-0.35 at the three corners, the rest being the OTA's finite
  gain (ref_err_mv +0.28 to +0.37, gain_err_pct -0.01 to -0.11).

## Reference transfer: a slow edge on aX and fX alone made it worse (okera)
- Failed: giving aX, cX and fX slow edges without xx (and ref(d) four delays after R) gave
  -2.8 mV a decision at tt (xfer).
- Cause: ref(d) opened while aX's slow edge still conducted, the original R19 path.
- Fix: not taken; the X equaliser above.

## Comparator: an evaluation that did not resolve kept the previous decision (comparator)
- Failed: the NAND hold latch changed only on a decision, so an evaluation window that ended
  with the StrongARM still at balance left the previous strobe's state, even the previous
  word's, far from the residue and beyond what the redundancy corrects (design review R12).
  With lp and ln held together through the window (the bench's fixture), the nodes sit at
  0.78 V (ss_cold) to 0.81 V, and the 1/0.15 and 0.5/0.15 inverters behind them switch at
  0.80 V at ss_cold: spb and rpb dipped to 1.26 V, halfway to setting the hold latch.
- Cause: no defined state for an unresolved evaluation, and latch-node inverters whose
  threshold sits on the balanced level at the slow corner.
- Fix: preb (the NAND of clk and the delayed clock's inverse) presets the hold latch to
  outp = 0 from clk rising until just before the evaluation starts, so an unresolved window
  gives outp = 0. Comparator lo takes its inputs and outputs swapped at the instance, so its
  preset state is cmp_lo = 1 and an unresolved pair of comparators gives d = 0. The inverters
  are low-Vt PMOS 2/0.35 against NMOS 0.42/1, switching at 1.00 V (ss_cold) to 1.36 V
  (ff_hot). comparator_tb holds the latch of hi at strobe 16 and of lo at strobe 18, each
  after a strobe that held the other state, and prints n_inner_bad.

## Core layout: plates of different capacitors coupled by 5-17 fF (core)
- Failed: the extracted core showed couplings between plates of different capacitors of
  5-17 fF (dn-en 16.8 fF, dp-ep 15.8, bn-dn 9.2, bp-cp 8.6, bp-dp 8.1). With the extracted core
  in the converter, xfer at tt gave a gain error of 0.6 % and +3.1 mV per decision, against
  0.07 % and +0.3 mV with the schematic core.
- Cause: the plates ran to their trunks side by side across the array, on metal3 and metal2
  tracks at 1.0 and 0.8 um pitch, and the twelve trunks stood at 2 um pitch. Neighbouring
  units of different capacitors faced each other 1.3 um apart with nothing between. A plate
  that floats takes charge through such a coupling from a plate that moves.
- Fix: every signal unit sits in a window of a metal3 vss frame with a metal4 vss line in each
  column gap, and every track and trunk runs between vss lines of its own metal. The tracks of
  a row nest towards their trunks, so that a stub crosses only vss lines, and a metal3 vss sheet
  lies between tracks and trunks where they cross. The largest coupling between plates of
  different capacitors is now 0.023 fF, and xp and xn couple to no plate. The dummy rows' band
  of the earlier entry is gone, and the planted layout fault is now the vss line nearest each
  row drawn across the top plates' stubs (tests/faults/stub_over_vss_line.patch).

## Core layout: the shielded plates carried 105-127 fF to vss (core)
- Failed: the first shielded drawing, with a metal3 vss sheet under every channel and the p and
  n trunks at the array's sides, had no plate coupling, but xfer at tt gave -0.10 mV per
  decision, -0.081 % and a largest cycle error of 0.54 mV.
- Cause: each plate had 105-127 fF to vss, mostly from its tracks over the sheet and between
  vss lines 0.4 um away. Removing those capacitors from that netlist gave +0.31 mV and -0.074 %.
  Removing b's alone moved the figure per decision by +0.05 mV, e's alone not at all and the
  bottom plates' by +0.16 mV, which leaves about +0.19 mV to d, the plate on Y while C2 takes
  its charge in P2.
- Fix: no metal3 in the channels, metal4 tracks 0.8 um from their vss lines, and the trunks in
  a field in the middle of the block, next to C2's units. Each plate now has 47 fF (d) to
  79 fF (ap, fn) to vss. xfer gives +0.11 / +0.32 / +0.19 mV per decision, -0.109 / -0.108 /
  -0.096 % and a largest cycle error of 0.42 / 0.22 / 0.26 mV at tt / ss_cold / ff_hot. Without
  the plates' capacitance to vss the same netlist gives +0.30 mV, -0.075 % and 0.29 mV at tt.

## Startup: no operating point with KLU (startup)
- Failed: with `.options klu` the startup deck stopped in its operating point ("singular
  matrix"), so startup gave no figure at any corner.
- Cause: the deck starts from a supply at 0 V, where the whole converter has floating nodes
  that only gmin holds; the sparse solver's ordering does not take that matrix.
- Fix: startup keeps ngspice's default solver; the converter decks (conv, skew, settle, xfer,
  ramp) keep KLU. startup then settles in 4-8 us at the three corners.

## Reset: brc made before brp and brn broke (okera)
- Failed: with one delay length on brp, brc and brn, a reset that closes brc while brp or brn
  is still on joined vrefp or vrefn to vcm for about 3 ns through plate b (design review R17).
- Cause: the dly cell makes faster than it breaks (l = 3 um at tt: 4.6 ns rising, 7.5 ns
  falling, cells_tb), so the same cell cannot order a make after a break.
- Fix: brc through dly l = 5 um (10.6 ns make at tt), after brp and brn have broken at every
  corner of cells_tb.

## CI: 265 CPU-minutes, too slow for two cores (converter decks)
- Failed: the whole sign-off on the extracted core took 40 minutes on 8 cores and 265
  CPU-minutes, beyond 100 minutes on 2 cores.
- Cause: the converter decks ran at the simulator's trtol 1 with an inverter driver in every
  switch, so each decision edge cut the step many times over.
- Fix: xtrtol 2, chosen against the reference run (`make reference`: the same codes and
  decisions as gear with reltol 1e-4 and a 5 ns step, residues within 0.02 LSB referred to the
  input), and one driver for each switch pair (tgpair).

## CI: 212 CPU-minutes with the model and the flow (model, flow)
- Failed: with the model bench, its planted fault and the flow added, one `.ci/run` took
  2956 s on six cores and 12 706 s of CPU. conv alone was 119 CPU-minutes (11 runs), skew 35,
  the model bench 24 and its fault 21.
- Cause: the flow bench ran once for each corner that the stretch row seq_area asks for, the
  three runs in one folder at once (one of them failed on the others' files), and the model
  bench converted five words on the transistors where its comparison needs four.
- Fix: the flow bench takes a lock, so that the first run makes the flow and the others print
  its figures, and the model bench's transistor run converts the four levels in two frames
  (195 s for 275 s at tt). The converter decks' own cost stays: a word takes about 6700
  time steps and 43 000 iterations, two thirds of it in the devices' load, and neither slower
  driver edges, bypass, abstol nor a longer maximum step changed that (a one-word deck, tt).

## Core layout: the CMFB's phase lines pulled the output CM 3-6 mV low (core)
- Failed: with the extracted core, startup gave cm_static_mv -3.1 at tt, -6.1 at ff_hot, -5.6
  at ff_cold and -6.3 at ff_hot_lv, against -0.5 to -1.1 mV with the schematic core.
- Cause: vcmfb rose to its bus in metal3 under every phase bus and beside the gate risers of
  MS4 (cm2) and MD4 (cm2b), and took 0.45 fF from cm2 and 0.80 fF from cm2b. Removing the
  couplings from the extracted netlist one at a time showed that only those onto vcmfb count
  (those onto st and sb moved the figure by 0.2 mV or less). At ff_hot each fF from cm2 or
  cm2d moves the output CM by +8.1 mV and each fF from cm2b or cm2db by -8.1 mV; the cm1
  lines give 2.8 mV per fF, again of opposite signs for a line and its complement. What
  counts is therefore each line's coupling less its complement's, -0.36 fF for cm2.
- Fix: each vcmfb riser is metal2 under a metal3 strip tied to a new vss bus that lies between
  the phase buses and the rest of the channel. That left cm2 at 0.18 fF and cm2b at 0.37 fF
  (ff_hot -4.4 mV, tt -1.7 mV), nearly all of it at the devices, since each MD4 has two vcmfb
  sides next to its gate and each MS4 one. A vcmfb riser on both sides of MD4, so that no
  strap crossed its gate, changed nothing, and drawing the switches without their unused
  bottom gate pads lowered both couplings alike; neither was kept. A short metal2 arm of
  vcmfb ending under each MS4 gate riser adds the missing side: cm2 0.365 fF, cm2b 0.369 fF,
  and every other phase line 0.06 fF or less. cm_static_mv is now -0.5 (tt), +1.9 (ss_cold),
  -2.9 (ff_hot), +1.6 (ss_hot), -2.3 (ff_cold), -3.4 (ff_hot_lv), -2.0 (ff_rchigh) and
  +1.2 (ss_rclow), within 0.5 mV of vcmfb - vbn at each corner. conv at tt gives the same
  codes as before the change (err_lsb 1, at 12 % and 88 %; no unresolved or wrong decision).
- Left: the rest of the error at the ff corners is vcmfb - vbn (-2.4 to -3.5 mV), which the
  extracted netlist gives with no wiring capacitance at all. The extraction draws the OTA's
  sinks as single fingers, and at ff_hot six fingers of 3.25/2 um carry 1.6 % more current
  than one device of nf = 6 at the same bias (0.1 % at tt), while the bias cell's copy stays
  nf = 4 in its schematic. The sinks then need a lower vcmfb than the copy gives.
## Model: SNDR 56.3-57.2 dB against the 59 dB stretch (model)
- Failed: the model bench reads 56.90 dB at tt, 57.15 dB at ss_cold and 56.27 dB at ff_hot, so
  the stretch row (59 dB) is missed at every corner and the sndr row (56 dB) keeps only 0.27 dB
  at ff_hot. With its noise off the model reads 61.5 dB on the sine.
- Cause: the charge frozen on X when X-Y opens is the largest noise term. .noise gives
  228-243 uV rms differential at X in S, and the island keeps C2's c plate as well as Cp, so it
  enters the input with a weight of (C2 + Cp)/C1 = 1.33, about 300 uV against 75-89 uV for
  C1's own input sample. The plan's budget took this sampling with a weight of 1 and about
  190 uV in all.
- Fix: none yet. The choices are a narrower noise bandwidth of the OTA in S, C1-C3 towards
  1.5 pF (make model-noise gives the model's figure), or X-Y opened with C2's plate already cut
  from X. The figures are estimates from .noise.

## Step control: one 1 mV sign decision under trtol 2 at the fast corners (comparator_tb)
- Failed: comparator_tb's run with the converter decks' step control (trtol 2, 200 ns maximum
  step) took the sign comparator's decision at +1 mV, just after a −50 mV input, the wrong way
  at ff_hot and at the crossing ff_rchigh. Its gear reference, its 10 ps reference and trtol 1
  took it right, and every other of the 54 decisions agreed at every corner and crossing.
- Cause: at the fast corners the latch regenerates within a few of trtol 2's steps, so a 1 mV
  imbalance is left to the integrator.
- Fix: none yet, so the case is listed on signoff/pending. The converter decks keep trtol 2,
  because `make reference` shows the whole converter's decisions and codes equal to the tight
  step's at tt, ss_cold and ff_hot, and trtol 1 would double CI's time. A sign decision within
  1 mV of zero moves a code only for an input within 0.002 LSB of a code edge.

## CI: 1966 s, over the 30-minute aim on eight cores (model bench and its fault)
- Failed: a `.ci/run` of commit 6567e3e took 1966 s (33 min). In the two-core run of commit
  68273ed the faults phase alone took 958 s, with one core idle.
- Cause: the planted fault cmpref_taps_swapped reruns the model bench at its three corners, and
  each run of the bench took 320-380 s, its six decks one after another on one thread (the
  two-frame levels deck alone 185-220 s). Nothing else ran beside it at the end of the run, so
  the faults phase was about as long as three model benches; okera_core then ran after okera.
- Fix: the model bench runs its decks side by side, one single-threaded ngspice process each,
  the levels as two one-frame decks, and runs the model while the levels are still on the
  transistors (185 s at tt, 130 s at ff_hot, in CI on eight cores), and `make signoff` runs
  both configurations at once, printing okera_core's output after okera's. Commit 5b044ad:
  1546 s of wall time and 11 227 s of CPU on eight cores, the faults phase 206 s; on two cores
  5762 s (96 min) and 11 353 s of CPU, the faults phase 737 s (the fault's three model benches
  one after another, each on both cores). The two levels decks cost about 30 s of CPU a bench
  more than the one two-frame deck, for their second supply ramp.
- Left: on two cores the run is CPU-bound, 4 minutes inside its bound; conv's eleven runs are
  half of its CPU. On eight cores a second run (commit 6074b82, two comments changed) took
  1668 s and 11 729 s of CPU, so the same work varies by about 8 % between runs here. Its spec
  phase ended with skew's three runs, which started only when the first eight conv runs ended
  (signoff started the runs in the order of the locked rows) and took 790-880 s beside the
  other jobs.
