<!-- ------------------------------------------------------------------------
     ringamp-hold.md    the integrators between integration and reset
------------------------------------------------------------------------- -->
# Ring amplifier in hold

## 1 Why hold is the hardest phase

After integration each amplifier keeps its pair connected until its reset (int1 from 40 to 65
ns, int2 from 40 to 55 ns), because int2 samples int1's outputs from 45 to 60 ns and the
comparators strobe int2 at 45 ns. The value an amplifier holds when its pair opens is what the
pair carries into the next conversion.

In hold the sampling and DAC capacitors are off the virtual ground, so the loop is much faster
than in integration. The table below gives int1's estimates (beta includes the input
capacitor's divider, the load is the effective capacitance on the output).

| Phase | Feedback factor | Effective load (fF) | Ratio to integration |
|---|---|---|---|
| Integration | about 0.44 | about 350 (pair 600 fF times 1 - beta, plus sense and wiring) | 1 |
| Hold | about 0.72 | about 140 | about 4 |

With one dead zone for both phases, a loop that settles fast enough in integration runs about
four times faster in hold. An AC analysis of one half at its balance point (stage-2 and
output-stage bias from a DC sweep, the loop broken at the output) shows it at code 14. The
table below gives unity-gain frequency and phase margin.

| Corner | Integration (beta 0.44, 0.4 pF) | Hold (beta 0.72, 0.14 pF) |
|---|---|---|
| tt, 1.2 V, 27 C | 72 MHz, 65 deg | 225 MHz, 27 deg |
| ss, 1.08 V, -20 C | 25 MHz, 63 deg | 77 MHz, 28 deg |
| ss, 1.08 V, 85 C | 30 MHz, 69 deg | 99 MHz, 33 deg |
| ff, 1.32 V, 85 C | 30 MHz, 86 deg | 135 MHz, 72 deg |

The transient agrees. In a companion run with every phase four times longer, int2 limit-cycles
through the whole of hold at ss, 1.08 V, -20 C (about 30 mV peak, period 3.3 ns), and int1 does
the same until int2's sampling capacitors land on its outputs at 45 ns and load it. In the run
with the controller's phases the disturbances of hold (top plates leaving the virtual ground at
40 ns, int2's sampling capacitors on int1's outputs at 45 ns, the comparator strobe on int2 at
45 ns) add to this, and the value held when the pair opens differs from the companion's by 2 to
13 mV in int2.

![int1 and int2 in hold at ss, 1.08 V, -20 C, code 14](ringamp-hold-ss-cold.png)

## 2 Attempts

Each attempt below was run with benches/ringamp_step.sp. The int2 figure is the largest
deviation from the companion run in 35 to 40 ns over conversions 1 to 3, the ones that start
from a pair written in hold. A step is missed when it is not within 1 mV by 35 ns or rings by
more than 0.5 mV.

| Attempt | Design change | Corner, code | int2 worst (mV) | int1 | Reason it was not kept |
|---|---|---|---|---|---|
| 1 | 125 fF MIM on each int2 output, so that int2's beta over load equals int1's | ss, 1.08 V, -20 C and 85 C, code 14 | 9.4 and 5.2 | 2 misses at -20 C, 360 mV step 37.7 ns at 85 C | int2's hold still rings |
| 2 | 200 fF MIM on every output, stage-1 diode loads at L = 0.3 um | ss, 1.08 V, -20 C and 85 C, code 14 | 6.8 and 19.5 | 2 misses at -20 C, all 8 at 85 C (12 mV) | at 85 C the output stage is slew-limited into the extra load |
| 3 | as 2, with int2's pair held until 65 ns (a controller change, tried in the deck alone) | ss, 1.08 V, -20 C, code 14 | 5.7 | 2 misses | the hold still rings, and the shorter reset of int2 moves 0.97 mV |
| 4 | a track-and-hold on phi_int (0.5u NMOS, 50 fF) ahead of the comparators, in the deck alone | ss, 1.08 V, -20 C, code 14 | 8.8 | 3 misses | removes the strobe's kick, which is not the main disturbance |
| 5 | output stage doubled (0.3u and 0.6u) with 100 fF MIM per output | ss, 1.08 V, -20 C and 85 C, ff, 1.32 V, 85 C, code 13 | 22.9, 3.6 and 1.0 | 5 misses at -20 C, none at 85 C | the slow, cold corner loses what the others gain |
| 6 | the final amplifier with 150 fF MIM on each int2 output | ss, 1.08 V, -20 C and 85 C, code 14 | 7.4 and 6.1 | as without | the hold limit cycle stops, but the comparator's kick (about 20 mV) is not recovered by 55 ns, and int2's first step at 85 C slows to 38.8 ns |
| 7 | as 6 with 100 fF, and int2's ports parted from the amplifier outputs by 0.5u NMOS switches that open while samp_top is high (45 to 55 ns), with 50 fF on each port | ss, 1.08 V, -20 C and 85 C, ff, 1.32 V, 85 C, code 14 | 8.0, 5.8 and 1.6 | as without | the strobe no longer reaches the amplifier, yet int2 still misses, and its first step at 85 C slows to 39.7 ns and its reset moves by up to 0.8 mV |

Attempt 5 is the only one that settles every int2 step by 35 ns at ff, 1.32 V, 85 C. In attempt
6 int2's hold no longer cycles in the run with the controller's phases, and what is left is the
comparator's kick. Attempt 7 removed that kick as well and int2 still missed, so the kick is
not what limits int2 once its hold is loaded. What is left is the hold loop's own settling,
which the load slows down: at ss, 1.08 V the loop has too little bandwidth to settle the
disturbances of hold in 15 ns, and more load or a weaker dead zone make that worse.

## 3 What would fix it

The hold and integration loops need different dead zones, or the inner stages must be fast
enough at ss, 1.08 V, -20 C for the hold loop. The first needs a control input that the
amplifier does not have (its ports are fixed, and rst alone cannot tell integration from
hold); bringing phi_int into the ring amplifier would let the dead-zone gate be weakened in
hold only. The second costs current: stage 1 and stage 2 draw about 3 uA and 4 uA per half at
ss, 1.08 V, -20 C and five times that at tt, and the power budget is spent at tt.
