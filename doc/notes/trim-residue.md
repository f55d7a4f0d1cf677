<!-- ------------------------------------------------------------------------
     trim-residue.md    what the production trim reads, and why
------------------------------------------------------------------------- -->
# Trim residue

## 1 The trim as built

A finished die brings out nothing but dout, so the trim's residue r(c) is the in-band noise plus
distortion of dout with the tester's -6 dBFS tone, against the tone. In simulation r(c) is
predicted by the first model in model/residue.py from transistor runs of the die at code c,
27 C and the corner's process and supply (benches/trim.py).

Each code runs conversion 0 of the macro twice, once with presets that step int1 by 360 and
100 mV and int2 by 200 and 300 mV (I, Q), and once with every preset negated. Each run holds the
integration 0.5 ns past its end and costs about 14 CPU seconds. The mean of the two signed errors
at 35 ns is the path's error. An offset moves a path the same way in both runs and drops out of
that mean. Half their difference is the offset, which is printed but not modelled. The line
through an integrator's two errors against step gives its gain error (slope) and dead zone (the
shortfall that is left at any step). The model runs the loop with both integrators falling short
by the gain error and stopping inside the dead zone, for 65,536 points at the prime bin 16649, at
two tone phases. r(c) is the mean of the two. Where an output stops inside the zone depends on
how it approached, which the model does not follow, so the stopping point is drawn uniformly from
one fixed sequence, the same for every die and code. Thermal noise stays off.

A code rings if a differential output moves back by more than 0.5 mV in the last 5 ns of
integration, or a single output moves more than 0.5 mV in the last 5 ns of the reset before it,
in either run. A code whose residue no decision needs (the guard above a candidate) runs with one
sign only.

The binary search follows the plan: the sign of r(c+1) - r(c), ties within the larger phase
scatter of the two codes going lower, one code of guard below a ringing code, and unusable codes
scored as the largest usable score plus 1 plus c. Its result is the knee of the curve. The code
used is two codes above the knee, as long as those codes are usable (section 3). Every corner
bench runs the trim afresh and prints code, knee_code, residue_db, the errors and offsets at the
code, and residue_untrimmed_db, the residue at code 0 (the code at power-up, read from one sign).

## 2 Readings that did not work

Runs at ss, 1.08 V, 27 C, in the order they were tried:

| Residue | What the search did | Why not kept |
|---|---|---|
| Error at 39.5 ns, 4096 points at bin 1039, dB of full scale | The two phases differed by up to 3 dB at codes 7 and 8, as much as one code's step, so the first comparison was a tie and the search went below code 7 | A code that low leaves int1 20 mV short |
| Same, 65,536 points at bin 16649 (computed on the same runs) | Knee at code 12 (r -71.2 dB, code 13 -71.3 dB) | Code 12 settles in 37.7 ns at ss, 1.08 V, 85 C, over the 35 ns row |
| Error at 35 ns, the settling row's instant | Code 12 at ss, 11 at tt and at ff, 1.32 V | Code 11 never settles to 1 mV at ff, 1.32 V, 85 C, and code 12 takes 31 ns |
| Same, at code 0 | r of -322 dB | With int1 and int2 60 mV short, the loop stopped converting and lost the tone with the noise. The residue is now read against the tone |
| Error at 35 ns against the value at 80 ns, static error left out | Knee at code 0 at ss | The slow codes are still moving at 80 ns, so their error reads small |
| One sign a code, the two paths of an integrator as one table of error against step | On the 20 samples, 8 of the first 15 were trimmed to codes 3 to 12 and missed the settling row | Offsets of up to 21 mV were read as distortion, and flattened the curve from code 7 |
| Both signs, the same table | Sample 6 was trimmed to code 9 (r -50.1 dB at code 7, -48.9 dB at code 8) | A relative error that changes from 22% at 100 mV to 4.8% at 360 mV (int1 of sample 6, code 7) reads as strong distortion |
| Both signs, each path's error in proportion to its output | Knee at code 5 at tt (r -37.2 dB, code 6 -28.6 dB) | The slow codes fall short by a nearly fixed distance at every step (tt, code 7: 22.9 mV at 360 mV, 20.6 mV at 100 mV), which is the dead zone. In proportion, that gave the 100 mV path three times the 360 mV path's error and an I/Q imbalance that no die has |
| Both signs, gain error and dead zone, every output stopping at the zone's far edge | Knee at code 7 at tt (r -39.9 dB, code 8 -40.1 dB), code 9 used | With the stop at the edge, r rises in steps as the zone widens, and goes back by up to 1.3 dB between steps (8 to 12 mV: -44.8, -44.7, -43.7 dB). The search took such a step for a tie |

