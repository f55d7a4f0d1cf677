<!-- ------------------------------------------------------------------------
     cint1-layout.md    drawing, checks and parasitics of the first integrator
------------------------------------------------------------------------- -->
# Layout of the first integrator

## 1 Floorplan

cint1 is drawn by layout/cint1.py, which places the unit array, the switch banks and the
wiring itself and takes the ring amplifier from layout/ringamp.py and the driver row from
layout/cint_drive.py. The trim ladder is drawn by layout/trimladder.py. The 80 units (cmim,
5.72 um x 5.72 um) and a ring of 40 dummies form one array of 10 columns by 12 rows at a pitch
of 7.2 um along a row and 9.0 um between rows, because the gap between rows holds each unit's
top-plate drop. The rows, read top first, are given below (upper case is a plus unit and lower
case a minus unit; A and B are the integrating pairs, I and Q the inputs, D and E the I and Q
DAC units).

    AaBbbBaA  BbAaaAbB  AaBbbBaA  IiQqqQiI  EeDddDeE  EeDddDeE  IiQqqQiI  AaBbbBaA  BbAaaAbB  AaBbbBaA

Every capacitor's units share the array's centre (the script prints the check, worst offset
0.00 pitch against a limit of 0.5). The swap switches of modes 0 and 2 sit in a column on the
west side of the array and those of modes 1 and 3 on the east side, each beside its amplifier
(xampi on the west, xampq mirrored on the east). The top-plate switches and the input
bottom-plate switches line the top edge, the DAC's reference and equalising switches the bottom
edge, and the driver row lies along the bottom.

## 2 Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| LVS refused the schematic of cint1 and of the ring amplifier | sign-off treats cparasitic as an ideal element | wire-load estimates taken out of the drawn cells (design note "Schematic of the drawn integrator") |
| Every PCell of the ladder came out turned by 90 degrees | a Trans object passed where an angle was meant | the angle passed in degrees |
| via_stack PCell stopped | its column and row counts must be integers, unlike the other PCell parameters | integers given |
| pSD.b, M1.d to M4.d, NBL.a, LU.a in the first DRC runs | PCells' own implants 0.24 um apart, pads under minimum area at short strips and via stacks, a PMOS well over 3 um tall breaking the tap's buried layer, too few taps | one implant box per row, pads added, PMOS fingers of 2 um at most, taps at both ends of every group and every 8 devices |
| Shorts of bno to vss, sbot to vdd, oip to oqp and phi to sbotb found by LVS | a bank longer than the array, a bank drawn without its finger setting, pin positions read as vectors (only turned, never moved, by a transform), a via over the first line under the array | asserts on the banks' length and on the line spacing, pins read as points |

## 3 Parasitics and settling

The first layout passed DRC and LVS, but the integrator did not work on its extraction: the
settling bench (cint1_settle at tt, code 14) gave a final of 274 mV for a 300 mV step and never
came within 1 mV in the 40 ns phase. Run without the extraction's wiring capacitors the same
netlist gave 299.8 mV in 14.0 ns, the schematic's figures, so the devices were right and the
wiring was not. Three attempts followed, each measured by extracting the cell and removing
classes of wiring capacitors from the netlist to see which mattered.

| Attempt | Change | Largest parasitics | Settling at tt / ss_hot |
|---|---|---|---|
| 0 (first cut) | eight Metal4 tracks at 0.6 um pitch under every row, the whole row long | 120 to 131 fF between neighbouring tracks of different plates (ano to apg among them), virtual grounds 107 to 113 fF | never (274 mV) |
| 1 | vss shields between all tracks | 215 to 267 fF from every pair plate to vss; the ring amplifier's inner nodes 14 to 26 fF | never (a limit cycle of 40 mV, period about 40 ns) |
| 2 | ring amplifier redrawn compact; tracks without shields and only as long as their units need; wide NMOS switches as one finger | pair plates 15 to 32 fF to vss, virtual grounds 30 to 41 fF, inner nodes 1 to 9 fF; 30 to 46 fF between p and n plates | 28.7 ns / never (a slow tail 2.6 mV short at 40 ns) |

Removing classes of capacitors from the second attempt's netlist at ss_hot located the rest:
without the couplings between the p plates and the n plates of the pairs it settles in 32.4 ns,
without the pair plates' capacitance to vss it does not settle at all. A capacitor between the
two sides of a differential node counts about twice on the virtual grounds and the outputs.
