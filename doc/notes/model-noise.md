<!-- ------------------------------------------------------------------------
     model-noise.md    capacitors, noise and comparator offset for the model
------------------------------------------------------------------------- -->
# Block parameters of the model

The model takes its capacitors, its noise and its comparator offset from benches/blocks.py, which
simulates the netlist that signoff gives at the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in six
short decks. parameters(corner, code) returns them in one dict. Noise is a differential variance
per path and per sample in V2, referred to int1's input (the int2_ktc_* terms to int2's input).
The amplifier and reset terms come from .noise and are estimates, and the dict lists them under
estimated.

## 1 Method

### 1.1 Capacitors

One .ac run at 1 MHz (deck blocks_capacitors) holds cint_net and refdac instances with the
parameters and rail ties that cint1.spice and cint2.spice give them. Each capacitor sits in the
phase that uses it, between a driven source and a sensing source, reached through its own
switches: the sampling capacitors while sampling (one input driven per instance, the top plate
sensed on vocm), pairs A and B in swap state 0 (outputs driven, amplifier inputs sensed) and the
DAC capacitors while integrating with both bits high (references driven, top plates sensed). Each
value is the imaginary part of the sensed current over the voltage across the capacitor's own
plates, so wire loads and junctions to ground are not counted. A change to a capacitor in a
circuit file moves its figure: with pair B halved in a copy of the tt netlist, it read 297.7 fF
against 594.9 fF.

The parasitic of the I virtual ground (Cp) is the node's whole capacitance while integrating, with
both virtual grounds driven in antiphase, less the sampling, DAC and pair A capacitors. The
sampling pair's shorted bottom plates are tied to the level they sampled through inductors that
are open at 1 MHz. The ring amplifier's input and CMFB capacitors end on its inner gate node, so
their current is read across the 55 mohm that the kit puts in series with every MIM.

### 1.2 kT/C

Each side of a capacitor pair keeps a charge of variance kT C when its switches open. Referred to
a sampling pair of mean capacitance Cs, the pair adds kT (C+ + C-) / Cs^2, which is 2kT/Cs for
the sampling pair itself. T is the corner's temperature. The worse of the I and Q paths is kept.

### 1.3 Reset noise

Deck blocks_reset_noise holds the whole macro at DC with both integrators in reset, as at the end
of int1's reset, at the trim code given. When reset opens, each first gate is an island whose
charge, over the input capacitor, is the offset that the next integration holds on the virtual
ground. A noiseless probe sums (1 + Ccmfb/Cin) times the gate minus the virtual ground, p side less
n side, and .noise integrates it from 1 MHz to 100 GHz. cmx is common to both halves, so the CMFB
capacitor adds only its share of the gate's own movement. An offset e on the virtual ground
charges the sampling, DAC and parasitic capacitors, so it reaches the state as
e (Cs + Cd + Cp) / Cs. That gain applies to a voltage, and reset_v2 is the offset's variance
times its square.

### 1.4 Integration noise

Deck blocks_integration_noise holds the macro at DC with both integrators integrating in swap state
0. The virtual grounds, the sampling bottom plates and the first gates have no DC path while
integrating, so inductors of 1 MH tie each virtual ground to vocm, each bottom plate to the level
it sampled, and each output to its own first gate less the gap between that gate's reset level and
vocm. The loop then finds the gate level at which its output stage rests, with the output within
5 mV of vocm at every corner run. The SR latches are tied to their rails the same way. The probe
is the charge on int1's I sampling and DAC plates over Cs, which is what those plates carry off the
virtual ground when phi falls. amplifier_v2 therefore holds the switches' noise during integration
beside the amplifier's.

### 1.5 Checks

Every call first runs an rppd unit and a fully-on sg13_lv_nmos switch, each on 100 fF, through
.noise (deck blocks_noise_check) and stops unless both read 0.9 to 1.2 kT/C. Both read it at every
corner run (0.988 and 1.008), so rppd shows its thermal noise and the switch's is positive. No
KLU is set in any .noise deck.

