<!-- ------------------------------------------------------------------------
     trimladder-taps.md    pass-gate trees and the vocm tap of the trim ladder
------------------------------------------------------------------------- -->
# Trim ladder taps

## Pass gates

Each 16:1 tree uses one device per branch instead of a transmission gate. The vtgn taps sit
at 0.625 of vdd or more, where a PMOS conducts at every corner, and the vtgp taps at 0.375 of
vdd or less, where an NMOS does. The lines are static, so the on resistance only sets how fast
they recover from a kick. The trees hold 60 devices, and transmission gates would add 60 more
to the modulator deck.

## vocm

vocm is tap 9 of the 40-segment ladder (0.225 of vdd, 0.243 V at 1.08 V). At vdd/6 the low
output of a 300 mV step reached about 30 mV, where the output stage could not finish the
step in time. Tap 9 keeps a single-ended output below 0.42 V for the same step, under the
0.45 V limit of the NMOS pair switches.
