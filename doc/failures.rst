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

1.3 Comparator delay against the passive advance
------------------------------------------------
With one amplifier unit the comparator delay beyond the passive advance,
t_cmp - P, was 2.1 ns at tt, and it grew to 5.2 ns at slow_cold. Most of
t_cmp is the amplifier's output lag, its gain times the trip stage's Miller
capacitance over its transconductance. Two units in parallel gave 2.07 ns of
t_cmp, three gave 1.81 ns, and doubling the Schmitt trigger's width slowed
the trip stage instead. Three units with the integrator cut from 220 to
190 ns (which raises P from 0.63 to 0.81 ns) give t_cmp - P = 0.92 ns on the
schematic at tt, at 62 uW for the element. The extracted element reads
1.28 ns, because the amp and sharp nodes carry 6.8 and 4.1 fF of wiring
against the 2 and 1 fF estimated, so the 1 ns target is missed after
extraction.

1.4 Drift of the comparator against the delay line
--------------------------------------------------
The line's pre-load cancels t_cmp - P at the trim condition, so with the
code held the uniform duty drifts by the change of t_cmp - P less the
change of the pre-load's delay. The attempts and their drift at slow_cold,
slow_hot and fast_cold (schematic, from the block benches, code held from
each process's trim condition) are listed below.

* Resistor-biased line, first comparator: +3.2, +1.5 and -0.9 points.
* Resistor-biased line, faster comparator: +2.2, +1.1 and -0.7 points
  (predicted from the block benches).
* Starving current mirrored from a replica of the amplifier alone: about
  -6 points at slow_cold. The replica's trip current falls to a third from
  ss at 27 C, 1.2 V to slow_cold, so the unit delay grew 2.8 times where
  1.68 was needed, and the unit spread 3.4 times from ff to ss.
* Replica and rppd currents summed (45 % replica at tt): +1.0, +1.2 and
  -0.6 points (``make drift``). The unit spreads 2.6 times from ff to ss,
  so the step at the ss trim condition is 3.7 points.

The pre-load cancels t_cmp - P rather than t_cmp, so with P fixed the line
must slow 1.68 times at slow_cold but only 1.29 times at slow_hot, which no
mix of the two currents gives. The drift term (0.5 points in the budget)
stays unmet. The fallback in the plan, a slow loop on the mean of
``clk_out`` that trims the line's current within one step, is not built.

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

3.8 Bench start errors
----------------------
The slow alternation of section 3.3 came from the start, not the design.
``clk_in`` started at the sine's mean instead of the coupling current's drop
below it, the inner nodes of the 600 kOhm string started on the operating
point's straight line, and the mean of sq came from ``meas avg``, which
reads about 1 mV high with ``from=``. Every slow node now starts at its
level plus its shape in a pass, means are integrals over whole periods, and
the inner string nodes are labelled in the layout so that the extracted
netlist keeps their names.

3.9 Servo correction at the start
---------------------------------
With the servo in the loop, a start at zero correction left the window
drifting by 0.26 points. A secant step with a 3 mV probe pass moved the
shapes of the following pass by about 0.8 points, so it read a wrong slope.
The correction is now found by two Newton steps whose slope is the swing of
the triangle at the gate. Sense filters started at a quarter of the supply
sat 2.6 mV from their periodic means and kicked the servo, and with the
extracted core the servo still settled for about 1.5 us at tt and 2 us at
slow_cold, where 24 periods of lead left a drift of 0.21 points. The window
then opened 32 input periods (2 us) after the start. Note 3.11 gives the
cause of that settling.

3.10 Delay line bench slots
---------------------------
The delay line bench steps the code once per 1.5-period slot, which bounds
each delay at 30 ns, and codes 12 to 15 exceeded it at slow_cold. The slots
are two periods long, and a 0.2 ns maximum step reads within 5 ps of a
0.1 ns one in 22 s of CPU.

3.11 An edge of qd lost at every restart
----------------------------------------
Each pass restarted from an operating point with only the listed slow
nodes set, so the comparator and the line came up in their static state and
``qd`` lost 2.5 ns of its first high time at tt. That kicked the sense
dividers by 9 mV in opposite directions, the servo integrated the error for
about 0.5 us, and it then took 2 us to recover, which is what the 2 us lead
waited for. The start is now a chain of segments. Each one after the first
starts from every node's last value, read from the segment's rawfile, and
only the listed nodes move to their new levels. The first try also held the
devices' own inner nodes (a cmim's inner plate, an rppd's thermal node),
which undid the new level of every capacitor's node and started the window
5.5 points off, so those nodes are now left to the operating point. With a
lead of 16 periods the settling check reads at most 0.06 points at the four
corners and on three mismatch samples.

3.12 First stored point after tstart
------------------------------------
The last pass stored only its last period, with tstart at its start. ngspice
stores its first point after tstart, so the integral missed 0.27 ns and every
mean read 2.6 mV low, which moved the integrator, gate and coupling nodes
together. Storing now starts 2 ns before the period.

3.13 Start at the servo's own balance
-------------------------------------
The servo balances where its transconductor's mean output current (the drop
across its 600 kOhm series resistor) vanishes, which its own offset moves a
few tenths of a point off 50 %. A secant on that current, from two 2-period
segments 1 % of the swing apart, started tt settled from its first cycle,
but at slow_cold it read a slope of the wrong sign and started the window
1.6 points off. It was not kept, and the start stays at 50 % of ``qd``.
With the servo of note 5.12 the secant was tried again with segments 0.3 %
of duty apart. With a 4-period lead six of eight tt mismatch samples failed
the settling check, against four of eight with the 50 % start, and with the
16-period lead sample 4 still moved 0.9 points across the window. The start
stays at 50 % and the lead at 16 periods.

