# Mid-rail switches at 1.08 V

The first design put the ring amplifiers' virtual ground, the sampling capacitors' top plates and the
DAC common mode at vcm = vdd/2, with transmission gates on every plate.

## What failed

A DC sweep of a 1u/1u transmission gate (L = 0.13 um) at ss, 1.08 V, -20 C gave these on
resistances, so a gate at mid-rail is close to open at the corner the yield row is taken at.

| Node voltage (V) | Ron (kohm) |
|---|---|
| 0.00 | 0.86 |
| 0.27 | 2.5 |
| 0.43 | 11 |
| 0.54 | 104 |
| 0.80 | 6.1 |

A 600 fF pair behind a 100 kohm switch has a 60 ns time constant against a 35 ns budget.

## Fix

- The virtual ground is vss. During reset the amplifier input is tied to vss, and the top plates
  sample on vss, so every switch there is an NMOS with the full supply on its gate.
- The amplifier outputs sit at vocm, about vdd/6 from a tap of the trim ladder, and the pair
  switches on the output plates are NMOS only. A single-ended output must stay below about 0.45 V
  at tt (the range at each corner is worked out in the design note "Range of the pair switches").
- The input capacitors' bottom plates are shorted in pairs during integration, and the DAC has its
  own capacitors whose bottom plates are shorted while sampling (they meet at vcm by charge
  sharing). No reference at mid-rail is switched, and the common mode of the input (int1 at vcm,
  int2 at int1's vocm) injects no charge.
- The comparator inputs sit near vocm, so the StrongARM has a PMOS input pair.

The remaining mid-rail switches are int1's input sampling gates, the input pair shorts and the
DAC equalising gates. Each has tens of nanoseconds and is wide.
