# radclockdoubler

radclockdoubler is a 16 to 32 MHz clock doubler, a hard macro for a microcontroller on IHP SG13G2 using only the 1.2 V sg13_lv devices. It lets the core run at twice the crystal rate without a PLL. A crystal sine is squared, an RC integrator turns the square into a triangle whose mean-level crossings fall a quarter period after each edge, and a transmission-gate XOR of the squared clock and the restored quadrature clock gives the doubled output. A slow duty servo holds the quadrature clock at 50 %, and a current-starved delay line in the reference path matches the quadrature path's own propagation delay. Static pins trim each squarer threshold (3 bits each) and the delay line (4 bits), and one code per part is held over supply and temperature.

Only `signoff run` ending in `SIGNOFF PASS` is signed off. The design is not signed off yet: the rows and parts still open are listed in `signoff/pending`, and CI prints that list.

## 1. Block diagram

```
 clk_in ─┤C├─[ inverter ]─[ adjustable ]─ sq ─┬─[ delay line, trimmed channel ]───────────────────── ref ─┐
 (sine)       ↑ replica     [  Schmitt   ]     │   dly[3:0], 1.5-unit pre-load                            [XOR]─[drv]─ clk_out
              bias          thr_hi, thr_lo     └─[R]─ tri ─┤C├─[CS amp]─[trip]─[Schmitt]─ quad ─[delay line, ─ qd ─┬┘
                                                    ═╧═ C        ↑ bias_dl                   fixed channel]     │
                                                                 └──── trip + correction ── [ duty servo ] ◄────┘

 clk_out ─[ duty detector ]─ higher ─[ dly_trim ]─ dly[3:0] (with auto high, in place of the pins)
            ↑ clear, strobe ─────────────┘   ↑ sq
```

The blocks are hand-written SPICE subcircuits under `cells/`, one block a file, as listed in the following table.

| Cell | Function | Ports |
|---|---|---|
| `dbl_squarer` | 0.5 pF cmim coupling (τ_hp = 0.25 us), inverter amplifier with a shunt load (gain 5.6), replica bias through a 0.49 MOhm rppd | `in out bias bias_fb vdd vss` |
| `dbl_schmitt` | six-transistor Schmitt trigger, binary-weighted feedback banks on each threshold | `in out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd vss` |
| `dbl_delay` | 95 kOhm rppd and 2 pF cmim integrator (τ = 190 ns), 1 pF and 600 kOhm coupling (τ_hp = 0.6 us), three parallel amplifier units, replica at `trip`, trip-point stage, Schmitt trigger, park switch from the coupling string's tap `rb7` to `trip` | `in out trip bias park vdd vss` |
| `dbl_servo` | two equal inverters into equal 0.5 dividers and two-pole rppd and cmim filters, folded transconductor on 20 um² mirror units, bias from a 600 kOhm reference string with a start-up kick until a ready comparator trips, integrating cmim with a series rppd referred to `trip`, correction clamp near ±47 mV, missing-edge detector and slow release on `sq`, whose release `act` also parks the delay element | `in clock trip out act vdd vss` |
| `dbl_line` | trimmed and fixed channels of four current-starved stages, starving current from a replica of the amplifier unit plus an rppd reference, switched cmim loads | `ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd vss` |
| `dbl_xor` | transmission-gate XOR with delay-matched true and complement rails, output driver | `a b out vdd vss` |
| `dbl_detect` | duty detector beside the macro: complement inverter, equal drives into 1.5 MOhm rhigh strings and 0.8 pF cmim integrators reset by `clear`, StrongARM comparator on `strobe`, SR latch | `clk_out clear strobe higher vdd vss` |
| `dbl_top` | the macro | `clk_in clk_out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 dly0 dly1 dly2 dly3 vdd vss` |

The squarer's replica loop is opened at a port pair (`bias` is the replica's output, `bias_fb` its input), which `dbl_top` joins. The servo reads `qd` and `sq` and drives `bias_dl`, the delay element's bias input, as `trip` plus its correction. While the servo is held, its `act` (net `act_dl`) is low and parks the delay element's coupling network on `trip` through the string's tap `rb7`, so that network settles in about 0.15 us and the gate keeps its triangle and its mean (`doc/failures.rst`, section 5.15).

The delay element and the delay line are drawn by Magic Tcl scripts under `layout/` from the kit's device generators, and every whole-circuit bench simulates their extracted netlists (capacitance only). The other leaves are simulated from their schematics with estimated wire loads.

| Drawn cell | Size | Area | Matching |
|---|---|---|---|
| `dbl_delay` | 152.6 × 93.7 um | 14,300 um² | integrator and coupling cmim units in one common-centroid array with a ring of 14 dummies, rppd strings of equal segments with a dummy at each end, amplifier units and replica side by side in one orientation |
| `dbl_line` | 100.8 × 77.8 um | 7,849 um² | channels interleaved stage by stage around the shared bias, the cmim loads of both channels in one array with dummies |

