..
   ---------------------------------------------------------------------------
   design_review.rst    review findings of the plan and their cover
   ---------------------------------------------------------------------------

=======================
tolmer-iq design review
=======================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below is a case that fails, with the fix taken and the
test or run that covers it. Severity is *blocks* (a row cannot be met as planned), *row* (a row is
at risk) or *minor*. Where the part that covers a finding is not built yet, the row says so and
the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a1 = c1 = -0.5 and a2 = 0.5j, 39% of 256-point records at -6 dBFS read 27 to 30 dB,
       because bin 64 carries even integers and is either 0 or at least 36 dB below the tone.
     - blocks
     - rho = 3 (a1 = 1/3, c1 = -1/2, a2 = j/2). Tone phase 0 and empty pairs at start are fixed
       for every corner. The modulator bench prints ``closure`` beside ``sndr_db``.
     - ``modulator.closure`` and ``modulator.sndr_db`` at every corner. The failing share of the
       model comes with the model bench (pending).
   * - R2
     - The a2 term wired as the term added, not the reference subtracted, diverges (|X2| reached
       487 full scale).
     - blocks
     - Plate table of section 2 of the plan, wired inside ``cint2`` (I plates on dQ low, Q plates
       on dI high).
     - The swap deck (``swap.rotation_error_mv``) checks every plate's sign over four clocks.
   * - R3
     - Pairs opened 5 ns before reset, so the ring amplifiers ran open loop and railed.
     - row
     - Reset and pair connection are complementary through a cross-coupled NOR pair in
       ``cint_drive``, one gate of break-before-make.
     - ``settle.changeover_mv`` at every corner.
   * - R4
     - A residue taken at one instant picked a ringing code (14) on a non-unimodal curve.
     - blocks
     - Since S1 the residue is dout's in-band noise plus distortion, predicted by the model. A
       code that moves back by more than 0.5 mV in the last 5 ns of integration, or moves more
       than 0.5 mV in the last 5 ns of reset, in int1 or int2 and for either sign of step, is
       unusable.
     - ``tests/test_trim.py``: the review's uneven ringing curve (``ringing_uneven``) and the
       pullback figure, which reads ringing but not a closing tail. Every corner bench prints the
       residue of its code (``residue_db``) and the curve it visited on stderr.
   * - R5
     - int2's stability was shown nowhere, at about twice int1's loop bandwidth.
     - row
     - The settle bench steps int2 with its comparators as load, and every row takes the worse of
       int1 and int2.
     - ``settle.settle_ns``, ``ring_mv``, ``reset_ring_mv`` at every corner.
   * - R6
     - The yield row averaged per temperature passed with 18 good dies, and one missing value
       voided it.
     - row
     - Each sample is stepped at -20 C and 85 C in one run and ``yield_pass`` is 1 only if both
       settle. Every run prints finite figures, and a trace that never enters the band reads the
       phase length.
     - ``settle.yield_pass`` over 20 samples at ss_cold, each trimmed at 27 C by the same bench
       run (``benches/trim.py``) before its steps at -20 C and 85 C. ``tests/test_waveform.py``
       covers the phase-length rule and both orders of the worst pick. ``make mc`` runs the 20
       samples.
   * - R7
     - The modulator ran at a fixed code while the model used the trimmed one.
     - row
     - One trim routine in every corner bench, printing ``code``.
     - ``settle``, ``startup`` and ``modulator`` run ``trim.trim`` at their corner's process and
       supply at 27 C and print ``code``, ``knee_code`` and the residue at code 0
       (``residue_untrimmed_db``). Start-up runs at code 0 and at the trimmed code. The model
       bench, which must take the same code, is pending. The swap deck runs at code 14, since a
       plate's polarity does not depend on the code.
   * - R8
     - A bottom-plate edge at 85 ns fell in int1's reset window.
     - row
     - No controller output moves on the 35 ns or 95 ns edges. Both integrators open their top
       plates at 55 ns and their bottom plates at 60 ns, before int1's reset at 65 ns (R19).
     - Edge table in ``rtl/ctrl.sv``; ``ring_mv`` and ``reset_ring_mv`` rows. The logic bench
       (``benches/ctrl_tb.sv``) fails on any edge in 35 to 40 ns or 95 to 100 ns, and the
       ``phase_overlap`` fault shows it failing.
   * - R9
     - A rectangular 65536-point FFT gave 54.7 to 67 dB over seeds.
     - row
     - 4-term Blackman-Harris window, tone bins +-4, noise over the band.
     - ``tests/test_spectrum.py`` (tone in white noise of known SNR, factor-of-two check);
       ``model.sndr_db`` at every corner uses the same routine.
   * - R10
     - The whole CI run could take 200 to 240 core-minutes.
     - row
     - A 32-clock pilot at tt is timed first and the CPU table is kept in the README.
     - ``make pilot``; the README's CPU table.
   * - R11
     - The controller draws nothing in d_cosim, yet takes 15% to 18% of the power limit.
     - row
     - A two-conversion transistor run of the controller's Yosys netlist, added as
       ``ctrl_power_mw``.
     - ``modulator.power_mw`` at tt.
   * - R12
     - MIM mismatch of 0.1% per unit pair and the X1 peak were misquoted.
     - minor
     - Corrected in the plan (0.25% per unit pair).
     - None needed.
   * - S1
     - The trim residue reads internal nodes that no pin of a finished die brings out, so
       production could not run the search.
     - blocks
     - r(c) is the in-band noise plus distortion of dout against the tester's -6 dBFS tone, with
       the integration ending at 35 ns. In simulation the model predicts it from the die's settle
       runs at 27 C. The code is taken two codes above the search's knee (three since R27),
       because the residue is flat where the integrators still miss the settling row at 85 C
       (design note "Trim residue").
     - ``benches/trim.py`` in every corner bench; ``make trim`` on the nominal die at each corner;
       ``tests/test_trim.py`` for the search and the margin.
   * - S2
     - "Final" was undefined, so a 20 ns tail that is 4 mV off at 35 ns could pass against the
       value at 40 ns.
     - row
     - Final is the value at the end of a companion run of the same die and code with the phase
       stretched four times.
     - ``settle.settle_ns``; ``tests/test_waveform.py`` holds the 20 ns tail case.

