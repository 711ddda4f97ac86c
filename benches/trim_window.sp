* ==================================================================================================
* trim_window.sp    Analog top at the searched code: window at 1.08 V
* ==================================================================================================
* The trim bench puts the corner's header and cells above this deck and fills the code and supply.
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  @VDD@
vddl   vddl  0  @VDD@                                 ; next stage's own

* --- searched code at the supply rails ------------------------------------------------------------
vt0    t0    0  @T0@
vt1    t1    0  @T1@
vt2    t2    0  @T2@
vt3    t3    0  @T3@
vt4    t4    0  @T4@
vt5    t5    0  @T5@

* --- source, analog top, load ---------------------------------------------------------------------
vin    vin   0  dc 0
xs     vin   vcm  inp inn  driver                     ; 1 kohm a side
xd     inp   inn  outp outn  vcm  t0 t1 t2 t3 t4 t5  vdd 0  dalgem_analog
xl     outp  outn  vcm xd.xo.vbn xd.xo.vbp  vddl 0  next_stage

* --- bias monitor, as benches/fixture.sp ----------------------------------------------------------
vmon   nmon  0  0.6
xmon   nmon  xd.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u   ; one tail unit, Iu

* --- probes, replicas, analysis -------------------------------------------------------------------
.include benches/window_op.sp
.end
