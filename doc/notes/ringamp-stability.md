<!-- ------------------------------------------------------------------------
     ringamp-stability.md    ring amplifier design, trim code and open rows
------------------------------------------------------------------------- -->
# Ring amplifier

## 1 Design

Each half of the amplifier is a diode-loaded first inverter (gain near 3), a second
inverter whose drains are split by the dead-zone transmission gate, and a small output
inverter. Stages 1 and 2 use the same length (0.18 um), so the level at which reset
auto-zeroes stage 1 is also the level at which stage 2 and the output stage balance. In a DC
sweep of one half at code 14 the two differ by 2.8 to 4.5 mV over the four corners. Reset never closes the
three inverters into a loop (see the note on the reset). The CMFB senses the outputs through
50 fF and feeds both first gates through 20 fF. Each amplifier decouples vocm with 400 fF.

The amplifier has 31 MOS devices (14 per half, a shared output-stage header and footer, and
the cmx reset switch), 7 MIM capacitors and 5 wire loads. int1 and int2 use the same
amplifier, with no parameter.

## 2 Trim code

The dead zone follows the current of stage 2 times the resistance of the gate, so at one
code it moves with corner. A DC and AC analysis of one half at its balance point (the loop
broken at the output, beta 0.44, 0.4 pF) was used to choose the gate's length and the code. The table below gives the unity-gain frequency and phase margin at
code 14 for the final sizes.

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

### 2.1 What failed on the way

| Design | Corner, code | What the step deck showed | Cause | Change |
|---|---|---|---|---|
| stages at L = 0.5 um, diode loads at 1 um, gate 0.3u/0.13u | ss, 1.08 V, 85 C, code 8 | limit cycle of about 20 mV, period near 4 ns, through integration and hold | too much loop gain for the slow inner stages at 85 C | shorter stages, weaker gate |
| stages at L = 0.13 um, gate 0.15u/0.5u | ff, 1.32 V, 85 C, code 13 | slow tail, 2 to 4 mV left at 35 ns, finals 3% short | stage 2 gain near 3 at ff, 85 C | stages at 0.18 um |
| stage 1 at 0.75u/1.5u | tt, code 14 | 0.79 mW for eight amplifiers | stage 1's current at its trip point | stage 1 at 0.5u/1u |

## 3 Results at code 14

The table below gives the worst figures of benches/ringamp_step.sp over four conversions
(steps of 100 to 360 mV in both directions), against a companion run with every phase four
times longer. Settling is the time after which the output stays within 1 mV of the
companion's final value, ringing the largest deviation from it in 35 to 40 ns, reset the
largest movement of a single output in the last 5 ns of reset, and the common mode is taken
at 35 ns against vocm.

| Corner | Block | Settling (ns) | First step (ns) | Ringing (mV) | Reset (mV) | Common mode (mV) | Outputs at 35 ns (V) | Steps missed |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | int1 | 17.3 | 17.3 | 0.06 | 0.32 | 4.8 | 0.086 to 0.451 | 0 of 8 |
| | int2 | 10.2 | 9.9 | 0.38 | 0.32 | 13.3 | 0.080 to 0.431 | 0 of 8 |
| ss, 1.08 V, -20 C | int1 | 40 | 20.9 | 1.13 | 0.11 | 5.1 | 0.060 to 0.424 | 4 of 8 |
| | int2 | 40 | 21.3 | 11.0 | 0.11 | 15.2 | 0.053 to 0.395 | 6 of 8 |
| ss, 1.08 V, 85 C | int1 | 38.5 | 38.5 | 1.90 | 0.25 | 8.0 | 0.063 to 0.428 | 1 of 8 |
| | int2 | 40 | 21.1 | 6.9 | 0.25 | 7.9 | 0.061 to 0.410 | 6 of 8 |
| ff, 1.32 V, 85 C | int1 | 28.3 | 28.3 | 0.38 | 0.17 | 4.1 | 0.110 to 0.469 | 0 of 8 |
| | int2 | 40 | 21.1 | 6.5 | 0.17 | 17.3 | 0.105 to 0.447 | 6 of 8 |