The residue is blind to the settling row. The in-band noise of the loop moves by less than
0.5 dB for relative errors below about 2%, while the row asks for 1 mV on 300 mV. From code 12 to
15 at ss, 1.08 V, 27 C, r lies within about 1 dB while the settling time at 85 C goes from 37.7 ns
to 14.3 ns. The plan expected r to keep falling as the dead zone narrowed, up to the first ringing
code. The curve is flat instead, and ties go lower, so the search stops at the lowest code of the
flat part. That code settles at 27 C and misses at 85 C.

## 3 Speed margin

The code is therefore taken two codes above the knee, within the usable codes. make trim, run
while the trim was built, gave the knees and codes below, beside the lowest code that settles
in 35 ns at each corner's temperature on the nominal die (settle runs of the reference step):

| Corner | Knee at 27 C | Code used | Lowest code that settles |
|---|---|---|---|
| tt, 1.2 V | 11 | 13 | 11 (22.5 ns at 27 C) |
| ss, 1.08 V | 14 | 15 | 13 (26.1 ns at 85 C; 12 takes 37.7 ns) |
| ff, 1.32 V | 12 | 14 | 12 (31 ns at 85 C; 11 never settles) |

Earlier models of the residue put the knee at ss at 12 or 13, and the same die's knee moved
between 12 and 13 between two runs whose netlists differed only in the layout of their text,
because r(12) and r(13) differ by about the phase scatter. The margin keeps that from reaching
the rows. At ss it saturates, and 19 of the 20 mismatch samples are trimmed to code 15.

## 4 Low-voltage yield

make mc, run while the trim was built (settle bench at ss, 1.08 V, 20 fixed-seed samples, each
trimmed at 27 C and stepped at -20 C and 85 C), gave 19 of 20, the 0.95 that the row asks. Nineteen
samples were trimmed to code 15 and settle in 11.6 to 28.1 ns at both temperatures. Sample 7 was
trimmed to code 14 and takes 38.7 ns at -20 C and does not settle at 85 C, ringing by 1.2 and
2.0 mV. Its residue was -67.1 dB at code 12 and -63.4 and -63.2 dB at codes 13 and 14, because
at those codes int1's error line stands at +0.7 mV at zero step (an overshoot at small steps,
which the model takes as a negative dead zone), so the search stopped at 12 and the margin took it to 14. At the
fixed code 14, before the trim, samples 6 and 7 missed. Sample 6 is now trimmed to 15 and passes.
The CI run of commit 1b572b8 gave the same 19 of 20, with the same codes and figures.

## 5 Same die in two runs

Two runs of the trim's settle deck at code 14 with the same mismatch header (ss, seed 2), in two
separate folders on the schematic netlist, wrote identical tables (MD5
56c68d367b4ace5a1474b9c1e7c01693). Two runs of the settle bench over the 20 samples through
signoff, on the netlist that sign-off writes and with the same deck, wrote identical tables for
samples 2, 4 and 7 at codes 12, 13 and 14 (the runs compared). The settle bench relies on this
when it trims a sample at 27 C and steps it at -20 C and 85 C in later runs.