The core's area is 0.0221 mm², over the 0.02 mm² budget, mainly because the 147 um segments of the 600 kOhm string set the delay element's width. Pictures of the two layouts are in `doc/dbl_delay.png` and `doc/dbl_line_layout.png`.

### 1.1 Trim logic and model

The controller `dly_trim` (`rtl/dly_trim.sv`) is synthesisable SystemVerilog, clocked by `sq`. It is idle while `auto` is low, when `dly` follows the static pins exactly. With `auto` high it searches `dly` from 1000 by successive approximation on one bit from the duty detector, `higher`. Each trial lasts 10 periods of `sq`: `clear` resets the detector through the period after the code change, the detector integrates over the next 8 periods (16 output cycles), and it decides as `strobe` falls. A last window dithers the code between the search's result and the next code, so the detector sees the mean of their duties and the code nearer 50 % is kept. `done` rises 50 periods (3.1 us) after the search starts. Its ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| `clock` | in | `sq`, 16 MHz |
| `reset_n` | in | asynchronous reset, active low |
| `auto` | in | 1 selects the controller's code over the pins |
| `code_pins[3:0]` | in | static code |
| `higher` | in | detector bit, 1 when the output duty is above 50 % |
| `clear` | out | resets the detector's integrators, high through the period after each code change and while idle |
| `strobe` | out | one-period pulse, the detector decides as it falls |
| `dly[3:0]` | out | code to the delay line |
| `done` | out | the search has ended |

The duty detector `dbl_detect` (`cells/dbl_detect.spice`) is on transistors. A small inverter makes the complement of `clk_out`, and two equal inverters drive the true and complement waves into equal 1.5 MOhm rhigh strings and 0.8 pF cmim integrators (τ = 1.2 us). While `clear` is high both integrators are held at vdd, and the drives keep running so that each string holds the same ripple charge at both ends of the window. A StrongARM comparator, precharged while `strobe` is high, compares the two integrators as `strobe` falls, and an SR latch holds `higher`. The block figures from the `detector` bench (schematic) are given in the following table. The offsets hold for the bench's drive of `clk_out`, the last two stages of the XOR's driver, with the window opening and closing at a rising edge of `clk_out`. The integrators' difference ripples within each output cycle, so at other strobe phases and with other drivers the decision threshold moves by tenths of a point.

| Corner | Offset | Gain | Power | Wrong decisions in 10 steps | Decision time |
|---|---|---|---|---|---|
| tt | −0.0004 points | 7.42 mV/point | 2.36 uW | 0 | 0.47 ns |
| slow_hot | +0.026 points | 5.98 mV/point | 1.87 uW | 0 | 0.80 ns |
| fast_cold | +0.002 points | 9.90 mV/point | 3.03 uW | 0 | 0.30 ns |
| slow_cold | +0.001 points | 4.44 mV/point | 1.62 uW | 0 | 1.06 ns |

The detector and the controller are not inside `dbl_top` yet. The `auto_trim` bench places them beside it, on `clk_out` and the code pins, because adding them to the macro's netlist would change the hash of the trim record and call for a fresh trim of every code row (`signoff/pending`).

The real-number model `doubler_model` (`model/doubler_model.sv`, run in Icarus) places each edge of `sq`, `quad`, `qd`, the reference clock and `clk_out` by the operating equations of the design: the squarer's duty at its code, the triangle's crossings advanced by P and delayed by t_cmp for each edge, the servo's residual as an equal and opposite shift of the two crossings, the rising and falling delay of each line channel at its code, and the XOR and driver's delay from each edge of each input (a `ref` edge raises `clk_out` and a `qd` edge lowers it, each through its own gates). `make model-params` takes every parameter from the block benches at each corner and its code and writes `model/corners/`. The `model` bench does the same inside one run at its corner, runs the model at the corner's code, runs the whole circuit at the same corner and code, and prints the largest difference between the two over the 64 output cycles (`duty_gap_pts`). The XOR's four delays come from its own block bench (`xor`), which drives both inputs through copies of the line's output buffer and loads the driver with 50 fF and one sg13g2_buf_4.

## 2. Results

Every row figure below comes from `signoff run signoff/doubler.toml` in `.ci/run` on a clean clone of commit 90125e8, with the delay element and the delay line extracted from their layouts and the other leaves simulated from their schematics with wire estimates. The codes are those of `trim/codes.csv`, found at 27 C and 1.2 V for each process (tt 1/1/8, ss 3/3/8, ff 5/5/8 as `thr_hi`/`thr_lo`/`dly`) and held at the corners.

Sections 2.1, 2.3, 2.5, the sweep of section 2.6 and section 2.7 hold records made outside CI with the servo before its bias was rebuilt and before the delay element was parked. They were not run again. The present circuit's trim search moved the ff code with bcs passives from 5/5/7 to 5/5/8 and gave the same codes at the other process and passive corners (`trim/codes.csv`).

The specification's rows are given in the following table.

