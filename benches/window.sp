* Dalgem bench window (design, R6): common-mode headroom of the whole filter at this process and supply,
* at -40 and 85 C (the constant-gm bias draws the most current, so the most overdrive, hot).
* Figures: icm_lo_v (lowest input CM that keeps the tails saturated, worst cell), ocm_hi_v (highest
* output CM that keeps the loads saturated), vcm_v, node CMs, and vcm_margin_mv = the smaller of the
* two margins: tails (Vds - Vdsat, worst of the four gm_cells) and loads (ocm_hi - highest node CM).
* Saturation voltages come from replica units on VBN and VBP in the same deck: the drain voltage above
* which a unit's relative output conductance gds/Id stays below 1/V (the knee of saturation).
.include cells/dalgem.sp

vdd vdd 0 {vdd}
vin vin 0 dc 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

* saturation replicas: a tail unit on VBN and a load unit on VBP, drains swept from one source
vsw nsw 0 dc 0.5
xrt nsw xd.vbn 0 0 sg13_lv_nmos w=8u l=2u
erl nrl vdd nsw 0 -1
xrl nrl xd.vbp vdd vdd sg13_lv_pmos w=16u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach t -40 85
  option temp=$t
  op
  let imon = -i(vmon)
  let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
  let vcm = v(vcm)
  let vsup = v(vdd)
  let cm1 = (v(xd.v1p) + v(xd.v1n)) / 2
  let cm2 = (v(outp) + v(outn)) / 2
  let tail1 = v(xd.xcore.xgm1.tail)
  let tail2 = v(xd.xcore.xgm2.tail)
  let tail3 = v(xd.xcore.xgm3.tail)
  let tail4 = v(xd.xcore.xgm4.tail)
  wrdata live_{$t}.txt imon vsu vcm vsup cm1 cm2 tail1 tail2 tail3 tail4
  dc vsw 0.01 0.5 0.0025
  let it = i(vsw)
  let il = i(erl)
  wrdata sat_{$t}.txt it il
end
.endc
.end
