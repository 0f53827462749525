* ==============================================================================
* dbl_line.spice    current-starved delay line, trimmed and fixed channels
* ==============================================================================

.subckt dbl_line ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd vss

* ------------------------------------------------------------------------------
* Shared bias, replica current and rppd current summed at vbp
* ------------------------------------------------------------------------------
* The starving current is a sum of two shares, 2.0 uA copied from a replica of
* the delay element's amplifier unit and 2.5 uA from an rppd (45 % replica at
* tt, 58 % at ff, 28 % at ss). The replica's trip-point current alone fell to a
* third from ss at 27 C and 1.2 V to slow_cold and spread 3.4 times in delay
* from ff to ss, against 1.5 and 1.8 times for the comparator, so a line
* biased by the replica alone would drift about -6 points at slow_cold. The
* count of XMNBC units sets the replica share.

* Replica at its trip point, a narrow copy of the unit with its L and ratio
XMNRE     trip         trip         vss          vss sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; narrowest copy of the 0.375 um unit nmos, 6.6 uA at tt
XMPRE     trip         trip         vdd          vdd sg13_lv_pmos w=0.72u l=0.25u ad=0.245p as=0.245p pd=2.12u ps=2.12u   ; 4.8 times the nmos, as in the unit

* Copy of the replica current, then scaled down at L = 0.5 um
* A mirror at L = 0.25 um must have the replica's own width: a 0.15 um pmos
* copy of the 0.72 um pmos gave a share that varied 2.3 times over the corners.
XMPBL     vba          trip         vdd          vdd sg13_lv_pmos w=0.72u l=0.25u ad=0.245p as=0.245p pd=2.12u ps=2.12u   ; exact copy of XMPRE
XMNBA     vba          vba          vss          vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; diode, 1.6 uA per um like the copies
XMNBC1    vbp          vba          vss          vss sg13_lv_nmos w=0.63u l=0.5u ad=0.214p as=0.214p pd=1.94u ps=1.94u   ; replica share, 1.0 uA at tt
XMNBC2    vbp          vba          vss          vss sg13_lv_nmos w=0.63u l=0.5u ad=0.214p as=0.214p pd=1.94u ps=1.94u   ; same unit

* rppd share, 290 kOhm from vbp
XRB1      vbp          rb1          vss rppd w=0.5u l=71u b=0
XRB2      rb1          rb2          vss rppd w=0.5u l=71u b=0
XRB3      rb2          rb3          vss rppd w=0.5u l=71u b=0
XRB4      rb3          rb4          vss rppd w=0.5u l=71u b=0
XRB5      rb4          rb5          vss rppd w=0.5u l=71u b=0
XRB6      rb5          rb6          vss rppd w=0.5u l=71u b=0
XRB7      rb6          rb7          vss rppd w=0.5u l=71u b=0
XRB8      rb7          vss          vss rppd w=0.5u l=71u b=0

* Diodes and mirror leg
* The starved devices copy a current, not a gate voltage, so they keep L =
* 0.5 um with their diodes for matching and output resistance. The pull-up
* mirror ratio (1:2.7) sits above the pull-down ratio (1:4 of a leg at 0.55
* times vbp) because the falling delay otherwise grew faster with load.
XMPBD     vbp          vbp          vdd          vdd sg13_lv_pmos w=2.93u l=0.5u ad=0.996p as=0.996p pd=6.54u ps=6.54u   ; 4.5 uA at tt, starved pmos 12.3 uA
XMPBM     vbn          vbp          vdd          vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; 2.5 uA leg to the nmos diode
XMNBD     vbn          vbn          vss          vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; starved nmos 10 uA at tt

* Decoupling, 150 fF each
* Without it the starved gates kick both lines and every delay is about 2 % shorter.
XCDN      vbn          vss          cap_cmim w=10u l=10u
XCDP      vdd          vbp          cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Trimmed channel, load set by dly[3:0]
* ------------------------------------------------------------------------------
* A quarter of every bit sits on every stage, so all bits see the same mix of
* stage positions and edges and stay binary weighted. One odd and one even stage
* per bit made the code 7 to 8 step 1.2 LSB. Quarter unit about 3.3 fF (1.43
* um), half unit 6.7 fF, for a unit delay of 0.44 ns at ff and 27 C, 1.2 V. The
* switch sits on the bottom plate for full gate drive, and its width follows
* the bit weight so that the off-state junction load scales too.
* The pre-load (XCR*P*, 1.5 units) is a group of its own, the same cmim units
* tied to vss, three quarters on odd and three on even stages. It cancels the
* comparator's delay beyond the passive advance at the trim condition, which
* puts the matched code near 7.3 at tt, 7.4 at ss and 6.7 at ff.

