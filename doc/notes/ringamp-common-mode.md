<!-- ------------------------------------------------------------------------
     ringamp-common-mode.md    output common mode of the integrators
------------------------------------------------------------------------- -->
# Output common mode of the integrators

## 1 Why the common mode has memory

Each integrating capacitor floats while its pair is open, so a pair carries its common-mode
voltage (the mean of the voltages across its two capacitors) from one conversion to the
next, and hands it to whichever amplifier it meets. Within a conversion the output common mode
is fixed by charge on the virtual-ground island (pair plate, sampling and DAC top plates, input
capacitor cc) and on the gate island (g, cc, cf). The switched-capacitor CMFB acts only through
cf into g, so it cannot force the common mode, it can only leak it away. For the steady state
the island charges give

    e = [d (1 + cf/cc) - (cc d + q) / C'] / a,     a = (cf/cc) k

with e the output common mode against vocm, d the difference between the gate voltage at
balance and the auto-zero level, q the net charge that switches leave on the virtual-ground
island per conversion, C' the sum of the sampling, DAC and input capacitors, and k the fraction
of the output common mode that reaches cmx. With cf/cc = 0.2 and k = 0.7, 1 fC per conversion
moves int2's common mode by about 24 mV and int1's by about 14 mV, and d is multiplied by about
7. A stronger CMFB (larger cf) lowers both, but cf also loads g and adds to the common-mode
loop gain (section 3).

## 2 What failed and what fixed it

The figures below are the output common mode at 35 ns in the step deck at tt, first and fourth
conversion.

| Design state | int1 (mV) | int2 (mV) |
|---|---|---|
| Stage 1 at L = 0.5 um, stage 2 at 0.5 um, xrin 2u, code 8 | -17 to -54 | -50 to -110 |
| Stage 1 and stage 2 at L = 0.13 um, xrin 2u, code 13 | -10 to -27 | -31 to -70 |
| As above, vocm decoupled with 400 fF per amplifier, xrin 4u | -6 to -14 | -22 to -44 |
| As above, xrin 8u | 0 to 5 | -7 to -1 (two conversions) |
| Final: stages at 0.18 um, cf 20 fF, xrin 6u, DAC switches behind the top plates, code 14 | 0 to 5 | -13 to -10 |

Three causes were found.

1. The stage-1 auto-zero level must equal the gate voltage at which stage 2 and the output
   stage balance, or the difference d is multiplied by about 7. A DC sweep of one half showed
   that stage 1 at L = 0.5 um with stage 2 at 0.13 um would put the two trip points 50 to
   100 mV apart (d of -25 to -50 mV). Stages 1 and 2 have the same length, and d is 2.8 to
   4.5 mV at the four corners (DC sweep of one half at its balance point, code 14).
2. Every conversion the top-plate switches (phi, 2u each, two per half) leave about half
   their channel charge on the virtual-ground island, while the input reset switch xrin
   leaves its own, of the opposite sign, when it opens. The two are of one kind (NMOS at
   vocm with a full-swing gate), so they track over corners. xrin was widened until they
   cancel, at 8u with cf = 40 fF and at 6u with the final cf = 20 fF.
3. The droop of vocm at each reset (see the note on the reset) referenced every reset level
   to a vocm that was 10 mV low, and the outputs' common-mode charge is what made vocm
   droop. Decoupling vocm in each amplifier broke that loop.

## 3 Strength of the CMFB

Some revisions used cf = 40 fF with 100 fF sense capacitors (a = 0.28), which halves the
multiplier of section 1. It also adds about a fifth to the common-mode loop gain, and in hold,
where the loop is already four times faster than in integration, int1's outputs rang in phase
(30 to 40 mV, period 3 to 4 ns) at ss, 1.08 V, -20 C. With the virtual-ground charge balanced
by xrin the weaker feedback is enough, so cf is 20 fF with 50 fF sense capacitors. The ringing
in hold did not go away with it (see the note on hold).
