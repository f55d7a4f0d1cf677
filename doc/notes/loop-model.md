<!-- ------------------------------------------------------------------------
     loop-model.md    the loop model and where its parameters come from
------------------------------------------------------------------------- -->
# Loop model

## 1 Equations

model/modulator.py runs the loop one clock at a time in volts, with the multiplication by j made
as the circuit makes it: by swapping pairs A and B between the I and Q amplifiers. Each pair
keeps a charge. In swap state s the amplifier of path p holds pair P(s, p) with polarity
sigma(s, p), and its output aims at

    x = (sigma q[P] + Cs[p] w - Cd[p] r) / Ci[P]

where w is the sampled input (U for int1, -X1 for int2), r the DAC's reference (FS V for int1,
j FS V for int2, FS = 0.4 V) and Cs, Cd and Ci the sampling, DAC and integrating capacitors of
that path and pair. The output lands short of x by the measured settling error at the step |x|,
since every output leaves vocm in reset, and never passes vocm the wrong way. The pair then keeps
sigma Ci[P] times the landed output, so the shortfall is lost, as in the circuit. With equal
capacitors, Cs/Ci = 1/3 in int1 and 1/2 in int2, this is the loop of the datasheet's section 2
exactly: a unit test checks its bits against model/loop.py.

The comparator decides on X2 plus its offset. Thermal noise is a Gaussian draw per clock and path
added to each integrator's sampled input. A capacitance difference between the pairs changes the
gain every other clock and lands the tone's image at bin 63 (a halved pair B gives 34 dB SNDR in
the ideal loop), and one between the paths lands it at bin 191.

## 2 Parameters

The model bench (benches/loop_model.py, bench model) trims the die at 27 C and then takes every
parameter from runs of the netlist that signoff gives, at the corner's temperature and supply:

| Parameter | Source |
|---|---|
| Cs, Cd, Ci per path and pair | .ac run of cint_net and refdac (design note "Block parameters of the model") |
| Settling error against step | conversion 0 of the macro at the code, two step sets and both signs |
| Dead zone | offset of the straight line through the four settling points, not below 0 |
| Comparator offset | strobed ramp on the StrongARM |
| Input noise of int1 | kT/C of the sampling and DAC pairs, reset and amplifier noise from .noise (estimate) |
| Input noise of int2 | kT/C of its sampling and DAC pairs |

The settling runs step each integrator by 100, 200, 300 and 360 mV, one size per path and run, in
swap state 0. Each error is read at 40 ns, where integration ends and int2 and the comparator take
their values, against the output that the measured capacitors give. The first version read it
against the nominal ratios 1/3 and 1/2. The kit's MIM edges make the ratio 0.15% larger than that,
so every output seemed to overshoot by 0.1 to 0.4 mV, and the dead zone came out below zero. The
mean of the two signs' errors leaves offsets out, as in the trim (design note "Trim residue").
Where an output stops inside the dead zone is drawn uniformly per clock from a fixed seed.

The untrimmed figure runs the same extraction at code 0 and takes the trimmed code's noise. Code 0
leaves int1 short by about 95 mV at every step at tt, far beyond any noise.

## 3 Figures

sndr_db is the lowest of six tone phases spread over a quarter turn. A quarter turn of the input
leaves the loop unchanged, so a full turn would repeat each phase. The tone is at the prime bin
16649 of 65,536 points, and the 4-term Blackman-Harris spectrum takes the tone as its bin +- 4
and sums the noise over fs/4 +- 78 kHz. At bin 16640 (65 N/256) the record is periodic, and the
ideal loop's SNDR moves by more than twice as much with phase, which a unit test checks.

failing_share counts the 256-point records with random tone phases and start states whose SNDR
misses 38 dB, over 256 records. The ideal loop misses in about 17% of them, which is why each
corner's 256-point transistor record is one draw (review finding R17).

For the agreement row the modulator bench runs the same extraction beside its deck, with thermal
noise off, and compares its record's noise plus distortion over bins 32 to 96 with the mean over
64 model records of random start states on its own stimulus. It prints the model's spread (the
standard deviation of those 64 values) beside agree_db.

The model bench of the CI run of commit 02078dc printed the figures below at the trimmed codes.
The noise in band is both paths' share of input_noise_v2 in fs/64.

| Corner | Code | SNDR (dB) | SNDR at code 0 (dB) | Failing share | Noise in band (V2) |
|---|---|---|---|---|---|
| tt | 13 | 60.56 | 15.17 | 0.234 | 2.61e-8 |
| ss_cold | 15 | 61.38 | 26.08 | 0.199 | 2.12e-8 |
| ss_hot | 15 | 60.19 | 17.33 | 0.207 | 2.93e-8 |
| ff_hot | 14 | 59.70 | 2.13 | 0.211 | 3.47e-8 |

In the same run the modulator bench's agreement came out at 0.08 dB at tt (record -15.53 dB,
model -15.45 +- 0.82 dB), 0.63 dB at ss_cold (record -16.23 dB, model -15.60 +- 0.79 dB), 1.06
dB at ss_hot (record -16.41 dB, model -15.35 +- 0.86 dB) and 0.07 dB at ff_hot (record -15.37
dB, model -15.43 +- 0.92 dB), against the row's 2.5 dB.

## 4 Limits of the model

The model does not follow how an output approaches its final value, the hold phase (design note
"Ring amplifier in hold"), int2's common-mode error or int2's amplifier noise. The settling table
is taken in swap state 0 alone and shared by both paths. The noise terms from .noise are an
estimate at one operating point, and they set the model's SNDR: without them the loop lands at
67.1 dB to 68.9 dB at every corner, with them near 60 dB. The 64 dB stretch row then needs less
reset noise on the ring amplifier's input capacitor, which is the largest term (design note
"Block parameters of the model").
