<!-- ------------------------------------------------------------------------
     ringamp-stability.md    ring amplifier design, trim code and open rows
------------------------------------------------------------------------- -->
# Ring amplifier

## 1 Design

Each half of the amplifier is a diode-loaded first inverter (gain near 3), a second inverter
whose drains are split by the dead-zone transmission gate, and a small output inverter. Stages
1 and 2 use the same length (0.18 um), so the level at which reset auto-zeroes stage 1 is also
the level at which stage 2 and the output stage balance. In a DC sweep of one half at code 14
the two differ by 2.8 to 4.5 mV over the four corners. Reset never closes the three inverters
into a loop (see the note on the reset). The CMFB senses the outputs through 50 fF and feeds
both first gates through 20 fF. Each amplifier decouples vocm with 600 fF. That is 400 um2 of
MIM per amplifier, 3,200 um2 for the eight, nearly as much as the integrating array. A vocm tap
with a lower source resistance than the ladder's 10 kohm would save most of it.

The amplifier has 31 MOS devices (14 per half, a shared output-stage header and footer, and the
cmx reset switch), 7 MIM capacitors and 5 wire loads. int1 and int2 use the same amplifier,
with no parameter. The plan asks for int2's amplifier as a scaled copy (0.55 to 0.6 of the
widths) that keeps beta times gm over load equal to int1's. That copy is not built yet: a
first attempt at it was stopped unfinished, with no figure. Equalising the ratio by loading
int2's outputs instead (attempts 1, 2 and 6 in the note on hold) slowed int2's steps at 85 C
without curing its hold, and was not kept. int2 on the same amplifier meets the
settling, ringing and reset rows at the four locked corners (CI run of commit 9cc4615).

## 2 Trim code

The dead zone follows the current of stage 2 times the resistance of the gate, so at one code
it moves with corner. A DC and AC analysis of one half at its balance point (the loop broken at
the output, beta 0.44, 0.4 pF) was used to choose the gate's length and the code. The table
below gives the unity-gain frequency and phase margin at code 14 for the final sizes.

| Corner | Unity gain (MHz) | Phase margin (deg) | Loop gain at 100 kHz |
|---|---|---|---|
| tt, 1.2 V, 27 C | 72 | 65 | 144 |
| ss, 1.08 V, -20 C | 25 | 63 | 52 |
| ss, 1.08 V, 85 C | 30 | 69 | 59 |
| ff, 1.32 V, 85 C | 30 | 86 | 55 |

With the first sizes (gate at L = 0.13 um, stages at 0.5 um) the transconductance at balance
spread 70 to 1 over the four corners at code 8. With the gate at L = 0.33 um and the stages at
0.18 um the unity-gain frequency spreads about 3 to 1 from code 13 up, because near the top of
the ladder the gate's drive, like the output stage's, follows vdd less two thresholds. Code 14
is the lowest code at which ss, 1.08 V, -20 C reaches 25 MHz. It leaves code 15 for dies that
come out slow and the codes below it for dies that ring.

The step deck agrees on the ends of that range. At code 15 int1 settles every step at ss,
1.08 V, 85 C (31.9 ns at worst, ringing 0.28 mV) and misses two at -20 C (ringing 1.6 mV); at
code 12 every step of int1 and int2 misses at ff, 1.32 V, 85 C (the loop is too slow, 3.4 mV
left at 35 ns). int2's misses in the later conversions stay at both codes.

### 2.1 What failed on the way

| Design | Corner, code | What the step deck showed | Cause | Change |
|---|---|---|---|---|
| stages at L = 0.5 um, diode loads at 1 um, gate 0.3u/0.13u | ss, 1.08 V, 85 C, code 8 | limit cycle of 20 to 40 mV, period near 4 ns, through integration and hold | too much loop gain for the slow inner stages at 85 C | shorter stages, weaker gate |
| stages at L = 0.13 um, gate 0.15u/0.5u | ff, 1.32 V, 85 C, code 13 | slow tail, 2 to 4 mV left at 35 ns, finals 3% short | stage 2 gain near 3 at ff, 85 C | stages at 0.18 um |
| stage 1 at 0.75u/1.5u | tt, code 14 | 0.79 mW for eight amplifiers | stage 1's current at its trip point | stage 1 at 0.5u/1u |

## 3 Results at code 14

The table below gives the worst figures of benches/ringamp_step.sp (circuits of commit 18176a0)
over four conversions (steps of 100 to 360 mV in both directions), against a companion run with
every phase four times longer. Settling is the time after which the output stays within 1 mV of
the companion's final value, ringing the largest deviation from it in 35 to 40 ns, reset the
largest movement of a single output in the last 5 ns of reset, and the common mode is taken at
35 ns against vocm.

