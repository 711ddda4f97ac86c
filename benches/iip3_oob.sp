* ==================================================================================================
* iip3_oob.sp    Out-of-band IIP3, tones at 11 and 18 MHz
* ==================================================================================================
.include benches/top4s.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input: two tones of equal size in series, sized per level ------------------------------------
vt1    vin   vt    dc 0 ac 1 sin(0 0.01 11meg)        ; tone 1, and the AC source
vt2    vt    0     dc 0 ac 0 sin(0 0.01 18meg)        ; tone 2

* --- analysis -------------------------------------------------------------------------------------
* As hd3: gear, tight reltol, KLU, 1 Tohm shunts for the operating point.
.option method=gear reltol=1e-5 klu rshunt=1e12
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
* gain at the IM3 and at both tones: 4, 11, 18 MHz
ac lin 3 4meg 18meg
let h = v(outp) - v(outn)
wrdata iip3_gain.txt h
* two levels 6 dB apart, each tone's peak in dBVp differential
* 1 MHz grid: 2 us settled, then 2 us on whole periods of every tone and of the IM3
foreach p -30 -24
  let a = 10^($p / 20)
  alter @vt1[sin] = [ 0 $&a 11meg ]
  alter @vt2[sin] = [ 0 $&a 18meg ]
  tran 1n 4u 2u 1n
  let imon = -i(vmon)
  let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
  wrdata iip3_live_p{$p}.txt imon vsu
  linearize v(vin) v(outp) v(outn)
  let vid = v(vin)
  let vod = v(outp) - v(outn)
  wrdata iip3_p{$p}.txt vid vod
end
.endc
.end
