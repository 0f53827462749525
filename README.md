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
```

The blocks are hand-written SPICE subcircuits under `cells/`, one block a file, as listed in the following table.

| Cell | Function | Ports |
|---|---|---|
| `dbl_squarer` | 0.5 pF cmim coupling (τ_hp = 0.25 us), inverter amplifier with a shunt load (gain 5.6), replica bias through a 0.49 MOhm rppd | `in out bias bias_fb vdd vss` |
| `dbl_schmitt` | six-transistor Schmitt trigger, binary-weighted feedback banks on each threshold | `in out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd vss` |
| `dbl_delay` | 95 kOhm rppd and 2 pF cmim integrator (τ = 190 ns), 1 pF and 600 kOhm coupling (τ_hp = 0.6 us), three parallel amplifier units, replica at `trip`, trip-point stage, Schmitt trigger | `in out trip bias vdd vss` |
| `dbl_servo` | two equal inverters into equal 0.5 dividers and two-pole rppd and cmim filters, folded transconductor, integrating cmim with a series rppd referred to `trip`, correction clamp near ±47 mV, activity detector on `sq` | `in clock trip out vdd vss` |
| `dbl_line` | trimmed and fixed channels of four current-starved stages, starving current from a replica of the amplifier unit plus an rppd reference, switched cmim loads | `ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd vss` |
| `dbl_xor` | transmission-gate XOR with delay-matched true and complement rails, output driver | `a b out vdd vss` |
| `dbl_top` | the macro | `clk_in clk_out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 dly0 dly1 dly2 dly3 vdd vss` |

The squarer's replica loop is opened at a port pair (`bias` is the replica's output, `bias_fb` its input), which `dbl_top` joins. The servo reads `qd` and `sq` and drives `bias_dl`, the delay element's bias input, as `trip` plus its correction.

The delay element and the delay line are drawn by Magic Tcl scripts under `layout/` from the kit's device generators, and every whole-circuit bench simulates their extracted netlists (capacitance only). The other leaves are simulated from their schematics with estimated wire loads.

| Drawn cell | Size | Area | Matching |
|---|---|---|---|
| `dbl_delay` | 152.6 × 93.7 um | 14,300 um² | integrator and coupling cmim units in one common-centroid array with a ring of 14 dummies, rppd strings of equal segments with a dummy at each end, amplifier units and replica side by side in one orientation |
| `dbl_line` | 100.8 × 77.8 um | 7,849 um² | channels interleaved stage by stage around the shared bias, the cmim loads of both channels in one array with dummies |

The core's area is 0.0221 mm², over the 0.02 mm² budget, mainly because the 147 um segments of the 600 kOhm string set the delay element's width. Pictures of the two layouts are in `doc/dbl_delay.png` and `doc/dbl_line_layout.png`.

## 2. Results

@@RESULTS@@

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

`.ci/run` installs Tcl, tcllib and make from Debian's packages and checks that `signoff`, Magic, KLayout's module and the kit are present.
