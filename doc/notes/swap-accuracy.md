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

At ff and 85 C the error grows clock by clock in int2, and int1 is already 35 mV short in the
first conversion. The ring amplifier's dead zone stops the output at a point that depends on how
it was approached, and the wide input gates of int2 (sized for int1's mid-rail input) leak
between int1's outputs at 85 C. Both belong to the ring-amplifier and switch redesign that the
settling rows need.

## Fix

Not fixed yet. The input gates of int2 can be NMOS only, since int1's outputs sit below 0.45 V,
and the ring amplifier needs a dead zone that narrows once reset is over.
