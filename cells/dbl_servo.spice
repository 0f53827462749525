* ==============================================================================
* dbl_servo.spice    duty servo of the quadrature clock
* ==============================================================================

.subckt dbl_servo in clock trip out vdd vss

* ------------------------------------------------------------------------------
* Complement of qd
* ------------------------------------------------------------------------------
* A copy of the fixed channel's output inverter, which drives the true side, so
* both pull-ups drop alike under the divider current. The loop bench's tones
* reach the true divider through qd itself, which a second local inverter in
* front of it would block.
XMNI  inb  in   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; as the line's XMNBQ2
XMPI  inb  in   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u   ; as the line's XMPBQ2

* ------------------------------------------------------------------------------
* Dividers, alpha = 0.5, and two-pole sense filters
* ------------------------------------------------------------------------------
* Both sides are built alike and placed interleaved, so their ratio matches.
XRTP1 in   rtp1  vss rppd w=0.5u l=147u b=0   ; 75 kOhm unit, six make 450 kOhm
XRTP2 rtp1 rtp2  vss rppd w=0.5u l=147u b=0   ; same unit
XRTP3 rtp2 rtp3  vss rppd w=0.5u l=147u b=0   ; same unit
XRTP4 rtp3 rtp4  vss rppd w=0.5u l=147u b=0   ; same unit
XRTP5 rtp4 rtp5  vss rppd w=0.5u l=147u b=0   ; same unit
XRTP6 rtp5 divp  vss rppd w=0.5u l=147u b=0   ; same unit
XRBP1 divp rbp1  vss rppd w=0.5u l=147u b=0   ; same unit, lower leg equals upper
XRBP2 rbp1 rbp2  vss rppd w=0.5u l=147u b=0   ; same unit
XRBP3 rbp2 rbp3  vss rppd w=0.5u l=147u b=0   ; same unit
XRBP4 rbp3 rbp4  vss rppd w=0.5u l=147u b=0   ; same unit
XRBP5 rbp4 rbp5  vss rppd w=0.5u l=147u b=0   ; same unit
XRBP6 rbp5 vss   vss rppd w=0.5u l=147u b=0   ; same unit
XC1P  divp vss cap_cmim w=18.2u l=18.2u       ; 0.5 pF on 225 kOhm, first pole 0.11 us
XRFP1 divp rfp1  vss rppd w=0.5u l=147u b=0   ; same unit, three make 225 kOhm
XRFP2 rfp1 rfp2  vss rppd w=0.5u l=147u b=0   ; same unit
XRFP3 rfp2 sensp vss rppd w=0.5u l=147u b=0   ; same unit
XC2P  sensp vss cap_cmim w=7.8u l=7.8u        ; 90 fF, second pole with the pair's gate

XRTN1 inb  rtn1  vss rppd w=0.5u l=147u b=0   ; as XRTP1
XRTN2 rtn1 rtn2  vss rppd w=0.5u l=147u b=0   ; same unit
XRTN3 rtn2 rtn3  vss rppd w=0.5u l=147u b=0   ; same unit
XRTN4 rtn3 rtn4  vss rppd w=0.5u l=147u b=0   ; same unit
XRTN5 rtn4 rtn5  vss rppd w=0.5u l=147u b=0   ; same unit
XRTN6 rtn5 divn  vss rppd w=0.5u l=147u b=0   ; same unit
XRBN1 divn rbn1  vss rppd w=0.5u l=147u b=0   ; same unit
XRBN2 rbn1 rbn2  vss rppd w=0.5u l=147u b=0   ; same unit
XRBN3 rbn2 rbn3  vss rppd w=0.5u l=147u b=0   ; same unit
XRBN4 rbn3 rbn4  vss rppd w=0.5u l=147u b=0   ; same unit
XRBN5 rbn4 rbn5  vss rppd w=0.5u l=147u b=0   ; same unit
XRBN6 rbn5 vss   vss rppd w=0.5u l=147u b=0   ; same unit
XC1N  divn vss cap_cmim w=18.2u l=18.2u       ; as XC1P
XRFN1 divn rfn1  vss rppd w=0.5u l=147u b=0   ; same unit
XRFN2 rfn1 rfn2  vss rppd w=0.5u l=147u b=0   ; same unit
XRFN3 rfn2 sensn vss rppd w=0.5u l=147u b=0   ; same unit
XC2N  sensn vss cap_cmim w=7.8u l=7.8u        ; as XC2P

