* ==================================================================================================
* window4.sp    Common-mode window at four node CMs, searched code
* ==================================================================================================
.include benches/top4s.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1                           ; the search's AC runs read it

* Hazard: SPARSE lost the DC sweep's first point in one mismatch sample of dalgem's window deck
* (ss, res/cap bcs, -40 C) where op had converged; KLU converges there.
.option klu

* --- saturation replicas: drains swept from one source --------------------------------------------
* Knee of saturation: the drain voltage above which gds/Id stays below 1/V (tail), 0.2/V (load).
vsw    nsw   0  dc 0.5
xrt    nsw   xd.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u   ; tail unit on VBN
erl    nrl   vdd  nsw 0  -1
xrl    nrl   xd.xo.vbp vdd vdd  sg13_lv_pmos w=16u l=2u ; load unit on VBP

* --- analysis at the searched code, the corner's supply -------------------------------------------
* No reset here: it would drop the searched code (benches/search4.sp).
.control
set wr_vecnames
set wr_singlescale
foreach t -40 85
  option temp=$t
  op
  let imon = -i(vmon)
  let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
  let vcm = v(vcm)
  let vsup = v(vdd)
  let cma1 = (v(xd.xo.v1ap) + v(xd.xo.v1an)) / 2
  let cma2 = (v(xd.xo.midp) + v(xd.xo.midn)) / 2
  let cmb1 = (v(xd.xo.v1bp) + v(xd.xo.v1bn)) / 2
  let cmb2 = (v(outp) + v(outn)) / 2
  let ta1 = v(xd.xo.ta1)
  let ta2 = v(xd.xo.ta2)
  let ta3 = v(xd.xo.ta3)
  let ta4 = v(xd.xo.ta4)
  let tb1 = v(xd.xo.tb1)
  let tb2 = v(xd.xo.tb2)
  let tb3 = v(xd.xo.tb3)
  let tb4 = v(xd.xo.tb4)
  wrdata live_{$t}.txt imon vsu vcm vsup cma1 cma2 cmb1 cmb2 ta1 ta2 ta3 ta4 tb1 tb2 tb3 tb4
  dc vsw 0.01 0.6 0.0025
  let it = i(vsw)
  let il = i(erl)
  wrdata sat_{$t}.txt it il
end
.endc
.end
