<!-- ---------------------------------------------------------------------------
     datasheet.md    tolmer-iq datasheet
---------------------------------------------------------------------------- -->
# tolmer-iq: quadrature bandpass delta-sigma modulator

## 1 Description

tolmer-iq is a second-order quadrature bandpass delta-sigma modulator for the sense channel of a
MEMS gyroscope, built as a hard macro on IHP SG13G2 with sg13_lv devices, cap_cmim and rppd. It
samples at fs = 10 MS/s from a 200 MHz master clock and converts a complex band of 156.25 kHz
centred at fs/4, so the complex oversampling ratio is 64. The supply range is 1.08 V to 1.32 V
and the temperature range -20 C to 85 C.

## 2 Loop

The loop is two cascaded complex integrators with a 1-bit quantizer on each path. In units of
full scale (0.4 V differential), with V = sgn(Re X2) + j sgn(Im X2), it is

    X1(n) = j X1(n-1) + a1 (U(n-1) - V(n-1))         a1 = 1/3
    X2(n) = j X2(n-1) + c1 X1(n-1) - a2 V(n-1)       c1 = -1/2, a2 = j/2

Both NTF zeros sit at z = j. The ideal loop (model/loop.py) gives 62.8 dB over the band at
65536 points for a -6 dBFS tone at bin 65 N/256 with phase 0, and 58.4 dB with a closed record
(closure 0) at 256 points. Over tone phases the 65536-point figure moves between about 63 dB and
70 dB, because the tone sits on a rational frequency. The model's long record therefore puts its
tone at the prime bin 16649 (2.540 MHz), where the ideal loop gives 68.9 dB with phase 0. Every
65536-point figure here uses a 4-term Blackman-Harris window.

Each integrator holds an I and a Q ring amplifier and two integrating pairs, A and B. Pair A
meets the amplifiers in mode k and pair B in mode k+1 of the table below, where k is the swap
state, so each amplifier integrates once per clock and the multiplication by j is wiring.

| Mode | Amplifier | Polarity |
|---|---|---|
| 0 | I | direct |
| 1 | Q | direct |
| 2 | I | crossed |
| 3 | Q | crossed |

## 3 Circuit

The virtual grounds, the top plates while sampling, and the amplifier outputs all sit at vocm,
0.225 of vdd, taken from the trim ladder. A transmission gate at mid-rail is close to open at
ss, 1.08 V and -20 C, so every switch on these nodes is an NMOS. The input capacitors' bottom
plates sample the input and are shorted in pairs while integrating, so only differential charge
moves. The DAC has capacitors of its own, whose bottom plates are shorted while sampling (they
meet at vcm) and switched to vrefp or vrefn by the bits while integrating.

The capacitors are built from 50 fF cap_cmim units, as listed below.

| Capacitor, each side | int1 | int2 |
|---|---|---|
| Input | 200 fF (4 units) | 100 fF (2 units) |
| DAC | 200 fF (4 units) | 100 fF (2 units) |
| Integrating, pairs A and B | 600 fF (12 units) | 200 fF (4 units) |

Each ring amplifier half is a diode-loaded first inverter, a second inverter whose drains are
split by the dead-zone transmission gate (gates vtgn and vtgp), and a small output inverter
whose split gates take the two drains. A 100 fF input capacitor stores the first inverter's trip
point during reset. Reset never closes the three-inverter loop: it ties the first inverter's
input to its own output (a one-stage loop that cannot cycle), cuts the output stage off at its
shared header and footer, and holds each output on vocm with a switch, so every integration
starts from vocm. A switched-capacitor common-mode feedback senses both outputs through 50 fF
against vocm and feeds the first gates through 20 fF. Each amplifier carries 600 fF of MIM on
its vocm line. int1 and int2 use the same amplifier on the same trim code. The comparator is a
PMOS-input StrongARM with an SR latch. The trim ladder spans vdd in 40 units of rppd, with the
unused taps 16 to 24 in one body (31 segments), and gives vtgn = vdd (25 + code)/40,
vtgp = vdd (15 - code)/40 and vocm = 0.225 vdd, so code 0 is the widest dead zone. The code is
set per die by the production trim (section 7).

