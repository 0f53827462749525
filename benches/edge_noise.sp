* delay element testbench: comparator noise and quadrature edge jitter estimate
* ==============================================================================
* edge_noise.sp    comparator noise on the triangle, as edge jitter
* ==============================================================================
.include cells/dbl_delay.spice
.include cells/dbl_line.spice

.param period=62.5n

* ------------------------------------------------------------------------------
* Triangle slope, the delay element bench's drive and load
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}

Vsrc src 0 pulse(0 {vdd} {period/4} 0.2n 0.2n {period/2-0.2n} {period})
Rsrc src drv1 1k
XMND1 drv2 drv1 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 drv2 drv1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND2 sq   drv2 0   0   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPD2 sq   drv2 vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Csq sq 0 20f

XDUT  sq quad bias bias vdd vdd 0 dbl_delay
XLOAD 0 ref quad qd 0 0 0 0 vdd 0 dbl_line

* ------------------------------------------------------------------------------
* Second element held at its crossing for .noise
* ------------------------------------------------------------------------------
* Its input sits at the mean of sq, so the gate rests at the replica's trip
* point and both gain stages are at their own, as at the triangle's crossing.
Vnin nin 0 dc {vdd/2} ac 1
XNOISE nin nquad nbias nbias vdd vdd 0 dbl_delay
XNLOAD 0 nref nquad nqd 0 0 0 0 vdd 0 dbl_line

* ------------------------------------------------------------------------------
* Resistor noise check
* ------------------------------------------------------------------------------
* One integrator segment into 1 pF must give kT/C at its output. A poly
* resistor model that makes no noise would make every figure below too low.
Vres rin 0 dc {vdd/2} ac 1
XRES rin rout 0 rppd w=0.5u l=23.2u b=0
Cres rout 0 1p

.ic v(xdut.tri)={vdd/2}

.control
tran 0.05n 0.625u

* ------------------------------------------------------------------------------
* Slope of the triangle where the gate crosses the bias
* ------------------------------------------------------------------------------
meas tran vb avg v(bias) from=0.375u to=0.625u > /dev/null
let gerr  = v(xdut.gate) - vb
let dtri  = deriv(v(xdut.tri))
meas tran slope_r find dtri when gerr=0 rise=1 td=0.375u > /dev/null
meas tran slope_f find dtri when gerr=0 fall=1 td=0.375u > /dev/null
let slope_mv_ns = (abs(slope_r) + abs(slope_f))*0.5e-6
set slope_plot = $curplot

* ------------------------------------------------------------------------------
* Resistor noise against kT/C
* ------------------------------------------------------------------------------
noise v(rout) Vres dec 10 1k 100g
let kt_c = sqrt(1.380649e-23*300.15/1e-12)
let rppd_noise_ratio = onoise_total/kt_c
set check_plot = $curplot

* ------------------------------------------------------------------------------
* Comparator noise, referred to the triangle
* ------------------------------------------------------------------------------
* The noise at the comparator's decision node is integrated and divided by the
* gain from the triangle at 16 MHz, where the triangle's edges lie. Dividing
* the density by the gain at each frequency instead would blow up the noise
* above the amplifier's bandwidth, where the gain falls to one. The band
* starts under the servo's crossover, whose loop removes slower wander.
ac dec 20 100k 10g
let gain = abs(v(xnoise.sharp)/v(xnoise.tri))
meas ac gain_16m find gain at=16meg
set gain_plot = $curplot
noise v(xnoise.sharp) Vnin dec 20 100k 10g
setplot previous
let band = integ(onoise_spectrum*onoise_spectrum)
let noise_uv_rms = sqrt(band[length(band) - 1])/{$gain_plot}.gain_16m*1e6
let tri_slope_mv_ns = {$slope_plot}.slope_mv_ns
let jitter_ps_rms = noise_uv_rms/tri_slope_mv_ns
let rppd_noise_ratio = {$check_plot}.rppd_noise_ratio
let gain_16m = {$gain_plot}.gain_16m

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Without resistor noise the estimate is void, so its figures are held back.
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "tri_slope_mv_ns = $&tri_slope_mv_ns"
echo "gain_16m = $&gain_16m"
if rppd_noise_ratio > 0.8
  echo "noise_uv_rms = $&noise_uv_rms"
  echo "jitter_ps_rms = $&jitter_ps_rms"
end
.endc
.end
