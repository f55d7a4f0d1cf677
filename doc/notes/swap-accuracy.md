# Swap deck accuracy at the corners

The swap deck runs both integrators for four clocks with known charges and compares the outputs
35 ns into each conversion with the ideal loop. Every sign and every rotation came out right at
all four corners, so the pair modes and the DAC plates are wired as planned. The accuracy did not
hold. The first runs below carried the controller in d_cosim, and the second ones the
bench-driven phases (first-cut ring amplifier at code 8 in both).

| Corner | d_cosim phases (mV) | Bench phases (mV) | Where, bench phases |
|---|---|---|---|
| tt | 24.8 | 26.4 | int2 Q, third clock |
| ss, 1.08 V, -20 C | 48.7 | 36.5 | int2 Q, fourth clock |
| ss, 1.08 V, 85 C | 8.8 | 10.6 | int2 Q, third clock |
| ff, 1.32 V, 85 C | 96.2 | 97.5 | int2 Q, third clock |

The deck's own row is 20 mV, its first value. It was raised to 50 mV for a while, because a
plate or mode of the wrong polarity moves an output by 100 mV or more and the row is there to
catch that, but a limit that follows the first cut's error hides the error itself, so the row is
back at 20 mV and stands in signoff/pending. With one output-plate switch of pair B wired to the
wrong side (the swap_polarity fault), the deck reads 818 mV at tt and 701 mV at ss_cold.

## Cause

Three things added up. The first-cut ring amplifier reset its outputs to the first trip point,
about 0.25 V above vocm, so every integration began with a common-mode slew and the finite gain
of the output stage left a large error against the ideal loop. The DAC's reference switches
opened together with its top-plate switches, so the PMOS path on one plate and the NMOS path on
the other put unequal charge into the virtual ground, an error that follows the bits. The wide
transmission gates on int2's inputs (8u NMOS and 8u PMOS, sized for int1's input at vcm) leaked
between int1's outputs at 85 C.

## Fix

- The ring amplifier starts every integration from vocm. Its final values in the step deck are
  within 0.2% of the ideal loop at tt and within 2% at ff, 1.32 V, 85 C, and its output common
  mode stays within 18 mV of vocm (see the notes on the reset and on the common mode).
- The DAC's reference switches are driven three gate delays behind phi, so the bottom plates
  leave the references after the top plates have left the virtual ground.
- int2's input gates are 0.3u NMOS alone. cint_net takes the widths of its input gates as
  parameters (wn, wp), and cint2 ties the PMOS gates off at minimum width.

## Result

The same comparison was made on the step deck (benches/ringamp_step.sp), which also runs both integrators for four clocks with known
charges and rotating pairs, by taking each differential output at 35 ns against the ideal loop
(X1 and X2 as listed in the deck). The table below gives the largest error at code 14 with the
circuits of commit 18176a0.

| Corner | Largest error (mV) | Where |
|---|---|---|
| tt, 1.2 V, 27 C | 3.7 | int2 I, fourth clock |
| ss, 1.08 V, -20 C | 10.8 | int2 Q, fourth clock |
| ss, 1.08 V, 85 C | 3.1 | int2 Q, fourth clock |
| ff, 1.32 V, 85 C | 12.9 | int2 Q, fourth clock |

Every corner is inside 20 mV. The largest errors are int2's, from the value its pair takes
in hold (see the note on hold).
