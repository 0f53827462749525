* ==============================================================================
* dbl_servo.spice    duty servo of the quadrature clock
* ==============================================================================

.subckt dbl_servo in clock trip out act vdd vss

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
XRB7  rb6  vcn   vss rppd w=0.5u l=147u b=0   ; same unit
XRB8  vcn  vbn   vss rppd w=0.5u l=147u b=0   ; same unit, its drop lifts the cascode gate
XMNBD vbn  vbn   vss  vss sg13_lv_nmos w=10u l=10u ng=20   ; 1.6 uA, twenty 0.5 by 10 um fingers at the nmos unit's density
XCBN  vbn  vss cap_cmim w=5u l=5u   ; 37 fF against clock kick

* The cascode gate is the reference string's last tap, so no gate of the
* transconductor depends on vbp alone. A cascode made from vbp held the
* whole bias at zero current after a supply ramp.
*
* Mirror units are 20 um2 (pmos 2/10, nmos 1/20). The vbp diode is 32 units
* and the fold diode four, so each bias node settles in a few tenths of a
* microsecond with every unit at the same current density.
XMNBC vbp  vcn   legc  vss sg13_lv_nmos w=20u l=1u  ad=6.8p as=6.8p pd=40.68u ps=40.68u   ; cascode, legc near vbn
XMNBM legc vbn   vss   vss sg13_lv_nmos w=8u l=10u ng=16   ; sixteen fingers of XMNBD's twenty, 1.28 uA
XMPBD vbp  vbp   vdd   vdd sg13_lv_pmos w=64u l=10u ng=32  ; 32 pmos units, 40 nA each
XCBP  vdd  vbp cap_cmim w=5u l=5u   ; 37 fF against clock kick

* Fold sink gate, eight pmos units into four cascoded nmos units, so the
* fold sink of one nmos unit carries two pmos units' current. Every current
* of the transconductor then comes from vbp and they rise together at
* power-up, so out sees no net current while vbp settles.
XMPF1 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit, eight make 320 nA
XMPF2 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPF3 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPF4 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPF5 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPF6 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPF7 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPF8 fpc  vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit
XMPFC vfn  vcn   fpc   vdd sg13_lv_pmos w=4u l=1u   ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; cascode, the units then see about the tail's drain voltage
XMNFC vfn  vcn   fnc   vss sg13_lv_nmos w=8u l=1u   ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode at XMNC's current density
XMNFD fnc  vfn   vss   vss sg13_lv_nmos w=4u l=20u ng=4   ; four nmos units, diode through its cascode

* ------------------------------------------------------------------------------
* Bias start-up
* ------------------------------------------------------------------------------
* After a ramp vbp sits near vdd through its gate capacitance, and the
* 1.28 uA feed alone takes about a microsecond to pull it down. Until the
* mirror carries a third of its current, rdyb stays high, a kick source of
* a few microamps pulls vbp down with the feed, and the servo is held.
*
* rdyb compares a mirrored copy of four small pmos on vbp with 80 nA taken
* from the reference. The supply ramp couples rdyb upward, to the safe side.
* While rdyb is high, vfn also hangs on vfr, four fold units fed with 320 nA
* from the reference, so the fold sink rises with vbn instead of waiting for
* vbp. Both sides then run the fold units at their final density, and vfn
* does not step when the switch opens.
XMPSS1 rdn  vbp   vdd   vdd sg13_lv_pmos w=1u l=5u   ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; small, unit W/L, 160 nA for four
XMPSS2 rdn  vbp   vdd   vdd sg13_lv_pmos w=1u l=5u   ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; same
XMPSS3 rdn  vbp   vdd   vdd sg13_lv_pmos w=1u l=5u   ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; same
XMPSS4 rdn  vbp   vdd   vdd sg13_lv_pmos w=1u l=5u   ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; same
XMNSD rdn  rdn   vss   vss sg13_lv_nmos w=0.4u l=1.5u ad=0.14p as=0.14p pd=1.48u ps=1.48u   ; short, fast diode
XMNSM rdyb rdn   vss   vss sg13_lv_nmos w=0.6u l=1.5u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; 1.5 times XMNSD, 240 nA when up
XMNPR prn  vbn   vss   vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; one finger of XMNBD, 80 nA
XMPPD prn  prn   vdd   vdd sg13_lv_pmos w=0.3u l=1.5u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; short, fast diode
XMPSP rdyb prn   vdd   vdd sg13_lv_pmos w=0.3u l=1.5u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; pull-up, 80 nA
XCSU  vdd  rdyb cap_cmim w=1.8u l=1.8u   ; 5 fF, rdyb follows the ramp
XMNKW vbp  rdyb  kick  vss sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; kick switch, off in operation
XMNKS kick vbn   vss   vss sg13_lv_nmos w=12u l=2u ng=6   ; kick source, short for a small load on vbn
XMPVR vfr  prn   vdd   vdd sg13_lv_pmos w=1.2u l=1.5u ad=0.41p as=0.41p pd=3.08u ps=3.08u   ; four times XMPSP, 320 nA
XMNVR vfr  vfr   vss   vss sg13_lv_nmos w=4u l=20u ng=4   ; as XMNFD, so vfr sits at vfn's level
XMNFP vfn  rdyb  vfr   vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; vfn on vfr until rdyb falls

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
* Only the qd side of the pair reaches out, folded through a cascode. The
* mirrors carry bias alone, so they are large for matching and their poles do
* not enter the loop. Out balances when the pair splits the tail equally and
* the fold sink takes the tail less the output source.
XMPT1 tail vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit, tail 80 nA with XMPT2
XMPT2 tail vbp   vdd   vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit

