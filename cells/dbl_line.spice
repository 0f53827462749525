* ==============================================================================
* dbl_line.spice    current-starved delay line, trimmed and fixed channels
* ==============================================================================

.subckt dbl_line ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd vss

* ------------------------------------------------------------------------------
* Shared bias, 2.3 uA reference
* ------------------------------------------------------------------------------
* 355 kOhm rppd into a diode, which has no zero-current state
XRB1      vdd          rb1          vss rppd w=0.5u l=87u b=0
XRB2      rb1          rb2          vss rppd w=0.5u l=87u b=0
XRB3      rb2          rb3          vss rppd w=0.5u l=87u b=0
XRB4      rb3          rb4          vss rppd w=0.5u l=87u b=0
XRB5      rb4          rb5          vss rppd w=0.5u l=87u b=0
XRB6      rb5          rb6          vss rppd w=0.5u l=87u b=0
XRB7      rb6          rb7          vss rppd w=0.5u l=87u b=0
XRB8      rb7          vbn          vss rppd w=0.5u l=87u b=0

* Diodes and mirror leg
* L = 0.5 um for mirror accuracy between the channels. The starved devices are 4
* (nmos) and 5.3 (pmos) times these diodes.
XMNBD     vbn          vbn          vss          vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNBM     vbp          vbn          vss          vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPBD     vbp          vbp          vdd          vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Decoupling, 150 fF each
* Without it the starved gates kick both lines and every delay is about 2 % shorter.
XCDN      vbn          vss          cap_cmim w=10u l=10u
XCDP      vdd          vbp          cap_cmim w=10u l=10u

* Both bias lines run the length of the interleaved channels.
CWBN      vbn          vss          5f
CWBP      vbp          vss          5f

* ------------------------------------------------------------------------------
* Trimmed channel, load set by dly[3:0]
* ------------------------------------------------------------------------------
* A fixed 4.5 units (XCR*P*) sit on this channel beside the switched ones.
* The comparator's delay exceeds the passive advance by about 2.4 ns at
* typical, and the pre-load brings the matched code back to 7.5, leaving the
* trim range symmetric. It is placed like the fixed channel's half unit.
* Stage 1
* Starved devices at the rails, small switch pair inside. The pull-up mirror
* ratio (1:5.3) is set above the pull-down ratio (1:4) because with equal ratios
* the falling delay grew faster with load than the rising delay.
XMPSR1    ref1_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPR1     ref1         ref_in       ref1_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNR1     ref1         ref_in       ref1_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSR1    ref1_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* A quarter of every bit sits on every stage, so all bits see the same mix of
* stage positions and edges and stay binary weighted. One odd and one even stage
* per bit made the code 7 to 8 step 1.2 LSB. Quarter unit 2.3 fF (1.19 um, just
* above the 1.14 um minimum), half unit 4.6 fF, unit delay about 0.5 ns at 9 uA.
* The switch sits on the bottom plate for full gate drive, and its width follows
* the bit weight so that the off-state junction load scales too.
XMLR1B0   ref1_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCR1B0    ref1         ref1_bit0    cap_cmim w=1.19u l=1.19u
XMLR1B1   ref1_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCR1B1A   ref1         ref1_bit1    cap_cmim w=1.7u l=1.7u
XMLR1B2   ref1_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCR1B2A   ref1         ref1_bit2    cap_cmim w=1.7u l=1.7u
XCR1B2B   ref1         ref1_bit2    cap_cmim w=1.7u l=1.7u
XMLR1B3   ref1_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCR1B3A   ref1         ref1_bit3    cap_cmim w=1.7u l=1.7u
XCR1B3B   ref1         ref1_bit3    cap_cmim w=1.7u l=1.7u
XCR1B3C   ref1         ref1_bit3    cap_cmim w=1.7u l=1.7u
XCR1B3D   ref1         ref1_bit3    cap_cmim w=1.7u l=1.7u
* Route from the stage to the shared cmim array
CWR1      ref1         vss          2f
XCR1P1    ref1         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit
XCR1P2    ref1         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit

* Stage 2
XMPSR2    ref2_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPR2     ref2         ref1         ref2_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNR2     ref2         ref1         ref2_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSR2    ref2_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLR2B0   ref2_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCR2B0    ref2         ref2_bit0    cap_cmim w=1.19u l=1.19u
XMLR2B1   ref2_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCR2B1A   ref2         ref2_bit1    cap_cmim w=1.7u l=1.7u
XMLR2B2   ref2_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCR2B2A   ref2         ref2_bit2    cap_cmim w=1.7u l=1.7u
XCR2B2B   ref2         ref2_bit2    cap_cmim w=1.7u l=1.7u
XMLR2B3   ref2_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCR2B3A   ref2         ref2_bit3    cap_cmim w=1.7u l=1.7u
XCR2B3B   ref2         ref2_bit3    cap_cmim w=1.7u l=1.7u
XCR2B3C   ref2         ref2_bit3    cap_cmim w=1.7u l=1.7u
XCR2B3D   ref2         ref2_bit3    cap_cmim w=1.7u l=1.7u
CWR2      ref2         vss          2f
XCR2P1    ref2         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit
XCR2P2    ref2         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit
XCR2P3    ref2         vss          cap_cmim w=1.19u l=1.19u   ; pre-load, quarter unit

* Stage 3
XMPSR3    ref3_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPR3     ref3         ref2         ref3_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNR3     ref3         ref2         ref3_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSR3    ref3_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLR3B0   ref3_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCR3B0    ref3         ref3_bit0    cap_cmim w=1.19u l=1.19u
XMLR3B1   ref3_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCR3B1A   ref3         ref3_bit1    cap_cmim w=1.7u l=1.7u
XMLR3B2   ref3_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCR3B2A   ref3         ref3_bit2    cap_cmim w=1.7u l=1.7u
XCR3B2B   ref3         ref3_bit2    cap_cmim w=1.7u l=1.7u
XMLR3B3   ref3_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCR3B3A   ref3         ref3_bit3    cap_cmim w=1.7u l=1.7u
XCR3B3B   ref3         ref3_bit3    cap_cmim w=1.7u l=1.7u
XCR3B3C   ref3         ref3_bit3    cap_cmim w=1.7u l=1.7u
XCR3B3D   ref3         ref3_bit3    cap_cmim w=1.7u l=1.7u
CWR3      ref3         vss          2f
XCR3P1    ref3         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit
XCR3P2    ref3         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit
XCR3P3    ref3         vss          cap_cmim w=1.19u l=1.19u   ; pre-load, quarter unit

* Stage 4
XMPSR4    ref4_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPR4     ref4         ref3         ref4_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNR4     ref4         ref3         ref4_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSR4    ref4_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLR4B0   ref4_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCR4B0    ref4         ref4_bit0    cap_cmim w=1.19u l=1.19u
XMLR4B1   ref4_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCR4B1A   ref4         ref4_bit1    cap_cmim w=1.7u l=1.7u
XMLR4B2   ref4_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCR4B2A   ref4         ref4_bit2    cap_cmim w=1.7u l=1.7u
XCR4B2B   ref4         ref4_bit2    cap_cmim w=1.7u l=1.7u
XMLR4B3   ref4_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCR4B3A   ref4         ref4_bit3    cap_cmim w=1.7u l=1.7u
XCR4B3B   ref4         ref4_bit3    cap_cmim w=1.7u l=1.7u
XCR4B3C   ref4         ref4_bit3    cap_cmim w=1.7u l=1.7u
XCR4B3D   ref4         ref4_bit3    cap_cmim w=1.7u l=1.7u
CWR4      ref4         vss          2f
XCR4P1    ref4         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit
XCR4P2    ref4         vss          cap_cmim w=1.7u l=1.7u   ; pre-load, half unit

* Output buffer
* The first inverter trips near mid-supply on the slow stage-4 edge, and the
* second drives the XOR input and its route.
XMNBR1    ref_buffer   ref4         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPBR1    ref_buffer   ref4         vdd          vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNBR2    ref_out      ref_buffer   vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPBR2    ref_out      ref_buffer   vdd          vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ------------------------------------------------------------------------------
* Fixed channel, code 7 plus a half unit
* ------------------------------------------------------------------------------
* Exact copy of the trimmed channel with its switch gates tied to code 7. The
* extra half unit goes straight to vss because it is never released.

