# radclockdoubler

radclockdoubler is a 16 to 32 MHz clock doubler, a hard macro for a microcontroller on IHP SG13G2 using only the 1.2 V sg13_lv devices. It lets the core run at twice the crystal rate without a PLL. A crystal sine is squared, an RC integrator turns the square into a triangle whose mean-level crossings fall a quarter period after each edge, and a transmission-gate XOR of the squared clock and the restored quadrature clock gives the doubled output. A current-starved delay line in the reference path matches the quadrature path's own propagation delay. Static pins trim each squarer threshold (3 bits each) and the delay line (4 bits), and one code per part is held over supply and temperature.

Only `signoff run` ending in `SIGNOFF PASS` is signed off. The design is not signed off yet: the rows and parts still open are listed in `signoff/pending`, and CI prints that list.

## 1. Block diagram

```
 clk_in ─┤C├─[ inverter ]─[ adjustable ]─ sq ─┬─[ delay line, trimmed channel ]─────────────── ref ─┐
 (sine)       ↑ replica     [  Schmitt   ]     │   dly[3:0], 4.5-unit pre-load                        [XOR]─[drv]─ clk_out
              bias          thr_hi, thr_lo     └─[R]─ tri ─┤C├─[CS amp]─[trip]─[Schmitt]─ quad ─[delay line, ─ qd ─┘
                                                    ═╧═ C        ↑ replica bias                fixed channel]
```

The blocks are hand-written SPICE subcircuits under `cells/`, one block a file, as listed in the following table.

| Cell | Function | Ports |
|---|---|---|
| `dbl_squarer` | 0.5 pF cmim coupling (τ_hp = 0.25 us), inverter amplifier with a shunt load (gain 5.6), replica bias through a 0.49 MOhm rppd | `in out bias bias_fb vdd vss` |
| `dbl_schmitt` | six-transistor Schmitt trigger, binary-weighted feedback banks on each threshold | `in out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd vss` |
| `dbl_delay` | 110 kOhm rppd and 2 pF cmim integrator (τ = 220 ns), 1 pF and 600 kOhm coupling (τ_hp = 0.6 us), inverter amplifier with replica bias, trip-point stage, Schmitt trigger | `in out bias bias_fb vdd vss` |
| `dbl_line` | trimmed and fixed channels of four current-starved stages, one resistor-referenced bias, switched cmim loads | `ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd vss` |
| `dbl_xor` | transmission-gate XOR with delay-matched true and complement rails, output driver | `a b out vdd vss` |
| `dbl_top` | the macro | `clk_in clk_out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 dly0 dly1 dly2 dly3 vdd vss` |

Each replica loop is opened at a port pair (`bias` is the replica's output, `bias_fb` its input), which `dbl_top` joins.

## 2. Results

Every figure below comes from a schematic simulation (no layout is drawn yet) at the typical corner, tt with typical passives, 1.2 V and 27 C, with the recorded code `thr_hi = 1`, `thr_lo = 1`, `dly = 7`. Specification rows are from the `signoff run` of `.ci/run` on a clean clone of commit 4e78286, and block figures from `signoff sim` runs of the block benches on the same netlists. Rows at the other corners are open, because their trim codes have not been searched yet.

The specification's rows at typical are given in the following table.

| Row | Limit | tt figure | Status |
|---|---|---|---|
| doubling_tt, output cycles in 32 input cycles | 64 | 64 | met |
| duty, lowest and highest cycle | 48 to 52 % | 49.73 to 50.25 % | met at tt, other corners open |
| spur_f0 (−35.2 dBc at 400 mVpp) | at most −28 dBc | −42.9 dBc | met at tt, other corners open |
| spur_4f0 (stretch −30 dBc) | at most −23 dBc | −69.5 dBc | met at tt, other corners open |
| small_input_doubling, 400 mVpp | 64 | 64 | met at tt, other corners open |
| small_input_duty, 400 mVpp | 45 to 55 % | 49.83 to 50.24 % | met at tt, other corners open |
| untrimmed_duty_3sigma, 30 fixed-seed samples | within ±6 points | 38.1 points (samples from −18.7 to +24.9) | missed |
| power, 50 fF and one sg13g2_buf_4 (stretch 80 uW) | at most 200 uW | 80.2 uW | met (stretch missed) |
| trim_range_high, code 0 | at least 60 % | 61.24 % | met |
| trim_range_low, code 15 | at most 40 % | 37.25 % | met |
| squarer_stability, phase margin | at least 60° | 99.7° (98.9° to 101.7° over the four corners) | met |
| amplifier_stability, phase margin | at least 60° | 99.5° (99.2° to 101.1° over the four corners) | met |
| startup, after a 1 us supply ramp | at most 5 us | 4.29 us | met at tt, other corners open |
| model_agreement | at most 0.5 points | no model yet | open |

The untrimmed row fails because the delay element's amplifier and its replica are small devices, and a few millivolts of mismatch between their trip points move alternate crossings of the 2.7 mV/ns triangle in opposite directions, which no code corrects. A slow loop holding the mean of `quad` at VDD/2 is the planned fix.

The block benches give the figures in the following table.

| Bench | Figure | tt value |
|---|---|---|
| `squarer` | duty of sq at codes 4 and 4 | 49.91 % |
| `squarer` | duty range over `thr_hi` (thr_lo at 4) | 48.81 to 50.36 % |
| `squarer` | duty range over `thr_lo` (thr_hi at 4) | 51.05 to 49.22 % |
| `squarer` | power, squarer and Schmitt trigger | 32.4 uW |
| `delay_element` | duty of `quad` | 49.81 % |
| `delay_element` | t_cmp, rising and falling crossing | 2.742 and 2.807 ns |
| `delay_element` | passive advance P | 0.652 ns |
| `delay_element` | triangle swing | 80.3 mVpp |
| `delay_element` | amplifier output slope at the crossing | 57.9 mV/ns |
| `delay_element` | power | 33.1 uW |
| `delay_line` | unit delay u | 0.500 ns |
| `delay_line` | trimmed channel at code 0 and code 15 | 3.73 and 11.22 ns |
| `delay_line` | fixed channel, rising and falling | 5.090 and 5.075 ns |
| `delay_line` | largest rising against falling difference | 0.023 ns |
| `delay_line` | power | 11.8 uW |

The comparator delay t_cmp is 2.1 ns above the passive advance, which the delay line's fixed pre-load of 4.5 units absorbs at typical. The amplifier's slope at the comparator is half the 110 mV/ns of the plan's duty budget, so the comparator-centre term at the slow corners must be checked when the corners are trimmed.

`.ci/run` took 889 s on 8 cores (the target is 30 minutes). Each whole-circuit transient takes 3 to 5 minutes on one core, because the window opens 4 us after the start.

## 3. Running it

The following command runs the whole doubler at typical with its recorded code and prints its figures:

    make doubler

The following command passes the tests (the measurement library's unit tests, then `signoff run` on each configuration in `signoff/`, then the list of open items). It is what CI runs:

    make test

`make trim` runs the code search at 27 C and 1.2 V for the typical corner and records it in `trim/codes.csv`. `make bench BENCH=delay_line` runs one block bench at typical.

## 4. Tools

The project needs the following tools, which come with the machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and the sg13g2_buf_4 load |
| tclsh 8.6 with tcltest | testbench commands, the measurement library and its tests |

`.ci/run` installs Tcl, tcllib and make from Debian's packages and checks that `signoff` and the kit are present.
