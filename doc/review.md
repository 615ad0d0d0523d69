# OKERA review table

Each finding of the plan's design review (R1–R10) and of the second review of the plan (S1–S3),
with the test or run that shows it handled. "Open" names the part that will handle it and stands
on signoff/pending too.

| # | finding | handled by | state |
|---|---|---|---|
| R1 | code edges ¼ LSB early with a three-level last decision | `okera_seq` makes cycle 10 a sign decision with comparator hi on the ladder's mid tap (sw hi_th0); `seq` bench around the ideal loop model: zero error at mid-scale and the four levels, and code = ⌊Vin/LSB⌋ + 512 on 0.05 LSB ramps around each level (row seq_fail) | seq: 0 failures, 352 codes checked; conv at tt reads 512 for mid-scale and exactly round(x) at all eight levels |
| R2 | margin and settling proven only in P1 | `ota_loop` (Middlebrook double injection) prints the lowest margin over IDLE/S, P1, P2, P3 and the CMFB loop; `settle` steps P1, P2 and P3 from the real gap state | ota_pm 86.4° / 87.4° / 83.2° (tt / ss_cold / ff_hot, lowest in P2 or P3); settle 148 / 191 / 138 ns |
| R3 | decision registered where the comparator resets; kickback onto C3 | comparator cell: preamplifier, ≥ 2 ns transistor strobe delay (3.6–4.5 ns), an 11–15 ns evaluation window and a NAND hold latch (comparator_tb at three corners); sequencer registers at the next falling edge and drives each reference enable from flops; `conv` prints dec_checked and dec_mismatch (held decision against the registered d, every decision of the run) and strobe_dy_mv (Y step over each strobe's first 20 ns, which includes the gap's start) at every corner | dec_mismatch 0 of 90 at each corner; mismatch sample 2 shows a comparator that kept its old decision (pending) |
| R4 | bottom-plate order left to driver skew | sequencer orders ey after fc and dy after cx by half a clock; break-delay cells (`brkdly`) open by, dc, ax, brp/brc/brn and fx at least 2 ns after the constant-potential switch of the same edge; `conv` prints bp_*_ns, each partner's opening minus its constant-potential switch's, measured on the switches' gates in the first word, at every corner; the `seq` bench asserts the edge of every enable | at tt: by and dc 3.3 ns after fc, ax 3.3 ns after cx, fx 3.7 ns after ac; ey and dy 500 ns; bm 519 ns after ac |
| R5 | OTA open loop in every 500 ns gap | measured first: Y ran up to 1.9 V in a gap (doc/failures.md); a gap short yy (Yp to Yn, closed 19-26 ns after R by the make delay mkdly, once the comparators hold, open at F) now bounds it; `conv` prints gap_y_mv, the largest differential Y left at the end of an open-loop gap; `settle` starts each phase from the real gap state | conv figures; settle row |
| R6 | no IDLE or reset state; CMFB phases stopped in reset | IDLE row in the decoder, entered by rst_n and after each word; cm1/cm2 run from clk at all times; `seq` asserts IDLE after reset and between frames; `startup` ramps the supply with rst_n low and no start; `conv` starts 1.1 µs after rst_n rises | seq 0 failures; startup 36.0 / 28.0 µs at tt / ss_cold, at ff_hot the CM stays 12.9 mV off (pending) |
| R7 | static budget did not close with whole codes | first-order gain terms in the plan; the model swept over A0 from 66 to 80 dB against `conv` at one corner | open: the model (pending) |
| R8 | noise samplings not counted | model with each sampling's .noise variance; SNDR at ff_hot with noise on and off and two capacitor sizes | open: the model (pending) |
| R9 | CI time did not close | frames back to back, only the codes, supply current and a 20 ns record saved; xtrtol 7 and a 200 ns step cap (doc/failures.md); each `signoff run` wall time printed in the CI log | one whole `signoff run` without skew: 38 min wall, 208 min of CPU, on 8 cores shared with other work; conv runs at 0.41–0.74 µs per second, under the plan's 1 |
| R10 | offset per cycle misstated | the model's offset term against conv's offset_lsb | open: the model (pending) |
| S1 | a switch that disturbs a sample opens on the same edge as the switch that fixes it (ref(d) and aX against cX; bY against fC) | `brkdly` on by, dc, ax, brp/brc/brn, fx; conv's bp_fc_by_ns, bp_fc_dc_ns, bp_cx_ax_ns, bp_ac_fx_ns | conv figures; a run with the sequencer's worst allowed output skew is open (pending) |
| S2 | start drifts against clk and had no synchroniser | two-flop synchroniser and rising-edge detector on start in `okera_seq` (latency 2–3 clocks, 1 clock of sampling uncertainty, stated in the RTL); `seq` bench starts at seven phases of the clock | seq 0 failures |
| S3 | conv tested only two of the four levels per channel | `conv` runs five frames: each channel converts mid-scale and all four levels; err_lsb is the worst of the eight errors, each against its own channel's mid-scale | conv: 0 / 1 / 1 LSB at tt / ss_cold / ff_hot over the eight results |