2 Changes made after the review
===============================

The circuit showed two faults of the plan that the review did not find, and the simulation cost
of the whole modulator asked for a further change. The first moved the architecture and was
reviewed again (section 3). The trim's change, A3, and the noise finding, A4, have not been
reviewed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - A 1u/1u transmission gate at vcm (0.54 V) measured about 100 kohm at ss, 1.08 V, -20 C,
       so a 600 fF pair behind it has a 60 ns time constant against the 35 ns budget.
     - blocks
     - Virtual grounds, sampling top plates and amplifier outputs at vocm (0.225 vdd, a tap of
       the trim ladder) with NMOS switches. Input plates shorted in pairs while integrating, and
       a DAC with its own capacitors whose plates meet at vcm by charge sharing. PMOS-input
       comparator.
     - The swap deck at every corner (signs and rotation right at all four), the settle bench.
       Reviewed again with the changed plan (section 3).
   * - A2
     - The controller moved its outputs on ten instants per conversion, and each instant cost the
       modulator deck 40 to 85 time points.
     - row
     - Six instants: both integrators sample on one samp_top (45 to 55 ns) and one samp_bot
       (45 to 60 ns), int2's pairs open at 55 ns, and the swap state moves as the next conversion
       starts, two gates before the pairs connect (doc/notes/controller-edges.md).
     - ``benches/ctrl_edges.sp`` lists the edges; the modulator bench's CPU time.
   * - A3
     - The trim search stops at the lowest code where dout's residue stops falling (code 12 at
       ss, 1.08 V, 11 at ff, 1.32 V), and those codes take 37.7 ns, or never settle, at 85 C.
       Read from one step a path, mismatch offsets of up to 21 mV looked like distortion and
       sent the search as low as code 1.
     - row
     - The residue is read at 35 ns of integration, the code is taken two codes above the knee
       (three since R27) within the usable codes, and every code runs with steps of both signs so that offsets
       drop out (design note "Trim residue"). This change has not been reviewed.
     - ``tests/test_trim.py`` (margin cases); ``settle.code``, ``knee_code`` and
       ``settle.yield_pass`` over the 20 samples.
   * - A4
     - The plan's noise budget counts kT/C of the sampling, DAC and input capacitors alone. From
       the netlist, the reset noise stored on the ring amplifier's first gate is about twelve
       times its term, and the noise while integrating, not in the plan, adds about half as
       much again, so the model lands near 60 dB rather than 63 dB at 85 C.
     - row
     - No change to the circuit: the 58 dB row is met, and the 64 dB stretch row, which gates
       nothing, is printed as missed. The input capacitor and the first stage are where the
       noise would be cut (design note "Block parameters of the model"). Not reviewed.
     - ``model.sndr_db`` and the noise terms that the model bench prints at every corner.