## 4 Timing

Every edge falls on the master clock, and t = 0 is the start of integration.

| Time (ns) | Event |
|---|---|
| 0 | The swap state advances to k, then reset ends, pairs connect in state k and phi rises |
| 40 | phi_int falls |
| 45 | Comparator strobe (high to 55), both integrators start sampling |
| 55 | Top plates of both integrators open, int2 pairs open and int2 resets until 100 |
| 60 | Bottom plates of both integrators open, dout_i and dout_q load and dvalid rises (high to 65) |
| 65 | int1 pairs open, int1 resets until 100 |

No edge falls in 35 ns to 40 ns or in 95 ns to 100 ns, and the outputs of the controller move
on six instants per conversion only (design note "Controller edge instants"). Reset and pair
connection are made complementary by a cross-coupled NOR pair, one gate of break-before-make.

The controller is checked in Icarus by a self-checking testbench (benches/ctrl_tb.sv) against a
model of the table above, over 40 conversions with random bits and with rst_n asserted once
inside a conversion. From reset on, the swap state is one-hot and moves only on the edge that
starts a conversion, before which both hold lines were low. phi_int falls at least one clock
period (5 ns) before samp_top and samp_bot rise, and never shares an instant with them. Every
output is 0 or 1 from the moment rst_n is asserted. The testbench's figures are the rows
logic_bench and logic_reset of section 6.1.

## 5 Ports

The analog top (circuits/qbpdsm.spice) has the ports below. The controller (rtl/ctrl.sv)
drives the phase inputs through kit buffers.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vinip, vinin, vinqp, vinqn | input | I and Q differential inputs around vdd/2, full scale +-0.4 V differential |
| vrefp, vrefn | input | vdd/2 + 0.2 V and vdd/2 - 0.2 V |
| trim3 to trim0 | input | Dead-zone code, 0 is the widest dead zone |
| hold1, hold2, st0 to st3, phi_int, samp_top, samp_bot, cmp_clk | input | Controller phases |
| di, dq | output | Quantizer bits to the controller |

The controller adds clk, rst_n (active low), dout_i, dout_q and dvalid. rst_n is asserted
asynchronously and released through two flops, so the first conversion starts on the third
rising clock edge after rst_n rises.

## 6 Performance

The figures of this section and of section 10 are written by doc/results.py and the scripts
beside it from one sign-off run folder (`make datasheet`), and name the run that made them. The
corners are those of the specification: tt at 1.2 V and 27 C, ss with wcs passives at 1.08 V and
-20 C or 85 C, and ff with bcs passives at 1.32 V and 85 C. The rows not met yet, with the parts
not built yet, are listed in signoff/pending.

### 6.1 Specification rows

<!-- rows: generated by doc/results.py from the sign-off run folder; do not edit by hand -->

The table below gives every row of the specification and the project's own rows, each with its limit, the worst figure of `the CI run of commit 3bbd9ab (.ci/run on a fresh clone with an empty HOME, exit 0 in 86 minutes, verdict PASS)` (verdict PASS) and the corner where it fell. Figures marked as an extracted layout come from the netlists configured. A row listed in signoff/pending is marked pending with the first words of its reason, whatever its figure, and a row with no figure in the run says so.

