* ==================================================================================================
* bq.sp    Biquad core alone: gain and phase, ideal bias
* ==================================================================================================

* --- supply and bias: Iu from ideal sources -------------------------------------------------------
vdd    vdd   0  {vdd}
ibn    vdd   vbn  4u                                  ; Iu, design value
xbn    vbn   vbn  0   0    sg13_lv_nmos w=16u l=4u    ; tail unit diode
ibp    vbp   0    4u
xbp    vbp   vbp  vdd vdd  sg13_lv_pmos w=16u l=2u    ; load unit diode

* --- common mode: M1 density plus 0.25 V of tail drain --------------------------------------------
irep   vdd   vcm  4u                                  ; Iu into one pair unit
xrep   vcm   vcm  srep 0   sg13_lv_nmos w=1.5u l=2u   ; pair unit, Iu: the pair's density
vrep   srep  0    0.25                                ; tail drain, above its knee

* --- ideal CM loops: VCMFB above VBP by 100 x the node's CM error, inside the rails ---------------
* Hazard: unclamped, the operating point settles with VCMFB near 50 V, the loads held off.
bcm1   fb1   0    v = max(0, min(v(vdd), v(vbp) + 100 * ((v(v1p) + v(v1n)) / 2 - v(vcm))))
bcm2   fb2   0    v = max(0, min(v(vdd), v(vbp) + 100 * ((v(outp) + v(outn)) / 2 - v(vcm))))

* --- core under test: inputs from ideal sources at VCM --------------------------------------------
eip    inp   vcm  vin 0   0.5
ein    inn   vcm  vin 0  -0.5
vin    vin   0    dc 0 ac 1
xdut   inp inn outp outn v1p v1n fb1 fb2 vbn vbp t1 t2 t3 t4 vdd 0  biquad

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
op
let cm_err_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
ac dec 200 10k 100meg
let h = v(outp) - v(outn)
let mag = db(h)
let ph = 180 / pi * cph(h)
meas ac g0 find mag at=10k
let g3 = g0 - 3
meas ac fc when mag=g3 fall=1
meas ac ph_fc find ph at=fc
if (g0 > -100) & (fc > 0)
  let fc_mhz = fc / 1e6
  echo "dc_gain_db = $&g0"
  echo "fc_mhz = $&fc_mhz"
  echo "phase_fc_deg = $&ph_fc"
end
echo "cm_err_mv = $&op1.cm_err_mv"
.endc
.end