### 1.6 Comparator offset

The StrongARM alone sits at vocm behind 1 kohm and 100 fF per side, with its bit-line inverters,
and is strobed through the top level's buf_4 as in the modulator, for 10 ns of every 100 ns. A
coarse ramp of 4 mV steps over +-24 mV, up and back, finds both trip points, and a fine ramp of
0.2 mV steps over +-2.4 mV about their mean reads them (decks blocks_comparator_coarse and _fine).
Each trip point lies halfway between the strobe that flipped the output and the one before, to
+-0.1 mV. The offset is their mean and the hysteresis the rising one less the falling one.

## 2 Figures

The figures below were made by parameters() at commit 8358df8, called from a command bench through
`signoff sim` at each corner with no mismatch samples, at the codes that the trim chose in the CI
run of commit 1b572b8 (tt 13, ss_cold 15, ff_hot 14). ss_hot was not run.

The capacitors read as follows (fF). I and Q, p and n, and pairs A and B agree to 1e-9 at every
corner, so every pair and path ratio is 1.000.

| Capacitor | tt | ss_cold | ff_hot |
|---|---|---|---|
| int1 sampling, each side | 198.6 | 218.2 | 179.0 |
| int1 DAC, each side | 198.6 | 218.2 | 179.0 |
| int1 pair A or B, each side | 594.9 | 653.7 | 536.1 |
| int1 virtual-ground parasitic Cp | 59.5 | 61.0 | 58.0 |
| int2 sampling, each side | 99.5 | 109.3 | 89.7 |
| int2 DAC, each side | 99.5 | 109.3 | 89.7 |
| int2 pair A or B, each side | 198.6 | 218.2 | 179.0 |
| int2 virtual-ground parasitic | 59.5 | 61.0 | 58.0 |
| Ring amplifier input capacitor | 102.2 | 112.2 | 92.1 |
| Ring amplifier CMFB capacitor | 20.6 | 22.6 | 18.6 |

The noise terms are given below in V2, differential, per path and per sample. In band is the sum
over both paths times 1/64, and the SNR is taken against the -6 dBFS complex tone (0.04 V2).

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| ktc_sampling_v2 | 4.17e-8 | 3.20e-8 | 5.52e-8 |
| ktc_dac_v2 | 4.17e-8 | 3.20e-8 | 5.52e-8 |
| reset_v2 (estimate) | 5.01e-7 | 2.41e-7 | 7.92e-7 |
| amplifier_v2 (estimate) | 2.51e-7 | 3.74e-7 | 2.08e-7 |
| input_noise_v2 | 8.36e-7 | 6.79e-7 | 1.11e-6 |
| In band | 2.61e-8 | 2.12e-8 | 3.47e-8 |
| SNR against the -6 dBFS tone (dB) | 61.9 | 62.7 | 60.6 |
| Reset offset on the virtual ground | 9.47e-8 | 4.63e-8 | 1.47e-7 |
| Gain of that offset to the input | 2.30 | 2.28 | 2.32 |
| int2_ktc_sampling_v2, int2_ktc_dac_v2 (each) | 8.33e-8 | 6.39e-8 | 1.10e-7 |

The reset offset is 1.5, 0.94 and 1.75 times kT/C of the gate island (about 130 fF at tt) at tt,
ss_cold and ff_hot. It follows the first stage's current in reset (10, 1.6 and 28.5 uA), whose
devices and auto-zero switches make most of it. Of the integration term, the I amplifier makes 60%
at tt (70% at ss_cold, 50% at ff_hot), and the network and DAC switches the rest.

The comparator's offset is 0 and its hysteresis -0.02 mV at all three corners, both within the
+-0.1 mV that the fine ramp resolves. With nominal devices the cell is symmetric, so only a
mismatch sample gives it an offset.

A call took 43.1, 41.2 and 34.4 CPU seconds at tt, ss_cold and ff_hot on one thread, of which
the comparator took 14 to 17 and the two noise decks 15 to 23.

