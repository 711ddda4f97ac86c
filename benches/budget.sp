* ==================================================================================================
* budget.sp    Supply current of each block (design, R9)
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp

* --- supplies: one source a block, 1 us ramp ------------------------------------------------------
vcore  vddc  0  pwl(0 0 1u {vdd})                     ; four gm_cell, C1, C2
vbias  vddb  0  pwl(0 0 1u {vdd})                     ; cgm_ref
vvcm   vddv  0  pwl(0 0 1u {vdd})                     ; vcm_gen
vcm1   vdd1  0  pwl(0 0 1u {vdd})                     ; cmfb1
vcm2   vdd2  0  pwl(0 0 1u {vdd})                     ; cmfb2
vddl   vddl  0  pwl(0 0 1u {vdd})                     ; next stage: not in the total

* --- source, filter from its blocks, load ---------------------------------------------------------
vin    vin   0  dc 0
xs     vin   vcm  inp inn  driver
xcore  inp inn outp outn v1p v1n fb1 fb2 vbn vbp vddc 0  dalgem_core
xbias  vddb 0 vbn vbp  cgm_ref
xvcm   vcm vbn vddv 0  vcm_gen
xcm1   v1p v1n vcm fb1 vbn vdd1 0  cmfb k=3
xcm2   outp outn vcm fb2 vbn vdd2 0  cmfb k=1
cwvcm  vcm   0  {150*cw3}                             ; VCM wire, as the top cell
xl     outp  outn  vcm vbn vbp  vddl 0  next_stage

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V
xmon   nmon  vbn 0 0  sg13_lv_nmos w=16u l=4u         ; one tail unit, Iu

* --- analysis: mean over 30 to 50 us --------------------------------------------------------------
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
let i_load = -i(vddl)
wrdata budget.txt imon vsu i_core i_bias i_vcm i_cmfb1 i_cmfb2 i_load
.endc
.end
