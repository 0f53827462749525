===============================
radclockdoubler design failures
===============================

Each failure met while the design was brought up is noted below with its
cause and its fix. Figures are from schematic simulations at tt (1.2 V,
27 C) unless a corner is named.

1. Comparator delay
===================

1.1 Comparator four times slower than the passive advance
---------------------------------------------------------
The first delay element (two parallel amplifier units at L = 0.5 um, a Schmitt
trigger with L = 0.5 um inputs straight on the amplifier) put ``quad`` about
3.3 ns late against the ideal quarter period, so t_cmp was near 4 ns against a
passive advance of 0.7 ns. The Schmitt trigger's 35 fF of gate and its Miller
capacitance loaded an amplifier of about 0.2 mS, and its hysteresis was near
170 mV in the transient. A smaller Schmitt trigger, a trip-point stage copied
from the amplifier's unit and an amplifier at L = 0.25 um brought t_cmp to
2.5 to 2.8 ns at 33 uW. Lower values need several times the current, because
the delay is set by the amplifier's gain-bandwidth.

1.2 Matched code outside the range
----------------------------------
With t_cmp 2.4 ns above the passive advance, the whole doubler sat at 57.7 %
duty at code 7, so the matched code was near 12 and code 15 could not reach
40 %. A fixed pre-load of 4.5 units on the trimmed channel of ``dbl_line``
moves the matched code back near 7.5. The pre-load scales with the line, so
the drift that remains at other corners is the passive advance times the
change of the active delays, as planned, plus the mismatch between how the
comparator and the line scale. That last term is open for the corners.

2. Passive parasitics
=====================

2.1 Integrator resistor delayed the triangle
--------------------------------------------
With 1 um wide rppd segments the triangle crossed its mean 1.0 ns later than
an ideal RC integrator would, and the measured advance was -0.08 ns instead
of +0.69 ns. The cause is the rppd's own distributed capacitance, about 40 fF
along 110 kOhm. Narrowing the segments to 0.5 um cut it to a quarter, and the
advance is now 0.65 ns.

3. Simulation
=============

3.1 Command benches saw only one cell
-------------------------------------
A command bench with ``cell = "dbl_xor"`` received only that cell in
``$SIGNOFF_NETLIST``, and ngspice stopped on an unknown ``dbl_squarer``. Every
whole-circuit bench now lists the five leaves.

3.2 Time step too small
-----------------------
Some whole-circuit runs stopped at 21 ns with "Timestep too small" at
``clk_in`` for one set of start levels, and passed with start levels a few
microvolts away or with another maximum step. Gear integration and a tighter
``reltol`` did not help. Runs now start at a 0.3 ns maximum step and are
retried at 0.2 ns and 0.1 ns on that error alone. The first version of the
retry never fired, because ngspice exits non-zero on this error and the bench
reported only the exit status. The log is now read for the error before the
status is judged.

3.3 Unsettled windows
---------------------
Started from the nominal levels, the doubler's output cycles alternated by up
to 6 points and drifted by 1.5 points across the 32-cycle window, which the
measurement refused as not settled. Three causes were found. The first pass
began with the squarer's coupling node at a guessed level rather than its
replica's bias, so the mean of sq that it measured was wrong. The amplifier
outputs started at their DC level for the forced input, which put the wrong
charge on their gate-drain capacitance. The squarer's 0.74 us coupling
high-pass then carried a 3 mV start error into the window. The start now uses
the sample's own biases, two short estimation passes and initial conditions
on the amplifier outputs. A start error of about 2 mV on the squarer's
coupling node remains, because the rppd's own distributed capacitance starts
without its steady ripple each time. The squarer's coupling capacitor was cut
from 1.5 pF to 0.5 pF (0.25 us), which its duty does not depend on,  A slower
component remains, an alternation of about 0.65 points at 1.3 us that decays
with a time constant near 2 us, seen as a drift of the delay element's
coupling node of a few tenths of a millivolt. Its source is not found yet.
With the window 16 or 32 input periods after the start the measurement
still refused the run (0.35 and 0.27 points between its first and last eight
periods), so the window now opens 64 input periods (4 us) after the start.
That makes a whole-circuit run about three times longer than the 90 s aimed
for.

3.4 Measures printed as figures
-------------------------------
``meas`` inside ``.control`` prints ``name = value`` lines, and signoff took
them as bench figures. The delay line's bench writes its measures to
``/dev/null`` and echoes only the figures, each from a measure that succeeded.

3.5 Vectors lost between passes
-------------------------------
Vectors made with ``let`` before a ``tran`` inside a loop stayed in the
previous plot and were not found after it. The delay line's bench destroys
all plots at the end of each pass, which keeps its vectors in the constant
plot. In the whole-circuit decks the replica biases from the operating point
are kept in shell variables (``set``) for the same reason.

3.6 Start-up slower than 5 us
-----------------------------
With the squarer's 0.74 us coupling high-pass the doubler took 5.48 us after
the supply ramp to hold every cycle within 48 to 52 %, missing the
specification's 5 us. With 0.25 us it takes 4.36 us.

3.7 Squarer bench start phase left behind
-----------------------------------------
The squarer bench starts its sine early by the coupling high-pass's phase
lead. When the coupling was cut to 0.25 us the lead grew from 0.76 to 2.33
degrees, but the bench kept 0.76, and it read the duty of sq 0.33 points low
(49.58 % against 49.91 % at codes 4 and 4). The first trim after the change
chose its thresholds from those figures. The bench was corrected and the trim
run again.

4. Delay line
=============

4.1 Uneven code steps
---------------------
With each bit split over one odd and one even stage, loads on the stage that
drives the buffer counted less than those on the first stages. The step from
code 7 to 8 was 1.2 LSB, the fixed channel matched code 7.42, and the rising
and falling delays differed by up to 0.08 ns. Every bit now puts a quarter of
its load on each of the four stages. The steps are 0.50 ns and the skew stays
under 0.03 ns.

4.2 Rising and falling delays grew apart with load
--------------------------------------------------
With equal pull-up and pull-down mirror ratios the falling delay grew faster
with load than the rising delay, 0.27 ns apart at code 15. The pull-up ratio
was raised to 5.3 against 4 for the pull-down.

4.3 Bias kicked by the starved gates
------------------------------------
Without decoupling, the starved devices' gates kicked both bias lines and
every delay was about 2 % short. Each bias line has 150 fF of cmim.