3 Review of the changed architecture
====================================

After the first landing the plan was updated (virtual grounds and outputs at vocm, the DAC on
its own capacitors, the measured CPU time of the whole-modulator run) and reviewed again by one
reviewer who had no part in it, with the settle waveforms at tt and the netlists. This is the
independent review of the change A1, which the pending list carried until then. Each finding is
a case that fails, with the fix taken and the test or run that covers it. The settle figures
named below are printed for int1 and int2 apart (suffixes ``_int1`` and ``_int2``) and as the
worse of the two.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - A step S from the reset level puts the lower output at vocm - S/2, so the planned 600 mV
       step was out of reach. In reset the outputs sat at the first inverter's trip point (about
       0.52 V), each integration began with a 0.2 V common-mode slew, and int1's high output
       settled at 0.46 to 0.47 V, above the pair switches' range.
     - row
     - Settling is characterised at 100, 200, 300 and 360 mV, the 360 mV step at ss, 1.08 V, at
       -20 C and 85 C. The outputs start from vocm, and the output common mode must be within
       20 mV of vocm at 35 ns.
     - ``settle.settle_100mv_ns``, ``settle_200mv_ns``, ``settle_300mv_ns``,
       ``settle_360mv_ns``, ``cm_error_mv``, ``out_low_mv`` and ``out_high_mv`` at every corner
       (printed, not yet rows of their own). The outputs stay inside the switches' range at every
       corner (design note "Range of the pair switches"). int1's common mode is within 6.3 mV;
       int2's misses at tt (23.9 mV) and ff, 1.32 V, 85 C (43.4 mV) and stands in
       ``signoff/pending`` as int2_common_mode (design note "Common mode of int2").
   * - R14
     - With its own DAC capacitor int1's feedback factor is about 0.52, int2's about 0.45 at half
       the load, and reset runs at unity feedback, so one trim code gave int2 or reset the fastest
       loop.
     - row
     - gm and the dead-zone gate sized for int1's real feedback factor (0.44 with the input
       capacitor's divider). Reset auto-zeroes the first inverter alone, so no reset loop is
       faster. int2 keeps the same amplifier; the planned scaled copy is not built yet.
       Equalising beta times gm over load by loading int2's outputs was tried (attempts 1, 2
       and 6 in the design note "Ring amplifier in hold") and not kept, and int2 meets the
       integrator rows without it.
     - ``settle.settle_ns``, ``ring_mv`` and ``reset_ring_mv`` (rows settling, ringing and
       reset_ringing) at every corner. The hold phase, a faster loop still, is the open item
       ringamp_hold.
   * - R15
     - Every bench carried the 200 MHz clock and the co-simulated controller, and 36 trims of up
       to 8 codes each would take about 10 CPU hours.
     - row
     - Only the modulator run carries the controller. The other benches drive the phases from
       the bench through the same kit buffers. Every bench has a CPU budget.
     - The README's CPU table from the run folders of the CI run it names, and that run's time.
   * - R16
     - A trim search that scores unusable codes as infinite walks into the ringing plateau.
     - row
     - Unusable codes get a finite, ordered score, one code of guard, and ties go lower.
     - ``tests/test_trim.py``: the ringing plateau stops below the first unusable code, and the
       speed margin never enters it.
   * - R17
     - The 256-point rows pass only with a closed record, so each corner is one draw, and the
       agreement row compared two independent records.
     - row
     - The modulator bench prints closure; the agreement row compares with the mean of 64 model
       records.
     - ``modulator.closure`` and ``modulator.agree_db`` with ``model_spread_db`` at every corner;
       ``model.failing_share`` at every corner.
   * - R18
     - At bin 65 N/256 the long model record is periodic, and its SNDR moves 6 dB with phase.
     - row
     - The model's tone sits at the prime bin 16649 and the lowest of six phases is printed.
     - ``tests/test_model.py``: the ideal loop at bin 16649 lies within 67 to 69.5 dB over six
       phases, and at bin 16640 its SNDR moves more than twice as much with phase;
       ``model.sndr_db`` and ``model.sndr_spread_db`` at every corner.
   * - R19
     - The 64 dB stretch row is at risk once the DAC and reset noise are counted, and int2's
       bottom plates opened on the edge on which int1 starts its reset.
     - minor
     - Noise budget corrected in the plan. int2's plates open at 55 and 60 ns, before int1's reset.
     - The controller's edge table (A2). The model bench prints the DAC's kT/C and the reset
       noise referred to the input (design note "Block parameters of the model"), and the reset
       term came out about twelve times the plan's.
   * - R20
     - Reset closed the three-stage loop at unity feedback, which limit-cycled at ss, 1.08 V,
       -20 C, and parked the outputs at the trip point.
     - blocks
     - The reset never closes the three-stage loop, and integration starts from vocm.
     - ``settle.reset_ring_mv`` and ``startup.settle_us`` at every corner, the step deck at ten
       crossed corners (design note "Crossed corners").
   * - R21
     - The modulator deck's operating point failed, left the latches at their balance point and
       did not start at ss, 1.08 V, -20 C.
     - row
     - Every deck sets the latches and integrating plates at time zero and starts at every
       corner.
     - Two modulator runs with different stop times give the same first 8 conversions; the
       modulator bench at ss_cold.

