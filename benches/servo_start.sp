servo bias start-up after a supply ramp
* ==============================================================================
* servo_start.sp    bias current of the duty servo after a supply ramp
* ==============================================================================

.include cells/dbl_delay.spice
.include cells/dbl_servo.spice

.param period=62.5n ramp=1u stop=2.5u

* ------------------------------------------------------------------------------
* Supply ramp, sq and qd
* ------------------------------------------------------------------------------
* Both clocks run through inverters on the ramped supply, qd a quarter
* period after sq, so the servo sees what the macro gives it.
Vdd   vdd  0 pwl(0 0 {ramp} {vdd})
Vsq   sqs  0 pulse(0 1.32 {period/4} 0.2n 0.2n {period/2-0.2n} {period})
Vqd   qds  0 pulse(0 1.32 {period/2} 0.2n 0.2n {period/2-0.2n} {period})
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
XDELAY sq quad trip bias_dl vdd 0 dbl_delay
XSERVO qd sq trip bias_dl vdd 0 dbl_servo

.control
set num_threads=1
save v(vdd) v(xservo.vbp) v(xservo.rdy) @n.xservo.xmpbd.nsg13_lv_pmos[ids] @n.xservo.xmnfd.nsg13_lv_nmos[ids]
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

* The current has reached 95 % when it last rises through that level. The
* release kicks both legs up by a few percent for 0.1 us, which is not a
* shortfall. A failed measure keeps its old value, so each starts at zero.
let ref_lo  = 0.95*ref_final
let fold_lo = 0.95*fold_final
let last_ref  = 0
let last_fold = 0
meas tran last_ref  when ref=$&ref_lo   cross=LAST
meas tran last_fold when fold=$&fold_lo cross=LAST
let last = max(last_ref, last_fold)

* A leg that never carries its current has no band to settle in, so it is
* unsettled to the run's end.
let dead = 0
if ref_final lt 5n or fold_final lt 5n
  let dead = 1
  let last = 2.5u
end
if last_ref eq 0 or last_fold eq 0
  let dead = 1
  let last = 2.5u
end
let settle_us = (last - supply_up)*1e6
let ref_na  = ref_final*1e9
let fold_na = fold_final*1e9
echo bias_settle_us = $&settle_us
echo reference_leg_na = $&ref_na
echo fold_leg_na = $&fold_na
echo dead_legs = $&dead
.endc
.end
