delay line block testbench
* ==============================================================================
* delay_line.sp    delay per code of both dbl_line channels
* ==============================================================================

.include cells/dbl_line.spice

.param period=62.5n
.param slot=125n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The input drivers have their own supply, so Vline carries the line's power alone.
Vline  vdd    0 {vdd}
Vdrive vdrive 0 {vdd}

* ------------------------------------------------------------------------------
* Code pins, a binary count of one code a slot
* ------------------------------------------------------------------------------
* Period 0 settles at code 0, and code c then holds for a slot of four input
* edges, starting 0.5 ns before the first. That edge is not measured, because
* a bottom plate released while its stage is high is driven below vss by the
* next falling edge, which it delayed by up to 0.66 ns. The second and third
* edges agree with separate runs per code to within 9 ps. A delay must end
* before the next slot starts, which bounds it at 60 ns, enough for slow_cold.
* A 0.2 ns maximum step reads within 5 ps of a 0.1 ns one, at 70 % of its CPU.
Vdly0  dly0 0 pulse(0 {vdd} {period+slot+4.5n}   0.1n 0.1n {slot-0.1n}   {2*slot})
Vdly1  dly1 0 pulse(0 {vdd} {period+2*slot+4.5n} 0.1n 0.1n {2*slot-0.1n} {4*slot})
Vdly2  dly2 0 pulse(0 {vdd} {period+4*slot+4.5n} 0.1n 0.1n {4*slot-0.1n} {8*slot})
Vdly3  dly3 0 pulse(0 {vdd} {period+8*slot+4.5n} 0.1n 0.1n {8*slot-0.1n} {16*slot})

* ------------------------------------------------------------------------------
* 16 MHz drive, quadrature input T/4 + 1 ns behind
* ------------------------------------------------------------------------------
Vsq   sq_src   0 pulse(0 {vdd} 5n    0.5n 0.5n 30.75n {period})
Vquad quad_src 0 pulse(0 {vdd} 21.6n 0.5n 0.5n 30.75n {period})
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
let period = 62.5e-9
let slot = 2*period
set threshold = "$&half"
set failed = 0

tran 0.1n 2067n 0 0.2n

* Every measure writes to /dev/null, so only the figures below reach the log. Each
* result starts at a sentinel that a failed measure leaves in place.

* ------------------------------------------------------------------------------
* Fixed channel and power, in the slot at code 7
* ------------------------------------------------------------------------------
* The last period of the slot, after its unmeasured edge
let stop = period + 8*slot
let start = stop - period
set start = "$&start"
set stop = "$&stop"
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let line_charge = 1
meas tran in_rise when v(quad_in)=$threshold rise=1 td=$start > /dev/null
meas tran in_fall when v(quad_in)=$threshold fall=1 td=$start > /dev/null
set in_rise = "$&in_rise"
set in_fall = "$&in_fall"
meas tran out_rise when v(quad_out)=$threshold rise=1 td=$in_rise > /dev/null
meas tran out_fall when v(quad_out)=$threshold fall=1 td=$in_fall > /dev/null
meas tran line_charge integ i(vline) from=$start to=$stop > /dev/null
let fixed_rise = out_rise - in_rise
let fixed_fall = out_fall - in_fall

set fixed_mean = -1
if in_rise > 0 & in_fall > 0 & out_rise > 0 & out_fall > 0 & fixed_rise < period/2 & fixed_fall < period/2
  let fixed_rise_ns = fixed_rise*1e9
  let fixed_fall_ns = fixed_fall*1e9
  let fixed_mean = (fixed_rise + fixed_fall)/2
  let fixed_mean_ns = fixed_mean*1e9
  set fixed_mean = "$&fixed_mean"
  echo "fixed_rise_ns = $&fixed_rise_ns"
  echo "fixed_fall_ns = $&fixed_fall_ns"
  echo "fixed_mean_ns = $&fixed_mean_ns"
else
  set failed = 1
end
if line_charge < 0
  let power_uw = -line_charge/period*supply*1e6
  echo "power_uw = $&power_uw"
else
  set failed = 1
end

* ------------------------------------------------------------------------------
* Trimmed channel, codes 0 to 15
* ------------------------------------------------------------------------------
* A delay that ends after its slot fails the sweep, since the next code
* would have moved it.
set skew_max = 0
set step_min = 1
set previous_mean = -1
set matched = -1
set mean_code7 = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let start = period + value*slot + period/2
  let stop = period + (value + 1)*slot + 4.5e-9
  set start = "$&start"
  let in_rise = -1
  let in_fall = -1
  let out_rise = -1
  let out_fall = -1
  meas tran in_rise when v(ref_in)=$threshold rise=1 td=$start > /dev/null
  meas tran in_fall when v(ref_in)=$threshold fall=1 td=$start > /dev/null
  set in_rise = "$&in_rise"
  set in_fall = "$&in_fall"
  meas tran out_rise when v(ref_out)=$threshold rise=1 td=$in_rise > /dev/null
  meas tran out_fall when v(ref_out)=$threshold fall=1 td=$in_fall > /dev/null
  let delay_rise = out_rise - in_rise
  let delay_fall = out_fall - in_fall

  if in_rise > 0 & in_fall > 0 & out_rise > 0 & out_fall > 0 & out_rise < stop & out_fall < stop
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
    if value = 7
      set mean_code7 = "$&mean"
    end
    if value = 15
      set mean_last = "$&mean"
    end

    let fixed_mean = $fixed_mean
    let previous_mean = $previous_mean
    if previous_mean > 0
      let step = mean - previous_mean
      let step_min = $step_min
      if step < step_min
        set step_min = "$&step"
      end
    end
    if previous_mean > 0 & fixed_mean > 0 & fixed_mean >= previous_mean & fixed_mean <= mean & mean > previous_mean
      let matched = value - 1 + (fixed_mean - previous_mean)/(mean - previous_mean)
      set matched = "$&matched"
    end
    set previous_mean = "$&mean"
  else
    set failed = 1
    set previous_mean = -1
  end
end

* ------------------------------------------------------------------------------
* Derived figures, only from a complete sweep
* ------------------------------------------------------------------------------
* The unloaded delay is that of a channel with no cmim unit at all, so a
* channel carrying n units in all takes unloaded_ns + n*unit_ns.
if $failed = 0
  let span_ns = ($mean_last - $mean_first)*1e9
  let unit_ns = span_ns/15
  let skew_max_ns = $skew_max*1e9
  let step_min_ns = $step_min*1e9
  let offset_code7_ns = ($fixed_mean - $mean_code7)*1e9
  let unloaded_ns = $fixed_mean*1e9 - 7.5*unit_ns
  echo "span_ns = $&span_ns"
  echo "unit_ns = $&unit_ns"
  echo "unloaded_ns = $&unloaded_ns"
  echo "offset_code7_ns = $&offset_code7_ns"
  echo "skew_max_ns = $&skew_max_ns"
  echo "step_min_ns = $&step_min_ns"
  let matched = $matched
  if matched >= 0
    echo "matched_code = $&matched"
  end
end
.endc
.end
