* ==================================================================================================
* hd3.sp    Third harmonic at 100 mVpp out, 1 MHz
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp

.param ain=0.01                                       ; resized from the AC gain

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- source, filter, load -------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1 sin(0 {ain} 1meg)
xs     vin   vcm  inp inn  driver
xd     inp   inn  outp outn  vcm vdd 0  dalgem
xl     outp  outn  vcm xd.vbn xd.vbp  vddl 0  next_stage

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V
xmon   nmon  xd.vbn 0 0  sg13_lv_nmos w=16u l=4u      ; one tail unit, Iu

* --- analysis -------------------------------------------------------------------------------------
.option method=gear reltol=1e-5
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* live bias (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
* input for 50 mV peak out
ac lin 1 1meg 1meg
let g = mag(v(outp) - v(outn))
let a = 0.05 / g
alterparam ain = $&a
reset
* 8 periods, 1 ns steps (coherent record)
tran 1n 8u 0 1n
* The operating point is solved anew after reset: check the bias live again.
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata hd3_live.txt imon vsu
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
