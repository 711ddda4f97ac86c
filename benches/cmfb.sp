* ==================================================================================================
* cmfb.sp    Phase margin of both common-mode loops (pm_deg)
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp
.include benches/serial.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- source, filter with its loops open, load -----------------------------------------------------
vin    vin   0  dc 0
xs     vin   vcm  inp inn  driver
xd     inp inn outp outn vcm  fb1 fb1g fb2 fb2g  t0 t1 t2 t3 t4 t5
+      vdd vdd vdd vdd vdd  0  dalgem_open
xc     0 0 0 0  sclk sdi sle rstn  serial_src          ; reset held, lines low
xr     sclk sdi sle rstn sdo  t0 t1 t2 t3 t4 t5  vdd 0  dalgem_ctl   ; register, reset code
xl     outp  outn  vcm xd.vbn xd.vbp  vddl 0  next_stage

* --- Tian probes: driving side fb*, load side fb*g ------------------------------------------------
vp1    fb1   fb1g  dc 0 ac 0
ip1    0     fb1   dc 0 ac 0
vp2    fb2   fb2g  dc 0 ac 0
ip2    0     fb2   dc 0 ac 0

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V
xmon   nmon  xd.vbn 0 0  sg13_lv_nmos w=16u l=4u      ; one tail unit, Iu

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* live bias (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
* loop 1 (v1 node, cmfb1): voltage, then current injection
alter vp1 acmag=1
ac dec 50 1k 10g
let vx = v(fb1)
let ix = i(vp1)
wrdata loop1_v.txt vx ix
alter vp1 acmag=0
alter ip1 acmag=1
ac dec 50 1k 10g
let vx = v(fb1)
let ix = i(vp1)
wrdata loop1_i.txt vx ix
alter ip1 acmag=0
* loop 2 (output node, cmfb2): voltage, then current injection
alter vp2 acmag=1
ac dec 50 1k 10g
let vx = v(fb2)
let ix = i(vp2)
wrdata loop2_v.txt vx ix
alter vp2 acmag=0
alter ip2 acmag=1
ac dec 50 1k 10g
let vx = v(fb2)
let ix = i(vp2)
wrdata loop2_i.txt vx ix
.endc
.end