| Row | Limit | tt | slow_hot | fast_cold | slow_cold | Status |
|---|---|---|---|---|---|---|
| doubling_tt | 64 | 64 | — | — | — | met |
| doubling | 64 | 64 | 64 | 64 | 64 | met |
| duty | 48 to 52 % | 49.64 to 50.04 | 51.22 to 51.61 | 48.76 to 49.10 | 50.47 to 51.34 | met |
| spur_f0 | ≤ −28 dBc | −45.9 | −45.1 | −47.6 | −36.1 | met |
| spur_4f0 | ≤ −23 dBc (stretch −30) | −46.3 | −27.2 | −29.5 | −31.2 | met, stretch missed at slow_hot and fast_cold |
| small_input_doubling | 64 | 64 | 64 | 64 | 64 | met |
| small_input_duty | 45 to 55 % | 49.61 to 50.02 | 51.18 to 51.58 | 48.71 to 49.13 | 50.48 to 51.31 | met |
| untrimmed_duty_3sigma | ±6 points at 3σ, 30 samples | −3.39 to +3.35 (mean ± 3σ) | — | — | — | met |
| power | ≤ 200 uW (stretch 80) | 143.8 | — | — | — | met, stretch missed |
| trim_range_high | ≥ 60 % | 69.09 | — | — | — | met |
| trim_range_low | ≤ 40 % | 36.04 | — | — | — | met |
| squarer_stability | ≥ 60° | 99.7 | 101.7 | 98.9 | 101.0 | met |
| amplifier_stability | ≥ 60° | 62.1 | 62.1 | 62.6 | 56.0 | missed at slow_cold (pending) |
| startup | ≤ 5 us | 2.36 | 4.43 | 2.76 | 3.47 | met |
| model_agreement | ≤ 0.5 points | 0.21 | 0.47 | 0.09 | 0.81 | missed at slow_cold (pending) |
| auto_trim_tt, auto_trim | 48 to 52 % | 49.06 to 49.40 | 50.26 to 50.67 | 49.86 to 50.72 | 49.98 to 50.01 | met in `make auto-trim` with the earlier servo, not run by CI (pending, section 2.7) |
| logic_bench | 0 failures | 0 | — | — | — | met |
| logic_reset | 0 unknown outputs | 0 | — | — | — | met |
| flow_violations | 0 | 0 | — | — | — | met |
| flow_setup_slack | ≥ 0 ns (slow and fast, 5 % derate) | 35.71 | — | — | — | met |
| flow_hold_slack | ≥ 0 ns (slow and fast, 5 % derate) | 0.117 | — | — | — | met |

The project's own rows are given in the following table.