* Stage 1
XMPSR1    ref1_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; starved pull-up, 12 uA at tt, L of its diode
XMPR1     ref1         ref_in       ref1_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; switch pair, small so the stage input stays light
XMNR1     ref1         ref_in       ref1_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; half the pmos, as before the rise and fall balance
XMNSR1    ref1_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; starved pull-down, 9 uA at tt, L of its diode

XMLR1B0   ref1_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; bottom-plate switch, width follows the bit weight
XCR1B0    ref1         ref1_bit0    cap_cmim w=1.43u l=1.43u
XMLR1B1   ref1_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; bit weight
XCR1B1A   ref1         ref1_bit1    cap_cmim w=2.04u l=2.04u
XMLR1B2   ref1_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; bit weight
XCR1B2A   ref1         ref1_bit2    cap_cmim w=2.04u l=2.04u
XCR1B2B   ref1         ref1_bit2    cap_cmim w=2.04u l=2.04u
XMLR1B3   ref1_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; bit weight
XCR1B3A   ref1         ref1_bit3    cap_cmim w=2.04u l=2.04u
XCR1B3B   ref1         ref1_bit3    cap_cmim w=2.04u l=2.04u
XCR1B3C   ref1         ref1_bit3    cap_cmim w=2.04u l=2.04u
XCR1B3D   ref1         ref1_bit3    cap_cmim w=2.04u l=2.04u
XCR1P1    ref1         vss          cap_cmim w=2.04u l=2.04u   ; pre-load, half unit

* Stage 2
XMPSR2    ref2_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as stage 1
XMPR2     ref2         ref1         ref2_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as stage 1
XMNR2     ref2         ref1         ref2_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as stage 1
XMNSR2    ref2_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as stage 1

XMLR2B0   ref2_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as stage 1
XCR2B0    ref2         ref2_bit0    cap_cmim w=1.43u l=1.43u
XMLR2B1   ref2_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; bit weight
XCR2B1A   ref2         ref2_bit1    cap_cmim w=2.04u l=2.04u
XMLR2B2   ref2_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; bit weight
XCR2B2A   ref2         ref2_bit2    cap_cmim w=2.04u l=2.04u
XCR2B2B   ref2         ref2_bit2    cap_cmim w=2.04u l=2.04u
XMLR2B3   ref2_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; bit weight
XCR2B3A   ref2         ref2_bit3    cap_cmim w=2.04u l=2.04u
XCR2B3B   ref2         ref2_bit3    cap_cmim w=2.04u l=2.04u
XCR2B3C   ref2         ref2_bit3    cap_cmim w=2.04u l=2.04u
XCR2B3D   ref2         ref2_bit3    cap_cmim w=2.04u l=2.04u
XCR2P1    ref2         vss          cap_cmim w=1.43u l=1.43u   ; pre-load, quarter unit

* Stage 3
XMPSR3    ref3_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as stage 1
XMPR3     ref3         ref2         ref3_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as stage 1
XMNR3     ref3         ref2         ref3_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as stage 1
XMNSR3    ref3_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as stage 1

XMLR3B0   ref3_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as stage 1
XCR3B0    ref3         ref3_bit0    cap_cmim w=1.43u l=1.43u
XMLR3B1   ref3_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; bit weight
XCR3B1A   ref3         ref3_bit1    cap_cmim w=2.04u l=2.04u
XMLR3B2   ref3_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; bit weight
XCR3B2A   ref3         ref3_bit2    cap_cmim w=2.04u l=2.04u
XCR3B2B   ref3         ref3_bit2    cap_cmim w=2.04u l=2.04u
XMLR3B3   ref3_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; bit weight
XCR3B3A   ref3         ref3_bit3    cap_cmim w=2.04u l=2.04u
XCR3B3B   ref3         ref3_bit3    cap_cmim w=2.04u l=2.04u
XCR3B3C   ref3         ref3_bit3    cap_cmim w=2.04u l=2.04u
XCR3B3D   ref3         ref3_bit3    cap_cmim w=2.04u l=2.04u
XCR3P1    ref3         vss          cap_cmim w=1.43u l=1.43u   ; pre-load, quarter unit