## 3 Against the plan

The plan's 3.9e-9 V2 in band for int1 (70.1 dB, 69.3 dB at 85 C) is what kT/Cs per side for each
of sampling, DAC and reset gives, 6kT/Cs per path. The sampling and DAC terms agree with it: they
read 2.61e-9 in band at tt, the plan's share of 2.59e-9. The rest does not.

| Item | Plan | Measured at tt | Why |
|---|---|---|---|
| Cp | 30 fF | 59.5 fF | eight 4u pair-switch terminals, four top-plate switches and 13 fF of wire load sit on each virtual ground |
| Offset gain (R19) | 2.15 | 2.30 | Cp |
| Reset offset per path | 1.9e-8 (2kT/430 fF) | 9.47e-8 | it is stored on the gate island (about 130 fF), not on the virtual ground, with 1.5 times its kT/C |
| Reset term | 4.1e-8 (gain on the variance) | 5.01e-7 (gain squared) | the gain acts on a voltage |
| Integration term | not counted | 2.51e-7 | first stage and switches while integrating |
| Total in band | 3.9e-9, 70.1 dB | 2.61e-8, 61.9 dB | |

With the ideal loop's 67 to 69 dB, the model would then land near 60 dB, above the 58 dB row and
well short of the 64 dB stretch row. The reset term dominates at tt and ff_hot, and the
integration term at ss_cold.

## 4 Where the figures are estimates

The ring amplifier slews and then stops in its dead zone, and .noise linearises it at one point:
the gate where the output stage rests (0.12 uA in each output device at tt) with the output at
vocm. The
amplifier and reset terms are therefore bounds, not measurements. The following is left out of
them:

- the noise that the pair keeps when it opens in hold, 25 ns after the plates leave (Cp's share);
- the offset's direct part at int1's output, which int2 samples but int1 does not integrate;
- the gate island's capacitance to the rails (gates, switches and its 2 fF wire, a few percent of
  the island), which would raise the reset term by up to about 10%;
- the drain of the amplifier's own reset switch in Cp, about 1%;
- noise below 1 MHz, taken as cancelled by the auto-zero. Integrating from 10 kHz adds 14% to the
  reset term and 38% to the integration term at tt, and starting at 10 MHz takes 9% and 24% off;
- int2's amplifier and reset noise, which int1's gain shapes, and the Q amplifier, which is the I
  amplifier's copy.

Under a mismatch sample, the decks draw their own instances, not the die's. The comparator's
offset there is that of a sample of the cell, not of the macro's own comparator.

## 5 Problems met

The table below lists each problem met while building the decks, with its cause and its fix.

| Problem | Cause | Fix |
|---|---|---|
| Integration noise read 300 times too low, and the reset deck's operating point came out as NaN | hold is high while the pairs are connected, and the two decks had it the other way round | integration holds hold1 and hold2 high |
| A servo that drove each first gate from its output found g at -109 V and vocm below ground | an unbounded behavioural source in a loop of high gain | an inductor from each output to its gate through a fixed level shift from the reset deck |
| Both SR latches sat at their balance point (0.585 V) despite a .nodeset, with every DAC switch half on | the latch is bistable and gmin stepping ends at its balance point | each latch node tied to its rail through an inductor, and the bench checks the bit lines |
| The capacitor deck's gmin and source stepping failed at ss_cold, 19.5 CPU s | plates that no switch holds | 1 Tohm from every node (rshunt), 5.5 CPU s and the same values to 1e-8 |
| int2's parasitic moved by 2 fF with rshunt | its shorted bottom plates floated to 0.72 V or 0.35 V, by leakage | bottom plates tied to their sampled level |
| Strobed every 10 ns, the comparator read -0.95 mV offset and -1.5 mV hysteresis at ss_cold, and one ramp stopped with 'timestep too small' | 6 ns of reset did not clear its nodes, so each decision moved the next | strobed as in the modulator (10 ns in 100 ns), gear with reltol 1e-4 |
