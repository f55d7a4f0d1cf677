<!-- ------------------------------------------------------------------------
     strongarm-offset.md    comparator offset at the lowest input common mode
------------------------------------------------------------------------- -->
# StrongARM offset at 0.1 V common mode

## What failed

Twenty mismatch samples at tt (seeds 1 to 20) gave an offset sigma of 6.1 mV at an input
common mode of 0.1 V and 3.9 mV at 0.35 V, against a target of about 5 mV. Enlarging the
pair to 8u/0.3u and both latch pairs to 4u/0.26u did not help at 0.1 V (6.9 mV over 11
samples) and slowed the 1 mV decision at ss, 1.08 V, -20 C from 1.46 ns to 1.63 ns.

A 10 mV shift in the gate of one latch device moves the input-referred trip point by the
amounts below (tt, 0.1 V common mode, nominal devices). The latch is referred to the input
with a gain near one, so its own mismatch reaches the input almost in full.

| Variant | PMOS latch | NMOS latch | 1 mV delay at ss -20 C (ns) |
|---|---|---|---|
| 8u/0.3u pair, 4u/0.26u latches | 10.4 mV | 6.8 mV | 1.63 |
| same, PMOS latch bulk on its source | 15.4 mV | not run | 1.61 |
| 8u/0.5u pair | 10.0 mV | 6.4 mV | 1.86 |
| 16u/0.5u pair, 2u tail | 10.4 mV | 6.0 mV | 1.63 |

The last variant also raised the kickback at the strobe to about 70 mV in the 1 kohm and
100 fF source.

A narrower or longer tail raised the pair's gm/Id but left the latch terms nearly as they
were and pushed the delay past 2 ns.

## Cause

With the inputs at 0.1 V the pair leaves saturation once its drains pass about 0.5 V. The
drains must rise to a PMOS threshold above the latch nodes, and the latch nodes to an NMOS
threshold, before the latch regenerates, so the pair is in triode for most of the second
phase and adds little gain there.

## Status

The cell is kept at the 4u/0.4u pair with the smaller latch, which has the lower kickback
and delay. At 0.2 V, close to vocm, the same twenty seeds give a sigma of 4.95 mV, which is
at the target. Holding 5 mV at 0.1 V would need a topology whose latch trips at a lower drain
voltage (a two-stage dynamic comparator whose second stage has NMOS inputs), or a higher vocm.