XMPA  fold sensp tail  vdd sg13_lv_pmos w=1u l=10u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; qd side, 1 mV sigma for the pair
XMPB  foldb sensn tail vdd sg13_lv_pmos w=1u l=10u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; complement side, current dumped

XMNF  fold vfn   vss  vss sg13_lv_nmos w=1u l=20u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; nmos unit, fold sink 80 nA
XMNFB foldb vfn  vss  vss sg13_lv_nmos w=1u l=20u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMNF, so both pair drains sit alike
XMNCB2 vdd vcn   foldb  vss sg13_lv_nmos w=1u l=1u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMNC
XMNC  casc vcn   fold   vss sg13_lv_nmos w=1u l=1u  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; cascode
XMNDE out  act   dnsw   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens while the detector holds
XMNDS dnsw loo   casc   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens at the lower limit

XMPUS upsrc hio  vdd   vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens at the upper limit
XMPU  upsw  vbp  upsrc vdd sg13_lv_pmos w=2u l=10u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pmos unit, 40 nA into out
XMPUE out   actb upsw  vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens while the detector holds

* While the servo is held, out and the integrator are tied to trip, so the
* servo starts from zero correction, and act parks the delay element's
* coupling network on trip through its string tap, so that network carries no
* current into out and settles in about 0.15 us. Both gates are driven fully
* off while the servo runs, so they leak nothing into the integrator. Each
* switch pair is about 60 kOhm at slow_cold, so a correction wound up before
* a stop of the input is gone within a microsecond of hold; the first pairs,
* a fifth as wide, left 12 mV after 2.5 us.
XMNRO out   actb trip  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; reset to trip
XMPRO out   act  trip  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; reset to trip, pmos half
XMNRH hold  actb trip  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; reset to trip
XMPRH hold  act  trip  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; reset to trip, pmos half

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
* Two beat nodes, one recharged while sq is high and one while it is low,
* each drained by a mirror leg. A sq stuck at either level lets one of them
* fall within about 100 ns (about 0.2 us at slow_cold), which raises missing.
* missing holds the servo at once and empties the slow release node, so every
* start and every return of the input waits 35 to 50 cycles over the corners:
* the squarer's own coupling settles after a supply ramp within that count,
* and the parked coupling network of the delay element long before it. With
* half the count the servo started at slow_hot while the duty of sq was still
* rising, and the output took 5.43 us to settle (failure note 5.15).
XMNCI clockb clock vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum, light load on sq
XMPCI clockb clock vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; twice the nmos

XMPBH beath  clockb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; recharges while sq is high
XCBH  beath  vss cap_cmim w=5u l=5u     ; 37 fF
XMNBH beath  vbn    vss vss sg13_lv_nmos w=0.3u l=2u  ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; 240 nA, to mid-rail in about 100 ns
XMPBL beatl  clock  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; recharges while sq is low
XCBL  beatl  vss cap_cmim w=5u l=5u     ; 37 fF
XMNBL beatl  vbn    vss vss sg13_lv_nmos w=0.3u l=2u  ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; as XMNBH

* missing is the NAND of the two beats.
XMNM1 missing beath nm1  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; series pair
XMNM2 nm1     beatl vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; series pair
XMPM1 missing beath vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; minimum
XMPM2 missing beatl vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; minimum

* Slow release. Each clock cycle moves the pump capacitor's charge from vdd
* onto active, and a mirror leg drains it.
XMPP1 pump   clock  vdd    vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; charges the pump while sq is low
XMPP2 active clockb pump   vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; shares it onto active while sq is high
XCP   pump   vss cap_cmim w=5u l=5u     ; 37 fF, about 55 cycles of pump time constant on active
XCA1  active vss cap_cmim w=18.2u l=18.2u   ; 0.5 pF, four make 2 pF
XCA2  active vss cap_cmim w=18.2u l=18.2u   ; same unit
XCA3  active vss cap_cmim w=18.2u l=18.2u   ; same unit
XCA4  active vss cap_cmim w=18.2u l=18.2u   ; same unit
XMNAL active vbn  vss vss sg13_lv_nmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; 12 nA leak, missing does the fast reset
XMNAR active missing vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; empties active while an edge is missing

* Slow input, so the first inverter is long and weak.
XMNA1 activeb active vss vss sg13_lv_nmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; weak, slow input
XMPA1 activeb active vdd vdd sg13_lv_pmos w=0.3u  l=1u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; weak, slow input

* act is the NOR of activeb, missing and rdyb: the servo runs only with its
* bias up, edges arriving and the release count done. act also leaves the
* servo as the delay element's park input.
XMNG1 act  activeb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum
XMNG2 act  missing vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum
XMNG3 act  rdyb    vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum
XMPG1 ng1  activeb vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; three in series
XMPG2 ng2  missing ng1 vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; three in series
XMPG3 act  rdyb    ng2 vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   ; three in series
XMNA2 actb act vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum
XMPA2 actb act vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   ; minimum

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWSNSP sensp vss 2f
CWSNSN sensn vss 2f
CWFOLD fold  vss 1f
CWOUT  out   vss 2f
.ends dbl_servo
