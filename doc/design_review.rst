=======================================
radclockdoubler design review findings
=======================================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, each working concrete failing cases by hand and
with small numeric models. The findings, their severity, the fix taken and
the test or run that covers each are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clipping amplifier biased by a feedback resistor sits at its
       output's mean, not its trip point. 10 mV of trip-point drift gives
       about 0.37 points of alternating high time, and the squarer has the
       same fault.
     - High
     - Both amplifiers are biased through a large rppd from a replica
       inverter with its input tied to its output. The comparator decides
       at the trip point of a third copy of the amplifier's unit inverter.
     - ``delay_element`` bench (``quad_duty_pct``), ``spur_f0`` row
   * - With the fixed channel at code 8 the trim range is asymmetric
       (code 15 gives 40.6 % at u = 0.42 ns), and the high-time equation
       missed the integrator's and the coupling high-pass's advance.
     - High
     - The fixed channel carries 7.5 units, u is at least 0.45 ns, and the
       passive advance is measured on the delay element's bench.
     - ``trim_range_high`` and ``trim_range_low`` rows, ``delay_line`` bench
   * - The duty budget did not close at the slow corners (2.46 points
       against 2).
     - High
     - τ between 3T and 4T, τ_hp at least 0.5 us, comparator slope of at
       least 110 mV/ns or centre within 8 mV, budget rewritten with every
       term.
     - ``duty`` row at ``slow_hot`` and ``slow_cold``, crossings run
   * - Start-up was underestimated, and benches started at fixed levels
       would measure a transient.
     - High
     - Settling is budgeted in time constants. Whole-circuit benches start
       from a settled state of the sample being run, and the measurement
       refuses a window that is not settled.
     - ``startup`` row, measurement tests on drifting waves
   * - A stuck quadrature path gives a 16 MHz square near 50 %, which a
       duty figure alone would pass.
     - High
     - The measurement refuses any wave that is not doubled, and the
       untrimmed bench prints ``cycles_out`` too.
     - Measurement tests on a 16 MHz square and on a 32 MHz wave with an
       edge removed
   * - One load bit per stage makes the delay line's rising and falling
       delays differ with the code, about 0.8 points of alternation.
     - Medium
     - Every bit's load is split equally between an odd and an even stage.
     - ``delay_line`` bench (``skew_max_ns``)
   * - A model with thresholds, slope and delay alone misses the comparator
       delay and the triangle's curvature by up to 3 points.
     - Medium
     - The model takes the advance (which holds τ and τ_hp), t_cmp for each
       edge, the servo's residual and the line's rising and falling delay
       per code from block benches at each corner (``make model-params``).
     - ``model_agreement`` row (``model`` bench at every corner, with the
       XOR's four delays and the line under the macro's loads), the 12 to
       20 MHz sweep with its transistor points at tt (``make sweep``,
       ``model/sweep.txt``), ``tests/model.test``
   * - Trim codes keyed by process alone take the wrong code with passives
       opposite to the transistors.
     - Low
     - ``trim/codes.csv`` is keyed by process, resistor and capacitor
       corner.
     - The trim record
   * - A 10 us start-up run at a 0.2 ns step exceeds the run-time budget.
     - Low
     - The start-up run is 6.5 us.
     - CI run time in the README

2. Findings from the second review
==================================

Two further cases were found by reading the plan and the specification. Each
was checked by the shortest simulation that would show it, as listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The amplifier's trip point and its replica's differ by mismatch. At
       2.4 to 3.2 mV/ns of triangle slope, 1 mV moves alternate crossings
       oppositely by 0.3 to 0.4 ns, which no code removes.
     - High
     - The case held on the first circuit: 30 fixed-seed samples at tt gave
       worst-cycle errors from -18.6 to +24.9 points, 38 points at 3 sigma.
       The duty servo (``dbl_servo``) now holds the mean of ``qd`` at half
       its swing (finding 10 below).
     - ``untrimmed_duty_3sigma`` row (mismatch, fixed seeds)
   * - The untrimmed bench could measure before a sample's bias settled,
       because it started from the nominal circuit's levels and compared
       overlapping windows.
     - High
     - Every whole-circuit run starts from its own sample's levels (the
       replica biases from its operating point, the integrator's mean,
       the servo's correction and every slow node's shape from four short
       passes) and runs 2 us before the window. The untrimmed bench
       measures 16 cycles, and the settling check compares the first and
       last eight input periods, odd and even output cycles apart.
     - ``untrimmed`` bench, measurement test on a wave whose odd cycles
       alone drift

3. Findings on the servo and on the first circuit
=================================================

