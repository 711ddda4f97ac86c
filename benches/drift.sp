* ==================================================================================================
* drift.sp    Cutoff drift over -40 to 85 C (fc_drift_pct)
* ==================================================================================================
.include benches/top.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1

* --- temperature witness (R12) --------------------------------------------------------------------
irh    0     nrh  1u
xrh    nrh   0 0  rhigh w=1u l=10u                    ; bare rhigh, 10 squares

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach t -40 -15 27 55 85
  option temp=$t
  op
  let imon = -i(vmon)
  let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
  let vrh = v(nrh)
  wrdata live_{$t}.txt imon vsu vrh
  ac dec 100 10k 100meg
  let h = v(outp) - v(outn)
  wrdata ac_{$t}.txt h
end
.endc
.end
