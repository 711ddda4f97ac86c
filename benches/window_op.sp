* ==================================================================================================
* window_op.sp    Window probes and analysis at -40 and 85 C (R6)
* ==================================================================================================
* The tails are ports of biquad, probed on dalgem_open (D4); window.sp and the trim bench share this list.

* Hazard: SPARSE lost the DC sweep's first point in one mismatch sample (ss, res/cap bcs, -40 C)
* where op had converged; KLU gives the same operating point within 1e-8 V and converges.
.option klu

* --- saturation replicas: drains swept from one source --------------------------------------------
* Knee of saturation: the drain voltage above which gds/Id stays below 1/V (tail), 0.2/V (load).
vsw    nsw   0  dc 0.5
xrt    nsw   xd.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u   ; tail unit on VBN
erl    nrl   vdd  nsw 0  -1
xrl    nrl   xd.xo.vbp vdd vdd  sg13_lv_pmos w=16u l=2u ; load unit on VBP

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach t -40 85
  option temp=$t
  op
  let imon = -i(vmon)
  let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
  let vcm = v(vcm)
  let vsup = v(vdd)
  let cm1 = (v(xd.xo.v1p) + v(xd.xo.v1n)) / 2
  let cm2 = (v(outp) + v(outn)) / 2
  let tail1 = v(xd.xo.tail1)
  let tail2 = v(xd.xo.tail2)
  let tail3 = v(xd.xo.tail3)
  let tail4 = v(xd.xo.tail4)
  wrdata live_{$t}.txt imon vsu vcm vsup cm1 cm2 tail1 tail2 tail3 tail4
  dc vsw 0.01 0.6 0.0025
  let it = i(vsw)
  let il = i(erl)
  wrdata sat_{$t}.txt it il
end
.endc
