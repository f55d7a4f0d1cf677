# Bench-driven phases of the settle, startup and swap benches

## 1 Phase sources

The settle, startup and swap benches drive the macro's ten phase inputs from pwl sources, with no
200 MHz clock and no co-simulated controller. Each line has 100 ps linear edges through 1 kohm
(about the output stage of the kit's sg13g2_dfrbp_1) and reaches the circuit through the same kit
buffer as at the top level. The table below gives one 100 ns conversion, as benches/phases.py
holds it.

| Line | High (ns) | Kit buffer |
|---|---|---|
| hold1 | 0 to 65 | sg13g2_buf_1 |
| hold2 | 0 to 55 | sg13g2_buf_1 |
| phi_int | 0 to 40 | sg13g2_buf_2 |
| samp_top | 45 to 55 | sg13g2_buf_2 |
| samp_bot | 45 to 60 | sg13g2_buf_2 |
| cmp_clk | 45 to 55 | sg13g2_buf_4 |
| st0 to st3 | one-hot, advancing at 75 | sg13g2_buf_2 |

Conversion n starts at 30 + 100 n ns in swap state n mod 4. The first 30 ns are spent in reset
with every pair open, as at the end of a conversion. tests/test_phases.py runs rtl/ctrl.sv in
Icarus over twelve conversions and requires every output change to match the table, both ways,
so the table and the controller cannot drift apart.

## 2 Settle bench

The settle bench runs the top-level macro (qbpdsm), so int1 drives int2, int2 drives its two
comparators, and the latches select the DAC references. Every integrating plate, input plate and
latch is set with .ic, because the operating point of these decks can fail and leave the latches
at their balance point.

Each step set is two conversions. Conversion 0 integrates preset plate charges onto empty pairs.
Its comparators choose the bits, and the DC input then cancels the DAC charge, so conversion 1
rotates int1 by j and steps every path by the planned amount from a real reset and change-over.
benches/steps.py chooses the signs, presets and bits, and tests/test_steps.py checks each plan
against the loop model. A final more than 0.13 V from the plan stops the bench, since a bit that
went the other way moves the step by at least 0.27 V. The step sets are given below.

| Set | int1 I, Q (mV) | int2 I, Q (mV) | Figures |
|---|---|---|---|
| reference | 300, 300 | 300, 300 | settle_ns, ring_mv, reset_ring_mv, changeover_mv, cm_error_mv |
| small | 100, 200 | 100, 200 | settle_100mv_*, settle_200mv_* |
| peak | 360, 360 | 360, 360 | settle_360mv_*, out_low_mv, out_high_mv |

In every run the measured integration is held for 160 ns. The circuit cannot know that the phase
will be held, so up to 40 ns the run is the normal conversion, and its value at 159 ns is the
final of the same die, corner, temperature, code and history. This was checked at tt against a
pair of runs (a normal run and a held companion): the two agreed exactly up to 39.9 ns and by
1.2 uV at 40 ns. One run per set therefore gives every figure, which halves the cost.

The printed figures are listed below. Each row figure is the worse of int1 and int2, and each is
also printed for int1 and int2 apart (for example settle_int1_ns).

| Figure | Definition |
|---|---|
| settle_ns | Time after which the differential output stays within 1 mV of final, or 40 ns if it never does |
| ring_mv | Peak deviation from final over 35 to 40 ns |
| reset_ring_mv | Peak-to-peak movement of each output over the last 5 ns of conversion 0's reset |
| changeover_mv | Excursion of each output beyond its levels before and after its pairs open |
| cm_error_mv | Output common mode against vocm at 35 ns |
| settle_Smv_intK_ns, error_Smv_intK_uv | Settling and error at 40 ns for a step of S mV in intK |
| out_low_mv, out_high_mv | Lowest and highest level of int1's outputs over the integration of its 360 mV step |

The settling time depends on the largest time step. The reference run at tt gave the values
below, so the bench keeps 0.2 ns, which is within 0.4 ns of 0.1 ns at about two thirds of its
cost.

| Largest step (ns) | int1 I settling (ns) | int2 I settling (ns) | CPU (s, held run) |
|---|---|---|---|
| 0.1 | 15.07 | 18.51 | 77 |
| 0.2 | 15.47 | 18.61 | 53 |
| 0.5 | 16.95 | 19.12 | 34 |
| 1.0 | 18.51 | 19.69 | 32 |

## 3 Yield samples

A seeded run at ss_cold steps the reference set at -20 C and at 85 C in the same run and prints
yield_pass = 1 only if both settle within 35 ns. The header at the other temperature differs
from signoff's only in its .temp line. The settle deck of sample 1 at ss_cold, cut before its
.tran and given `show ... : delvto factuo`, printed the same draws at -20 C and at 85 C for the
four devices read (ring-amplifier and comparator input devices of int1, int2 and the I
comparator), and other draws with seed 2, so one header and seed redraw one die. The trim's
settle deck, run twice in separate folders with one mismatch header, wrote identical tables
(design note "Trim residue", section 5).

## 4 Start-up bench

The start-up bench ramps the supply, the references and the trim pins from 0 over 200 ns with
every node at 0, holds the phases low for 20 ns more, then runs 20 conversions, at code 0 and at
the code that its own trim chose. The record ends 2.02 us after the ramp, so a macro that never settles reads a
time beyond the 2 us row. settle_us is the time from the end of the ramp to the first conversion
after which every bias line (vtgn, vtgp, vocm) stays within 1 mV of its value at the same phase
of the last conversion and no ring-amplifier output moves more than 0.5 mV in the last 5 ns of
reset. The run uses reltol 1e-3 and a 2 ns largest step, with a time point every 0.5 ns in each
read window. A run that the kit's MOS models stop with "timestep too small" is repeated once at
reltol 5e-4 and named on stderr.

## 5 Swap deck

The swap deck holds cint1 and cint2 with their own inputs and bench-driven bits, and includes
build/phases/swap.spice, which make build writes from the same table. Its figure is the largest
error of X1 and X2 against the ideal loop 35 ns into each of four conversions.

## 6 Figures and CPU time

The figures below come from `signoff sim signoff/tolmer_iq.toml BENCH --corner C --samples 0` on
commit bae8831, with the first-cut ring amplifier at code 8. Start-up at ss_cold comes from commit
39c2868, where its code-0 run stopped at 1.27 us and was repeated at reltol 5e-4. They are
schematic figures with estimated wire loads. CPU times are user seconds of the whole bench on one
thread, on a machine shared with other runs.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_ns | 18.6 | 40 | 40 | 10.4 |
| settle_int1_ns, settle_int2_ns | 15.6, 18.6 | 40, 16.8 | 17.5, 40 | 10.4, 10.2 |
| ring_mv | 0.020 | 1.34 | 1.27 | 0.19 |
| reset_ring_mv | 0.046 | 28.0 | 0.69 | 0.040 |
| changeover_mv | 70.2 | 50.5 | 54.3 | 86.5 |
| cm_error_mv | 49.7 | 31.2 | 39.9 | 70.2 |
| out_low_mv, out_high_mv | 142, 532 | 93, 497 | 105, 487 | 207, 576 |
| settle_100mv_ns, settle_200mv_ns, settle_360mv_ns | 17.8, 18.4, 18.5 | 40, 22.4, 40 | 40, 40, 40 | 8.6, 9.9, 11.3 |
| settle bench CPU (s) | 159 | 136 | 142 | 130 |
| swap rotation_error_mv | 26.4 | 36.5 | 10.6 | 97.5 |
| swap deck CPU (s) | 84 | 92 | 91 | 88 |
| startup settle_us (code 0, code 8) | 0.62, 0.72 | 0.92, 2.02 | 0.92, 2.02 | 0.72, 0.62 |
| startup bench CPU (s) | 381 | 466 | 364 | 358 |

The settle and swap benches fit their budgets. The start-up bench takes 6 to 6.5 CPU minutes
against 5, and 7.8 minutes when a run is repeated, because each of its 40 conversions costs
about 9 s, most of it in the 25 to 35 time points that follow each of the seven phase instants.
Raising trtol to 14 cut 11% at tt and moved the code-0 figure by one conversion, so it was not
taken.

Two seeded samples at ss_cold (seeds 1 and 2, `--samples 2`) took about 105 s each and gave
yield_pass = 0, both reading 40 ns at -20 C and at 85 C. With the swap_polarity fault planted in
a copy of the tree, the swap deck read 817.7 mV at tt and 700.5 mV at ss_cold, against 26.4 mV
and 36.5 mV without it.
