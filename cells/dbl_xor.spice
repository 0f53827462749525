* ==============================================================================
* dbl_xor.spice    transmission-gate XOR and clock output driver
* ==============================================================================

.subckt dbl_xor a b out vdd vss

* ------------------------------------------------------------------------------
* True and complement of each input
* ------------------------------------------------------------------------------
* The true rail passes an always-on transmission gate sized to the inverter's
* delay, so a and its complement reach the XOR together.
XMNAI an   a   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; small, one gate of load on each input
XMPAI an   a   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; twice the nmos for equal edges
XMNAT a    vdd at  vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; same size as the inverter, matches its delay
XMPAT a    vss at  vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; same size as the inverter

XMNBI bn   b   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; as XMNAI
XMPBI bn   b   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; as XMPAI
XMNBT b    vdd bt  vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; as XMNAT
XMPBT b    vss bt  vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; as XMPAT

* ------------------------------------------------------------------------------
* XOR, a passed while b is low, its complement while b is high
* ------------------------------------------------------------------------------
XMNX1 at   bn  x   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; minimum-length pass gate
XMPX1 at   bt  x   vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; twice the nmos
XMNX2 an   bt  x   vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; as XMNX1
XMPX2 an   bn  x   vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u   ; as XMPX1

* ------------------------------------------------------------------------------
* Output driver for 50 fF and one sg13g2_buf_4
* ------------------------------------------------------------------------------
XMND1 xb   x   vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; first driver stage
XMPD1 xb   x   vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; twice the nmos
* Fan-out of four from the first stage, about 100 ps edges into 55 fF.
XMND2 out  xb  vss vss sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; fan-out of four from XMND1
XMPD2 out  xb  vdd vdd sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; twice the nmos
.ends dbl_xor
