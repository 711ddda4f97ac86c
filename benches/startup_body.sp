* ==================================================================================================
* startup_body.sp    Supply ramps and a kicked run, bias current
* ==================================================================================================

.param tramp=1u ikick=0

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 {tramp} {vdd})
vddl   vddl  0  pwl(0 0 {tramp} {vdd})                ; next stage's own, same ramp

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0

* --- kick into M1's diode node --------------------------------------------------------------------
ikick  0     xd.xo.xbias.n1  pulse(0 {ikick} 2u 10n 10n 0.5u 1) ; 20 uA, third run only

* --- analysis -------------------------------------------------------------------------------------
* KLU: with the register's cells in the deck, SPARSE factored hd3 at slow_cold 55 times slower.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Every run starts from all nodes at 0 V (uic): a dead or latched reference reads as a large error.
* run 1: 1 us ramp
tran 10n 8u 0 20n uic
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata ramp1us.txt imon vsu
* run 2: 100 us ramp
alterparam tramp=100u
reset
tran 10n 108u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata ramp100us.txt imon vsu
* run 3: kicked live, 200 us settling
alterparam tramp=1u
alterparam ikick=20u
reset
* 50 ns steps at most: at 100 ns this run stopped on a too-small step 0.37 us into the ramp at
* slow_cold, 1.2 V, with the register's cells in the deck (SPARSE or KLU alike), not without them.
tran 10n 203u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata kicked.txt imon vsu
.endc
