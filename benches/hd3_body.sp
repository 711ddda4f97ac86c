* ==================================================================================================
* hd3_body.sp    Third harmonic at 100 mVpp out, code in place
* ==================================================================================================

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input: amplitude set from the AC gain --------------------------------------------------------
vin    vin   0  dc 0 ac 1 sin(0 0.01 1meg)

* --- analysis -------------------------------------------------------------------------------------
* KLU: with the register's cells in the deck, SPARSE factored hd3 at slow_cold 55 times slower.
* rshunt: 1 Tohm on every node; without it the operating point failed at slow_cold, 1.2 V (run K).
.option method=gear reltol=1e-5 klu rshunt=1e12
* No reset or alterparam here: reset re-reads the circuit and drops a searched code's alters.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* live bias (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata live.txt imon vsu
* input for 50 mV peak out
ac lin 1 1meg 1meg
let g = mag(v(outp) - v(outn))
let a = 0.05 / g
alter @vin[sin] = [ 0 $&a 1meg ]
* 8 periods, 1 ns steps (coherent record)
tran 1n 8u 0 1n
* The transient solves its own operating point: check the bias live at its end.
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata hd3_live.txt imon vsu
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
