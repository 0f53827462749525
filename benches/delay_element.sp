* delay element testbench: quad duty, t_cmp per edge, passive advance
* ==============================================================================
* delay_element.sp    quadrature path timing at one corner
* ==============================================================================
.include cells/dbl_delay.spice
.include cells/dbl_line.spice

.param period=62.5n

* ------------------------------------------------------------------------------
* Supply and square-wave drive
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}

* The first rising edge comes a quarter period in, so the triangle starts at
* its mean crossing and the coupling capacitor needs no initial condition.
Vsrc src 0 pulse(0 {vdd} {period/4} 0.2n 0.2n {period/2-0.2n} {period})
Rsrc src drv1 1k
XMND1 drv2 drv1 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 drv2 drv1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND2 sq   drv2 0   0   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPD2 sq   drv2 vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Csq sq 0 20f

* ------------------------------------------------------------------------------
* Device under test, loaded by the delay line's fixed channel
* ------------------------------------------------------------------------------
* Own supply, so the power figure is the element's alone. The park switch
* is held off from it, as the released servo holds it.
Vdut vdut 0 {vdd}
XDUT sq quad bias bias vdut vdut 0 dbl_delay
XLOAD 0 ref quad qd 0 0 0 0 vdd 0 dbl_line

.ic v(xdut.tri)={vdd/2}
.tran 0.05n 0.625u

.control
run

* ------------------------------------------------------------------------------
* Measurements over the last four periods
* ------------------------------------------------------------------------------
* Falling edges are taken half a period later, so that each pairs with the
* edge of sq before it.
let sqn   = v(sq) - v(vdd)/2
let quadn = v(quad) - v(vdd)/2
meas tran vb      avg v(bias)     from=0.375u to=0.625u > /dev/null
meas tran trimax  max v(xdut.tri) from=0.375u to=0.625u > /dev/null
meas tran trimin  min v(xdut.tri) from=0.375u to=0.625u > /dev/null
let gerr = v(xdut.gate) - vb

meas tran t_sq_r  when sqn=0   rise=1 td=0.375u > /dev/null
meas tran t_sq_f  when sqn=0   fall=1 td=0.40625u > /dev/null
meas tran t_sq_r2 when sqn=0   rise=2 td=0.375u > /dev/null
meas tran t_g_r   when gerr=0  rise=1 td=0.375u > /dev/null
meas tran t_g_f   when gerr=0  fall=1 td=0.40625u > /dev/null
meas tran t_q_r   when quadn=0 rise=1 td=0.375u > /dev/null
meas tran t_q_f   when quadn=0 fall=1 td=0.40625u > /dev/null
meas tran t_q_r2  when quadn=0 rise=2 td=0.375u > /dev/null
let damp = deriv(v(xdut.amp))
meas tran slope_f find damp when gerr=0 rise=1 td=0.375u > /dev/null
let idd = -i(vdut)
meas tran iavg    avg idd from=0.375u to=0.5u > /dev/null

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The gate crosses the bias on each edge; t_cmp is measured from there, and the
* advance is how far that crossing leads the ideal one a duty-weighted half
* period after the edge of sq.
let per   = t_sq_r2 - t_sq_r
let dsq   = (t_sq_f - t_sq_r)/per
let adv_r = t_sq_r + dsq*per/2 - t_g_r
let adv_f = t_sq_f + (1 - dsq)*per/2 - t_g_f

let quad_duty_pct          = 100*(t_q_f - t_q_r)/(t_q_r2 - t_q_r)
let tcmp_rise_ns           = (t_q_r - t_g_r)*1e9
let tcmp_fall_ns           = (t_q_f - t_g_f)*1e9
let advance_ns             = (adv_r + adv_f)*0.5e9
let excess_ns              = (tcmp_rise_ns + tcmp_fall_ns)/2 - advance_ns
let comparator_slope_mv_ns = -slope_f*1e-6
let tri_pp_mv              = (trimax - trimin)*1e3
let sq_duty_pct            = 100*dsq
let bias_v                 = vb
let power_uw               = iavg*v(vdd)[0]*1e6

echo "quad_duty_pct = $&quad_duty_pct"
echo "tcmp_rise_ns = $&tcmp_rise_ns"
echo "tcmp_fall_ns = $&tcmp_fall_ns"
echo "advance_ns = $&advance_ns"
echo "excess_ns = $&excess_ns"
echo "comparator_slope_mv_ns = $&comparator_slope_mv_ns"
echo "tri_pp_mv = $&tri_pp_mv"
echo "sq_duty_pct = $&sq_duty_pct"
echo "bias_v = $&bias_v"
echo "power_uw = $&power_uw"
.endc
.end
