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
used is three codes above the knee, as long as those codes are usable (section 3). Every corner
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

The code is taken three codes above the knee, within the usable codes. make trim on commit
252cac8's netlist with this margin gave the knees and codes below, beside the lowest code that
settles in 35 ns at each corner's temperature on the nominal die (settle runs of the reference
step, made while the trim was built):

| Corner | Knee at 27 C | Code used | Lowest code that settles |
|---|---|---|---|
| tt, 1.2 V | 11 | 14 | 11 (22.5 ns at 27 C) |
| ss, 1.08 V | 14 | 15 | 13 (26.1 ns at 85 C; 12 takes 37.7 ns) |
| ff, 1.32 V | 12 | 15 | 12 (31 ns at 85 C; 11 never settles) |

The margin was two codes until the review of the landed design, and the yield row then passed at
exactly 19 of 20 on the locked draw and on a second one, each failing die trimmed below code 15.
The table below shows why. It was made by a sweep of the locked draw (ss, 1.08 V, samples 1 to
20) and the nominal die on commit 252cac8's netlist, which ran the trim's decks at codes 7 to 15
and the settle bench's reference step at codes 12 to 15, at -20 C and 85 C, on each die. Each
cell gives the settling time at -20 C and at 85 C in ns, "none" where the step does not settle
within the 40 ns phase, in bold where it misses 35 ns. The knee is the search's at three
readings of the residue (section 6). `make codes` now runs the same decks through
benches/code_sweep.py, and on the nominal die it gave the same knee and the settling times of the
last row to 0.05 ns.

| Die | Knee (35, 30, 25 ns) | Code 12 | Code 13 | Code 14 | Code 15 |
|---|---|---|---|---|---|
| 1 | 13, 13, 14 | **none / none** | 21.1 / 32.8 | 16.9 / 22.2 | 16.6 / 16.0 |
| 2 | 14, 14, 15 | **34.5 / none** | 21.7 / 31.0 | 17.9 / 21.5 | 20.1 / 15.7 |
| 3 | 14, 15, 15 | **none / none** | 31.4 / 26.3 | 19.3 / 18.0 | 18.3 / 12.9 |
| 4 | 13, 14, 13 | **37.5 / none** | 17.5 / 28.4 | 18.2 / 20.4 | 17.5 / 15.4 |
| 5 | 15, 15, 15 | **35.6 / 32.4** | 28.3 / 20.6 | 22.4 / 14.3 | 23.5 / 11.6 |
| 6 | 14, 15, 15 | **none / none** | **31.0 / none** | **35.5 / 35.1** | 28.1 / 22.9 |
| 7 | 12, 12, 12 | **none / none** | **none / none** | **38.7 / none** | 20.3 / 29.3 |
| 8 | 13, 13, 13 | **none / none** | **31.9 / none** | 16.4 / 29.0 | 17.2 / 20.8 |
| 9 | 13, 14, 14 | **21.6 / none** | 18.8 / 29.3 | 19.6 / 20.7 | 23.3 / 15.3 |
| 10 | 14, 13, 13 | **none / none** | 22.4 / 31.2 | 18.6 / 22.0 | 18.2 / 16.3 |
| 11 | 15, 15, 12 | **none / none** | **27.0 / none** | 17.0 / 27.7 | 19.8 / 19.6 |
| 12 | 14, 14, 15 | **none / none** | 24.0 / 32.8 | 22.0 / 22.8 | 19.5 / 16.6 |
| 13 | 13, 13, 13 | **none / none** | **14.8 / none** | 20.1 / 29.9 | 18.1 / 21.0 |
| 14 | 14, 14, 15 | **24.0 / none** | **12.1 / 35.3** | 17.6 / 24.3 | 16.8 / 17.6 |
| 15 | 14, 15, 14 | **none / none** | **28.8 / 37.3** | 20.9 / 26.7 | 19.7 / 19.7 |
| 16 | 13, 14, 14 | **37.9 / 37.7** | 19.4 / 26.0 | 16.8 / 18.7 | 19.9 / 14.2 |
| 17 | 15, 15, 12 | **none / none** | **none / none** | 23.2 / 27.9 | 16.8 / 20.1 |
| 18 | 14, 15, 11 | **none / 34.2** | 18.8 / 23.9 | 21.0 / 17.5 | 19.0 / 13.5 |
| 19 | 15, 14, 14 | **none / none** | 18.1 / 30.7 | 17.4 / 21.9 | 16.0 / 16.4 |
| 20 | 14, 13, 13 | **none / none** | **27.6 / none** | 29.5 / 28.7 | 24.1 / 20.3 |
| nominal | 14, 14, 15 | **30.5 / 37.7** | 17.5 / 26.1 | 17.0 / 18.8 | 18.7 / 14.3 |

