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

Each attempt gave int2's two amplifiers a different xrin, and from attempt 4 a different
common-mode feed capacitor, through parameters of the amplifier, int1 unchanged, and ran the
settle bench with `signoff sim` at one to four corners (figures at 35 ns, worse of I and Q, int2's
common mode less vocm).

| Attempt | int2's xrin and feed | Corner | int2 common mode (mV) | Reset movement (mV, row 0.5) | Reason it was not kept |
|---|---|---|---|---|---|
| 1 | 3u | tt | -38.8 | 0.04 | further from vocm |
| 2 | 12u | tt | +3.6 | 0.55 | reset movement over the row at tt and at ff, 1.32 V, 85 C (0.52) |
| 2 | 12u | ff, 1.32 V, 85 C | -14.4 | 0.52 | as above |
| 2 | 12u | ss, 1.08 V, -20 C | +10.9 | 0.32 | as above; of the first 8 yield samples, the same 6 passed as at 6u |
| 3 | 9u | tt | -9.9 | 0.39 | still 28.7 mV at ff, 1.32 V, 85 C |
| 3 | 9u | ff, 1.32 V, 85 C | -28.7 | 0.30 | as above |
| 4 | 6u, CM feed 40 fF | tt | -17.4 | 0.22 | 33.8 mV at ff, 1.32 V, 85 C |
| 4 | 6u, CM feed 40 fF | ff, 1.32 V, 85 C | -33.8 | 0.09 | as above |
| 5 | 9u, CM feed 60 fF | tt | -2.3 | 0.38 | start-up at tt reads 2.02 us against the 2 us row |
| 5 | 9u, CM feed 60 fF | ss, 1.08 V, -20 C | +3.0 | 0.21 | as above |
| 5 | 9u, CM feed 60 fF | ss, 1.08 V, 85 C | +2.8 | 0.27 | as above |
| 5 | 9u, CM feed 60 fF | ff, 1.32 V, 85 C | -16.3 | 0.31 | as above |
| 6 | 6u, CM feed 80 fF | tt | 12.0 | 0.22 | 25.8 mV at ff, 1.32 V, 85 C, where ringing rises to 0.27 mV |
| 6 | 6u, CM feed 80 fF | ff, 1.32 V, 85 C | 25.8 | 0.10 | as above |
| 7 | 6u, CM feed 100 fF | tt | 10.6 | 0.22 | 23.8 mV at ff, 1.32 V, 85 C, where ringing reaches 0.52 mV, over its row |
| 7 | 6u, CM feed 100 fF | ff, 1.32 V, 85 C | 23.8 | 0.10 | as above |

Attempts 6 and 7 give the magnitude only. A wider xrin moves int2's common mode up (past vocm
at ss, 1.08 V, -20 C with 12u), and the larger charge step it puts on the shared vocm line shows
as reset movement in both integrators. A larger common-mode feed raises the common-mode loop's
gain, which is well below one with 20 fF against the 100 fF input capacitor, and moves the
common mode towards vocm without touching reset, but from 80 fF on it makes int2 ring at
ff, 1.32 V, 85 C, as the amplifier's note warned for hold.

Attempt 5 met the 20 mV at every corner, and the rest of its checks were run as well: the swap
deck gave 2.1 to 5.9 mV, the yield samples 18 of 20 (the same two miss), settling 8.4 to 23.9 ns,
ringing at most 0.11 mV and reset movement 0.21 to 0.38 mV. But the start-up bench then read
2.02 us at tt and code 14 (1.02 us before the change; 0.92 to 1.32 us at the other corners), one
conversion over the 2 us row: the larger reset movement at tt (0.38 mV against 0.22 mV) takes longer to fall under the
bench's 0.5 mV criterion after the supply ramp. So no attempt is kept, and the circuits are as
at commit 9cc4615.

## What would fix it

A charge cancellation of int2's own that does not kick the shared vocm line, such as the
scaled amplifier that the plan asks for (review finding R14) with its own xrin and more
decoupling on vocm, or attempt 5 with a start-up margin found elsewhere. The miss stays in
signoff/pending as int2_common_mode, with 43.4 mV at ff, 1.32 V, 85 C as the figure of the
design as it stands.