| No. | Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| 1 | `modulator_sndr_tt`: In-band SNDR, -6 dBFS complex tone at bin 65 of 256 | at least 38 dB | 63.95 dB | tt | schematic | met |
| 2 | `modulator_sir_tt`: Signal to image, bin 65 against bin 63 | at least 30 dB | 73.42 dB | tt | schematic | met |
| 3 | `modulator_sndr`: In-band SNDR, -6 dBFS complex tone at bin 65 of 256 | at least 38 dB | 54.66 dB | ss_cold | schematic | met |
| 4 | `modulator_sir`: Signal to image, bin 65 against bin 63 | at least 30 dB | 61.64 dB | ss_cold | schematic | met |
| 5 | `power`: Power at 10 MS/s | at most 1.7 mW | 0.5185 mW | tt | schematic | met |
| 6 | `agreement`: Model against transistors, noise plus distortion over fs/4 +- 1.25 MHz | at most 2.5 dB | 1.397 dB | ff_hot | model and schematic | met |
| 7 | `model_sndr`: Model SNDR, -6 dBFS, 65536 points | at least 58 dB | 59.51 dB | ff_hot | model | met |
| 8 | `model_sndr_stretch`: Model SNDR of 64 dB | at least 64 dB | 59.51 dB | ff_hot | model | missed (stretch, gates nothing) |
| 9 | `settling`: Settling to 1 mV of final after a 300 mV differential step | at most 35 ns | 18.66 ns | ss_cold | schematic | met |
| 10 | `settling_stretch`: Settling to 1 mV in 30 ns | at most 30 ns | 18.66 ns | ss_cold | schematic | met (stretch) |
| 11 | `ringing`: Peak ringing in the last 5 ns of the integration phase | at most 0.5 mV | 0.06711 mV | ss_cold | schematic | met |
| 12 | `reset_ringing`: Peak output movement in the last 5 ns of the reset phase (no limit cycle) | at most 0.5 mV | 0.2157 mV | tt | schematic | met |
| 13 | `low_voltage_yield`: Share of trimmed mismatch samples that meet the settling row at -20 C and at 85 C | at least 0.95 | 1 | ss_cold, mean of 20 samples | schematic | met |
| 14 | `startup`: Ring amplifiers and bias settled after the supply ramp | at most 2 us | 1.22 us | ss_cold | schematic | met |
| 15 | `logic_bench`: Mismatches of the controller against its model | at most 0 | 0 | tt | RTL in Icarus | met |
| 16 | `logic_reset`: Outputs still unknown after reset | at most 0 | 0 | tt | RTL in Icarus | met |
| 17 | `flow_violations`: Routing and DRC violations of the controller | at most 0 | 0 | tt | controller layout (OpenROAD) | met |
| 18 | `flow_setup_slack`: Worst setup slack, slow and fast, 5% derate | at least 0 ns | 3.069 ns | tt | controller layout (OpenROAD) | met |
| 19 | `flow_hold_slack`: Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1245 ns | tt | controller layout (OpenROAD) | met |
| 20 | `swap_rotation`: Largest error of int1 and int2 against the ideal j rotation and DAC signs over four clocks | at most 20 mV | 5.985 mV | ss_cold | schematic | met |

<!-- end of rows -->

### 6.2 Figures per corner

<!-- corners: generated by doc/results.py from the sign-off run folder; do not edit by hand -->

The table below gives the figures that each bench of `the CI run of commit 3bbd9ab (.ci/run on a fresh clone with an empty HOME, exit 0 in 86 minutes, verdict PASS)` printed at each corner, each at the code that the bench's own trim chose, with the knee of its residue in parentheses. "none" marks a figure that the bench did not print.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Trim code (knee of the residue) | 14 (11) | 15 (14) | 15 (14) | 15 (12) |  |
| SNDR, -6 dBFS at bin 65 of 256 (dB) | 63.95 | 54.66 | 63.12 | 60.00 | at least 38 |
| Signal to image (dB) | 73.42 | 61.64 | 69.08 | 66.76 | at least 30 |
| Closure | 0 | 0 | 0 | 0 |  |
| Power (mW), analog and controller | 0.519 (0.370, 0.149) | 0.211 | 0.268 | 1.135 | at most 1.7 at tt |
| Noise plus distortion over bins 32 to 96 (dB), transistors and model mean | -15.12, -15.28 (spread 0.80) | -16.23, -15.60 (spread 0.79) | -16.41, -15.35 (spread 0.86) | -14.27, -15.66 (spread 0.85) |  |
| Agreement of model and transistors (dB) | 0.16 | 0.63 | 1.06 | 1.40 | at most 2.5 |
| Settling of a 300 mV step to 1 mV (ns) | 8.3 | 18.7 | 14.3 | 14.4 | at most 35 |
| Ringing in the last 5 ns (mV) | 0.002 | 0.067 | 0.012 | 0.012 | at most 0.5 |
| Reset movement in the last 5 ns (mV) | 0.216 | 0.126 | 0.163 | 0.091 | at most 0.5 |
| int1 and int2 output common mode at 35 ns (mV) | 4.6, 23.9 | 5.6, 15.4 | 6.6, 13.3 | 0.7, 42.5 | 20 (review R13) |
| Start-up after the supply ramp (us), worse of code 0 and the trimmed code | 1.02 | 1.22 | 1.02 | 0.52 | at most 2 |
| Swap deck error (mV), at the deck's code 14 | 3.3 | 6.0 | 4.0 | 2.6 | at most 20 |
| Model SNDR, 65536 points (dB), trimmed (untrimmed) | 60.40 (15.17) | 61.38 (26.08) | 60.19 (17.33) | 59.51 (2.13) | at least 58 |
| Model share of 256-point records below the SNDR row | 0.223 | 0.199 | 0.207 | 0.207 |  |