The plan was changed to add the duty servo and reviewed again, and the first
circuit's block benches added findings 17 to 20. The findings, numbered as in
the plan's review, and the test or run that covers each are listed in the
following table. Figures are from schematic runs unless the extracted core
is named.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10. Millivolts between the delay element's amplifier and its replica
       move alternate crossings oppositely, an alternation no code removes.
     - High
     - ``dbl_servo`` compares ``qd`` with its complement through equal
       dividers and filters and moves the amplifier's bias. 30 fixed-seed
       samples at tt, extracted core, give -4.32 to +2.23 points (mean and
       3 sigma) against 38 points on the first circuit, and alternation up
       to 1.58 points.
     - ``untrimmed_duty_3sigma`` row, ``alternation_pts`` of the
       ``untrimmed`` bench, ``servo`` bench
   * - 12. A reference that follows VDD at once against a filtered sense
       breaks start-up.
     - High
     - The servo compares two equally filtered sides, refers its capacitor
       to the replica's ``trip`` and clamps the correction near 47 mV. The
       doubler starts at every corner (failure notes 5.5, 5.12 and 5.15),
       in 2.36 us at tt and 4.43 us at slow_hot (CI of commit 90125e8).
     - ``startup`` row
   * - 13. A loop probe at ``bias_dl`` reads the phase margin high.
     - Medium
     - Tones are injected in series at the servo's input, and the bench
       corrects for the complement inverter that a tone cannot pass.
     - ``amplifier_stability`` row (``amplifier_loop`` bench): 62.1° at
       tt and slow_hot, 62.6° at fast_cold and 56.0° at slow_cold (CI of
       commit 90125e8), missed at slow_cold and pending; the 66 to 70°
       recorded before came from runs whose servo was held at their start
       (failure note 3.16)
   * - 14. The servo's offset is divided by the divider ratio.
     - Medium
     - Complement comparison at ratio 0.5. The input pair alone gives about
       0.25 points at 3 sigma, but the bias-current ratios raise the whole
       to about 0.68 points, against 0.3.
     - ``servo_residual`` row (the offset steps), ``alternation_pts``
   * - 15. With no input the servo clocks the core.
     - Medium
     - A missing-edge detector on ``sq`` ties the correction to ``trip``
       within about 100 ns of the last edge. The correction is reset
       rather than held.
     - ``input_absent`` row: no edge while the sine is stopped for 2.5 us
       from a settled state, at slow_cold and fast_cold (the no-input bench
       it replaces passed only because the servo's bias was dead)
   * - 16. The run-time budget breaks with the servo.
     - Medium
     - One multi-tone loop run per corner, the servo's correction from the
       start segments. A whole-circuit run still takes about twice its
       90 s, because its 190 transistors cost 1.2 ms of CPU an iteration
       (failure note 3.14).
     - CI run time in the README
   * - 17. The comparator's delay drifts twice as fast as the line that
       cancels it.
     - High
     - Three amplifier units and a 190 ns integrator cut t_cmp - P to
       0.92 ns (1.28 ns extracted). The line's current sums a replica of
       the amplifier unit and an rppd reference. The drift with the code
       held is +1.0 points at slow_cold, +1.2 at slow_hot and -0.6 at
       fast_cold against 0.5 (failure note 1.4).
     - ``make drift``, ``duty`` row at the slow corners (pending)
   * - 18. The bench's own start caused the 2 us alternation.
     - Medium
     - ``clk_in``, the inner string nodes and the mean of ``sq`` start at
       their periodic values (failure note 3.8). Each start segment
       continues from every node of the one before, so no edge of ``qd`` is
       lost and the lead is 16 periods (failure note 3.11).
     - The settling check on every window, ``tests/settled.test``
   * - 19. The reference path's alternation is outside the servo's reach.
     - Medium
     - The squarer's code is searched on the whole circuit's odd against
       even output periods. The line's input stages were not enlarged,
       because four times the area raised the skew to 0.4 ns; the trimmed
       channel's rising against falling delay has 0.22 ns sigma.
     - ``make trim`` (period alternation in the record),
       ``alternation_pts`` of the ``untrimmed`` bench
   * - 20. Quantization alone takes up to 1.35 points.
     - Medium
     - The span at ff is held by the line's own row (6.33 ns extracted).
       The extracted steps at the trim conditions are uneven, up to 3.3
       points at tt and 5.3 at ss between codes 7 and 8, so the
       quantization term is not met.
     - ``span`` row of ``dbl_line``, ``trim/duty_by_code.csv``, ``duty``
       row (pending)


4. Findings on the servo circuit and on start-up
================================================

The servo circuit was run outside its benches' settled starts (a 29 us
start-up run with the bias nodes probed, a late and a growing sine, the held
code at supply and temperature points outside CI's corners, and the bench
library's error check on a deck with an error). A third review of the
start-up rules and the segmented trim followed, working cases by hand from
the netlists. The findings, the fix taken and the run that covers each are
listed in the following table. Findings 24 and 29 concern the trim
resolution, which is not yet changed.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21. The servo's bias has a zero-current state, and the doubler never
       starts after a supply ramp.
     - High
     - The cascode gate is a tap of the reference string, the ``vbp``
       diode of 32 units is fed from the reference, and a kick pulls
       ``vbp`` down until a mirrored ready comparator trips (failure notes
       5.5 and 5.12). The start-up bench prints whether its last
       microsecond is doubled and saves the bias, release, correction,
       gate and ``qd`` nodes, and ``servo_start`` ramps the bias alone. The
       doubler starts and doubles at every corner, within 2.36 to 4.43 us
       (note 5.15).
     - ``startup_doubled`` and ``servo_start`` rows, the planted fault
       ``servo_no_kick``, ``startup`` row
   * - 22. The correction can leave the triangle, and nothing pulls it back.
     - High
     - No watchdog resets the correction (finding 28). From a clamp with
       4 sigma of offset on the same side at slow_hot and 20 MHz the live
       servo pulls back at only 15 to 20 mV/us, and ``qd`` is still stuck
       at the 5.2 us run's end. The 2.7 us recorded before came from a run
       that the bench's own start reset to zero correction (failure note
       3.16). The row is pending.
     - ``servo_recovery`` row (slow_hot, 20 MHz, ``servo.tcl -recovery``),
       ``input_return`` rows
   * - 23. The bench library's error check never fires, because ``\b`` is a
       backspace in Tcl.
     - High
     - The pattern uses ``\y`` (failure note 3.15).
     - ``tests/bench.test``: a log and a deck with an error line fail, clean
       ones pass
   * - 24. The code steps are coarse and uneven, and the held code drifts
       with supply.
     - High
     - Not changed with the start-up work. The segmented code map of the
       plan is open.
     - ``trim/duty_by_code.csv``, ``duty`` row, ``signoff/pending``
   * - 25. CI does not fit a 2-core machine.
     - Medium
     - The CPU time of CI is recorded in the README. The no-input run is
       replaced by a shorter one from a settled state at two corners, and
       the bias start bench runs in about 15 s, and the model bench's window
       is 16 input periods. CI took 164 CPU minutes on a clean clone of
       commit 90125e8, under 180 and over 150; earlier runs of the same
       work spread from 192 to 211.
     - README section 2.4, ``signoff/pending``
   * - 26. The servo's bias cannot settle within 0.5 us with 640 um2 of gate
       on ``vbp``.
     - High
     - Units of 20 um2, a ``vbp`` diode of 32 units and a fold diode of
       four keep every unit at its final density with C/gm near 0.1 to
       0.15 us, and a kick and a fold-diode replica bring the legs within
       5 % in 0.40 to 0.50 us (failure note 5.12).
     - ``servo_start`` row, planted fault ``servo_no_kick``
   * - 27. The activity detector holds too long after the input stops and
       releases too early after it returns.
     - High
     - A missing-edge detector of two beat nodes holds the servo within
       about 100 ns of a lost edge at tt (0.2 to 0.4 us at slow_cold, more
       than the two periods at 12 MHz of the plan), and the release waits
       for the bias and for 35 to 50 cycles of edges, by which time the
       squarer's coupling has settled after a supply ramp. While held, the
       servo's ``act`` parks the delay element's coupling network: a switch
       ties the bias string's tap ``rb7`` to ``trip``, so the network
       settles in about 0.15 us and the gate keeps its triangle and its
       mean, and the switch opens at the release with no step. The plan's
       park (integrator drive cut, triangle and gate held) was not built: a
       gate held at ``trip`` leaves the capacitor at the triangle's value at
       the instant of release, up to its peak off the mean, and a slow
       release rectifies the triangle (+57 mV measured, failure note 5.15).
     - ``input_absent`` and ``input_return`` rows (slow_cold, fast_cold),
       ``startup`` row, failure note 5.15
   * - 28. A watchdog that returns the correction to zero locks out a
       4 sigma part.
     - High
     - There is no watchdog.
     - ``servo_recovery`` row
   * - 29. Uniform steps cannot meet the quantization budget with the span
       held.
     - High
     - Not changed with the start-up work. The segmented code map is open.
     - ``signoff/pending``
   * - 30. The CPU budget left out the input-return bench.
     - Medium
     - The input-return bench starts from a settled state, keeps the
       absence to 2.5 us and runs at slow_cold and fast_cold.
     - Run times in the README
   * - 31. The datasheet's code table gave ff at 5/5/7, one code short,
       and the detector's offsets named no driver or strobe phase.
     - Medium
     - The table follows the trim record, and both offset tables state
       their conditions.
     - ``trim/codes.csv``, ``detector`` bench
