* ==================================================================================================
* trim.sp    Analog top with its trim code from the bench
* ==================================================================================================
* The trim bench puts the corner's header and cells above this deck, names the top and fills its
* runs.
.include cells/@TOP@.sp
.include benches/driver.sp
.include benches/next_stage.sp

* --- supplies, altered by the runs ----------------------------------------------------------------
vdd    vdd   0  1.2
vddl   vddl  0  1.2                                   ; next stage's own

* --- trim code at the supply rails ----------------------------------------------------------------
vt0    t0    0  0
vt1    t1    0  0
vt2    t2    0  0
vt3    t3    0  0
vt4    t4    0  0
vt5    t5    0  0

* --- source, analog top, load ---------------------------------------------------------------------
vin    vin   0  dc 0 ac 1
xs     vin   vcm  inp inn  driver                     ; 1 kohm a side
xd     inp   inn  outp outn  vcm  t0 t1 t2 t3 t4 t5  vdd 0  @TOP@_analog
xl     outp  outn  vcm xd.xo.vbn xd.xo.vbp  vddl 0  next_stage

* --- bias monitor, as benches/fixture.sp ----------------------------------------------------------
vmon   nmon  0  0.6
xmon   nmon  xd.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u   ; one tail unit, Iu

* --- runs -----------------------------------------------------------------------------------------
.control
set num_threads=1
* KLU: a whole-filter AC about 2.5 times faster
option klu
set wr_vecnames
set wr_singlescale
@RUNS@
.endc
.end
