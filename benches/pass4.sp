* ==================================================================================================
* pass4.sp    Passband and stopband at the searched code
* ==================================================================================================
.include benches/top4s.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1

* --- analysis -------------------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
* live bias at the corner (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
wrdata live.txt imon vsu
* response at the trim condition, then over temperature and supply, the bias live at each
foreach t 27 -40 85
  option temp=$t
  foreach v 1.2 1.08 1.32
    alter vdd dc=$v
    alter vddl dc=$v
    op
    let imon = -i(vmon)
    let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
    wrdata pass_live_t{$t}_v{$v}.txt imon vsu
    ac dec 100 10k 100meg
    let h = v(outp) - v(outn)
    wrdata pass_t{$t}_v{$v}.txt h
  end
end
.endc
.end
