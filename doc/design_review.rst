OKERA design review
===================

Every finding of the reviews of OKERA's plan is kept here with its failing case, severity,
fix, and the test or run that shows it handled. Reviewers worked from the specification and the
plan alone. Severity: *blocks* a row of the specification, *degrades* a figure, or *minor*.
A finding whose fix waits for a later part names that part, which stands on signoff/pending too.

1. First review of the plan
---------------------------

The first review read the plan before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A three-level last decision put every code edge 1/4 LSB early (12 % level: x = 122.38,
       code 123)
     - blocks
     - Cycle 10 is a sign decision on cmpref's mid tap; code = (sum d_k 2^(10-k) + s + 1023)/2
     - ``seq``: zero error at mid-scale and the four levels, code = floor(Vin/LSB) + 512 on
       0.05 LSB ramps (seq_fail = 0); ``make ramp`` on transistors
   * - R2
     - Phase margin and settling shown in P1 only, the slowest loop
     - blocks
     - Margin of IDLE/S, P1, P2, P3 and the CMFB loop; settling of each phase
     - ``ota_loop`` (ota_pm) and ``settle`` at three corners
   * - R3
     - Decision registered where the comparator resets; kickback sampled by C3
     - blocks
     - Preamplifier, >= 2 ns strobe delay in the comparator, SR hold latch, registered at the
       next falling edge, reference enables from flops
     - ``comparator_tb`` (strobe delay at eight corners); ``conv`` dec_mismatch = 0
   * - R4
     - Bottom-plate order left to driver skew
     - degrades
     - Order made in logic (half a clock) and by delay cells (one edge)
     - ``conv`` bp_*_ns at every corner; ``seq`` edge assertions
   * - R5
     - The OTA runs open loop in every 500 ns gap
     - degrades
     - Gap short yy, Yp to Yn, from R + 19-26 ns to F
     - ``conv`` gap_y_mv; ``settle`` starts each phase from the gap state
   * - R6
     - No IDLE or reset state; CMFB phases stopped in reset
     - blocks
     - IDLE row, entered by rst_n and after each word; cm1/cm2 free-running
     - ``seq`` reset test (seq_unknown); ``startup``
   * - R7
     - Static budget did not close with whole codes and 66 dB
     - degrades
     - Per-level budget; A0 >= 78 dB at tt
     - ``make model-gain``: SNDR and the four levels' code errors at 66-80 dB (doc/model.md,
       5.2); ``xfer`` prints the finite-gain terms
   * - R8
     - Noise samplings not counted
     - degrades
     - Noise table; each sampling in the model
     - ``model`` bench, its noise from .noise of each sampling; ``make model-noise`` at ff_hot,
       noise off and on, 1.0 and 1.5 pF (doc/model.md, 5.3)
   * - R9
     - CI time did not close
     - degrades
     - Frames back to back, codes and currents saved, KLU for the converter decks
     - ``.ci/run`` prints its wall and CPU time
   * - R10
     - Offset per cycle misstated
     - minor
     - Corrected to 2 Vos per cycle, about 3 Vos at mid-scale
     - ``model`` bench, model and transistor mid-scale codes at each corner (0 LSB); ``make
       model-offset`` gives about 3.7 Vos, the plan's 3 Vos with Cp at X (doc/model.md, 5.4)

2. Review of the first converter
--------------------------------

