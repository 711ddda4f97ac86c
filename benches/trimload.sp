* ==================================================================================================
* trimload.sp    A word loaded through the serial port
* ==================================================================================================
.include cells/dalgem.sp
.include benches/driver.sp
.include benches/next_stage.sp
.include benches/serial.sp

* --- word and timing ------------------------------------------------------------------------------
* Word 010110: every bit moves from the reset code 100000 but bit 0, and it reads differently LSB
* first (011010).
.param w5=0 w4=1 w3=0 w2=1 w1=1 w0=0
.param trst=1.5u                                      ; RSTN released
.param tck=6u                                         ; first SCLK rise
.param tbit=100n                                      ; 10 MHz
.param tedge=1n

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 1u {vdd})                     ; 1 us ramp, both filters
vddl   vddl  0  pwl(0 0 1u {vdd})                     ; next stages' own

* --- input: 5 MHz sine, 50 mV peak differential ---------------------------------------------------
vin    vin   0  dc 0 sin(0 50m 5meg)

* --- serial sources: RSTN, then seven SCLK rises (six bits, one latch) ----------------------------
* SDI changes 50 ns before each rise; SLE is high around the seventh.
vrn    rn    0  pwl(0 0 {trst} 0 {trst+tedge} {vdd})
vck    ck    0  pulse(0 {vdd} {tck} {tedge} {tedge} {tbit/2-tedge} {tbit} 7)
vdi    di    0  pwl(0 0
+                 {tck-tbit/2}        {0}       {tck-tbit/2+tedge}   {w5*vdd}
+                 {tck+tbit/2}        {w5*vdd}  {tck+tbit/2+tedge}   {w4*vdd}
+                 {tck+3*tbit/2}      {w4*vdd}  {tck+3*tbit/2+tedge} {w3*vdd}
+                 {tck+5*tbit/2}      {w3*vdd}  {tck+5*tbit/2+tedge} {w2*vdd}
+                 {tck+7*tbit/2}      {w2*vdd}  {tck+7*tbit/2+tedge} {w1*vdd}
+                 {tck+9*tbit/2}      {w1*vdd}  {tck+9*tbit/2+tedge} {w0*vdd}
+                 {tck+11*tbit/2}     {w0*vdd}  {tck+11*tbit/2+tedge} {0})
vle    le    0  pwl(0 0 {tck+11*tbit/2} 0 {tck+11*tbit/2+tedge} {vdd}
+                 {tck+13*tbit/2} {vdd} {tck+13*tbit/2+tedge} 0)

* --- filter loaded through its register -----------------------------------------------------------
xs     vin   vcm   inp inn  driver                    ; 1 kohm a side
xd     inp   inn   outp outn  vcm  sclk sdi sle rstn sdo  vdd 0  dalgem
xl     outp  outn  vcm xd.xo.vbn xd.xo.vbp  vddl 0  next_stage
xser   ck di le rn  sclk sdi sle rstn  serial_src

* --- the same filter, the word driven statically --------------------------------------------------
vs0    s0    0  pwl(0 0 1u {w0*vdd})                  ; follows the supply
vs1    s1    0  pwl(0 0 1u {w1*vdd})
vs2    s2    0  pwl(0 0 1u {w2*vdd})
vs3    s3    0  pwl(0 0 1u {w3*vdd})
vs4    s4    0  pwl(0 0 1u {w4*vdd})
vs5    s5    0  pwl(0 0 1u {w5*vdd})
xsa    vin   vcma  inpa inna  driver
xa     inpa  inna  outpa outna  vcma  s0 s1 s2 s3 s4 s5  vdd 0  dalgem_analog
xla    outpa outna vcma xa.xo.vbn xa.xo.vbp  vddl 0  next_stage

* --- bias monitors, one tail unit each ------------------------------------------------------------
vmon   nmon  0  0.6
xmon   nmon  xd.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u
vmona  nmona 0  0.6
xmona  nmona xa.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u

* --- analysis -------------------------------------------------------------------------------------
* KLU: with the register's cells in the deck, SPARSE factored hd3 at slow_cold 55 times slower.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* From all nodes at 0 V (uic); the register's latches settle under RSTN.
tran 1n 14u 0 5n uic
let imon = -i(vmon)
let imona = -i(vmona)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
let vsua = v(xa.xo.xbias.sug) - v(xa.xo.xbias.sus)
let vout = v(outp) - v(outn)
let vouta = v(outpa) - v(outna)
let vsup = v(vdd)
let t0 = v(xd.t0)
let t1 = v(xd.t1)
let t2 = v(xd.t2)
let t3 = v(xd.t3)
let t4 = v(xd.t4)
let t5 = v(xd.t5)
let vind = v(vin)
wrdata trimload.txt vsup vind imon imona vsu vsua vout vouta t0 t1 t2 t3 t4 t5
.endc
.end
