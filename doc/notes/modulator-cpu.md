<!-- ------------------------------------------------------------------------
     modulator-cpu.md    CPU time of the whole-modulator run and what sets it
------------------------------------------------------------------------- -->
# CPU time of the modulator run

## 1 Cost model

The modulator deck runs the transistor-level macro for 288 clocks with the controller in
d_cosim. Its CPU time is the number of Newton iterations times the cost of one iteration, and
nearly all of an iteration is the evaluation of the PSP and rppd instances, which have no bypass.
The iterations follow the accepted and rejected time points, about four to a point. The bench
prints both parts as figures so that every sign-off report carries them.

| Figure | Meaning |
|---|---|
| sim_cpu_min | CPU minutes of the modulator deck and the controller's power run |
| deck_cpu_min | CPU minutes of the modulator deck alone |
| ctrl_cpu_min | CPU minutes of the controller's power run |
| cpu_seconds_per_clock | deck CPU seconds per simulated 100 ns clock |
| points_per_clock | accepted time points per simulated clock |

CPU seconds per clock depend on the load of the machine, because eight ngspice runs on eight
cores share the caches and the memory bus. Points per clock do not, so they are the figure to
compare between runs made at different times.

## 2 Where the time points go

A breakpoint of an analog source cuts the next step to a tenth of the shorter of the last step
and the gap to the next breakpoint, and the step then at most doubles per point. A clock edge
of 50 ps therefore cost 17 to 19 points even when nothing else moved, and the 20 edges of a
conversion were 340 of its 790 points. Only 7 of the 20 edges move a controller output (0, 40,
45, 55, 60, 65 and 75 ns). The other 13 now come from a digital source (d_source) merged with the
analog clock by an OR gate, and the analog clock carries only the 7 edges that need an analog
time point. The bench checks that every controller output moves within 0.5 ns of one of those
instants, and fails otherwise.

