* ==============================================================================
* dbl_squarer.spice    AC-coupled input amplifier with replica bias
* ==============================================================================

.subckt dbl_squarer in out bias bias_fb vdd vss

* ------------------------------------------------------------------------------
* Coupling and bias
* ------------------------------------------------------------------------------
* High-pass time constant 0.25 us. Its phase lead moves both edges of sq
* alike, so it costs no duty, and a short one settles within the start-up time.
XC1  in  gate  cap_cmim  w=18.2u  l=18.2u   ; 0.5 pF, passes about 89 % of the sine to the gates
XR1  bias  gate  vss  rppd  w=0.5u  l=960u  b=0   ; 0.49 MOhm, 1920 squares
Cgate  gate  vss  5f   ; wire from plate and resistor to the gates

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* The shunt inverter holds the gain at 5.6, so one threshold step of the
* Schmitt trigger moves the duty of sq by about 0.2 points. A bare inverter
* of the same unit has a gain near 48 and would shrink every step eightfold.
XMN1  out  gate  vss  vss  sg13_lv_nmos  w=0.9u   l=1u  ng=6  ad=0.171p  as=0.216p  pd=3.18u  ps=4.08u   ; six unit fingers, gain over the shunt
XMP1  out  gate  vdd  vdd  sg13_lv_pmos  w=3.6u   l=1u  ng=6  ad=0.684p  as=0.864p  pd=5.88u  ps=7.68u   ; unit ratio 4, trip point near 0.46 vdd
XMN2  out  out   vss  vss  sg13_lv_nmos  w=0.15u  l=1u        ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u   ; one unit, shunt load
XMP2  out  out   vdd  vdd  sg13_lv_pmos  w=0.6u   l=1u        ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   ; one unit, shunt load
Cout  out  vss  3f   ; wire to the Schmitt trigger

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* Every device is built from the same 0.15/0.6 um unit at L = 1 um, so the
* narrow-width shift of the threshold is common to amplifier and replica.
XMN3  bias  bias_fb  vss  vss  sg13_lv_nmos  w=0.15u  l=1u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u   ; one unit, 2.5 uA at the trip point
XMP3  bias  bias_fb  vdd  vdd  sg13_lv_pmos  w=0.6u   l=1u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   ; one unit, 2.5 uA at the trip point
Cbias  bias  vss  5f   ; wire along the resistor to the replica

.ends dbl_squarer
