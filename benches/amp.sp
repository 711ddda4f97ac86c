* ==================================================================================================
* amp.sp    Common-mode amplifier unit alone: offset from ideal bias
* ==================================================================================================

* --- supply and ideal bias: Iu into a tail-unit diode ---------------------------------------------
vdd    vdd   0  {vdd}
ibn    vdd   vbn  dc 4u                               ; Iu, typical
xbn    vbn   vbn 0 0  sg13_lv_nmos w=16u l=4u         ; tail unit, diode

* --- inputs: VCM and the sensed CM, both at 0.65 V ------------------------------------------------
vvcm   vcm   0  dc 0.65
vin    cm    0  dc 0.65 ac 1

* --- unit under test, loaded as in gm2: two CM load units, drains at VCM -------------------------
xa     cm vcm fb vbn vdd 0  cm_amp
xl     dl    fb  vdd vdd  sg13_lv_pmos w=16u l=2u m=2 ; two load units on VCMFB
vl     dl    0  dc 0.65                               ; ammeter, drains at VCM

* --- analysis -------------------------------------------------------------------------------------
* Offset: the CM at which the loads carry 2 Iu, less VCM. Gain and bandwidth: CM to VCMFB.
.control
set num_threads=1
op
let il_ua = i(vl) * 1e6
let tc_v = v(xa.tc)
echo "il_ua = $&il_ua"
echo "tail_vds_v = $&tc_v"
dc vin 0.55 0.75 0.25m
meas dc cmx when i(vl)=8e-6
let off = (cmx - 0.65) * 1e3
let offset_mv = abs(off)
echo "offset_signed_mv = $&off"
echo "offset_mv = $&offset_mv"
ac dec 40 1k 1g
meas ac g0 find vdb(fb) at=1k
meas ac gm find i(vl) at=1k
let gain_db = g0
let gm_us = abs(gm) * 1e6
meas ac f3 when vdb(fb)=g0-3
let f3db_mhz = f3 / 1e6
echo "gain_db = $&gain_db"
echo "gm_us = $&gm_us"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
