servo bias start-up after a supply ramp
* ==============================================================================
* servo_start.sp    bias current of the duty servo after a supply ramp
* ==============================================================================

.include cells/dbl_delay.spice
.include cells/dbl_servo.spice

.param ramp=1u

* ------------------------------------------------------------------------------
* Supply ramp, sq and qd
* ------------------------------------------------------------------------------
* Both clocks are held low through inverters on the ramped supply, so the
* servo stays held and its release, whose switching kicks the legs by a few
* percent, does not fall inside the measurement.
Vdd   vdd  0 pwl(0 0 {ramp} {vdd})
Vsq   sqs  0 dc 0
Vqd   qds  0 dc 0
Rsq   sqs  sq1 1k
Rqd   qds  qd1 1k
XMNS1 sq2  sq1 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPS1 sq2  sq1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNS2 sq   sq2 0   0   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPS2 sq   sq2 vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNQ1 qd2  qd1 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPQ1 qd2  qd1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNQ2 qd   qd2 0   0   sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
XMPQ2 qd   qd2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
Csq   sq   0 20f
Cqd   qd   0 10f

* ------------------------------------------------------------------------------
* Delay element for trip and the servo
* ------------------------------------------------------------------------------
XDELAY sq quad trip bias_dl act vdd 0 dbl_delay
XSERVO qd sq trip bias_dl act vdd 0 dbl_servo

.control
set num_threads=1
save v(vdd) v(xservo.vbp) @n.xservo.xmpbd.nsg13_lv_pmos[ids] @n.xservo.xmnfd.nsg13_lv_nmos[ids]
tran 0.1n 2.5u 0 0.3n

* Mirror reference and fold sink legs
let ref  = @n.xservo.xmpbd.nsg13_lv_pmos[ids]
let fold = @n.xservo.xmnfd.nsg13_lv_nmos[ids]
meas tran ref_final  avg ref  from=2.25u to=2.5u
meas tran fold_final avg fold from=2.25u to=2.5u

* vdd reaches 1.08 V, or its own level where that is lower
let vdd_end = v(vdd)[length(v(vdd))-1]
let target = vdd_end - 1e-3
if vdd_end gt 1.08
  let target = 1.08
end
meas tran supply_up when v(vdd)=$&target rise=1

* Settled means inside 5 % of the final current from then on, so an
* overshoot from the start-up path counts as well. The last point outside
* the band is taken from the vectors, since a measure that finds no crossing
* fails.
let outside = (ref lt 0.95*ref_final) or (ref gt 1.05*ref_final) or (fold lt 0.95*fold_final) or (fold gt 1.05*fold_final)
let last = vecmax(time*outside)

* A leg that never carries its current has no band to settle in, so it is
* unsettled to the run's end.
let dead = 0
if ref_final lt 5n or fold_final lt 5n
  let dead = 1
  let last = 2.5u
end
let settle_us = (max(last, supply_up) - supply_up)*1e6
let ref_na  = ref_final*1e9
let fold_na = fold_final*1e9
echo bias_settle_us = $&settle_us
echo reference_leg_na = $&ref_na
echo fold_leg_na = $&fold_na
echo dead_legs = $&dead
.endc
.end
