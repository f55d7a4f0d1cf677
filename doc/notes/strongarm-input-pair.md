<!-- ------------------------------------------------------------------------
     strongarm-input-pair.md    comparator input pair moved from NMOS to PMOS
------------------------------------------------------------------------- -->
# StrongARM input pair

## What changed

The first cut had an NMOS input pair for an input common mode of 0.45 V to 0.8 V. It met
the decision and delay rows at tt, and three mismatch samples gave offsets between -0.4 mV and
3.6 mV. The integrators then moved their outputs to vocm (about vdd/6), so the comparator
inputs now sit between about 0.1 V and 0.35 V. An NMOS pair has no headroom there at ss, 1.08 V
and -20 C.

## Fix

The pair is now PMOS, with the tail, the reset devices and the latch mirrored. The clock
keeps its polarity at the port (high is evaluate), and an inverter inside the cell drives the
PMOS tail and the NMOS reset devices. The kit's PMOS mismatch coefficient is about half of the
NMOS one, so the pair needs only 1.6 um2 per device for the same offset, and the kickback
into the source is smaller than with the NMOS pair.