| Row | Limit | tt | slow_hot | fast_cold | slow_cold | Status |
|---|---|---|---|---|---|---|
| servo_residual | 49.7 to 50.3 % | 50.01 to 50.15 | 49.79 to 50.47 | 50.04 to 50.09 | 50.15 to 50.50 | missed at slow_hot and slow_cold (pending) |
| servo_residual_tt | 49.7 to 50.3 % | 50.01 to 50.15 | — | — | — | met |
| servo_balance_tt | 49.7 to 50.3 %, no offset | 50.14 | — | — | — | met |
| servo_settling | ≤ 3.4 us | 2.88 | 3.45 | 2.00 | 3.46 | missed at slow_hot and slow_cold (pending) |
| servo_power | ≤ 10 uW | 7.16 | — | — | — | met |
| startup_doubled | 1 (last microsecond doubled) | 1 | 1 | 1 | 1 | met |
| servo_start | ≤ 0.5 us | 0.474 | 0.495 | 0.494 | 0.398 | met |
| servo_recovery | ≤ 5 us, 20 MHz | — | 5.2 (run's end, `qd` stuck) | — | — | missed (pending) |
| input_absent | 0 edges | — | — | 0 | 0 | met |
| input_return | ≤ 5 us | — | — | 2.48 | 3.66 | met |
| untrimmed_alternation | ≤ 3 points at 3σ, 30 samples | up to 1.73 (mean + 3σ) | — | — | — | met |

The two drawn cells are signed off on their own configurations in the same run (`SIGNOFF PASS` for `dbl_delay` and `dbl_line`): zero DRC errors, LVS matched, the element's own `quad` between 49.58 and 49.95 % at every corner, and at 27 C and 1.2 V the line's span 6.33 ns at ff (10.45 ns at tt, 16.63 ns at ss) and its smallest code step 0.28 ns at ff (0.49 ns at tt, 0.79 ns at ss, own row `line_step`, at least 0.1 ns) after extraction. The project's rule script finds no LU.b or wide-metal spacing fault on either cell. Six planted fault entries are run and five are caught. The servo's swapped inputs no longer fail `servo_balance_tt`, whose zero-offset run now starts the servo balanced, and the swapped loop stays at 49.99 % through its 1.5 us (listed in `signoff/pending`; `doc/failures.rst`, section 3.16); the same patch fails `servo_residual_tt`, with `qd` at a rail after the 4 sigma steps. Also caught: the servo's bias without its start-up kick fails `servo_start` at every corner (0.88 to 1.27 us in `signoff sim` runs), a removed substrate tie in the delay element fails the LU.b rule, the code lanes of bits 2 and 3 crossed at the line's first switch pair, rebuilt by `make layout` in the copy, fail `line_step` (−1.93 ns at tt, and the per-code delays that the model reads move), and a controller that keeps the trial bit on the wrong answer of the detector fails `logic_bench`.

The servo holds the quadrature clock against the amplifier-to-replica mismatch that made the first circuit's untrimmed error 38 points at 3 sigma. It misses its own residual and settling rows at slow_hot and slow_cold, its loop's phase margin at slow_cold (56.0° against 60) and the recovery from a clamp at slow_hot: from the clamp with 4 sigma of offset at 20 MHz it pulls the correction back at 15 to 20 mV/us, and `qd` is still stuck at the 5.2 us run's end. Until commit 90125e8 the servo benches started with one beat node of the activity detector at vss, which read as a missing edge and held the servo, with its correction reset to zero, for its first 0.85 us. That hold gave the recovery run the 2.71 us and the loop bench the 66 to 70° recorded before (`doc/failures.rst`, section 3.16).

The doubler starts after a 1 us supply ramp at every corner, in 2.36 us at tt and 4.43 us at slow_hot, with the last microsecond of the start-up run doubled. The servo's bias takes its cascode gate from the reference string, drives 20 um² mirror units from a 32-unit diode fed by the reference, and pulls `vbp` down with a kick until a ready comparator trips, so both bias legs are within 5 % of their final current 0.40 to 0.50 us after vdd reaches 1.08 V (`doc/failures.rst`, sections 5.5 and 5.12). The first servo's bias rested at zero current after a ramp, which the whole-circuit benches, starting from an operating point, never showed. While the servo is held, its release parks the delay element's coupling network on `trip` through the string's tap `rb7`, and the release waits 35 to 50 input cycles, by which time the squarer's own coupling has settled after the ramp: at slow_hot the duty of `sq` rises from 28 % at 0.75 us to 49.8 % at 3 us, and with half that count the servo started against that drift and the start took 5.43 us (section 5.15). The 20 um² units moved the loop's crossover to 228 to 359 kHz, where the phase margin is 62 to 63°, and 56° at slow_cold.

The `input_return` bench starts from a settled state, stops the sine for 2.5 us at a zero crossing and returns it. With the crystal stopped `clk_out` makes no edge at slow_cold and fast_cold. After the return every cycle is inside 48 to 52 % after 2.48 us at fast_cold and 3.66 us at slow_cold. The missing-edge detector holds the servo about 0.35 us after the sine stops at slow_cold, more than the two periods at 12 MHz of the plan (`signoff/pending`, `missing_edge`); the hold switches, five times wider than before, then return the correction to `trip` within a microsecond, and the parked coupling network settles in about 0.15 us instead of driving the held correction past the triangle, as it did before the park (5.5 us, output undoubled; section 5.15).

The logic rows come from the same run. `logic` runs the controller's reset test in Icarus and its closed loop around the model at the model's parameters for each corner (`model/corners/`), where the search ends on the static code of each corner (8, 8, 7, 8) and every cycle after `done` is inside 48 to 52 % in the model. `flow` routes the controller through the kit's stock OpenROAD flow with slow and fast Liberty on a 60 by 60 um core.

### 2.1 Drift with the code held

The uniform duty drift with the code held is computed by `make drift` from the delay element's excess delay (t_cmp − P) and the line's fixed-minus-trimmed delay, at each process's trim condition and corners, with the matched code kept fractional so that quantization stays out. The figures in the following table come from a `make drift` run on the schematic with wire estimates, before the core was drawn, and the budget is ±0.5 points.

| Process | Condition | Matched code | t_cmp − P (ns) | Unit (ns) | Drift (points) | Step (points) |
|---|---|---|---|---|---|---|
| tt | 27 C, 1.2 V (trim) | 7.25 | 0.924 | 0.722 | 0 | 2.31 |
| tt | 105 C, 1.08 V | 7.25 | 1.263 | 0.776 | +0.86 | 2.48 |
| tt | −40 C, 1.08 V | 7.25 | 1.486 | 1.099 | +0.26 | 3.52 |
| tt | −40 C, 1.32 V | 7.25 | 0.615 | 0.626 | −0.59 | 2.00 |
| ss | 27 C, 1.2 V (trim) | 7.40 | 1.664 | 1.161 | 0 | 3.72 |
| ss | slow_hot | 7.40 | 2.145 | 1.234 | +1.19 | 3.95 |
| ss | slow_cold | 7.40 | 2.790 | 1.721 | +1.02 | 5.51 |
| ff | 27 C, 1.2 V (trim) | 6.65 | 0.301 | 0.442 | 0 | 1.41 |
| ff | fast_cold | 6.65 | 0.079 | 0.381 | −0.58 | 1.22 |

The drift misses the budget everywhere but at tt, −40 C and 1.08 V. The pre-load cancels t_cmp − P rather than t_cmp, and with P fixed no mix of the replica's and the resistor's currents makes the line slow 1.68 times at slow_cold and 1.29 times at slow_hot together (`doc/failures.rst`, section 1.4). On the extracted core the steps are also uneven, 3.3 points between codes 7 and 8 at tt and 5.3 at ss (`trim/duty_by_code.csv`). The duty row is still met at every corner, because the drift at the slow corners moves the ss part's 48.8 % towards 50 %.

### 2.2 Block figures

The block benches give the figures in the following table, at tt.

| Bench | Figure | Schematic | Extracted |
|---|---|---|---|
| `delay_element` | duty of `quad` from its own replica (row `quad_duty` of `dbl_delay`) | | 49.59 % (49.38 to 49.87 % over the corners) |
| `delay_element` | t_cmp, rising and falling | 1.734 and 1.738 ns | 2.043 and 2.037 ns |
| `delay_element` | passive advance P | 0.812 ns | 0.76 ns |
| `delay_element` | t_cmp − P | 0.924 ns | 1.28 ns |
| `delay_element` | triangle swing, slope at the comparator | 91.6 mVpp, 64 mV/ns | |
| `delay_element` | power | 61.8 uW | 62.4 uW |
| `delay_line` | unit delay | 0.722 ns | 0.70 ns |
| `delay_line` | span at tt, ss and ff trim conditions (row `span` of `dbl_line` at ff) | 10.83, 17.41, 6.61 ns | 10.45, 16.63, 6.33 ns |
| `delay_line` | largest rising against falling difference | 0.08 ns | 0.27 ns |
| `delay_line` | power | 30.7 uW | 35.5 uW |
| `servo` | `qd` after ±4 sigma (30 mV) steps, settling | | 50.08 and 50.12 % at tt (49.76 to 50.42 % over the corners), 2.57 us |
| `amplifier_loop` | crossover, phase margin | | 239 kHz, 69.8° at tt (66.0° at slow_hot) |

The schematic figures are from `signoff sim` runs at tt during design. The extracted ones are from the sign-off runs of `signoff/dbl_delay.toml` and `signoff/dbl_line.toml`, and for the servo and its loop from the CI run above, with the core extracted and the servo from its schematic. The extracted line is slower and skews more than its schematic, because every stage node carries about 20 fF of wiring, some of it coupled to the other channel.

### 2.3 Crossings

The block benches were run once at the crossings of the specification's ranges that CI does not cover, with `signoff sim` on `trim/crossings.toml` at commit 4089a6b and the core extracted. The corners are ff at 1.08 V and 105 C with bcs passives (fast_hot_low), ss at 1.08 V and 105 C with bcs passives (slow_bcs) and ff at 1.32 V and −40 C with wcs passives (fast_wcs). The figures are given in the following table.

| Bench | Figure | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `squarer` | duty of sq at codes 4 and 4 | 49.83 % | 49.85 % | 50.01 % |
| `delay_element` | duty of `quad`, t_cmp − P | 49.96 %, 0.92 ns | 49.60 %, 2.05 ns | 49.82 %, 0.88 ns |
| `delay_line` | span, rising against falling | 6.91 ns, 0.12 ns | 13.02 ns, 0.17 ns | 7.12 ns, 0.20 ns |
| `servo` | `qd` after ±4 sigma steps, settling | 49.19 to 49.44 %, 3.44 us | 49.58 to 49.79 %, 3.45 us | 49.37 to 49.63 %, 3.44 us |

Every block works at the crossings. The servo misses its own residual and settling rows there as it does at slow_hot, and those rows stay open.

`make trim-crossings` was then run on the cell netlists and the segment start as they stand from commit bf421cc. It found codes of their own for passives against transistors at 27 C and 1.2 V, 2/2/8 for ss with bcs passives and 6/6/8 for ff with wcs passives (`thr_hi`/`thr_lo`/`dly`, in `trim/codes.csv`), ran the block benches again with the same figures as above, and ran the whole doubler at each crossing with that process's code, as given in the following table (`trim/crossings.txt`). The fast_hot_low row was recorded at 5/5/7, which is no longer the ff code (5/5/8, section 2).

| Crossing | Code | Duty | Alternation | spur_f0 | spur_4f0 |
|---|---|---|---|---|---|
| slow_cold (ss, 1.08 V, −40 C, wcs) | 3/3/8 | 49.88 to 50.07 % | 0.06 points | −39.6 dBc | −58.8 dBc |
| fast_hot_low (ff, 1.08 V, 105 C, bcs) | 5/5/7 | 51.31 to 52.73 % | 1.32 points | −33.4 dBc | −24.0 dBc |
| slow_bcs (ss, 1.08 V, 105 C, bcs) | 2/2/8 | 50.39 to 50.85 % | 0.39 points | −44.1 dBc | −34.4 dBc |
| fast_wcs (ff, 1.32 V, −40 C, wcs) | 6/6/8 | 48.87 to 50.04 % | 0.98 points | −36.2 dBc | −35.2 dBc |

The doubler misses the duty window at fast_hot_low by 0.73 points, and that case stays listed in `signoff/pending`. The ff part is trimmed at 27 C and 1.2 V and held at 105 C and 1.08 V, where the line slows more than the comparator (the drift of section 2.1). The 4f0 spur there is within the specification's −23 dBc but misses the −30 dBc stretch. During the search at ff with wcs passives, codes 11, 12, 14 and 15 were refused as not settled (their even or odd cycles moved 0.24 to 0.33 points across the 16-cycle window, at duties of 39 to 46 %), so the search chose among the other codes.

### 2.5 Trimmed mismatch samples

`make mismatch-trim` trimmed each of the first ten fixed-seed mismatch samples at tt, 27 C and 1.2 V by the same search as `make trim`, and ran the whole doubler at its own code over 32 cycles (extracted core, the cell netlists and the segment start as they stand from commit bf421cc). The results are given in the following table (`trim/mismatch_trim.csv`).

| Sample | Code | Duty | spur_f0 | Alternation | Result |
|---|---|---|---|---|---|
| 1 | 4/1/8 | 48.39 to 48.90 % | −44.9 dBc | 0.36 points | meets |
| 2 | 3/7/8 | 48.28 to 48.43 % | −54.4 dBc | 0.07 points | meets |
| 3 | 7/2/8 | 49.14 to 49.32 % | −56.9 dBc | 0.03 points | meets |
| 4 | 7/5/8 | 48.56 to 50.09 % | −33.5 dBc | 1.32 points | meets |
| 5 | 0/1/8 | 47.99 to 48.85 % | −37.6 dBc | 0.80 points | misses |
| 6 | 3/3/8 | 50.36 to 50.78 % | −45.5 dBc | 0.27 points | meets |
| 7 | 3/7/7 | 51.41 to 51.72 % | −51.8 dBc | 0.17 points | meets |
| 8 | 6/0/8 | 48.75 to 49.64 % | −39.1 dBc | 0.71 points | meets |
| 9 | 2/0/8 | 48.77 to 49.37 % | −41.5 dBc | 0.50 points | meets |
| 10 | 3/6/8 | 49.90 to 50.40 % | −43.3 dBc | 0.43 points | meets |

Nine samples meet 48 to 52 % in every cycle and −28 dBc at f0. Sample 5 misses by 0.01 points. The step between codes 7 and 8 is 3.3 points at tt, so a part whose matched point falls between them ends up to 1.7 points from 50 %, and its alternation of 0.8 points takes the worst cycle below 48 %. The sample stays listed in `signoff/pending`.

### 2.4 Run times

A whole-circuit run starts from a chain of short segments. The first starts from the operating point with every slow node at its level, and each later one continues from every node of the one before, with the slow nodes moved to their new levels and two Newton steps on the servo's correction (`doc/failures.rst`, sections 3.11 to 3.13). The window then opens 16 input periods (1 us) into the main run, where it opened after 2 us before. The CPU time of one run on one core, from `signoff sim` runs with the core extracted, is given in the following table against the budget of each. The runs marked shared ran while six or more other ngspice runs shared the 8 cores, which inflates their times.

| Run | CPU time | Budget |
|---|---|---|
| whole-circuit run (`doubler`, `doubler_small`), 32 cycles | 152 to 153 s a run on average | 90 s |
| one `untrimmed` sample, 16 cycles | 115 s on average (3446 s for 30) | 90 s |
| `trim_range`, two codes | 228 s | 180 s |
| `startup` | 260 s on average | 120 s |
| `amplifier_loop` | 228 s on average | 180 s |
| `servo`, two 3.6 us runs | 186 s on average | 60 s |
| `servo_zero` | 38 s | 60 s |
| `servo_recovery`, two 5.2 us runs at 20 MHz | 147 s | 60 s |
| `servo_start` (bias alone, 2.5 us) | 10 s | 30 s |
| `input_return`, 8.5 us from a settled start | 289 s on average | |
| `delay_element`, `delay_line` (drawn cells' own runs) | 19 and 24 s | 30 s |
| `model`, block benches, servo, model and one 16-cycle run | 258 s on average | |
| `flow` (OpenROAD) | 92 s |

The whole-circuit runs miss their budget by about 1.7 times. Each Newton iteration of the circuit costs about 1.2 ms, most of it in the PSP transistors, and the circuit takes about 9,400 time points a microsecond (`doc/failures.rst`, section 3.14). The figures in the table above are the time from each run's start to its log's end in `.ci/run` on a clean clone of commit 90125e8, where signoff ran one ngspice thread a core, so they stand for CPU time. That run took 1531 s (25.5 minutes) and 9846 s of user CPU time (164 CPU minutes) on 8 cores. That is under the 180-minute ceiling and over the 150 CPU minutes that a 2-core machine needs (`signoff/pending`, `ci_cpu`). The same work took 192 to 211 CPU minutes in the runs of the previous circuit; the only cut since then is the `model` bench's window, 16 input periods in place of 32 (about 55 s a corner), so most of the drop is the machine's own spread and is not counted on. The 30 untrimmed samples take 36 % of it, the four `startup` runs 11 %, the four `model` runs 11 % and the four `amplifier_loop` runs 9 %. A 1 ns maximum time step took the same CPU time as 0.3 ns, a start at the servo's zero drive, which would have let the lead shrink from 16 to 4 periods, left more mismatch samples unsettled than the 50 % start, a 12-period lead left one of the 30 samples unsettled, and trapezoidal integration with `trtol=5` saves 12 % at about gear's accuracy but would move every recorded code and figure and drop the integration that cured the kit's time-step failures (sections 3.2, 3.13 and 3.14).

### 2.6 Model agreement and input sweep

The figures in this section come from `signoff sim` runs of the commit that adds them, with the core extracted and the other leaves simulated from their schematics. The XOR bench (`xor`) drives both inputs through copies of the line's output buffer and loads the driver like the macro. Its delays from each input edge, at VDD/2, are given in the following table.

| Corner | `ref` rising | `ref` falling | `qd` rising | `qd` falling | Power |
|---|---|---|---|---|---|
| tt | 0.250 ns | 0.260 ns | 0.254 ns | 0.298 ns | 3.7 uW |
| slow_hot | 0.402 ns | 0.423 ns | 0.408 ns | 0.493 ns | 3.0 uW |
| fast_cold | 0.163 ns | 0.168 ns | 0.166 ns | 0.194 ns | 4.6 uW |
| slow_cold | 0.409 ns | 0.429 ns | 0.415 ns | 0.517 ns | 3.0 uW |

The falling `qd` edge is the slowest, so the cycles that a falling `ref` edge opens have 0.2 points more duty than the others at slow_hot. The model therefore takes all four delays. The largest duty difference between the model and the whole circuit (`model` bench) is given in the following table. The first run adds the XOR delays alone. The second also takes the line's delays with each channel loaded as in the macro (the XOR's inputs, and on `qd` its wires and the servo's input inverter) in place of the line bench's 5 fF, which slows the fixed channel by 0.12 ns and the trimmed one by 0.06 ns at slow_hot.

| Run | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| XOR delays in the model | 0.30 | 0.68 | 0.21 | 0.24 |
| and the line loaded as in the macro | not run | 0.48 | not run | not run |
| and the servo's residual from its 1.5 us zero-offset run | 0.17 | 0.52 | 0.17 | 0.42 |
| and that residual from a 3 us run, settled | not run | 0.52 | not run | not run |

The last row is from `signoff sim` runs of commit da0a744 at the four corners. The servo bench's offset-step runs take 7.2 us and the model bench ran them at each corner, so to keep CI within 30 minutes the model now takes the servo's residual from one 1.5 us run with no offset (`benches/servo.tcl -residual`), which reads slow_hot's residual lower than the mean of the two step runs and leaves 0.52 points there. A third attempt took the residual from a 3 us zero-offset run, which had settled, and read 0.52 again (`signoff sim` at slow_hot on commit 79df61b with the run lengthened in a scratch copy). The row stays open after these three attempts, with 0.48 as its best figure. The files under `model/corners/` were written by `make model-params` before that change, with the residual of the step runs.

The remaining gap at slow_hot comes from two smaller terms, found by probing `sq`, `ref`, `quad` and `qd` in the whole circuit. The quadrature crossings come 0.05 ns later than the delay element's bench gives, and the XOR's delays in the macro are about 0.1 ns longer than on its bench, because the line's slow stage-4 edge reaches its output buffer, although their `qd` minus `ref` difference changes by only 0.02 ns.

`make sweep` runs the model from 12 to 20 MHz at every corner with the corner's code held, and the whole circuit at 12 and 20 MHz at tt (`doubler_12`, `doubler_20`), and writes `model/sweep.txt`. The block benches run at 16 MHz. The passive advance P is scaled with the square of the input period, as both of its terms are. The comparator's delay beyond the crossing is held, because the triangle's slope at its mean is VDD/2τ at any period, and the servo's residual is held as a duty of `qd`, which the servo sets whatever the triangle's swing. The squarer's duty and the channel and XOR delays are held as measured. The results at three frequencies are given in the following table (lowest to highest cycle, in %).

| Corner | Source | 12 MHz | 16 MHz | 20 MHz |
|---|---|---|---|---|
| tt | model | 47.73 to 48.09 | 48.94 to 49.26 | 49.84 to 50.11 |
| slow_hot | model | 48.68 to 49.09 | 49.88 to 50.20 | 50.81 to 51.05 |
| fast_cold | model | 47.94 to 48.76 | 49.81 to 50.62 | 51.27 to 52.05 |
| slow_cold | model | 48.78 to 48.84 | 50.19 to 50.38 | 51.28 to 51.61 |
| tt | transistors | 47.56 to 47.96 | | 50.42 to 50.90 |

The model and the circuit agree within 0.17 points at 12 MHz, and differ by 0.58 to 0.79 points at 20 MHz, where the circuit's quadrature crossing comes 0.10 ns later than the scaled advance and the held comparator delay give. The duty rises with the input frequency at every corner, because P grows with T² while the comparator's and the line's delays stay fixed in nanoseconds, so the code found at 16 MHz no longer matches at the ends of the range. With that code held the doubler leaves 48 to 52 % at 12 MHz at tt (the transistors and the model), and the model also leaves it at fast_cold at 12 and 20 MHz (47.94 % and 52.06 %).

### 2.7 Trim by the duty detector

`make auto-trim` runs the whole doubler, with the core extracted and the detector from its schematic, with the controller in Icarus through ngspice's d_cosim, from reset to `done` and 32 input cycles after it, at each of the four CI corners. The squarer's codes are those of `trim/codes.csv`, and the controller starts at `dly` 1000. The results, from one clean clone of commit 3eaa288 for each corner, are given in the following table.

| Corner | Code found | Static code | `done` after reset | Duty after `done` | Alternation |
|---|---|---|---|---|---|
| tt | 8 | 8 | 3.13 us | 49.06 to 49.40 % | 0.30 points |
| slow_hot | 8 | 8 | 3.13 us | 50.26 to 50.67 % | 0.40 points |
| fast_cold | 7 | 7 | 3.13 us | 49.86 to 50.72 % | 0.79 points |
| slow_cold | 8 | 8 | 3.13 us | 49.98 to 50.01 % | 0.01 points |

The detector finds the static code at every corner, and every cycle after `done` is inside 48 to 52 %, so the auto_trim rows are met in these runs. CI does not run them: any XSPICE bridge in the deck makes each time point of the whole circuit about 40 % dearer, and one run takes about 12 CPU minutes (`doc/failures.rst`, section 7.4). Both rows therefore stay on the pending list.

## 3. Running it

The following command runs the whole doubler at typical with its recorded code and prints its figures:

    make doubler

The following command passes the tests. It draws the core, checks it against the project's own LU.b and wide-metal spacing rules, runs the measurement library's and the rule script's unit tests, then `signoff run` on each configuration in `signoff/`, and prints the list of open items. It is what CI runs:

    make test

The design targets outside CI are listed in the following table.

| Target | Runs |
|---|---|
| `make trim` | the code search at 27 C and 1.2 V for tt, ss with wcs passives and ff with bcs passives, written to `trim/codes.csv` and `trim/duty_by_code.csv` |
| `make drift` | the delay element and delay line benches at each process's trim condition and corners, and the uniform duty drift with the code held, written to `trim/drift.csv` |
| `make trim-crossings` | codes for passives against transistors, then each block's shortest bench and the whole doubler at the crossings, written to `trim/crossings.txt` |
| `make mismatch-trim` | the first ten fixed-seed mismatch samples at tt, each trimmed by the same search and run at its own code, written to `trim/mismatch_trim.csv` |
| `make model-params` | the block benches at each corner and its code, written as the model's parameters to `model/corners/` |
| `make model-build` | the model and its testbench, compiled with Icarus |
| `make curves`, `make plots` | the datasheet's recorded tables at tt, written to `doc/data/`, and the curves drawn from them and the model's sweep into `doc/` (`doc/datasheet.rst`) |
| `make curves-startup` | the start-up table alone (`doc/data/startup.txt`), from the same deck as `make curves` |
| `make sweep` | the whole doubler at 12 and 20 MHz at tt, then the model from 12 to 20 MHz at every corner's held code, written to `model/sweep.txt` |
| `make auto-trim` | the whole doubler with the duty detector and the controller from reset to `done` and 32 cycles after it at each CI corner (`trim/auto_trim.toml`), written to `trim/auto_trim.txt` |
| `make bench BENCH=delay_line` | one bench at typical (`CORNER=` picks another) |
| `make layout`, `make rules` | the drawn core, and the rule script on it |

## 4. Tools

The project needs the following tools, which come with the machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, device generators, DRC and LVS decks, and the sg13g2_buf_4 load |
| Magic 8.3 | the layout scripts and extraction |
| KLayout's Python module (`$PYTHON_EXE`) | the rule script, the EXTBlock fix-up of Magic's GDS and the layout pictures, because Tcl here has no polygon geometry or GDS writer |
| tclsh 8.6 with tcltest | testbench commands, the measurement library and its tests |
| Icarus Verilog 13 | the model, the controller's reset test and its benches |
| Yosys with `read_slang`, OpenROAD-flow-scripts | synthesis, place and route of the controller on the kit's standard cells |

`.ci/run` installs Tcl, tcllib and make from Debian's packages and checks that `signoff`, Magic, KLayout's module, Icarus, Yosys, OpenROAD-flow-scripts and the kit are present.