| Corner | Block | Settling (ns) | First step (ns) | Ringing (mV) | Reset (mV) | Common mode (mV) | Outputs at 35 ns (V) | Steps missed |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | int1 | 17.3 | 17.3 | 0.05 | 0.23 | 4.4 | 0.086 to 0.451 | 0 of 8 |
| | int2 | 10.4 | 9.9 | 0.38 | 0.23 | 13.2 | 0.079 to 0.430 | 0 of 8 |
| ss, 1.08 V, -20 C | int1 | 40 | 20.9 | 1.13 | 0.06 | 4.6 | 0.060 to 0.423 | 4 of 8 |
| | int2 | 40 | 21.3 | 11.1 | 0.06 | 15.9 | 0.053 to 0.394 | 6 of 8 |
| ss, 1.08 V, 85 C | int1 | 38.5 | 38.5 | 1.90 | 0.17 | 7.4 | 0.063 to 0.427 | 1 of 8 |
| | int2 | 40 | 21.1 | 6.9 | 0.17 | 8.0 | 0.061 to 0.410 | 6 of 8 |
| ff, 1.32 V, 85 C | int1 | 28.5 | 28.3 | 0.44 | 0.11 | 3.9 | 0.110 to 0.468 | 0 of 8 |
| | int2 | 40 | 21.1 | 6.5 | 0.11 | 17.9 | 0.104 to 0.446 | 6 of 8 |

The first conversion starts from empty pairs, so its steps (int1 300 and 360 mV, int2 300 and
150 mV) are the clean reference steps: every one settles within 35 ns except int1's 360 mV step
at ss, 1.08 V, 85 C (38.5 ns); the same step in the other direction in the fourth conversion
settles there in 32.7 ns. At ss, 1.08 V, -20 C int1's 360 mV steps settle in 14.7 and 12.5 ns.
The later conversions start from pairs written in hold, and the misses there come from the hold
phase (see the note on hold); at ss, 1.08 V, -20 C three of int1's four misses are ringing of
0.67 to 0.73 mV, which settles within 1 mV. Every integration starts with both outputs within
0.01 mV of vocm. The reset movement is below 0.25 mV everywhere and no limit cycle appears in
reset at any corner. The output common mode stays within 18 mV of vocm, and both outputs stay
between 53 mV and 0.47 V.

## 4 Crossed corners

The same deck was run once at crossings of the ranges that the four locked corners leave out,
all at code 14 with the circuits of commit 18176a0. The table below gives the worst figures of
int1 and int2 (settling in ns, ringing in mV), the largest reset movement and common mode of
either, and the steps missed out of eight per integrator.

| Case | int1 settling, ringing | int2 settling, ringing | Reset (mV) | Common mode (mV) | Missed int1, int2 | Verdict |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C, bcs passives | 40, 1.15 | 40, 16.6 | 0.14 | 21.4 | 2, 6 | miss |
| ff, 1.08 V, 85 C, typical passives | 24.7, 0.24 | 40, 5.5 | 0.11 | 13.7 | 0, 6 | miss (int2) |
| ss, 1.32 V, 27 C | 27.1, 0.26 | 19.6, 0.67 | 0.26 | 11.2 | 0, 3 | miss (int2 ringing) |
| ff, 1.08 V, -20 C, bcs passives | 13.8, 0.16 | 12.4, 0.85 | 0.26 | 18.3 | 0, 2 | miss (int2 ringing) |
| sf, 1.08 V, 27 C | 25.0, 0.03 | 40, 2.7 | 0.18 | 9.5 | 0, 4 | miss (int2) |
| sf, 1.32 V, 27 C | 34.2, 0.91 | 40, 2.3 | 0.19 | 8.9 | 5, 6 | miss |
| fs, 1.08 V, 27 C | 19.5, 0.03 | 13.9, 0.83 | 0.25 | 16.6 | 0, 3 | miss (int2 ringing) |
| fs, 1.32 V, 27 C | 13.4, 0.02 | 8.0, 0.13 | 0.26 | 16.2 | 0, 0 | pass |
| tt, 1.08 V, 27 C | 19.3, 0.10 | 12.9, 0.48 | 0.21 | 13.1 | 0, 0 | pass |
| tt, 1.32 V, 27 C | 18.9, 0.04 | 12.3, 0.14 | 0.23 | 13.1 | 0, 0 | pass |

