duty detector block testbench
* ==============================================================================
* detector.sp    offset, gain, power and decisions of dbl_detect
* ==============================================================================

.include cells/dbl_detect.spice

.param sq=62.5n
.param period=31.25n
.param step={10*sq}
.param first={2*sq+1n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The clock driver has its own supply, so Vdet carries the detector's power alone.
Vdet   vdd    0 {vdd}
Vdrive vdrive 0 {vdd}

* ------------------------------------------------------------------------------
* clk_out, one duty a step
* ------------------------------------------------------------------------------
* Rising edges of clk_out fall on the rising edges of sq, at 1 ns plus
* multiples of T. Each step's gate changes 2 ns before a rising edge, while
* every pulse is low. The duties alternate around 50 %, so a decision that
* followed the previous step would show as a wrong one.
Vp0 p0 0 pulse(0 1 1n 50p 50p {0.15*period-50p}  {period})
Vp1 p1 0 pulse(0 1 1n 50p 50p {0.505*period-50p} {period})
Vp2 p2 0 pulse(0 1 1n 50p 50p {0.85*period-50p}  {period})
Vp3 p3 0 pulse(0 1 1n 50p 50p {0.495*period-50p} {period})
Vp4 p4 0 pulse(0 1 1n 50p 50p {0.35*period-50p}  {period})
Vp5 p5 0 pulse(0 1 1n 50p 50p {0.51*period-50p}  {period})
Vp6 p6 0 pulse(0 1 1n 50p 50p {0.65*period-50p}  {period})
Vp7 p7 0 pulse(0 1 1n 50p 50p {0.49*period-50p}  {period})
Vp8 p8 0 pulse(0 1 1n 50p 50p {0.45*period-50p}  {period})
Vp9 p9 0 pulse(0 1 1n 50p 50p {0.55*period-50p}  {period})

Vg0 g0 0 pulse(1 0 {first+step-2n}   0.1n 0.1n 1 2)
Vg1 g1 0 pulse(0 1 {first+step-2n}   0.1n 0.1n {step-0.1n} 1)
Vg2 g2 0 pulse(0 1 {first+2*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg3 g3 0 pulse(0 1 {first+3*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg4 g4 0 pulse(0 1 {first+4*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg5 g5 0 pulse(0 1 {first+5*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg6 g6 0 pulse(0 1 {first+6*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg7 g7 0 pulse(0 1 {first+7*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg8 g8 0 pulse(0 1 {first+8*step-2n} 0.1n 0.1n {step-0.1n} 1)
Vg9 g9 0 pulse(0 1 {first+9*step-2n} 0.1n 0.1n 1 2)

Bclk clk_src 0 v={vdd}*(v(g0)*v(p0) + v(g1)*v(p1) + v(g2)*v(p2) + v(g3)*v(p3) + v(g4)*v(p4)
+ + v(g5)*v(p5) + v(g6)*v(p6) + v(g7)*v(p7) + v(g8)*v(p8) + v(g9)*v(p9))
Rclk clk_src clk_gate 1k

* Last two stages of the dbl_xor driver, with its 50 fF output load
XMND1 clk_b   clk_gate 0      0      sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 clk_b   clk_gate vdrive vdrive sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND2 clk_out clk_b    0      0      sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPD2 clk_out clk_b    vdrive vdrive sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cload clk_out 0 50f

* ------------------------------------------------------------------------------
* Controller outputs, 0.3 ns after the rising edge of sq
* ------------------------------------------------------------------------------
* clear is high until the end of the first step's first period, and strobe
* is high in the eighth period after clear falls.
Vclear  clear  0 pulse({vdd} 0 {first+sq+0.3n}   0.1n 0.1n {9*sq-0.1n} {step})
Vstrobe strobe 0 pulse(0 {vdd} {first+8*sq+0.3n} 0.1n 0.1n {sq-0.1n}   {step})

* ------------------------------------------------------------------------------
* Device under test, a flop input on higher
* ------------------------------------------------------------------------------
XDUT clk_out clear strobe higher vdd 0 dbl_detect
Chigher higher 0 3f

.control
set num_threads=1
save v(clk_out) v(clear) v(strobe) v(higher) v(xdut.intp) v(xdut.intn) v(xdut.clock) v(xdut.outp) v(xdut.outn) i(vdet)
let supply = @vdet[dc]
let half = supply/2
let sq = 62.5e-9
let step = 10*sq
let first = 2*sq + 1e-9
let window = 8*sq
let stop = first + 10*step
set half = "$&half"
set stop = "$&stop"

tran 0.1n $stop 0 0.2n

* Every measure writes to /dev/null, and each starts at a sentinel that a
* failed measure leaves in place.
compose nominal values 15 50.5 85 49.5 35 51 65 49 45 55
let duty = vector(10)
let difference = vector(10)
set failed = 0
set wrong = 0
let decision_max = 0
let changes = 0

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
foreach index 0 1 2 3 4 5 6 7 8 9
  let start = first + $index*step + sq
  set start = "$&start"

  let clear_fall = -1
  let strobe_fall = -1
  let clock_rise = -1
  meas tran clear_fall  when v(clear)=$half fall=1 td=$start > /dev/null
  meas tran strobe_fall when v(strobe)=$half fall=1 td=$start > /dev/null
  set clear_fall = "$&clear_fall"
  set strobe_fall = "$&strobe_fall"
  meas tran clock_rise  when v(xdut.clock)=$half rise=1 td=$strobe_fall > /dev/null

  if clear_fall > 0 & strobe_fall > 0 & clock_rise > 0 & clock_rise < strobe_fall + 20e-9
    * Mean level of clk_out over the 16 periods of the window
    let level = -1
    let window_end = clear_fall + window
    set window_end = "$&window_end"
    meas tran level integ v(clk_out) from=$clear_fall to=$window_end > /dev/null
    if level < 0
      set failed = 1
    end
    let duty[$index] = 100*level/(supply*window)

    * Integrator difference at the compare
    set clock_rise = "$&clock_rise"
    let side_p = -1
    let side_n = -1
    meas tran side_p find v(xdut.intp) at=$clock_rise > /dev/null
    meas tran side_n find v(xdut.intn) at=$clock_rise > /dev/null
    if side_p < 0 | side_n < 0
      set failed = 1
    end
    let difference[$index] = side_p - side_n

    * Decision 20 ns after strobe falls, and still held at the next one
    let valid_at = strobe_fall + 20e-9
    let held_at = strobe_fall + step - 0.5e-9
    if held_at > stop - 0.5e-9
      let held_at = stop - 0.5e-9
    end
    set valid_at = "$&valid_at"
    set held_at = "$&held_at"
    let valid = -1
    let held = -1
    meas tran valid find v(higher) at=$valid_at > /dev/null
    meas tran held  find v(higher) at=$held_at > /dev/null
    if valid < -0.5 | held < -0.5
      set failed = 1
    end
    let expected = 0
    let decided = 0
    let kept = 0
    if duty[$index] > 50
      let expected = 1
    end
    if valid > half
      let decided = 1
    end
    if held > half
      let kept = 1
    end
    if decided <> expected | kept <> expected
      let wrong = $wrong + 1
      set wrong = "$&wrong"
    end

    * Decision time, where the output changes
    let previous = -1
    let change = -1
    let before_strobe = strobe_fall - 1e-9
    set before_strobe = "$&before_strobe"
    meas tran previous find v(higher) at=$before_strobe > /dev/null
    let earlier = 0
    if previous > half
      let earlier = 1
    end
    if previous < -0.5
      set failed = 1
    end
    if earlier <> decided
      meas tran change when v(higher)=$half cross=1 td=$strobe_fall > /dev/null
      if change > 0
        let changes = changes + 1
        let decision = change - strobe_fall
        if decision > decision_max
          let decision_max = decision
        end
      else
        set failed = 1
      end
    end

    let duty_value = duty[$index]
    let difference_mv = difference[$index]*1e3
    echo "duty_pct_step$index = $&duty_value"
    echo "difference_mv_step$index = $&difference_mv"
  else
    set failed = 1
  end
end

* ------------------------------------------------------------------------------
* Offset and gain, least squares over the steps within one point of 50 %
* ------------------------------------------------------------------------------
if $failed = 0
  let count = 0
  let sum_x = 0
  let sum_y = 0
  let sum_xx = 0
  let sum_xy = 0
  foreach index 0 1 2 3 4 5 6 7 8 9
    if abs(nominal[$index] - 50) <= 1
      let x = duty[$index] - 50
      let y = difference[$index]
      let count = count + 1
      let sum_x = sum_x + x
      let sum_y = sum_y + y
      let sum_xx = sum_xx + x*x
      let sum_xy = sum_xy + x*y
    end
  end
  let slope = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x*sum_x)
  let intercept = (sum_y - slope*sum_x)/count
  let offset_pts = -intercept/slope
  let gain_mv_per_pt = slope*1e3
  echo "offset_pts = $&offset_pts"
  echo "gain_mv_per_pt = $&gain_mv_per_pt"

  let charge = 1
  let from = first
  set from = "$&from"
  meas tran charge integ i(vdet) from=$from to=$stop > /dev/null
  if charge < 0
    let power_uw = -charge/(stop - first)*supply*1e6
    echo "power_uw = $&power_uw"
  end

  echo "wrong_decisions = $wrong"
  if changes > 0
    let decision_ns = decision_max*1e9
    echo "decision_ns = $&decision_ns"
  end
else
  echo "detector: a measure failed, so no figures are given"
end
.endc
.end
