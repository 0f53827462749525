* ==============================================================================
* dbl_delay.spice    integrator quadrature element with restoring comparator
* ==============================================================================

.subckt dbl_delay in out trip bias park vdd vss

* ------------------------------------------------------------------------------
* Integrator, tau = 95 kOhm x 2 pF = 190 ns (3 T at 16 MHz)
* ------------------------------------------------------------------------------
* Eight equal rppd segments, 11.9 kOhm each. The narrow strip keeps the
* resistor's own capacitance, which delays the triangle, near 10 fF. The
* shorter tau raises the passive advance by 0.17 ns, which the comparator's
* delay then meets with less current.
XRI1 in  ri1 vss rppd w=0.5u l=23.2u b=0   ; 11.9 kOhm, 46 squares
XRI2 ri1 ri2 vss rppd w=0.5u l=23.2u b=0   ; same unit
XRI3 ri2 ri3 vss rppd w=0.5u l=23.2u b=0   ; same unit
XRI4 ri3 ri4 vss rppd w=0.5u l=23.2u b=0   ; same unit
XRI5 ri4 ri5 vss rppd w=0.5u l=23.2u b=0   ; same unit
XRI6 ri5 ri6 vss rppd w=0.5u l=23.2u b=0   ; same unit
XRI7 ri6 ri7 vss rppd w=0.5u l=23.2u b=0   ; same unit
XRI8 ri7 tri vss rppd w=0.5u l=23.2u b=0   ; same unit

* Four 0.5 pF cmim units.
XCI1 tri vss cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit
XCI2 tri vss cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit
XCI3 tri vss cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit
XCI4 tri vss cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit

* ------------------------------------------------------------------------------
* Coupling high-pass, tau_hp = 1 pF x 600 kOhm = 0.6 us
* ------------------------------------------------------------------------------
* Same 0.5 pF unit as the integrator so both sit in one array.
XCC1 tri gate cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit, 1 pF with XCC2
XCC2 tri gate cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit

* Eight 75 kOhm segments; narrow strip keeps the area down, matching is not needed here.
XRB1 bias rb1  vss rppd w=0.5u l=147u b=0   ; 75 kOhm, 294 squares
XRB2 rb1  rb2  vss rppd w=0.5u l=147u b=0   ; same unit
XRB3 rb2  rb3  vss rppd w=0.5u l=147u b=0   ; same unit
XRB4 rb3  rb4  vss rppd w=0.5u l=147u b=0   ; same unit
XRB5 rb4  rb5  vss rppd w=0.5u l=147u b=0   ; same unit
XRB6 rb5  rb6  vss rppd w=0.5u l=147u b=0   ; same unit
XRB7 rb6  rb7  vss rppd w=0.5u l=147u b=0   ; same unit
XRB8 rb7  gate vss rppd w=0.5u l=147u b=0   ; same unit

* Park switch. While the servo is held, park is low and the string's tap rb7
* sits on trip, so the coupling network settles through 75 kOhm and the
* switch, about 0.15 us, after the input stops or returns, not through
* 600 kOhm in 0.6 us. The gate keeps its triangle and its mean while parked,
* so the switch opens at the release with no step. A switch on the gate
* itself would stop the triangle, and then the capacitor holds the
* triangle's value at the instant of release, up to its whole peak off the
* mean (failure note 5.15).
XMPK rb7 park trip vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; 75 kOhm at slow_cold, as one string unit; 1 um gave 340 kOhm

* ------------------------------------------------------------------------------
* Amplifier, three unit inverters in parallel (gain about 25)
* ------------------------------------------------------------------------------
* Its delay is the output lag gain x C / gm, mostly the trip stage's Miller
* capacitance, so three units cut t_cmp from 2.8 to 1.7 ns. One unit alone
* would leave t_cmp 2 ns above the passive advance.
XMNA1 amp  gate vss vss sg13_lv_nmos w=0.375u l=0.25u ad=0.13p as=0.13p pd=1.44u ps=1.44u   ; unit nmos, 13 uA at the trip point
XMPA1 amp  gate vdd vdd sg13_lv_pmos w=1.8u  l=0.25u ad=0.61p  as=0.61p  pd=4.28u ps=4.28u   ; 4.8 times the nmos puts the trip point near vdd/2
XMNA2 amp  gate vss vss sg13_lv_nmos w=0.375u l=0.25u ad=0.13p as=0.13p pd=1.44u ps=1.44u   ; second unit
XMPA2 amp  gate vdd vdd sg13_lv_pmos w=1.8u  l=0.25u ad=0.61p  as=0.61p  pd=4.28u ps=4.28u   ; second unit
XMNA3 amp  gate vss vss sg13_lv_nmos w=0.375u l=0.25u ad=0.13p as=0.13p pd=1.44u ps=1.44u   ; third unit
XMPA3 amp  gate vdd vdd sg13_lv_pmos w=1.8u  l=0.25u ad=0.61p  as=0.61p  pd=4.28u ps=4.28u   ; third unit

* ------------------------------------------------------------------------------
* Replica at its trip point
* ------------------------------------------------------------------------------
* Same unit as the amplifier, so its trip point is the amplifier's.
XMNR  trip trip vss vss sg13_lv_nmos w=0.375u l=0.25u ad=0.13p as=0.13p pd=1.44u ps=1.44u   ; same unit as XMNA1
XMPR  trip trip vdd vdd sg13_lv_pmos w=1.8u  l=0.25u ad=0.61p  as=0.61p  pd=4.28u ps=4.28u   ; same unit as XMPA1
* Holds the level against charge kicked back through the servo.
XCBR  trip vss cap_cmim w=5u l=5u   ; 37 fF

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* The decision level is the trip point of this third copy of the unit, which
* the amplifier's output crosses when its input crosses the bias.
XMNT  sharp amp  vss vss sg13_lv_nmos w=0.375u l=0.25u ad=0.13p as=0.13p pd=1.44u ps=1.44u   ; same unit as XMNA1
XMPT  sharp amp  vdd vdd sg13_lv_pmos w=1.8u  l=0.25u ad=0.61p  as=0.61p  pd=4.28u ps=4.28u   ; same unit as XMPA1

* Schmitt trigger on the sharpened edge; its offset is divided by both gains.
XMNS1 ns1  sharp vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; short and small, 3 fF on sharp
XMNS2 schm sharp ns1  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; same as XMNS1
XMNS3 vdd  schm ns1  vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; weak feedback, small hysteresis
XMPS1 ps1  sharp vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; twice the nmos width
XMPS2 schm sharp ps1  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; same as XMPS1
XMPS3 vss  schm ps1  vdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; weak feedback, as XMNS3

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
XMNB  out  schm vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; drives the line input and its route
XMPB  out  schm vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; twice the nmos for equal edges
.ends dbl_delay
