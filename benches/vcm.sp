* ==================================================================================================
* vcm.sp    vcm_gen alone: VCM over the pair's floor, ideal bias
* ==================================================================================================

* --- supply, VBN: ideal Iu into a tail unit -------------------------------------------------------
vdd    vdd   0  {vdd}
ib     vdd   vbn  4u                                  ; Iu at typ, ideal
xb     vbn   vbn  0 0  sg13_lv_nmos w=16u l=4u mm_ok=0 ; tail unit diode, no mismatch

* --- under test -----------------------------------------------------------------------------------
xv     vcm   vbn  vdd 0  vcm_gen

* --- a transconductor's input pair at VCM, on its four tail units --------------------------------
ed     nd    0    vcm 0  1                            ; drains at VCM, as the node CMs
xpa    nd    vcm  tail 0  sg13_lv_nmos w=1.5u l=2u m=2  ; gm_cell's pair: two units a side
xpb    nd    vcm  tail 0  sg13_lv_nmos w=1.5u l=2u m=2
xt     tail  vbn  0 0  sg13_lv_nmos w=16u l=4u m=4

* --- tail knee: one tail unit's drain swept -------------------------------------------------------
vsw    nsw   0  dc 0.5
xrt    nsw   vbn  0 0  sg13_lv_nmos w=16u l=4u

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vcm = v(vcm)
let tail = v(tail)
let vbn = v(vbn)
wrdata live.txt vcm tail vbn
dc vsw 0.01 0.6 0.0025
let it = i(vsw)
wrdata sat.txt it
.endc
.end
