<!-- ------------------------------------------------------------------------
     ringamp-reset.md    reset without a three-stage loop, and vocm
------------------------------------------------------------------------- -->
# Ring amplifier reset

## 1 Design

In reset each half of the ring amplifier is split into pieces that cannot oscillate. The first
inverter is auto-zeroed alone (its gate g tied to its output o1 by a 1u/1u transmission gate),
so the only loop left is a single diode-loaded stage. The output stage is cut at its supply by
one PMOS header and one NMOS footer shared by the two halves, and each output is held on vocm
by a 1u NMOS. The input node is tied to vocm and the common-mode node cmx is reset to vocm. The
two CM sense capacitors stay tied to the outputs in both phases, because the outputs already
sit on vocm in reset, which saves the four sense switches of the first cut.

The switches that reset uses are listed below, all driven by rst and rstb from the drivers.

| Device | Connects | Size | Purpose |
|---|---|---|---|
| xazn, xazp | g to o1 | 1u/0.13u each | auto-zero of stage 1, equal widths so their charges cancel |
| xro | output to vocm | 1u/0.13u | integration starts from vocm |
| xhead, xfoot | output stage to vdd, vss | 2u and 1u, L = 0.13u | output stage off, no static current through it |
| xrin | input node to vocm | 6u/0.13u | stores the stage-1 trip point on cc, and cancels switch charge (see the note on the common mode) |
| xsvc | cmx to vocm | 1u/0.13u | clears the CM sense |

## 2 What failed

### 2.1 Limit cycle of the first cut

The first cut tied each output to its first gate in reset, which closed all three inverters at
unity feedback. At ss, 1.08 V, -20 C every reset limit-cycled (15 to 34 mV peak, period near 5
ns), and the outputs parked at the first trip point (0.49 to 0.52 V), so every integration
began with a 0.2 V common-mode slew. The split reset above removes the loop. In the step deck
(benches/ringamp_step.sp) the reset movement in the last 5 ns of reset is now set by vocm
alone, not by the amplifier.

### 2.2 vocm droop

vocm is a tap of the rppd trim ladder with about 10 kohm of source resistance. With the outputs
parked on vocm, every reset dumped the outputs' common-mode charge on that tap. In the first
version of the split reset (200 fF MIM on each output, code 8, tt) vocm fell by 28 mV when int2
entered reset and took about 20 ns to recover, so the outputs moved by 0.7 to 2.4 mV in the
last 5 ns of reset and the next integration started from a vocm 10 mV low.

The 200 fF output capacitor was removed (it only served the old reset loop), each ring
amplifier carries MIM from vocm to vss, and the output common mode was brought close to vocm
(see the note on the common mode). With 400 fF per amplifier (3.2 pF on the line) the reset
movement of the step deck at tt fell to 0.15 to 0.21 mV.

That was not enough in steady operation. A start-up run at tt (supply ramped in 0.2 us, 22
conversions with the bits held and int1's input cancelling its DAC, so that int2's state cycles
up to 0.28 V) still moved the outputs by 0.53 to 0.56 mV in the last 5 ns of reset after 1.8
us, because the common mode settles over many conversions and every reset kicks vocm by a few
millivolts. The movement left in the window falls with the decoupling C as about (1/C) (5
ns/RC) exp(-30 ns/RC), so 600 fF per amplifier (4.8 pF) was chosen. The same run then settled
in 1.42 us with at most 0.45 mV of reset movement.

## 3 Hazards

The output-stage header and footer are shared by the two halves. When one half slews, its
current flows through the shared device and moves the other half's output-stage source by a few
millivolts, which the loop removes. The header is 2u wide to keep that drop small.

The reset levels of the input, the output and cmx all come from the one vocm line. Any
circuit that adds charge to vocm at 55, 65 or 100 ns (int2's reset, int1's reset, the start
of integration) moves all three, so new loads on vocm need their own decoupling.
