* amplifier bias loop testbench: loop gain of the replica loop
* ==============================================================================
* amplifier_loop.sp    phase margin of the common-source amplifier's bias
* ==============================================================================
.include cells/dbl_delay.spice
.include cells/dbl_line.spice

Vdd vdd 0 {vdd}

* sq held at mid-supply through the Schmitt trigger's output resistance
Vsq sqsrc 0 {vdd/2}
Rsq sqsrc sq 1k

* ------------------------------------------------------------------------------
* Loop broken between the replica's output and input
* ------------------------------------------------------------------------------
* A series source keeps the DC loop closed. The replica's input is a gate, so
* T = -v(bias)/v(bias_fb) is the loop gain.
Vprobe bias_fb bias dc 0 ac 1
XDUT sq quad bias bias_fb vdd 0 dbl_delay
XLOAD 0 ref quad qd 0 0 0 0 vdd 0 dbl_line

.control
ac dec 50 1k 100g
let loop  = -v(bias)/v(bias_fb)
let mag   = db(loop)
let phase = 180*cph(loop)/pi
meas ac dc_gain_db find mag at=1k > /dev/null
meas ac f_unity when mag=0 fall=1 > /dev/null
meas ac phase_unity find phase when mag=0 fall=1 > /dev/null
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz   = f_unity/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