* ------------------------------------------------------------------------------
* Bias, 1.6 uA reference
* ------------------------------------------------------------------------------
XRB1  vdd  rb1   vss rppd w=0.5u l=147u b=0   ; same unit, eight make 600 kOhm
XRB2  rb1  rb2   vss rppd w=0.5u l=147u b=0   ; same unit
XRB3  rb2  rb3   vss rppd w=0.5u l=147u b=0   ; same unit
XRB4  rb3  rb4   vss rppd w=0.5u l=147u b=0   ; same unit
XRB5  rb4  rb5   vss rppd w=0.5u l=147u b=0   ; same unit
XRB6  rb5  rb6   vss rppd w=0.5u l=147u b=0   ; same unit
XRB7  rb6  rb7   vss rppd w=0.5u l=147u b=0   ; same unit
XRB8  rb7  vbn   vss rppd w=0.5u l=147u b=0   ; same unit
XMNBD vbn  vbn   vss  vss sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; 1.6 uA, twenty times the unit's W/L
XCBN  vbn  vss cap_cmim w=5u l=5u   ; 37 fF against clock kick

XMNBC vbp  vcn   legc  vss sg13_lv_nmos w=2u l=1u   ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; cascode at XMNC's current density, so legc sits at the fold node
XMNBM legc vbn   vss   vss sg13_lv_nmos w=2u l=40u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; nmos unit, 80 nA
XMPBD vbp  vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit, 40 nA
XMPBE vbp  vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; second unit of the diode
XCBP  vdd  vbp cap_cmim w=5u l=5u   ; 37 fF against clock kick

* Fold sink gate, two pmos units into a cascoded nmos unit. Every current of
* the transconductor then comes from vbp and they rise together at power-up,
* so out sees no net current while vbp settles.
XMPF1 vfn  vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit, 80 nA with XMPF2
XMPF2 vfn  vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit
XMNFC vfn  vcn   fnc   vss sg13_lv_nmos w=2u l=1u   ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; cascode, as XMNBC
XMNFD fnc  vfn   vss   vss sg13_lv_nmos w=2u l=40u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; nmos unit, diode through its cascode

* Cascode gate, a weak diode on one pmos unit
XMPCB vcn  vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit, 40 nA
XMNCB vcn  vcn   vss   vss sg13_lv_nmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; puts the fold node near 0.2 V

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
* Only the qd side of the pair reaches out, folded through a cascode. The
* mirrors carry bias alone, so they are large for matching and their poles do
* not enter the loop. Out balances when the pair splits the tail equally and
* the fold sink takes the tail less the output source.
XMPT1 tail vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit, tail 80 nA with XMPT2
XMPT2 tail vbp   vdd   vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit

XMPA  fold sensp tail  vdd sg13_lv_pmos w=1u l=10u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; qd side, 1 mV sigma for the pair
XMPB  foldb sensn tail vdd sg13_lv_pmos w=1u l=10u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; complement side, current dumped

XMNF  fold vfn   vss  vss sg13_lv_nmos w=2u l=40u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; nmos unit, fold sink 80 nA
XMNFB foldb vfn  vss  vss sg13_lv_nmos w=2u l=40u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as XMNF, so both pair drains sit alike
XMNCB2 vdd vcn   foldb  vss sg13_lv_nmos w=1u l=1u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMNC
XMNC  casc vcn   fold   vss sg13_lv_nmos w=1u l=1u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; cascode
XMNDE out  act   dnsw   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens while the detector holds
XMNDS dnsw loo   casc   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens at the lower limit

XMPUS upsrc hio  vdd   vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens at the upper limit
XMPU  upsw  vbp  upsrc vdd sg13_lv_pmos w=4u l=20u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; pmos unit, 40 nA into out
XMPUE out   actb upsw  vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens while the detector holds

* Until the first clock edges, out and the integrator are tied to trip, so the
* coupling network settles through the replica at power-up and the servo starts
* from zero correction. Both gates are driven fully off while the servo runs,
* so they leak nothing into the integrator.
XMNRO out   actb trip  vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u    ; reset to trip
XMPRO out   act  trip  vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u    ; reset to trip, pmos half
XMNRH hold  actb trip  vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u    ; reset to trip
XMPRH hold  act  trip  vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u    ; reset to trip, pmos half

