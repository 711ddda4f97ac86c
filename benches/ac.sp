* ==================================================================================================
* ac.sp    Differential -3 dB cutoff of the filter (fc_mhz)
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- source, filter, load -------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1
xs     vin   vcm  inp inn  driver                     ; around the VCM pin
xd     inp   inn  outp outn  vcm vdd 0  dalgem
xl     outp  outn  vcm xd.vbn xd.vbp  vddl 0  next_stage

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V
xmon   nmon  xd.vbn 0 0  sg13_lv_nmos w=16u l=4u      ; one tail unit, Iu

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* live bias (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
* response
ac dec 100 10k 100meg
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
.end
