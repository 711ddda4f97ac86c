* ==================================================================================================
* budget.sp    Supply current of each block (design, R9)
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp
.include benches/serial.sp

* --- supplies: one source a block, 1 us ramp ------------------------------------------------------
vcore  vddc  0  pwl(0 0 1u {vdd})                     ; four gm_cell, C1, C2
vbias  vddb  0  pwl(0 0 1u {vdd})                     ; cgm_ref
vvcm   vddv  0  pwl(0 0 1u {vdd})                     ; vcm_gen
vcm1   vdd1  0  pwl(0 0 1u {vdd})                     ; cmfb1
vcm2   vdd2  0  pwl(0 0 1u {vdd})                     ; cmfb2
vreg   vddr  0  pwl(0 0 1u {vdd})                     ; trim register, RSTN pull-down
vddl   vddl  0  pwl(0 0 1u {vdd})                     ; next stage: not in the total

* --- source, filter on its block supplies, load ---------------------------------------------------
vin    vin   0  dc 0
xs     vin   vcm  inp inn  driver
xd     inp inn outp outn vcm  fb1 fb1 fb2 fb2  t0 t1 t2 t3 t4 t5
+      vddc vddb vddv vdd1 vdd2  0  dalgem_open
vrn    rn    0  pwl(0 0 50u 0 50.001u {vdd})          ; RSTN released at 50 us
xc     0 0 0 rn  sclk sdi sle rstn  serial_src         ; reset held, then released; lines low
xr     sclk sdi sle rstn sdo  t0 t1 t2 t3 t4 t5  vddr 0  dalgem_ctl  ; register, reset code
xl     outp  outn  vcm xd.vbn xd.vbp  vddl 0  next_stage

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V
xmon   nmon  xd.vbn 0 0  sg13_lv_nmos w=16u l=4u      ; one tail unit, Iu

* --- analysis: mean over 30 to 50 us; the register also over 55 to 60 us, RSTN high ---------------
* KLU: with the register's cells in the deck, SPARSE factored hd3 at slow_cold 55 times slower.
.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 60u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
let i_core = -i(vcore)
let i_bias = -i(vbias)
let i_vcm = -i(vvcm)
let i_cmfb1 = -i(vcm1)
let i_cmfb2 = -i(vcm2)
let i_reg = -i(vreg)
let i_rstn = -i(vrn)
let i_load = -i(vddl)
wrdata budget.txt imon vsu i_core i_bias i_vcm i_cmfb1 i_cmfb2 i_reg i_rstn i_load
.endc
.end
