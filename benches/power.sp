* ==================================================================================================
* power.sp    Filter supply power in a settled transient (p_uw)
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 1u {vdd})
vddl   vddl  0  pwl(0 0 1u {vdd})                     ; next stage's own: not counted

* --- source, filter, load -------------------------------------------------------------------------
vin    vin   0  dc 0                                  ; quiet, at VCM
xs     vin   vcm  inp inn  driver
xd     inp   inn  outp outn  vcm vdd 0  dalgem
xl     outp  outn  vcm xd.vbn xd.vbp  vddl 0  next_stage

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; own source: not counted
xmon   nmon  xd.vbn 0 0  sg13_lv_nmos w=16u l=4u      ; one tail unit, Iu

* --- analysis -------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Never from op: a failed operating point leaves the bias where it fell.
tran 10n 50u 0 50n uic
let idd = -i(vdd)
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
let vsup = v(vdd)
wrdata power.txt idd imon vsu vsup
.endc
.end