3.14 Run time
-------------
A whole-circuit run costs about 1.2 ms of CPU for each Newton iteration,
80 % of it in the device models (about 190 PSP transistors at 5 us each),
and takes about 9,400 time points a microsecond, because one node or
another switches every few nanoseconds. A reltol of 1e-3 saved 30 % but
moved edges by up to 275 ps and the alternation by 0.7 points. A 1 ns
maximum step was not faster (the doubler bench at tt took 244 s of CPU with
either step, with the servo of note 5.12), and KLU cannot take an .ic on every node and
leaves the model time alone. The segment start and the 16-period lead cut a
32-cycle run from 78 to 59 periods of simulated time, still about twice the
90 s budget, which assumed 120 transistors at a 0.2 ns step.

The first 0.5 us of the model bench's tt run (ngspice with ``rusage``) took
3573 accepted and 1120 rejected time points and 17,843 iterations, 86 % of
the time in loading the devices. The rejections are truncation-error
rejections: ``itl4`` of 20 to 100 changed no count. Against the same run with
``trtol=2`` (gear and trap agree there within 8 ps), gear at the default
``trtol`` moves single cycles of ``clk_out`` by up to 0.16 points, trap by
0.24 points with 18 % fewer iterations, and trap at ``trtol=5`` by 0.17
points with 12 % fewer. That saving would move every recorded figure and
code, and gear is what cured the kit's time-step failures (section 3.2), so
the method stays. Reading the 30 untrimmed samples of a CI run with the
window opened earlier, a 12-period lead leaves sample 4 unsettled and a
16-period lead none, so the lead stays. The model bench's window is 16
input periods, the settling check's least, since its row reads no spectrum.

3.15 An error check that never fired
------------------------------------
The bench library matched ngspice's error lines with ``\b`` in a Tcl
regular expression, where ``\b`` is a backspace, so no error line ever
failed a run. A deck whose ``wrdata`` named a missing vector logged
``Error: no such vector`` and its bench still printed a figure. The pattern
now uses ``\y``, and tests run a deck with and without an error through
ngspice. The first runs after the change stopped on ``.ic`` lines that named
servo nodes a netlist did not have, which the old check had let pass.