* Stage 1
XMPSQ1    quad1_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ1     quad1        quad_in      quad1_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNQ1     quad1        quad_in      quad1_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSQ1    quad1_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLQ1B0   quad1_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCQ1B0    quad1        quad1_bit0   cap_cmim w=1.19u l=1.19u
XMLQ1B1   quad1_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCQ1B1A   quad1        quad1_bit1   cap_cmim w=1.7u l=1.7u
XMLQ1B2   quad1_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCQ1B2A   quad1        quad1_bit2   cap_cmim w=1.7u l=1.7u
XCQ1B2B   quad1        quad1_bit2   cap_cmim w=1.7u l=1.7u
XMLQ1B3   quad1_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCQ1B3A   quad1        quad1_bit3   cap_cmim w=1.7u l=1.7u
XCQ1B3B   quad1        quad1_bit3   cap_cmim w=1.7u l=1.7u
XCQ1B3C   quad1        quad1_bit3   cap_cmim w=1.7u l=1.7u
XCQ1B3D   quad1        quad1_bit3   cap_cmim w=1.7u l=1.7u
CWQ1      quad1        vss          2f

* Stage 2
XMPSQ2    quad2_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ2     quad2        quad1        quad2_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNQ2     quad2        quad1        quad2_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSQ2    quad2_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLQ2B0   quad2_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCQ2B0    quad2        quad2_bit0   cap_cmim w=1.19u l=1.19u
XMLQ2B1   quad2_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCQ2B1A   quad2        quad2_bit1   cap_cmim w=1.7u l=1.7u
XMLQ2B2   quad2_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCQ2B2A   quad2        quad2_bit2   cap_cmim w=1.7u l=1.7u
XCQ2B2B   quad2        quad2_bit2   cap_cmim w=1.7u l=1.7u
XMLQ2B3   quad2_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCQ2B3A   quad2        quad2_bit3   cap_cmim w=1.7u l=1.7u
XCQ2B3B   quad2        quad2_bit3   cap_cmim w=1.7u l=1.7u
XCQ2B3C   quad2        quad2_bit3   cap_cmim w=1.7u l=1.7u
XCQ2B3D   quad2        quad2_bit3   cap_cmim w=1.7u l=1.7u
* Extra half unit as two quarters, one on an odd and one on an even stage
XCQ2X     quad2        vss          cap_cmim w=1.19u l=1.19u
CWQ2      quad2        vss          2f

* Stage 3
XMPSQ3    quad3_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ3     quad3        quad2        quad3_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNQ3     quad3        quad2        quad3_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSQ3    quad3_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLQ3B0   quad3_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCQ3B0    quad3        quad3_bit0   cap_cmim w=1.19u l=1.19u
XMLQ3B1   quad3_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCQ3B1A   quad3        quad3_bit1   cap_cmim w=1.7u l=1.7u
XMLQ3B2   quad3_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCQ3B2A   quad3        quad3_bit2   cap_cmim w=1.7u l=1.7u
XCQ3B2B   quad3        quad3_bit2   cap_cmim w=1.7u l=1.7u
XMLQ3B3   quad3_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCQ3B3A   quad3        quad3_bit3   cap_cmim w=1.7u l=1.7u
XCQ3B3B   quad3        quad3_bit3   cap_cmim w=1.7u l=1.7u
XCQ3B3C   quad3        quad3_bit3   cap_cmim w=1.7u l=1.7u
XCQ3B3D   quad3        quad3_bit3   cap_cmim w=1.7u l=1.7u
XCQ3X     quad3        vss          cap_cmim w=1.19u l=1.19u
CWQ3      quad3        vss          2f

* Stage 4
XMPSQ4    quad4_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ4     quad4        quad3        quad4_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNQ4     quad4        quad3        quad4_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNSQ4    quad4_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMLQ4B0   quad4_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCQ4B0    quad4        quad4_bit0   cap_cmim w=1.19u l=1.19u
XMLQ4B1   quad4_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCQ4B1A   quad4        quad4_bit1   cap_cmim w=1.7u l=1.7u
XMLQ4B2   quad4_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCQ4B2A   quad4        quad4_bit2   cap_cmim w=1.7u l=1.7u
XCQ4B2B   quad4        quad4_bit2   cap_cmim w=1.7u l=1.7u
XMLQ4B3   quad4_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCQ4B3A   quad4        quad4_bit3   cap_cmim w=1.7u l=1.7u
XCQ4B3B   quad4        quad4_bit3   cap_cmim w=1.7u l=1.7u
XCQ4B3C   quad4        quad4_bit3   cap_cmim w=1.7u l=1.7u
XCQ4B3D   quad4        quad4_bit3   cap_cmim w=1.7u l=1.7u
CWQ4      quad4        vss          2f

* Output buffer
XMNBQ1    quad_buffer  quad4        vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPBQ1    quad_buffer  quad4        vdd          vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNBQ2    quad_out     quad_buffer  vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPBQ2    quad_out     quad_buffer  vdd          vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

.ends dbl_line
