* ==================================================================================================
* model_filter.sp    Whole filter for the model bench
* ==================================================================================================
* The model bench puts the corner's header and cells above this deck.
.include benches/top.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1

* --- analysis: node CMs and response at each temperature, noise at 85 C ---------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach t -40 -15 27 55 85
  option temp=$t
  op
  let imon = -i(vmon)
  let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
  let cmin = (v(inp) + v(inn)) / 2
  let cm1 = (v(xd.xo.v1p) + v(xd.xo.v1n)) / 2
  let cm2 = (v(outp) + v(outn)) / 2
  let vcm = v(vcm)
  let fb1 = v(xd.vcmfb1)
  let fb2 = v(xd.vcmfb2)
  wrdata filter_op_{$t}.txt imon vsu cmin cm1 cm2 vcm fb1 fb2
  ac dec 100 10k 100meg
  let h = v(outp) - v(outn)
  wrdata filter_ac_{$t}.txt h
end
option temp=85
noise v(outp,outn) vin dec 50 10k 10meg
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