3.16 Servo benches held at their start
--------------------------------------
The servo, loop-gain and recovery benches start the servo and the delay
element from ``.ic`` levels and an operating point. With ``sq`` static at
the operating point, one beat node of the activity detector sits at vss, so
the first half period reads as a missing edge, empties the release node and
holds the servo, with its correction reset to ``trip``, for the whole
release count. With the 0.5 pF release node that hold lasted about 0.85 us
at tt, and it hid a fault: the ``servo_recovery`` run, which starts the
correction at a clamp, was reset to zero correction by it and read 2.71 us.
With the 2 pF node of note 5.15 the hold grew to 1.15 us and CI read
``servo_balance_tt`` 54.22 %, a phase margin of 30 degrees at tt and a model
gap of 4.26 points. The beat nodes now start at vdd in these benches and in
the whole-circuit starts (whose release node had stayed at 0.88 V, so their
figures did not move). In ``signoff sim`` runs with that start
``servo_balance_tt`` reads 50.14 %, the phase margin 62.1, 62.1, 62.6 and
56.0 degrees at tt, slow_hot, fast_cold and slow_cold, and
``servo_recovery`` at slow_hot 5.2 us, the run's end, with ``qd`` still
stuck: from the clamp the live servo pulls the correction back at about
15 to 20 mV/us (60 to 24 mV in the first 2 us). The output then sinks about
15 nA (the drop across the zero resistor) while ``hio`` sits at 0.43 to
0.55 V, so the up source that the upper clamp should cut off may still
conduct; that was not traced further. Both rows are open again. The
planted fault that swaps the transconductor's inputs is no longer caught by
``servo_balance_tt``: its zero-offset run starts the servo balanced, and the
swapped loop stays at 49.99 % through 1.5 us. It had been caught through the
hold and release at the bench's start. The same patch, aimed at
``servo_residual_tt``, runs ``qd`` to a rail after the 4 sigma steps.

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

4.4 Replica share of the starving current
-----------------------------------------
A 0.15 um pmos copy of the 0.72 um replica pmos gave a share that varied
2.3 times over the corners (narrow-width effect). The replica current is now
copied at its own width and scaled at L = 0.5 um by repeated units.

4.5 Skew set by the pull-up current
-----------------------------------
An 8 uA pull-up with the pull-down unchanged gave 0.28 to 0.45 ns between
rising and falling delays. The pull-up is 12.3 uA against 10 uA for the
pull-down, which gives 0.08 ns on the schematic at tt.

4.6 Bench edges after a code change
-----------------------------------
The falling edge just after a bottom-plate switch released was up to 0.66 ns
late, because the released plate is driven below vss. The first edge of each
slot is not measured. The old trigger and target pairing also caught the
previous period's output edge once a delay grew long, so each output edge is
now taken after its own input edge.

5. Duty servo
=============

5.1 Long mirrors in the signal path
-----------------------------------
The first transconductor used W = 1 um, L = 200 um mirrors at 30 nA, whose
1.5 pF of gate put poles near 16 kHz inside the loop. The folded single-sided
transconductor carries bias alone in its mirrors.

5.2 Bias ratio set by different lengths
---------------------------------------
Mirroring from an L = 1 um diode into L = 10 um legs carried 3.7 times the
intended current, and the fold sink's drain voltage left 46 nA of offset
current. Same-length units and a cascode at equal current density cut it to
0.27 nA.

5.3 Injection through the complement inverter
---------------------------------------------
A series tone at the servo's input reaches only the true side, because the
complement inverter restores logic levels. The loop bench measures
T = L/2 / (1 + L/2) and converts it with L = 2T / (1 - T).

5.4 Servo balance moved by a start-up fix
-----------------------------------------
With the extracted core the whole doubler settled to alternate cycles of
53.4 and 51.6 %, ``qd`` held at 49.1 %. Driving both dividers from two equal
local inverters did not change it. The cause was a weak always-on pull-up
on the transconductor's cascode gate, added against the start-up fault of
note 5.5, which shifted its balance by about 0.9 points. Without it the
servo bench reads 49.74 and 49.88 % at tt and the whole doubler alternates
by 0.26 points. The dividers are driven by ``qd`` and one local inverter
again, because the loop bench's tones reach the true divider only through
``qd``.

5.5 Start-up
------------
The servo circuit never starts. It was first read as a slow start, because
the 6.5 us start-up bench ended 5.48 to 5.5 us after the ramp with its last
cycles outside the window. A 29 us run at tt with the bias nodes probed
showed a dead start instead: ``vbp`` follows vdd up through its gates and
decoupling capacitor and stays 15 to 50 mV below it, and the cascode gate
``vcn`` is made from a pmos unit on ``vbp``, so no leg carries current and
the whole bias sits in a zero-current state. The activity detector releases
the servo a few cycles after ``sq`` reaches full swing, the correction
drifts to the clamp beyond the triangle's peak at the gate, and ``qd``
sticks high for the rest of the run. ``clk_out`` is the undoubled 16 MHz
clock. Every other whole-circuit bench starts from an operating point in
which the bias is on, so none of them sees it, and the no-input row passed
only because the servo was dead. The start-up bench now prints whether its
last microsecond is doubled, and the ``servo_start`` bench ramps the servo
and its bias alone.

