* ==============================================================================
* dbl_detect.spice    duty detector of clk_out for the trim search
* ==============================================================================

.subckt dbl_detect clk_out clear strobe higher vdd vss

* ------------------------------------------------------------------------------
* Complement and resistor drives
* ------------------------------------------------------------------------------
* Both resistors are driven through equal inverters, so the two waveforms have
* the same edges and only the complement inverter's skew reaches the duty.
* The drives run through the reset as well. Each resistor string then holds
* the same ripple charge where the window opens and where it closes, because
* both instants fall at the same phase of clk_out, and the ripple charge drops
* out of the difference.
XMNI  clkb    clk_out vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum, light load on clk_out
XMPI  clkb    clk_out vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u   ; three times the nmos for equal delays

XMNDP drivep  clkb    vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; drives the string's first segment
XMPDP drivep  clkb    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; twice the nmos
XMNDN driven  clk_out vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as XMNDP
XMPDN driven  clk_out vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; as XMPDP

* ------------------------------------------------------------------------------
* Integrators, 1.5 MOhm and 0.8 pF a side
* ------------------------------------------------------------------------------
* The two sides are built alike and placed interleaved.
XRP1  drivep rp1   vss rhigh w=0.5u l=84.6u b=0   ; 250 kOhm unit, six make 1.5 MOhm
XRP2  rp1    rp2   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRP3  rp2    rp3   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRP4  rp3    rp4   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRP5  rp4    rp5   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRP6  rp5    intp  vss rhigh w=0.5u l=84.6u b=0   ; same unit
XCP1  intp   vss cap_cmim w=16.3u l=16.3u         ; 0.4 pF unit, 1.2 us with the string
XCP2  intp   vss cap_cmim w=16.3u l=16.3u         ; 0.4 pF unit

XRN1  driven rn1   vss rhigh w=0.5u l=84.6u b=0   ; as XRP1
XRN2  rn1    rn2   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRN3  rn2    rn3   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRN4  rn3    rn4   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRN5  rn4    rn5   vss rhigh w=0.5u l=84.6u b=0   ; same unit
XRN6  rn5    intn  vss rhigh w=0.5u l=84.6u b=0   ; same unit
XCN1  intn   vss cap_cmim w=16.3u l=16.3u         ; as XCP1
XCN2  intn   vss cap_cmim w=16.3u l=16.3u         ; as XCP2

* Reset to vdd, which keeps the comparator's nmos pair well on at slow_cold.
* Through the reset each string carries its mean current into its switch. The
* two drops differ only with the duty, so they scale the gain and add no
* offset. clear and strobe pass equal inverters, so the window opens and
* closes with the same delay.
XMNRI run    clear vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as XMNCI
XMPRI run    clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; as XMPCI
XMPRP intp   run   vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; a few ns on 0.8 pF, settled within the clear period
XMPRN intn   run   vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as XMPRP

XMNCI clock  strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; comparator clock, low while strobe is high
XMPCI clock  strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; twice the nmos

* ------------------------------------------------------------------------------
* StrongARM comparator, precharged while clock is low
* ------------------------------------------------------------------------------
XMNT  tail   clock vss  vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; tail switch
XMNIP crossp intp  tail vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; input pair, small kickback onto 0.8 pF
XMNIN crossn intn  tail vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMNIP
XMNLP outp   outn  crossp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; latch nmos
XMNLN outn   outp  crossn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; as XMNLP
XMPLP outp   outn  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; latch pmos
XMPLN outn   outp  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMPLP
XMPPP outp   clock vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; precharge
XMPPN outn   clock vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; precharge
XMPXP crossp clock vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; precharge of the pair's drain
XMPXN crossn clock vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; as XMPXP

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------
* outp falls when intp is above intn, that is when the duty is above 50 %.
XMNQ1 setq   outp  vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; NAND, minimum
XMNQ2 q      qb    setq vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; NAND, minimum
XMPQ1 q      outp  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; NAND, minimum
XMPQ2 q      qb    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; NAND, minimum
XMNB1 setb   outn  vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as XMNQ1
XMNB2 qb     q     setb vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as XMNQ2
XMPB1 qb     outn  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as XMPQ1
XMPB2 qb     q     vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as XMPQ2

XMNO  higher qb    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; output to the controller's flop
XMPO  higher qb    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; twice the nmos

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWCLK  clk_out vss 1f
CWCLKB clkb    vss 1f
CWDRVP drivep  vss 1f
CWDRVN driven  vss 1f
CWINTP intp    vss 3f
CWINTN intn    vss 3f
CWRUN  run     vss 2f
CWCLOC clock   vss 2f
CWOUTP outp    vss 1f
CWOUTN outn    vss 1f
.ends dbl_detect
