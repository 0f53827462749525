XOR and output driver block testbench
* ==============================================================================
* xor.sp    dbl_xor delay from each input edge, and power
* ==============================================================================

.include cells/dbl_xor.spice

.param period=62.5n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The drivers and the load buffer have their own supplies, so Vxor carries the
* XOR's power alone.
Vxor   vdd    0 {vdd}
Vdrive vdrive 0 {vdd}
Vbuf   vbuf   0 {vdd}

* ------------------------------------------------------------------------------
* 16 MHz ref on a, qd on b a quarter period behind
* ------------------------------------------------------------------------------
* Each input comes through a copy of the line's output buffer, so its edges
* have the shape that the XOR sees in the macro.
Vref  ref_src 0 pulse(0 {vdd} 5n          1n 1n {period/2-1n} {period})
Vqd   qd_src  0 pulse(0 {vdd} {5n+period/4} 1n 1n {period/2-1n} {period})
Rref  ref_src ref4 1k
Rqd   qd_src  qd4  1k

XMNA1 ref_buffer ref4       0      0      sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPA1 ref_buffer ref4       vdrive vdrive sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNA2 a          ref_buffer 0      0      sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPA2 a          ref_buffer vdrive vdrive sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

XMNB1 qd_buffer  qd4        0      0      sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPB1 qd_buffer  qd4        vdrive vdrive sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNB2 b          qd_buffer  0      0      sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPB2 b          qd_buffer  vdrive vdrive sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* Routes as in dbl_top, and the servo's input inverter on qd
Cwref a 0 5f
Cwqd  b 0 10f
XMNS  servo_inb b 0      0      sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
XMPS  servo_inb b vdrive vdrive sg13_lv_pmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u

* ------------------------------------------------------------------------------
* Device under test, 50 fF and one sg13g2_buf_4
* ------------------------------------------------------------------------------
* The buffer is written out with the kit's devices at the library's sizes, so
* the deck needs no standard-cell netlist.
XDUT a b out vdd 0 dbl_xor
Cload out 0 50f
XBN0  buf_mid out     0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XBP0  buf_mid out     vbuf vbuf sg13_lv_pmos w=1.68u l=0.13u ng=2 ad=0.3192p as=0.5712p pd=2.44u ps=4.72u
XBN1  buf_out buf_mid 0    0    sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u
XBP1  buf_out buf_mid vbuf vbuf sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p  pd=6u    ps=8.84u

.control
set num_threads=1
save v(a) v(b) v(out) i(vxor)
let supply = @vxor[dc]
let half = supply/2
let period = 62.5e-9
set threshold = "$&half"

tran 0.02n 255n 0 0.02n

* Every measure writes to /dev/null, so only the figures below reach the log.
* Each result starts at a sentinel that a failed measure leaves in place.

* ------------------------------------------------------------------------------
* Delay from each input edge to the output edge it causes, third period
* ------------------------------------------------------------------------------
* A ref edge makes clk_out rise and a qd edge makes it fall, whatever their
* direction, so there are four delays.
let start = 2*period
set start = "$&start"
let ref_rise = -1
let ref_fall = -1
let qd_rise = -1
let qd_fall = -1
meas tran ref_rise when v(a)=$threshold rise=1 td=$start > /dev/null
meas tran qd_rise  when v(b)=$threshold rise=1 td=$start > /dev/null
meas tran ref_fall when v(a)=$threshold fall=1 td=$start > /dev/null
meas tran qd_fall  when v(b)=$threshold fall=1 td=$start > /dev/null
set ref_rise = "$&ref_rise"
set qd_rise = "$&qd_rise"
set ref_fall = "$&ref_fall"
set qd_fall = "$&qd_fall"

let out_ref_rise = -1
let out_qd_rise = -1
let out_ref_fall = -1
let out_qd_fall = -1
meas tran out_ref_rise when v(out)=$threshold rise=1 td=$ref_rise > /dev/null
meas tran out_qd_rise  when v(out)=$threshold fall=1 td=$qd_rise > /dev/null
meas tran out_ref_fall when v(out)=$threshold rise=1 td=$ref_fall > /dev/null
meas tran out_qd_fall  when v(out)=$threshold fall=1 td=$qd_fall > /dev/null

let xor_charge = 1
let stop = start + period
set stop = "$&stop"
meas tran xor_charge integ i(vxor) from=$start to=$stop > /dev/null

* An output edge must come before the next input edge, a quarter period on.
let delays = vector(4)
let delays[0] = out_ref_rise - ref_rise
let delays[1] = out_ref_fall - ref_fall
let delays[2] = out_qd_rise - qd_rise
let delays[3] = out_qd_fall - qd_fall
if ref_rise > 0 & qd_rise > 0 & ref_fall > 0 & qd_fall > 0 & vecmin(delays) > 0 & vecmax(delays) < period/4
  let xor_ref_rise_ns = delays[0]*1e9
  let xor_ref_fall_ns = delays[1]*1e9
  let xor_qd_rise_ns = delays[2]*1e9
  let xor_qd_fall_ns = delays[3]*1e9
  echo "xor_ref_rise_ns = $&xor_ref_rise_ns"
  echo "xor_ref_fall_ns = $&xor_ref_fall_ns"
  echo "xor_qd_rise_ns = $&xor_qd_rise_ns"
  echo "xor_qd_fall_ns = $&xor_qd_fall_ns"
else
  echo "Error: an XOR edge is missing or outside its quarter period"
end
if xor_charge < 0
  let power_uw = -xor_charge/period*supply*1e6
  echo "power_uw = $&power_uw"
else
  echo "Error: the XOR supply charge is missing"
end
.endc
.end