Four fixes tried on this circuit did not hold: a weak always-on pull-up on
the cascode gate (it broke the zero-current state but moved the servo's
balance by 0.9 points, note 5.4), a power-on pulse on ``vbp`` (it overshot
to 0.13 V), a longer release, and a 3 uA kick on ``vbp`` until a pmos unit
conducted. Each acted on ``vbp`` alone, while the loop through ``vcn`` could
still rest at zero current, and 640 um2 of pmos gate on ``vbp`` takes over a
microsecond to settle even after a perfect start.

A rebuilt bias was then tried (notes 5.7 to 5.11) and is not kept. ``vcn``
was the last tap of the 600 kOhm reference string, so no bias node depended
on its own output, the mirror units were 1 by 5 um (pmos) and 0.5 by 10 um
(nmos) with a reference diode of twenty unit fingers and a pmos diode of
eight units, a start-up pull-down on ``vbp`` conducted until a pmos unit
carried more than a stack of four nmos units, a cascode held the fold legs
near the tail's drain voltage, and the release waited for the bias and for
edges. In ``signoff run`` on a clean clone of commit b509c51 the whole
doubler started and doubled at every corner (startup 4.05 us at tt, 5.40 at
slow_hot, 3.07 at fast_cold, 4.32 at slow_cold), the bias legs settled
within 5 % 0.09 to 0.30 us after vdd reached 1.08 V, a planted fault that
restored the old cascode gate and dropped the pull-down left the bias dead
at every corner, and amplifier_stability rose to 63.2 degrees at slow_hot
(57.7 at slow_cold). Its small mirror units raised the servo's offset over
mismatch, and the untrimmed alternation reached 4.30 points at 3 sigma
against 3, a row the first circuit meets (1.55), so the first servo is kept
and the start-up rows stay open. Units of 20 um2 brought the alternation of
the first eight samples back to 0.40 to 0.89 points (against 0.90 to 1.86
with 5 um2), but their bias overshot 43 times after the start-up pull-down
and took 1.25 us to settle at tt. The servo's matching and its bias speed
pull against each other at these currents. The kept fix (note 5.12) drives
20 um2 units from a diode of 32 units at the same density, so ``vbp`` has
1.28 uA of diode current for its gate.

5.6 Phase margin at the slow corners
------------------------------------
The servo loop has 64.3 degrees at tt and 62.9 at fast_cold, but 53.0 at
slow_hot and 57.9 at slow_cold, where the second sense pole moves down
towards the 270 to 300 kHz crossover. Cutting that pole's cmim from 0.12 pF
to 90 fF raised slow_cold from 59.5 to 61.1 degrees on an earlier netlist.
Cutting it further to 45 fF gave only 54.9 degrees at slow_hot and moved the
residual at tt to 49.68 %, outside its row, so it was not kept. A larger
integrating capacitor puts the zero below the crossover for more lead: 1.5
and 2 pF gave 58.1 and 61.8 degrees at slow_hot (69.2 at tt with 1.5 pF,
64.2 at slow_cold with 2 pF). The correction then slews at 40 nA into the
larger capacitor, and a 4 sigma step had not settled at the end of the
3.6 us servo run (``qd`` at 48.0 to 51.5 % with 1.5 pF and 46.5 to 53.0 %
with 2 pF, against 49.35 to 50.05 % with 1 pF), which would lengthen the
start-up of a part far from typical. It was not kept either, and the
amplifier_stability row stays open after these three attempts.

5.7 Release after a count of edges
----------------------------------
The activity detector releases the servo after its pump has charged a
0.5 pF node past an inverter's threshold and holds it for 3 to 6 us after
the last edge, while the triangle runs to a rail and kicks the gate. In the
rebuilt bias of note 5.5 two beat nodes, one recharged while ``sq`` was high
and one while it was low, each drained by 240 nA, flagged a missing edge
within about 100 ns and emptied the release node, so every return of the
input waited for the release count again. A slower release (a 19 fF pump and a threshold near
0.6 vdd, about 25 cycles) was tried against the coupling network's kick and
made the start slower at tt (5.46 us against 4.55 us with the faster count),
because ``qd`` was static with zero correction until the servo itself pulled
the gate back, so the faster count was kept.

