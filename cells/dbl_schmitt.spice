* ==============================================================================
* dbl_schmitt.spice    Schmitt trigger with 3-bit trim on each threshold
* ==============================================================================

.subckt dbl_schmitt in out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 vdd vss

* ------------------------------------------------------------------------------
* Input stacks
* ------------------------------------------------------------------------------
XMP1  stack_p  in  vdd      vdd  sg13_lv_pmos  w=2u    l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; sets the lower threshold against the pmos bank
XMP2  core     in  stack_p  vdd  sg13_lv_pmos  w=2u    l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; same as XMP1
XMN2  core     in  stack_n  vss  sg13_lv_nmos  w=0.5u  l=0.5u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; sets the upper threshold against the nmos bank
XMN1  stack_n  in  vss      vss  sg13_lv_nmos  w=0.5u  l=0.5u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; same as XMN2
Ccore  core  vss  2f   ; wire to both banks and the buffer

* ------------------------------------------------------------------------------
* Upper threshold, thr_hi
* ------------------------------------------------------------------------------
* Each switch sits on the low side of its branch, so every code bit drives an
* nmos gate directly and no complement is needed.
XMN3   vdd         core     stack_n     vss  sg13_lv_nmos  w=0.15u  l=0.6u         ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u   ; base, upper threshold 0.67 V at code 0, 0.83 V at code 7
XMN40  vdd         core     branch_hi0  vss  sg13_lv_nmos  w=0.15u  l=0.5u         ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u   ; unit, weight 1
XMN41  vdd         core     branch_hi1  vss  sg13_lv_nmos  w=0.3u   l=0.5u   ng=2  ad=0.057p  as=0.102p  pd=1.06u  ps=1.96u   ; two units
XMN42  vdd         core     branch_hi2  vss  sg13_lv_nmos  w=0.6u   l=0.5u   ng=4  ad=0.114p  as=0.159p  pd=2.12u  ps=3.02u   ; four units
XMN50  branch_hi0  thr_hi0  stack_n     vss  sg13_lv_nmos  w=0.3u   l=0.13u        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u   ; switch, twice the unit width
XMN51  branch_hi1  thr_hi1  stack_n     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=2  ad=0.114p  as=0.204p  pd=1.36u  ps=2.56u   ; switch, scaled with its branch
XMN52  branch_hi2  thr_hi2  stack_n     vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=4  ad=0.228p  as=0.318p  pd=2.72u  ps=3.92u   ; switch, scaled with its branch

* ------------------------------------------------------------------------------
* Lower threshold, thr_lo
* ------------------------------------------------------------------------------
XMP3   vss         core     stack_p  vdd  sg13_lv_pmos  w=1.2u  l=0.3u         ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u   ; base, lower threshold 0.39 V at code 0, 0.27 V at code 7
XMP40  branch_lo0  core     stack_p  vdd  sg13_lv_pmos  w=0.6u  l=0.3u         ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   ; unit, weight 1
XMP41  branch_lo1  core     stack_p  vdd  sg13_lv_pmos  w=1.2u  l=0.3u   ng=2  ad=0.228p  as=0.408p  pd=1.96u  ps=3.76u   ; two units
XMP42  branch_lo2  core     stack_p  vdd  sg13_lv_pmos  w=2.4u  l=0.3u   ng=4  ad=0.456p  as=0.636p  pd=3.92u  ps=5.72u   ; four units
XMN60  branch_lo0  thr_lo0  vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u   ; switch, twice the unit width
XMN61  branch_lo1  thr_lo1  vss      vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=2  ad=0.114p  as=0.204p  pd=1.36u  ps=2.56u   ; switch, scaled with its branch
XMN62  branch_lo2  thr_lo2  vss      vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=4  ad=0.228p  as=0.318p  pd=2.72u  ps=3.92u   ; switch, scaled with its branch

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
XMN7  buffer  core    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u   ; small, keeps the load off the core
XMP7  buffer  core    vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   ; small, keeps the load off the core
XMN8  out     buffer  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   ; 0.2 ns edges into about 40 fF
XMP8  out     buffer  vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   ; 0.2 ns edges into about 40 fF

.ends dbl_schmitt
