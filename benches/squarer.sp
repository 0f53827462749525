squarer and adjustable Schmitt trigger, duty over threshold codes
* ==============================================================================
* squarer.sp    duty, power and edges of sq over the codes
* ==============================================================================

.include cells/dbl_squarer.spice
.include cells/dbl_schmitt.spice

.param amplitude=0.8

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------
Vsquarer  vdd_squarer  0  {vdd}
Vschmitt  vdd_schmitt  0  {vdd}

* The sine starts 2.33 degrees early, the phase lead of the 0.25 us coupling
* high-pass. A start that ignores the lead leaves a step on the amplifier input
* that is still decaying when the duty is measured, which read 0.3 points low.
Vsource   source  0   sin(0.6 {amplitude/2} 16meg 0 0 -2.33)
Rsource   source  in  1k

* ------------------------------------------------------------------------------
* Threshold codes, 4 and 4
* ------------------------------------------------------------------------------
Vthr_hi0  thr_hi0  0  0
Vthr_hi1  thr_hi1  0  0
Vthr_hi2  thr_hi2  0  {vdd}
Vthr_lo0  thr_lo0  0  0
Vthr_lo1  thr_lo1  0  0
Vthr_lo2  thr_lo2  0  {vdd}

* ------------------------------------------------------------------------------
* Squarer, Schmitt trigger and load
* ------------------------------------------------------------------------------
Xsquarer  in   amp  bias  bias  vdd_squarer  0  dbl_squarer
Xschmitt  amp  sq   thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2  vdd_schmitt  0  dbl_schmitt

* integrator, delay-line input and wire
XRint     sq   tri  0  rppd  w=0.5u  l=211u  b=0
XCint     tri  0    cap_cmim  w=36.5u  l=36.5u
Cline     sq   0    25f

.ic v(tri)={vdd/2}

.control
set num_threads=1
save v(sq) v(amp) i(vsquarer) i(vschmitt)

let vdd_value = @vsquarer[dc]
let half      = vdd_value/2
let period    = 1/16meg
let start     = 4*period
let stop      = 7*period

* earliest and latest sq edges over each sweep
set hi_rise_min = 1e9
set hi_rise_max = -1e9
set hi_fall_min = 1e9
set hi_fall_max = -1e9
set lo_rise_min = 1e9
set lo_rise_max = -1e9
set lo_fall_min = 1e9
set lo_fall_max = -1e9
set sweep_valid = 1