The knee read at 35 ns lies anywhere from 12 to 15, with no relation to the code that a die
needs. Code 13 misses on 9 of the 21 dies and code 14 on 2 (samples 6 and 7), while code 15
settles on all of them, the slowest in 29.3 ns (sample 7 at 85 C). Sample 7 has the lowest knee
(12) and needs code 15, three codes above it, so three codes of margin are taken. At ss the
margin then saturates, and every die of the locked draw is trimmed to code 15. At tt the code moves from
13 to 14 and at ff, 1.32 V from 14 to 15. Both are usable at 27 C, and the corner benches judge
them at their temperatures.

## 4 Low-voltage yield

`make mc` runs the settle bench at ss, 1.08 V on the locked draw and on two more (`--seed 1` and
`--seed 2`), each sample trimmed at 27 C and stepped at -20 C and 85 C in the same run. The two
further draws were not looked at while the margin was chosen. The table below was written by
benches/mc_table.py from the three draws of `make mc` with the trim of commit a0a1a11,
samples numbered as sign-off numbers them (10001 on for `--seed 1`, 20001 on for
`--seed 2`).

| Draw | Sample | Code | Knee | Settling at -20 C (ns) | Settling at 85 C (ns) | Passes |
|---|---|---|---|---|---|---|
| draw0 | 1 | 15 | 13 | 16.6 | 16.0 | yes |
| draw0 | 2 | 15 | 14 | 20.1 | 15.7 | yes |
| draw0 | 3 | 15 | 14 | 18.3 | 12.9 | yes |
| draw0 | 4 | 15 | 13 | 17.5 | 15.4 | yes |
| draw0 | 5 | 15 | 15 | 23.5 | 11.6 | yes |
| draw0 | 6 | 15 | 14 | 28.1 | 22.9 | yes |
| draw0 | 7 | 15 | 12 | 20.3 | 29.3 | yes |
| draw0 | 8 | 15 | 13 | 17.2 | 20.8 | yes |
| draw0 | 9 | 15 | 13 | 23.3 | 15.3 | yes |
| draw0 | 10 | 15 | 14 | 18.2 | 16.3 | yes |
| draw0 | 11 | 15 | 15 | 19.8 | 19.6 | yes |
| draw0 | 12 | 15 | 14 | 19.5 | 16.6 | yes |
| draw0 | 13 | 15 | 13 | 18.1 | 21.0 | yes |
| draw0 | 14 | 15 | 14 | 16.8 | 17.6 | yes |
| draw0 | 15 | 15 | 14 | 19.7 | 19.7 | yes |
| draw0 | 16 | 15 | 13 | 19.9 | 14.2 | yes |
| draw0 | 17 | 15 | 15 | 16.8 | 20.1 | yes |
| draw0 | 18 | 15 | 14 | 19.0 | 13.5 | yes |
| draw0 | 19 | 15 | 15 | 16.0 | 16.4 | yes |
| draw0 | 20 | 15 | 14 | 24.1 | 20.3 | yes |
| draw1 | 10001 | 15 | 13 | 21.2 | 13.9 | yes |
| draw1 | 10002 | 15 | 13 | 20.3 | 12.5 | yes |
| draw1 | 10003 | 14 | 11 | 18.7 | 18.6 | yes |
| draw1 | 10004 | 15 | 15 | 18.1 | 18.0 | yes |
| draw1 | 10005 | 15 | 14 | 17.6 | 14.8 | yes |
| draw1 | 10006 | 15 | 13 | 15.0 | 15.9 | yes |
| draw1 | 10007 | 15 | 15 | 16.3 | 18.3 | yes |
| draw1 | 10008 | 15 | 14 | 18.2 | 15.0 | yes |
| draw1 | 10009 | 15 | 14 | 16.5 | 14.6 | yes |
| draw1 | 10010 | 15 | 14 | 23.9 | 19.6 | yes |
| draw1 | 10011 | 14 | 11 | 19.6 | 19.3 | yes |
| draw1 | 10012 | 14 | 11 | 20.0 | 18.1 | yes |
| draw1 | 10013 | 15 | 14 | 18.1 | 19.5 | yes |
| draw1 | 10014 | 15 | 15 | 20.0 | 16.5 | yes |
| draw1 | 10015 | 15 | 15 | 25.2 | 18.3 | yes |
| draw1 | 10016 | 15 | 14 | 19.2 | 13.1 | yes |
| draw1 | 10017 | 15 | 14 | 19.2 | 20.5 | yes |
| draw1 | 10018 | 15 | 15 | 21.2 | 19.5 | yes |
| draw1 | 10019 | 15 | 14 | 20.7 | 17.7 | yes |
| draw1 | 10020 | 15 | 14 | 24.3 | 16.2 | yes |
| draw2 | 20001 | 15 | 14 | 17.7 | 20.2 | yes |
| draw2 | 20002 | 15 | 14 | 20.3 | 16.1 | yes |
| draw2 | 20003 | 15 | 14 | 20.4 | 14.2 | yes |
| draw2 | 20004 | 15 | 15 | 16.9 | 19.0 | yes |
| draw2 | 20005 | 15 | 15 | 21.4 | 19.4 | yes |
| draw2 | 20006 | 15 | 14 | 18.1 | 17.7 | yes |
| draw2 | 20007 | 15 | 14 | 16.8 | 13.7 | yes |
| draw2 | 20008 | 15 | 13 | 19.4 | 16.5 | yes |
| draw2 | 20009 | 15 | 15 | 15.9 | 15.7 | yes |
| draw2 | 20010 | 15 | 13 | 20.4 | 15.0 | yes |
| draw2 | 20011 | 14 | 11 | 21.0 | 21.2 | yes |
| draw2 | 20012 | 15 | 13 | 17.3 | 15.8 | yes |
| draw2 | 20013 | 15 | 14 | 23.0 | 17.7 | yes |
| draw2 | 20014 | 15 | 15 | 18.7 | 14.7 | yes |
| draw2 | 20015 | 15 | 14 | 19.8 | 14.0 | yes |
| draw2 | 20016 | 14 | 11 | 14.0 | 26.8 | yes |
| draw2 | 20017 | 15 | 14 | 19.7 | 16.5 | yes |
| draw2 | 20018 | 15 | 15 | 19.7 | 12.2 | yes |
| draw2 | 20019 | 13 | 10 | 18.7 | 24.2 | yes |
| draw2 | 20020 | 15 | 15 | 21.0 | 15.5 | yes |