* ------------------------------------------------------------------------------
* Integrator, zero on the coupling pole, referred to trip
* ------------------------------------------------------------------------------
* Same units as the coupling network, 600 kOhm and 1 pF, so the zero tracks it.
XRZ1  out  rz1  vss rppd w=0.5u l=147u b=0   ; 75 kOhm, as the coupling string
XRZ2  rz1  rz2  vss rppd w=0.5u l=147u b=0   ; same unit
XRZ3  rz2  rz3  vss rppd w=0.5u l=147u b=0   ; same unit
XRZ4  rz3  rz4  vss rppd w=0.5u l=147u b=0   ; same unit
XRZ5  rz4  rz5  vss rppd w=0.5u l=147u b=0   ; same unit
XRZ6  rz5  rz6  vss rppd w=0.5u l=147u b=0   ; same unit
XRZ7  rz6  rz7  vss rppd w=0.5u l=147u b=0   ; same unit
XRZ8  rz7  hold vss rppd w=0.5u l=147u b=0   ; same unit
XCI1  hold trip cap_cmim w=18.2u l=18.2u     ; 0.5 pF, as the coupling capacitor
XCI2  hold trip cap_cmim w=18.2u l=18.2u     ; 0.5 pF

* ------------------------------------------------------------------------------
* Correction clamp
* ------------------------------------------------------------------------------
* Each comparator is a weak-inversion pair with a 1:4 width ratio, which puts
* its threshold near n kT/q ln 4 (47 mV at 27 C). hio rises above the upper
* limit and opens the output source; loo falls below the lower limit and opens
* the cascode path.
XMNHT hitail vbn  vss    vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; 80 nA tail
XMNHA hid    hold hitail vss sg13_lv_nmos w=1u l=1u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; one unit on the correction
XMNHB hio    trip hitail vss sg13_lv_nmos w=4u l=1u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; four units on trip
XMPHD hid    hid  vdd    vdd sg13_lv_pmos w=1u l=2u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror diode
XMPHM hio    hid  vdd    vdd sg13_lv_pmos w=1u l=2u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror output

XMNLT lotail vbn  vss    vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; as XMNHT
XMNLA loo    trip lotail vss sg13_lv_nmos w=1u l=1u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; one unit on trip
XMNLB lod    hold lotail vss sg13_lv_nmos w=4u l=1u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; four units on the correction
XMPLD lod    lod  vdd    vdd sg13_lv_pmos w=1u l=2u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror diode
XMPLM loo    lod  vdd    vdd sg13_lv_pmos w=1u l=2u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror output

* ------------------------------------------------------------------------------
* Activity detector on sq
* ------------------------------------------------------------------------------
* Each clock cycle moves the pump capacitor's charge from vdd onto active,
* and a mirror leg drains it. The servo is released about 40 cycles after the
* first edges, once the coupling network has settled through trip. With sq
* static either switch is off, active falls below the threshold in about
* 3 us, and out is tied back to trip, so the core sees no relaxation
* oscillation.
XMNCI clockb clock vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum, light load on sq
XMPCI clockb clock vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; twice the nmos
XMPP1 pump   clock  vdd    vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; charges the pump while sq is low
XMPP2 active clockb pump   vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; shares it onto active while sq is high
XCP   pump   vss cap_cmim w=5u l=5u     ; 37 fF, about 0.6 uA of pump at 16 MHz
XCA   active vss cap_cmim w=18.2u l=18.2u   ; 0.5 pF, about 40 cycles before the release
XMNAL active vbn  vss vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; 80 nA leak

* Slow input, so the first inverter is long and weak; the second squares it.
XMNA1 actb   active vss vss sg13_lv_nmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; weak, slow input
XMPA1 actb   active vdd vdd sg13_lv_pmos w=0.3u  l=1u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; weak, slow input
XMNA2 act    actb   vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum
XMPA2 act    actb   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; minimum

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWSNSP sensp vss 2f
CWSNSN sensn vss 2f
CWFOLD fold  vss 1f
CWOUT  out   vss 2f
.ends dbl_servo