* run 0 keeps the codes as written, runs 1 to 8 sweep thr_hi, 9 to 16 thr_lo
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  set name = duty_mid_pct
  if $index gt 0
    let code_high = 4
    let code_low  = 4
    if $index lt 9
      let code_high = $index - 1
      set name = duty_hi{$&code_high}_pct
    else
      let code_low = $index - 9
      set name = duty_lo{$&code_low}_pct
    end
    let level = vdd_value * (code_high % 2)
    alter vthr_hi0 dc = $&level
    let level = vdd_value * (floor(code_high/2) % 2)
    alter vthr_hi1 dc = $&level
    let level = vdd_value * (floor(code_high/4) % 2)
    alter vthr_hi2 dc = $&level
    let level = vdd_value * (code_low % 2)
    alter vthr_lo0 dc = $&level
    let level = vdd_value * (floor(code_low/2) % 2)
    alter vthr_lo1 dc = $&level
    let level = vdd_value * (floor(code_low/4) % 2)
    alter vthr_lo2 dc = $&level
  end
  tran 0.1n $&stop

  * duty over two periods at vdd/2
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let fall1 = -1
  let fall2 = -1
  meas tran rise1 when v(sq)=$&half rise=1 td=$&start > /dev/null
  meas tran rise2 when v(sq)=$&half rise=2 td=$&start > /dev/null
  meas tran rise3 when v(sq)=$&half rise=3 td=$&start > /dev/null
  meas tran fall1 when v(sq)=$&half fall=1 td=$&rise1 > /dev/null
  meas tran fall2 when v(sq)=$&half fall=2 td=$&rise1 > /dev/null
  let valid = rise1 gt 0 and fall1 gt rise1 and rise2 gt fall1 and fall2 gt rise2 and rise3 gt fall2
  if valid
    let duty = 100 * (fall1 - rise1 + fall2 - rise2) / (rise3 - rise1)
    echo $name = $&duty
  else
    echo $name not measured
    set sweep_valid = 0
  end

  * edges in ps after the start, short enough to keep as text
  let rise_ps = 1e12 * (rise1 - start)
  let fall_ps = 1e12 * (fall1 - start)
  if $index gt 0 and $index lt 9
    if rise_ps lt $hi_rise_min
      set hi_rise_min = "$&rise_ps"
    end
    if rise_ps gt $hi_rise_max
      set hi_rise_max = "$&rise_ps"
    end
    if fall_ps lt $hi_fall_min
      set hi_fall_min = "$&fall_ps"
    end
    if fall_ps gt $hi_fall_max
      set hi_fall_max = "$&fall_ps"
    end
  end
  if $index gt 8
    if rise_ps lt $lo_rise_min
      set lo_rise_min = "$&rise_ps"
    end
    if rise_ps gt $lo_rise_max
      set lo_rise_max = "$&rise_ps"
    end
    if fall_ps lt $lo_fall_min
      set lo_fall_min = "$&fall_ps"
    end
    if fall_ps gt $lo_fall_max
      set lo_fall_max = "$&fall_ps"
    end
  end

  * power and sq edge at the codes as written
  if $index eq 0
    let current_squarer = 1
    let current_schmitt = 1
    let edge10 = -1
    let edge90 = -1
    if valid
      meas tran current_squarer avg i(vsquarer) from=$&rise1 to=$&rise3 > /dev/null
      meas tran current_schmitt avg i(vschmitt) from=$&rise1 to=$&rise3 > /dev/null
    end
    let level = 0.1*vdd_value
    meas tran edge10 when v(sq)=$&level rise=1 td=$&start > /dev/null
    let level = 0.9*vdd_value
    meas tran edge90 when v(sq)=$&level rise=1 td=$&edge10 > /dev/null
    if current_squarer lt 0 and current_schmitt lt 0
      let power = -1e6 * vdd_value * (current_squarer + current_schmitt)
      echo power_uw = $&power
      let power = -1e6 * vdd_value * current_squarer
      echo power_squarer_uw = $&power
      let power = -1e6 * vdd_value * current_schmitt
      echo power_schmitt_uw = $&power
    else
      echo power_uw not measured
    end
    if edge10 gt 0 and edge90 gt edge10
      let edge = 1e9 * (edge90 - edge10)
      echo edge_ns = $&edge
    else
      echo edge_ns not measured
    end

    * amplifier edge across the Schmitt window, 20 to 80 % of vdd
    * The 20 % crossing is searched from a quarter period before the 80 % one,
    * to skip the kick that the Schmitt trigger puts on amp as it switches.
    let edge20 = -1
    let edge80 = -1
    let level = 0.8*vdd_value
    meas tran edge80 when v(amp)=$&level rise=1 td=$&start > /dev/null
    let level = 0.2*vdd_value
    let search = edge80 - period/4
    meas tran edge20 when v(amp)=$&level rise=1 td=$&search > /dev/null
    if edge20 gt start and edge80 gt edge20
      let edge = 1e9 * (edge80 - edge20)
      echo amp_edge_ns = $&edge
    else
      echo amp_edge_ns not measured
    end
  end
end

* spread of each sq edge over each sweep, to show that a code moves one edge
if $sweep_valid eq 1
  let spread = $hi_rise_max - $hi_rise_min
  echo hi_rise_spread_ps = $&spread
  let spread = $hi_fall_max - $hi_fall_min
  echo hi_fall_spread_ps = $&spread
  let spread = $lo_rise_max - $lo_rise_min
  echo lo_rise_spread_ps = $&spread
  let spread = $lo_fall_max - $lo_fall_min
  echo lo_fall_spread_ps = $&spread
else
  echo edge spreads not measured
end
.endc
.end
