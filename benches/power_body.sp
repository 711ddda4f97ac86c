* ==================================================================================================
* power_body.sp    Supply current in a settled transient
* ==================================================================================================

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 1u {vdd})
vddl   vddl  0  pwl(0 0 1u {vdd})                     ; next stage's own: not counted

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0                                  ; quiet, at VCM

* --- analysis -------------------------------------------------------------------------------------
* KLU: with the register's cells in the deck, SPARSE factored hd3 at slow_cold 55 times slower.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Never from op: a failed operating point leaves the bias where it fell.
tran 10n 50u 0 50n uic
let idd = -i(vdd)
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
let vsup = v(vdd)
wrdata power.txt idd imon vsu vsup
.endc
