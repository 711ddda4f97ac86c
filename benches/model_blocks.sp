* ==================================================================================================
* model_blocks.sp    Block runs for the model, one temperature
* ==================================================================================================
* The model bench puts the corner's header and cells above this deck and fills each marked value
* from the whole filter's operating point at the same temperature (F10).
.include cells/dalgem.sp
.include cells/trim_reset.sp
.include benches/next_stage.sp

* --- supplies and node CMs ------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}
vcmi   cmi   0  @CMIN@                                ; input CM
vcm1   cm1   0  @CM1@                                 ; v1 CM
vcm2   cm2   0  @CM2@                                 ; vout CM
vvcm   vcm   0  @VCM@                                 ; VCM pin
vfb1   fb1   0  @FB1@                                 ; VCMFB1
vfb2   fb2   0  @FB2@                                 ; VCMFB2

* --- bias: cgm_ref and the benches' monitor -------------------------------------------------------
xbias  vdd   0  vbn vbp  t0 t1 t2 t3 t4 t5  cgm_ref
xt     t0 t1 t2 t3 t4 t5  vdd 0  trim_reset           ; reset code
vmon   nmon  0  0.6                                   ; drain at 0.6 V, as benches/fixture.sp
xmon   nmon  vbn 0 0  sg13_lv_nmos w=16u l=4u         ; one tail unit, Iu

* --- two-port probes, differential: ai, ao volts a side -------------------------------------------
.subckt ytwo CMI CMO FB VBN VBP VDD ai=0 ao=0
vip    ip    CMI  dc 0 ac {ai}                        ; inputs
vin    in    CMI  dc 0 ac {ai} 180
vop    op    CMO  dc 0 ac {ao}                        ; outputs
von    on    CMO  dc 0 ac {ao} 180
x      ip in op on FB VBN VBP tl VDD 0  gm_cell
.ends ytwo

.subckt ysense1 CMO VCM VBN VDD                       ; cmfb1: sense, three amplifier units
vop    op    CMO  dc 0 ac 0.5
von    on    CMO  dc 0 ac 0.5 180
xs     op on cm 0  cm_sense
xa     cm VCM fb VBN VDD 0  cm_amp
xb     cm VCM fb VBN VDD 0  cm_amp
xc     cm VCM fb VBN VDD 0  cm_amp
.ends ysense1

.subckt ysense2 CMO VCM VBN VDD                       ; cmfb2: sense, one amplifier unit
vop    op    CMO  dc 0 ac 0.5
von    on    CMO  dc 0 ac 0.5 180
xs     op on cm 0  cm_sense
xa     cm VCM fb VBN VDD 0  cm_amp
.ends ysense2

.subckt yload CMO VCM VBN VBP VDD
vop    op    CMO  dc 0 ac 0.5
von    on    CMO  dc 0 ac 0.5 180
x      op on VCM VBN VBP VDD 0  next_stage
.ends yload

* --- the four cells, each at its node CMs ---------------------------------------------------------
*      in    out   vcmfb                 inputs driven, outputs held: Gm, input admittance
xf1    cmi   cm1   fb1   vbn vbp vdd  ytwo ai=0.5       ; gm1: input -> v1
xf2    cm1   cm2   fb2   vbn vbp vdd  ytwo ai=0.5       ; gm2: v1 -> vout
xf3    cm2   cm1   fb1   vbn vbp vdd  ytwo ai=0.5       ; gm3: vout -> v1
xf4    cm1   cm1   fb1   vbn vbp vdd  ytwo ai=0.5       ; gm4: v1 -> v1
*                                        outputs driven, inputs held: output admittance
xo1    cmi   cm1   fb1   vbn vbp vdd  ytwo ao=0.5
xo2    cm1   cm2   fb2   vbn vbp vdd  ytwo ao=0.5
xo3    cm2   cm1   fb1   vbn vbp vdd  ytwo ao=0.5
xo4    cm1   cm1   fb1   vbn vbp vdd  ytwo ao=0.5

* --- node passives, sense and load ----------------------------------------------------------------
@PASSIVES@
vpa1p  pa1p  0  dc @CM1@ ac 0.5                       ; v1 driven differentially
vpa1n  pa1n  0  dc @CM1@ ac 0.5 180
vpa2p  pa2p  0  dc @CM2@                              ; vout held
vpa2n  pa2n  0  dc @CM2@
xpa    pa1p  pa1n  pa2p  pa2n  0  node_pass
vpb1p  pb1p  0  dc @CM1@                              ; v1 held
vpb1n  pb1n  0  dc @CM1@
vpb2p  pb2p  0  dc @CM2@ ac 0.5                       ; vout driven differentially
vpb2n  pb2n  0  dc @CM2@ ac 0.5 180
xpb    pb1p  pb1n  pb2p  pb2n  0  node_pass
xs1    cm1   vcm  vbn vdd  ysense1                    ; cmfb1 on v1
xs2    cm2   vcm  vbn vdd  ysense2                    ; cmfb2 on vout
xl     cm2   vcm  vbn vbp vddl  yload                   ; next stage on vout

* --- one cell for noise and the cubic term: gm1's CMs ---------------------------------------------
vnd    nd    0  dc 0 ac 1
esp    sp    cmi  nd 0   0.5
esn    sn    cmi  nd 0  -0.5
vsp    oxp   cm1  0                                   ; ammeters
vsn    oxn   cm1  0
xn     sp sn oxp oxn fb1 vbn vbp tln vdd 0  gm_cell
hn     no    0  poly(2) vsp vsn 0 1k -1k              ; 1 kohm on (i_p - i_n), noiseless

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option temp=@TEMP@
op
let iu = -i(vmon)
let vsu = v(xbias.sug) - v(xbias.sus)
let vbn = v(vbn)
let vbp = v(vbp)
wrdata blocks_op.txt iu vsu vbn vbp
ac lin 1 @FFIT@ @FFIT@
let gm1 = i(v.xf1.vop) - i(v.xf1.von)
let gm2 = i(v.xf2.vop) - i(v.xf2.von)
let gm3 = i(v.xf3.vop) - i(v.xf3.von)
let gm4 = i(v.xf4.vop) - i(v.xf4.von)
let yi1 = i(v.xf1.vin) - i(v.xf1.vip)
let yi2 = i(v.xf2.vin) - i(v.xf2.vip)
let yi3 = i(v.xf3.vin) - i(v.xf3.vip)
let yi4 = i(v.xf4.vin) - i(v.xf4.vip)
let yo1 = i(v.xo1.von) - i(v.xo1.vop)
let yo2 = i(v.xo2.von) - i(v.xo2.vop)
let yo3 = i(v.xo3.von) - i(v.xo3.vop)
let yo4 = i(v.xo4.von) - i(v.xo4.vop)
let yp1 = i(vpa1n) - i(vpa1p)
let yp2 = i(vpb2n) - i(vpb2p)
let ys1 = i(v.xs1.von) - i(v.xs1.vop)
let ys2 = i(v.xs2.von) - i(v.xs2.vop)
let yl = i(v.xl.von) - i(v.xl.vop)
wrdata blocks_ac.txt gm1 gm2 gm3 gm4 yi1 yi2 yi3 yi4 yo1 yo2 yo3 yo4 yp1 yp2 ys1 ys2 yl
noise v(no) vnd dec 50 10k 10meg
setplot previous
wrdata blocks_noise.txt inoise_spectrum
dc vnd -0.2 0.2 2m
let idiff = i(vsp) - i(vsn)
wrdata blocks_dc.txt idiff
.endc
.end
