<!-- ------------------------------------------------------------------------
     ringamp-stability.md    ring amplifier limit cycles, slow tails, open rows
------------------------------------------------------------------------- -->
# Ring amplifier stability

## Design

Each half of the amplifier is a diode-loaded first inverter, a second inverter whose drains
are split by the dead-zone gate, and a small output inverter with a 200 fF MIM capacitor on
the output. Stages 1 and 2 use L = 0.5 um. The reset ties the port to vocm and the output to
the first gate through an 8u/8u gate with L = 0.3 um. A switched-capacitor CMFB senses the two
outputs against vocm and feeds the first gates through 20 fF.

## What failed, in the order it was met

1. Three minimum-length inverters with a 0.3 um dead-zone gate limit-cycled in reset and
   during integration at every code, up to 0.9 V peak to peak. The first two stages had a
   gain near 400, so the output stage went from off to fully on within about 1 mV of input,
   and the overshoot (slew rate times the delay of stages 1 and 2) was far larger than the
   dead zone. The diode load on stage 1 (gain near 2), a weaker output stage (0.15u/0.5u
   and 0.3u/0.5u) and the output capacitor removed these cycles at tt.
2. With the dead-zone gate weak, the far split node charges only through the gate, so at
   ss, 1.08 V and -20 C the output stage took 10 to 20 ns to turn on. Raising the code
   brought back the reset cycle. Stages 1 and 2 at minimum length carry 10x less current at
   mid-rail there than at tt, so L = 0.5 um was chosen, which narrows that spread to about 4x.
3. The reset gate and the input capacitor form a pole in the reset loop. At mid-rail and
   ss, -20 C the gate is near 100 kohm per um, so a 4u gate with 200 fF put that pole near
   20 MHz. The input capacitor is now 100 fF and the gate 8u/8u.
4. With vocm at vdd/6 the low output of a 300 mV step sits near 30 mV, where the output NMOS
   has no drain voltage left, and the last millivolts took over 25 ns at tt. The ladder's
   vocm tap is at 0.225 of vdd, which keeps both outputs between about 0.1 V and 0.42 V.
5. Charge injection of the reset gate shifted the virtual ground by 20 to 30 mV with a weak
   CMFB, and the common mode would settle near a rail. Equal NMOS and PMOS widths in the reset
   gate and cf/cc = 0.2 keep the output common mode within about 30 mV of vocm.

## Rows still open

At tt and code 8 the settle bench gives 13 ns in int1 and 18 ns in int2 for the reference
step. The rows that still fail are given below.

| Corner | Cause |
|---|---|
| tt, conversions after the first | the dead zone freezes the output at a point that depends on its approach, so the normal and stretched runs differ by up to 5 mV in int2 |
| ss, -20 C | codes below 8 are too slow, codes from 8 up limit-cycle in reset |
| ss, 85 C | slow tail, 2 to 12 mV left at 35 ns |
| ff, 85 C | 1 to 2 mV drift over the stretched phase, through the off 8u/8u gates of int2's input capacitors and their shorting gate |

The freeze and the slow tail are two sides of one choice. A dead zone wide enough to keep the
reset loop free of cycles at -20 C leaves the output stage nearly off at the balance point,
so the final approach is slow and its end point is not unique.