The first conversion starts from empty pairs, so its steps (int1 300 and 360 mV, int2 300
and 150 mV) are the clean reference steps: every one settles within 35 ns except int1's
360 mV step at ss, 1.08 V, 85 C (38.5 ns). The later conversions start from pairs written in
hold, and the misses there come from the hold phase (see the note on hold). The reset
movement is below 0.35 mV everywhere and no limit cycle appears in reset at any corner. The
output common mode stays within 18 mV of vocm, and both outputs stay between 50 mV and
0.47 V.

## 4 Crossed corners

The same deck was run once at crossings of the ranges that the four locked corners leave out,
all at code 14. The table below gives the worst figures of int1 and int2 (settling in ns,
ringing in mV), the largest reset movement and common mode of either, and the steps missed out
of eight per integrator.

| Case | int1 settling, ringing | int2 settling, ringing | Reset (mV) | Common mode (mV) | Missed int1, int2 | Verdict |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C, bcs passives | 40, 1.16 | 40, 15.2 | 0.20 | 21.3 | 2, 6 | miss |
| ff, 1.08 V, 85 C, typical passives | 24.7, 0.23 | 40, 5.5 | 0.17 | 13.3 | 0, 6 | miss (int2) |
| ss, 1.32 V, 27 C | 27.1, 0.26 | 19.6, 0.66 | 0.36 | 11.4 | 0, 3 | miss (int2 ringing) |
| ff, 1.08 V, -20 C, bcs passives | 13.8, 0.17 | 12.4, 0.86 | 0.34 | 18.7 | 0, 2 | miss (int2 ringing) |
| sf, 1.08 V, 27 C | 25.1, 0.04 | 40, 2.7 | 0.25 | 9.6 | 0, 4 | miss (int2) |
| sf, 1.32 V, 27 C | 34.0, 0.91 | 40, 2.3 | 0.28 | 9.1 | 5, 6 | miss |
| fs, 1.08 V, 27 C | 19.5, 0.03 | 13.9, 0.80 | 0.34 | 16.7 | 0, 3 | miss (int2 ringing) |
| fs, 1.32 V, 27 C | 13.4, 0.03 | 7.8, 0.14 | 0.36 | 16.2 | 0, 0 | pass |
| tt, 1.08 V, 27 C | 19.3, 0.10 | 12.9, 0.47 | 0.29 | 13.3 | 0, 0 | pass |
| tt, 1.32 V, 27 C | 18.9, 0.06 | 12.3, 0.15 | 0.33 | 13.2 | 0, 0 | pass |

Reset moves less than 0.4 mV in every case and no limit cycle appears in reset. int1 settles
everywhere except at ss, 1.08 V, -20 C with fast passives (like the locked ss, 1.08 V, -20 C)
and at sf, 1.32 V, where its ringing reaches 0.9 mV. int2's misses are the hold problem of the
locked corners. No case was mended separately, because every miss has the one cause.

## 5 Power

The step deck gives the integrators a supply of their own. Over two conversions at tt,
1.2 V, 27 C the four ring amplifiers of int1 and int2, with their drivers and the DAC delay
gates, drew 338 uW, so the eight amplifiers take about 0.68 mW. A DC operating point of one
half at its balance point gives 14 uA in stage 1, 20 uA in stage 2 and 0.2 uA in the output
stage, 82 uW per amplifier. At ff, 1.32 V, 85 C the same four amplifiers drew 889 uW.

## 6 Rows still open

The settling and ringing rows miss at the slow and fast corners in the conversions that
start from a pair written in hold, int2 worst. The cause and the attempts are in the note on
hold. int1's 360 mV step at ss, 1.08 V, 85 C settles in 38.5 ns; its 300 mV step settles in
31.9 ns.

## 7 Step deck

benches/ringamp_step.sp holds int1 and int2 as cint1 and cint2, int2 on int1's outputs and the
two comparators on int2, with the controller's phases from sources with 50 ps edges through
the top level's kit buffers. It runs four conversions twice, once with the controller's
timing and once with every phase four times longer, and prints one line per conversion and
path. Its header comment says how to run it from a run folder. One corner takes 176 to 265 CPU
seconds on one thread for both runs (ngspice 45, KLU off, reltol 1e-4).

