<!-- ------------------------------------------------------------------------
     pair-switch-range.md    how high an output may go through an NMOS pair switch
------------------------------------------------------------------------- -->
# Range of the pair switches

## The question

The integrating pairs meet the amplifier outputs through 4u/0.13u NMOS switches with the full
supply on their gates (design note "Mid-rail switches"). The notes first gave their range as
"about 0.45 V", and review finding R13 asks that both outputs stay inside the switch range at
int1's peak swing at every corner. The settle bench of the CI run of commit 9cc4615 printed
int1's highest output over the 360 mV step (out_high_mv) at 460.6 mV at tt, 456.1 mV at ss,
1.08 V, -20 C, 436.6 mV at ss, 1.08 V, 85 C and 472.5 mV at ff, 1.32 V, 85 C; three of these
are above 0.45 V. At ff, 1.32 V the plan itself expects 0.48 V, because vocm is a fixed
fraction of vdd.

## What the range is

A switch limits the loop when its on-resistance with the integrating capacitor makes a pole
close to the loop's unity-gain frequency. The on-resistance of one 4u/0.13u switch was taken
from an operating point at each locked corner (drain 1 mV from source, source at the level,
gate at vdd, body at vss):

| Level (V) | tt (ohm) | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, 85 C |
|---|---|---|---|---|
| 0.40 | 440 | 1360 | 1054 | 279 |
| 0.45 | 568 | 2561 | 1660 | 316 |
| 0.47 | 638 | 3546 | 2070 | 334 |
| 0.50 | 778 | 6472 | 3047 | 365 |
| 0.55 | 1157 | 26261 | 7024 | 435 |

Taking the range as the level up to which the switch and int1's 600 fF keep their pole at
three times the integration loop's unity-gain frequency or more (72, 25, 30 and 30 MHz at the
four corners, design note "Ring amplifier in hold"), the on-resistance may reach 1.2 kohm at tt,
3.5 kohm at ss, -20 C and 2.9 kohm at the two 85 C corners. The ranges are then about 0.55 V,
0.47 V, 0.50 V and above 0.55 V.

| Corner | out_high_mv | Range (V) | On-resistance at out_high | Pole against unity gain |
|---|---|---|---|---|
| tt | 460.6 | 0.55 | 0.60 kohm | 6 times |
| ss, 1.08 V, -20 C | 456.1 | 0.47 | 2.8 kohm | 3.7 times |
| ss, 1.08 V, 85 C | 436.6 | 0.50 | 1.5 kohm | 5.8 times |
| ff, 1.32 V, 85 C | 472.5 | above 0.55 | 0.34 kohm | 26 times |

Every output stays inside its range, with the least margin (about 15 mV) at ss, 1.08 V,
-20 C. The same run settles the 360 mV steps of int1 in 3.0 to 14.6 ns and of int2 in 10.1 to
23.0 ns, inside the 35 ns row. The "about 0.45 V" of the earlier notes was the tt level at
which the switch still conducts within a few hundred ohms of its best, not a limit.

The figures come from benches/pair_switch_ron.sp, run once with each corner's header.

At the codes that the trim chose in the CI run of commit 1b572b8 (13 at tt, 15 at ss, 14 at ff),
out_high_mv read 460.3, 455.9, 437.4 and 472.5 mV at the four corners, within 1 mV of the
figures above.
