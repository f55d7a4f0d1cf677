<!-- ------------------------------------------------------------------------
     driver-phase-order.md    reset release against the integration phase in the drivers
------------------------------------------------------------------------- -->
# Reset release and the integration phase

## 1 Failure

A leaner cint_drive drove rst from rstb through a second inv_2 instead of a buf_2 from reset,
to save two transistors per integrator. With it, int1's first integration at tt moved its
outputs by 96.3 mV where the ideal loop and the committed drivers give 135.3 mV, and the sampled
input reached the integrator at about a fifth of its weight. The loop then ran with the wrong
coefficients, and nothing but the first conversions' outputs showed it.

## 2 Cause

phi and rst are set by separate paths from the controller (phi_int through two buffers, hold
through the break-before-make latch and the reset buffer). With the inverter chain, rst fell
240 ps after phi rose, so the DAC and sampling capacitors met the virtual ground while the
reset switch still held it at vocm, and part of their charge went into the vocm line. With the
committed buf_2, phi still leads the fall of rst, by 89 ps at tt and 107 ps at ss_cold (both
measured at vdd/2), and the first integrations match the ideal loop within 2 mV.

## 3 Fix

The reset and phase buffers are back to buf_2 and inv_2 for rst and rstb, and buf_4 and inv_4 for
phi, phib, sbot and sbotb. The saving in cint_drive now comes from the swap enables alone.
ca(k) and cb(k+1) are one function, so they share a NAND and get an inverter each.

## 4 Structural order

The order of rst and phi rested on gate delays, and a ring amplifier with more reset switches
loads rst more and moves its fall later. phi is now gated by conn (a nand2_2 of phi_int and
conn, then inv_4 for phi and buf_4 for phib), so it rises only after the break-before-make latch
has released reset, at the cost of one NAND per integrator. In the macro with bench phases
(benches/macro.py, code 14, the ring amplifier of the first redesign) phi rises 184 to 199 ps
after rst falls at tt and 316 to 339 ps after it at ss, 1.08 V, -20 C, in int1 and int2 and in
the first two conversions.
