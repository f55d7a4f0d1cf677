<!-- ------------------------------------------------------------------------
     strongarm-hysteresis.md    SR latch loading caused comparator hysteresis
------------------------------------------------------------------------- -->
# StrongARM hysteresis from the SR latch

## What failed

In the first cut the latch nodes of the StrongARM drove the NAND SR latch directly. At tt
every 1 mV input that had to flip the held bit was lost, in both directions, while inputs of
the same sign as the held bit were resolved. The NAND whose other input is high presents its
full NMOS gate capacitance to the latch node, and the other NAND, with its series device off,
presents less. The side that already held the bit was therefore the faster one, which is a
hysteresis of several mV.

## Fix

An inverter with small devices now sits between each latch node and the SR latch. Both
inverters are in the same state when the strobe starts, so the latch nodes see equal loads
whatever bit is held. The offset ramps of the characterisation bench now show at most 0.3 mV
between the rising and falling trip points, less than one 0.4 mV step of the ramp.
