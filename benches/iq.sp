* ==================================================================================================
* iq.sp    I and Q channels on one bias core and trim word
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stages' own

* --- input: one source, both channels -------------------------------------------------------------
vin    vin   0  dc 0 ac 1

* --- one bias core, one trim word -----------------------------------------------------------------
* Code 100000: the typical part's searched code (trim bench, run J), the same word for both channels.
xbias  vdd 0  vbn vbp  t0 t1 t2 t3 t4 t5  cgm_ref
vt5    t5    0  {vdd}
vt4    t4    0  0
vt3    t3    0  0
vt2    t2    0  0
vt1    t1    0  0
vt0    t0    0  0

* --- I and Q channels, loops closed ---------------------------------------------------------------
*      in                out            node v1      vcm    cm loops           bias      tails
xsi    vin   vcmi  inpi inni  driver
xi     inpi  inni  outpi outni  v1pi v1ni  vcmi   fbi1 fbi1 fbi2 fbi2  vbn vbp  tai1 tai2 tai3 tai4
+      vdd vdd vdd vdd  0  dalgem_chan
xli    outpi outni vcmi vbn vbp  vddl 0  next_stage
xsq    vin   vcmq  inpq innq  driver
xq     inpq  innq  outpq outnq  v1pq v1nq  vcmq   fbq1 fbq1 fbq2 fbq2  vbn vbp  taq1 taq2 taq3 taq4
+      vdd vdd vdd vdd  0  dalgem_chan
xlq    outpq outnq vcmq vbn vbp  vddl 0  next_stage

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; as benches/fixture.sp
xmon   nmon  vbn 0 0  sg13_lv_nmos w=16u l=4u         ; one tail unit, Iu

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let imon = -i(vmon)
let vsu = v(xbias.sug) - v(xbias.sus)
let vod_i = v(outpi) - v(outni)
let vod_q = v(outpq) - v(outnq)
let cmo_i = (v(outpi) + v(outni)) / 2 - v(vcmi)
let cmo_q = (v(outpq) + v(outnq)) / 2 - v(vcmq)
wrdata live.txt imon vsu vod_i vod_q cmo_i cmo_q
ac dec 200 100k 100meg
let hi = v(outpi) - v(outni)
let hq = v(outpq) - v(outnq)
wrdata ac.txt hi hq
.endc
.end
