<!-- ---------------------------------------------------------------------------
     controller-edges.md    fewer controller edge instants per conversion
---------------------------------------------------------------------------- -->
# Controller edge instants

## Design

The controller changes its outputs on six rising clock edges per conversion, at 0, 40, 45,
55, 60 and 65 ns. Both integrators sample together on one samp_top (45 to 55 ns) and one
samp_bot (45 to 60 ns), int2's pairs open at 55 ns with the comparator clock, int1's pairs open
at 65 ns, and the swap state advances on the edge that starts the next conversion.

| Output | First plan (ns) | Now (ns) |
|---|---|---|
| hold2 falls | 50 | 55 |
| samp2_top, samp2_bot fall | 60, 65 | 55, 60 (samp_top, samp_bot) |
| samp1_top, samp1_bot fall | 75, 80 | 55, 60 (samp_top, samp_bot) |
| state advances | 70 | 0 of the next conversion |

## Why the plan was changed

The first controller moved its outputs on ten instants per conversion. A study of the
whole-modulator deck found 40 to 85 accepted time points after every such instant, most of the
points of a conversion, so each instant that two outputs can share is worth about 5% of the run.

int2's plates had to move anyway. Its bottom plates opened on the 65 ns edge on which int1
starts its reset, so part of int1's move towards its reset level reached int2 through the top
plate's parasitic capacitance, an error proportional to X1 (finding R19 of the design review).
With both integrators' sampling ending at 55 and 60 ns, every sampling plate is open before
int1's reset begins.

int1's sampling of the input has no reason to run past int2's. The input switches see only the
500 ohm source and the 200 fF input capacitors, so 10 ns of tracking settles far below a
millivolt, and int1's amplifier is not involved while its input capacitors sample. The sampling
instant of the input is the top-plate opening, now 55 ns, and the modulator bench sets the tone's
phase at that instant.

int2's reset starts at 55 ns, 10 ns after the strobe, when the comparators have decided and the
SR latches hold the bits, and it still lasts 45 ns.

The swap state needs no instant of its own. It moves on the edge that starts a conversion, while
every pair is still open, and the drivers gate each swap enable with the pair connection (conn).
st reaches those gates through one kit buffer, while conn rises only after hold has passed a
buffer, the break-before-make latch and its second NOR, so the new state is settled two gate
delays before any pair connects, whatever the corner. The state must never move on the edge at
which a pair opens (65 ns for int1), because there the order is the other way round and an old
enable could overlap a new one.

## Checked by

benches/ctrl_edges.sp, run at tt from the controller's co-simulation image, listed every output
edge at the times in the table above (first conversion at 17.5 ns, the state moving at 117.65,
217.65 and 317.65 ns). tests/test_phases.py runs the controller in Icarus and holds the benches'
phase table to it. The logic bench (benches/ctrl_tb.sv) asserts the edge table against a model of
it over 40 conversions.
