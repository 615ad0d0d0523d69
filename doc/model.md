# OKERA behavioural model

The model (model/okera_model.sv) is a real-number SystemVerilog description of the loop,
driven by the real sequencer (rtl/okera_seq.sv). It keeps the charge of each capacitor and of
the island at X, and solves each closed phase when its last switch makes. Every figure on this
page comes from the **model**, with parameters taken from transistor runs (schematic cells,
the core extracted) at the same corner, unless it is marked as a transistor figure.

## 1. Equations

Voltages are differential and relative to vcm, and charges are in units of C1. The island at X
holds the charge Q that the gap before the phase left on it, and each phase ties X to Y:

| phase | charge at X | sampled at its end |
|---|---|---|
| P1 | Q = k1·x − y, k1 = 1 + C2/C1 + Cp/C1 | C3 takes Y |
| P2 | Q = k1·x − (Vref − e_ref')·d − (C2/C1)·y | C2 parks C1·(V − d·Vref) |
| P3 | Q = (C3/C1 + Cp/C1)·x − (C3/C1)·y | C1 takes Y·(1 + g') + o' |

The OTA closes each phase through x = Vos − F(y), where F(y) is the integral of 1/A over the
output swing. A is linear between the five levels that the OTA run measures and is held beyond
±0.5 V, so the gain's fall at the ends of the swing is a source of distortion. The phase ends
with the fraction SETTLE of its step from the gap state still left. The comparators compare Y
at the strobe with ±Vref/4 plus their own offsets, and the sign decision of cycle 10 with its
own offset. With every parameter at its default the model gives code = ⌊Vin/LSB⌋ + 512, which
the seq bench checks on every code.

A transistor cycle is fitted as Y' = 2V − d·Vref + e_ref·d + e_gain·V + e_ofs. The model
measures its own cycle at start-up (one cycle from V = 0 with d = ±1 and 0, and from 0.25 V)
and puts only the difference on the reference (e_ref') and on C1's sample in P3 (g', o'), so
that one cycle of the model shows the measured terms in all.

Noise is one normal sample a sampling, from `$dist_normal` with a fixed seed, at the input
sample, at X when X–Y opens (with C2's plate on it), and at each cycle's three samplings. Each
rms value is the integrated .noise of that phase's configuration, so every noise figure here is
an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient.

## 2. The model bench

`model` is a command bench (benches/model/model_bench.tcl) that runs once a corner. It writes
its own decks from benches/model/ with the corner's models and cells and runs them side by side,
one single-threaded ngspice process each. Once the block decks have ended it writes
model_params.txt in its run folder and runs the model while the two frames of the levels are
still on the transistors, then prints its figures. The decks are derived from the existing
benches:

| deck | derived from | gives |
|---|---|---|
| ota.sp | ota_ac | open-loop gain at Y = −0.5, −0.25, 0, +0.25, +0.5 V |
| comparator.sp | comparator_tb, its offset search | offsets of comparator hi and lo (16 steps over ±300 mV, 9 µV) and of the sign comparator |
| noise.sp | ota_ac's fixture, the loop's switch pairs and caparray | .noise across the held capacitor in S, P1, P2 and P3, 100 Hz to 10 GHz |
| cycle.sp | xfer and settle | one word of ch0 with decisions set by the bench (e_ref, e_gain, e_ofs by meas/strobe_post.tcl); cycle 10's P1 held 5 µs for the settling of a 0.38 V step |
| levels.sp | conv | one frame of two levels on the transistors, from the supply ramp: run twice, 38 % and 12 %, then 88 % and 63 % |

The model then converts a −1 dBFS 60 Hz sine on ch0 and the mains wave on ch1 in one run
(16 cycles, 2048 samples a channel, noise on), and the four words of the levels (noise off).
sndr_db is the lower SNDR of the two waves; agree_lsb is the largest difference between a
model code and the transistor code of the same word, offset included.

The clock of the model runs at 998.4 kHz, so a frame of 130 clocks is exactly 1/7680 s and
each 60 Hz cycle takes exactly 128 samples. The input is evaluated at the real instant at which
each channel's C1 is fixed, so ch1 is sampled 32 clocks after ch0, as on the chip.

The mains wave (tests/cases/mains_wave.txt) takes the individual harmonic levels of "Voltage
characteristics of electricity supplied by public distribution networks" (section on harmonic voltage)
up to the 25th with all phases zero, scaled to a −1 dBFS peak. Coherent sampling with 128
samples a cycle repeats one cycle's quantisation error, so part of it falls on the harmonics'
bins, which count as signal on the mains wave.

## 3. Parameters at each corner

The parameters below were measured by the model bench of one `.ci/run` on a clean clone (commit
5b044ad, the run that the datasheet's section 5 names), at each corner. The run before it
(commit 68273ed, decks one after another, one two-frame levels deck) gave the same parameters
and SNDR; its codes differ only at 63 % (section 4).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA gain at 0 V, ±0.25 V, ±0.5 V (dB) | 80.14, 79.90, 78.99 | 80.54, 80.25, 79.11 | 78.41, 78.19, 77.39 |
| comparator hi, lo, sign offset (mV) | −0.005, +0.005, +0.001 | +0.005, −0.005, +0.001 | −0.005, +0.005, −0.001 |
| e_ref (mV per decision) | +0.002 | +0.287 | +0.103 |
| e_gain (% per cycle) | −0.082 | −0.099 | −0.071 |
| e_ofs (mV per cycle) | −0.074 | −0.006 | −0.082 |
| settling left of a 0.44 V step at 500 ns | 2.1e-6 | 0.4e-6 | 7.0e-6 |
| noise: input, X, P1, P2, P3 (µV rms) | 75, 228, 196, 175, 160 | 56, 237, 140, 122, 106 | 89, 243, 235, 214, 196 |

The comparators' offsets are those of the schematic without mismatch; the fixed-seed
mismatch samples of `conv` are not carried into the model.

## 4. Results

Each corner's figures come from the same run as its parameters (commit 5b044ad). Time is the
wall time of the bench, its six ngspice processes side by side, in that run on eight cores.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr (lower of the two waves) | ≥ 56 dB | **56.92 dB** | 57.18 dB | 56.19 dB |
| sine, mains wave | | 56.94, 56.92 dB | 57.28, 57.18 dB | 56.30, 56.19 dB |
| sndr_stretch | ≥ 59 dB (stretch) | missed | missed | missed |
| model_agree | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB |
| time of the bench | | 3.1 min | 3.1 min | 2.2 min |

The codes of the four words follow; each pair is the transistor code, then the model's.

| word | tt | ss_cold | ff_hot |
|---|---|---|---|
| 38 %, ch0 | 389, 389 | 389, 389 | 389, 389 |
| 12 %, ch1 | 123, 122 | 123, 122 | 122, 122 |
| 88 %, ch0 | 900, 900 | 901, 901 | 900, 900 |
| 63 %, ch1 | 644, 645 | 645, 645 | 644, 645 |

Each level sits 0.12 LSB from a code edge, so a difference of 0.12 LSB between the model and
the transistors turns into a whole code. At 12 % the transistors' transfer and the model's part
by a few tenths of an LSB. At 63 % ch1 reads 644 at tt and ff_hot in the first frame after the
supply ramp (start at 23.3 µs), where the earlier two-frame levels deck read 645 in its second
frame (start at 91.3 µs): between the two the transistors' transfer moves by at least 0.12 LSB
at that level, which the model does not carry.

SNDR is set by noise. With the noise off the model reads 61.0 dB at ff_hot (61.5 dB at tt), close to quantisation alone.
The largest noise term is the charge frozen on X when X–Y opens: 228 µV at X, weighted by
(C2 + Cp)/C1 = 1.33 at the input, against 75 µV for C1's own input sample. The stretch of
59 dB is missed at every corner.

## 5. Runs outside CI

These runs took their parameters from one `make model-bench` run at each corner, made on the
same circuits before the run of sections 3 and 4 (its e_ref was +0.025 / +0.285 / +0.112 mV and
its e_gain −0.081 / −0.097 / −0.065 %). Their output is written to build/model/*.txt.

### 5.1 Linearity

`make model-linearity` converts a slow ramp with the noise off, 8 points an LSB from 2 LSB
below the range to 2 LSB above it, so each code edge is found within 1/16 LSB and DNL within
1/8 LSB. The worst INL and DNL over codes 1 to 1022 are given below.

| corner | INL (LSB) | DNL (LSB) |
|---|---|---|
| tt | +0.375 | +0.125 |
| ss_cold | −0.125 | +0.125 |
| ff_hot | +0.125 | +0.125 |

No code is missing. INL at tt is a slope of about 0.6 LSB over the range, from the measured
cycle terms; a figure of 0.125 LSB is at the ramp's resolution.

### 5.2 SNDR and code error against the OTA's gain

`make model-gain` scales the tt gain table so that its lowest level reads 66 to 80 dB, and
moves the cycle's terms by what the model's own gain gives, keeping the rest as measured. The
code errors are those of the specification's definition (mid-scale offset removed), noise off.

| lowest gain (dB) | SNDR (dB) | 12 % | 38 % | 63 % | 88 % |
|---|---|---|---|---|---|
| 66 | 56.69 | +1 | 0 | 0 | −1 |
| 68 | 56.68 | +1 | 0 | 0 | −1 |
| 70 | 56.78 | +1 | 0 | 0 | −1 |
| 72 | 56.85 | +1 | 0 | 0 | −1 |
| 74 | 56.91 | +1 | 0 | 0 | −1 |
| 76 | 56.95 | +1 | 0 | 0 | −1 |
| 78 | 56.95 | 0 | 0 | 0 | −1 |
| 80 | 56.85 | 0 | 0 | 0 | −1 |

SNDR stays above 56 dB over the whole sweep, so the OTA's gain is not what sets it. The 88 %
level reads −1 LSB at every gain, as the transistor run of the levels does at tt (900 against
901): the measured cycle terms alone use the level's 0.62 LSB of margin. Below 78 dB the 12 %
level reads +1 LSB as well. No level reaches 2 LSB.

### 5.3 Noise and capacitor size

`make model-noise` runs the ff_hot parameters with the noise off and on, and with every noise
term scaled as kT/C for C1-C3 of 1.0 and 1.5 pF (an estimate: the OTA's part is taken to scale
like the switches').

| case (ff_hot) | SNDR (dB) | sine | mains |
|---|---|---|---|
| noise off | 61.02 | 61.02 | 62.16 |
| noise on, 1.25 pF (as built) | 56.27 | 56.39 | 56.27 |
| noise on, 1.0 pF | 55.71 | 55.71 | 55.79 |
| noise on, 1.5 pF | 56.82 | 56.87 | 56.82 |

1.0 pF would miss the 56 dB row at ff_hot, and 1.5 pF alone does not reach the 59 dB stretch.

### 5.4 Mid-scale offset

With the parameters measured at each corner the model's mid-scale code is 512 (offset 0 LSB) at
tt, ss_cold and ff_hot, as is the transistor run's and conv's offset_lsb, all without mismatch.
conv's eight mismatch samples at tt read −12 to +8 LSB (OKERA datasheet, section 5.1). The OTA's
offset is not measured (its run has no mismatch, so Vos = 0). `make model-offset` sets Vos by
hand and moves the cycle's offset term by what the model's own loop gives: +2, +4 and +7 LSB for
0.5, 1 and 2 mV, that is 3.6 to 4.1 Vos in whole codes. The model's loop gives Vos on the first
sample and 2.67·Vos a cycle (the plan's 2·Vos, plus 2·Cp/C1·Vos from the X equaliser emptying Cp
between phases), about 3.7·Vos at mid-scale against the plan's 3·Vos.

## 6. Planted fault

tests/faults/cmpref_taps_swapped.patch exchanges the labels of the reference ladder's 3/8 and
5/8 taps in cmpref, a slip that leaves comparator hi at −Vref/4 and lo at +Vref/4, past the
redundancy's reach. Its `[[fault]]` entry expects spec:sndr to fail. On a patched copy at tt the
comparator run measured −250.0 and +250.0 mV, the model read 22.0 dB (sine), and the model
still agreed with the transistors (0 LSB: both read 128 at 12 % and 512 at 38 %). In the CI run
of sections 3 and 4, sign-off applied the patch and the row sndr failed, so the fault was
caught.
