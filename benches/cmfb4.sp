* ==================================================================================================
* cmfb4.sp    Phase margin of the four common-mode loops (pm_deg)
* ==================================================================================================
.include cells/dalgem4.sp
.include benches/driver.sp
.include benches/next_stage.sp
.include benches/serial.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- source, filter with its loops open, load -----------------------------------------------------
vin    vin   0  dc 0
xs     vin   vcm  inp inn  driver
xd     inp inn outp outn vcm  fba1 fba1g fba2 fba2g fbb1 fbb1g fbb2 fbb2g  t0 t1 t2 t3 t4 t5
+      vdd vdd vdd vdd  0  dalgem4_open
xc     0 0 0 0  sclk sdi sle rstn  serial_src          ; reset held, lines low
xr     sclk sdi sle rstn sdo  t0 t1 t2 t3 t4 t5  vdd 0  dalgem_ctl   ; register, reset code
xl     outp  outn  vcm xd.vbn xd.vbp  vddl 0  next_stage

* --- Tian probes: driving side fb*, load side fb*g; closed while their AC sources are 0 -----------
vpa1   fba1  fba1g  dc 0 ac 0                         ; a's v1
ipa1   0     fba1   dc 0 ac 0
vpa2   fba2  fba2g  dc 0 ac 0                         ; a's output, MID
ipa2   0     fba2   dc 0 ac 0
vpb1   fbb1  fbb1g  dc 0 ac 0                         ; b's v1
ipb1   0     fbb1   dc 0 ac 0
vpb2   fbb2  fbb2g  dc 0 ac 0                         ; the output
ipb2   0     fbb2   dc 0 ac 0

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V
xmon   nmon  xd.vbn 0 0  sg13_lv_nmos w=16u l=4u      ; one tail unit, Iu

* --- analysis -------------------------------------------------------------------------------------
* KLU: the same margins as SPARSE within 1e-4 deg at typ, in a quarter of the time.
.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* live bias (R2)
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
* each loop broken in turn, the other three closed: voltage, then current injection
foreach l a1 a2 b1 b2
  alter vp$l acmag=1
  ac dec 50 1k 10g
  let vx = v(fb$l)
  let ix = i(vp$l)
  wrdata loop{$l}_v.txt vx ix
  alter vp$l acmag=0
  alter ip$l acmag=1
  ac dec 50 1k 10g
  let vx = v(fb$l)
  let ix = i(vp$l)
  wrdata loop{$l}_i.txt vx ix
  alter ip$l acmag=0
end
.endc
.end
