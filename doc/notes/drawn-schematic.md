<!-- ------------------------------------------------------------------------
     drawn-schematic.md    schematic of cint1 made ready for its layout
------------------------------------------------------------------------- -->
# Schematic of the drawn integrator

## Unit capacitors

int1's network and DAC were written as one long cap_cmim per capacitor (four or twelve 50 fF
units end to end), shared with int2 through cint_net and refdac with the unit count as a
parameter. The drawn array holds 80 separate units, and the kit's netgen setup compares the
perimeter of parallel capacitors as well as their area, so one long device would not match its
units. A parameter cannot set how many instances a subcircuit holds, so the switches of both
blocks moved into subcircuits of their own (cint_sw, refdac_sw), and cint1.spice now holds
int1's network and DAC as 80 unit instances around them (cint1_net, cint1_dac). int2 keeps its
long capacitors in cint_net and refdac. Each unit also takes its own mismatch draw.

The first try kept cint_sw inside cint_net.spice. Sign-off took the subcircuits of a listed
cell only from that cell's own file, and stopped with "the schematic of cint1 has no .subckt
cint_sw". Each switch block is therefore its own file and its own listed cell.

## Wire-load estimates

The schematic carried its wire loads as cparasitic instances: 6 fF on each virtual ground,
10 fF on each output and a few fF on the plates, and 2 to 4 fF inside each ring-amplifier half.
The kit's own netgen setup ignores cparasitic, but sign-off's LVS refuses it as an ideal
element (found when the ring amplifier's layout was checked alone), so no drawn cell may hold
one. The estimates were taken out of cint1's network and DAC and out of the ring amplifier. int2
is not drawn and keeps its network's estimates. The ring amplifier's 4 fF on each output moved
into cint2 as a wire load on each of int2's outputs, and its 2 fF on the first gate and on the
common-mode node was dropped for int2. The extraction replaces all of them for int1.

## Names inside int1

The extraction is flat, so a node such as xnet/apg of the schematic is the net xnet_apg of the
extracted cint1. Every preset and probe inside int1 is named through one function of the
benches (common.inner), which reads the netlist that sign-off gives and flattens the name where
cint1 is an extraction. The swap deck is a plain deck, so its start state is written by
benches/swap_start.py with the flat names. Every deck saves a plate of int1 by its flat name, so
a run on another netlist stops with "no such vector".

The model bench measures int1's capacitors on a whole cint1 of that netlist, with sources tied
to its inner plates and every switch open, and its virtual ground while integrating with the ring
amplifiers' first gates following it. On the schematic the parasitic on int1's I virtual ground
reads 65.2 fF this way, against 65.0 fF measured on cint_net and refdac with the old wire loads.