The same questions were put to the first transistor converter. S1-S3 came from reading the
netlists; R11-R19 from reading them beside one held-out conversion and three step-control runs.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - A switch that disturbs a sample opened on the edge that fixes it
     - degrades
     - Delay cells order each edge (plan, Timing)
     - ``conv`` bp_*_ns
   * - S2
     - start had no synchroniser
     - blocks
     - Two flops and an edge detector; latency 2-3 clocks
     - ``seq`` starts at seven phases of the clock
   * - S3
     - ``conv`` tested two levels a channel
     - degrades
     - Five frames: each channel converts mid-scale and the four levels
     - ``conv`` err_lsb over eight results
   * - R11
     - trtol 7 let the StrongARM sit at balance: a held-out level read 21 LSB low, mismatch
       sample 2 read 394 LSB off
     - blocks
     - Converter decks at the simulator's own trtol 1, KLU; ``make reference`` compares them
       with gear, reltol 1e-4 and a 5 ns step
     - rows conv_unresolved, conv_wrong_decisions, mismatch_unresolved,
       mismatch_wrong_decisions, skew_unresolved, skew_wrong_decisions (all 0);
       ``comparator_tb`` against a 10 ps reference; ``make reference``
   * - R12
     - An unresolved evaluation kept any old decision
     - blocks
     - Hold latch preset to the inner state at each strobe; comparator lo with its inputs and
       outputs exchanged
     - ``comparator_tb`` held cases at eight corners and 16 seeds
   * - R13
     - The CMFB's own switch charge held the output CM 8-13 mV off vcm
     - blocks
     - Half-size dummy on vcmfb, equal top switches, bottom-plate switches 0.5 ns late, CS of
       four units; in the drawn core vcmfb's risers shielded and cm2's coupling
       balanced against cm2b's
     - row startup_cm_static (within 5 mV at the three corners); ``startup`` cm_static_mv and
       vcmfb_vbn_mv at the five crossings (datasheet, section 10.2)
   * - R14
     - No gap short after the sign strobe
     - degrades
     - yy through clock 30
     - ``seq`` (yy in clocks 2-30); ``skew`` at ff_hot
   * - R15
     - m= on 31 instances of the project's own subcircuits
     - degrades
     - tgate sized by a parameter n; symbols pass no m
     - ``cells_tb`` prints the resistance of each size at every corner
   * - R16
     - ``settle`` did not step P2 at its worst; its tolerance did not resolve 0.25 LSB
     - degrades
     - P1 and P3 from +0.49 V, P2 from V just above Vref/4 with d = +1; reltol 1e-4
     - ``settle`` prints step_p1_mv, step_p2_mv, step_p3_mv beside t_settle_ns_1..3
   * - R17
     - A reset joined vrefp to vcm for 3.6 ns
     - minor
     - brc breaks and makes one delay after brp and brn
     - read from okera.spice; aC/aX and fC/fX still overlap on reset (T5)
   * - R18
     - The bias cascode MNAC left saturation at ss_cold
     - degrades
     - R1 31 um
     - ``bias_tb`` margins at every corner and crossing
   * - R19
     - aX and ref(d) opened together: -d*3.7 mV a decision, 3 LSB at 12 % and 88 %
     - blocks
     - ref(d) after aX; then the rest found: X's own charge and cX's charge share followed
       d and the residue, fixed by the X equaliser xx and a slow cX edge; plate coupling in
       the drawn core removed by shielding
     - ``xfer`` ref_err_mv, gain_err_pct, cycle_err_mv at three corners; ``conv``
       cycle_err_mv

3. Review of this revision
--------------------------

The revision added the X equaliser, the dly cell and the new break order, brc's reset order,
the tgate size parameter, the new CMFB and the comparator's preset. One reviewer worked the
changed plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - P2 began with C2 in the loop while plate b floated (dY at F, ref(d) two delays later),
       a state with a higher crossover than any measured
     - degrades
     - dY makes with ref(d), through the same two delays; brc one delay later
     - read from okera.spice; ``ota_loop`` margins unchanged
   * - T2
     - xx, made at R and broken at F, was missing from the phase table and conflict list
     - degrades
     - The ``seq`` bench checks xx's clocks (3k+1, 3k+2), its edges, and that it is never on
       with xy, ax, cx or fx
     - ``seq``; an xx planted in clock 2 by hand was reported
   * - T3
     - brc read as breaking at R, before cX is open
     - degrades
     - brc breaks three delays after R, after cX and with ref(d)
     - read from okera.spice
   * - T4
     - The settling budget did not count the make delays at the start of a phase
     - minor
     - ``settle`` times from F with the real delays
     - ``settle`` at three corners
   * - T5
     - On reset aC closes while aX still breaks, and fC while fX breaks
     - minor
     - None: the state is being discarded and no reference joins another
     - listed here

4. Review of the switch drivers, delay lengths and step control
---------------------------------------------------------------