* Stage 4
XMPSR4    ref4_up      vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as stage 1
XMPR4     ref4         ref3         ref4_up      vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as stage 1
XMNR4     ref4         ref3         ref4_down    vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as stage 1
XMNSR4    ref4_down    vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as stage 1

XMLR4B0   ref4_bit0    dly0         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as stage 1
XCR4B0    ref4         ref4_bit0    cap_cmim w=1.43u l=1.43u
XMLR4B1   ref4_bit1    dly1         vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; bit weight
XCR4B1A   ref4         ref4_bit1    cap_cmim w=2.04u l=2.04u
XMLR4B2   ref4_bit2    dly2         vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; bit weight
XCR4B2A   ref4         ref4_bit2    cap_cmim w=2.04u l=2.04u
XCR4B2B   ref4         ref4_bit2    cap_cmim w=2.04u l=2.04u
XMLR4B3   ref4_bit3    dly3         vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; bit weight
XCR4B3A   ref4         ref4_bit3    cap_cmim w=2.04u l=2.04u
XCR4B3B   ref4         ref4_bit3    cap_cmim w=2.04u l=2.04u
XCR4B3C   ref4         ref4_bit3    cap_cmim w=2.04u l=2.04u
XCR4B3D   ref4         ref4_bit3    cap_cmim w=2.04u l=2.04u
XCR4P1    ref4         vss          cap_cmim w=2.04u l=2.04u   ; pre-load, half unit

* Output buffer
* The first inverter trips near mid-supply on the slow stage-4 edge, and the
* second drives the XOR input and its route.
XMNBR1    ref_buffer   ref4         vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; trips on the slow stage-4 edge
XMPBR1    ref_buffer   ref4         vdd          vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; four times the nmos, trip point near vdd/2
XMNBR2    ref_out      ref_buffer   vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives the XOR input and its route
XMPBR2    ref_out      ref_buffer   vdd          vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; four times the nmos

* ------------------------------------------------------------------------------
* Fixed channel, code 7 plus a half unit
* ------------------------------------------------------------------------------
* Exact copy of the trimmed channel with its switch gates tied to code 7. The
* extra half unit goes straight to vss because it is never released, as two
* quarters, one on an odd and one on an even stage.

* Stage 1
XMPSQ1    quad1_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as the trimmed channel
XMPQ1     quad1        quad_in      quad1_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XMNQ1     quad1        quad_in      quad1_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XMNSQ1    quad1_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as the trimmed channel

XMLQ1B0   quad1_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as the trimmed channel
XCQ1B0    quad1        quad1_bit0   cap_cmim w=1.43u l=1.43u
XMLQ1B1   quad1_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XCQ1B1A   quad1        quad1_bit1   cap_cmim w=2.04u l=2.04u
XMLQ1B2   quad1_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XCQ1B2A   quad1        quad1_bit2   cap_cmim w=2.04u l=2.04u
XCQ1B2B   quad1        quad1_bit2   cap_cmim w=2.04u l=2.04u
XMLQ1B3   quad1_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; as the trimmed channel
XCQ1B3A   quad1        quad1_bit3   cap_cmim w=2.04u l=2.04u
XCQ1B3B   quad1        quad1_bit3   cap_cmim w=2.04u l=2.04u
XCQ1B3C   quad1        quad1_bit3   cap_cmim w=2.04u l=2.04u
XCQ1B3D   quad1        quad1_bit3   cap_cmim w=2.04u l=2.04u

* Stage 2
XMPSQ2    quad2_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as the trimmed channel
XMPQ2     quad2        quad1        quad2_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XMNQ2     quad2        quad1        quad2_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XMNSQ2    quad2_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as the trimmed channel

