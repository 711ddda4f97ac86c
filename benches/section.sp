* ==================================================================================================
* section.sp    Section benches' body: ideal bias, ideal CM loops
* ==================================================================================================
* Included by a section's deck, which sets wire_um and places xdut.
.include cells/cm_sense.sp
.include benches/next_stage.sp
.param cw3 = 0.183f                                   ; Metal3, fF/um, as the top cell

* --- supply and bias: Iu from ideal sources -------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own
ibn    vdd   vbn  4u                                  ; Iu, design value
xbn    vbn   vbn  0   0    sg13_lv_nmos w=16u l=4u    ; tail unit diode
ibp    vbp   0    4u
xbp    vbp   vbp  vdd vdd  sg13_lv_pmos w=16u l=2u    ; load unit diode

* --- common mode: M1 density plus 0.25 V of tail drain --------------------------------------------
irep   vdd   vcm  4u                                  ; Iu into one pair unit
xrep   vcm   vcm  srep 0   sg13_lv_nmos w=1.5u l=2u   ; pair unit, Iu: the pair's density
vrep   srep  0    0.25                                ; tail drain, above its knee

* --- CM sense on both nodes, as in the top; ideal loops from their CM nodes -----------------------
xs1    v1p   v1n  cm1  0   cm_sense
xs2    outp  outn cm2  0   cm_sense
cwv1p  v1p   0    {40*cw3}                            ; 40 um, section edge to its v1 sense
cwv1n  v1n   0    {40*cw3}
* Hazard: unclamped, the operating point settles with VCMFB near 50 V, the loads held off.
bcm1   fb1   0    v = max(0, min(v(vdd), v(vbp) + 100 * (v(cm1) - v(vcm))))
bcm2   fb2   0    v = max(0, min(v(vdd), v(vbp) + 100 * (v(cm2) - v(vcm))))

* --- inputs from ideal sources at VCM; the following input and its wire as load -------------------
eip    inp   vcm  vin 0   0.5
ein    inn   vcm  vin 0  -0.5
vin    vin   0    dc 0 ac 1
xl     outp  outn vcm vbn vbp vddl 0  next_stage wire={wire_um}

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
op
let cm1_err_mv = (v(cm1) - v(vcm)) * 1e3
let cm2_err_mv = (v(cm2) - v(vcm)) * 1e3
ac dec 400 10k 100meg
let h = v(outp) - v(outn)
let mag = db(h)
let reh = real(h)
let imh = imag(h)
meas ac g0 find mag at=10k
meas ac h0 find reh at=10k
meas ac f0 when reh=0 cross=1
meas ac im0 find imh at=f0
let g3 = g0 - 3
meas ac fc when mag=g3 fall=1
meas ac gpk max mag
* Q from H(f0) = -j Q H(0): signed, so right-half-plane poles read negative.
let q = -im0 / h0
let f0_mhz = f0 / 1e6
let fc_mhz = fc / 1e6
let peak_db = gpk - g0
echo "dc_gain_db = $&g0"
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
echo "fc_mhz = $&fc_mhz"
echo "peak_db = $&peak_db"
echo "cm1_err_mv = $&op1.cm1_err_mv"
echo "cm2_err_mv = $&op1.cm2_err_mv"
.endc
