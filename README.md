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
| `dbl_squarer` | 1.5 pF cmim coupling, inverter amplifier with a shunt load (gain 5.6), replica bias through a 0.49 MOhm rppd | `in out bias bias_fb vdd vss` |
| `dbl_schmitt` | six-transistor Schmitt trigger, binary-weighted feedback banks on each threshold | `in out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd vss` |
| `dbl_delay` | 110 kOhm rppd and 2 pF cmim integrator (τ = 220 ns), 1 pF and 600 kOhm coupling (τ_hp = 0.6 us), inverter amplifier with replica bias, trip-point stage, Schmitt trigger | `in out bias bias_fb vdd vss` |
| `dbl_line` | trimmed and fixed channels of four current-starved stages, one resistor-referenced bias, switched cmim loads | `ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd vss` |
| `dbl_xor` | transmission-gate XOR with delay-matched true and complement rails, output driver | `a b out vdd vss` |
| `dbl_top` | the macro | `clk_in clk_out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 dly0 dly1 dly2 dly3 vdd vss` |

Each replica loop is opened at a port pair (`bias` is the replica's output, `bias_fb` its input), which `dbl_top` joins.

## 2. Results

@RESULTS@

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