XMLQ2B0   quad2_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as the trimmed channel
XCQ2B0    quad2        quad2_bit0   cap_cmim w=1.43u l=1.43u
XMLQ2B1   quad2_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XCQ2B1A   quad2        quad2_bit1   cap_cmim w=2.04u l=2.04u
XMLQ2B2   quad2_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XCQ2B2A   quad2        quad2_bit2   cap_cmim w=2.04u l=2.04u
XCQ2B2B   quad2        quad2_bit2   cap_cmim w=2.04u l=2.04u
XMLQ2B3   quad2_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; as the trimmed channel
XCQ2B3A   quad2        quad2_bit3   cap_cmim w=2.04u l=2.04u
XCQ2B3B   quad2        quad2_bit3   cap_cmim w=2.04u l=2.04u
XCQ2B3C   quad2        quad2_bit3   cap_cmim w=2.04u l=2.04u
XCQ2B3D   quad2        quad2_bit3   cap_cmim w=2.04u l=2.04u
XCQ2X     quad2        vss          cap_cmim w=1.43u l=1.43u   ; extra quarter unit

* Stage 3
XMPSQ3    quad3_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as the trimmed channel
XMPQ3     quad3        quad2        quad3_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XMNQ3     quad3        quad2        quad3_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XMNSQ3    quad3_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as the trimmed channel

XMLQ3B0   quad3_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as the trimmed channel
XCQ3B0    quad3        quad3_bit0   cap_cmim w=1.43u l=1.43u
XMLQ3B1   quad3_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XCQ3B1A   quad3        quad3_bit1   cap_cmim w=2.04u l=2.04u
XMLQ3B2   quad3_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XCQ3B2A   quad3        quad3_bit2   cap_cmim w=2.04u l=2.04u
XCQ3B2B   quad3        quad3_bit2   cap_cmim w=2.04u l=2.04u
XMLQ3B3   quad3_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; as the trimmed channel
XCQ3B3A   quad3        quad3_bit3   cap_cmim w=2.04u l=2.04u
XCQ3B3B   quad3        quad3_bit3   cap_cmim w=2.04u l=2.04u
XCQ3B3C   quad3        quad3_bit3   cap_cmim w=2.04u l=2.04u
XCQ3B3D   quad3        quad3_bit3   cap_cmim w=2.04u l=2.04u
XCQ3X     quad3        vss          cap_cmim w=1.43u l=1.43u   ; extra quarter unit

* Stage 4
XMPSQ4    quad4_up     vbp          vdd          vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; as the trimmed channel
XMPQ4     quad4        quad3        quad4_up     vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XMNQ4     quad4        quad3        quad4_down   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XMNSQ4    quad4_down   vbn          vss          vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as the trimmed channel

XMLQ4B0   quad4_bit0   vdd          vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as the trimmed channel
XCQ4B0    quad4        quad4_bit0   cap_cmim w=1.43u l=1.43u
XMLQ4B1   quad4_bit1   vdd          vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XCQ4B1A   quad4        quad4_bit1   cap_cmim w=2.04u l=2.04u
XMLQ4B2   quad4_bit2   vdd          vss          vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XCQ4B2A   quad4        quad4_bit2   cap_cmim w=2.04u l=2.04u
XCQ4B2B   quad4        quad4_bit2   cap_cmim w=2.04u l=2.04u
XMLQ4B3   quad4_bit3   vss          vss          vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; as the trimmed channel
XCQ4B3A   quad4        quad4_bit3   cap_cmim w=2.04u l=2.04u
XCQ4B3B   quad4        quad4_bit3   cap_cmim w=2.04u l=2.04u
XCQ4B3C   quad4        quad4_bit3   cap_cmim w=2.04u l=2.04u
XCQ4B3D   quad4        quad4_bit3   cap_cmim w=2.04u l=2.04u

* Output buffer
XMNBQ1    quad_buffer  quad4        vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; as the trimmed channel
XMPBQ1    quad_buffer  quad4        vdd          vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; as the trimmed channel
XMNBQ2    quad_out     quad_buffer  vss          vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; as the trimmed channel
XMPBQ2    quad_out     quad_buffer  vdd          vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; as the trimmed channel

.ends dbl_line
