* ==================================================================================================
* ibias.sp    Bias current against a slow supply sweep
* ==================================================================================================
.include benches/top.sp

* --- supplies: corner, 1.2 V reference, 1.08 V, 1.32 V --------------------------------------------
* 20 mV/us at most: far slower than the bias loop.
vdd    vdd   0  pwl(0 0 1u {vdd} 20u {vdd} 26u 1.2 30u 1.2 42u 1.08 46u 1.08 70u 1.32 74u 1.32)
vddl   vddl  0  pwl(0 0 1u {vdd} 20u {vdd} 26u 1.2 30u 1.2 42u 1.08 46u 1.08 70u 1.32 74u 1.32)

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0

* --- analysis -------------------------------------------------------------------------------------
* KLU: with the register's cells in the deck, SPARSE factored hd3 at slow_cold 55 times slower.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 74u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
let vsup = v(vdd)
wrdata ibias.txt imon vsu vsup
.endc
.end
