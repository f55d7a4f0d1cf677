<!-- ------------------------------------------------------------------------
     modulator-start.md    operating point and state at time zero of the modulator deck
------------------------------------------------------------------------- -->
# Start of the modulator deck

## 1 Failure

At ss, 1.08 V and -20 C the modulator deck stopped before its first time point. Dynamic gmin
stepping, true gmin stepping and source stepping all failed, and the transient operating point
ended with NaN on every node ("Transient solution failed") after 75 CPU seconds. At tt the
same deck failed gmin and source stepping too and fell back to the transient operating point,
which left both SR latches of the comparators at their balance point, so the first bits came
from numerical noise.

## 2 Cause

Before the first conversion the controller is in reset and holds every phase low, so every
switch of the two capacitor networks and the two DACs is off. The integrating pairs were set at
time zero already, but the sampling plates, the DAC plates and the series nodes between the DAC's
phase and bit switches were tied to the rest of the circuit only by capacitors and by the leakage
of off transistors. That leakage is smallest at ss and -20 C, where the Jacobian of the
operating point came closest to singular. The SR latch adds a metastable solution of its own.

## 3 Fix

Every deck now sets these nodes with .ic. ngspice holds them during the operating point and
releases them at the first time point, so the operating point is well posed and the transient
starts from a known state. The values used are given in the table below.

| Nodes | Value at time zero |
|---|---|
| Integrating pairs A and B, both plates | vocm (no charge) |
| Sampling and DAC top plates | vocm |
| Sampling and DAC bottom plates | vdd/2 (a sampled zero) |
| DAC series nodes on the vrefp side | vdd/2 + 0.2 V |
| DAC series nodes on the vrefn side | vdd/2 - 0.2 V |
| StrongARM internal nodes fp, fn, lp, ln | 0 (reset) |
| StrongARM isolation inverter outputs | vdd |
| SR latch outputs | bit 0 on both paths (outp low) |

The functions are integrator_plates and comparator_state in benches/common.py. With a supply ramp
(the start-up bench) every node starts at 0 V with the supply, which is a trivial operating
point, and only the pairs are named.

With these lines the operating point converged by dynamic gmin stepping at all four corners,
and at ss_cold with both the default solver and KLU, and every transient ran. The design review (R21) records that KLU,
reltol 1e-4 and more gmin or source steps had not helped, which fits a matrix that was itself
near singular.

## 4 Check

Two runs of the modulator deck that differ only in stop time (8 and 10 conversions) must give
the same bits over their first 8 conversions. The runs and their bits are listed in the note on
the CPU time of the modulator run, section 4.
