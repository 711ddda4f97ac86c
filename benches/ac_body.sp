* ==================================================================================================
* ac_body.sp    Differential response at the code in place
* ==================================================================================================

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* live bias (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata live.txt imon vsu
* response
ac dec 100 10k 100meg
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
