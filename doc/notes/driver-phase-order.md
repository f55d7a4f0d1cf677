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

## 4 Open hazard

The order of rst and phi rests on gate delays, and the lead of phi is already 90 to 110 ps.
A ring amplifier with more reset switches loads rst more and moves its fall later. Gating phi
with conn (phi = phi_int and conn) would make the order structural at the cost of a NAND and an
inverter per integrator. It has not been built or run.
