<!-- ------------------------------------------------------------------------
     int2-common-mode.md    int2's output common mode in integration
------------------------------------------------------------------------- -->
# Common mode of int2

## The miss

Review finding R13 asks for each integrator's output common mode within 20 mV of vocm at 35 ns
of integration, at every corner. The settle bench prints it as cm_error_int1_mv and
cm_error_int2_mv. The settle runs on commit d7d48ef (identical circuits to commit 9cc4615, whose
CI run met every settling row) gave:

| Corner | int1 (mV) | int2 (mV) |
|---|---|---|
| tt | 4.6 | 23.9 |
| ss, 1.08 V, -20 C | 4.3 | 15.7 |
| ss, 1.08 V, 85 C | 6.3 | 14.0 |
| ff, 1.32 V, 85 C | 1.4 | 43.4 |

int1 meets it everywhere; int2 misses at tt and at ff, 1.32 V, 85 C, and sits below vocm at every
corner.

## Cause

Both integrators use the same amplifier. Its common-mode feedback reaches the first gate
through 20 fF against the 100 fF input capacitor, so it corrects only a fraction of a
common-mode error, and the output common mode is set mostly by the charge that the switches
leave on the virtual ground. The input reset switch xrin (6u) was sized so that its charge
cancels the top-plate switches' charge in int1, where the integrating pair is 600 fF. int2's
pair is 200 fF and its switches differ, so the same xrin leaves a net charge that moves int2's
outputs down, three times further per unit of charge than int1's.

Part of the figure comes from the bench: vocm does not start at its steady level in a
two-conversion run (at tt it rises from 0.2545 V to 0.2645 V over the measured integration,
against 0.27 V), and neither integrator's common mode follows a vocm that moves during
integration. That part is about 9 mV at tt and 17 mV at ff, 1.32 V, 85 C; the rest is int2's own
offset.

## Attempts

Each attempt gave int2's two amplifiers a different xrin through a parameter, int1 unchanged,
and ran the settle bench at one or two corners (figures at 35 ns, worse of I and Q).

| Attempt | int2's xrin | Corner | int2 common mode (mV) | Reset movement (mV, row 0.5) | Reason it was not kept |
|---|---|---|---|---|---|
| 1 | 3u | tt | -38.8 | 0.04 | further from vocm |
| 2 | 12u | tt | +3.6 | 0.55 | reset movement over the row at tt and at ff, 1.32 V, 85 C (0.52) |
| 2 | 12u | ff, 1.32 V, 85 C | -14.4 | 0.52 | as above |
| 2 | 12u | ss, 1.08 V, -20 C | +10.9 | 0.32 | as above; of the first 8 yield samples, the same 6 passed as at 6u |
| 3 | 9u | tt | -9.9 | 0.39 | still 28.7 mV at ff, 1.32 V, 85 C |
| 3 | 9u | ff, 1.32 V, 85 C | -28.7 | 0.30 | as above |

A wider xrin moves int2's common mode up (past vocm at ss, 1.08 V, -20 C), and the larger charge step it puts on the shared vocm
line shows as reset movement in both integrators. No width meets the 20 mV at ff, 1.32 V, 85 C
while keeping reset within its row.

## What would fix it

A common-mode feedback with more loop gain (a larger feed capacitor into the first gate, which
the amplifier's note says makes the common-mode loop ring in hold), or a charge cancellation of
int2's own, such as the scaled amplifier that the plan asks for (review finding R14) with its own
xrin. Both need the hold fix of the note "Ring amplifier in hold" first. The miss stays in
signoff/pending as int2_common_mode, with 43.4 mV at ff, 1.32 V, 85 C as its best figure.