<!-- end of corners -->

Power at ss and ff is printed for reference, because the specification sets it at 1.2 V and
27 C only. The output common mode has no row of the specification, and its 20 mV bound comes
from review finding R13 (int2_common_mode in signoff/pending).

### 6.3 Mismatch samples

<!-- samples: generated by doc/results.py from the sign-off run folder; do not edit by hand -->

Of the 20 mismatch samples of `the CI run of commit 3bbd9ab (.ci/run on a fresh clone with an empty HOME, exit 0 in 86 minutes, verdict PASS)` at ss_cold, each trimmed at 27 C and stepped at -20 C and 85 C in the same run, 20 settle at both temperatures, a share of 1.00 against the row's 0.95. The trim chose code 15 for 20. The slowest sample that passes, 7, takes 29.32 ns at 85 C.

<!-- end of samples -->

`make mc` runs the locked draw and two more of 20 dies each, and the design note "Trim residue"
(section 4) lists every die of the three with its code, knee and settling at both temperatures.

### 6.4 Outside the locked corners

The blocks were also run at crossings of the specified ranges outside CI (design note "Crossed
corners"): the comparator, the trim ladder and the swap deck meet their figures at every
crossing tried. In hold (40 to 55 or 65 ns) the ring amplifier's loop is about four times
faster than in integration, and the value int2 holds when its pair opens differs from a run
with every phase four times longer by up to 13 mV at ss, 1.08 V, -20 C. No row of the
specification reads that error, the modulator rows are met with it, and it stays open as
ringamp_hold in signoff/pending (design note "Ring amplifier in hold").

## 7 Production trim

The dead-zone code is chosen per die at 27 C and the die's supply, and held over temperature. The
tester applies the -6 dBFS complex tone with the controller clock 8/7 faster than in use, so that
each integration ends at 35 ns, and reads the in-band noise plus distortion of dout against the
tone for each code it visits. A binary search on the sign of the difference between adjacent
codes finds the knee of that curve. Differences within the scatter between two tone phases are
ties and go to the lower code, and a code that rings, or whose next code up rings, scores above
every usable code. The code programmed is three codes above the knee, or the highest usable code
below that. The residue is flat over the last four codes at ss, 1.08 V and stops improving before
the integrators settle to 1 mV at -20 C and 85 C. A die of the locked mismatch draw needed up to
three codes above its knee, so three codes of margin are taken, which puts every die at the top
code at ss (design note "Trim residue", sections 3 and 6).

In simulation the residue of each code is predicted by the model in model/residue.py from two
transistor runs of the die at that code (steps of both signs, so that offsets drop out), and
every corner bench runs the trim afresh before its own runs. `make trim` prints the curve that
the search visited at each corner, and section 10.4 draws it.

## 8 Loop model

Records too long for the transistor runs come from a per-clock model of the loop
(model/modulator.py) whose parameters the model bench takes from the netlist at each corner and
trimmed code. It runs the two integrators as charge on pairs A and B swapped by the state table,
so a difference between the pairs or between the I and Q capacitors lands where it does in the
circuit. Each output falls short of its ideal value by the settling error measured at that step
size, 100 mV to 360 mV, and stops at a random point of the dead zone. The comparator adds its
offset, and each integrator's input adds a Gaussian noise per clock (design note "Loop model").
The parameters come from these runs at the corner's temperature and supply.

| Parameter | Run |
|---|---|
| Sampling, DAC and integrating capacitors, per path and pair | .ac run of the integrator networks and DACs |
| Settling error against step size, and dead zone | conversion 0 of the macro at the code, two step sets, both signs |
| Comparator offset | strobed ramp on the StrongARM |
| Noise at int1's input | kT/C of the sampling and DAC pairs, and the ring amplifier's reset and integration noise from .noise |

The ring amplifier's noise terms are estimates from .noise at one operating point (design note
"Block parameters of the model"). They are about seven times the plan's budget and set the
model's SNDR: with noise off the loop gives 67 dB to 69 dB at every corner. The model row reads
the lowest of six tone phases of a 65536-point record at the prime bin 16649, and the bench also
prints the share of 256-point records over random phases and start states that miss 38 dB, and
the figure at code 0. The modulator bench compares its 256-point record's noise plus
distortion over bins 32 to 96 with the mean of 64 model records of random start states at the
same corner and code, with noise off, for the agreement row.

