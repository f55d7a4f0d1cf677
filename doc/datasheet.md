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
70 dB, because the tone sits on a rational frequency.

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
| 60 | Bottom plates of both integrators open, the bits are registered |
| 65 | int1 pairs open, int1 resets until 100 |

No edge falls in 35 ns to 40 ns or in 95 ns to 100 ns, and the outputs of the controller move
on six instants per conversion only (doc/notes/controller-edges.md). Reset and pair connection are made
complementary by a cross-coupled NOR pair, one gate of break-before-make.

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

The controller adds clk, rst_n (active low), dout_i, dout_q and dvalid. The first conversion
starts on the third rising clock edge after rst_n rises.

## 6 Performance

The figures are in the results table of the README, made by the sign-off run named there, and
the rows not met yet, with the parts not built yet, are listed in signoff/pending. All figures
come from transistor-level schematics with estimated wire loads, at the code that each bench's
own trim chose; nothing is extracted from a layout yet.

The CI run of commit 1b572b8 (`.ci/run` on a fresh clone, verdict OPEN) gave, per locked
corner (tt at 1.2 V and 27 C; ss with wcs passives at 1.08 V, -20 C and 85 C; ff with bcs
passives at 1.32 V and 85 C), each at the code that the bench's own trim chose:

| Figure | tt | ss -20 C | ss 85 C | ff 85 C | Limit |
|---|---|---|---|---|---|
| Trim code (knee of the residue) | 13 (11) | 15 (14) | 15 (14) | 14 (12) | |
| SNDR, -6 dBFS at bin 65 of 256 (dB) | 61.02 | 54.66 | 63.12 | 55.96 | at least 38 |
| Signal to image (dB) | 71.57 | 61.64 | 69.08 | 65.63 | at least 30 |
| Closure | 0 | 0 | 0 | 0 | |
| Power (mW), analog and controller | 0.516 (0.367, 0.149) | 0.211 | 0.268 | 1.127 | at most 1.7 at tt |
| Settling of a 300 mV step to 1 mV (ns) | 11.0 | 18.7 | 14.4 | 18.3 | at most 35 |
| Ringing in the last 5 ns (mV) | 0.003 | 0.067 | 0.012 | 0.020 | at most 0.5 |
| Reset movement in the last 5 ns (mV) | 0.207 | 0.126 | 0.163 | 0.076 | at most 0.5 |
| Start-up after the supply ramp (us), worse of code 0 and the trimmed code | 0.82 | 1.22 | 1.02 | 0.52 | at most 2 |
| Swap deck error (mV), at code 14 | 3.3 | 6.0 | 4.0 | 2.6 | at most 20 (own row) |
| int1 and int2 output common mode at 35 ns (mV) | 4.4, 24.3 | 5.6, 15.4 | 6.6, 13.3 | 1.4, 43.4 | 20 (review R13) |

Power at ss and ff is printed for reference; the specification sets it at 1.2 V and 27 C. Of the
20 mismatch samples at ss, 1.08 V, each trimmed at 27 C, 19 settle at both -20 C and 85 C, the
95% of the low-voltage yield row. Nineteen were trimmed to code 15. Sample 7 was trimmed to code
14, takes 38.7 ns at -20 C and does not settle at 85 C (design note "Trim residue").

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
every usable code. The code programmed is two codes above the knee, or the highest usable code
below that. The residue stops improving before the integrators settle to 1 mV at 85 C, and the
two codes of margin cover that (design note "Trim residue").

In simulation the residue of each code is predicted by the model in model/residue.py from two
transistor runs of the die at that code (steps of both signs, so that offsets drop out), and
every corner bench runs the trim afresh before its own runs. `make trim` prints the curve that
the search visited at each corner.