5.8 A node name shared by two blocks of the servo
-------------------------------------------------
In the rebuilt bias the first start-up stack used inner nodes ``rbn1`` to ``rbn3``, the names of
the complement divider's inner nodes, so it loaded that divider. The servo
balanced at 48.9 % of ``qd`` at tt, and the stack passed 0.55 of a unit
where a quarter was meant. Renamed, the balance returned to 49.6 %.

5.9 Mirror ratios with a narrow unit of another length
------------------------------------------------------
A 10 by 10 um reference diode into 0.3 by 6 um units gave 22 nA a pmos unit
at tt and 8.4 nA at slow_cold, where 40 nA was meant, because the narrow
unit's threshold and the length effect move with the corner. The reference
diode is now twenty fingers of the unit, so each unit carries 1/20 of the
reference at every corner (38 nA at tt, 26 to 48 nA over the corners) in
the rebuilt bias.

5.10 Start-up overshoot
-----------------------
In the rebuilt bias with two diode units on ``vbp`` the start-up pull-down
drove ``vbp`` 0.4 V below its level, and the diode's current then decayed
from up to 18 times its final value, 30 % high at vdd's top at tt. A bench that only asked when
the current first reached 95 % read 0 us for it. The bench now takes the
last point outside a 5 % band, and the eight-unit diode brought the peak
after vdd reached 1.08 V to within 7 % of the final current.

5.11 Offset from channel-length modulation
------------------------------------------
With 5 um pmos units the fold sink's pmos legs sat at 0.9 V of drain
voltage, the tail at 0.4 V and the output source at 0.6 V, and the rebuilt
servo balanced at 49.67 to 49.81 % at tt, below the 49.7 % of its own row.
A pmos cascode gated by ``vcn`` held the fold legs near the tail's drain
voltage, and the balance was 49.90 to 50.06 % at tt.

5.12 Bias start-up kept
-----------------------
The kept bias takes ``vcn`` from the reference string as in note 5.5 and
uses mirror units of 20 um2 (pmos 2 by 10 um, nmos 1 by 20 um). The ``vbp``
diode is 32 units fed with 1.28 uA from the reference, and the fold sink's
diode is four nmos units fed by eight pmos units, so both bias nodes have a
C/gm near 0.1 to 0.15 us with every unit at its final density. A kick of a
few microamps from the reference pulls ``vbp`` down during the ramp until a
mirrored copy of four small pmos on ``vbp`` beats 80 nA taken from the
reference, and ``vfn`` hangs on a replica of the fold diode fed from the
reference until then. Runs of the kept netlist gave servo_start 0.473,
0.495, 0.494 and 0.398 us at tt, slow_hot, fast_cold and slow_cold (``signoff
sim``, schematic servo), and without the kick switch 0.88 to 1.27 us. The
whole doubler doubled at the end of the start-up run at every corner, and
the loop's phase margin rose to 66 to 70 degrees, because the 20 um2 units
moved the fold and output currents and the crossover fell to 150 to
325 kHz.

Three ways to a fast ``vbp`` failed first. A W = 40 um, L = 5 um diode at
1.6 uA set the 4 by 20 um units 4 times too high (narrow-width and length
effects), so the diode is made of the unit. A start-up comparator of a pmos
unit against a stack of nmos units on ``vbn``, and one of a pmos against a
single nmos unit, both read ready during the ramp, because the ramp couples
their output up through the pmos junctions faster than the weak nmos current
at a low ``vbn`` can pull it down; the kick then began only at 0.65 to
0.85 us. With the comparator's output pulled up by a fixed pmos, its
threshold moved with the corner and the kick stayed on at fast_cold. The
kept comparator's pull-up is a mirrored 80 nA from the reference, with 5 fF
from vdd for the first part of the ramp.

The start-up figure is set by how late the kick stops. An earlier stop left
``vbp`` to approach on the feed alone at slow_hot (0.56 us), a later one
overshot by 1.4 times at slow_cold (0.55 us), and a larger or smaller kick,
a faster ``vfn`` replica or a 10 fF coupling capacitor each met three
corners and missed the fourth by 0.02 to 0.09 us. The kept sizes meet all
four with less than 0.01 us to spare.

