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

All runs below are at tt on the modulator deck with the bits read as in the bench. Points and
iterations are per 100 ns clock over the whole run, the reset period included.

| Deck | Points per clock | Iterations per clock |
|---|---|---|
| Committed deck, default solver, clock at 50% duty | 882 | 3422 |
| KLU, merged clock edge, leaner drivers and ladder, state at time zero | 786 | 2861 |
| Idle clock edges from a digital source | 611 | 2442 |
| Step limit of 1 ns | 542 | 2326 |

The cost of one iteration fell with KLU (1.47 times, measured before on the same deck) and with
the device count below. On a quiet machine the committed deck took 87 CPU minutes for 288 clocks
at tt, so the deck above should take about 87 x (2326 / 3422) x (609 / 666) / 1.47, or 37 CPU
minutes. The controller's power run adds about 1.3 CPU minutes.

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
| d_cosim output delay of 100 ps | 3% fewer | moved outputs by up to 2.8 mV |
| Step limit of 2 ns | 2% fewer than 1 ns | moved outputs by up to 2.1 mV |

To judge accuracy, every option was compared with a run at reltol 1e-4 over the first five
conversions, before any bit differs. The accepted deck of the committed options (KLU and the
merged clock) differs from it by 0.8 to 1.5 mV at the end of integration, and the deck above
by 0.7 to 1.8 mV, so the changes stay within the error that reltol 1e-3 already carries.

## 4 Runs

PLACEHOLDER

## 5 What still costs most

PLACEHOLDER
