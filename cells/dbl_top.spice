* ==============================================================================
* dbl_top.spice    16 to 32 MHz clock doubler macro
* ==============================================================================

.subckt dbl_top clk_in clk_out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2
+ dly0 dly1 dly2 dly3 vdd vss

* ------------------------------------------------------------------------------
* Input squarer and duty trim
* ------------------------------------------------------------------------------
* Each replica loop is closed here, bias to bias_fb.
XSQUARE  clk_in amp_out bias_sq bias_sq vdd vss dbl_squarer
XSCHMITT amp_out sq thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd vss
+        dbl_schmitt

* ------------------------------------------------------------------------------
* Quadrature path and delay line
* ------------------------------------------------------------------------------
XDELAY   sq quad trip_dl bias_dl act_dl vdd vss dbl_delay
XSERVO   qd sq trip_dl bias_dl act_dl vdd vss dbl_servo
XLINE    sq ref quad qd dly0 dly1 dly2 dly3 vdd vss dbl_line

* ------------------------------------------------------------------------------
* Doubled output
* ------------------------------------------------------------------------------
XXOR     ref qd clk_out vdd vss dbl_xor

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* sq runs from the squarer to both the integrator and the line.
CWSQ     sq      vss 20f
CWAMP    amp_out vss 5f
CWQUAD   quad    vss 10f
CWREF    ref     vss 5f
CWQD     qd      vss 5f
* The servo sits beside the delay element, so its nets are short.
CWQDS    qd      vss 5f
CWTRIP   trip_dl vss 3f
CWBIAS   bias_dl vss 3f
.ends dbl_top
