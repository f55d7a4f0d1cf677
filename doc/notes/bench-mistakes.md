# Bench mistakes met while bringing up the benches

## A warning read as a failure

The settle bench at ss, 85 C stopped with "singular matrix". ngspice had printed
"Warning: singular matrix" during gmin stepping of the operating point, and the transient then
ran to its end. The failure pattern in benches/common.py matched the words alone. It now
matches error and fatal lines, time-step failures, aborted runs and missing vectors, files or
models, and a singular-matrix warning no longer voids a run.

## Start-up compared against the wrong instant

The start-up bench first compared each bias line, read 95 ns into every conversion, with the
last sample of the record. The vocm line takes the reset charge of sixteen virtual-ground nodes
in every conversion, so it is never at the same value at two phases, and tt read 1.93 us. Each
line is now compared with its value at the same phase of the last conversion, and tt reads
0.83 us.

## Shared and seeded runs of the settle bench

`signoff sim` of the settle bench at one corner also ran the yield row's twenty samples at that
corner. Single-corner checks now pass `--samples 0`. A second `main` left in settle.py by an edit
shadowed the first and would have failed every seeded run. One seeded sample run outside signoff
(ss, -20 C, seed 7) exercised the corrected path before the sign-off run.

## Two runs of one bench at once

A `signoff sim` of the settle bench at ss_hot stopped after 2 s with "another run is using
build/signoff/tolmer_iq.sim.settle", because a run at ff_hot had started in the same folder a
moment before. Each run empties its folder first, so two corners of one bench must not share
it. Runs that go side by side now each get their own `--out` folder.

## Settling that follows the time step

The first settle runs compared the held run with a normal run and took a 0.2 ns largest step.
A coarser step looked like a cheap saving, but the settling time moved from 15.5 ns to 17.0 ns
at 0.5 ns and to 18.5 ns at 1 ns in int1 at tt, and the reset movement from 0.04 mV to 0.10 mV
and 0.15 mV, while 0.1 ns gave 15.1 ns. The bench keeps 0.2 ns and instead reads every figure
from the held run alone, which matched the normal run exactly up to 39.9 ns.

## Start-up read between time points

The start-up figure at code 0 and tt was 1.02 us with a 1 ns largest step, 0.82 us with 2 ns
and 1.42 us with 5 ns. The reset movement of the first-cut ring amplifier sits at 0.35 mV to
0.5 mV for about a microsecond after the ramp, so the verdict of each conversion hangs on a few
tens of microvolts, and with a 2 ns step the 5 ns read window held only two or three time
points. Constant-level points every 0.5 ns over each read window on the hold1 source now make
ngspice place time points there, for about 1% more CPU time.

## Start-up stopped by the time step

The start-up run at ss_cold and code 0 stopped at 1.27 us with "Timestep too small" (trouble
with node vdd), 45.8 ns into a conversion, once the read-window points had been added. The same
deck without those points, and the same deck at reltol 5e-4, both ran through that instant, and
an earlier run without the points had passed the whole record. The point of failure moves with
the step history, so no setting can be shown safe in advance. A run that stops this way is now
repeated once at reltol 5e-4, with both logs kept and the repeat named on stderr, and any other
failure still stops the bench.

The first repeat printed the ngspice failure text on stderr, and `signoff sim` voided the run
although its figures were complete. The repeat is now named without that text.

## Sign-off runs that did more than they were asked

Two runs made while working cost far more than meant. `signoff run --only faults` first runs
the whole clean specification, every bench at every corner with the 20 yield samples, so that
it can show that the planted fault turns a passing row into a failing one; it was stopped once
the faulted swap decks had printed (1031, 819, 815 and 921 mV at the four corners against the
20 mV row). `signoff sim ... settle --corner X` also runs the yield row's 20 mismatch samples at
X, since the row's corner list is replaced by X; `--samples 0` leaves them out. Twenty samples
at once on a machine already running four modulator decks raised its load to 35, which stretched
those decks' wall time but not their CPU time, the figure that the notes quote.

## A CI run over its time

The CI run of commit 9cc4615 met every modulator row but took 97 minutes against the 90 that
the plan allows. Sign-off starts the runs in the order of the specification's rows, so the four
modulator runs, the longest, started only after the settle corners, the yield samples and the
start-up corners. The modulator deck was made 22% cheaper and its controller power run moved
beside it (design note "CPU time of the modulator run", section 6).

A study of the trim deck's lead-in set phases.LEAD_NS in a script and read the runs at the new
lead plus 35 ns. phases.transitions takes its first_ns default when the module is loaded, so the
conversion still started at 30 ns, and the readings seemed to depend on the lead by up to 20 mV.
The trim passes first_ns to transitions itself; read again that way, 10 ns and 30 ns of lead
gave the same errors to 1 uV.

The trim and the model's settling runs now run two decks side by side in threads. common.run
took each deck's CPU time as the change of the CPU time of every finished child, which counts a
neighbour that ends meanwhile twice, so it now waits for its own process with wait4 and takes that
process's time. The first version of that change removed common.child_cpu, which the logic and
flow benches still used; their first runs through signoff stopped on the missing name, and the
function was put back for them.

The CI run of commit cfeaa6f, the first to run the unit tests beside sign-off under make -j2,
measured no flow row: the flow bench's make of the stock flow inherited the parent's job server
through MAKEFLAGS, ran the flow's steps out of order and stopped on a missing floorplan SDC.
Run alone through signoff, the same bench had passed. flow/ctrl_flow.sh now drops MAKEFLAGS,
MFLAGS and MAKELEVEL before it calls the flow, and the bench was checked again under make -j2.

## A test that read the row order

With the lock's rows reordered so that the modulator rows come first, the test of the datasheet
tables failed: it looked for the settling row as row 1 of the generated table. The order is the
lock's, so the test now looks for the row by its name.
