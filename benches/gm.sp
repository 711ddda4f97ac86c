* ==================================================================================================
* gm.sp    One gm_cell alone: Gm and output conductance
* ==================================================================================================

* --- supply and bias: Iu from ideal sources -------------------------------------------------------
vdd    vdd   0  {vdd}
ibn    vdd   vbn  4u                                  ; Iu, design value
xbn    vbn   vbn  0   0    sg13_lv_nmos w=16u l=4u    ; tail unit diode
ibp    vbp   0    4u
xbp    vbp   vbp  vdd vdd  sg13_lv_pmos w=16u l=2u    ; load unit diode

* --- common mode: M1 density plus 0.25 V of tail drain --------------------------------------------
irep   vdd   cm   4u                                  ; Iu into one pair unit
xrep   cm    cm   srep 0   sg13_lv_nmos w=1.5u l=2u   ; pair unit, Iu: the pair's density
vrep   srep  0    0.25                                ; tail drain, above its knee

* --- cell under test: outputs held at the input CM ------------------------------------------------
eip    ip    cm   vd  0   0.5
ein    in    cm   vd  0  -0.5
vd     vd    0    dc 0 ac 1                           ; differential input
vop    op    cm   dc 0 ac 0                           ; ammeters; output drive for go
von    on    cm   dc 0 ac 0 180
xdut   ip in op on  vbp vbn vbp tail  vdd 0  gm_cell  ; VCMFB on VBP: CM loads at their bias

* --- analysis: Gm with the outputs held, then go with the inputs held -----------------------------
.control
set num_threads=1
op
let vtail = v(tail)
ac lin 1 1meg 1meg
let gm_us = real(i(vop) - i(von)) * 1e6
echo "gm_us = $&gm_us"
alter vd acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
ac lin 1 1meg 1meg
let go_us = real(i(von) - i(vop)) * 1e6
let gain = ac1.gm_us / go_us
echo "go_us = $&go_us"
echo "gain = $&gain"
echo "tail_v = $&op1.vtail"
.endc
.end