## 9 Layout

### 9.1 Controller

The controller is taken through the kit's stock OpenROAD flow by flow/ctrl_flow.sh, with the
slow and fast Liberty corners and a 5% derate in its constraints, and its routed layout is
checked with the kit's KLayout DRC deck, density rules aside (they hold for the whole chip's
fill). The flow bench times the routed design at each corner in its own session with the
layout's parasitics and prints the worst setup and hold slack (design note "Controller flow
notes"). LVS of this layout is not run, because the flow's LVS target fails as
installed.

### 9.2 First integrator and trim ladder

cint1 is drawn whole, with its two ring amplifiers, its 80-unit capacitor array, its switches
and its kit-cell drivers, and the trim ladder is drawn beside it (layout/cint1.py and
layout/trimladder.py, KLayout scripts that place the kit's PCells and standard cells). The
benches of the modulator simulate the trim ladder's extraction and cint1's schematic, and
cint1's extraction is judged by its own configuration (signoff/cint1.toml), whose settling
row it meets at the four locked corners. On cint1's extraction the settling, ringing, yield and
model rows fail at ss and 85 C, settling also fails at 1.32 V and 85 C, and the whole modulator
fails its in-band SNDR row at every corner, because an offset that follows the swap state puts a
line at fs/4 in the band. These failures are listed in signoff/pending.

The 80 units (cmim, 5.72 um x 5.72 um, 50 fF) and a ring of 40 dummies with both plates on vss
form one array of 10 columns by 12 rows, at 7.2 um along a row and 9.0 um between rows. The
integrating rows hold units of one polarity each, pairs A and B alternate within a row and
between rows, and the input and DAC units of both paths interleave in the four centre rows. The
script checks that every capacitor's units share the array's centre (worst offset 0.00 pitch
across and 0.5 pitch along the columns, at its limit). The table below gives where each block
sits, from the cell's lower-left corner.

| Block | Place |
|---|---|
| xampi, the I ring amplifier | west edge, beside the array's middle rows |
| swap switches of modes 0 and 2 | a column between xampi and the array |
| unit array | centre |
| swap switches of modes 1 and 3 | a column between the array and xampq |
| xampq, mirrored | east edge |
| top-plate and input bottom-plate switches | a bank along the array's top edge |
| DAC reference and equalising switches | a bank along the array's bottom edge |
| drivers (cint_drive and the DAC's delay chain) | one row of kit cells along the bottom |

Each row's plate tracks run on Metal4 under the row's own units and end at the last unit they
serve. The plates reach the switch columns through Metal3 spines under the dummy columns,
with the positive and negative plates separated by a vss spine. The two halves of each ring
amplifier are mirror images, with their inner nodes wired on Metal1 and Metal2 under the vocm
capacitor's vss bottom plate.

<!-- layout: generated by doc/results.py from the sign-off run folder; do not edit by hand -->

The drawn cells were checked by `the CI run of commit 436db56 (.ci/run on a fresh clone with an empty HOME), whose signoff/cint1.toml ended SIGNOFF PASS` (signoff/cint1.toml): drc pass, lvs pass, pex pass. The wiring is the sum of every extracted wiring capacitor that touches the net, switches excluded. `make layout` prints the same figures and the settling of the schematic beside them.

| Figure | Budget of the plan | Schematic's estimate | Drawn |
|---|---|---|---|
| Area of cint1 | 22500 um2 (150 um x 150 um) | | 22249 um2 |
| Area of the trim ladder | | | 2147 um2 |
| Extracted wiring on each virtual ground (gip, gin, gqp, gqn) | 15 fF | 6 fF | 30.0 to 40.7 fF |
| Extracted wiring on each output (oip, oin, oqp, oqn) | 30 fF | 10 fF | 18.2 to 23.2 fF |
| cint1_settle at tt (row: at most 35 ns) | | | 20.32 ns |
| cint1_settle at ss_cold (row: at most 35 ns) | | | 22.64 ns |
| cint1_settle at ss_hot (row: at most 35 ns) | | | 34.73 ns |
| cint1_settle at ff_hot (row: at most 35 ns) | | | 33.08 ns |

![Layout of cint1](layout_cint1.png)

![Layout of the trim ladder](layout_trimladder.png)

<!-- end of layout -->

## 10 Curves

<!-- curves: generated by doc/results.py from the sign-off run folder; do not edit by hand -->

The curves below were drawn from `the CI run of commit 3bbd9ab (.ci/run on a fresh clone with an empty HOME, exit 0 in 86 minutes, verdict PASS)` by `make datasheet`. The PNGs of sections 10.2 to 10.5 also name the run on their last line.

### 10.1 Modulator spectrum at tt

![Spectrum of the 256 analysed clocks at tt](spectrum_tt.png)

The 256-point spectrum of the complex output at tt, bins 62 to 66 (the band) shaded and the tone at bin 65 in red, drawn by `doc/spectrum.py` from the modulator bench's bits.txt at tt in that run (trim code 14). SNDR 63.95 dB and signal-to-image 73.42 dB.

### 10.2 Model spectrum

![Spectrum of the model's 65536-point record](model_spectrum.png)

The model's 65536-point record at ff_hot, the corner whose record has the lowest SNDR (59.51 dB, tone at bin 16649), with a 4-term Blackman-Harris window, drawn by `doc/model_spectrum.py` from the model bench of that run. The left plot averages 64 bins a point, the right one shows every bin of the band.

### 10.3 Settling at the worst corner

![Settling of int1 and int2 at the worst corner](settling_worst.png)

The differential outputs of int1 and int2 after the 300 mV reference steps at ss_cold at code 15, the corner where the settling row is worst (18.66 ns: int1 16.58 ns, int2 18.66 ns), with the 1 mV band around each final value, drawn by `doc/settling_curve.py` from the settle bench of that run.

### 10.4 Trim residue

![Residue against trim code at each corner](trim_residue.png)

The residue that the trim predicted for each code it visited, at 27 C and each corner's process and supply, as the mean of two tone phases with their spread, drawn by `doc/trim_curve.py` from the settle bench of that run. Ringing codes are crossed in red. The search found knee 11 and code 14 at tt; knee 14 and code 15 at ss_cold; knee 14 and code 15 at ss_hot; knee 12 and code 15 at ff_hot.

### 10.5 Controller layout

![Routed layout of the controller](layout_ctrl.png)

The controller placed and routed by the kit's stock OpenROAD flow (flow/ctrl_flow.sh), 103 cells with 1802 um2 of cell area and 0 violations, drawn by `doc/layout_curve.py` from the flow's own picture in the flow bench of that run.

<!-- end of curves -->