4 Review of the landed design
=============================

The landed design was reviewed again against its CI runs, a second draw of 20 mismatch samples
and a settle run at a corner outside the locked ones. R26 comes from the review of the layout
plan, which also holds R22 to R25 for the drawn core. The settle figures below are those of the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - With the rows in the specification's order the four modulator runs started 7 to 18 minutes
       into the check, and the whole CI run took 102 minutes on one machine, with the drawn core's
       DRC, LVS, extraction and analog configuration still to come.
     - row
     - The locked rows list the modulator first, so its four runs start at once, and the
       shorter benches and the unit tests run at a lower scheduling priority beside them. The
       analog configuration of the drawn core is to run beside the models configuration at the
       lowest priority, with the extracted slowdown measured on a 32-clock pilot first; that part
       comes with the drawn core.
     - The CI run of commit 3bbd9ab: 86 minutes, the modulator runs ending 71 to 79 minutes in
       (design note "CPU time of the modulator run", section 7; the README's CPU table).
   * - R27
     - The low-voltage yield passed at exactly 19 of 20 on the locked draw and on a second draw,
       each failing die trimmed below code 15, because the residue is flat over codes 11 to 15 at
       27 C and two codes above its knee were not enough.
     - blocks
     - The code is taken three codes above the knee. On the locked draw a die needed up to three
       (sample 7: knee 12, code 14 misses and code 15 settles in 29.3 ns). A residue read at 30 or
       25 ns and a dead zone clamped at zero were tried and left sample 7 at code 14 (design note
       "Trim residue", sections 3 and 6). Not reviewed.
     - ``settle.yield_pass`` over the locked draw in CI; ``make mc`` over three draws of 20 with
       every die listed (0 of 60 missed, design note "Trim residue", section 4); ``make codes``.
   * - R28
     - At sf, 1.08 V, 85 C the settle bench printed ``ring_mv = 0.007`` and sign-off refused to judge
       the ringing row, taking a figure seventy times under its limit for one without its unit
       prefix.
     - row
     - The settle bench lists ``ring_mv``, ``reset_ring_mv``, their ``_int1`` and ``_int2`` forms
       and the samples' ``ring_cold_mv`` and ``ring_hot_mv`` in ``as_printed``.
     - ``settle.ring_mv`` judged at every corner in the CI run of commit 3bbd9ab, down to
       0.002 mV at tt and 0.012 mV at ss_hot and ff_hot.

5 Review of the layout plan
===========================

The plan for the drawn core was reviewed before the layout was drawn. Findings R22 to R25 are
those of that review (R26 is in section 4). Each was fixed as below, and the run that shows it
is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The extraction is flat, so every preset and probe that named a node inside cint1 by its
       hierarchy (xnet.apg, xdac.tip, xampi.xhp.g) would have lost it, and ngspice keeps the first
       of two definitions of a subcircuit, so the include order would have decided which netlist
       ran.
     - blocks
     - cint1 is a listed cell and comes from sign-off's netlist alone; no bench includes
       circuits/cint1.spice. Every name inside int1 is made by one function of the benches
       (``common.inner``), which reads the netlist and flattens the name where cint1 is an
       extraction, and refuses a flat name that the extraction lacks. The swap deck's start
       state is written by benches/swap_start.py. Every deck saves a plate of int1 by its flat
       name (``xnet_apg``), so a run on another netlist stops.
     - tests/test_drawn_nodes.py; cint1_settle saves ``xint1.xnet_apg`` at every corner of the CI
       run. The models configuration simulates cint1's schematic in that run (signoff/pending,
       extracted_int1_rows), and its settle, model and swap benches were run on the extraction
       at one corner each, saving ``xdut.xint1.xnet_apg``.
   * - R23
     - cint_drive was neither a listed cell nor in cint1.spice; the model bench read int1's
       capacitors through the schematic's hierarchy; one long capacitor would not match its
       drawn units in the kit's netgen setup.
     - blocks
     - cint_drive, cint_sw and refdac_sw are listed cells. cint1.spice gives each of the 80
       units its own instance (cint1_net, cint1_dac), and the switches of both integrators are
       cint_sw and refdac_sw. The model bench measures int1's capacitors on a whole cint1 of the
       simulated netlist with every plate held by a source (design note "Schematic of the drawn
       integrator").
     - LVS of cint1 matched in signoff/cint1.toml in the CI run; the model bench at every corner
       on the schematic there, and at ff_hot on the extraction.
   * - R24
     - The analog deck fed the drawn cint1 from ideal sources in place of the trim ladder.
     - row
     - The ladder is drawn (layout/trimladder.py), and cint1_settle holds both drawn cells, int2's
       sampling capacitors and input switches as kit devices, and the phases through kit buffers.
       It names its code at each corner and says that its vocm line carries int1's charge alone.
     - ``cint1_settle.settle_ns`` at the four locked corners of signoff/cint1.toml in the CI run.
   * - R25
     - The planned layout fault swapped a switch's drain and source, which LVS treats as
       interchangeable.
     - row
     - tests/faults/layout_slip.patch moves the source of pair B's mode-2 output switch (xnb2po)
       from the oin rail to the oip rail in layout/cint1.py; the fault redraws the cell.
     - The layout_slip fault of signoff/cint1.toml, caught by LVS in the CI run.
