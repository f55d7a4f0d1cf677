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
| M5.f, found outside sign-off: the trim ladder's three MIM bottom plates stood 0.3 um apart, where Metal5 beside a line wider than 10 um over a run of more than 10 um keeps 0.6 um | each plate encloses its MIM by 0.6 um (MIM.c) and the MIMs stood 1.5 um apart; the kit's deck, which sign-off runs, writes M1.e, M1.f, Mn.e and Mn.f as the separation of a metal from its own wide part, which finds nothing where two wide lines face each other | the plates, all on vss, joined into one plate; layout/wide_space.drc (`make wide`) checks these rules on both drawn cells |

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
| 3 | integrating rows of one polarity each, p and n spines apart with a vss spine between | p-n couplings 15.2 fF in all (from 281.6), none over 3.1 fF; plates 87 to 101 fF | 20.3 ns / 34.7 ns |

Removing classes of capacitors from the second attempt's netlist at ss_hot located what was
left: without the couplings between the p plates and the n plates of the pairs it settled in
32.4 ns, while without the pair plates' capacitance to vss it did not settle at all. A capacitor
between the two sides of a differential node counts about twice on the virtual grounds and the
outputs. The largest of those couplings came from side-by-side units of opposite polarity,
whose plates face each other across the 0.28 um gap of the Metal5 bottom plates, so the third
attempt rearranged the array rather than the tracks alone. In its extraction nothing dominates
any more: removing every capacitor that touches a pair plate gives 30.2 ns at ss_hot, removing
every wiring capacitor 25.2 ns.

The table below gives cint1_settle on the third attempt at the four locked corners, at the code
named for each corner, beside the schematic.

| Corner | Code | Extraction (ns) | Schematic (ns) | Final I / Q (mV) |
|---|---|---|---|---|
| tt | 14 | 20.3 | 14.6 | 293.9 / 287.3 |
| ss_cold | 15 | 22.6 | 20.1 | 294.4 / 288.2 |
| ss_hot | 15 | 34.7 | 25.5 | 294.3 / 288.1 |
| ff_hot | 15 | 33.1 | 20.4 | 292.7 / 285.6 |

The row (35 ns) is met at every corner, by 0.3 ns at ss_hot, and its 30 ns stretch is missed at
ss_hot and ff_hot. The extra wiring also lowers both paths' gain by 2 to 5%, the Q path by about
2% more than the I path.

## 4 The modulator's rows on the extraction

With cint1's extraction in the models configuration, one bench at one corner each gave the
figures below (layout of commit ff9c891).

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| settle | ss_hot | settling 39.3 ns, ringing 1.47 mV, reset ringing 0.28 mV | 35 ns, 0.5 mV, 0.5 mV |
| settle (its 20 mismatch samples at ss, 1.08 V) | ss_hot | yield 0.25 | at least 0.95 |
| model | ff_hot | model SNDR 37.6 dB, int1's shortfall 14.9 mV at a 300 mV step | at least 58 dB |
| swap | ss_cold | rotation error 9.5 mV | at most 20 mV |

The trim searches the residue at 27 C and takes three codes above its knee. On the extraction
the knee falls to codes 9 to 11, so at ss the trim takes codes 12 to 14, where cint1_settle needs
code 15 to meet 35 ns at 85 C, and the settle bench's own steps then miss. With these rows
failing, the models configuration simulates cint1's schematic beside the extracted trim ladder,
and the extraction's figures stand in signoff/pending. The next step is a layout with the plate
wiring at the schematic's estimates, which would need the switch banks inside the array's
rows (short plate tracks, no spines) or a larger unit pitch with the tracks between the units.
