* ==================================================================================================
* core.sp    Bias core alone: reference current after a supply ramp
* ==================================================================================================

.include cells/trim_reset.sp

* --- supply: 1 us ramp from zero ------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 1u {vdd})

* --- core under test ------------------------------------------------------------------------------
xbias  vdd   0  vbn vbp  t0 t1 t2 t3 t4 t5  cgm_ref
xt     t0 t1 t2 t3 t4 t5  vdd 0  trim_reset           ; reset code, tie cells

* --- monitor: one tail unit on VBN, drain at V(VBN) like the diode xmbn ---------------------------
emon   nmon  0    vbn  0  1                           ; drain follows VBN
vmon   nmon  nmi  0                                   ; ammeter
xmon   nmi   vbn  0 0  sg13_lv_nmos w=16u l=4u        ; tail unit, Iu

* --- analysis: mean over 30 to 40 us --------------------------------------------------------------
* Transient from zero (uic), never op: a failed operating point can leave the loop dead.
.control
set num_threads=1
tran 20n 40u 0 100n uic
meas tran imon avg i(vmon) from=30u to=40u
let iu_ua = imon * 1e6
echo "iu_ua = $&iu_ua"
.endc
.end