Reset moves less than 0.3 mV in every case and no limit cycle appears in reset. The common mode
stays within 20 mV of vocm except in int2 at ss, 1.08 V, -20 C with fast passives (21.4 mV).
int1 settles everywhere except at ss, 1.08 V, -20 C with fast passives (like the locked ss,
1.08 V, -20 C) and at sf, 1.32 V, where its ringing reaches 0.9 mV. int2's misses are the hold
problem of the locked corners. No case was mended separately, because every miss has the one
cause.

## 5 Power

The step deck gives the integrators a supply of their own. Over two conversions at tt,
1.2 V, 27 C the four ring amplifiers of int1 and int2, with their drivers and the DAC delay
gates, drew 338 uW, so the eight amplifiers take about 0.68 mW. A DC operating point of one
half at its balance point gives 14 uA in stage 1, 20 uA in stage 2 and 0.2 uA in the output
stage, 82 uW per amplifier. At ff, 1.32 V, 85 C the same four amplifiers drew 889 uW.

## 6 Start-up

A start-up variant of the step deck ramps both supplies from 0 to vdd in 0.2 us with the phases
running, holds the bits at dI = dQ = 0 and gives int1 the input that cancels its DAC charge, so
int1 stays near zero and int2's state cycles up to 0.28 V. It runs 22 conversions. A conversion
counts as settled when no output moves by more than 0.5 mV in its last 5 ns of reset and vtgn,
vtgp and vocm at 95 ns lie within 1 mV of their values in the last conversion. The table below
gives the time from the end of the ramp after which every conversion is settled.

| Corner | Code | Settled after (us) | CPU (s) |
|---|---|---|---|
| ss, 1.08 V, -20 C | 0 | 1.32 | 470 |
| ss, 1.08 V, -20 C | 14 | 1.12 | 526 |
| tt, 1.2 V, 27 C | 14 | 1.42 | 424 |
| ff, 1.32 V, 85 C | 14 | 1.62 | 462 |
| ff, 1.32 V, 85 C | 0 | 0.82 | 434 |

Every case is settled within 2 us. What sets the time is the output common mode, which settles
over many conversions, and with it the charge that each reset puts on vocm. With 400 fF of
decoupling per amplifier the tt case had not settled at 2 us (see the note on the reset).

## 7 The rows and the hold phase

The CI run of commit 9cc4615 met the settling, ringing, reset-ringing and start-up rows at all
four locked corners at code 14, with the settle bench of the project (benches/settle.py). The
two benches judge different things. The settle bench holds only the measured integration four
times longer, so its final is the value that the same conversion settles to from the same
history, hold included, as the settling row asks. The step deck above compares every conversion
with a companion run in which every phase, hold included, lasts four times longer, so a value
that hold carries into the next conversion counts against the step there. Its misses are the
error of the value held when a pair opens (2 to 13 mV in int2 at ss, 1.08 V, -20 C), not a
step that fails to settle. That error is not a row of the specification; it stays open as the
project's own item ringamp_hold in signoff/pending, with the attempts in the note on hold.
The 360 mV step of int1 at ss, 1.08 V, 85 C settles in 38.5 ns in the step deck; the settle
bench's own peak steps are printed as settle_360mv_int1_ns and settle_360mv_int2_ns.

## 8 Change-over

The settle bench prints the change-over excursion (changeover_mv, review finding R3): how far
each output leaves the span between its levels before and after its pairs open. In the CI run
of commit f361f6c it read 94 to 145 mV for int1 and 171 to 278 mV for int2 over the four
corners, against 50 to 87 mV with the first-cut amplifier. At tt int2's low output went from
82 mV to -139 mV within 0.4 ns of the pairs opening and reached vocm within 5 ns. An output
below ground is a capacitive kick, not an amplifier driving to a rail, which points to the pair
switches' charge landing on an output that has just lost its pair, in the one gate delay before
reset holds it; that reading has not been tested by a run of its own. It is not the sustained
railing that R3 found, and no row reads it. If the reading holds, the same charge also reaches
the pair that opens, and is part of the hold error (note on hold) and of int2's common mode
(note "Common mode of int2").

## 9 Step deck

benches/ringamp_step.sp holds int1 and int2 as cint1 and cint2, int2 on int1's outputs and the
two comparators on int2, with the controller's phases from sources with 50 ps edges through the
top level's kit buffers. It runs four conversions twice, once with the controller's timing and
once with every phase four times longer, and prints one line per conversion and path. Its
header comment says how to run it from a run folder. One corner takes 211 to 303 CPU seconds on
one thread for both runs (ngspice 45, reltol 1e-4).