None of the 60 dies misses the settling row at -20 C or 85 C. The trim chose code 15 for 54
dies, code 14 for 5 (each with knee 11) and code 13 for one (sample 20019, knee 10), and every
one of those six settles in 24.2 ns or less. The slowest die is sample 7 of the locked draw, at
29.3 ns at 85 C. The failure rate over the three draws is therefore 0 of 60, which bounds it
below about 5% at 95% confidence.

With two codes of margin, make mc on commit 1b572b8 and the CI runs since gave 19 of 20 on the
locked draw. Sample 7 was trimmed to code 14 and took 38.7 ns at -20 C and did not settle at
85 C. Its residue was -67.1 dB at code 12 and -63.4 and -63.2 dB at codes 13 and 14, because at
those codes int1's error line stands at +0.7 mV at zero step (an overshoot at small steps, which
the model takes as a negative dead zone), so the search stopped at 12.

## 5 Same die in two runs

Two runs of the trim's settle deck at code 14 with the same mismatch header (ss, seed 2), in two
separate folders on the schematic netlist, wrote identical tables (MD5
56c68d367b4ace5a1474b9c1e7c01693). Two runs of the settle bench over the 20 samples through
signoff, on the netlist that sign-off writes and with the same deck, wrote identical tables for
samples 2, 4 and 7 at codes 12, 13 and 14 (the runs compared). The settle bench relies on this
when it trims a sample at 27 C and steps it at -20 C and 85 C in later runs.

## 6 Margin for the low-voltage yield

The review of the landed design asked for a trimmed code that settles at 85 C with margin on
every die. Three changes were tried on the sweep of section 3, each judged by the code it gives
each die of the locked draw against that die's settling at the code. The residues of the first two
were computed again from the sweep's trim runs, which hold every integration to 40.5 ns.

| Attempt | Knees of the locked draw | Dies that miss at the code given | Kept |
|---|---|---|---|
| Residue read at 30 ns (tester clock 4/3 faster), two codes of margin | 12 to 15 | sample 7 (knee 12, code 14) | no |
| Residue read at 25 ns (tester clock 8/5 faster), two codes of margin | 11 to 15 | sample 7 (knee 12, code 14) | no |
| Dead zone of the error line taken as no less than 0, read at 35 ns, two codes of margin (samples 1 to 16 and the nominal die) | 12 to 15 | sample 7 (knee 12, code 14) | no |
| Three codes of margin, read at 35 ns | 12 to 15 | none | yes |

A shorter reading was expected to make a slow code read worse at 27 C. It does not, because the
part of the error that a slow code adds grows in proportion to the step. That is a gain error of
the integrator, which moves the in-band noise by less than 0.5 dB below about 2% (section 2).
What the residue follows is the intercept of each integrator's error line, the dead zone, and
sample 7's knee stayed at 12 at readings of 35, 30, 25, 22 and 20 ns. At 25 ns the knees of
samples 11, 17 and 18 fell to 12, 12 and 11 as well, because the intercepts of two close steps
(int2's 200 and 300 mV) carry the curvature of slewing. Taking a negative intercept as no dead
zone moved the knees of samples 2 and 12 and of the nominal die to 12 without lifting sample 7's.

Speed headroom at ss, 1.08 V was not taken. Code 15 already sets vtgn to vdd and vtgp to vss, so
more speed needs a wider dead-zone gate or a stronger output stage in every ring amplifier. That
moves every code at every corner, and the stability, noise and common-mode work of the amplifier
would have to be done again. With three codes of margin 54 of the 60 dies of the three draws sit
at the top code at ss, so the trim has no code left above them there, and a die slower than
these would have nowhere to go. That headroom is the next step if the extracted core is slower.