With the idle edges gone, the 0.5 ns step limit that .tran took from its print step put two
points into every quiet nanosecond. The deck now limits the step to 1 ns. Each of the 7 instants
still costs 35 to 85 points (the bridge ramp, the kit buffers, the switches and the ring
amplifiers' response), and those are now most of the run.

## 3 Changes and their effect

All runs below are at tt on the modulator deck, 8 clocks for the first row and 4 for the
others. Points and iterations are per 100 ns clock over the whole run, the reset period
included.

| Deck | Points per clock | Iterations per clock |
|---|---|---|
| Committed deck, default solver, clock at 50% duty | 882 | 3422 |
| KLU, merged clock edge, leaner drivers and ladder, state at time zero | 785 | 2903 |
| Idle clock edges from a digital source | 611 | 2442 |
| Step limit of 1 ns | 542 | 2326 |

The cost of one iteration fell with KLU and with the device count below. Run one after the
other on the same loaded machine, four clocks of the committed deck took 60.8 CPU seconds per
clock and four clocks of the deck above 20.1, a factor of 3.0. The committed deck took 87 CPU
minutes for 288 clocks at tt on a quiet machine, so the deck above should take about 29 there.

The device counts of the macro before and after are given below.

| Part | PSP before | PSP after | rppd before | rppd after |
|---|---|---|---|---|
| Switch drivers, each integrator | 80 | 64 | | |
| Kit cells in the top level | 64 | 48 | | |
| Trim ladder | 68 | 68 | 40 | 31 |
| Whole macro | 626 | 578 | 40 | 31 |

The top level lost the two controller-input buffers on the bit lines (the DAC bit lines are
the controller's inputs) and drives each bit line with an inv_2 from the opposite latch output
instead of a buf_2. Each integrator's drivers share one NAND between ca(k) and cb(k+1). The ladder
spans the unused taps 16 to 24 with one rppd.

Options that were tried and not taken are listed below, each against the deck of the last row
above or the one before it.

| Option | Iterations | Why not taken |
|---|---|---|
| Sawtooth clock (fast rise, slow fall) | 9% fewer | ngspice dropped the rise-end breakpoint of some periods, and those edges reached the controller up to 150 ps late |
| Every clock edge digital | 25% fewer | Icarus reported time reversals at the 60 and 75 ns edges, where outputs move |
| Digital clock echoed to an analog node by a dac_bridge | 35% more | the bridge ramps caused many rejected points |
| xtrtol 2 | 10% fewer | outputs moved by up to 0.6 mV against the trtol of 1 that XSPICE sets |
| xtrtol 4 | 18% fewer | outputs moved by up to 2.3 mV |
| abstol 1e-10 and vntol 1e-5 | 4% fewer | too little to pay for a looser Newton test |
| d_cosim output delay of 100 ps | 3% fewer | too little for moving every phase by 90 ps |
| Step limit of 2 ns | 2% fewer than 1 ns | moved outputs by up to 2.1 mV |

To judge accuracy, every option was compared with a run at reltol 1e-4 over the first five
conversions, before any bit differs. The accepted deck of the committed options (KLU and the
merged clock) differs from it by 0.8 to 1.5 mV at the end of integration, and the deck above
by 0.7 to 1.8 mV, so the changes stay within the error that reltol 1e-3 already carries.

## 4 Runs

The machine was shared with other runs throughout (load average 4 to 8 on 8 cores), which
raised every CPU time by 2 to 3 times over a quiet machine. The 32-clock pilots and the full runs
below were made with `signoff sim benches/typical.toml modulator` on commit 97decdf (later
commits changed only comments and notes), at trim code 8, with the controller's power run
included. The pilots give no spectrum.

| Corner | Clocks | Deck CPU (min) | Controller CPU (min) | CPU per clock (s) | Points per clock | Power (mW) |
|---|---|---|---|---|---|---|
| tt | 32 | 8.98 | 1.34 | 16.2 | 541 | 0.406 |
| ss_cold | 32 | 9.34 | 1.33 | 16.8 | 549 | 0.216 |
| ss_hot | 32 | 8.33 | 1.18 | 15.0 | 516 | 0.237 |
| ff_hot | 32 | 8.94 | 1.43 | 16.1 | 529 | 0.738 |
| tt | 288 | 76.0 | 1.29 | 15.8 | 536 | 0.406 |
| ss_cold | 288 | 84.3 | 1.42 | 17.5 | 552 | 0.216 |
| ss_hot | 288 | 77.9 | 1.49 | 16.1 | 514 | 0.237 |
| ff_hot | 288 | 79.3 | 1.53 | 16.4 | 523 | 0.738 |

The full runs gave the figures below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 62.09 | 38.88 | 56.31 | 62.88 |
| sir_db | 98.06 | 41.70 | 63.45 | 71.82 |
| closure | 0 | 0 | 0 | 0 |
| npd_db | -15.05 | -14.55 | -14.41 | -17.03 |
| analog_power_mw | 0.260 | 0.104 | 0.123 | 0.543 |
| ctrl_power_mw | 0.145 | 0.112 | 0.114 | 0.195 |

At ss_cold the in-band noise is 23 dB above that at tt, which fits the first-cut ring
amplifier's slow settling and reset limit cycle at that corner, and the record only just meets
the 38 dB row.

The committed deck's pilot at tt had taken about 20 CPU minutes for 32 clocks, and its
controller's power run 5 minutes of wall time for two conversions. The power run now covers one
conversion with KLU and a 1 ns step limit, and gave 0.1454 mW in 81 CPU seconds against
0.1457 mW in 192 for the two-conversion run at tt, one after the other on the same machine.

Two runs that differ only in stop time (8 and 10 conversions) gave the same bits over their
first 8 conversions, listed below. At tt their waveforms agree exactly over the first 800 ns.

| Corner | Bits (I Q) of conversions 0 to 7 in both runs |
|---|---|
| tt | 01 00 01 10 00 11 00 10 |
| ss_cold | 01 00 01 00 01 01 01 10 |

## 5 What cost most before the last changes

The 5 ns slots that start at the seven instants hold 84% of the points of the full run at tt
(442 of 524 a clock). Each takes 32 to 65 points in its first nanosecond, where the analog clock
edge, the bridge ramps and the kit buffers switch, and the ring amplifiers' response the rest. About one attempted point in five is rejected, and each point takes about
four Newton iterations. The ring amplifiers are 248 of the 578 PSP instances. The next steps,
not taken here, are a controller with inverted outputs so that the top level can enter through
inverters (20 instances), and xtrtol 2 (10% fewer iterations, 0.6 mV).

## 6 Changes for a CI run under 90 minutes

The CI run of commit 9cc4615 met every modulator row at every corner but took 97 minutes
(5842 s, of which 5742 s in the specification check), against the 90 that the plan allows.
sign-off runs the benches of the rows in the order of the specification, on one core each, so
the four modulator runs start only after the settle corners, the 20 yield samples and the
start-up corners, about a quarter of an hour in, and the longest of them then sets the end.

Three changes followed, each measured on the same 12-clock deck at tt (ngspice 45, one thread,
five runs side by side):

| Deck | CPU (s) | Points | Iterations | Integrator outputs against the first row |
|---|---|---|---|---|
| Six instants, trtol 1 as XSPICE sets it | 228 | 8654 | 29349 | |
| abstol 1e-10, vntol 1e-5 | 225 | 8643 | 28044 | not taken, 1.5% |
| reltol 2e-3 | 196 | 7230 | 24596 | not taken: looser than the SPICE default |
| xtrtol 2 | 200 | 7229 | 24889 | at most 0.08 mV in int1, 0.25 mV in int2 |
| xtrtol 3 | 177 | 6481 | 22470 | at most 0.13 mV in int1, 0.57 mV in int2 |

The outputs were compared at 39.5 ns (end of integration) and 54.5 ns (end of int2's hold) of
each of the 12 conversions, and every run gave the same bits (I 000101011101, Q 101001000000).
The deck now sets xtrtol to 3, still below the SPICE default of 7, for 22% less CPU. The
controller's power run, which does not depend on the modulator deck, now runs beside it instead
of after it, which takes its 1.3 to 1.6 CPU minutes off the end of each corner. The settle and
start-up benches print their own sim_cpu_min, so that the README's CPU table covers every
command bench.

With these changes the CI run of commit f361f6c (`.ci/run` on a fresh clone) took 74 minutes
(4450 s). Its four modulator decks took 56.1 to 63.1 CPU minutes at 401 to 420 points per
clock, the controller's power runs 1.36 to 1.41 beside them, and the figures held: SNDR 53.1 to
64.0 dB and closure 0 at every corner, with the same bits at tt as `make corners` on commit
d7d48ef. The deck is still over the plan's 45 CPU minutes a corner (cpu_budgets in
signoff/pending). Section 5 found most points in the first nanosecond after each instant, on
the deck before these changes; the split was not measured again, and the next steps are those of
section 5.

## 7 Modulator rows first

With the rows in the specification's order, the CI run of commit 02078dc took 102 minutes, and
the four modulator runs began 7 to 18 minutes into the check. The locked rows now list the
modulator first, so sign-off starts those four runs at once. The settle, start-up and model
benches, the flow bench and the unit tests also lower their own scheduling priority by 10, so
that when every core is busy the modulator decks, which set the end of the check, are not slowed
by the shorter runs beside them. No figure depends on that, and the CPU that each bench prints
is unchanged.

The CI run of commit 3bbd9ab (`.ci/run` on a fresh clone with an empty HOME, on 8 cores) took
86 minutes (5176 s): 4712 s for the specification check and 454 s for the planted faults. The
modulator runs started 10 s into the check, took 65.0 to 72.9 CPU minutes at the trimmed codes
(tt 14, ss 15, ff 15) and ended 71 to 79 minutes into it, so their decks ran at about 0.9 of a
core each. During the run the machine showed about 15% of its CPU time stolen by the host, and
the other runs of the check ended before the modulators did. The modulator's own CPU is still
over the plan's 45 minutes a corner, and a run with the drawn core adds DRC, LVS, extraction, the
analog configuration and a slower extracted netlist, so 4 minutes of slack are not enough for
it. The next steps are those of section 5, and a trim that runs both signs of a code in one
ngspice session, which would save the 4.5 s of set-up of each trim deck.

## 8 The extracted first integrator

Every bench now simulates the extraction of cint1 and the trim ladder. The 32-clock pilot at tt
(`make pilot`) measured the slowdown before the whole run. Its figures are given below, each run
on one thread beside at most two other runs.

| Netlist | xtrtol | Deck CPU (min) | CPU per clock (s) | Points per clock | Code |
|---|---|---|---|---|---|
| schematic of cint1 | 3 | 6.85 | 12.3 | 415 | 14 |
| extraction, second layout attempt | 3 | 8.78 | 15.8 | 429 | 15 |
| extraction, same layout, frozen copy | 3 | 9.29 | 16.7 | 429 | 15 |
| extraction, same layout, frozen copy | 7 | 7.71 | 13.9 | 362 | 15 |

The extraction holds 302 MOS in cint1 against about 240 in its schematic (a wide switch drawn
with several fingers is one device per finger), 1775 wiring capacitors, and junction areas on
every device. Removing the wiring capacitors or the junction areas from the settling deck did not
make it faster, so the device count is what costs, about 28% at tt. The modulator deck's
transient tolerance was raised from xtrtol 3 to the SPICE default of 7, which took 17% less CPU on
the extraction with the same 32 bits and int1's plate within 0.35 mV rms (3.6 mV at the worst
instant, on an edge). The first 32 clocks of both runs were compared on the same frozen copy of
the project, side by side.

In the CI run of commit 79baa41 the deck at ff, 1.32 V, 85 C stopped 378 ns in at xtrtol 7
("timestep too small"); a 1.2 us copy of it ran at 5 and at 3. In the CI run of commit 436db56
the run repeated at 5 stopped 5.68 us in, so the bench now repeats a stopped run at 3, the value
of the last green run. The three other corners ran to their end at 7, with deck CPU of 48.0 to
51.1 minutes against 65.0 to 72.9 at 3 in the CI run of commit 3bbd9ab.