5.13 Balance moved by a cascode at another density
--------------------------------------------------
With the fold diode at 320 nA its cascode was first 4 by 1 um, twice the
current density of the output cascode, so the fold sink's drain sat lower
than the fold node's and the servo balanced at 49.59 % at tt, below its own
row. At 8 by 1 um, the output cascode's density, it balances at 49.81 %.

5.14 Late starts at the slow corners
------------------------------------
At slow_hot the start-up run (kept bias, ``signoff sim``) releases the servo
at about 1.4 us. The correction then runs to +23 mV in 2 us, because the
coupling network is still settling through ``trip`` and ``qd`` is off 50 %
meanwhile, and comes back to about -2 mV by the run's end. The output is
doubled from the release, but the last cycle outside 48 to 52 % falls at
5.47 us.

When the sine stops, the missing-edge detector holds the servo at once and
ties ``out`` and the integrator to ``trip``. The delay element's coupling
network is not parked, and as the triangle runs to a rail its gate pulls
``out`` through the 600 kOhm bias string with up to about 1 uA. At
slow_cold the 0.3 and 0.6 um hold switches conduct weakly at mid-rail, so
``out`` sat 77 mV below ``trip`` while held, and the return of the triangle
pushed the held correction to +88 mV, past the triangle's peak. ``qd`` stuck
high and the servo pulled back at about 20 mV/us, so the output was still
the undoubled clock 5.5 us after the return. Switches about seven times
wider gave the same 5.5 us. The fix, a parked coupling network, stronger
hold switches and a longer release count, is note 5.15.

5.15 Parked coupling network
----------------------------
The delay element now has a park input, driven by the servo's ``act``. While
the servo is held, a 4 um pmos ties the bias string's tap ``rb7`` (75 kOhm
from the gate) to ``trip``, the hold switches on ``out`` and the integrator
are 2 um wide, and the release count of the activity detector is four times
longer (2 pF on ``active``). In ``signoff sim`` runs on the extracted core
``input_return`` went from 5.5 us (undoubled) to 3.66 us at slow_cold and
from 4.89 to 2.45 us at fast_cold, and ``startup`` at slow_hot from 5.47 to
4.43 us. The ways that failed, each from such runs (the first four on the
schematic with ``--schematic``):

- A pmos clamp on the gate itself, with ``active`` on its gate, opened
  before the servo's bias was up at start-up and changed nothing (5.49 us).
  A 1 um pmos conducts about 340 kOhm at slow_cold at mid-rail, and even on
  the gate it let ``out`` sit 46 mV off ``trip`` while held.
- A clamp on the gate opened by a slow ramp (one pmos unit charging 37 fF
  at about 1 V/us) after the release: while the switch passes through weak
  inversion it rectifies the triangle, and the gate's mean moved from 0 to
  +57 mV above ``trip`` at slow_hot, so ``qd`` stuck for 1.8 us after the
  release. A clamp on the gate opened at once instead leaves the capacitor
  at the triangle's value at that instant, up to its whole peak (about
  48 mV) off the mean. Both are why the switch sits on a tap and the gate
  keeps its triangle.
- The tap at ``rb5`` (225 kOhm) left the gate settling with about 0.5 us at
  slow_cold. ``rb7`` settles faster; it rectifies 3 mV at slow_cold in a
  bench of the switch and string alone (0.1 mV at slow_hot).
- The first hold switches (0.3 and 0.6 um) took about 2.5 us to undo the
  correction that the servo winds up before ``missing`` rises, and still
  left 12 mV at the return.
- On the extracted core ``startup`` at slow_hot then read 5.43 us with the
  release count doubled and 4.75 us with it tripled: after a supply ramp the
  duty of ``sq`` rises from 28 % at 0.75 us to 49.8 % at 3 us as the
  squarer's coupling settles, and through the parked network that drift
  holds the gate 20 mV above ``trip``. The servo then starts against a
  moving input. With four times the count it starts at 3.27 us.
- Beat legs at the reference's own density (1.5 by 10 um, three fingers)
  would flag a stopped sine within about 115 ns at slow_cold and track the
  corners within a factor 1.8, against 3.2 for the 2 um legs. Their gate
  area on ``vbn`` moved ``servo_start`` to 0.509 us at slow_hot and 0.501 us
  at fast_cold, over its 0.5 us, and two fingers with 24 fF beats still read
  0.504 us. Shorter beat capacitors with the old legs would flag the stop in
  about 60 ns at fast_cold, too close to the 42 ns half period at 12 MHz.
  The legs and beats stay as they were: ``missing`` rises about 0.2 to
  0.4 us after the stop at slow_cold, over the two periods at 12 MHz that
  the plan asks for. The stronger hold switches undo what the servo winds
  up meanwhile, and ``input_return`` read the same 3.66 us with either leg.


