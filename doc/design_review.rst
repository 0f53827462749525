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
     - The model takes τ, the advance, t_cmp per edge and the line's delay
       per code from block benches at the same corner.
     - ``model_agreement`` row (the model is not built yet)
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
     - Open. The case holds: 30 fixed-seed samples at tt gave worst-cycle
       errors from -18.6 to +24.9 points, 38 points at 3 sigma. The planned
       fix is a slow loop that holds the mean of ``quad`` at VDD/2, since a
       correct ``quad`` is always at 50 %. It is listed in
       ``signoff/pending``.
     - ``untrimmed_duty_3sigma`` row (mismatch, fixed seeds)
   * - The untrimmed bench could measure before a sample's bias settled,
       because it started from the nominal circuit's levels and compared
       overlapping windows.
     - High
     - Every whole-circuit run starts from its own sample's levels (the
       replica biases from its operating point, the integrator's mean and
       the coupling nodes' shapes from two short passes) and runs 4 us,
       about 6.7 τ_hp, before the window. The untrimmed bench measures 16
       cycles, and the settling check compares the first and last eight
       input periods, odd and even output cycles apart.
     - ``untrimmed`` bench, measurement test on a wave whose odd cycles
       alone drift