This revision put both sides of every switch pair on one driver (tgpair), gave the delay cell a
length parameter (2, 3 and 5 um), moved cx behind a make delay with a slow break edge, and set
the converter decks' step control (trtol 2, chosen against ``make reference``). One reviewer
worked the changed plan by hand with square-law charge estimates and ran no circuit. Where a
finding rests on a reading of the plan that the design does not share, the answer says so and
names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - T6
     - Read as running in the gap that ends P1 too (with ax and cx on), xx would carry by's
       signal-dependent charge across X: about +11 mV on the next residue at Y = 0.5 V
     - blocks (as read)
     - None needed: xx runs only in the gaps that end P2 and P3 (the sequencer's clocks 3k+1 and
       3k+2, with P1 in clock 3k-1); the plan's clock numbering was ambiguous and the datasheet's
       timing table now names the phases
     - ``seq`` fails any clock where xx is on with xy, ax, cx or fx; ``xfer`` cycle_err_mv and
       gain_err_pct at three corners
   * - T7
     - cx behind mkdly starts P1's step 22-34 ns after F, which the plan's settling budget
       (60 ns slewing plus 8.3 tau at 40 ns) does not hold
     - degrades (budget)
     - None in the circuit: the budget counts the make delay, tau <= (400 ns - t_make - 60 ns)
       / 8.3; cx must make after xx has broken, which it does at F of the clock after P3
     - ``settle`` times each phase from F with the real delays: 170 / 210 / 160 ns at tt /
       ss_cold / ff_hot (limit 400)
   * - T8
     - With d = 0, dy makes at 4.6 ns and brc at 10.6 ns (tt), so P2 runs about 6 ns with C2 in
       the loop and plate b floating; estimated crossover 5x P1's, about 56 degrees
     - minor
     - None this revision: the state lasts under one crossover period and brc must make after
       brp and brn break on a reset (doc/failures.md); an interlock is the later fix
     - ``conv`` and ``xfer`` convert d = 0 cycles with zero wrong decisions and the cycle errors
       above; not run as its own loop configuration in ``ota_loop``
   * - T9
     - The strobe is bounded only from below; by breaks 2.6-4.4 ns after fc, so by's charge can
       step X and move Y while the latch evaluates (margin estimated 0.4 ns at ff_hot)
     - degrades
     - None this revision: the registered decisions agree with Y read at R, before any switch
       opens, at every corner and sample; a rule ordering by after the latch's decision is kept
       as an open item of the timing
     - rows conv_wrong_decisions, mismatch_wrong_decisions, skew_wrong_decisions (all 0);
       ``comparator_tb`` at the five crossings
   * - T10
     - ey stays on until F in the gap after P1, so Y's open-loop run drags plate e and C3's
       floating f
     - minor
     - None: the gap short yy holds Y's difference near zero in that gap
     - ``conv`` gap_y_mv
   * - T11
     - yy "through clock 30" read as missing the gap after the sign strobe
     - minor
     - None: in the sequencer's numbering cycle 10's P1 is clock 29 and its gap is clock 30
     - ``seq`` checks yy in clocks 2-30
   * - T12
     - On a reset the fast makes of ac, dc and fc overlap the delayed breaks of ax, dy and fx by
       3.6-11 ns
     - minor
     - None: as T5, the state is discarded and each overlap joins X or Y only to vcm
     - listed here
   * - T13
     - The reference run compared codes and decisions at two corners only, which does not show
       a residue shift below one code
     - degrades
     - ``make reference`` also prints each strobe's residue difference referred to the input
       (Y_k / 2^(k-1)) and the number of strobes compared, at tt, ss_cold and ff_hot
     - ``make reference``: residue_diff_lsb 0.014 (tt), 0.013 (ss_cold) and 0.018 (ff_hot)
       over 100 strobes, codes and decisions equal; ``comparator_tb`` at the three corners and five
       crossings (one sign decision at +1 mV differs under trtol 2 at ff_hot and ff_rchigh,
       listed on signoff/pending)
   * - T14
     - The budget Ron <= 2 kOhm at ss_cold holds only for the 6-unit switches
     - minor
     - The budget applies to the loop switches; the others are sized by their own settling
       (worst series RC 2.75 ns)
     - ``cells_tb`` prints Ron of each size at every corner
