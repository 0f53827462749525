squarer replica bias loop, loop gain
* ==============================================================================
* squarer_loop.sp    loop gain of the squarer's replica bias
* ==============================================================================

.include cells/dbl_squarer.spice
.include cells/dbl_schmitt.spice

* ------------------------------------------------------------------------------
* Supplies, source and codes
* ------------------------------------------------------------------------------
Vsupply   vdd  0  {vdd}
Vsource   source  0  dc 0.6
Rsource   source  in  1k

Vthr_hi0  thr_hi0  0  0
Vthr_hi1  thr_hi1  0  0
Vthr_hi2  thr_hi2  0  {vdd}
Vthr_lo0  thr_lo0  0  0
Vthr_lo1  thr_lo1  0  0
Vthr_lo2  thr_lo2  0  {vdd}

* ------------------------------------------------------------------------------
* Loop opened between bias and bias_fb
* ------------------------------------------------------------------------------
* The probe carries 0 V at DC, so the replica still sits at its trip point.
Vprobe    bias_fb  bias  dc 0 ac 1

Xsquarer  in amp bias bias_fb vdd 0  dbl_squarer
Xschmitt  amp sq thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd 0  dbl_schmitt
Cline     sq 0  25f

.control
set num_threads=1
save bias bias_fb
ac dec 20 1k 100g

* the replica inverts, so T = -v(bias)/v(bias_fb) is positive at low frequency
let loop  = -v(bias)/v(bias_fb)
let gain  = db(loop)
let phase = 180/pi*cph(loop)

let dc_gain     = gain[0]
let unity       = -1
let unity_phase = 1000
meas ac unity when gain=0 fall=1 > /dev/null
if unity gt 0
  meas ac unity_phase find phase at=$&unity > /dev/null
end

if dc_gain gt 0
  echo dc_gain_db = $&dc_gain
else
  echo dc_gain_db not measured
end
if unity gt 0 and unity_phase lt 1000
  let unity_mhz    = unity/1e6
  let phase_margin = 180 + unity_phase
  echo unity_gain_mhz = $&unity_mhz
  echo phase_margin_deg = $&phase_margin
else
  echo unity_gain_mhz not measured
  echo phase_margin_deg not measured
end
.endc
.end
