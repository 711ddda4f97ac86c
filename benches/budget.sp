* Dalgem bench budget (design, R9): supply current of each block at the operating point, from a transient
* The filter is assembled from its blocks as in the top cell, each block on its own supply source at
* {vdd}, so each current is read apart: the four gm_cells with their capacitors (core), cgm_ref, vcm_gen,
* cmfb1 and cmfb2. The supply ramps from 0 V in 1 us (uic) and the currents are averaged from 30 to 50 us.
.include cells/dalgem.sp

vcore vddc 0 pwl(0 0 1u {vdd})
vbias vddb 0 pwl(0 0 1u {vdd})
vvcm vddv 0 pwl(0 0 1u {vdd})
vcm1 vdd1 0 pwl(0 0 1u {vdd})
vcm2 vdd2 0 pwl(0 0 1u {vdd})
vin vin 0 dc 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5

xcore inp inn outp outn v1p v1n fb1 fb2 vbn vbp vddc 0 dalgem_core
xbias vddb 0 vbn vbp cgm_ref
xvcm vcm vbn vddv 0 vcm_gen
xcm1 v1p v1n vcm fb1 vbn vdd1 0 cmfb k=3
xcm2 outp outn vcm fb2 vbn vdd2 0 cmfb k=1

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon vbn 0 0 sg13_lv_nmos w=8u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 50u 0 50n uic
let imon = -i(vmon)
let vsu = v(xbias.sug) - v(xbias.sus)
let i_core = -i(vcore)
let i_bias = -i(vbias)
let i_vcm = -i(vvcm)
let i_cmfb1 = -i(vcm1)
let i_cmfb2 = -i(vcm2)
wrdata budget.txt imon vsu i_core i_bias i_vcm i_cmfb1 i_cmfb2
.endc
.end
