delay line block testbench
* ==============================================================================
* delay_line.sp    delay per code of both dbl_line channels
* ==============================================================================

.include cells/dbl_line.spice

* ------------------------------------------------------------------------------
* Supplies and code pins
* ------------------------------------------------------------------------------
* The input drivers have their own supply, so Vline carries the line's power alone.
Vline  vdd    0 {vdd}
Vdrive vdrive 0 {vdd}
Vdly0  dly0   0 0
Vdly1  dly1   0 0
Vdly2  dly2   0 0
Vdly3  dly3   0 0

* ------------------------------------------------------------------------------
* 16 MHz drive, quadrature input T/4 + 1 ns behind
* ------------------------------------------------------------------------------
Vsq   sq_src   0 pulse(0 {vdd} 5n    0.5n 0.5n 30.75n 62.5n)
Vquad quad_src 0 pulse(0 {vdd} 21.6n 0.5n 0.5n 30.75n 62.5n)
Rsq   sq_src   sq_gate   1k
Rquad quad_src quad_gate 1k
XMNDS ref_in   sq_gate   0      0      sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPDS ref_in   sq_gate   vdrive vdrive sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNDQ quad_in  quad_gate 0      0      sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPDQ quad_in  quad_gate vdrive vdrive sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* Input net route and other fan-out
Cin_ref  ref_in  0 20f
Cin_quad quad_in 0 20f

* ------------------------------------------------------------------------------
* Device under test, XOR input load
* ------------------------------------------------------------------------------
XDUT ref_in ref_out quad_in quad_out dly0 dly1 dly2 dly3 vdd 0 dbl_line
Cref  ref_out  0 5f
Cquad quad_out 0 5f

.control
set num_threads=1
save v(ref_in) v(ref_out) v(quad_in) v(quad_out) i(vline)
let supply = @vline[dc]
let half = supply/2
set level = "$&supply"
set threshold = "$&half"
set failed = 0

* Every measure writes to /dev/null, so only the figures below reach the log. Each
* result starts at a sentinel that a failed measure leaves in place.

* ------------------------------------------------------------------------------
* Fixed channel and power at code 7
* ------------------------------------------------------------------------------
alter vdly0 dc = $level
alter vdly1 dc = $level
alter vdly2 dc = $level
alter vdly3 dc = 0
tran 0.1n 195n

* Edges of the third period, power over the second and third
let fixed_rise = -1
let fixed_fall = -1
let line_current = 1
meas tran fixed_rise trig v(quad_in) val=$threshold rise=1 td=175n targ v(quad_out) val=$threshold rise=1 td=175n > /dev/null
meas tran fixed_fall trig v(quad_in) val=$threshold fall=1 td=144n targ v(quad_out) val=$threshold fall=1 td=144n > /dev/null
meas tran line_current avg i(vline) from=70n to=195n > /dev/null

if fixed_rise > 0 & fixed_fall > 0
  let fixed_rise_ns = fixed_rise*1e9
  let fixed_fall_ns = fixed_fall*1e9
  let fixed_mean = (fixed_rise + fixed_fall)/2
  set fixed_mean = "$&fixed_mean"
  echo "fixed_rise_ns = $&fixed_rise_ns"
  echo "fixed_fall_ns = $&fixed_fall_ns"
  if line_current < 0
    let power_uw = -line_current*supply*1e6
    echo "power_uw = $&power_uw"
  end
else
  set fixed_mean = -1
  set failed = 1
end
destroy all

* ------------------------------------------------------------------------------
* Trimmed channel, codes 0 to 15
* ------------------------------------------------------------------------------
set skew_max = 0
set previous_mean = -1
set matched = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let bit0 = value - 2*floor(value/2)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit3 = floor(value/8)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  let level3 = bit3*supply
  alter vdly0 dc = $&level0
  alter vdly1 dc = $&level1
  alter vdly2 dc = $&level2
  alter vdly3 dc = $&level3
  tran 0.1n 195n

  let delay_rise = -1
  let delay_fall = -1
  meas tran delay_rise trig v(ref_in) val=$threshold rise=1 td=158n targ v(ref_out) val=$threshold rise=1 td=158n > /dev/null
  meas tran delay_fall trig v(ref_in) val=$threshold fall=1 td=128n targ v(ref_out) val=$threshold fall=1 td=128n > /dev/null

  if delay_rise > 0 & delay_fall > 0
    let rise_ns = delay_rise*1e9
    let fall_ns = delay_fall*1e9
    echo "rise_ns_code$code = $&rise_ns"
    echo "fall_ns_code$code = $&fall_ns"

    let mean = (delay_rise + delay_fall)/2
    let skew = abs(delay_rise - delay_fall)
    let skew_max = $skew_max
    if skew > skew_max
      set skew_max = "$&skew"
    end
    if value = 0
      set mean_first = "$&mean"
    end
    if value = 15
      set mean_last = "$&mean"
    end

    let fixed_mean = $fixed_mean
    let previous_mean = $previous_mean
    if previous_mean > 0 & fixed_mean > 0 & fixed_mean >= previous_mean & fixed_mean <= mean & mean > previous_mean
      let matched = value - 1 + (fixed_mean - previous_mean)/(mean - previous_mean)
      set matched = "$&matched"
    end
    set previous_mean = "$&mean"
  else
    set failed = 1
    set previous_mean = -1
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Derived figures, only from a complete sweep
* ------------------------------------------------------------------------------
if $failed = 0
  let unit_ns = ($mean_last - $mean_first)/15*1e9
  let skew_max_ns = $skew_max*1e9
  echo "unit_ns = $&unit_ns"
  echo "skew_max_ns = $&skew_max_ns"
  let matched = $matched
  if matched >= 0
    echo "matched_code = $&matched"
  end
end
.endc
.end