6. Model
========

6.1 Model duty below the circuit's away from tt
-----------------------------------------------
The first model bench (``signoff sim``, extracted core) reads a largest gap of
0.41 points at tt and 0.84 at slow_hot, where the model's mean duty is
49.72 % against the circuit's 50.42 %. The model has no XOR and driver
delays yet, because no block bench measures them, and it takes the line's
delays from the line's own bench, whose loads are not the XOR's.

The line bench loads each channel with 5 fF, while in the macro ``ref``
drives an XOR input and ``qd`` drives an XOR input, 10 fF of wire and the
servo's inverter. That slows the fixed channel by 0.12 ns and the trimmed one
by 0.06 ns at slow_hot (0.2 points), and the XOR's slower path from a falling
``qd`` adds alternation. The model now takes four XOR delays from the
``xor`` bench and the line's delays under the macro's loads. The gap at
slow_hot went from 0.84 to 0.68 and then 0.48 points. What remains is the
quadrature crossing, 0.05 ns later in the circuit than in the delay element
bench, and XOR delays that are longer in the macro because the line's slow
last-stage edge slows its output buffer.

The mean of the servo's two offset-step runs, which the model first took as
the servo's residual, reads higher than a run with no offset, because the
servo is not symmetric at slow_hot (49.35 and 50.05 % after the two steps).
With the residual from a 1.5 us run at zero offset the gap is 0.52 points,
and from a 3 us run 0.52 again, so that run had settled. The row stays open
after three attempts, with 0.48 as its best figure.

6.2 Duty against input frequency
--------------------------------
The passive advance grows with the square of the period, while the
comparator and line delays are fixed in time. A 16 MHz code held from 12 to
20 MHz therefore moves the duty by about 2 points at tt, and the transistors
give 47.56 to 47.96 % at 12 MHz. The specification's input is 16 MHz alone.
Trimming at the operating frequency, a larger τ and τ_hp, or the detector's
own trim would each remove the drift.

6.3 ngspice and signoff traps met in the model work
---------------------------------------------------
In ``let``, ``>`` is read as an output redirect, so comparisons go in ``if``
blocks, and ``min()`` takes no list of arguments (``vecmin`` and ``vecmax``
do). Two ``signoff sim`` runs of the same bench at once are refused, so each
needs its own ``--out``.


7. Duty detector
================

7.1 Ripple charge in the resistor strings
-----------------------------------------
The first detector held its two drives at vdd while ``clear`` was high, and
delayed the reset's release and the compare by a quarter period of
``clk_out`` (about 8 ns) to meet the zero crossing of the integrator ripple.
It still read +0.11 points at tt with 2 MOhm and 1 pF. Each string's own
capacitance (about 60 fF) holds a ripple charge in phase with ``clk_out`` at
the compare, which never reaches the capacitor, while at the release the
string was empty. The drives now run through the reset, so each string holds
the same ripple charge at both ends of the window. The offset fell to
-0.03 points, the delay stages were removed, and the decision time fell from
8.7 to 0.5 ns.

7.2 Gain at slow_cold
---------------------
With 2 MOhm and 1 pF the integrator gave 2.45 mV per duty point at
slow_cold, against 3 wanted. The wcs rhigh and its -2300 ppm/K at -40 C
lengthen the time constant by about 45 %. With 1.5 MOhm and 0.8 pF the gain
is 4.4 mV per point at slow_cold and 9.9 at fast_cold, at 1.6 to 3.0 uW.

7.3 Comparisons in the detector bench
-------------------------------------
The first count of the detector bench reported all ten decisions wrong
although each was right, because of the ``let`` trap of section 6.3.

7.4 Bridges in the whole-circuit run
------------------------------------
The first auto-trim run took 12 CPU minutes for 5.5 us of the whole circuit,
against about 5 expected. Runs of 0.6 us traced the cost to XSPICE itself:
one adc_bridge, even on a DC node, made every time point about 40 % dearer,
with or without the Icarus controller. No bridge can be left out, so the
bench runs outside CI (``make auto-trim``).
