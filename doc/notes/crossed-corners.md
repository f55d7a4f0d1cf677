<!-- ------------------------------------------------------------------------
     crossed-corners.md    the blocks at crossings of the specified ranges
------------------------------------------------------------------------- -->
# Crossed corners

The four locked corners pair slow devices with low supply and weak passives, and fast devices
with high supply and strong passives. The specification's ranges (1.08 V to 1.32 V, -20 C to
85 C, every process and passive corner of the kit) also allow the crossings, such as slow
devices at -20 C with fast passives, or fast devices at 85 C and 1.08 V. Each block's shortest
bench was run once at such crossings outside CI, at the fixed trim code 14. The locked corners
stay as they are.

## Comparator

benches/strongarm_offset.sp at 17 cases, at input common modes of 0.1 V and 0.35 V: decisions
of a 1 mV input over a run of strobes, the offset and hysteresis from slow ramps up and down,
kickback and power.

| Case | Wrong decisions | Decision delay at 1 mV (ns) | Offset (mV) | Hysteresis (mV) |
|---|---|---|---|---|
| ss, 1.08 V, -20 C (wcs and bcs passives) | 0 | 1.62 | below 0.001 | 0.14 |
| ss, 1.32 V, -20 C | 0 | 0.89 | below 0.001 | 0.08 |
| ss, 1.32 V, 85 C | 0 | 0.95 | below 0.001 | 0.08 |
| sf, 1.08 V, -20 C | 0 | 1.16 | below 0.001 | 0.10 |
| sf, 1.08 V, 85 C | 0 | 1.17 | below 0.001 | 0.10 |
| sf, 1.32 V, 85 C | 0 | 0.79 | below 0.001 | 0.07 |
| fs, 1.08 V, -20 C | 0 | 1.25 | below 0.001 | 0.11 |
| fs, 1.08 V, 85 C | 0 | 1.27 | below 0.001 | 0.11 |
| fs, 1.32 V, 85 C | 0 | 0.82 | below 0.001 | 0.07 |
| ff, 1.08 V, -20 C | 0 | 0.94 | below 0.001 | 0.08 |
| ff, 1.08 V, 85 C (typical and wcs passives) | 0 | 0.98 | below 0.001 | 0.08 |
| ff, 1.32 V, -20 C | 0 | 0.62 | below 0.001 | 0.05 |
| tt at 1.08 V, 1.2 V and 1.32 V, 27 C | 0 | 0.77 to 1.22 | below 0.001 | 0.07 to 0.10 |

The comparator has no rppd or MIM device, so the passive corner does not move it. The slowest
decision, 1.62 ns at ss, 1.08 V, -20 C, leaves more than 8 ns of the 10 ns strobe. Offset here
is the nominal die's (no mismatch).

## Trim ladder

benches/trimladder_taps.sp (operating point) at the same 17 cases, at codes 0, 14 and 15. Every
tap lies within 1.9 mV of its fraction of vdd (the largest at ff, 1.32 V, -20 C, code 0), and
vocm within 1.14 mV of 0.225 of vdd. The error comes from the one long body that spans the
unused taps, whose contacts scale unlike the units' across the passive corners. The ladder draws
18 uA to 27 uA.

## Integrators and DAC

The swap deck (benches/swap.sp, both integrators over four clocks against the ideal j rotation
and DAC signs) was run with `signoff sim` at nine crossings of a configuration outside the
project that added them as corners. The project's own row allows 20 mV.

| Case | Rotation error (mV) |
|---|---|
| ss, 1.08 V, -20 C, bcs passives | 10.1 |
| ss, 1.32 V, 27 C | 2.7 |
| sf, 1.08 V, 27 C | 4.3 |
| sf, 1.32 V, 27 C | 2.4 |
| fs, 1.08 V, 27 C | 3.2 |
| fs, 1.32 V, 27 C | 2.3 |
| ff, 1.08 V, -20 C, bcs passives | 4.4 |
| ff, 1.08 V, 85 C | 1.1 |
| ff, 1.32 V, 85 C, wcs passives | 1.9 |

Every sign and rotation is right at every crossing, and the largest error is half the row.

## Ring amplifier

The ring amplifier's step deck (benches/ringamp_step.sp) was run at ten crossings; its table is
in section 4 of the design note "Ring amplifier". Reset moved less than 0.3 mV and never
limit-cycled, and the common mode stayed within 21.4 mV of vocm. The misses there are int2's
conversions that start from a pair written in hold, the open item of the note "Ring amplifier
in hold", and int1 misses only at ss, 1.08 V, -20 C with fast passives and sf, 1.32 V (ringing
of 0.9 mV) in that deck's stricter comparison. The project's settle bench, which judges the
settling row, was not run at the crossings.

## What failed

Nothing failed at a crossing that does not fail at a locked corner in the same bench: the
comparator, the ladder and the swap deck pass everywhere, and the ring amplifier's misses in the
step deck are the hold error that it shows at the locked corners too. No crossing was added as
a row of the project's configuration, since none showed a new failure; the hold error stands in
signoff/pending as ringamp_hold.
